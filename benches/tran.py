import concurrent.futures as cf
import os
import subprocess

import measure
import slots

ROOT = os.getcwd()
FIGS = ["f_mhz", "idd_ua", "duty_pct", "amp_mv", "t_su_us"]
T_EN_US = 6.0        # EN rises, once the bias reference has started
# Largest time step. At code 93 tt (clock bench) 4 ns moved f by 1e-5 and the duty by 0.01
# points against 2 ns, at 26 % less CPU; 6 ns moved f by 5e-5, and 5 ns once stopped a
# whole-IP run at a comparator edge (design notes).
T_MAX_NS = 4
SPARE_PERIODS = 2    # a window may open a period late, and one period more is spare (stop_us)


def slowest_mhz(code, f0_min_mhz):
    """Slowest clock expected at code, from the slowest code-0 clock."""
    return f0_min_mhz / (1.0 + 0.0069 * code)


# SLOWEST CODE-0 FREQUENCY A RUN MAY SEE, MHz
# About 3 % under calib's f(0) at each corner (1.651, 1.057 and 2.529 MHz), so a run stops
# soon after its window; a run whose clock is slower still ends its window after the stop
# and runs again (run_code). Any other corner takes the slowest.
F0_FLOOR_MHZ = {"tt": 1.60, "slow_cold": 1.025, "fast_hot": 2.45}
F0_FLOOR_OTHER_MHZ = 0.97
# slowest clock of any code at any corner, for a run whose window outlasted its first stop
F_SLOWEST_MHZ = slowest_mhz(255, F0_FLOOR_OTHER_MHZ)
# a run that ended its window after its stop runs again for its first period's clock, 3 % slower
SEEN_MARGIN = 0.97


def f0_floor(corner):
    return F0_FLOOR_MHZ.get(corner, F0_FLOOR_OTHER_MHZ)


def env(name):
    v = os.environ.get(name)
    if not v:
        raise measure.MeasureError(f"${name} is not set (run by signoff as a command bench)")
    return v


def includes(header, netlist):
    pdk = env("PDK_ROOT")
    return f""".include {header}
.include {netlist}
.include {ROOT}/spice/wien_top.spice
.include {ROOT}/spice/wien_core.spice
.include {ROOT}/benches/iref_cgm.spice
.include {ROOT}/benches/fixture.spice
.include {pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.option method=gear reltol=1e-4
* KLU: Sparse 1.3's figures within 1e-5, at a tenth to a quarter less CPU
.option klu
"""


def stop_us(code, settle_us, periods, f0_min_mhz, t_stop_us=None, f_min_mhz=None):
    """Stop time of a run at code (us): the window's end at the slowest clock expected, or
    t_stop_us where that is later."""
    # the window opens at the first rising edge after settle_us, up to a period late, and
    # one period more is spare
    if f_min_mhz is None:
        f_min_mhz = slowest_mhz(code, f0_min_mhz)
    t_us = settle_us + (periods + SPARE_PERIODS) / f_min_mhz
    if t_stop_us is not None:
        if t_stop_us < t_us:
            raise measure.MeasureError(f"stop at {t_stop_us} us cuts the window at code {code}")
        t_us = t_stop_us
    return t_us


