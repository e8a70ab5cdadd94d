#!/usr/bin/env python3
"""Types out wien_rc, the Wien (lead-lag) network of wien_core: R1, R2, RL and the two
binary-weighted 8-bit cap_cmim arms with their transmission gates and per-bit inverters.
It rewrites the part of spice/wien_core.spice between the two 'gen_arms.py' marker lines.

The arms follow the architecture, section The oscillator, in equations:
C(code) = C0_eff + code Cu in both arms. A bit's weight is its ON-MINUS-OFF capacitance:
an off bit still adds its capacitor in series with its floating plate's parasitic
(switch junctions and the plate's wire), so each bit's capacitor is sized from the ota
bench's zero-phase frequency at codes 0, 2^i - 1 and 2^i, so that each carry step
(2^i - 1 -> 2^i) is about 0.69 % at tt. Bits 0-3 are 2^i small MIMs, bits 4-7 are 2^(i-4)
MIMs of sixteen units; sizes differ by bit because the parasitic share differs.
"""
import pathlib, re, sys

# ---- resistors: R1 = R2 = RL = R, rhigh w=0.5u plus a 22 % rppd share (as Rref) ----
RH_L = 48.1     # um: rhigh w=0.5u, 3.24 kohm/um + 0.3 kohm ends -> 156 kohm at tt
RP_L = 86.3     # um: rppd w=0.5u, 0.51 kohm/um -> 44 kohm at tt (22 % of R = 200 kohm)

# ---- capacitors (cap_cmim, 1.5 fF/um2 + 0.04 fF/um perimeter) ----
# fixed part of each arm: (instances, w, l) in um
C1_FIXED = (2, 11.320, 11.320)     # series arm
C2_FIXED_VSS = (3, 7.270, 7.270)   # shunt arm's fixed part, to VSS (see the netlist comment)
C2_FIXED = (0, 1.2, 1.2)           # shunt arm's fixed part to VCM: none (all of it to VSS)
# bit i: (instances, w, l) in um: bits 0-3 from 2^i small MIMs, bits 4-7 from 2^(i-4)
# MIMs of sixteen units; sizes set so that on-minus-off is binary (see header).
# Unit on-minus-off at tt: about 2.3 fF against C0_eff about 0.34 pF.
BITS = {
    0: (1, 1.240, 1.235),
    1: (2, 1.290, 1.280),
    2: (4, 1.305, 1.305),
    3: (8, 1.320, 1.315),
    4: (1, 5.450, 5.445),
    5: (2, 5.465, 5.460),
    6: (4, 5.475, 5.475),
    7: (8, 5.490, 5.485),
}
# transmission gate widths (um), l = 0.13u: Ron w Cbit <= 0.05 at slow_cold, where the
# PMOS alone conducts at vcm (about 28 kohm um); widths scale with weight from bit 3 up.
def wp(i): return max(0.15, round(2.0 * 2 ** (i - 7), 3))
def wn(i): return max(0.15, round(wp(i) / 2, 3))
CW_PLATE_UNIT = 0.05   # fF of estimated plate wiring per unit capacitance (2.35 fF)
CW_PLATE_FIX = 0.3     # fF from the array to its switch

def cap(w, l):
    return 1.5 * w * l + 0.04 * 2 * (w + l)

def mos(name, d, g, s, b, typ, w, l=0.13):
    a = w * 0.3
    p = 2 * (w + 0.3)
    return (f"{name} {d} {g} {s} {b} {typ} w={w:g}u l={l:g}u "
            f"as={a:.3g}p ad={a:.3g}p ps={p:.3g}u pd={p:.3g}u")

