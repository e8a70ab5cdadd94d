import os
import re
import resource
import subprocess
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import tran  # noqa: E402
from measure import MeasureError  # noqa: E402

ROOT = os.getcwd()
T_REF_US = 1e6 / 32768.0
T_REF_FIRST_US = 3.0       # first rising reference edge, the crystal runs from power-up
T_RELEASE_US = 6.0         # rst_n and en rise together, once the bias reference has started
PERIODS = 154              # the search's 152 periods at most, clean reference, and a tail
TMAX_NS = 5                # CLK within 0.01 % of the other benches' 2 ns, 1.4 times faster
T_RESET_US = 26.0          # the reset code's frequency, measured as calib measures it
N_RESET = 16
SETTLE_FINAL_US = 20.0     # after done; the final code has then held for 50 us
N_FINAL = 32
N_LAST = 16
PIN_DELAY_US = 0.1         # logic to pins: flop edge, two kit inverters, read-back bridge
COUNT_WRAP = 2048          # the logic's 11-bit cycle counter

SOURCES = ["tb/wien_cal_cosim.sv", "rtl/wien_cal.sv"]


# ---- the logic's monitor (tb/wien_cal_cosim.sv) ---------------------------------------

_MONITOR = {
    "code": (r"(\S+) (\d+) ([01]) ([01])", (float, int, int, int)),
    "pins": (r"(\S+) (\d+)", (float, int)),
    "ref": (r"(\S+) (\d+) (\d+) (\d+) (\d+)", (float, int, int, int, int)),
    "commit": (r"(\S+) (\d+) (\d+) ([01])", (float, int, int, int)),
}


def parse_monitor(text):
    """The monitor's lines 'cosim KIND TIME_US VALUES...' as lists of tuples, by kind.

    Of the lines of one kind at one time the last counts: it holds the state at the end of
    that time step. A line that starts with 'cosim ' and does not read exactly (an unknown
    bit, an unknown kind, a time that is no number) raises MeasureError unless a line of its
    kind at the same time follows it, and so do times that go backwards.
    """
    out = {k: [] for k in _MONITOR}
    unread = {}          # kind: (time text, line) of a line that a later one must replace
    for line in text.splitlines():
        if not line.startswith("cosim "):
            continue
        parts = line.split(" ", 2)
        if len(parts) < 3 or parts[1] not in _MONITOR:
            raise MeasureError(f"unreadable monitor line {line!r}")
        kind, rest = parts[1], parts[2].strip()
        when = rest.split(" ", 1)[0]
        if kind in unread and unread[kind][0] != when:
            raise MeasureError(f"unreadable monitor line {unread[kind][1]!r}")
        unread.pop(kind, None)
        pattern, types = _MONITOR[kind]
        m = re.fullmatch(pattern, rest)
        try:
            row = tuple(f(x) for f, x in zip(types, m.groups())) if m else None
        except ValueError:
            row = None
        if row is None:
            unread[kind] = (when, line)
            continue
        if not (row[0] >= 0.0 and row[0] < 1e9):
            raise MeasureError(f"bad time in monitor line {line!r}")
        rows = out[kind]
        if rows and row[0] < rows[-1][0]:
            raise MeasureError(f"monitor time goes backwards at {line!r}")
        if rows and row[0] == rows[-1][0]:
            rows[-1] = row
        else:
            rows.append(row)
    for _, line in unread.values():
        raise MeasureError(f"unreadable monitor line {line!r}")
    return out


def value_at(events, t):
    """The value of the last event at or before t; events are (time, value, ...)."""
    last = None
    for e in events:
        if e[0] > t:
            break
        last = e
    if last is None:
        raise MeasureError(f"no event at or before {t} us")
    return last[1]


