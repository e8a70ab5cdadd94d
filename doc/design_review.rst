Design review
=============

The design review of wien found faults in six rounds: F1-F12 in the plan, S1-S3 in a
second reading of the plan, R1-R5 in the first whole circuit, L1-L5 in the calibration
logic once it counted through a free-running Gray-coded counter and qualified every
reference period (worked in Icarus on the model, outside the project's benches), R6-R11 in
the drawn core, and B1-B5 in the planned work beyond the specification. Each row gives the
failing case as the review worked it, its severity, the fix or the reason for none, and the
bench, row or test that covers it now. Severity is high where the case breaks a binding row
of the specification, medium where it eats the margin of one, and low where it costs a
figure that gates nothing. A row or item still open stands in signoff/pending with its
reason.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - RL pulls the frequency by 1/sqrt(1 + RL/R): sized with k = 0.9, f(0) is 1.31 MHz at
       tt, not 1.65, and slow_cold's top is 0.82 MHz.
     - high
     - Sizing from f = 1/(2 pi R C sqrt(1 + r)) and loop gain Gm RL/(3 + r); the arms are
       tuned on transients of the whole oscillator, never on 1/(2 pi R C).
     - Rows trim_top, trim_bottom, trim_step (bench trim, tt, extracted core); bench ota
       prints the loop's zero-phase frequency.
   * - F2
     - A fixed tail current spreads the gain 3.4 x over the corners and the sine clips on the
       rails.
     - high
     - IBIAS is a constant-gm current whose Rref has R's make-up; the bench builds it
       (benches/iref_cgm.spice) and shows its start-up.
     - Bench calib prints amp_mv at every corner; bench iref_start; the constant-IBIAS case
       in the crossings run (make crossings, recorded in the design notes).
   * - F3
     - The ota bench read the loop gain against ground; with vcm moving, a true 1.45 reads
       1.14.
     - medium
     - The loop is cut at the OTA's INP (wien_ota and the network are separate drawn cells)
       and every ratio is taken against the real vcm.
     - Rows ota_gain, loop_gain (three corners) and core_loop_gain (the drawn core alone).
   * - F4
     - The trim range reaches the corners with almost no margin (fast_hot lands 0.1-0.8%
       inside the 1.2% row at code 255).
     - high
     - A 22% rppd share in R1, R2, RL and Rref; the window set from transistor runs.
     - Own rows f_top_slow_cold (>= 1.05 MHz), f_bottom_fast_hot (<= 0.95 MHz) and
       code_inside (1..254 at every corner), from bench calib; f_top_slow_cold is met
       (1.0569 MHz), f_bottom_fast_hot is missed by 0.2 % (0.9518 MHz) and stands in
       signoff/pending.
   * - F5
     - 40 fF on SINE shrinks f(0)/f(255) from 2.77 to 2.64.
     - high
     - No SINE port; C_out counted in the arms' fixed part, which is tuned with it in place.
     - Own row c_out (bench cout, <= 30 fF); rows trim_top and trim_bottom on the extracted
       core.
   * - F6
     - The duty budget summed to 12.5 points against 10, on a bench far from 1 MHz.
     - medium
     - Offset over amplitude <= 0.15 and asymmetry <= 20 ns; duty measured at the found code.
     - Rows duty (calib, every corner) and duty_mc (bench clock, 20 mismatch samples).
   * - F7
     - The search-time ledger came to 155-164 periods against 163.8.
     - high
     - At most 152 periods, written in the logic's header.
     - Row cal_model_time; the logic bench prints periods to done.
   * - F8
     - The logic had no EN input: EN low mid-search leaves a stale count and a wrong code
       with done high.
     - high
     - en joins rst_n in the reset synchroniser of each domain (asynchronous clear,
       synchronous release), so EN low for any time restarts the search; CLK gated only
       after a falling edge.
     - Row logic_bench (cases en_low_mid_window, en_pulse_short, en_pulse_3us_bit5,
       osc_never_starts, osc_stops); rows en_fall_runts, en_fall_pulses_after,
       en_fall_low_runts.
   * - F9
     - The crystal starts with runts and gaps; a window of the wrong length gives a wrong
       code with done high.
     - high
     - Reference qualified before the search; every period of a window within 1/8 of the
       first plus two counts, else the window restarts, and the eighth restart qualifies the
       reference again; watchdog; binary state encoding kept through synthesis; reset code at
       the tt 1 MHz code.
     - Row logic_bench (no_reference, reference_stops, reference_runt, runts_every_period,
       reference_starts_late, crystal_start_runts, a runt and a gap early, mid and late in
       the windows of bits 7 and 2), row logic_reset.
   * - F10
     - Switching the MSB in kicks X near its whole amplitude; the model changed f at once.
     - medium
     - One settle period a step in the logic. The model carries the slow part of a step,
       f(t) = f(c) + g (m(t) - f(c)) with tau dm/dt = f(c) - m, g and tau fitted by calib at
       each corner from a stepped run against a held one.
     - Rows cal_model_f, cal_model_time and model_agree at every corner (calib prints
       settle_tau_us and settle_frac); own row codestep_count in benches/codestep.toml, run
       by make codestep outside CI (design notes).
   * - F11
     - The CI budget left out its largest costs (faults on calib, extraction).
     - medium
     - calib and trim run their codes in parallel (calib's ten table codes at once, so the
       model-moving fault, which runs calib at tt alone, uses the cores); the layout fault
       aims at lvs; Magic's extraction takes seconds for the three cells. The whole-IP
       benches run on KLU, those that oscillate and pdown and enhold with a 4 ns largest
       step; clkgate's whole-IP cases are shorter; the flow runs on four threads; calib's
       and trim's runs stop two periods after their windows, start the longest first and
       hold to the cores through machine-wide slots (design notes, The trim arms on a fixed
       grid, items 12, 13 and 17): 26 min 44 s and 32 min 31 s on 8 cores in two runs of
       nearly the same work, and 32 min 31 s on e61a143 on a host where the benches before
       item 17 took 39 min 5 s in signoff/wien.toml alone (the host's speed; CI time on the
       pending list).
     - .ci/run prints its wall time.
   * - F12
     - 10 pF on vcm missed the 6 us settle budget at slow_cold.
     - medium
     - Superseded by R1: the charge-shared start (EN's edge puts vcm at 3/5 VDD at once)
       removed the R C budget, so the decoupling grew to 154 pF.
     - Bench cm prints its settling time; row startup at slow_cold.
   * - S1
     - trim_step skipped the carries 1->2 to 31->32; bits weighed 0.79-0.92 of their drawn
       capacitance.
     - high
     - Every carry measured; each bit sized from its on-minus-off weight on the transients.
     - Row trim_step (bench trim measures 0->1, 1->2, 3->4, 7->8, 15->16, 31->32, 63->64,
       127->128).
   * - S2
     - EN falling while CLK is high cut a runt.
     - high
     - wien_clkbuf holds its enable (ENH) while CLK is high and gates after the falling
       edge.
     - Rows en_fall_runts, en_fall_pulses_after, en_fall_low_runts (bench clkgate).
   * - S3
     - Power-down still drew IBIAS.
     - medium
     - An EN-driven series switch between the IBIAS pin and the bias diode.
     - Own row pdown (<= 50 nA at tt).
   * - R1
     - vcm's ripple compresses the trim range: 4.8 pF on vcm, f(255) 0.6149 MHz against
       0.60.
     - high
     - vcm made an AC ground: 154 pF with the 2:3 split kept (38.5 pF and 77 pF still
       compressed the range on the extracted core), and the arms' fixed capacitance moved
       toward the series arm. trim_bottom stays pending: the three trim rows are met
       together only on a knife's edge (attempts notes for trim_bottom).
     - Rows trim_top, trim_bottom, trim_step on the extracted core; row startup and bench
       cm at slow_cold.
   * - R2
     - cap_cmim's model has no bottom plate; the extracted core would miss trim_top.
     - high
     - The arms are tuned on the extracted core (Magic's capacitance), so the bottom plates
       and the wiring are in every figure.
     - Rows trim_top, trim_step and core_loop_gain on the extracted core.
   * - R3
     - An oscillator stopped with SINE above vcm keeps ENH high with EN low.
     - high
     - A timer in wien_clkbuf (2 pF of cap_cmim through 3.6 Mohm of rhigh) releases the
       latch a few us after EN falls.
     - Own rows hold_enh_fall, hold_idd, hold_idd_corners (bench enhold: a stall and a
       missing IBIAS).
   * - R4
     - 30 mismatch samples at fast_hot read a loop gain of 1.21-1.34; 1.2 goes at 2 sigma.
     - medium
     - The stiffer vcm raised the loop gain.
     - Own row loop_gain_mc (bench ota, 20 samples at fast_hot, every one >= 1.2).
   * - R5
     - SINE's estimated capacitance is 35 fF against F5's 30 fF.
     - medium
     - C_out is measured on the extracted OTA and resistors; its excess is counted in the
       arms' fixed part, which is tuned with it in place.
     - Own row c_out (bench cout).
   * - L1
     - A 20 ns notch in the reference 4.7 us into the settle period of bit 1 (slow table)
       adds a rising edge, so the window starts early and ends one real edge early. Its
       first period reads 26 counts against 31 and every later period is compared with that
       26, so the bit is dropped: code 9, 1.0167 MHz, done high, fail low.
     - high
     - The settle period is held to the same bound against the window's first period; a
       glitch there restarts the window (one period more).
     - Row logic_bench, cases notch_settle_bit1 (slow table) and notch_settle_bit2 (typical
       table).
   * - L2
     - A runt 2.5 us before the decision edge of bit 2 moves the code change 28 us early, so
       the new code settles for 2.5 us instead of one reference period.
     - low
     - Fixed with L1: the short settle period now restarts the window.
     - Row logic_bench, case runt_bit2_last_edge.
   * - L3
     - A reference that starts 2 ms after EN sets the watchdog's fail at 344 us, and the
       search then lands correctly with fail still high; runts during the crystal's first
       20 ms use up the eight window restarts in 465 us and end the search at the reset code
       with fail high.
     - medium
     - The search waits in qualification for two consecutive periods in range and within
       1/8 of each other, and an eighth window restart sends it back there at the reset
       code. While it waits, fail is high (watchdog, eight bad periods, or that eighth
       restart) and clears once the reference qualifies. fail with done high now means only a search that ended off
       target.
     - Row logic_bench, cases reference_starts_late (fail high at 1.5 ms, done with fail low
       after the reference starts at 2 ms), crystal_start_runts (runts in every period for
       3 ms, then done with fail low) and runts_every_period (waiting at the reset code,
       fail high).
   * - L4
     - The watchdog kept counting after done (4249 changes in 4.2 ms), and a reference that
       stops after done raised fail with done high.
     - low
     - The watchdog runs only until done is seen in the oscillator domain, so the block is
       idle after done.
     - Row logic_bench, case reference_stops_after_done (done high, fail low at 12 ms).
   * - L5
     - With TOL = 10 a final count of 498 (+2.05 %) passed the fail check at code 255.
     - low
     - TOL = 9, so fail is set from 498 counts. At code 0 the count of code 1 stands in, so
       fail is set from about -1.6 %, on the safe side.
     - Row logic_bench, cases edge_fail (1.0202 MHz at code 255, fail set; it fails with
       TOL = 10) and edge_pass (1.0170 MHz, fail low).
   * - R6
     - The carries of the first drawn arms (0.704 0.703 0.694 0.672 0.687 0.662 0.680
       0.658 %) could not be tuned into 0.697-0.700 %, because a 5 nm step of one MIM moved
       a carry by up to 0.03 points: the row pitch and the X strap followed the MIM sizes.
     - high
     - The arms are drawn on a fixed grid: the row places, the X sheets, the plate islands
       and the TopMetal1 straps are constants of layout/core.py, so a MIM's size moves its
       own capacitance alone. Tuned on measured carries in four recorded attempts; the new
       arms' range efficiency is lower, so meeting trim_top and trim_bottom leaves the
       largest carry at 0.7201 % (pending, attempts notes for trim_step).
     - Rows trim_top, trim_bottom and trim_step (bench trim at tt, extracted core, with every
       adjacent step screened by an AC sweep of all 256 codes).
   * - R7
     - The pending list said that the kit's DRC deck run by signoff reports no wide-metal
       rule, but its log shows M1.e, M1.f, M2.e-M5.e, M2.f-M5.f and TM2.bR executed.
     - low
     - The false 'tool:' row is gone; layout/margins.py stays as the specification's own
       measurement of the two rules.
     - Row drc of signoff/core.toml (its log build/signoff/core/drc/back.log); make margins.
   * - R8
     - Floating Metal5 plates of interleaved bits face each other, so a bit's weight depends
       on its neighbours (a b7 x b6 term near 1.6 % of f), and the trim bench sees only the
       lowest carry of each order.
     - high
     - Every MIM's Metal5 plate is X, one sheet a side, so no floating Metal5 plate faces
       another; the switched nodes are top plates on TopMetal1, rows 8 um or more apart.
       The trim bench sweeps all 256 codes in AC and confirms the four largest other steps
       in transient.
     - Bench trim (ac_step_pct and the confirmed steps in step_pct); make armsmatch.
   * - R9
     - The switches' junctions do not scale with the bit's weight, so bit 0 is heavy against
       bit 7; a unit switch per unit would cost about 1000 PSP devices.
     - medium
     - Per-bit switches beside their bits (one per half from bit 2 up) with per-bit fine
       trims: a MIM's aspect and bit 0's shunt-arm gate width (1.75 um).
     - Row trim_step; the 256-code sweep.
   * - R10
     - Fixed parts built from units put about 44 fF on node a and 290 more MIMs, taking CI
       from 26 to 33-37 min.
     - medium
     - The fixed parts are one large MIM a half (two an arm), placed on the array's diagonal
       like the bits, their Metal5 on X; 70 MIMs in all, 40 of them dummies.
     - The CI wall time that .ci/run prints; row trim_top.
   * - R11
     - An off series bit leaves charge on X, so balanced arms are not identical arms; more
       fixed capacitance in the shunt arm lowers the loop gain.
     - medium
     - The split of the fixed parts was set from extracted AC sweeps and transients with the
       loop gain watched: 9.82/4.895 um. At 8.2/8.4 um the loop gain at fast_hot fell to
       1.06.
     - Rows loop_gain and loop_gain_mc (fast_hot), trim_step.
   * - B1
     - A warm start from a kept code lands 27-40 % off with done high.
     - high
     - None yet: the landed-code register and the warm start belong to the background
       retrim, which is not built.
     - Not covered; the retrim is later work of the specification.
   * - B2
     - A buffer on vcm cannot replace its decoupling (28 kohm against 1.7 kohm).
     - low
     - Dropped from the plan.
     - None needed.
   * - B3
     - MOS decoupling under the MIMs leaks into the divider and moves vcm by 7 % at fast_hot.
     - medium
     - None yet: the drawn wien_cm is not built; the plan takes PMOS capacitors and an own
       row on vcm's ratio.
     - Not covered; wien_cm is still on the schematic with MIM decoupling.
   * - B4
     - A 2:3 split by area of bias-dependent capacitors leaves vcm 41-48 mV off at EN's edge.
     - medium
     - None yet, for the same reason as B3.
     - Not covered.
   * - B5
     - The planned runs of the retrim would take CI near 32 minutes; a 10 C/s ramp tests
       nothing in CI.
     - low
     - None yet: the retrim is not built.
     - Not covered.
