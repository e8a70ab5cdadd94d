# wien datasheet

wien is a 1.000 MHz RC clock oscillator for a microcontroller on IHP SG13G2 (sg13_lv
devices), for 1.08 to 1.32 V and -40 to 85 C. A single OTA drives a Wien (lead-lag)
network whose two capacitor arms are 8-bit binary-weighted cap_cmim arrays sharing one
trim code. At every reset the calibration logic counts the oscillator's cycles against the
chip's 32.768 kHz crystal clock and sets the code by successive approximation, so the clock
lands within 2 % of 1.000 MHz at every corner with no wafer-test trim.

Every figure names its run and says whether it comes from the extracted core (the OTA, the
lead-lag resistors and both trim arms extracted from their layout, the other blocks on
their schematic with estimated wire loads), from the schematic, or from the model. The runs
are listed at the end.

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.08-1.32 V |
| EN | in | high runs the oscillator; low powers it down after the clock has finished its high phase |
| IBIAS | in | 0.5 uA at tt from the chip's constant-gm bias generator, n Ut ln(8) / Rref, with Rref of rhigh and a 22 % rppd share like the core's resistors |
| CODE7..CODE0 | in | trim code from the calibration logic; a higher code gives a lower frequency |
| CLK | out | full-swing CMOS clock |

The calibration logic (rtl/wien_cal.sv) is a separate synthesisable block.

| port | direction | function |
|---|---|---|
| clk_osc | in | CLK |
| clk_ref | in | 32.768 kHz crystal clock |
| rst_n | in | asynchronous reset, active low, released synchronously in each clock domain |
| en | in | the IP's EN; low for any time restarts the search |
| code[7:0] | out | trim code: 93 (the tt 1.000 MHz code) from reset and while the reference is qualified, the trial codes during the search, then the code found |
| done | out | the search has ended and code is latched |
| fail | out | with done low, no usable reference yet; with done high, the search ended off target (see Operation) |

## Operation

When EN rises, the bias, the common-mode node and the comparator start, and the EN edge
kicks the loop. The clock is regular (every period within 2 % of the settled one, duty
40-60 %) within the start-up time below. The logic then skips one reference period and
waits for two periods in a row that each hold 11 to 86 oscillator cycles and lie within
1/8 of each other. It then tries each bit from the MSB down for 16 reference periods,
keeping it while the count is above 488. Every period of a window, the settle period
before it and the period after it must lie within 1/8 of the window's first period plus
two counts. A runt or a gap in the reference restarts that bit's window, and after the
eighth restart the logic goes back to the reset code and qualifies the reference again.
With a clean reference the search takes 150.5 reference periods
(bench logic, model) and ends within one trim step above 1.000 MHz. The code and done are
then latched and the logic is idle.

done and fail together give the state of the search:

| done | fail | state |
|---|---|---|
| 0 | 0 | searching |
| 0 | 1 | waiting: no reference edge for 344 oscillator cycles, eight bad periods before two good ones in a row, or an eighth window restart (a reference with runts or gaps, or an oscillator that does not run). The search goes on by itself once the reference is clean. |
| 1 | 0 | trimmed, the final count within 9 counts (1.8 %) of 488 |
| 1 | 1 | ended off target: the final count more than 9 counts off 488 (out of the trim range), or a window counted fewer than 176 cycles (the oscillator stopped). Held until EN or rst_n restarts the search. |

EN can rise before the 32.768 kHz clock runs. The search waits for the reference, and the
runts and gaps of a crystal that is still starting only delay done.

When EN falls, the clock finishes its high phase and stays low. The held enable of the
bias, the common-mode node and the comparator falls with it, or, if the oscillator has
stopped with SINE high, after a timer of a few us, so the IP powers down whatever state it
is in.

## Main figures

Extracted core, bench calib unless noted; minimum and maximum over the three corners.