def check_pins(codes, pins, t_from, delay):
    """Every code the logic holds from t_from on must stand on the IP's pins delay later.

    Checked at t_from and delay after each later code change, wherever the logic's code has
    not changed again in between. Returns the number of checks.
    """
    checks = [t_from] + [e[0] + delay for e in codes if e[0] > t_from]
    n = 0
    for t in checks:
        want = value_at(codes, t)
        if value_at(codes, t - delay) != want:
            continue
        got = value_at(pins, t)
        if got != want:
            raise MeasureError(f"pins read {got} at {t:.4f} us, the logic drives {want}")
        n += 1
    if n == 0:
        raise MeasureError("no code change to check on the pins")
    return n


def check_reference(refs, t_ref, tol):
    """Reference edges seen by the logic: every interval within tol of t_ref. Returns the
    number of edges."""
    if len(refs) < 2:
        raise MeasureError(f"the logic saw {len(refs)} reference edges")
    for a, b in zip(refs, refs[1:]):
        if abs(b[0] - a[0] - t_ref) > tol:
            raise MeasureError(f"reference edges at {a[0]:.4f} and {b[0]:.4f} us, "
                               f"expected {t_ref:.4f} us apart")
    return len(refs)


def counts_between(refs, t_from, t_to):
    """CLK cycles counted by the logic's own counter in each reference period that lies
    within t_from..t_to (the counter wraps at 2048)."""
    inside = [r for r in refs if t_from <= r[0] <= t_to]
    return [(b[1] - a[1]) % COUNT_WRAP for a, b in zip(inside, inside[1:])]


def bits_found(commits):
    """The search's decisions, MSB first, as a string of '0', '1' and 'x' (not decided)."""
    bits = ["x"] * 8
    for _, bitn, _, keep in commits:
        if not 0 <= bitn <= 7:
            raise MeasureError(f"bit number {bitn} out of range")
        if bits[7 - bitn] != "x":
            raise MeasureError(f"bit {bitn} decided twice")
        bits[7 - bitn] = str(keep)
    return "".join(bits)


# ---- the deck ------------------------------------------------------------------------

def settings():
    """Reference periods from reset release (COSIM_PERIODS) and the largest time step in ns
    (COSIM_TMAX_NS)."""
    out = []
    for name, default, lo, hi in (("COSIM_PERIODS", PERIODS, 2, 400),
                                  ("COSIM_TMAX_NS", TMAX_NS, 1, 200)):
        text = os.environ.get(name, str(default))
        if not re.fullmatch(r"\d+", text) or not lo <= int(text) <= hi:
            raise MeasureError(f"{name} = {text!r}, expected a whole number {lo}..{hi}")
        out.append(int(text))
    return out


