"""Transients of the whole oscillator (wien_top in the bench fixture) at a list of codes,
run in parallel, each in its own folder, for the command benches calib and trim."""
import concurrent.futures as cf
import os
import subprocess

import measure

ROOT = os.getcwd()
FIGS = ["f_mhz", "idd_ua", "duty_pct", "amp_mv", "t_su_us"]


def env(name):
    v = os.environ.get(name)
    if not v:
        raise measure.MeasureError(f"${name} is not set (run by signoff as a command bench)")
    return v


def deck(code, vdd, header, netlist, settle_us, periods):
    # longest period expected: code 255 at the slow corner, about 0.4 MHz, with margin
    f_min_mhz = 1.65 / (1.0 + 0.0069 * code) / 1.7
    tstop_us = settle_us + (periods + 4) / f_min_mhz
    half = vdd / 2.0
    pdk = env("PDK_ROOT")
    return f"""* wien_top at code {code} in the bench fixture, {vdd} V
.include {header}
.include {netlist}
.include {ROOT}/spice/wien_top.spice
.include {ROOT}/spice/wien_core.spice
.include {ROOT}/benches/iref_cgm.spice
.include {ROOT}/benches/fixture.spice
.include {pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.option method=gear reltol=1e-4
* IP supply (measured; the bench's reference counts in it) and the microcontroller's supply,
* ramped from 0 in 1 us (the operating point is the unpowered circuit)
Vdd vdd 0 pwl(0 0 1u {vdd:.4f})
Vdrv vdrv 0 pwl(0 0 1u {vdd:.4f})
* EN from a flop: a 1 ns edge at 6 us, once the bias reference has started
Ven en_s 0 pwl(0 0 6u 0 6.001u {vdd:.4f})
Xb vdd vdrv 0 en_s clk wien_bench code={code}
.nodeset v(xb.xdut.xbuf.gate)=0
.control
set num_threads=1
save v(clk) v(xb.xdut.sine) vdd#branch
tran 2n {tstop_us:.3f}u 0 2n
meas tran tsu when v(clk)={half:.4f} rise=1 td=6u
meas tran ta when v(clk)={half:.4f} rise=1 td={settle_us}u
meas tran tb when v(clk)={half:.4f} rise={periods + 1} td={settle_us}u
meas tran vhi avg v(clk) from=$&ta to=$&tb
meas tran iav avg vdd#branch from=$&ta to=$&tb
meas tran smax max v(xb.xdut.sine) from=$&ta to=$&tb
meas tran smin min v(xb.xdut.sine) from=$&ta to=$&tb
let f_mhz = {periods}e-6 / (tb - ta)
let idd_ua = -1e6 * iav
let duty_pct = 100 * vhi / {vdd:.4f}
let amp_mv = 500 * (smax - smin)
let t_su_us = 1e6 * tsu - 6.0
echo "f_mhz = $&f_mhz"
echo "idd_ua = $&idd_ua"
echo "duty_pct = $&duty_pct"
echo "amp_mv = $&amp_mv"
echo "t_su_us = $&t_su_us"
.endc
.end
"""


def run_code(code, vdd, outdir, settle_us, periods):
    header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    d = os.path.join(outdir, f"code{code:03d}")
    os.makedirs(d, exist_ok=True)
    with open(os.path.join(d, "run.sp"), "w") as f:
        f.write(deck(code, vdd, header, netlist, settle_us, periods))
    p = subprocess.run(["ngspice", "-b", "run.sp"], cwd=d, capture_output=True, text=True)
    log = p.stdout + p.stderr
    with open(os.path.join(d, "run.log"), "w") as f:
        f.write(log)
    if p.returncode != 0:
        raise measure.MeasureError(f"ngspice failed at code {code} (see {d}/run.log)")
    for bad in ("Error", "error:", "Timestep too small", "failed"):
        if bad in log:
            raise measure.MeasureError(f"ngspice at code {code}: '{bad}' in {d}/run.log")
    return measure.parse_figures(log, FIGS)


def run_many(codes, vdd, outdir, settle_us, periods, workers):
    with cf.ThreadPoolExecutor(max_workers=workers) as ex:
        futs = {c: ex.submit(run_code, c, vdd, outdir, settle_us, periods) for c in codes}
        return {c: futs[c].result() for c in codes}
