# wien: review table

Each finding of the design review of the plan (F1-F12), and each case of the second review
of the plan (S1-S3: 1 the trim step's carries, 2 EN falling while CLK is high, 3 IBIAS in
power-down), with the bench, row or test that covers it in this project. "Not yet"
means nothing covers it now; the reason is given, and the open part stands in
signoff/pending.

| finding | what it asks | covered by | state |
|---|---|---|---|
| F1 | size with f = 1/(2 pi R C sqrt(1 + RL/R)); trim rows at tt | rows trim_top, trim_bottom, trim_step (bench trim, tt); bench ota prints its zero-phase frequency f0_mhz beside f_rc_mhz = 0.707/(2 pi R C) | covered |
| F2 | constant-gm IBIAS; amp_mv at every corner; a constant IBIAS kept as a recorded crossing | benches/iref_cgm.spice feeds IBIAS in every deck (fixture wien_bench); bench calib prints amp_mv at each corner; bench iref_start shows the reference's start-up | amp_mv covered; the constant-IBIAS crossing: not yet (crossings are run once the corners close), listed |
| F3 | ota read against vcm, loop cut at in+ | bench ota: the loop is cut at the OTA's in+ (wien_ota and wien_rc are separate instances in the bench), every ratio is taken against the real vcm node of wien_cm; rows ota_gain, loop_gain at three corners | covered; the cross-check with the growth rate in transient: not yet |
| F4 | rppd share; calib prints the code; f_top at slow_cold and f_bottom at fast_hot | R1 R2 RL and Rref are rhigh + rppd (about 20% rppd); bench passives prints each resistor and capacitor at each corner; bench calib prints code and f_top_mhz, f_bottom_mhz at each corner | covered by printed figures (code 7 at slow_cold, 240 at fast_hot); the unlocked rows for f_top at slow_cold and f_bottom at fast_hot: not yet, listed. The range at tt misses trim_bottom (0.615 MHz); three attempts are recorded in docs/attempts/trim_bottom.md |
| F5 | C_out <= 30 fF, no SINE port | wien_top has no SINE port; C_out estimated beside the devices in wien_core and wien_comp; rows trim_top, trim_bottom | covered for the schematic; the extracted value waits for the drawn core |
| F6 | duty at the found code from calib; duty_mc at the tt 1 MHz code | row duty reads calib.duty_pct at the found code; row duty_mc runs bench clock at the reset code with 20 mismatch samples | covered |
| F7 | search-time ledger <= 152 periods | ledger in the header of the calibration logic; row cal_model_time (bench calib, every corner); the logic bench checks at most 152 periods to done in every landing case and prints periods_typ | covered |
| F8 | EN handling in the logic | en synchronised into clk_ref, FSM and counter held in reset while low, restart on rising (calibration logic); row logic_bench: cases en_low_mid_window, en_pulse_short, osc_never_starts, osc_stops; the clock is gated only after its high phase (wien_clkbuf, bench clkgate, rows en_fall_*) | covered |
| F9 | reference qualification, watchdog, safe encoding, reset code | qualification window (11..86 counts) and watchdog (4 x 86 oscillator cycles) in the logic; default branch of the FSM returns to IDLE; reset code = the tt 1 MHz code (96, bench calib at tt); row logic_bench: cases no_reference, reference_stops, reference_runt; row logic_reset | covered, except per-period qualification inside the 16-period windows: not yet, listed (the one runt case passes, but a runt elsewhere in a window is not caught) |
| F10 | code-change transient | one settle period per step in the logic; the model has a settling time constant (zero until measured) | the code-step bench: not yet, listed |
| F11 | CI budget | calib runs its table in parallel (at most 3 ngspice at once); the whole-oscillator transient was timed first (docs/design-notes.md); .ci/run prints its wall time | covered for this part; the fault and extraction costs come with them |
| F12 | vcm decoupling <= 5 pF | wien_cm: cmim decoupling within 5 pF; bench cm prints its settling time; row startup at slow_cold | covered |
| S1 | trim_step skipped the carries 1->2, 3->4, 7->8, 15->16, 31->32; on-minus-off capacitance binary | bench trim measures the steps 0->1, 1->2, 3->4, 7->8, 15->16, 31->32, 63->64 and 127->128 (row trim_step); each bit's capacitor is sized from the loop's zero-phase frequency at codes 0, 2^i - 1 and 2^i, so its on-minus-off weight, not its drawn capacitance, is binary (spice/gen_arms.py) | covered; the case held for the first arms (bits weighed 0.79-0.92 of their drawn capacitance) |
| S2 | EN falling while CLK is high | wien_clkbuf holds its enable (ENH) while CLK is high and gates after the falling edge; ENH drives wien_bias, wien_cm and wien_comp; bench clkgate drops EN from a flop of the microcontroller just after a rising CLK edge and just after a falling one, on the whole IP (own rows en_fall_runts, en_fall_pulses_after, en_fall_low_runts) | covered; a stopped oscillator with SINE above VCM holds the enable: open, listed |
| S3 | power-down still drew IBIAS | wien_bias has a VDD port and an EN-driven series switch between IBIAS and its diode; bench pdown measures the whole IP with EN low, the IBIAS pin's current included (own row pdown, at most 50 nA at tt); bench bias the same for wien_bias alone | covered |