def deck(vdd, header, netlist, vvp, periods, tmax_ns):
    half = vdd / 2.0
    t_stop_us = T_RELEASE_US + periods * T_REF_US
    t_last_us = t_stop_us - T_REF_US + 0.5
    pins = " ".join(f"c{i}" for i in range(7, -1, -1))
    d_pins = " ".join(f"d_p{i}" for i in range(7, -1, -1))
    d_code = " ".join(f"d_c{i}" for i in range(7, -1, -1))
    flops = " ".join(f"q{i}" for i in range(7, -1, -1))
    drivers = "\n".join(f"Xc{i} vdrv 0 q{i} c{i} wien_drv" for i in range(8))
    return f"""* wien_top trimmed by wien_cal (Icarus through d_cosim) on transistors, {vdd} V
{tran.includes(header, netlist)}
* SUPPLIES
* ramped from 0 in 1 us, so the operating point is the unpowered circuit
Vdd vdd 0 pwl(0 0 1u {vdd:.4f})
Vdrv vdrv 0 pwl(0 0 1u {vdd:.4f})

* MICROCONTROLLER
* 32.768 kHz reference, reset and enable from flops, each through two kit inverters
Vref ref_s 0 pulse(0 {vdd:.4f} {T_REF_FIRST_US}u 1n 1n {T_REF_US / 2 - 0.001:.6f}u {T_REF_US:.6f}u)
Vrst rst_s 0 pwl(0 0 {T_RELEASE_US}u 0 {T_RELEASE_US + 0.001:.3f}u {vdd:.4f})
Ven en_s 0 pwl(0 0 {T_RELEASE_US}u 0 {T_RELEASE_US + 0.001:.3f}u {vdd:.4f})
Xref_drv vdrv 0 ref_s ref wien_drv
Xrst_drv vdrv 0 rst_s rst_n wien_drv
Xen_drv vdrv 0 en_s en wien_drv

* IP
Xiref vdd 0 ibias iref_cgm
Xdut vdd 0 en ibias {pins} clk wien_top
Xload vdrv 0 clk wien_clkload
.nodeset v(xdut.xbuf.gate)=0

* LOGIC
* The code's flops drive the pins through wien_drv, as in every bench. The pins are read
* back for the monitor only.
asense [clk ref rst_n en {pins}] [d_clk d_ref d_rst d_en {d_pins}] sense
.model sense adc_bridge in_low={half:.4f} in_high={half:.4f}
acal [d_clk d_ref d_rst d_en {d_pins}] [{d_code} d_done d_fail] cal
.model cal d_cosim simulation="ivlng" sim_args=["{vvp}"]
aflop [{d_code} d_done] [{flops} done] flop
.model flop dac_bridge out_low=0 out_high={vdd:.4f} t_rise=1n t_fall=1n
{drivers}

.control
set num_threads=1
save v(clk) v(rst_n) v(done)
tran {tmax_ns}n {t_stop_us:.4f}u 0 {tmax_ns}n
let t_end = 1e6 * time[length(time) - 1]
echo "t_end_us = $&t_end"
meas tran t_rel when v(rst_n)={half:.4f} rise=1
meas tran ra when v(clk)={half:.4f} rise=1 td={T_RESET_US}u
meas tran rb when v(clk)={half:.4f} rise={N_RESET + 1} td={T_RESET_US}u
meas tran la when v(clk)={half:.4f} rise=1 td={t_last_us:.4f}u
meas tran lb when v(clk)={half:.4f} rise={N_LAST + 1} td={t_last_us:.4f}u
let f_reset_mhz = {N_RESET}e-6 / (rb - ra)
let f_last_mhz = {N_LAST}e-6 / (lb - la)
let t_rel_us = 1e6 * t_rel
echo "t_rel_us = $&t_rel_us"
echo "f_reset_mhz = $&f_reset_mhz"
echo "f_last_mhz = $&f_last_mhz"
meas tran done_max max v(done)
if done_max > {half:.4f}
  meas tran t_done when v(done)={half:.4f} rise=1
  let t_from = t_done + {SETTLE_FINAL_US}e-6
  meas tran fa when v(clk)={half:.4f} rise=1 td=$&t_from
  meas tran fb when v(clk)={half:.4f} rise={N_FINAL + 1} td=$&t_from
  let f_final_mhz = {N_FINAL}e-6 / (fb - fa)
  let cal_ms = 1e3 * (t_done - t_rel)
  echo "f_final_mhz = $&f_final_mhz"
  echo "cal_ms = $&cal_ms"
end
.endc
.end
"""


def compile_logic(outdir):
    vvp = os.path.join(outdir, "wien_cal_cosim.vvp")
    srcs = [os.path.join(ROOT, p) for p in SOURCES]
    p = subprocess.run(["iverilog", "-g2012", "-o", vvp] + srcs, cwd=outdir,
                       capture_output=True, text=True)
    if p.returncode != 0 or p.stdout.strip() or p.stderr.strip():
        raise MeasureError("iverilog failed or warned:\n" + p.stdout + p.stderr)
    return vvp


