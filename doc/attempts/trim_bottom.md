# trim_bottom: recorded attempts

State now: trim_bottom is met on the extracted core (0.5983 MHz at tt, attempt 7, with
154 pF on vcm); trim_step reads 0.704 % there and stands on the pending list. Attempts 1-3
below were made on the first circuit (schematic, 4.8 pF on vcm), attempts 4-7 at the cause
that they pointed to.

Row trim_bottom (f at code 255 at most 0.60 MHz at tt, bench trim) with trim_top (at least
1.65 MHz) and trim_step (at most 0.7%) held. The first circuit gave f_bottom 0.6149 MHz.
Three attempts, a retune control and side runs follow, each a designed change with its
trim-bench transient at tt and, where promising, the ota bench at fast_hot; all on the
schematic. None met; the best (attempt 3) reaches 0.6029 MHz with its loop gain at fast_hot
at 1.2036, 0.3% above the loop_gain row, so it is not taken into the design: it would
still miss trim_bottom and leave no margin on loop_gain. The row stays pending.

All figures at tt on the schematic, run with `signoff sim` on trial copies of the core and the benches (not committed; the
best one's changes are listed at the end). AC = a trial copy of the ota
bench at the 16 trim codes, zero-phase frequency); tran = trim bench (16 transients).
k = curvature of 1/f = (1/f0)(1 + U + k U^2), U = sum of single-bit shares, from code 255.
Bit capacitors retuned for every attempt with a tuning script (AC, per-carry targets; AC-to-tran carry
offsets measured on the first retune, A1, applied to later targets). Supply current: the tail
stays M = 6 (3 uA) in every attempt, so the total is unchanged (7.6 uA); not re-measured.

Reference: the committed design at tt: AC ratio 2.7047 (k -0.0084); tran f_top 1.6530, f_bottom 0.6149,
ratio 2.688, k -0.0163, step_pct 0.685 (carries 0.674 0.679 0.676 0.685 0.673 0.679 0.660 0.642).

## Analysis before the attempts (AC, untuned arrays unless said)
- ideal VCM (1 uF on vcm in the AC bench): k -0.0007 (against -0.0084): the AC curvature is
  VCM's motion, as the design notes say.
- output conductance of the OTA at 1 MHz (a trial deck: OUT driven, inputs at 0.72 V):
  pair 16u/1u 2.14 uS; pair 16u/3u 1.40 uS; 24u/3u 1.49 uS; 24u/3u with M = 5 1.28 uS. The
  pair's drain conductance is about a third of the total; the rest is the PMOS mirror's output.
- pair 16u/2u: k -0.0048..-0.0057; 16u/3u: -0.0044 (with the shunt arm's fixed part cut to hold
  f0); mirror 4.5u/3u: -0.0091 (worse, slower mirror); mirror 1.5u/1u: -0.0083 (no change).
- R scaled with M to keep Gm R: R = 300 k, M = 4: k -0.0102 tuned; R = 400 k, M = 3: -0.0186;
  R = 150 k, M = 8: -0.0108; R = 170 k, M = 7: -0.0096. The fixed parasitics (C_out, pair gate,
  plates) dominate away from 200 k: no gain from R.
- ideal VCM (a DC source) in the transient, A1's arrays, codes 0/255: ratio 2.829 against AC
  2.758 (transient EXPANDS the range there, loop gain 1.64): the transient's extra compression
  (k -0.008 beyond AC) is also tied to VCM.

## Control A1: retune only (the committed circuit, bits retuned to higher carry targets) - MISSED
Dir A1/. Only the bit and fixed capacitors moved (gen_arms.py BITS, C1_FIXED).
AC: f0 1.6648, f255 0.6056, ratio 2.7489, k -0.0083, loop gain 1.407 / 1.394 (codes 0 / 255).
tran: f_top 1.6529, f_bottom 0.6051, ratio 2.7315, k -0.0163, step_pct 0.6993
  carries 0->1 0.694, 1->2 0.693, 3->4 0.699, 7->8 0.689, 15->16 0.684, 31->32 0.689,
  63->64 0.695, 127->128 0.665.
AC-to-tran carry offsets (tran - AC): +0.003 +0.008 +0.010 +0.013 +0.004 +0.012 0.000 -0.021
(reproduced within +-0.003 against two runs of the committed design). Retuning alone reaches 2.73:
the range is set by the low carries (carry 0->1 weighs about 128 x on f(0)/f(255), 127->128
about 2 x), which are at 0.694-0.699 already; the rest must come from less curvature.

