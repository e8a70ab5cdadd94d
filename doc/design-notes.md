# wien: design notes

Each design failure met while building the circuit, with its cause and fix, and the
measurements taken before sizing. Figures name the run that made them. The OTA, the
resistors and both trim arms are drawn (layout/core.py); a figure says "extracted" where
those three cells ran as extracted from their layout, "schematic" where the whole circuit ran
from its hand-written netlists, and "model" for the real-number model.

## Before sizing

- Passives over the corners (bench passives, `signoff sim signoff/wien.toml passives
  --corner C`, schematic): rhigh 0.5 x 20 um 65.08 / 94.56 / 42.72 kohm at tt / slow_cold /
  fast_hot (x1.453 / x0.656); rppd 0.5 x 20 um 10.30 / 11.21 / 9.38 kohm (x1.089 / x0.911);
  cap_cmim 1.2 x 1.2 um 2.352 / 2.567 / 2.137 fF, 10 x 10 um 151.6 / 166.6 / 136.6 fF
  (x1.099 / x0.901). With a 22% rppd share by resistance the R C product spreads x1.52 /
  x0.637, beside the architecture's 1.52 / 0.635 (rhigh alone: x1.60 / x0.59).
- One whole-oscillator transient at tt (bench clock, 55 us of simulated time, schematic, all
  blocks at transistor level with the bench's constant-gm reference, fixed seed): about 45 s
  of one core (21 runs, nominal and 20 mismatch samples, took 2 min 54 s on 8 cores,
  15.7 core-minutes). This sets the CI budget: about 90 such transients a run (calib 3 x 13,
  clock 21, trim 16, startup 9, vsens 3) is about 70 core-minutes, near 10 minutes on
  8 cores if the benches spread over the cores. Measured: `.ci/run` on a fresh clone took
  23 min 37 s on 8 cores (with a second job of two ngspice runs beside it); bench trim, 16
  transients in one deck at tt, is the longest path (about 20 minutes under that load).

## How the blocks work

These notes hold the reasons that are too long for a comment beside a device.

- wien_top. The bias, the common-mode divider and the comparator run on the held enable
  (ENH) from wien_clkbuf, never on EN itself, so the clock never ends in a cut-short pulse
  and is low during power-down. There is no SINE port, because the SINE node's capacitance
  sets the top of the trim range (C_out at most 30 fF).
- wien_cm. Five equal rhigh units (two above VCM, three below) give 0.60 VDD, 1.19 uA and a
  Thevenin resistance of 242 kohm, cut at both ends by ENH. The PMOS cut is 1.7 kohm and the
  NMOS cut 1 kohm on, and the ratio error (0.4 Ron_n - 0.6 Ron_p) / R_total is about
  -0.06 %. The 154 pF of decoupling (twenty 7.7 pF cap_cmim units) makes VCM an AC ground
  for the loop's signal current. It is split 2:3 between VSS and EN_H, a buffered ENH, so
  that while disabled both plates of every unit sit at VSS, and when ENH rises VCM jumps at
  once to 3/5 VDD, the divider's own ratio. The divider then trims only the rest
  (R_th C = 37 us at tt). With ENH low an NMOS holds VCM at VSS (154 pF in 1.5 us), so no
  node floats.
- wien_bias. IBIAS flows through an enabled transmission gate into a diode-connected unit
  (sg13_lv_nmos 1u/4u) whose gate NBIAS feeds the tail and comparator mirrors. Fed by the
  benches' constant-gm reference the diode sits at Vgs 0.31 V at tt (0.50 uA), 0.35 V at
  slow_cold (0.28 uA) and 0.29 V at fast_hot (0.83 uA). Disabled, the gate opens, the pin
  draws only leakage and NBIAS is pulled to VSS. The switches that are off in power-down
  take the length at which they leak least (sg13_lv_nmos at minimum length, 1.9 nA/um at
  fast_hot against 13 nA/um at l=0.5u; sg13_lv_pmos at l=0.5u, 0.33 nA/um against 4.3).
- wien_arms. Each arm is a binary-weighted set of cap_cmim MIMs, bits 2 to 7 in two
  halves, each half with its own transmission gate and inverter, so one slice of switches
  serves one half of both arms. Every MIM's Metal5 plate (cap_cmim's MINUS) is X: node A
  and the switched plates see top plates and junctions only, and an off plate floats
  between X and its junctions, so it leaves almost no charge on X. The fixed parts are one
  large MIM a half, series from A and shunt from VSS. The drawing (layout/core.py) puts the
  slices in one column with an X sheet of Metal5 on either side. Upper rows carry the
  series arm on the left and lower rows on the right, so each bit's two halves of an arm lie
  on a diagonal about the array's centre and the two arms are cross-coupled; bits 0 and 1
  sit on either side of the centre and the fixed parts in the outer rows. Row places, sheet
  widths, plate islands and TopMetal1 straps are constants sized for the largest MIM of each
  row, so a MIM's size moves its own capacitance alone. A ring of dummy MIMs on VSS closes
  the array.
- wien_comp. The first stage is an NMOS pair in weak to moderate inversion loaded by PMOS
  diodes and a cross-coupled PMOS pair with alpha = (W/L)5/(W/L)3 = 1.67. In pure weak
  inversion the trip points would be +-n Ut ln(alpha) = +-18 mV; the bench reads 14 mV of
  hysteresis at tt (13-15 mV at the other corners), small against the 0.36 V peak-to-peak
  sine and large against ripple and kickback. The second stage copies both diode currents
  into an NMOS mirror, so its output is pulled up and down by the same current and the
  rise and fall delays match within 1.5 ns (about 45 ns each). The tail is two bias units
  (1 uA at tt); the supply current is 1.6 uA at tt, 0.8 uA at slow_cold and 2.7 uA at
  fast_hot. The pair's offset is 3.1 mV sigma by the kit's rule and 2.3 mV in a 30-sample
  mismatch run at tt. Its input capacitance, about 13 fF (11-14 fF over the corners, read
  from the lag of INP behind a 100 kohm source), counts in C_out.
- wien_clkbuf. A latch holds "gate", transparent to EN while IN (the comparator's output) is
  low and holding while IN is high; CLK = IN AND gate, ENH = EN OR gate. When EN falls with
  CLK high, CLK finishes its high phase, the latch opens when IN falls, gate and ENH fall,
  and the disabled comparator holds IN low, so CLK stays low with no runt. At power-up with
  EN low the latch is open and gate is 0, so there is no hidden state. An oscillator that
  stops with IN high (no IBIAS, or a stall) would keep ENH high, so a timer started by EN
  falling releases the latch after about 4 us at tt. The timer is an rhigh and cap_cmim R C
  (3.6 Mohm, 2 pF) like the oscillator's own, so it tracks the longest normal high phase
  (1.4 us at slow_cold, code 255) over the corners and never cuts one short. Once it has
  run out, a PMOS lifts the timer node to VDD, which stops the R C's charging current and
  cuts short the threshold inverter's slow crossing. The only static current is leakage;
  at 1 MHz the dynamic current is about 80 nA (65 fF at 1.2 V).

## Benches

Every whole-IP deck powers the IP from supplies ramped from 0 in 1 us (0.5 us in clkgate and
enhold), drives EN as from the microcontroller's flop through two kit inverters (wien_drv in
the bench fixture) and each bit of CODE through one, the flop's output stage (wien_code, and
wien_code_step for a code that steps, which hold the same devices in the same order), on
the microcontroller's supply VDRV, loads CLK
with two kit inverter inputs (the counter's clock pin and the clock tree's first buffer)
and 20 fF for about 200 um of wire (wien_clkload), and feeds IBIAS from the benches'
constant-gm reference (iref_cgm, a beta multiplier with K = 8 and an Rref of the core's
resistor make-up, 0.5 uA at tt). The reference runs from the IP's own VDD, so its current
counts in the IP's supply current. EN rises at 6 us unless said otherwise, and the IP's
nets are probed as xNAME.xdut.NET.

