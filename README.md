# wien: a self-calibrating 1.000 MHz Wien RC clock oscillator on IHP SG13G2

wien is an analog IP for a microcontroller on IHP SG13G2 (sg13_lv devices, 1.08-1.32 V,
-40 to 85 C, under 12 uA): a single-OTA Wien (lead-lag) RC oscillator whose two
binary-weighted 8-bit cap_cmim arms are trimmed at every reset by a successive-approximation
search that counts its cycles against the die's 32.768 kHz crystal clock.

```
 IBIAS (constant-gm, chip's bias generator)
   |
 [wien_bias]--NBIAS--+-----------------------------------------+
   ^ ENH             v                                         v
 [wien_cm] VCM   [wien_core: OTA + R1 R2 RL + two C arms]--SINE-->[wien_comp]--> [wien_clkbuf] --> CLK
 0.6 VDD         in+ = X (Wien midpoint), in- = VCM        INN = VCM          EN --> ENH (held enable)
                 CODE[7:0] -> transmission gates                                     |
 REFCLK 32.768 kHz, RST_N, EN -----------------------------> [wien_cal] <------------+ CLK
                                                                code[7:0] done fail
```

RESULTS_TABLE

Run the oscillator at typical (the calibration logic trims the model, then the transistors
run at the code found; prints the trimmed frequency f_cal_mhz and the supply current idd_ua):

    make osc

Run the tests (own unit tests, then `signoff run` on every configuration, then the list of
open items):

    make test

## Tools it needs

`signoff` (the project's sign-off command: `signoff help`), ngspice, Icarus Verilog, Python 3,
GNU make, and the IHP SG13G2 kit under `$PDK_ROOT`. `signoff run` ends with one line: only
SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed stands in
signoff/pending with its reason.

## Files

| path | what |
|---|---|
| spice/ | the analog blocks, one a file, hand-written: wien_core (OTA, resistors, trim arms), wien_cm, wien_bias, wien_comp, wien_clkbuf, and wien_top, which joins them |
| rtl/wien_cal.sv | the calibration logic (successive approximation; its search-time ledger is in its header) |
| model/ | wien_osc_model.sv (real-number model), tb_calib.sv, calib.py (the command bench calib), measure.py |
| benches/ | ngspice decks: calib's fixture, startup, clock, trim, ota, vsens, passives, block benches (comp, clkgate, cm, bias, iref_start) and the bench's constant-gm reference iref_cgm |
| signoff/ | wien.toml (benches and own rows), wien.limits.toml (the locked limits, unchanged), pending |
| docs/ | datasheet.md, design-notes.md (design failures, causes and fixes), review.md (the review table) |
| tests/ | unit tests of the project's own measurement code |