## Attempt 1 (A2p3): longer pair, 16u/3u (option a) - MISSED
Why: the pair's drain conductance is a third of the OTA's output conductance (gout above);
l = 3u cuts the total from 2.14 to 1.40 uS, and the larger gate (on X, mostly to VSS in weak
inversion) stands in for part of the shunt arm's fixed capacitance, which was cut from
3 x 7.27 um to 3 x 4.505 um to hold f(0) (series arm unchanged, so beta rises).
AC: f0 1.6642, f255 0.6029, ratio 2.7602, k -0.0066; loop gain tt 1.493 / 1.446,
fast_hot 1.281 (gain 4.13), slow_cold 1.525 (gain 4.75).
tran: f_top 1.6549, f_bottom 0.6084, ratio 2.7199, k -0.0161, step_pct 0.7001 (missed)
  carries 0.685 0.690 0.698 0.701 0.667 0.664 0.681 0.661.
Result: the AC curvature fell, but the higher loop gain (larger amplitude) lost 1.46 % of the
range in the transient (A1: 0.63 %), so nothing was won. Also the carry offsets differ from
A1's by up to 0.01 (7->8 landed at 0.7001).

## Attempt 2 (A3): pair 16u/2u, shunt arm's fixed part 3 x 6.61 um to VSS, series arm's fixed
## part 2 x 10.99 um (option a with c) - MISSED (ratio reached, carries 0.707)
Why: l = 2u takes most of the curvature gain of l = 3u at the same loop gain as the committed design: the pair's
gate replaces about 40 fF of the shunt arm's fixed part, and the series arm's fixed part is cut
to hold f(0), which brings beta (loop gain) back to the committed design's.
AC: f0 1.6630, f255 0.5993, ratio 2.7749, k -0.0059; loop gain tt 1.394 / 1.399, fast_hot
1.233 (gain 4.26).
tran: f_top 1.6651, f_bottom 0.6041, ratio 2.7562, k -0.0144, step_pct 0.7063 (missed)
  carries 0.701 0.698 0.705 0.694 0.693 0.699 0.707 0.677; offsets (tran - AC) +0.004 +0.008
  +0.011 +0.015 +0.008 +0.018 +0.004 -0.015.
Result: the transient ratio 2.756 would meet with f_top at 1.652, but three carries overshoot;
with every carry pulled under 0.697 the estimate is 2.744 (f_bottom about 0.602).

## Side run A4_7.6: the committed pair, shunt arm's fixed part 3 x 7.6 um (more X-to-VSS), series arm
## retuned (option b with c: lower loop gain) - MISSED
AC: ratio 2.7573, k -0.0079, loop gain tt 1.359 / 1.369, fast_hot 1.226 (gain 4.28).
tran: f_top 1.6581, f_bottom 0.6036, ratio 2.7471, k -0.0152, step_pct 0.7008
  carries 0.701 0.697 0.700 0.686 0.689 0.695 0.698 0.668.
Result: the transient lost only 0.37 % of the AC range (A1 0.63 %, A2p3 1.46 %): the
transient's extra compression falls steeply with the loop gain (amplitude).

## Attempt 3 (A5): pair 16u/2u, shunt arm's fixed part 3 x 6.9 um to VSS, series arm's fixed
## part 2 x 10.915 um (options a + b + c: A3's pair with A4's lower loop gain) - MISSED by 0.5 %
Why: A3 gave the lowest curvature at the committed loop gain, A4 showed the transient's loss falls
with the loop gain; more X-to-VSS capacitance both lowers the curvature and the loop gain, down
to the fast_hot limit. Carry targets set from A3's AC-to-tran offsets, f(0) aimed at 1.651 AC.
AC: f0 1.6513, f255 0.5976, ratio 2.7632, k -0.0056; loop gain tt 1.360 / 1.380,
fast_hot 1.2036 (gain 4.258), slow_cold 1.441 (gain 4.880). Tail M = 6: current unchanged.
tran: f_top 1.6571, f_bottom 0.6029, ratio 2.7485, k -0.0138 (best), step_pct 0.6989 (met)
  carries 0.696 0.699 0.693 0.699 0.686 0.694 0.673 0.694; offsets (tran - AC) +0.003 +0.011
  +0.012 +0.014 +0.011 +0.018 +0.009 -0.016. f_top runs 0.35 % ABOVE AC here (A1: 0.7 % below).