| bench | what it runs | what it prints |
|---|---|---|
| calib | wien_top at codes 0, 2^i and 255, the logic on the model, wien_top at the code found and two more | f_cal_mhz, f_model_mhz, cal_ms, model_err_pct, idd_ua, duty_pct, amp_mv, code |
| startup | wien_top at codes 0, 128, 255, stopped at 20, 30 and 40 us (12 periods of each code's clock at slow_cold after EN and 2 us); startup_post.py finds the first edge after which every period is within 2 % of the settled one and every high phase within 40-60 % | t_us, EN at VDD/2 to that edge |
| clock | wien_top at the tt calibration code, 12 periods after 26 us | f_mhz, duty_pct, amp_mv, thd_pct (harmonics 2-5 of SINE, in-deck Fourier sum) |
| trim | the AC sweep below, then wien_top at the carry codes, 0, 255 and both codes of the four largest other AC steps | f_top_mhz, f_bottom_mhz, step_pct (the largest of every step run in transient), ac_step_pct, steps_checked |
| acsweep (in trim, and make armsmatch) | ota's cut loop at all 256 codes, four ngspice processes; each off plate has 10 Gohm to VCM and the comparator is held disabled (see The trim arms on a fixed grid) | ac_f_top_mhz, ac_f_bottom_mhz, ac_step_pct and ac_step_code (the largest of the 255 steps of the zero-phase frequency) |
| ota | loop cut at the OTA's INP, X loaded by a copy of the OTA, every ratio against VCM, codes 0 and 255 | gain, loop_gain at the zero-phase frequency |
| cout | an AC source at SINE into the OTA, R1, RL, the comparator and wires at 1 MHz | cout_ff |
| vsens | wien_top at the tt calibration code at 0.9, 1.0 and 1.1 vdd, 20 periods after 36 us | df_pct |
| pdown | wien_top running, EN falls at 25 us, currents averaged 35-45 us | ipd_na (VDD plus the IBIAS pin) |
| enhold | EN falling with the oscillator stopped, with IBIAS open and with SINE pulled high through 100 kohm; EN from a kit flop clocked by the reference | enh_fall_us, idd_na (25-32 us), the worse case |
| clkgate | the buffer alone on a 1 MHz square (cases 1, 2) and the whole IP with EN cleared by a kit flop on a rising or falling CLK edge (cases 3, 4) | runts, CLK pulses after ENH falls, the last and first high phases |
| bias, cm, comp, iref_start, passives | each block alone, loaded by its next stage | the block's operating figures |
| ota_ibias, startup_ibias | benches ota and startup with a constant 0.5 uA from a kit PMOS mirror into IBIAS | the same figures (a crossing case) |

ngspice's devices are silent in transient, so every start-up starts from the EN kick alone
and is the deterministic start-up, not one from noise. The oscillating whole-IP runs (calib,
trim, codestep, clock, startup, vsens), pdown and enhold use the KLU solver and a largest
time step of 4 ns; clkgate uses KLU with 2 ns and a first step of 0.2 ns (The trim arms on a
fixed grid, items 12 and 13).

calib fits the model's table from its runs (benches/measure.py). From codes 0, 2^i and 255,
w_i = f0 / f(2^i) - 1 = u_i + k u_i^2 for each bit alone, and code 255 (all bits) fixes k.
g and tau, the slowly settling part of a code step and its time constant, come from a run
stepped from code 0 to 128 against a run held at 128. The whole-oscillator runs of calib
and trim (benches/tran.py) run in parallel, each in its own folder on one ngspice thread,
the longest first; every ngspice run that calib, trim (its AC sweep too) and codestep start
themselves first takes one of as many machine-wide slots as the machine has cores
(benches/slots.py), so that calib at three corners and trim never start more runs than
there are cores. A run stops two periods after its window at the slowest clock expected, and
runs again longer if its clock was slower still (The trim arms on a fixed grid, item 17).
Every measurement raises an error on a missing, unreadable or impossible input and never
reads it as zero. The unit tests in tests/ feed them signals with known answers, tight
enough to catch a factor of two or a swapped sign, in both orders where a worst is picked,
and missing or garbled inputs, which must fail.

## Failures, causes and fixes

### wien_cm, wien_bias and the bench's reference

From the benches iref_start, cm and bias and trial decks of single devices, at tt,
slow_cold and fast_hot, schematic.

- iref_cgm, supply sensitivity. First cut (plain beta multiplier, NMOS pair w=5u l=1u):
  IOUT moved 0.484 -> 0.520 uA over 1.08-1.32 V at tt (7 %). Cause: sg13_lv_nmos has strong
  drain-induced barrier lowering, and MN2's Vds followed VDD while MN1's stayed at its Vgs.
  (PMOS l=8u instead of 4u changed nothing.) Fix: one NMOS cascode per branch (MC1 diode,
  MC2 at its gate) so MN2's drain sits at MN1's gate; 0.503 -> 0.509 uA (1.2 %). The
  current fell 20 % at the same Rref (59 mV across Rref instead of 74 mV): Rref retrimmed.
- iref_cgm, start-up pull-up. One PMOS w=0.15u l=20u with its gate at VSS drew 0.28 uA.
  Fix: five in series, l=50u each: about 20 nA at tt.
- iref_cgm, start-up sink. MS2 first mirrored ng (w=1u l=1u); at slow_cold st sat at 0.30 V,
  close to ng, MS1 not clearly off; and a long sg13_lv_nmos leaks about 12 nA/um at
  fast_hot, comparable to the pull-up in the zero-current state. Fix: MS2's gate at ngc
  (about 2 Vgs), minimum length (lowest leakage): st < 13 mV running, every ramp starts.
- Leakage of sg13_lv devices (Vds = VDD, Vgs = 0, per um of width): NMOS at fast_hot
  1.9 nA (l=0.13u), 13 nA (l=0.5u), 12 nA (l=1u), 8.4 nA (l=2u); tt 0.03 / 0.24 / 0.28 /
  0.24 nA. PMOS at fast_hot 4.3 nA (l=0.13u), 0.33 nA (l=0.5u), 0.11 nA (l=2u). So off
  NMOS at minimum length, off PMOS at l=0.5u. First cut of wien_cm and wien_bias used
  l=0.13u PMOS / l=0.5u NMOS for the off devices: 14 nA at fast_hot in each block; after
  the fix 2.2 nA (wien_cm) and 2.7 nA (wien_bias, pin included).
- wien_cm, ratio. With the top PMOS switch at l=0.5u w=2u the ratio fell to 0.5982 (tt),
  0.5973 (fast_hot). Fix: PMOS w=4u and a narrower bottom NMOS (w=0.5u), whose Ron
  offsets part of the PMOS's: 0.5995 / 0.5998 / 0.5992.
- wien_cm, settling. First cut (4.81 pF from VCM to VSS, R_th 242 kohm): EN to 1 % took
  5.4 us at tt and 8.7 us at slow_cold (5 %: 5.65 us), over the 6 us budget for bias and
  vcm; R C <= 2 us (met: 1.86 us) gives 4.6 R C = 8.6 us to 1 %. Fix: split the cmim 2:3
  between VSS and a buffered EN (EN_H, at VDD while on): EN's edge puts VCM at 3/5 VDD at
  once, by charge sharing, with no static current: 0.046 / 0.058 / 0.036 us to 1 %.
- Unit mirror output: a unit w=1u l=4u with its drain at VDD carries 0.621 uA for 0.500 uA
  in the diode (Vds 0.31 V) at tt, +24 % (0.354/0.277 slow_cold, 1.000/0.834 fast_hot):
  drain-induced barrier lowering of sg13_lv_nmos. Mirrors from NBIAS should see drains near
  the diode's Vgs or count that ratio.

### wien_core

From the benches ota and trim and trial AC and transient decks of the core with one part
idealised at a time, at tt (and the ota bench at slow_cold and fast_hot), schematic.

1. Off plates at the series arm's middle node (a) cut the range and the loop gain.
   First cut had the series arm's switches on the X side, so each off bit hung its
   capacitor-in-series-with-plate-parasitic from node a to VSS (about 40 fF in all): f(0)
   was 1.48 MHz instead of about 1.7, and the loop gain at code 0 fell 8 % below code 255.
   Fix: series arm switches on the a side, so off plates hang on X, where the shunt arm's
   fixed part makes up for them (f(0) rose 12 % at the same capacitors).

2. Bits weighed 10-25 % under their drawn capacitance. Off bits still add C_bit in series
   with the plate parasitic, and the parasitic share falls with bit size, so bit 0 weighed
   about 0.92 of its drawn value and bit 7 about 0.79. Fix: each bit's MIM size set from
   the loop's zero-phase frequency at codes 0, 2^i - 1, 2^i (ota bench, tt), carry steps
   about 0.69 % (sizes in spice/gen_arms.py).

3. The trim range was compressed by 2.6 % at tt (f(255) high), so f(0)/f(255) stalled at
   2.72 with every carry step at 0.69 %. Cause (found by AC runs with parts idealised):
   VCM is not AC ground; the OTA's signal current returns through wien_cm (about 240 kohm
   || 4.8 pF), so VCM moves by about 0.2 of the sine; with the OTA's output conductance to
   the rails (about 1.8 uS: 550 kohm, measured) that gives a frequency-dependent error,
   larger at low frequency. An ideal VCCS from VCM: no compression; an ideal VCCS from
   ground plus 550 kohm to ground: the same compression; a 1 uF VCM: none. A slower PMOS
   mirror (6u/4u) makes it much worse (-6 %); longer pair and mirror (lower output
   conductance) helped little. Fix: the shunt arm's fixed capacitance goes from X to VSS
   instead of VCM (its VCM-motion current has the other sign): compression 1.4 %, ratio
   2.755 in AC at 0.69 % steps. It costs about 7 % of loop gain. Real fixes for later: a
   stiffer VCM (lower R_th in wien_cm, within F12) or a higher R (less signal current).

