# thd: recorded attempt

State now: thd is missed. Bench clock at tt reads 18.4 % on the extracted core and 19.6 %
on the schematic, with SINE at 0.34 V peak. The cause is the amplitude limit itself: the
excess loop gain that the start-up margin asks for is taken up by the pair's tanh, so its
output current is close to a square. One attempt follows, a slow amplitude regulation on
the OTA's tail. It meets the row on the schematic (3.4 %) but breaks the start-up row at
slow_cold, so it is not taken into the design.

Row thd: THD of SINE against vcm, harmonics 2 to 5 over 12 periods, at most 5 % at tt on
the schematic (bench clock). It is a stretch row and gates nothing.

Every run below is at code 93, the calibration's tt code, with `signoff sim
signoff/wien.toml BENCH --corner C` on trial copies of the OTA and the benches (not
committed). The trial copy of bench clock also prints each harmonic and the supply current,
from the same Fourier sums and window. A trial that changes the OTA runs with
`--schematic`, because the drawn OTA is not redrawn, and is compared with the committed
circuit on the schematic.

## Baseline

Bench clock, tt, code 93. Harmonics in percent of the fundamental.

| core | THD % | H2 | H3 | H4 | H5 | SINE peak mV | f MHz | idd uA | duty % |
|---|---|---|---|---|---|---|---|---|---|
| extracted | 18.36 | 5.04 | 17.01 | 1.95 | 4.30 | 338 | 1.0036 | 7.60 | 49.5 |
| schematic | 19.57 | 4.70 | 18.21 | 1.76 | 5.12 | 343 | 1.0764 | 7.61 | 49.7 |

The fundamental at SINE is 377 mV against a 338 mV peak (extracted), so the wave is
flattened. The distortion is mostly odd, which points at a symmetric limit.

## Analysis

The pair in weak inversion delivers Itail tanh(vid / 2 n Ut), with 2 n Ut about 67 mV at tt.
The oscillation grows until the pair's describing function has fallen to 1 / LG, where LG
is the small-signal loop gain. With LG = 1.56 at tt (bench ota, extracted core) the pair
must lose a third of its gain, and the input x swings 0.12 V peak (|beta| = 0.324), about
1.8 times 2 n Ut. The tail current and the mirror's headroom set the amplitude, but the
distortion is set by the excess loop gain.

A numerical tanh describing function puts numbers on this. In a loop of gain LG the tanh's
third harmonic is 5.9 % of its fundamental at LG = 1.2, 7.6 % at 1.27 and 14.4 % at 1.62,
and the network (RL in parallel with the lead-lag input) passes 0.81 of it at 3 f0. An ideal
tanh would give 4.8 %, 6.2 % and 11.9 % at SINE. The circuit gives more (9.4 % of odd
harmonics at 1.27, 18.9 % at 1.62), because the sine's top also runs into the PMOS
mirror's triode region (see the attempts notes for vsens).

We swept the tail with the unit width of its six devices in a trial copy of the OTA
(schematic, tt, bench clock, with the loop gain from bench ota at tt and fast_hot):

| tail unit w um | LG tt | LG fast_hot | ota gain fast_hot | THD % | H2 | H3 | H5 | SINE peak mV | f MHz | idd uA |
|---|---|---|---|---|---|---|---|---|---|---|
| 1.0 (committed) | 1.623 | 1.485 | 4.43 | 19.57 | 4.70 | 18.21 | 5.12 | 343 | 1.0764 | 7.61 |
| 0.9 | 1.512 | 1.400 | 4.17 | 17.08 | 4.84 | 15.87 | 3.69 | 327 | 1.0811 | 7.29 |
| 0.8 | 1.396 | 1.309 | 3.90 | 13.95 | 4.75 | 12.85 | 2.33 | 306 | 1.0863 | 6.97 |
| 0.7 | 1.273 | 1.213 | 3.62 | 9.98 | 3.36 | 9.31 | 1.19 | 269 | 1.0929 | 6.64 |

- THD falls by about 3.2 points for 0.1 of loop gain at tt. It would reach 5 % near
  LG = 1.12 at tt. Along the sweep fast_hot follows tt with a slope of 0.78, so it would sit
  near 1.09 there, below the loop_gain row's 1.2. No fixed tail meets both rows.
- At the smallest tail that keeps 1.2 at fast_hot (0.7 um units), THD is 10.0 %. The
  extracted core has less loop gain than the schematic (1.407 against 1.485 at fast_hot with
  the committed tail), so on the drawn OTA that tail would already miss loop_gain.
- A memoryless limit, however soft, must take up the whole excess at tt. What the row needs
  is a limit that acts on the amplitude averaged over many periods, so that the pair works
  near its linear range while the start-up gain stays.

## Attempt: amplitude regulation on the tail (schematic) - MET at tt, not taken

The OTA's tail is made larger and a detector steals part of it as the amplitude grows. The
trial copy of wien_ota adds:

- A seventh tail unit, for the loop gain at rest.
- Detector: MDA (0.4/2 um, gate at SINE) against MDB (5/1 um, gate at vcm, K = 25) on one
  unit tail from NBIAS (about 0.6 uA). MDA's mean current is its rest current (about I/26)
  times I0(a / n Ut).
- MDA's current into a PMOS diode MPA (0.5/2 um) with Cf = 8 pF (cap_cmim 72.5 um) from VDD
  to its gate, so the diode carries the averaged current.
- MPS, fifty times MPA (five 5/2 um devices), from VDD into the tail node. At rest it steals
  about 1.2 uA, which keeps the loop gain at rest above 1.2 at fast_hot.

The sizing took three runs before this one (all schematic, tt, bench clock):

- Tail gate fed from NBIAS through 1.2 Mohm with 4 pF, pulled down by the detector: 5.80 %,
  0.26 V peak, and the oscillation began only 18 us after EN while the gate charged.
- Eight tail units with the detector above: 4.77 % (H2 4.70 %), 0.12 V peak, 9.12 uA.
- A second pole after Cf (1.5 Mohm, 2 pF): the amplitude loop squegged, with the
  oscillation dying and restarting about every 12 us.

Results on the schematic at tt, against the committed circuit on the schematic:

| figure | bench | committed | attempt |
|---|---|---|---|
| THD % | clock | 19.57 | 3.36 |
| H2 / H3 % | clock | 4.70 / 18.21 | 3.31 / 0.33 |
| SINE peak mV | clock | 343 | 99 |
| f at code 93, MHz | clock | 1.0764 | 1.0937 |
| idd uA | clock | 7.61 | 8.57 |
| duty % | clock | 49.7 | 51.3 |
| loop gain at rest, tt | ota | 1.623 | 1.596 |
| loop gain at rest, fast_hot | ota | 1.485 | 1.301 |
| ota gain, fast_hot | ota | 4.43 | 3.83 |
| loop gain, slow_cold | ota | 1.667 | no value (operating point failed) |
| start-up us, tt | startup | 1.06 | 12.2 |
| start-up us, slow_cold | startup | 1.41 | no value (below) |
| df % | vsens | 1.24 | 0.53 |
| f(0) MHz | trim | 1.8426 | 1.8439 |
| f(255) MHz | trim | 0.62396 | 0.63937 |
| f(0) / f(255) | trim | 2.953 | 2.884 |
| largest carry step % | trim | 1.122 | 1.109 |

- The pair is now close to linear (H3 0.33 %). What is left is H2, mostly the ripple on
  MPS's gate (2.9 mV peak to peak), which modulates the tail at f0. A side run with Cf
  doubled to 16 pF gave 2.33 % (H2 2.25 %), so about two thirds of the H2 is ripple.
- Start-up: at enable Cf holds MPS off, the oscillator starts with the full tail and limits
  hard, and the detector then slews Cf down. At tt the period is within 2 % of its settled
  value 10.5 us after EN (12.2 us at code 255). At slow_cold, where IBIAS is 0.28 uA, the
  slew takes 25-30 us and the period moves by 9 % (878 to 804 ns at code 0) as the amplitude
  falls. The bench reads 28.8 us at code 0 and finds no regular clock at codes 128 and 255
  within its 42 us, so the start-up row (20 us) would be missed.
- The ota bench at slow_cold did not find its operating point with the trial OTA, which is
  also the copy that loads X there.
- The frequency at code 93 moves up by 1.6 %, as the amplitude falls, and the trim range
  shrinks by 2.3 %, mostly at the bottom (f(255) up by 2.5 %). The arms are tuned on the
  extracted core, so the schematic's own trim figures miss their rows, and only the
  changes count there. trim_bottom is met today by 0.3 % on the extracted core.

## Verdict

Not taken. The regulation meets thd on the schematic with margin, and it also brings vsens
to 0.53 %, but it breaks the binding start-up row at slow_cold, spends 1 uA and shrinks the
trim range by 2.3 %, which the trim rows have no room for. Taking it would need:

- Cf preset at enable near the detector's rest point, as wien_cm does with EN_H, so the
  loop starts close to its settled state, then the startup bench at the three corners.
- Less ripple for margin on H2, from a full-wave detector or a larger Cf once it is preset.
- The ota bench converged at slow_cold, and loop_gain_mc run again.
- The OTA redrawn with the detector and 8 pF of cap_cmim, and the core extracted again.
- The arms retuned for the new amplitude, with the range lost at the bottom won back, and
  the trim rows, calibration and duty under mismatch run again on the extracted core. At 0.1 V peak the comparator's offset (sigma
  2.3 mV) weighs three and a half times more on duty than today.
