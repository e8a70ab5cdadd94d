# wien: a self-calibrating 1.000 MHz Wien RC clock oscillator on IHP SG13G2

wien is an analog IP for a microcontroller on IHP SG13G2 (sg13_lv devices, 1.08-1.32 V,
-40 to 85 C, under 12 uA). A single-OTA Wien (lead-lag) RC oscillator has two
binary-weighted 8-bit cap_cmim trim arms, and at every reset a successive-approximation
search counts its cycles against the die's 32.768 kHz crystal clock and sets their code.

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

Results of `.ci/run` on a fresh clone of 43927ec (32 min 31 s on 8 cores, nothing else
running). The CI runs of 2d6a7c3, e61a143 and 4dc4d64, whose benches stop sooner and hold
their runs to the cores, printed the same figures to the last digit and took 32 min 31 s,
32 min 31 s and 31 min 51 s, on a host on which `signoff run signoff/wien.toml` alone took
39 min 5 s on 30e3093, whose benches are those of 43927ec (see signoff/pending).
`signoff run` ended SIGNOFF PASS on signoff/core.toml and SIGNOFF OPEN on
signoff/wien.toml, where everything that failed stands in signoff/pending. "Extracted core"
means the OTA, the resistors and both trim arms extracted from their layout, with the other
blocks on their schematic and estimated wire loads. The worst over the corners that each
row names is shown (tt; slow_cold = ss 1.08 V -40 C wcs; fast_hot = ff 1.32 V 85 C bcs).

| row | figure | limit | where | state |
|---|---|---|---|---|
| main_tt: trimmed frequency at tt | 1.0067 MHz (code 92) | 0.98-1.02 | tt | met, extracted core |
| f_cal: frequency at the code found | 1.0067 MHz | 0.98-1.02 | tt | met, extracted core |
| startup: EN to the first full-swing edge | 1.41 us | <= 20 us | slow_cold | met, extracted core |
| idd: supply current, IBIAS included | 7.60 uA | <= 12 uA | tt | met, extracted core |
| duty at the code found | 48.7 % | 40-60 % | slow_cold | met, extracted core |
| duty_mc: 20 mismatch samples at code 93 | 48.2 % | 40-60 % | tt | met, extracted core |
| cal_model_f: landing on the model | 1.0056 MHz | 0.988-1.012 | slow_cold | met, model |
| cal_model_time: reset to done | 4.592 ms | <= 5 ms | all | met, model |
| model_agree: model against transistors at the found code, 85 and 170 | 0.141 % | <= 0.6 % | fast_hot | met, model and extracted core |
| trim_top: f at code 0 | 1.6511 MHz | >= 1.65 | tt | met, extracted core |
| trim_bottom: f at code 255 | 0.5995 MHz | <= 0.60 | tt | met, extracted core |
| trim_step: largest step | 0.7203 % | <= 0.7 % | tt | **missed** (pending, four recorded attempts on the arms drawn on a fixed grid), extracted core |
| ota_gain | 4.42 | >= 3.6 | fast_hot | met, extracted core |
| loop_gain | 1.380 | >= 1.2 | fast_hot | met, extracted core |
| core_loop_gain (signoff/core.toml) | 1.380 | >= 1.2 | fast_hot | met, extracted core |
| logic_bench: failed checks | 0 | 0 | Icarus | met, logic |
| logic_reset: unknown bits after reset | 0 | 0 | Icarus | met, logic |
| flow_drc: routing violations | 0 | 0 | OpenROAD | met, flow |
| flow_setup / flow_hold: worst slack, 5 % derate | 93.49 / 0.071 ns | >= 0 | slow, fast | met, flow |
| thd (stretch) | 17.9 % | <= 5 % | tt | missed, extracted core |
| vsens (stretch) | 0.960 % | <= 1 % | tt | met, extracted core |

trim_step is screened over every adjacent step: bench trim sweeps all 256 codes in AC and
runs the four largest other steps again in transient (the largest is 2->3, 0.698 %). Also
on signoff/pending: own rows c_out (SINE's capacitance, 38.0 fF at worst against 30) and
f_bottom_fast_hot (a 5 % reach margin), and the items listed there. The drawn core
(doc/layout_core.png: the OTA, the resistors and the arms in one common centroid on a fixed
grid) passes the kit's DRC and LVS in signoff/core.toml. The datasheet is
doc/datasheet.md.

Run the oscillator at typical (the calibration logic trims the model, then the transistors
run at the code found; prints the trimmed frequency f_cal_mhz and the supply current idd_ua):

    make osc

Run the tests (own unit tests, then `signoff run` on every configuration, then the list of
open items):

    make test

## Tools it needs

`signoff` is the project's sign-off command (`signoff help`). Its last line is the verdict,
and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed stands
in signoff/pending with its reason. The project also needs ngspice, KLayout (with its
Python module for python3), Magic and Netgen (which signoff drives for the drawn core),
Icarus Verilog, Python 3, GNU make, Yosys and OpenROAD with OpenROAD-flow-scripts under
`$FLOW_HOME`, and the IHP SG13G2 kit under `$PDK_ROOT`. doc/plots.py needs matplotlib.

## Files

| path | contents |
|---|---|
| spice/ | the analog blocks, one a file, hand-written: wien_ota, wien_res and wien_arms (the core's three drawn cells; wien_arms.spice is typed out by gen_arms.py beside it), wien_core, wien_cm, wien_bias, wien_comp, wien_clkbuf and wien_top |
| layout/ | core.py draws the core's three cells from the kit's device cells into build/gds; margins.py measures the LU.b distance and the wide-metal spacings on them |
| rtl/ | wien_cal.sv, the calibration logic (its search-time ledger is in its header) |
| model/ | wien_osc_model.sv, the real-number model, and its tables at tt, slow_cold and fast_hot (typed out by `make tables`) |
| benches/ | ngspice decks and the command benches' scripts: calib.py, tran.py and measure.py (the whole oscillator's transients and their measurements), slots.py (machine-wide slots that hold those runs to the cores), trim.py, acsweep.py (the cut loop's zero-phase frequency at all 256 codes), startup_post.py, codestep.py, cosim.py; the bench fixture and the benches' constant-gm reference |
| tb/ | SystemVerilog testbenches: tb_calib.sv, tb_logic.sv, tb_reset.sv, tb_model.sv, wien_cal_cosim.sv (the logic's wrapper for d_cosim) |
| flow/ | the calibration logic through the kit's stock OpenROAD flow (config.mk, SDC, run.sh, report.tcl) |
| signoff/ | wien.toml (the whole IP), core.toml (the drawn core), the locked limits files, unchanged, and pending |
| doc/ | datasheet.md, design-notes.md, design_review.rst, attempts/ (recorded attempts at missed rows), the datasheet's plots and plots.py |
| tests/ | unit tests, own inputs (cases/), planted faults (faults/) |

## Other targets

| target | what it runs | where its result is |
|---|---|---|
| `make bench B=NAME CORNER=C` | one bench at one corner | printed |
| `make tables` | calib at the three corners, typed out as model/table_CORNER.txt | model/ |
| `make mismatch` | the whole calibration under 5 mismatch samples at tt | datasheet |
| `make armsmatch` | every adjacent trim step by AC under 20 mismatch samples at tt | datasheet |
| `make drift` | bench clock at -40, 27 and 85 C | datasheet |
| `make codestep` | code steps at slow_cold and fast_hot | design notes |
| `make crossings` | the crossed corners and a constant IBIAS | design notes |
| `make cosim` | the whole calibration on transistors at tt, the logic in Icarus through d_cosim (about 2 h) | design notes |