4. Loop gain at fast_hot fell to 1.199 with M = 6 (tt 1.33) once the shunt arm's fixed
   part went to VSS. M = 7 gives 1.45 at tt but compresses the range further (2.0 %);
   widening the pair to 24u/1u gained only 1.5 %. Fix: shunt arm's fixed part made smaller
   (3 x 7.27 um instead of 3 x 7.8 um) with the series arm's fixed part larger, which raised
   beta: loop gain 1.40 tt, 1.27 fast_hot, 1.45 slow_cold. The OTA's output resistance
   (550 kohm) costs about 20 % of the gain A = Gm |RL || Zin || ro|.

5. The transient runs below the AC zero-phase frequency by 0.1-1.2 % and its range is
   smaller than AC's by up to 0.7 % (2.713 against 2.730), more so at higher loop gain
   (larger amplitude, 0.31 V peak at tt). The AC tuning aims its carry steps at 0.67 % so
   the transient's stay under 0.70 %.

6. Trim bench sized its measuring window from the tt law and found no 17th edge at
   slow_cold (1.08 MHz at code 0). Fix: the bench counts whole periods between the first
   edge after settling and the last one (meas rise=LAST).

7. Open: trim_bottom. Final tt transient: f_top 1.653 MHz, f_bottom 0.615 MHz,
   step_pct 0.685 % (ratio 2.69; 2.75 needed). Root cause is item 3 (VCM's motion with the
   OTA's rail-referenced output): with the 0.7 % step cap the range cannot reach 2.75 while
   1.4-2 % of it is compressed. Three attempts since (a longer pair, a lower loop gain,
   rebalanced fixed capacitances; doc/attempts/trim_bottom.md) reached 0.6029 MHz at best,
   with the loop gain at fast_hot at 1.2036; a higher R made the curvature worse (the fixed
   parasitics don't scale with it). Not tried: a stiffer VCM (a passive divider can't go
   lower within 1.2 uA), and finer bit sizing so that every carry sits at 0.697-0.699 %.

8. Transient at slow_cold, code 96, failed its operating point ("trouble with node en",
   gmin and source stepping failed) although codes 0 and 255 started there. The benches now
   start from unpowered supplies (see Whole oscillator, item 2).

### wien_comp and wien_clkbuf

From the benches comp and clkgate and trial decks (a mismatch deck of the comparator with
an ideal vcm for its offset), at tt, slow_cold and fast_hot, schematic.

1. Hysteresis far below the hand estimate. alpha = 1.33 (cross PMOS 0.8u vs diode 0.6u)
   gave 6.7 mV total at tt (hand: +-n Ut ln(alpha) = 20 mV). Cause: the trip rule
   i1/i2 = alpha holds, but the pair is not deep in weak inversion and the tail node moves,
   so Vid at i1/i2 = alpha is smaller than n Ut ln(alpha). Fix: alpha from simulation:
   1.67 (1.0u vs 0.6u) with the tail at 1 uA gives 13.4 mV (tt, comp bench), 12.5 slow_cold,
   13.3 fast_hot; 16.8 mV mean (sigma 1.1) with an ideal vcm in the trial mismatch deck.
2. Stage-1 delay 53-66 ns with a 0.5 uA tail. Cause: nodes a/b carry about 40 fF (three
   PMOS gates of 1.5u length, the 5u pair drain) against 0.5 uA. Fix: tail = two repeated
   unit copies (1 uA); delay 44 ns, rise/fall skew < 1.5 ns at all three corners.
3. Operating point in a held state at slow_cold: with INP > INN at t = 0 the op settled at
   gate = 1, ENH = 1, comparator running with OUT high while EN was low (idd 2 uA, OUT 1.08 V
   until the sine fell). Cause: the loop latch(holds while IN high) -> ENH -> comparator
   enabled -> IN high is a second stable state whenever INP > INN. Fix in the bench: the
   sine starts falling (phase 180), so the op is unique. Open in the design: a dead
   oscillator with SINE above vcm at power-up, or any bench whose op has SINE > vcm, can
   keep ENH high with EN low (open; listed).
4. idd_off at slow_cold/fast_hot reads 11-14 nA: not leakage but the displacement current
   of the sine through the pair's gate capacitance (16 fF x 1.26 V/us = 20 nA peak).
5. Comparator bench with the real bias/cm/reference failed its operating point at slow_cold
   ("Transient op failed, timestep too small"). Cause: the same held-state loop (note 3)
   gives the op two candidate solutions. Fix: `.nodeset v(xbuf.gate)=0` in the bench (the
   power-up state with EN low); with it, and also with uic, slow_cold runs.
6. Whole-IP runs (two wien_top instances, tran 2n 22u with max step 5n) stopped with
   "Timestep too small ... timestep = 6.25e-21" at a comparator edge, the node named each
   time a different one (the comparator's OUT, a kit inverter's output in the bench);
   moving the comparator's output inverter to l=0.13u only moved the failure elsewhere.
   Cause: not found (numerical, kit MOS models at a fast edge). Workaround: max step 2 ns
   (tran 2n 40u 0 2n ran clean at all three corners, twice).
7. enh_low_after_ns can come out about 0.1 ns negative-adjacent: gate, CLK and ENH all fall
   within 0.3 ns of IN's fall; the last-CLK-fall measure looks up to ENH's fall + 2 ns.

### Whole oscillator, model and calibration logic

From the benches calib, startup, clock, clkgate and logic, at the corners named, schematic
(model where marked).

1. The model missed model_agree: 0.634% at tt (code 170), with f(code) = f0 / (1 + sum b_i
   w_i) and w_i from the runs at codes 0 and 2^i. Cause: the period grows less than linearly
   with the switched capacitance: the sum of the single-bit shares overstated 1/f at code
   255 by 1.8% (the same compression that sets the trim range, see wien_core item 3). Fix: a
   curvature term, f = f0 / (1 + U + k U^2) with U = sum b_i u_i, k fitted on code 255,
   which the runs already held; model_agree is now 0.04-0.19% (calib, three corners).
2. calib and startup stopped at slow_cold: the operating point failed ("timestep too small;
   trouble with node xb.xref.ng", the bench reference's beta multiplier), in runs that
   started with the supplies at full value. Cause: the reference's two states and the
   clock buffer's held state give the operating point more than one solution. Fix: every
   whole-IP bench ramps the supplies from 0 in 1 us (0.5 us in clkgate), so the operating
   point is the unpowered circuit, and raises EN at 6 us, after the reference has started.
3. clkgate stalled at slow_cold ("timestep too small" at the clock buffer's latch node at
   26.0 us) once its supplies ramped. Cause: the flop's reset pulse and the 1 MHz square's
   edge fell on the same instant. Fix: the reset pulse moved to 26.25 us, between edges
   (18.25 us since the bench was shortened: The trim arms on a fixed grid, item 13).
4. The first rising CLK edge came 0.38 us after EN at tt, before the sine had settled: the
   comparator toggles on the bias and vcm start-up. A "first edge" figure would have passed
   any design. Fix: bench startup takes the first rising edge from which every period lies
   within 2% of the settled one and every high phase within 40-60% of its period
   (benches/startup_post.py, tested in tests/test_measure.py).
5. The model's table path was cut to 64 characters in the Icarus run of calib, and the
   model stopped ("cannot open table"). Fix: a 1024-character path.
6. The calibration logic kept a wrong code with fail low when the oscillator stopped in the
   middle of the search: later trials counted zero and were dropped, and the fail check
   read the count of the last kept trial (found by reading the logic while writing the
   logic bench's case osc_stops; not simulated before the fix). Fix: any 16-period window
   under 16 x 11 counts sets fail; the case osc_stops passes with it.
7. clkgate counted one runt on CLK at slow_cold in both whole-IP cases once its supplies
   ramped from 0: CLK rises to 0.14 V at 0.27 us, while VDD passes 0.5 V (a trial copy of the
   bench that wrote CLK out). Cause: the count used 10% of the final VDD over the whole run,
   ramp included; 0.14 V is a quarter of the supply at that instant, below any gate's
   threshold. Fix: runts are counted from 1 us, once the supplies are up. The glitch itself
   stays a fact of power-up with EN low at slow_cold.
8. The logic bench's runt on the reference was a force and release on a variable, which
   keeps the forced value after release, so the "runt" was really a half-period phase shift
   of the reference. Fix: the bench builds clk_ref as a wire from an ideal clock with runt
   and gap overlays.
9. With per-period qualification, every window restarted in the first build: the check of
   the period after the window lacked its bad-period term, so each decision was undone.
   Fix: that check uses the same bound as the window's own periods (logic bench).
10. Yosys re-encoded the search FSM as one-hot, which brings back illegal states. Fix:
    `(* fsm_encoding = "none" *)` on the state register; the netlist keeps the binary
    2-bit state, every code of which is legal.
11. The routed logic passed the flow bench with a fanout violation on the reference clock
    root (16 buffers against the Liberty limit of 8), which the bench's router count does
    not include. Fix: CTS buffers at least every 40 um (flow/config.mk); the final run
    shows no slew, capacitance or fanout violation in the flow's reports.

12. The per-period qualification left the settle period unchecked. A 20 ns notch in the
    reference 4.7 us into bit 1's settle period (slow table) added an edge, the window
    started early and ended one real edge early, and every period was compared with a short
    first one, so the bit was dropped with fail low (code 9, 1.0167 MHz on the model; found
    in a review of the changed logic). Fix: the settle period is held to the window's bound
    against the first period (logic bench cases notch_settle_bit1 and notch_settle_bit2).
13. The code-step bench read up to 0.45 cycles of count error at fast_hot, and time
    constants of 46-89 us at slow_cold. Cause: its static reference runs were measured 30 us
    after EN, while vcm was still settling from start-up (about 0.1 % at tt and fast_hot,
    about 20 ppm at slow_cold), and the slow_cold fits followed that drift. The step's own
    slow part is 140-210 ppm of the step at tt and fast_hot (tau 26.7 and 15.8 us) and under
    3 ppm at slow_cold (runs of 200 us at code 128, outside CI). Fix: calib steps its code-0
    run to 128 once its window is over and holds its code-128 run as long; their phase
    difference isolates the step, and the model takes g and tau from it. At slow_cold the
    difference lies at the noise floor, so tau stops at the search limit and calib prints
    settle_resolved = 0; the model's error from it is under 1e-3 counts.
14. With the step at 46 us and the runs to 106 us, calib cost 14 % more CPU, and the CI
    budget (30 minutes) had no room for it beside the larger routed logic. Fix: calib
    averages 12 periods (was 16), steps at 42 us and stops at 88 us; at tt this gives
    1266 s of CPU against 1238 s before the settling was added. The fitted g then reads
    1.0e-4 at tt against 3.0e-4 with the longer runs (tau 26.4 against 26.7 us); both leave
    under 2e-3 counts in a window, and calib at tt still finds code 93 and lands at 1.0030 MHz
    on the model.
15. Icarus crashed on a string-array assignment and on comparing a reg with a string in the
    model's table reader. Fix: keys are read into string variables and named by a function.

16. The whole `.ci/run` took 33 min 56 s on 8 cores (fresh clone of b171897, with one
    other ngspice run on the machine): the routed logic has three times the cells of the
    first one (1261 against 401), its routing took 12.7 min under the load and ended last,
    and the signoff spec stage took 1692 s against 1319 s. Fix: the whole-oscillator runs
    of calib and trim stop four periods after their window at the corner's own speed
    (they were sized for slow_cold at every corner, so runs at tt and fast_hot went on 30 to
    60 % past their window), and the flow routes with eight threads. The figures do not
    move: the CI run of c66c0d4 gave every analog figure of that run again, and took
    30 min 1 s (spec stage 1413 s, the routed logic still last; planted faults 374 s).
17. That CI run was also the check of the style pass (headers, comments and file moves
    only): every figure of a circuit that did not change matches the CI run of 8ed73c8
    (startup, ota, loop gain, c_out, enhold, trim, hold current). The figures that moved
    moved for a reason of their own: clock, vsens and pdown run at the code 93 found at tt
    (96 before), calib averages 12 periods and has a new reset code, and the routed logic
    is new.

18. The next CI run failed its planted fault code_bus_reversed: with the trim bus reversed,
    code 1 runs at the arms' MSB (0.87 MHz against 1.64), its window outlasted the stop set
    for code 1, and calib stopped with an error instead of a missed main_tt. Fix: a run
    whose window outlasts its stop runs again, long enough for the slowest clock of any code
    (unit tests in tests/test_settle.py); with the fault, calib at tt then finds code 252 at
    1.150 MHz and main_tt is missed, as it must be.

19. A reference that starts after EN, or a crystal's start-up runts, ended the search with
    fail high (design review L3): the watchdog's fail was held until reset, eight bad
    periods in qualification set fail for good, and an eighth window restart ended the
    search at the reset code. Cause: fail mixed two meanings, a search that ended off
    target and a reference not yet usable. Fix: the search now waits in qualification for
    two consecutive periods in range and within 1/8 of each other, an eighth window restart
    goes back there at the reset code, and the watchdog's fail and qualification's fail
    clear once the reference qualifies. The second qualified period adds one reference
    period to the clean search (150.47 periods, bench logic). New logic bench cases
    reference_starts_late and crystal_start_runts fail on the logic before this change
    (fail still high at 12 ms) and pass after it. The whole calibration on transistors
    below ran the logic before this change.
20. The routed logic's share of CI: the flow alone took 4 min 47 s of wall and 17 min of
    CPU (ABC's speed script, 1861 cells after the flow, pin access 4 min of CPU in both
    global and detailed routing), and under CI's load about 10 min. Fix: ABC's area script,
    since the 100 ns clock leaves over 90 ns of setup slack: 1399 cells, 3 min 12 s of wall
    and 10 min of CPU alone, still no routing violation, setup slack 93.54 ns and hold
    slack 0.071 ns (flow run by hand on a0af24a). The CI run of 13b3321 took 29 min 15 s
    (spec stage 1366 s against 1413 s, planted faults 377 s). Its flow took 8.1 min under
    the load and ended at 20.8 min; the spec stage now ends with the whole-IP benches
    clkgate and vsens, which start after the 20 mismatch samples of bench clock. Every
    analog figure of that run equals the CI run of c66c0d4, and so do the model tables and
    the plots typed out from it.
21. The planted fault code_bus_reversed still cost 377 s of CI: with the bus reversed,
    calib's check run at code 85 runs at the weights of code 170, outlasted its stop and ran
    again. Fix: calib stops its check runs from their clock on the model fitted at that
    corner (6 % slow of it), which knows the reversed weights from the table runs. The CI run
    of 3615627 took 26 min 11 s (spec stage 1286 s, planted faults 272 s), with every
    analog figure as in the run of 13b3321.

Still open: the model's table is taken 20 us after EN, about 0.1 % below the settled
frequency at tt and fast_hot; the model does not carry vcm's settling after EN.

#### The whole calibration on transistors (make cosim)

Outside CI we ran the search itself on transistors twice, at tt: first with the logic of
a6acd8c (one qualified reference period before the search), then with the logic that
waits for two (item 19 above). `make cosim` runs
`signoff sim benches/cosim.toml cosim --corner tt --out build/cosim`, with the OTA, the
resistors and the arms extracted and the other blocks on their schematic. The deck
(benches/cosim.py) holds wien_top in the bench fixture as the other whole-IP benches do.
The 32.768 kHz reference, rst_n and en come from sources through wien_drv, and en is also
the IP's EN. rtl/wien_cal.sv runs in Icarus inside ngspice's d_cosim (ivlng), wrapped by
tb/wien_cal_cosim.sv, which gives it a 1 ns time unit and prints every code, every reference
edge with the logic's cycle count, and every bit's decision. adc_bridge reads CLK, the
reference, rst_n, en and the CODE pins at VDD/2, and dac_bridge drives code[7:0] with 1 ns
edges into wien_drv and so into the pins. rst_n and en rise at 6 us, and the run ends 154
reference periods later (4.706 ms), on one ngspice thread with method=gear, reltol=1e-4
and a largest step of 5 ns.

- Hook-up, 6 reference periods (`COSIM_PERIODS=6`, and `COSIM_TMAX_NS` for the step). The logic counts 31, 31, 30 and 31
  cycles in the reference periods at the reset code against 30.63 from CLK's measured
  frequency. Its reference edges are 30.5176 us apart, and the pins follow every code
  within 0.1 us (93 from power-up, then 128).
- Step size. At 2 ns, as in the other benches, the 6 periods took 6.5 min of one core, so
  the whole run would take about 2.7 h. The frequency at code 93 (16 periods from 26 us)
  against 2 ns was +0.009 % at 5 ns, +0.060 % at 10 ns and +0.19 % at 20 ns, and at code
  128 +0.005, +0.040 and +0.11 %. We took 5 ns (4.7 min for the 6 periods). At 2 ns the
  deck read 1.003705 MHz at code 93, and calib's own deck reads 1.003702 MHz there.

First run, logic of a6acd8c:

| result (extracted core, tt) | value |
|---|---|
| code found | 93 (01011101), as the model's search at tt, bit for bit |
| done, fail | 1, 0 |
| reset release to done | 4.5746 ms (149.9 reference periods) |
| CLK after done, 32 periods from done + 20 us | 1.00465 MHz |
| wall time, CPU time | 160.7 min, 120.5 min of one core |

| bit | trial code | count over 16 periods | kept |
|---|---|---|---|
| 7 | 128 | 427 | no |
| 6 | 64 | 558 | yes |
| 5 | 96 | 484 | no |
| 4 | 80 | 519 | yes |
| 3 | 88 | 501 | yes |
| 2 | 92 | 492 | yes |
| 1 | 94 | 488 | no |
| 0 | 93 | 491 | yes |

The frequency at code 93 after done is 0.09 % above the 1.0037 MHz that calib reads at
the same code from 26 us, of which the 5 ns step accounts for 0.01 %. We take it for the slow settling of vcm seen in the code steps
(item 9 of the drawn core), which the static benches do not wait out. This was not checked
further.

Second run, logic of 13b3321 (the current search), the same deck. Its output was read by
the report of failure 3 below, without a new run.

| result (extracted core, tt) | value |
|---|---|
| code found | 94 (01011110); the model's search at tt finds 93 |
| done, fail | 1, 0 |
| reset release to done | 4.6052 ms (150.9 reference periods) |
| CLK after done, 32 periods from done + 20 us | 1.00053 MHz |
| wall time, CPU time | 144.9 min including a 26.2 min pause, 117.5 min of one core |

| bit | trial code | count, transistors | count, model | kept |
|---|---|---|---|---|
| 7 | 128 | 427 | 426 | no |
| 6 | 64 | 558 | 557 | yes |
| 5 | 96 | 485 | 484 | no |
| 4 | 80 | 518 | 518 | yes |
| 3 | 88 | 501 | 500 | yes |
| 2 | 92 | 493 | 492 | yes |
| 1 | 94 | 489 | 488 | yes on transistors, no on the model |
| 0 | 95 / 93 | 486 / 489 | | no / yes |

The model's counts are those of the same wrapper around wien_osc_model with the tt table
in Icarus (reference edges 15 us later than in the deck). Code 94 runs at about 1.0005 MHz,
488.5 counts in 16 reference periods, so whether its window reads 488 or 489 depends on the
window's phase: the one-period shift of the search moved bit 1 across the target. Both
landings are within one step above 1.000 MHz, as the search intends.

Failures on the way:

1. The first hook-up run failed with "transient stopped at 0.000 us", although the
   transient had run to its end. Cause: the deck printed its end time in seconds and the
   script read microseconds. Fix: the deck scales it to us.
2. The long run's ngspice process was paused for 38.6 min (a stop signal sent from outside
   the run, so that a CI run had the machine to itself), then resumed. The wall time of
   160.7 min includes that pause; without it the run took about 122 min. The second run
   was paused the same way for 26.2 min.
3. The second run ended with "unreadable monitor line 'cosim code 0.0000 93 0 x'" after
   its whole transient. Cause: the monitor printed the outputs at every change inside a
   time step, and at 0 us fail was printed before the reset had cleared ref_bad; the next
   line at the same time read 0. Fix: the monitor strobes the outputs at the end of their
   time step, and the report takes the last line of a kind at one time, failing on an
   unknown that no line at that time replaces (unit tests in tests/test_cosim.py). The
   run's own output was then read again by the fixed report. A 6-period hook-up run with
   the strobed monitor printed settled lines only.

### The drawn core (wien_ota, wien_res, wien_arms) and vcm

From the benches trim, ota, cout, enhold, cm, startup and codestep, trial copies of the ota
and trim benches, and the crossings (`make crossings`), with the OTA, resistors and arms
extracted (layout/core.py, Magic through signoff) and the other blocks on the schematic.

1. vcm was not an AC ground (design review R1). The OTA's signal current (RL and the shunt
   arm) returns through wien_cm; with 4.8 pF vcm swung 133 mV peak to peak at tt and the
   period grew less than linearly with the code, so the trim range fell short (f(255)
   0.6149 MHz). Fix: more decoupling with the 2:3 split kept (EN's edge still sets vcm at
   3/5 VDD at once by charge sharing): 38.5 pF met the trim rows on the schematic, but not
   once the arms were drawn (item 2). Extracted, one part idealised at a time in a trial AC
   copy of the ota bench: vcm held by 1 uF lifted eff (the share of the single-bit
   period steps that code 255 keeps) from 0.9848 to 0.9935; three times wider switches
   changed nothing; 30 fF more from node a to VSS cost 0.0028 and from SINE to VSS 0.0018.
   77 pF: eff 0.9889; 154 pF: 0.9913. wien_cm now carries 154 pF (twenty 71.55 um cap_cmim
   units, 8 to VSS and 12 to EN_H) with EN_H's driver PMOS 2 um wide. Every try is in the
   attempts notes for trim_bottom. The driver's on-resistance (about 5 kohm) is in series
   with the upper 92 pF, whose reactance at 1 MHz is 1.7 kohm: a first CI run with ten
   101.2 um units and a 4 um driver lowered f(0) from 1.6511 to 1.6466 MHz (trim bench, tt),
   below trim_top; the arms are tuned with the 2 um driver, which stays.
2. Bottom plates and wiring of the drawn arms (R2) moved every carry: the arms tuned on the
   schematic gave f(0) 1.6571 and f(255) 0.6094 MHz extracted after a first retune (tran,
   tt). The arms are tuned on the extracted core since; bit 0, at the smallest legal MIM
   (1.14 um), came out too heavy, and its shunt-arm gate is widened (1 um) so that its
   junctions lighten its on-minus-off weight.
3. The fixed parts' split sets the curvature as well as f(0): moving capacitance from the
   shunt arm's fixed part (X to VSS) to the series arm's (a to X) raises eff (154 pF, AC:
   9.785/7.635 um 0.9913, 10.6/7.0 um 0.9925, 11.3/6.2 um 0.9906) and the loop gain (1.50 to
   1.60 at tt, AC). The arms now use 10.01/6.93 um (two MIMs each).
4. The carries jump by up to 0.03 points for a 5 nm step of one bit's MIM, or a change of
   its aspect, because the drawn arms move with every size (row pitch, the X strap's width
   over the MIMs); a trial copy at a tighter solver tolerance gave the same carries, so the
   scatter is the layout's. The retunes landed f(255) between 0.5981 and 0.6000 MHz with the
   largest carry between 0.704 and 0.754 % (tran, tt); the design takes f(0) 1.6511,
   f(255) 0.5983 MHz with the carry 0->1 at 0.704 %, so trim_step stands on the pending list
   (attempts notes for trim_bottom, attempt 7).
5. SINE's capacitance (R5): the bench cout reads 37.7 fF at tt on the extracted OTA and
   resistors with the comparator's input (34.1 slow_cold, 48.3 fast_hot; 44.2 at ss 85 C
   1.08 V), over the 30 fF budget of F5. The OTA's pair drains and the comparator's input
   make most of it; it is counted in the arms' fixed part, which was tuned with it in place,
   and stands as a miss on the pending list.