| figure | tt (typical) | slow_cold | fast_hot | min | max | limit |
|---|---|---|---|---|---|---|
| code found by the calibration (model) | 92 | 7 | 234 | 7 | 234 | 1-254 |
| frequency at the code found (MHz) | 1.0067 | 1.0066 | 1.0020 | 1.0020 | 1.0067 | 0.98-1.02 |
| frequency where the model lands (MHz, model) | 1.0055 | 1.0056 | 1.0029 | 1.0029 | 1.0056 | 0.988-1.012 |
| reset to done (ms, model) | 4.592 | 4.592 | 4.592 | 4.592 | 4.592 | 5 |
| model against transistors, worst of the found code, 85 and 170 (%) | 0.132 | 0.118 | 0.141 | 0.118 | 0.141 | 0.6 |
| supply current while oscillating, IBIAS included (uA) | 7.60 | 4.11 | 12.92 | 4.11 | 12.92 | 12 at tt |
| duty cycle at the code found (%) | 49.8 | 48.7 | 50.1 | 48.7 | 50.1 | 40-60 |
| SINE amplitude, peak (mV) | 336 | 316 | 302 | 302 | 336 | - |
| EN to the first full-swing edge, worst of codes 0, 128, 255 (us, bench startup) | 0.91 | 1.41 | 0.62 | 0.62 | 1.41 | 20 |
| f at code 0 (MHz) | 1.6508 | 1.0569 | 2.5294 | 1.0569 | 2.5294 | 1.65 at tt |
| f at code 255 (MHz) | 0.5994 | 0.3764 | 0.9517 | 0.3764 | 0.9517 | 0.60 at tt |
| OTA gain, worst of codes 0 and 255 (bench ota) | 4.76 | 4.89 | 4.42 | 4.42 | 4.89 | 3.6 |
| loop gain, worst of codes 0 and 255 (bench ota) | 1.532 | 1.608 | 1.380 | 1.380 | 1.608 | 1.2 |
| SINE capacitance (fF, bench cout) | 35.5 | 35.1 | 38.0 | 35.1 | 38.0 | 30 (own row) |
| held enable falls after EN, oscillator stalled (us, bench enhold) | 4.13 | 6.91 | 2.42 | 2.42 | 6.91 | 10 (own row) |
| current after the held enable falls (nA, bench enhold) | 5.96 | 0.46 | 162.0 | 0.46 | 162.0 | 500 (own row) |

The corners are tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C, resistors and capacitors
wcs) and fast_hot (ff, 1.32 V, 85 C, bcs).

## Frequency error before and after trim

Before trim the oscillator runs at the reset code 93; the error is the model's
frequency there at each corner. After trim it is the transistors' frequency at the code
that the logic found on the model. Only the trimmed error binds (2 %).

| corner | before trim, code 93 (model) | after trim (extracted core) | code |
|---|---|---|---|
| tt | +0.12 % | +0.67 % | 92 |
| slow_cold | -36.67 % | +0.66 % | 7 |
| fast_hot | +56.64 % | +0.20 % | 234 |
| tt, 5 mismatch samples (make mismatch) | -1.19 to +0.52 % | +0.22 to +0.58 % | 89-94 |