def deck(code, vdd, header, netlist, settle_us, periods, step=None, t_stop_us=None,
         edges=False, f0_min_mhz=F0_FLOOR_OTHER_MHZ, f_min_mhz=None):
    """The fixture at one code, measured over periods cycles from settle_us. step = (code_to,
    t_step_us) moves the code after that window, t_stop_us runs longer than the window
    needs, and edges writes CLK to clk.txt."""
    tstop_us = stop_us(code, settle_us, periods, f0_min_mhz, t_stop_us, f_min_mhz)
    half = vdd / 2.0
    if step is None:
        bench, what = f"wien_bench code={code}", f"code {code}"
    else:
        code_to, t_step_us = step
        bench = f"wien_bench_step code={code} code_to={code_to} t_step={t_step_us}u"
        what = f"code {code}, stepped to {code_to} at {t_step_us} us"
    saves = "set wr_singlescale\n" if edges else ""
    writes = "wrdata clk.txt v(clk)\n" if edges else ""
    return f"""* wien_top at {what} in the bench fixture, {vdd} V
{includes(header, netlist)}* IP supply (measured; the bench's reference counts in it) and the microcontroller's supply,
* ramped from 0 in 1 us (the operating point is the unpowered circuit)
Vdd vdd 0 pwl(0 0 1u {vdd:.4f})
Vdrv vdrv 0 pwl(0 0 1u {vdd:.4f})
* EN from a flop: a 1 ns edge at 6 us, once the bias reference has started
Ven en_s 0 pwl(0 0 {T_EN_US:g}u 0 {T_EN_US + 0.001:g}u {vdd:.4f})
Xb vdd vdrv 0 en_s clk {bench}
.nodeset v(xb.xdut.xbuf.gate)=0
.control
set num_threads=1
{saves}save v(clk) v(xb.xdut.sine) vdd#branch
tran {T_MAX_NS}n {tstop_us:.3f}u 0 {T_MAX_NS}n
{writes}meas tran tsu when v(clk)={half:.4f} rise=1 td={T_EN_US:g}u
meas tran ta when v(clk)={half:.4f} rise=1 td={settle_us}u
meas tran tc when v(clk)={half:.4f} rise=2 td={settle_us}u
let t_period_us = 1e6 * (tc - ta)
echo "t_period_us = $&t_period_us"
meas tran tb when v(clk)={half:.4f} rise={periods + 1} td={settle_us}u
meas tran vhi avg v(clk) from=$&ta to=$&tb
meas tran iav avg vdd#branch from=$&ta to=$&tb
meas tran smax max v(xb.xdut.sine) from=$&ta to=$&tb
meas tran smin min v(xb.xdut.sine) from=$&ta to=$&tb
let f_mhz = {periods}e-6 / (tb - ta)
let idd_ua = -1e6 * iav
let duty_pct = 100 * vhi / {vdd:.4f}
let amp_mv = 500 * (smax - smin)
let t_su_us = 1e6 * tsu - {T_EN_US:g}
let t_window_us = 1e6 * tb
echo "f_mhz = $&f_mhz"
echo "idd_ua = $&idd_ua"
echo "duty_pct = $&duty_pct"
echo "amp_mv = $&amp_mv"
echo "t_su_us = $&t_su_us"
echo "t_window_us = $&t_window_us"
.endc
.end
"""


def seen_mhz(log):
    """The clock's frequency over its first period after the settling time, as a run prints
    it (t_period_us), or None where the run did not reach it."""
    try:
        t_us = measure.parse_figures(log, ["t_period_us"])["t_period_us"]
    except measure.MeasureError:
        return None
    return 1.0 / t_us if t_us > 0 else None


def run_code(code, vdd, outdir, settle_us, periods, step=None, t_stop_us=None, edges=False,
             f_min_mhz=None):
    """Run one deck (see deck) in its own folder and return its figures; with edges, also
    "rise", CLK's rising edges (s) over the whole run. A stepped run's window must end
    before the step. f_min_mhz, the slowest clock expected at this code, sizes the first
    run's stop in place of the corner's floor."""
    header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    if edges and t_stop_us is None:
        raise measure.MeasureError("a run that writes its edges needs its stop time")
    name = f"code{code:03d}" if step is None else f"code{code:03d}_to{step[0]:03d}"
    d = os.path.join(outdir, name)
    os.makedirs(d, exist_ok=True)
    corner = os.environ.get("SIGNOFF_CORNER", "")
    f_mins = [f_min_mhz or slowest_mhz(code, f0_floor(corner))]
    while True:
        with open(os.path.join(d, "run.sp"), "w") as f:
            f.write(deck(code, vdd, header, netlist, settle_us, periods, step, t_stop_us, edges,
                         f0_floor(corner), f_mins[-1]))
        with slots.slot():
            p = subprocess.run(["ngspice", "-b", "run.sp"], cwd=d, capture_output=True,
                               text=True)
        log = p.stdout + p.stderr
        with open(os.path.join(d, "run.log"), "w") as f:
            f.write(log)
        # A clock slower than this code's usual one (a slip in the circuit) ends its window
        # after the stop: run again, long enough for the clock's first period after
        # settle_us, 3 % slower still; failing that, for the slowest clock, where that is
        # longer. A run still short is an error (below).
        if "out of interval" not in log:
            break
        seen = seen_mhz(log) if len(f_mins) == 1 else None
        if seen is not None:
            f_mins.append(SEEN_MARGIN * seen)
        elif F_SLOWEST_MHZ < min(f_mins):
            f_mins.append(F_SLOWEST_MHZ)
        else:
            break
    if p.returncode != 0:
        raise measure.MeasureError(f"ngspice failed at {name} (see {d}/run.log)")
    for bad in ("Error", "error:", "Timestep too small", "failed"):
        if bad in log:
            raise measure.MeasureError(f"ngspice at {name}: '{bad}' in {d}/run.log")
    figs = measure.parse_figures(log, FIGS + ["t_window_us"])
    if step is not None and not figs["t_window_us"] < step[1]:
        raise measure.MeasureError(f"{name}: the window ends at {figs['t_window_us']:.3f} us, "
                                   f"after the step at {step[1]} us")
    if edges:
        t, clk = measure.read_columns(os.path.join(d, "clk.txt"), 2)
        figs["rise"], _ = measure.crossings(t, clk, vdd / 2.0)
        if not t[-1] >= 0.999e-6 * t_stop_us:
            raise measure.MeasureError(f"{name} stopped at {t[-1] * 1e6:.3f} us")
    return figs


