# trim_step: recorded attempts

State now: trim_step is missed on the extracted core, 0.7201 % at tt at the carry 63->64
(at most 0.7 %, bench trim), with trim_top (1.6511 MHz) and trim_bottom (0.5995 MHz) met.
The arms are drawn on a fixed grid since (see the last section); the row stands on the
pending list with this figure.

## Why the three trim rows fight

The range needs f(0)/f(255) of at least 2.75 (1.65 over 0.60 MHz). With a perfectly
linear arm and every step at 0.7 % the ratio is 1 + 255 x 0.007 = 2.785. We measure the
range efficiency fac = (f(0)/f(255) - 1) / (255 x step 0->1) at about 0.967 on the
extracted core with 154 pF on vcm (the vcm motion and the SINE node still compress the
range). The three rows then hold together only when every carry lands within
0.697-0.700 %, a window of 0.003 points.

The drawn arms move each carry by up to 0.03 points when one MIM side changes by 5 nm,
because the row pitch and the width of the X strap over the MIMs follow the MIM sizes.
That scatter is ten times the window, so retuning the bits alone cannot place every carry
inside it.

## Attempts on the first drawn arms

Each attempt is a retune of the bit MIMs from the previous trim-bench transient at tt
(per-carry steps on the 5 nm grid, fine steps by the MIM's aspect), run with
`signoff sim signoff/wien.toml trim --corner tt` on the extracted core. The details of
each run are in the attempts notes for trim_bottom (attempt 7 and its retunes).

| attempt | change | f(0) MHz | f(255) MHz | step_pct | largest carry |
|---|---|---|---|---|---|
| 1 (i4) | bits retuned from i3 | 1.6515 | 0.60005 | 0.710 | 15->16 |
| 2 (i5) | bits retuned from i4 | 1.6511 | 0.5989 | 0.726 | 31->32 |
| 3 (i6, two variants) | bits retuned from i5 | 1.6512 / 1.6511 | 0.5990 / 0.5981 | 0.704 / 0.705 | 3->4 / 127->128 |
| 4 (i7, two variants) | bits 3-7 trimmed finer by their aspect | 1.6511 / 1.6510 | 0.5983 / 0.5984 | 0.704 / 0.704 | 0->1 |
| 5 (i8, two variants) | bits squared again, retuned | - | 0.5995 / 0.5987 | 0.754 / 0.743 | - |
| 6 (i9) | i7 with bit 0's shunt gate 1.15 um | - | 0.5983 | 0.711 | 1->2 |

The best is attempt 4's first variant, taken into the design: 0.7039 % in its own run and
0.7045 % in the CI run (carries 0.704 0.703 0.694 0.672 0.687 0.662 0.680 0.658). A trial
copy of the bench with reltol 1e-5 and with a 1 ns step gave the carry 0->1 as 0.7038 and
0.7045 %, so the scatter is the layout's and not the solver's.

## What would meet it

- Arms drawn with a fixed row pitch and a fixed strap, so that a MIM's size moves only its
  own capacitance, then one retune aimed at 0.698 % for every carry.
- A larger range efficiency, which widens the window. A buffered vcm within wien_cm's
  1.2 uA budget would lift fac toward the 0.99 that the AC runs reach with an ideal vcm.

## Attempts on the arms drawn on a fixed grid

The arms were drawn again so that a MIM's size moves its own capacitance alone: every MIM's
Metal5 plate on X, constant row places and straps, both arms in one common centroid with a
dummy ring (design notes, The trim arms on a fixed grid). Each attempt is a retune from the
previous transient, run with `signoff sim signoff/wien.toml trim --corner tt` on the
extracted core. From attempt 2 on the bench also sweeps all 256 codes in AC and confirms
the four largest other steps in transient; none of them came near the carries (2->3 is
the largest, 0.697 % in attempt 3).

| attempt | change | f(0) MHz | f(255) MHz | carries 0->1 ... 127->128 (%) | step_pct |
|---|---|---|---|---|---|
| 0 | the previous sizes on the new grid | 1.4988 | 0.5731 | 0.739 0.613 0.655 0.577 0.538 0.416 0.406 0.096 | 0.739 |
| 1 | fixed parts 9.82/6.00 um, bits from attempt 0's weights, bit 0's shunt gate 1.7 um | 1.5797 | 0.6041 | 0.694 0.617 0.640 0.613 0.628 0.621 0.629 0.639 | 0.694 |
| 2 | shunt fixed part 5.00 um from AC sweeps, bits rescaled, bit 0's gate 2.0 um | 1.6447 | 0.6061 | 0.702 0.692 0.706 0.692 0.690 0.682 0.683 0.690 | 0.706 |
| 3 | shunt fixed part 4.895 um, bits aimed at 0.712 % for the range, gate 1.75 um | 1.6511 | 0.5995 | 0.714 0.715 0.718 0.712 0.710 0.718 0.720 0.720 | 0.7201 |
| 4 | bits aimed at 0.716 % from attempt 3, gate 1.70 um | 1.6511 | 0.5995 | 0.716 0.711 0.711 0.719 0.714 0.715 0.718 0.721 | 0.7205 |

Attempts 1 and 2 missed trim_top (and 2 trim_bottom), so the design takes attempt 3.

The window of 0.697-0.700 % came from the first arms' range efficiency, and the new arms
have less of it. From the measured weights and their sub-additivity (the code-255 period
over the sum of the single bits' steps, 0.986 in transient), f(0)/f(255) with every carry
at 0.6985 % would be about 2.72, where trim_top and trim_bottom together need 2.75. The AC
sweep gives the same picture: 2.718 for the new arms against 2.759 for the first ones,
while on the schematic with equal fixed parts both reach 2.80. So the loss lies in the
drawn arms' parasitics. The X sheets carry 58 fF to VSS (20 fF before) and node A 24 fF
(10 fF), so the fixed parts had to shrink from 10.01/6.93 to 9.82/4.895 um for the same
f(0). We tried, each in a trial AC sweep at tt:

- moving fixed capacitance between the arms (10.7/3.0 to 8.2/8.4 um): the ratio at 0.6985 %
  changed by less than 0.007, for the worse both ways, and the loop gain at fast_hot fell
  to 1.06 at 8.2/8.4 um;
- the shunt arm's bits at 0.8 and 1.1 times the series arm's: under 0.003;
- 10 % of each bit from its plate to VSS, as the first arms' Metal5 plates gave: 0.002;
- 14 fF less on node A: +0.003.

Attempt 4 also shows the limit of the tuning itself: carries moved by up to 0.007 points
where the fit asked for 0.004, because aspect changes move the fringe of the MIMs and of
their TopMetal1 covers by more than the 0.04 fF/um that the fit assumes.

Best figure: attempt 3, 0.7201 % at 63->64 with f(0) 1.6511 and f(255) 0.5995 MHz.
The same arms, with the benches on KLU and a 4 ns largest step (design notes, The trim arms
on a fixed grid, items 12 and 13), read 0.7203 % at 127->128 in the CI run of d84714d, with
f(0) 1.6511 and f(255) 0.5995 MHz; between runs whose netlists differ only outside the arms
the carries move by up to 0.002 points, the bench's own scatter at this level.

Mismatch spreads the carries further than the window. In 20 fixed-seed samples of the AC
sweep at tt (`make armsmatch`) the largest step reads 0.709 to 0.790 % against 0.717 %
nominal (sigma 0.022 points), always at a carry, most often 127->128. A nominal design
with every carry at 0.6985 % would still miss the row in most samples.

What would meet it:

- X sheets sized per row (about 40 % of their area) and node A's Metal4 line kept away from
  VCM's crossings, so that the fixed parts return to about 10/7 um at the same f(0);
- then a fit that takes each bit's weight from its own measured sensitivity, since the
  area law alone leaves 0.004 points of scatter.