Under mismatch the code found moves by up to three steps from the 92 that the nominal run
found, and the trimmed frequency stays within +0.22 to +0.58 % (bench calib with 5 fixed-seed samples of the transistors, the
resistors and the capacitors at tt, extracted core, `make mismatch`; the error before trim
is the sample's own model at code 93).

## Temperature drift

The trim is set at reset and holds until the next one. At the reset code 93, the tt 1.000 MHz
code (the CI run's calibration found 92, one step up), tt process and 1.2 V, the frequency drifts with the rhigh resistors' temperature coefficient
(bench clock at -40, 27 and 85 C, extracted core, `make drift`):

| temperature | -40 C | 27 C | 85 C |
|---|---|---|---|
| frequency (MHz) | 0.8356 | 1.0025 | 1.1480 |
| against 27 C | -16.7 % | 0 | +14.5 % |

An application that needs 2 % over temperature must run the calibration again when the die
temperature has moved by about 8 C.

## Supply current

| condition | tt | slow_cold | fast_hot | source |
|---|---|---|---|---|
| oscillating at the code found, IBIAS included (uA) | 7.60 | 4.11 | 12.92 | calib |
| EN low, IBIAS pin included (nA) | 6.02 | 0.22 | 179 | pdown |

The 12 uA limit is set at tt, 1.2 V and 27 C. The power-down goal of 50 nA is set at tt;
at fast_hot leakage reaches 179 nA (166 nA with the first drawn arms).

## Trim range and step

At tt (bench trim, extracted core) code 0 gives 1.6511 MHz and code 255 0.5995 MHz. The
largest step between adjacent codes lies at the carries; it is 0.7203 % at the carry
127->128, over the 0.7 % of the specification.

| carry | 0->1 | 1->2 | 3->4 | 7->8 | 15->16 | 31->32 | 63->64 | 127->128 |
|---|---|---|---|---|---|---|---|---|
| step (%) | 0.7143 | 0.7139 | 0.7165 | 0.7110 | 0.7094 | 0.7176 | 0.7201 | 0.7203 |

Every adjacent step was screened by the zero-phase frequency of the cut loop at all 256
codes (AC, extracted core, in bench trim). Its largest step is 0.717 % at code 1 (1->2);
the largest steps that are not carries, run again in transient, are 2->3 (0.698 %), 5->6
(0.681 %), 9->10 (0.674 %) and 13->14 (0.647 %). The AC figures differ from the transient
by up to 0.03 points, so they only choose which steps the transient reads.

Under mismatch of the arms' capacitors and switches and of the rest of the core (20
fixed-seed samples, AC sweep at tt, `make armsmatch`), the largest step of each sample lies
at a carry and reads 0.709 to 0.790 % (nominal 0.717 %), so every sample misses the 0.7 %
of the specification, as the nominal design does:

| sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| largest step (%) | 0.717 | 0.731 | 0.734 | 0.773 | 0.739 | 0.724 | 0.709 | 0.729 | 0.719 | 0.732 |
| at the step from code | 1 | 127 | 63 | 31 | 127 | 15 | 3 | 127 | 31 | 3 |

| sample | 11 | 12 | 13 | 14 | 15 | 16 | 17 | 18 | 19 | 20 |
|---|---|---|---|---|---|---|---|---|---|---|
| largest step (%) | 0.726 | 0.790 | 0.779 | 0.716 | 0.717 | 0.718 | 0.728 | 0.721 | 0.725 | 0.744 |
| at the step from code | 31 | 127 | 127 | 3 | 1 | 1 | 1 | 3 | 3 | 127 |

The upper carries spread by about 0.02-0.03 points from sample to sample, ten times the
window that the nominal tuning aims at.

## Other figures at tt

- Duty cycle at code 93 under mismatch, 20 samples: 48.2 to 50.3 % (bench clock, extracted core).
- Loop gain at fast_hot under mismatch, 20 samples: 1.318 to 1.430 (bench ota, extracted core).
- THD at SINE: 17.9 % (bench clock, extracted core; the stretch goal is 5 %).
- Frequency change at code 93 from 1.08 to 1.32 V: 0.960 % (bench vsens, extracted core; the stretch goal is 1 %).
- Current 15-22 us after EN falls with the oscillator stalled: 5.96 nA (bench enhold).
- Calibration logic after the kit's stock OpenROAD flow: no routing violation, worst setup slack 93.49 ns and hold slack 0.071 ns at the slow and fast corners with a 5 % derate (bench flow).

## Plots

![Frequency against code at the three corners](f_vs_code.png)

![Every adjacent trim step at tt by AC](trim_steps.png)

![Start-up at code 128 at the three corners](startup.png)

![The drawn core](layout_core.png)

## Known limits

- The largest trim step at tt is 0.7203 % at the carry 127->128, over 0.7 % (four recorded
  attempts on the arms drawn on a fixed grid, see the attempts notes for trim_step). The
  5 % reach margin below the corners is not met at fast_hot (f(255) 0.9517 MHz); the one
  above them is (f(0) 1.0569 MHz at slow_cold).
- SINE's capacitance is over the 30 fF budget; the arms are tuned with it in place.
- THD at SINE is high, because the tail current limits the amplitude hard.
- IBIAS must come from a constant-gm reference. With a constant 0.5 uA the loop gain at
  fast_hot falls to 1.04 (crossings, design notes).
- The frequency drifts by about 0.25 %/C at a fixed code; see Temperature drift.
- The model does not carry vcm's settling after EN; its table is taken 20 us after EN,
  about 0.1 % below the settled frequency at tt and fast_hot.

## Source of the figures

- CI run: `.ci/run` on a fresh clone of 43927ec (32 min 31 s on 8 cores), which runs `signoff run`
  on signoff/wien.toml and signoff/core.toml. Every table above that names bench calib,
  startup, ota, cout, enhold, trim, clock, vsens, pdown or flow at tt comes from it, with
  the core extracted from layout/core.py's layout, and so do the model tables and the
  plots (doc/plots.py on that run's folder). The CI runs of 2d6a7c3, e61a143 and 4dc4d64
  (32 min 31 s, 32 min 31 s and 31 min 51 s), whose benches stop sooner and share the cores differently, printed the same
  figures to the last digit (values.csv, calib's tables and trim's steps compared).
- `make drift` on d84714d, whose bench clock equals 43927ec's.
- `make mismatch` on 0dc0bb9, and `make armsmatch` on 89cd363, the circuit of the CI run;
  make armsmatch runs the ota bench's deck, which the later bench changes (design notes,
  The trim arms on a fixed grid, items 12 to 14) do not touch.
- Power-down at slow_cold and fast_hot: `signoff sim signoff/wien.toml pdown --corner
  slow_cold,fast_hot` on 89cd363, with Sparse 1.3 and a 2 ns step; at tt that change moved
  the figure from 6.0225 nA (CI run of 2305a49) to 6.0217 nA.