def run():
    outdir = tran.env("SIGNOFF_DIR")
    vdd = float(tran.env("SIGNOFF_VDD"))
    header, netlist = tran.env("SIGNOFF_HEADER"), tran.env("SIGNOFF_NETLIST")
    periods, tmax_ns = settings()
    vvp = compile_logic(outdir)
    with open(os.path.join(outdir, "run.sp"), "w") as f:
        f.write(deck(vdd, header, netlist, vvp, periods, tmax_ns))

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    t0 = time.monotonic()
    p = subprocess.run(["ngspice", "-b", "run.sp"], cwd=outdir, capture_output=True,
                       text=True)
    wall = time.monotonic() - t0
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    log = p.stdout + p.stderr
    with open(os.path.join(outdir, "run.log"), "w") as f:
        f.write(log)
    print(f"periods = {periods}")
    print(f"tmax_ns = {tmax_ns}")
    print(f"wall_min = {wall / 60:.2f}")
    print(f"cpu_min = {cpu / 60:.2f}")
    if p.returncode != 0:
        raise MeasureError(f"ngspice failed (exit {p.returncode}, see {outdir}/run.log)")
    for bad in ("Error", "error:", "Timestep too small", "failed", "WARNING"):
        if bad in log:
            raise MeasureError(f"ngspice: '{bad}' in {outdir}/run.log")
    return p.stdout, periods


def report(stdout, periods):
    figs = measure.parse_figures(stdout, ["t_end_us", "t_rel_us", "f_reset_mhz",
                                          "f_last_mhz"])
    t_stop_us = T_RELEASE_US + periods * T_REF_US
    if figs["t_end_us"] < t_stop_us - 1e-3:
        raise MeasureError(f"transient stopped at {figs['t_end_us']:.3f} us, before "
                           f"{t_stop_us:.3f} us")
    mon = parse_monitor(stdout)
    if not mon["code"]:
        raise MeasureError("the logic printed no code")

    # hook-up: the reference, the counter, the pins
    n_ref = check_reference(mon["ref"], T_REF_US, 0.01)
    t_search = next((e[0] for e in mon["code"] if e[0] > T_RELEASE_US), None)
    if t_search is None:
        raise MeasureError("the logic never left the reset code")
    counts = counts_between(mon["ref"], T_RESET_US, t_search)
    if len(counts) < 2:
        raise MeasureError(f"{len(counts)} reference periods counted at the reset code")
    count_reset = sum(counts) / len(counts)
    count_expected = figs["f_reset_mhz"] * T_REF_US
    n_pins = check_pins(mon["code"], mon["pins"], 2.0, PIN_DELAY_US)
    print(f"reset code {value_at(mon['code'], T_RELEASE_US)}, counts a period "
          + " ".join(str(c) for c in counts) + f", CLK {count_expected:.2f} a period")
    print(f"ref_edges = {n_ref}")
    print(f"pin_checks = {n_pins}")
    print(f"count_reset = {count_reset:.3f}")
    print(f"f_reset_mhz = {figs['f_reset_mhz']:.6f}")
    if abs(count_reset - count_expected) > 1.0:
        raise MeasureError(f"the logic counts {count_reset:.2f} cycles a reference period "
                           f"at the reset code, CLK runs {count_expected:.2f}")

    # the search
    for t, bitn, acc, keep in mon["commit"]:
        print(f"bit {bitn} at {t:.2f} us: count {acc}, {'kept' if keep else 'dropped'}")
    bits = bits_found(mon["commit"])
    print(f"bits found {bits} (MSB first)")
    print(f"bits_decided = {8 - bits.count('x')}")
    last = mon["code"][-1]
    code, done, fail = last[1], last[2], last[3]
    print(f"code = {code}")
    print(f"code_pins = {value_at(mon['pins'], t_stop_us)}")
    print(f"done = {done}")
    print(f"fail = {fail}")
    print(f"f_last_mhz = {figs['f_last_mhz']:.6f}")
    if not done:
        raise MeasureError(f"done did not rise within {periods} reference periods of reset "
                           f"release (bits {bits})")
    final = measure.parse_figures(stdout, ["cal_ms", "f_final_mhz"])
    print(f"cal_ms = {final['cal_ms']:.4f}")
    print(f"f_final_mhz = {final['f_final_mhz']:.6f}")


def main():
    stdout, periods = run()
    report(stdout, periods)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as e:
        print(f"cosim: ERROR {e}", file=sys.stderr)
        sys.exit(1)