Result: meets f_top and step_pct; f_bottom misses. With f_top moved down to 1.651 by scaling
every capacitor by +0.37 %, the estimate is f_bottom = 1.651 / 2.7485 = 0.6007: still a miss
by about 0.1 %. A5b (same, f(0) aimed at 1.657 AC): f_top 1.6633, f_bottom 0.6052, ratio
2.7484, step 0.708 (31->32 0.702, 63->64 0.708 overshot).
A5s (A5 with every capacitor about +0.3 %, f(0) aimed at 1.6453 AC) was the last run, see below.
A5s tran: f_top 1.6509, f_bottom 0.6009, ratio 2.7472, step_pct 0.7031 (7->8 overshot; carries
  0.695 0.693 0.697 0.703 0.691 0.698 0.677 0.696). Confirms the estimate: with f_top placed at
  the limit, this design family lands at f_bottom = 0.601, 0.15 % short.

## Where this leaves trim_bottom
Best: A5 (all limits met except f_bottom 0.6029; loop gain fast_hot 1.2036). Transient k went
-0.0163 (committed) -> -0.0138; about -0.0125 is still needed at 0.697 % carries. The AC part is
VCM's motion (ideal VCM: k about 0); the transient part also ties to VCM and to the amplitude.
Not tried, and the analysis points there: a stiffer VCM (its 240 kohm Thevenin with 4.8 pF
is the cause; a passive divider cannot go lower inside 1.2 uA), or finer bit sizing (one MIM per
bit sized apart) so all carries can sit at 0.697-0.699 %.

## The best attempt's changes (attempt 3), against the committed design
- wien_core: the pair XM1, XM2 at l = 2u (w = 16u, junction areas unchanged).
- gen_arms.py: C1_FIXED = (2, 10.915, 10.915); C2_FIXED_VSS = (3, 6.900, 6.900); BITS
  0: (1, 1.245, 1.235), 1: (2, 1.290, 1.285), 2: (4, 1.310, 1.305), 3: (8, 1.325, 1.315),
  4: (1, 5.460, 5.455), 5: (2, 5.475, 5.470), 6: (4, 5.485, 5.485), 7: (8, 5.505, 5.495).

## Attempts at the cause: vcm as an AC ground, then the drawn core

Design review R1 names the cause found above: vcm moves with the OTA's signal current (133 mV
peak to peak under the sine at tt with 4.8 pF). The attempts below make vcm stiffer with the
2:3 split of wien_cm kept, then retune the arms. From attempt 5 on, the OTA, the resistors
and both arms are drawn (layout/core.py) and every figure is on the extracted core (Magic's
capacitance extraction through signoff), the other blocks on the schematic. tran = the trim
bench at tt (16 codes, `signoff sim signoff/wien.toml trim --corner tt` on a trial copy of the
project); AC = a trial copy of the ota bench at the 16 codes (zero-phase frequency). eff =
(T255/T0 - 1) / sum(T(2^i)/T0 - 1): 1 when the period is affine in the switched capacitance.
fac = (ratio - 1) / (lin - 1), where lin is the ratio that the measured carries would give if
the period were affine in the code; trim_bottom with f(0) at 1.65 MHz and every carry at
0.698 % needs fac >= 0.9661.

### Attempt 4: 38.5 pF on vcm (schematic) - met on the schematic, lost on extraction
wien_cm's decoupling from 4.8 pF to 38.5 pF (five cap_cmim 71.55 um units, 2:3 between VSS and
the buffered EN), arms retuned on the schematic: f(0)/f(255) rose from 2.69 to 2.77, which
meets the three trim rows on the schematic (the log of that run was not kept). With the
arms drawn, their bottom plates and wiring (design review R2) moved every carry; the arms
were retuned on the extracted core (attempt 5).

### Attempt 5: the extracted core, arms retuned - MISSED
38.5 pF on vcm; bits and fixed parts retuned from tran runs on the extracted core.
tran: f(0) 1.6571, f(255) 0.6094, ratio 2.719, step_pct 0.704 (carries 0.690 0.704 0.683
0.688 0.681 0.686 0.687 0.681); eff 0.985, fac 0.954.
AC on the extracted core, one part idealised at a time: eff 0.9848; vcm held by 1 uF: 0.9935;
switches three times wider: no change (their on-resistance is not the cause); 30 fF added
between a and X: +0.0010, from X to VSS: -0.0007, from SINE to VSS: -0.0018, from a to VSS:
-0.0028. So vcm's motion is still the largest part, and the parasitics at a and SINE (the
series arm's switches, R1's end, C_out) the rest.