def run_many(codes, vdd, outdir, settle_us, periods, workers, options=None):
    """run_code at every code, workers at once; options maps a code to run_code's keyword
    arguments (step, t_stop_us, edges, f_min_mhz)."""
    options = options or {}
    floor = f0_floor(os.environ.get("SIGNOFF_CORNER", ""))

    def length(c):
        o = options.get(c, {})
        return stop_us(c, settle_us, periods, floor, o.get("t_stop_us"), o.get("f_min_mhz"))

    # the longest runs first, so that fewer workers than runs end as soon as the longest
    order = sorted(codes, key=lambda c: (-length(c), c))
    with cf.ThreadPoolExecutor(max_workers=workers) as ex:
        futs = {c: ex.submit(run_code, c, vdd, outdir, settle_us, periods, **options.get(c, {}))
                for c in order}
        return {c: futs[c].result() for c in codes}


# ---- code step (bench codestep) -------------------------------------------------------

STEP_COLUMNS = 4   # time, CLK, X, SINE


def step_deck(code_a, code_b, vdd, header, netlist, t_step_us, t_stop_us):
    bits = []
    for i in range(8):
        a, b = (code_a >> i & 1) * vdd, (code_b >> i & 1) * vdd
        if a == b:
            bits.append(f"Vc{i} s{i} 0 {a:.4f}")
        else:
            bits.append(f"Vc{i} s{i} 0 pwl(0 {a:.4f} {t_step_us}u {a:.4f} "
                        f"{t_step_us + 0.001:.3f}u {b:.4f})")
    drivers = [f"Xc{i} vdrv 0 s{i} c{i} wien_drv" for i in range(8)]
    return f"""* wien_top stepped from code {code_a} to {code_b} at {t_step_us} us, {vdd} V
{includes(header, netlist)}* wien_bench with the code's flops stepping: every bit that changes gets a 1 ns edge at the
* same instant, into the fixture's two kit inverters
Vdd vdd 0 pwl(0 0 1u {vdd:.4f})
Vdrv vdrv 0 pwl(0 0 1u {vdd:.4f})
Ven en_s 0 pwl(0 0 6u 0 6.001u {vdd:.4f})
{chr(10).join(bits)}
Xref vdd 0 ibias iref_cgm
Xen vdrv 0 en_s en wien_drv
{chr(10).join(drivers)}
Xdut vdd 0 en ibias c7 c6 c5 c4 c3 c2 c1 c0 clk wien_top
Xload vdrv 0 clk wien_clkload
.nodeset v(xdut.xbuf.gate)=0
.control
set num_threads=1
set wr_singlescale
save v(clk) v(xdut.xcore.x) v(xdut.sine)
tran {T_MAX_NS}n {t_stop_us:.3f}u 0 {T_MAX_NS}n
wrdata step.txt v(clk) v(xdut.xcore.x) v(xdut.sine)
let t_last = time[length(time) - 1]
echo "t_last = $&t_last"
.endc
.end
"""


def run_step(code_a, code_b, vdd, outdir, t_step_us, t_stop_us):
    """Run the code step a -> b in its own folder; return the columns (time, CLK, X, SINE)."""
    header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    d = os.path.join(outdir, f"step{code_a:03d}_{code_b:03d}")
    os.makedirs(d, exist_ok=True)
    with open(os.path.join(d, "run.sp"), "w") as f:
        f.write(step_deck(code_a, code_b, vdd, header, netlist, t_step_us, t_stop_us))
    with slots.slot():
        p = subprocess.run(["ngspice", "-b", "run.sp"], cwd=d, capture_output=True, text=True)
    log = p.stdout + p.stderr
    with open(os.path.join(d, "run.log"), "w") as f:
        f.write(log)
    name = f"step {code_a} -> {code_b}"
    if p.returncode != 0:
        raise measure.MeasureError(f"ngspice failed at {name} (see {d}/run.log)")
    for bad in ("Error", "error:", "Timestep too small", "failed"):
        if bad in log:
            raise measure.MeasureError(f"ngspice at {name}: '{bad}' in {d}/run.log")
    t_last = measure.parse_figures(log, ["t_last"])["t_last"]
    if t_last < 0.999e-6 * t_stop_us:
        raise measure.MeasureError(f"{name} stopped at {t_last * 1e6:.3f} us, before "
                                   f"{t_stop_us} us (see {d}/run.log)")
    return measure.read_columns(os.path.join(d, "step.txt"), STEP_COLUMNS)
