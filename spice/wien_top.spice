* wien_top: self-calibrating 1.000 MHz Wien (lead-lag) RC clock oscillator, analog part.
* Hand-written. Ports: supply, enable, the bias current in (constant-gm, from the chip's
* bias generator), the trim code CODE7..CODE0 (MSB first) and the clock out. No sine port:
* the SINE node's capacitance sets the top of the trim range (C_out <= 30 fF).
*
* EN reaches the analog blocks through wien_clkbuf, which holds its enable (ENH) high
* after EN falls until CLK has finished its high phase, so the clock never ends in a
* cut-short pulse and is low during power-down.
.subckt wien_top VDD VSS EN IBIAS CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 CLK
xbuf  VDD VSS EN cmp CLK enh wien_clkbuf
xbias VDD VSS enh IBIAS nbias wien_bias
xcm   VDD VSS enh vcm wien_cm
xcore VDD VSS nbias vcm CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 sine wien_core
xcomp VDD VSS enh sine vcm nbias cmp wien_comp
* Estimated wire loads between the blocks (routing at about 0.1 fF/um on Metal2-3):
Cw_nbias nbias VSS 10f   $ about 100 um from wien_bias to the core's tail and the comparator
Cw_vcm   vcm   VSS 15f   $ about 150 um: divider to the core's arms and the comparator's INN
Cw_sine  sine  VSS 5f    $ about 50 um from the core to the comparator's INP (counts in C_out)
Cw_cmp   cmp   VSS 3f    $ comparator next to the clock buffer
Cw_enh   enh   VSS 15f   $ held enable runs to three blocks
.ends wien_top
