# vsens: recorded attempt

State now: vsens is met, 0.963 % at tt and code 93 on the extracted core with the arms
drawn on a fixed grid (bench vsens in the signoff run of that design), where the first
drawn arms read 1.03 % (1.24 % on the schematic). The circuit of the OTA and the comparator
did not change; the arms' fixed parts (9.82/4.895 um against 10.01/6.93 um) and their
parasitics did. Which of these moved vsens was not traced, and the margin is small, so the
mechanism below still stands. The sine's amplitude
rises with the supply, and the frequency falls with the amplitude, most steeply where the
sine's top reaches the PMOS mirror's triode region. The comparator pulls the other way by
0.7 %. One attempt follows, the tail cut to its start-up need, which takes the sine off
the mirror's limit. It met the row on the schematic (0.45 %) but spent the loop-gain
margin that the drawn OTA needs, so it was not taken into the design.

Row vsens: |f(1.32 V) - f(1.08 V)| / f(1.2 V) at a fixed code, at most 1 % at 27 C (bench
vsens, tt). It is a stretch row and gates nothing.

Every run below is at code 93, the calibration's tt code, with `signoff sim
signoff/wien.toml BENCH --corner C` on trial copies (not committed). A trial
that changes the OTA runs with `--schematic`, because the drawn OTA is not redrawn, and is
compared with the committed circuit on the schematic.

## Baseline

Bench vsens, tt, code 93.

| core | f 1.08 V MHz | f 1.2 V MHz | f 1.32 V MHz | df % |
|---|---|---|---|---|
| extracted | 1.00871 | 1.00401 | 0.99835 | 1.032 |
| schematic | 1.0830 | 1.0768 | 1.0696 | 1.241 |

## Analysis

We split the supply by block in a trial copy of the vsens deck. It has five supplies: the
OTA, the arms with their code drivers, the divider wien_cm, the comparator with the clock
buffer and the clock's load, and the bias reference with wien_bias. Each was stepped alone
from 1.08 to 1.32 V with the others at 1.2 V, then all five together. The deck measures 20
periods after 36 us as bench vsens does, and also the SINE peak, the mean of vcm and the
OTA's supply current. Here df is signed, (f(1.32) - f(1.08)) / f(1.08). Extracted core, tt.

| supply stepped | df % | SINE peak mV, 1.08 / 1.32 V | vcm V, 1.08 / 1.32 V | OTA current uA, 1.08 / 1.32 V |
|---|---|---|---|---|
| OTA | -3.08 | 287 / 379 | 0.706 / 0.760 | 3.07 / 3.44 |
| divider (vcm) | +1.29 | 356 / 316 | 0.679 / 0.789 | 3.31 / 3.21 |
| comparator and clock buffer | +0.72 | 337 / 337 | 0.735 / 0.735 | 3.27 / 3.27 |
| arms and code drivers | +0.08 | 337 / 337 | 0.735 / 0.735 | 3.27 / 3.27 |
| bias reference and wien_bias | -0.03 | 337 / 338 | 0.735 / 0.735 | 3.25 / 3.28 |
| sum of the above | -1.02 | | | |
| all together | -1.03 | 311 / 362 | 0.653 / 0.816 | 3.12 / 3.41 |

- The parts add up, and the OTA's supply and vcm act through the amplitude. The OTA's
  supply alone lifts the amplitude by 32 %, and vcm alone lowers it by 11 %. At 1.2 V the
  sine's top reaches 1.088 V (bench clock, extracted), 0.11 V under VDD, at the edge of the mirror's saturation, so
  the peak follows the headroom VDD - vcm = 0.4 VDD. With all supplies together the
  amplitude rises by 16 % and the OTA's current by 9 %. Alone, the OTA's supply also moves
  vcm by 54 mV, through the mirror's output current into the divider.
- The frequency falls as the amplitude rises. The tail sweep in the attempts notes for thd
  shows it at a fixed supply: 1.0764 MHz at 343 mV and 1.0929 MHz at 269 mV (schematic),
  about -0.07 % per 1 % of amplitude. With the mirror clipping (the OTA's or the divider's
  supply alone) the slope is about -0.1 %.
- The comparator and clock buffer raise f by 0.72 % with their own supply, with the
  amplitude unchanged. We did not separate the mechanism. The likely one is the charge that
  the comparator's first stage kicks back into SINE at each crossing, which scales with its
  supply.
- The bias reference and the arms' switches are not the cause (-0.03 % and +0.08 %).

So the OTA and the divider together give -1.8 % through the amplitude, and the comparator
cancels 0.7 % of it.

## Attempt: tail at its start-up need (schematic) - MET on the schematic, not taken

The constant-gm IBIAS does not follow VDD (-0.03 % above). With a smaller tail the tail
current sets the amplitude below the mirror's limit, so we expected both a steadier
amplitude and a flatter frequency. The six tail devices go from w = 1 um to 0.7 um, the
smallest that keeps loop_gain (1.2) at fast_hot on the schematic, with 0.75 and 0.8 um as
further points. Trial copy of wien_ota, schematic, bench vsens at tt. The peak and current
columns come from the split deck with all supplies together (schematic, df -1.23 % and
-0.45 %, as the bench).

| tail unit w um | df % | f 1.08 / 1.2 / 1.32 V, MHz | SINE peak mV, 1.08 / 1.32 V | OTA current uA, 1.08 / 1.32 V |
|---|---|---|---|---|
| 1.0 (committed) | 1.241 | 1.0830 / 1.0768 / 1.0696 | 315 / 366 | 3.12 / 3.41 |
| 0.8 | 0.886 | 1.0910 / 1.0865 / 1.0813 | | |
| 0.75 | 0.678 | 1.0928 / 1.0894 / 1.0854 | | |
| 0.7 | 0.449 | 1.0950 / 1.0929 / 1.0900 | 249 / 287 | 2.19 / 2.38 |

- The row is met from 0.8 um down.
- The amplitude still rises by 15.5 % at 0.7 um, as much as before. The OTA's current
  rises by 9 %, because the tail devices' drains sit at vcm - Vgs and follow 0.6 VDD, and
  sg13_lv_nmos has strong drain-induced barrier lowering. Near a loop gain of 1.27 the
  tanh's describing function turns 1 % of loop gain into about 2.5 % of amplitude.
- What the cut bought is the slope: without the clip the frequency moves -0.03 % per 1 % of
  amplitude, comparator included, against -0.08 % before. The attempt acts on one half of
  the cause and leaves the other.

Side effects, schematic, tt unless said:

| figure | bench | committed | 0.7 um |
|---|---|---|---|
| loop gain, fast_hot | ota | 1.485 | 1.213 |
| loop gain, worst of 20 mismatch samples, fast_hot | ota | 1.425 | 1.156 (8 of 20 under 1.2) |
| ota gain, fast_hot | ota | 4.43 | 3.62 |
| loop gain, tt | ota | 1.623 | 1.273 |
| start-up us, fast_hot | startup | not run | 0.73 |
| idd uA | clock | 7.61 | 6.64 |
| duty % | clock | 49.7 | 49.95 |
| THD % | clock | 19.57 | 9.98 |
| f at code 93, MHz | clock | 1.0764 | 1.0929 |
| f(0) MHz | trim | 1.8426 | 1.8570 |
| f(255) MHz | trim | 0.62396 | 0.63581 |
| f(0) / f(255) | trim | 2.953 | 2.921 |
| largest carry step % | trim | 1.122 | 1.110 |

The worst loop gain of the 20 mismatch samples at fast_hot is 1.204 at 0.75 um and 1.251 at
0.8 um. The arms are tuned on the extracted core, so the schematic's own trim figures miss
their rows, and only the changes count there.

## Verdict

Not taken. The row is met on the schematic only by spending loop gain:

- At 0.7 um loop_gain_mc misses on the schematic itself (1.156), and 0.75 um keeps it with
  0.004 to spare.
- The drawn OTA has about 5 % less loop gain than its schematic at fast_hot (1.407 against
  1.485 with the committed tail, bench ota), so on the extracted core only about 0.8 um
  keeps loop_gain_mc, where vsens reads 0.886 % on the schematic, 0.11 points inside the
  row before extraction.
- The trim range shrinks by 1.1 % and f(255) rises by 1.9 %. trim_bottom is met today by
  0.3 % on the extracted core, and the range is already the limit of the trim rows (attempts
  notes for trim_bottom).

Taking it would need an amplitude that does not follow the supply, from a tail current that
does not follow vcm, so that the tail can stay at 0.8 um or more. It would also need the arms
retuned for the range and the new frequency at a fixed code, then vsens, loop_gain_mc, the
trim rows and the calibration run again on the extracted core. The amplitude regulation of
the attempts notes for thd gives 0.53 % on the schematic. There the comparator's +0.7 % is
the largest part left, and its mechanism should be found first.