6. Held enable (R3). With EN low, a stopped oscillator with SINE above vcm kept the clock
   buffer's latch holding and ENH high (bench comp's operating point). Fix: a timer in
   wien_clkbuf (2 pF of cap_cmim charged through 3.6 Mohm of rhigh once EN falls) releases
   the latch. Bench enhold (a stall with SINE above vcm, and a missing IBIAS): ENH falls
   4.13 us after EN at tt, 6.91 us at slow_cold, 2.42 us at fast_hot; 5.8 nA after it at tt.
7. Latch-up spacing: layout/margins.py reads the worst distance from N+ outside a well to a
   substrate tie as 9.5 um in the OTA and 6.3 um in the arms (rule LU.b: 20 um). The kit's
   DRC deck, as signoff runs it on the drawn core, executes the wide-metal spacing rules
   (M1.e, M1.f, M2.e-M5.e, M2.f-M5.f and TM2.bR, in its log); margins.py's wide-metal
   figures are the specification's own measurement beside it. An earlier note here said
   the deck ran none of them, which its log does not bear out.
8. The first drawn arms were two columns of MIMs beside one column of switches, each bit's
   two MIMs about the array's centre, with no dummy ring and not in common centroid across
   the arms. They are drawn again below (The trim arms on a fixed grid). The resistors are
   common centroid with dummies; the pair and mirror are interdigitated with dummies.
