# wien: review table

Each finding of the design review of the plan (F1-F12), and each case of the second review
of the plan (S1-S3), with the bench, row or test that covers it in this project. "Not yet"
means nothing covers it now; the reason is given, and the open part stands in
signoff/pending.

| finding | what it asks | covered by | state |
|---|---|---|---|
| F1 | size with f = 1/(2 pi R C sqrt(1 + RL/R)); trim rows at tt | rows trim_top, trim_bottom, trim_step (bench trim, tt); bench ota prints its zero-phase frequency f0_mhz beside f_rc_mhz = 0.707/(2 pi R C) | covered |
| F2 | constant-gm IBIAS; amp_mv at every corner; a constant IBIAS kept as a recorded crossing | benches/iref_cgm.spice feeds IBIAS in every deck (fixture wien_bench); bench calib prints amp_mv at each corner; bench iref_start shows the reference's start-up | amp_mv covered; the constant-IBIAS crossing: not yet (crossings are run once the corners close), listed |
| F3 | ota read against vcm, loop cut at in+ | bench ota: the loop is cut at the OTA's in+ (wien_ota and wien_rc are separate instances in the bench), every ratio is taken against the real vcm node of wien_cm; rows ota_gain, loop_gain at three corners | covered; the cross-check with the growth rate in transient: not yet |
| F4 | rppd share; calib prints the code; f_top at slow_cold and f_bottom at fast_hot | R1 R2 RL and Rref are rhigh + rppd (about 20% rppd); bench passives prints each resistor and capacitor at each corner; bench calib prints code and f_top_mhz, f_bottom_mhz at each corner | covered by printed figures; the unlocked rows for f_top at slow_cold and f_bottom at fast_hot: not yet, listed |
| F5 | C_out <= 30 fF, no SINE port | wien_top has no SINE port; C_out estimated beside the devices in wien_core and wien_comp; rows trim_top, trim_bottom | covered for the schematic; the extracted value waits for the drawn core |
| F6 | duty at the found code from calib; duty_mc at the tt 1 MHz code | row duty reads calib.duty_pct at the found code; row duty_mc runs bench clock at the reset code with 20 mismatch samples | covered |
| F7 | search-time ledger <= 152 periods | ledger in the header of the calibration logic; row cal_model_time (bench calib, every corner); tb_calib prints ref_periods | covered; the logic bench that prints periods to done: not yet, listed |
| F8 | EN handling in the logic | en synchronised into clk_ref, FSM and counter held in reset while low, restart on rising (calibration logic); the clock is gated only after a falling edge (wien_clkbuf, bench clkgate) | logic written; its bench cases (EN low mid-window, short EN pulse, clk_osc stopping): not yet, listed with the logic bench |
| F9 | reference qualification, watchdog, safe encoding, reset code | qualification window (11..86 counts) and watchdog (4 x 86 oscillator cycles) in the logic; default branch of the FSM returns to IDLE; reset code = the tt 1 MHz code | written; per-period qualification inside the 16-period windows and the logic bench's cases (no reference, runts, a stopping reference): not yet, listed |
| F10 | code-change transient | one settle period per step in the logic; the model has a settling time constant (zero until measured) | the code-step bench: not yet, listed |
| F11 | CI budget | calib runs its table in parallel (at most 3 ngspice at once); the whole-oscillator transient was timed first (docs/design-notes.md); .ci/run prints its wall time | covered for this part; the fault and extraction costs come with them |
| F12 | vcm decoupling <= 5 pF | wien_cm: cmim decoupling within 5 pF; bench cm prints its settling time; row startup at slow_cold | covered |
| S1 | trim_step skipped the carries 1->2, 3->4, 7->8, 15->16, 31->32; on-minus-off capacitance binary | bench trim measures the steps 0->1, 1->2, 3->4, 7->8, 15->16, 31->32, 63->64 and 127->128; the arms are sized for binary on-minus-off capacitance | see the row trim_step |
| S2 | EN falling while CLK is high | wien_clkbuf holds its enable (ENH) while CLK is high and gates after the falling edge; ENH drives wien_bias, wien_cm and wien_comp; bench clkgate drops EN while CLK is high and while it is low | see bench clkgate |
| S3 | power-down still drew IBIAS | wien_bias has a VDD port and an EN-driven series switch between IBIAS and its diode; bench bias prints the power-down current with the IBIAS pin's current included | see bench bias |