### Attempt 6: 77 pF on vcm, bit 1 as one MIM - MISSED
Ten 71.55 um units (4 to VSS, 6 to EN_H), EN_H's driver PMOS 2 um; bit 1 as a single
1.615 um MIM (less plate wiring); arms not retuned.
AC: eff 0.9889, fac 0.959 (f(0) 1.687, ratio 2.663).
tran: f(0) 1.6369, f(255) 0.6002, ratio 2.7275, step_pct 0.757 (carries 0.681 0.648 0.741
0.751 0.750 0.756 0.757 0.746); fac 0.962. With the carries brought to 0.698 this gives a ratio
of about 2.746: f(255) 0.601 at f(0) 1.65.

### Attempt 7: 154 pF on vcm, fixed parts moved from the shunt arm to the series arm
Ten cap_cmim units of twice the area (15.4 pF each, same split), EN_H's driver PMOS 4 um.
AC, 77 pF, fixed parts (series, shunt-to-VSS, two MIMs each, um): 9.785/7.635 eff 0.9886;
10.6/7.0 eff 0.9902 (loop gain 1.60 at tt against 1.49); 9.0/8.3 eff 0.9836 (1.36).
AC, 154 pF: 9.785/7.635 eff 0.9913; 10.6/7.0 0.9925 (fac 0.9676); 10.2/7.35 0.9923;
11.3/6.2 0.9906 (past the optimum). A larger series part raises beta and the loop gain.
tran, 154 pF, 10.4/7.2, arms as attempt 6: f(0) 1.5642, f(255) 0.5863, ratio 2.668, carries
0.640-0.780; fac 0.9675.
Fixed parts scaled together (10.08/6.975, then 10.01/6.93) to bring f(0) back to 1.65 MHz, and
bits retuned from each tran (per-carry Jacobi steps on the 5 nm grid):
- i3: f(0) 1.6357, f(255) 0.5979, ratio 2.7358, step_pct 0.708.
- i4: f(0) 1.6515, f(255) 0.60005, ratio 2.7523, step_pct 0.710 (carries 0.696 0.694 0.693
  0.698 0.710 0.697 0.699 0.704).
- i5: f(0) 1.6511, f(255) 0.5989, ratio 2.7570, step_pct 0.726 (carries 0.696 0.697 0.697
  0.708 0.693 0.726 0.693 0.703).
- i6 (two retunes side by side): f(0) 1.6512 / 1.6511, f(255) 0.5990 / 0.5981, step_pct
  0.704 / 0.705.
- i7 (bits 3-7 trimmed finer by their aspect, two variants): f(0) 1.6511 / 1.6510, f(255)
  0.5983 / 0.5984, step_pct 0.704 / 0.704 (carries 0.704 0.703 0.694 0.672 0.687 0.662
  0.680 0.658 for the first); the carry 0->1 moved by 0.005 with bits 0-2 unchanged.
- i8 (bits squared again, retuned): f(255) 0.5995 / 0.5987, step_pct 0.754 / 0.743.
- i9 (i7's first variant with bit 0's shunt gate 1.15 um): f(255) 0.5983, step_pct 0.711
  (carry 1->2).
A trial copy of the bench at codes 0 and 1 with reltol 1e-5, and with a 1 ns step, gave the
carry 0->1 as 0.7038 and 0.7045 % against 0.7039 %: the scatter is not the solver's; it is
the drawn arms, whose parasitics move with each MIM's size and aspect (row pitch, strap
width over the MIMs), by up to 0.03 points of carry for a 5 nm step of one bit.

## Where this leaves the trim rows
The design takes i7's first variant: trim_top 1.6511 MHz and trim_bottom 0.5983 MHz are met
(0.06 % and 0.28 % inside), trim_step reads 0.704 % (at most 0.7) at the carry 0->1 and
stands on the pending list. fac is about 0.967 at 154 pF with the fixed parts rebalanced;
the three rows are met together only where every carry lands within 0.697-0.700 %, which the
drawn arms' scatter does not allow by retuning alone. Next: draw the arms so that their
parasitics do not move with the sizes (a fixed row pitch and strap), then one retune; or a
buffered vcm within wien_cm's 1.2 uA, which would lift fac further.