9. Code steps (F10, `make codestep`, with the first drawn arms). Count over the 16 reference periods
   after one settle period against the static count at the new code: slow_cold 0.372
   (127 -> 128), -0.628 (0 -> 128), 0.133 (128 -> 64); fast_hot 0.199, 0.199, 0.335. Row
   codestep_count (at most 1) is met at both. The period settles slowly: the fitted time
   constants are 46-89 us at slow_cold and 15 us at fast_hot, against 1.8 us and 6.4-8.3 us
   with 77 pF on vcm (same bench, earlier run): a code step moves the OTA's mean current
   into vcm, which then settles through the divider's R_th C (37 us at tt with 154 pF).
   The settled frequency after a step and the static one differ by up to 5e-4 at fast_hot
   (1.384754 against 1.384040 MHz), so the static runs (36 us of settling) are not settled
   to that level either.
10. Crossings (`make crossings`, with the first drawn arms): at ss 85 C 1.08 V bcs, ff -40 C 1.32 V wcs
   and ff 85 C 1.08 V bcs every block's bench ran and its rows held except: the power-down
   current at ff 85 C 1.08 V reads 146 nA, 144 nA after a held stall (the 50 nA goal is set
   at tt; hold_idd_corners' 500 nA corner bound holds), and c_out reads 42.3 fF at ss 85 C.
   Loop gain at ss 85 C 1.314, 1.270 at worst over 20 mismatch samples; start-up 1.11 us at
   worst (ff -40 C). With 77 pF on vcm the clock-gate bench had stopped at ff -40 C
   ("timestep too small" at a flop's node in the bench); on this design it ran, its rows
   met. With a constant IBIAS instead of the constant-gm reference (0.5 uA, benches
   ota_ibias and startup_ibias): the OTA's gain at fast_hot falls to 3.29 (row ota_gain's
   3.6) and the loop gain to 1.04 (loop_gain's 1.2); the oscillator still starts (0.53 us;
   1.30 us at slow_cold). With 77 pF on vcm the loop gain there was 0.99 and the clock's
   last periods were not regular. The IP needs a constant-gm IBIAS, as the architecture
   plans; this stands on the pending list as a listed crossing.
11. wien_cm at slow_cold with 154 pF (bench cm, `make bench B=cm CORNER=slow_cold`): vcm
   within 1 % 0.48 us after EN (charge sharing), ratio 0.6014 at the end of the run against
   0.6009 at DC, 0.73 uA.
12. CI time. The first whole run of `.ci/run` on this design took 37.3 min on 8 cores
   (spec 1543 s, faults 661 s): the model-moving fault runs calib at tt alone, whose ten
   table codes went three at a time. First fix: calib runs its ten table codes at once and
   16 periods a run (as trim), trim its 16 codes eight at a time, and bench clock measures
   12 periods instead of 20: 31 min 38 s (spec 1552 s; the spec stage is bound by the
   cores' throughput, not by one bench). Second fix: calib and clock measure from 26 us
   (EN at 6 us plus the 20 us start-up budget; start-up is under 1.5 us) instead of 36 us,
   and bench startup runs 42 us instead of 51 us: 27 min 3 s (spec 1319 s).
13. Reach margins (F4, own rows): f(0) at slow_cold reads 1.044 MHz and f(255) at fast_hot
   0.955 MHz in that CI run (at least 1.05 and at most 0.95): the corners spread the R C
   product by x0.634 and x1.597 against tt, so both rows together need f(0)/f(255) of about
   2.78 at tt, beyond the 2.76 that the trim rows reach. Listed.

### The trim arms on a fixed grid

From the benches trim, ota and calib, the AC sweep (benches/acsweep.py) and its trial copies,
with the OTA, resistors and arms extracted and the other blocks on the schematic. The
attempts at trim_step on these arms are in the attempts notes for trim_step.

1. Cost. `signoff extract` of the new arms (70 MIMs of which 40 are dummies, 84 switch and
   inverter devices, 14 slices) takes about 1 s with its LVS match. One trim transient at
   code 0 (40 us) takes 129 s of one core, against 114 s with the first arms (the same deck
   on both extractions, timed by the CPU time of ngspice).
2. With the first arms' sizes on the new grid, f(0) fell from 1.651 to 1.499 MHz and the
   carries spread from 0.74 % (0->1) to 0.10 % (127->128). The X sheets carry 58 fF to VSS
   (the first arms' X strap 20 fF) and node A 24 fF (10 fF): a long Metal4 line up the
   column, the junctions of 14 series switches and the crossed rows' buses beside VCM's.
   The fixed parts went down to 9.82/4.895 um and every bit was sized again.
3. The AC sweep's operating point was not unique. An off plate floats behind its switch
   and only leakage sets its voltage, so ngspice's operating point failed (gmin and source
   stepping) and its transient fallback left the plates where the ramp had put them: two
   sweeps of one code disagreed, and under mismatch one code read 1.4 % off its
   neighbours. Fix: the sweep ties each plate to VCM through 10 Gohm, which stands in for
   the switch's channel leakage and is 60 times the reactance of a plate's 1 fF at 1 MHz.
   The operating point then converges at once, at the same VCM as with every bit on.
4. The comparator's hysteresis (14 mV) holds either state at the operating point, where
   SINE sits 1.3 mV under VCM, and its input pair loads SINE by about 13 fF more in one of
   them: code 62 read 3.8 % below codes 61 and 63. Fix: the sweep holds the comparator
   disabled, so it loads SINE the same at every code. The ota bench keeps its enabled
   comparator as the next stage of the locked rows, and its operating point still comes
   from ngspice's transient fallback (signoff notes it); its two codes read the same in
   every run.
5. The new arms have less range efficiency than the first ones: with every carry at
   0.6985 % f(0)/f(255) would be about 2.72 in transient (2.718 in AC, against 2.759 for
   the first arms; on the schematic both 2.80 with equal fixed parts). Meeting trim_top and
   trim_bottom therefore needs carries near 0.716 %, and trim_step reads 0.7201 %
   (pending). What was tried is in the attempts notes.
6. The split of the fixed parts sets the loop gain: at 9.82/5.0 um the loop gain at
   fast_hot was 1.38 (bench ota), at 9.3/6.2 um 1.28, at 8.8/7.3 um 1.18 and at 8.2/8.4 um
   1.06.
7. `make osc` and `make bench` simulated build/gds without building it, so the README's
   first command failed on a fresh clone ("there is no file build/gds/wien_ota.gds"). Both
   targets, and `make signoff`, now build the layout first.
8. Crossings (`make crossings`) on these arms, at ss 85 C 1.08 V bcs, ff -40 C 1.32 V wcs
   and ff 85 C 1.08 V bcs: start-up 1.40 us at worst (ss 85 C); OTA gain 4.09 and loop gain
   1.272 at ss 85 C (1.314 with the first arms), 1.202 at worst over 20 mismatch samples
   there (1.270), so the margin of loop_gain_mc's 1.2 at that crossing is nearly gone; c_out
   43.0 fF at ss 85 C; the power-down current at ff 85 C 1.08 V 162 nA, 148 nA after a held
   stall (146 and 144 nA). Two benches stopped at ff -40 C 1.32 V: clkgate ("Timestep too
   small" at the clock buffer's node inb at 28.1 us, as it did once with 77 pF on vcm) and
   one of ota's 20 mismatch samples (its operating point, by the transient fallback); both
   stand on the pending list. With a constant 0.5 uA IBIAS the OTA's gain at fast_hot is
   3.26 and the loop gain 1.01 (3.29 and 1.04 before); the oscillator still starts in
   0.84 us.
9. CI time. `make signoff` on these arms took 38.9 min on 8 cores (spec 1949 s, faults
   367 s, 279 CPU-min), and `.ci/run` on a fresh clone 43.8 min with two other ngspice
   runs on the machine; the first arms' run took 25.4 min (spec 1319 s). A whole-IP
   transient costs 13 % more CPU (item 1: 84 PSP devices in the arms against 48, one switch
   pair and inverter a half bit), and bench trim adds the AC sweep (4.5 CPU-min) and up to
   eight more transients. CI is over its 30 min aim. The way back is fewer devices in the
   arms (one switch a bit and arm, the halves joined on TopMetal1) and smaller X sheets;
   neither is done. CI came back under its aim through the benches instead (items 12 and
   13).
10. Code steps (F10, `make codestep`) on these arms, run before items 12 and 13 (Sparse 1.3,
   2 ns). Count over the 16 reference periods after one settle period against the static
   count at the new code: slow_cold 0.111
   (127 -> 128), 0.111 (0 -> 128), 0.899 (128 -> 64); fast_hot 0.174, 0.174, 0.806. Row
   codestep_count (at most 1) is met at both, with less margin than on the first arms
   (0.628 and 0.335 at worst). Read by phase, the error is 0.04 cycles at slow_cold and
   0.31-0.37 cycles at fast_hot, so most of each count error is the window's quantisation.
   The fitted settling time constants are 55-63 us at slow_cold and 15.5 us at fast_hot
   (46-89 us and 15 us on the first arms). Run again on 0dc0bb9 (KLU, 4 ns, the code
   through one inverter a bit; `signoff sim benches/codestep.toml codestep` at each corner,
   as make codestep with three runs at once): slow_cold 0.109, 0.109, 0.896, fast_hot
   0.208, 0.208, 0.879, all met; by phase 0.01-0.04 and 0.30-0.36 cycles. The time
   constants read 15.2-16.1 us at fast_hot and 1.4-1.8 us at slow_cold, where the slow part
   is under 3 ppm and the fit reads noise (item 15).
11. Make targets started together each run `make layout` first, and two KLayout runs that
   load the kit's PCell library at the same moment collide on a temporary file of the
   library's ("No such file or directory: /tmp/via_stack_code_pre.py"), so one target
   stopped at its layout. Start such targets one after another, or build the layout once
   and then start them; the targets themselves are unchanged.
12. Bench run time, the fix for item 9. At code 93 tt the clock bench's 43 us took 106 s of
   one core with Sparse 1.3 and a 2 ns largest step, and 24,153 time points: the step
   limit, not the error control, set almost every step. The same deck, run by hand from
   the folder of `signoff sim signoff/wien.toml clock --corner tt --samples 0` with only the
   solver and the step changed (three or four runs at once on 8 cores, ngspice's analysis
   time):

   | solver, largest step | CPU | f_mhz | duty_pct | amp_mv | thd_pct |
   |---|---|---|---|---|---|
   | Sparse, 2 ns | 106 s | 1.00249 | 49.553 | 336.326 | 17.916 |
   | Sparse, 4 ns | 78 s | 1.00250 | 49.542 | 336.342 | 17.899 |
   | Sparse, 5 ns | 64 s | 1.00251 | 49.568 | 336.348 | 17.887 |
   | Sparse, 6 ns | 67 s | 1.00254 | 49.577 | 336.359 | 17.878 |
   | Sparse, 10 ns | 73 s | 1.00282 | 49.561 | 336.424 | 17.814 |
   | KLU, 2 ns | 94 s | 1.00249 | 49.552 | 336.327 | 17.916 |
   | KLU, 4 ns | 60 s | 1.00250 | 49.540 | 336.342 | 17.900 |

   The oscillating benches now run KLU with 4 ns (benches/tran.py, clock, startup, vsens):
   f moves by 1e-5 and the duty by 0.01 points, at 43 % less CPU. 5 ns is not taken,
   because a 5 ns step once stopped whole-IP runs at a comparator edge (wien_comp and
   wien_clkbuf, item 6). Bench trim at tt with the new settings (`signoff sim
   signoff/wien.toml trim --corner tt`): f(0) 1.65108 and f(255) 0.599502 MHz, carries
   0.7131, 0.7157, 0.7165, 0.7116, 0.7088, 0.7168, 0.7210 and 0.7203 %, against 0.714,
   0.715, 0.718, 0.712, 0.710, 0.718, 0.720 and 0.720 % at 2 ns in the CI run of 416d7dd
   (printed to three places there); bench startup at fast_hot and slow_cold ran clean
   (0.617 and 1.407 us).
13. CI time, second part. `.ci/run` on a fresh clone of 2305a49 (item 12) took 34 min 51 s
   on 8 cores (spec stage 1754 s, planted faults 304 s). signoff starts the benches in the
   order of the rows, the locked rows first, eight at a time, so the own rows' whole-IP
   benches clkgate and enhold started only after the clock bench's 20 mismatch samples,
   trim, ota and the flow, 13.5 min into the stage, and clkgate's three corners (two IP
   instances for 45 us, 419 s of one core at tt) ran alone for the last 3 min. Each fix
   below was run by hand at tt against the CI run's deck:
   - clkgate on KLU: 378 s, every figure within 0.02 ns. With 4 ns as well, the flops of
     cases 3 and 4 never cleared EN (EN's fall not found, three CLK pulses counted after
     the held enable's fall), so clkgate keeps 2 ns. Its whole-IP cases now clear EN after
     12 us instead of 20 us and end at 32 us instead of 45 us (`signoff sim
     signoff/wien.toml clkgate --corner tt`): runts 0 in both cases, no pulse after the
     held enable's fall, the last high phase before the clear 570.25 ns against 569.55 ns.
   - enhold and pdown on KLU with 4 ns: enhold 57 s against 119 s, enh_fall_us 4.12632
     against 4.12645, idd_na 5.96496 against 5.96495; pdown's ipd_na 6.0218 against
     6.0225 nA.
   - The fixture drives a held code through one kit inverter a bit instead of two: 16 PSP
     devices fewer in every whole-IP run (234 before); the stepped code followed (item 14). Bench clock at code 93 reads
     1.0025 MHz and 49.54 % as before.
   - The flow runs on four threads: the same final netlist, wirelength (29012 um) and
     slacks as on eight, 669 s of CPU against 841 s (two runs of flow/run.sh by hand).
   - Tried and not taken: bench vsens measured as bench clock (12 periods after 26 us, a
     43 us run) read df_pct 1.015 % against 0.961 %: the window moves the figure (vcm is
     still settling), so vsens keeps its 20 periods after 36 us.
   - Crossings re-run on the changed benches: clkgate at ff -40 C 1.32 V wcs (`signoff sim
     benches/crossings.toml clkgate --corner ff_cold`) now runs to its end with runts 0 and
     no pulse after the held enable's fall in both cases (restart 0.886 us), where the 45 us
     bench had stopped at 28.1 us (item 8); what stopped that run was not traced. pdown and
     enhold at ff 85 C 1.08 V bcs read 162.1 and 148.2 nA, as before.
   - Result: `.ci/run` on a fresh clone of d84714d took 26 min 44 s on 8 cores with
     nothing else running (spec stage 1312 s, planted faults 270 s); the stage ended with
     clkgate at fast_hot, the flow and trim within 25 s of each other.
   - What moved with these changes. calib at tt finds code 92 (1.0067 MHz on transistors)
     where the runs at 2 ns found 93 (1.0025 MHz), and 234 at fast_hot for 235: the
     model's f(93) is 1.0012 MHz in both, 488.9 cycles in 16 reference periods, so whether
     a window counts 488 or 489 there, and bit 0 is kept, turns on the fifth digit of the
     table and on the model clock's phase. Both codes meet every row. The 20 mismatch
     samples of bench clock drew anew, because a sample's draws follow the netlist's
     device order and the fixture has 16 devices fewer: duty_mc reads 48.16 to 50.32 %
     (47.88 to 50.69 % before). Bench trim's carries moved by up to 0.002 points against
     the run of item 12 (the time steps follow the whole netlist): step_pct 0.7203 % at
     127->128.
14. `make mismatch` after item 13 stopped at its second sample ("calib: ERROR bit 0 does not
   lower the frequency (w0 = -0.00808)"): code 0 read 1.6313 MHz and code 1 1.6446 MHz,
   and in every sample code 0's supply current differed from code 1's by 2-4 % where the
   nominal run reads 7.665 against 7.669 uA. Cause: a mismatch sample draws its numbers in
   the netlist's device order, and item 13 gave the held code one inverter a bit but left
   the stepped code two, so calib's code-0 run (the stepped one) drew other numbers for the
   IP than its held runs: two different circuits in one table. Fix: the stepped code goes
   through one inverter a bit too, and a unit test (tests/test_fixture.py) holds both
   fixtures to the same device sequence and each bit's source to its complement. The CI run
   of d84714d has no mismatch sample in calib, and bench clock's samples use the held code
   alone, so its figures are not touched by the fault; its nominal stepped runs had the
   two-inverter edge.
15. calib's settling fit at slow_cold on the 4 ns step. There the step's own slow part is
   under 3 ppm (item 13 of Whole oscillator, model and calibration logic), and the fit of
   the stepped run against the held one reads the runs' noise: at 2 ns it ran to the upper
   bound of its search (tau 138 us, g -1.6e-5, settle_resolved 0), in the CI run of d84714d
   to the lower one (tau 1.0 us, g -0.0174, settle_resolved 0), and with the one-inverter
   stepped code of item 14 it stops inside the search (tau 1.52 us, g -0.0026), so
   settle_resolved reads 1 although nothing is resolved: the flag only says that tau is not
   at a bound. Either way the count error that the fit leaves over a window is under 1e-11
   cycles (settle_cycles), and the search on the model finds code 7 with every fit. At tt
   and fast_hot the fit is as at 2 ns (tau 26.5 and 16.5 us, g 5.9e-5 and 2.2e-4).
16. CI time on 43927ec (items 14 and 15 in place): `.ci/run` on a fresh clone took
   32 min 31 s on 8 cores with nothing else running (spec stage 1626 s, planted faults
   296 s), against 26 min 44 s on d84714d, whose work differs only in the stepped code's
   inverters (16 devices fewer in calib's stepped runs). Every job took 20-25 % longer:
   calib at tt 727 s against 563 s, a clock mismatch sample 430 s against 320 s, the first
   wave 13.5 min against 10.8 min. The host's speed, which no command here shows, decides
   whether the 30 min aim is met; about 15 % less CPU in the spec stage would meet it in
   both runs. The figures of the two runs agree but for model_agree at slow_cold (0.1176
   against 0.1172 %) and the settling fit at slow_cold (item 15).

17. CI time, third part. On the host of this work a `signoff run signoff/wien.toml` of
   30e3093 (the benches of the CI run of 43927ec) took a spec stage of 1927 s and planted
   faults of 418 s, against 1626 and 296 s in that CI run. Each ngspice process's CPU time,
   read every 5 s: calib 4975 s at its three corners, trim 3233 s (its AC sweep 420 s),
   clock 1931 s (1834 s of them the 20 mismatch samples), clkgate 1243 s, startup 950 s,
   vsens 442 s, ota 351 s, pdown and enhold 336 s; the flow's four threads were not read.
   In the first 15 min up to 33 ngspice runs were at once on the 8 cores: calib's ten
   workers at each corner beside signoff's five other slots.
   - Where a run's time goes (ngspice's rusage, the clock deck at tt): 85 s of analysis,
     75 s of it in loading the matrix (the devices' equations; about 235 PSP transistors),
     50,940 Newton iterations over 15,348 time points, 1,629 of them rejected. The
     iteration count repeats from run to run; the CPU time of the same deck did not (61 to
     95 s on this host), so the trials below compare iterations.
   - Runs at once. The clock deck cut to 20 us (21,660 iterations in every copy): 8 copies
     at once on 8 cores took 41.5 s of CPU each (29 to 46 s), 24 copies 50.6 s each, 22 %
     more for the same work. Fix: every ngspice run that calib, trim (its AC sweep too) and
     codestep start themselves first takes one of as many machine-wide slots as the
     machine has cores (benches/slots.py, a lock on a file in the system's temporary
     folder, which holds no data and goes with the process), and calib and trim start
     their longest runs first.
   - Stops. A run of calib or trim stops two periods after its window at a floor 3 % under
     the corner's f(0) (four periods at 6 % before), and a check run 3 % under the model's
     clock (6 % before). ngspice's steps do not depend on the stop, so every figure is the
     same to the printed digit (the CI run of 2d6a7c3 against the signoff run of 30e3093
     above: values.csv, calib's tables and trim's steps equal). A run whose clock is
     slower than expected ends its window after the stop and runs again: first for the
     clock's first period after settling,
     3 % slower, then for the slowest clock. Only a broken circuit does that: in the planted
     fault code_bus_reversed codes 1, 2 and 4 carry bits 7, 6 and 5, and on 2d6a7c3, which
     reran them for the slowest clock (65.8 us) after the others, the fault stage took
     433 s.
   - startup stops each code 12 periods of its clock at slow_cold after EN and 2 us (20, 30
     and 40 us, 42 us for all three before): at slow_cold t_us reads 1.4065 us as before,
     with 12 rising edges at code 255 (`signoff sim signoff/wien.toml startup --corner
     slow_cold`).
   - Tried and not taken: reltol 3e-4 in the whole-IP decks. At tt it took 12 % fewer
     iterations (clock deck), moved f by 1e-5 and the duty by 0.02 points, and the carry
     127->128 by 0.0003 points (trim decks by hand). At slow_cold, code 128 (bench startup),
     the clock buffer then let one comparator pulse pass with no CLK pulse at 19.84 us: the
     comparator's output rose in steps of 1.9 and 1.3 ns and the buffer's latch turned,
     where reltol 1e-4 takes that edge in steps of 0.02 to 0.05 ns and CLK follows every
     pulse. A numerical fault of the coarse step, which no run at 1e-4 has shown; how much
     margin the latch's hand-off has against a fast kick was not measured beyond this.
     Every deck keeps reltol 1e-4, and a unit test holds tran.py's decks to it. reltol 5e-4
     and 1e-3 (23 and 35 % fewer iterations) moved the carry 127->128 by 0.004 and 0.005
     points, and trtol 14 with reltol 3e-4 by 0.0018 points; a 5 ns largest step (8 % fewer
     iterations) stays out for the reason of item 12.
   - Result: `.ci/run` on a fresh clone of 2d6a7c3 took 32 min 31 s on this host (spec
     stage 1484 s against the 1927 s above, planted faults 433 s); of e61a143, which adds
     the rerun for the clock seen and starts calib's ten table runs at once under the
     slots, 32 min 31 s again (spec stage 1621 s, planted faults 300 s): the fault's
     table ended within 10 s of its 88 us runs, its reruns stopping at 42.5, 38.6 and
     36.7 us. Between the two CI runs the deck benches that these changes leave alone
     (clkgate, vsens, enhold) took 8 to 27 % more CPU, and calib, trim and clock 4 to 10 %
     more, so the host's speed moved the spec stage by about as much as the changes. Both runs passed and printed the same figures
     as 43927ec, and so did the run of 4dc4d64 (the same benches with tran.py's floor
     formula in one place): 31 min 51 s, spec stage 1607 s, planted faults 269 s. The
     30 min aim is not met on this host; ci_time stays on the pending
     list with these figures.