def arm(tag, node_a, node_b, fixed, out, fixed_vss=None):
    """One arm: fixed MIMs node_a-node_b; bit MIMs node_a-plate, tgate plate-node_b."""
    n, w, l = fixed
    for k in range(n):
        out.append(f"XC{tag}F{k} {node_a} {node_b} cap_cmim w={w:g}u l={l:g}u")
    if fixed_vss:
        n, w, l = fixed_vss
        for k in range(n):
            out.append(f"XC{tag}G{k} {node_a} VSS cap_cmim w={w:g}u l={l:g}u")
    for i in range(8):
        n, w, l = BITS[i]
        p = f"p{tag}_{i}"
        for k in range(n):
            out.append(f"XC{tag}B{i}_{k} {node_a} {p} cap_cmim w={w:g}u l={l:g}u")
        out.append(mos(f"XT{tag}N{i}", p, f"CODE{i}", node_b, "VSS", "sg13_lv_nmos", wn(i)))
        out.append(mos(f"XT{tag}P{i}", p, f"cb{i}", node_b, "VDD", "sg13_lv_pmos", wp(i)))
        cw = CW_PLATE_FIX + CW_PLATE_UNIT * n * cap(w, l) / 2.35
        out.append(f"Cw_{p} {p} VSS {cw:.2f}f  $ estimated wire load: plate net to its switch")

def netlist():
    o = []
    o.append("* wien_rc: lead-lag network. R1 from SINE to a, series arm C1(code) from a to X;")
    o.append("* shunt arm R2 || C2(code) from X to VCM; RL from SINE to VCM. CODEi high switches")
    o.append("* bit i in (higher code, lower frequency). Bit i weighs 2^i units of its ON-MINUS-OFF")
    o.append("* capacitance. Switches on the a side (series arm) and the VCM side (shunt arm), so")
    o.append("* off plates hang on X, where the shunt arm's fixed part makes up for them.")
    o.append(".subckt wien_rc VDD VSS VCM CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 SINE X")
    o.append(f"* R = 200 kohm at tt: rhigh l={RH_L}u (156 k) + rppd l={RP_L}u (44 k, 22 %)")
    for nm, a, b in (("R1", "SINE", "a"), ("R2", "X", "VCM"), ("RL", "SINE", "VCM")):
        o.append(f"X{nm}H {a} {nm.lower()}m VSS rhigh w=0.5u l={RH_L}u")
        o.append(f"X{nm}P {nm.lower()}m {b} VSS rppd w=0.5u l={RP_L}u")
    o.append("* per-bit inverters: cb_i drives the PMOS of both arms' gates (minimum devices)")
    for i in range(8):
        o.append(mos(f"XIN{i}", f"cb{i}", f"CODE{i}", "VSS", "VSS", "sg13_lv_nmos", 0.3))
        o.append(mos(f"XIP{i}", f"cb{i}", f"CODE{i}", "VDD", "VDD", "sg13_lv_pmos", 0.6))
    o.append("* series arm (C1): a to X")
    arm("1", "X", "a", C1_FIXED, o)
    o.append("* shunt arm (C2): switched bits from X to VCM; its fixed part goes from X to VSS. VCM")
    o.append("* moves with the OTA's signal current (it returns through wien_cm), and with the OTA's")
    o.append("* output conductance to the rails this raises the frequency more at high codes (a range")
    o.append("* compressed by 2.6 % at tt); X's capacitance to VSS pulls the other way (1.4 % left).")
    arm("2", "X", "VCM", C2_FIXED, o, C2_FIXED_VSS)
    o.append("* estimated wire loads of the network's own nets")
    o.append("Cw_a a VSS 3f    $ estimated wire load: R1 to the series arm")
    o.append(".ends wien_rc")
    return o

BEGIN = "* ---- begin: generated by spice/gen_arms.py (do not edit by hand) ----"
END = "* ---- end: generated by spice/gen_arms.py ----"

def main():
    f = pathlib.Path(__file__).with_name("wien_core.spice")
    text = f.read_text() if f.exists() else ""
    body = "\n".join([BEGIN] + netlist() + [END])
    if BEGIN in text:
        text = re.sub(re.escape(BEGIN) + ".*?" + re.escape(END), lambda m: body, text, flags=re.S)
    else:
        text = text + "\n" + body + "\n"
    f.write_text(text)

if __name__ == "__main__":
    main()
