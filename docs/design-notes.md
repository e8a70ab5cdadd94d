# wien: design notes

Each design failure met while building the circuit, with its cause and fix, and the
measurements taken before sizing. Figures name the run that made them; all are from the
schematic (no block is drawn yet) unless a line says model.

## Before sizing

- Passives over the corners (bench passives, `signoff sim signoff/wien.toml passives
  --corner C`, schematic): rhigh 0.5 x 20 um 65.08 / 94.56 / 42.72 kohm at tt / slow_cold /
  fast_hot (x1.453 / x0.656); rppd 0.5 x 20 um 10.30 / 11.21 / 9.38 kohm (x1.089 / x0.911);
  cap_cmim 1.2 x 1.2 um 2.352 / 2.567 / 2.137 fF, 10 x 10 um 151.6 / 166.6 / 136.6 fF
  (x1.099 / x0.901). With a 22% rppd share by resistance the R C product spreads x1.52 /
  x0.637, beside the architecture's 1.52 / 0.635 (rhigh alone: x1.60 / x0.59).
- One whole-oscillator transient at tt (bench clock, 55 us of simulated time, schematic, all
  blocks at transistor level with the bench's constant-gm reference, fixed seed): about 45 s
  of one core (21 runs, nominal and 20 mismatch samples, took 2 min 54 s on 8 cores,
  15.7 core-minutes). This sets the CI budget: about 90 such transients a run (calib 3 x 13,
  clock 21, trim 16, startup 9, vsens 3) is about 70 core-minutes, near 10 minutes on
  8 cores if the benches spread over the cores.

## Failures, causes and fixes

### wien_cm, wien_bias and the bench's reference

From the benches iref_start, cm and bias and scratch decks of single devices, at tt,
slow_cold and fast_hot, schematic.

- iref_cgm, supply sensitivity. First cut (plain beta multiplier, NMOS pair w=5u l=1u):
  IOUT moved 0.484 -> 0.520 uA over 1.08-1.32 V at tt (7 %). Cause: sg13_lv_nmos has strong
  drain-induced barrier lowering, and MN2's Vds followed VDD while MN1's stayed at its Vgs.
  (PMOS l=8u instead of 4u changed nothing.) Fix: one NMOS cascode per branch (MC1 diode,
  MC2 at its gate) so MN2's drain sits at MN1's gate; 0.503 -> 0.509 uA (1.2 %). The
  current fell 20 % at the same Rref (59 mV across Rref instead of 74 mV): Rref retrimmed.
- iref_cgm, start-up pull-up. One PMOS w=0.15u l=20u with its gate at VSS drew 0.28 uA.
  Fix: five in series, l=50u each: about 20 nA at tt.
- iref_cgm, start-up sink. MS2 first mirrored ng (w=1u l=1u); at slow_cold st sat at 0.30 V,
  close to ng, MS1 not clearly off; and a long sg13_lv_nmos leaks about 12 nA/um at
  fast_hot, comparable to the pull-up in the zero-current state. Fix: MS2's gate at ngc
  (about 2 Vgs), minimum length (lowest leakage): st < 13 mV running, every ramp starts.
- Leakage of sg13_lv devices (Vds = VDD, Vgs = 0, per um of width): NMOS at fast_hot
  1.9 nA (l=0.13u), 13 nA (l=0.5u), 12 nA (l=1u), 8.4 nA (l=2u); tt 0.03 / 0.24 / 0.28 /
  0.24 nA. PMOS at fast_hot 4.3 nA (l=0.13u), 0.33 nA (l=0.5u), 0.11 nA (l=2u). So off
  NMOS at minimum length, off PMOS at l=0.5u. First cut of wien_cm and wien_bias used
  l=0.13u PMOS / l=0.5u NMOS for the off devices: 14 nA at fast_hot in each block; after
  the fix 2.2 nA (wien_cm) and 2.7 nA (wien_bias, pin included).
- wien_cm, ratio. With the top PMOS switch at l=0.5u w=2u the ratio fell to 0.5982 (tt),
  0.5973 (fast_hot). Fix: PMOS w=4u and a narrower bottom NMOS (w=0.5u), whose Ron
  offsets part of the PMOS's: 0.5995 / 0.5998 / 0.5992.
- wien_cm, settling. First cut (4.81 pF from VCM to VSS, R_th 242 kohm): EN to 1 % took
  5.4 us at tt and 8.7 us at slow_cold (5 %: 5.65 us), over the 6 us budget for bias and
  vcm; R C <= 2 us (met: 1.86 us) gives 4.6 R C = 8.6 us to 1 %. Fix: split the cmim 2:3
  between VSS and a buffered EN (EN_H, at VDD while on): EN's edge puts VCM at 3/5 VDD at
  once, by charge sharing, with no static current: 0.046 / 0.058 / 0.036 us to 1 %.
- Unit mirror output: a unit w=1u l=4u with its drain at VDD carries 0.621 uA for 0.500 uA
  in the diode (Vds 0.31 V) at tt, +24 % (0.354/0.277 slow_cold, 1.000/0.834 fast_hot):
  drain-induced barrier lowering of sg13_lv_nmos. Mirrors from NBIAS should see drains near
  the diode's Vgs or count that ratio.
