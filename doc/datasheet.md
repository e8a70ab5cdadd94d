# wien datasheet

Self-calibrating 1.000 MHz Wien (lead-lag) RC clock oscillator for a microcontroller on IHP
SG13G2, sg13_lv devices, 1.08-1.32 V, -40 to 85 C.

Every figure here comes from the schematic (all blocks at transistor level with estimated
wire loads; no block is drawn or extracted yet) or from the model, as marked, in the run
named in section Source of the figures. Rows of the specification marked "extracted core"
are judged on the schematic until the core is drawn.

## Pins

| pin | dir | function |
|---|---|---|
| VDD, VSS | supply | 1.08-1.32 V |
| EN | in | high: run. Low: power-down; the clock finishes its high phase, then stays low |
| IBIAS | in | bias current in, 0.5 uA at tt, a constant-gm current n Ut ln(8) / Rref from the chip's bias generator, Rref of rhigh with a 22% rppd share (the benches build one: benches/iref_cgm.spice) |
| CODE7..CODE0 | in | trim code from the calibration logic; higher code, lower frequency |
| CLK | out | the clock, full-swing CMOS |

Calibration logic (rtl/wien_cal.sv): clk_osc (CLK), clk_ref (32.768 kHz), rst_n, en in;
code[7:0], done, fail out. At reset the code is 96, the tt 1.000 MHz code.

## Operation

EN rises: bias, common-mode node and comparator start, the EN edge kicks the loop, and the
clock is regular (every period within 2% of the settled one, duty 40-60%) within 1.6 us at
every corner (bench startup). The calibration logic then searches the code in 150 reference
periods at most (149.5 on the model): the reference is qualified over one period, then each bit, MSB first, is
tried for 16 reference periods and kept while the count is above 488. The search ends
within one trim step above 1.000 MHz; code and done are latched. fail is set when the final
count is more than 2% off, when a window counts fewer than 176 cycles (the oscillator
stopped), or when the reference is missing or stops.

## Main figures

| figure | tt (1.2 V, 27 C) | slow_cold (ss, 1.08 V, -40 C, wcs) | fast_hot (ff, 1.32 V, 85 C, bcs) | limit | source |
|---|---|---|---|---|---|
| code found by the calibration (on the model) | 95 | 7 | 240 | never 0 or 255 | calib, model |
| frequency at the code found | 1.0051 MHz | 1.0017 MHz | 1.0022 MHz | 0.98-1.02 | calib, schematic |
| frequency error before trim, at the reset code 96 | +0.03% | -37.0% | +56.2% | - | calib, model |
| frequency at the code found, on the model | 1.0052 MHz | 1.0017 MHz | 1.0016 MHz | 0.988-1.012 | calib, model |
| reset to done | 4.561 ms | 4.561 ms | 4.561 ms | 5 ms | calib, model |
| model against transistors (worst of 3 codes) | 0.017% | 0.187% | 0.066% | 0.6% | calib |
| supply current while oscillating, reference included | 7.59 uA | 4.13 uA | 12.83 uA | 12 uA at tt | calib, schematic |
| duty cycle at the code found | 48.4% | 48.5% | 49.6% | 40-60% | calib, schematic |
| sine amplitude (peak) at the code found | 308 mV | 313 mV | 252 mV | - | calib, schematic |
| f at code 0 / code 255 | 1.653 / 0.615 MHz | 1.050 / 0.386 MHz | 2.549 / 0.966 MHz | 1.65 / 0.60 at tt | calib, schematic |
| enable to the first full-swing clock edge (worst of codes 0, 128, 255) | 0.78 us | 1.27 us | 1.56 us | 20 us | startup, schematic |
| OTA gain, worst of codes 0 and 255 | 4.68 | 4.87 | 4.28 | 3.6 | ota, schematic |
| loop gain, worst of codes 0 and 255 | 1.40 | 1.45 | 1.27 | 1.2 | ota, schematic |

At tt only: largest trim step 0.685% (7 -> 8; 0 -> 1 0.674%, 127 -> 128 0.642%; bench trim),
frequency 1.0007 MHz, duty 48.2% and sine amplitude 308 mV at code 96, duty under mismatch
47.1-49.5% over 20 samples at code 96 (bench clock), THD at SINE 15.8% (stretch goal 5%),
frequency change from 1.08 to 1.32 V at code 96 1.44% (stretch goal 1%), power-down current
with EN low 10.9 nA, IBIAS pin included (bench pdown).

![Frequency against code at the three corners](f_vs_code.png)

## Known limits

- The trim range at tt reaches 0.615 MHz at code 255, not 0.60 (row trim_bottom, open).
- THD at SINE is 15.8% at tt: the tail current limits the amplitude hard.
- With EN low, an oscillator that has stopped with SINE above VCM keeps the held enable high.
- The model's settling after a code step is not characterised (its time constant is 0).

## Source of the figures

`signoff run signoff/wien.toml`, run by `.ci/run` on a fresh clone of this revision (all
corners; schematic): the calib bench's transistor runs and Icarus runs of the model, and the
decks. The plot is typed out by doc/plots.py from that run's calib logs. The passives'
spread is in the design notes (bench passives).
