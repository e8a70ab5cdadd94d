import bisect
import math
import re

TABLE_CODES = [0] + [1 << i for i in range(8)] + [255]

_NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class MeasureError(Exception):
    pass


def parse_figures(text, names):
    """Return {name: float} for each name printed as 'name = number' in text.

    The last line of each name counts. A missing name, or one whose value is not a finite
    number (ngspice's 'failed', nan, inf), raises MeasureError.
    """
    out = {}
    for name in names:
        found = None
        for line in text.splitlines():
            m = re.match(r"^\s*" + re.escape(name) + r"\s*=\s*(\S+)\s*$", line)
            if m:
                found = m.group(1)
        if found is None:
            raise MeasureError(f"figure {name} not printed")
        if not re.fullmatch(_NUM, found):
            raise MeasureError(f"figure {name} unreadable: {found!r}")
        val = float(found)
        if not math.isfinite(val):
            raise MeasureError(f"figure {name} not finite: {found!r}")
        out[name] = val
    return out


def _u_of_w(w, k):
    """Solve w = u + k u^2 for the root near w (the form without cancellation at small k)."""
    disc = 1.0 + 4.0 * k * w
    if disc <= 0:
        raise MeasureError(f"no period share for w = {w} at k = {k}")
    return 2.0 * w / (1.0 + math.sqrt(disc))


def fit_table(f_mhz):
    """Model parameters f0, u0..u7 and k from the frequencies (MHz) at codes 0, 2^i and 255.

    Each added bit must lower the frequency (w_i > 0): a higher code switches more
    capacitance into both arms. k is found by bisection on code 255 within |k| <= 0.25.
    """
    for c in TABLE_CODES:
        if c not in f_mhz:
            raise MeasureError(f"no frequency at code {c}")
        if not (f_mhz[c] > 0 and math.isfinite(f_mhz[c])):
            raise MeasureError(f"bad frequency at code {c}: {f_mhz[c]}")
    f0 = f_mhz[0]
    w = [f0 / f_mhz[1 << i] - 1.0 for i in range(8)]
    for i, wi in enumerate(w):
        if not wi > 0:
            raise MeasureError(f"bit {i} does not lower the frequency (w{i} = {wi:.5f})")
    w_all = f0 / f_mhz[255] - 1.0

    def resid(k):
        big_u = sum(_u_of_w(wi, k) for wi in w)
        return big_u + k * big_u * big_u - w_all

    lo, hi = max(-0.25, -0.999 / (4.0 * max(w))), 0.25
    r_lo, r_hi = resid(lo), resid(hi)
    if r_lo * r_hi > 0:
        raise MeasureError(f"code 255 ({f_mhz[255]} MHz) fits no curvature within |k| <= 0.25")
    for _ in range(200):
        mid = 0.5 * (lo + hi)
        r_mid = resid(mid)
        if (r_mid < 0) == (r_lo < 0):
            lo, r_lo = mid, r_mid
        else:
            hi = mid
    k = 0.5 * (lo + hi)
    return {"f0_mhz": f0, "u": [_u_of_w(wi, k) for wi in w], "k": k}


def f_model(table, code):
    """The model's frequency (MHz) at an 8-bit code."""
    if not (isinstance(code, int) and 0 <= code <= 255):
        raise MeasureError(f"code out of range: {code!r}")
    big_u = sum(table["u"][i] for i in range(8) if code >> i & 1)
    return table["f0_mhz"] / (1.0 + big_u + table["k"] * big_u * big_u)


def err_pct(model, ref):
    """Relative error of model against ref, in percent (signed)."""
    if not (ref > 0 and math.isfinite(ref) and math.isfinite(model)):
        raise MeasureError(f"bad reference {ref} or model {model}")
    return (model / ref - 1.0) * 100.0


def worst_err_pct(pairs):
    """Largest |error| in percent over (model, reference) pairs."""
    if not pairs:
        raise MeasureError("no pairs to compare")
    return max(abs(err_pct(m, r)) for m, r in pairs)


def check_codes(found, n=2):
    """Codes outside the table for the model check: n codes, none in the table, none equal to
    the found code, spread over the range."""
    if not (isinstance(found, int) and 0 <= found <= 255):
        raise MeasureError(f"found code out of range: {found!r}")
    picks = []
    for c in (85, 170, 86, 171, 84, 169):
        if c not in TABLE_CODES and c != found and c not in picks:
            picks.append(c)
        if len(picks) == n:
            break
    return picks


def table_text(table, g, tau_us, t_su_us, idd0_ua, idd255_ua, duty_pct):
    """The table file that wien_osc_model reads (+table=FILE), one 'key value' a line, the
    keys named as the model's equations name them (MHz, us, uA, %)."""
    rows = [("f0", table["f0_mhz"])]
    rows += [(f"u{i}", table["u"][i]) for i in range(8)]
    rows += [("k", table["k"]), ("g", g), ("tau", tau_us), ("t_su", t_su_us),
             ("idd0", idd0_ua), ("idd255", idd255_ua), ("duty", duty_pct)]
    for k, v in rows:
        if not math.isfinite(v):
            raise MeasureError(f"table entry {k} not finite")
    if tau_us < 0:
        raise MeasureError(f"negative settling time constant {tau_us}")
    return "".join(f"{k} {v:.9g}\n" for k, v in rows)


# ---- clock edges (bench startup) ------------------------------------------------------

def crossings(t, v, vth):
    """Times where v crosses vth, linearly interpolated: (rising, falling) lists."""
    if len(t) != len(v) or len(t) < 2:
        raise MeasureError("waveform too short or columns of unequal length")
    rise, fall = [], []
    for i in range(1, len(t)):
        if not t[i] > t[i - 1]:
            raise MeasureError(f"time not increasing at sample {i}")
        a, b = v[i - 1] - vth, v[i] - vth
        if a < 0 <= b:
            rise.append(t[i - 1] + (t[i] - t[i - 1]) * a / (a - b))
        elif a > 0 >= b:
            fall.append(t[i - 1] + (t[i] - t[i - 1]) * a / (a - b))
    return rise, fall


def first_good_edge(t, v, vth, n_settled=8, per_tol=0.02, duty_lo=0.40, duty_hi=0.60):
    """The first rising edge of a clock from which every later period lies within per_tol of
    the settled period (the median of the last n_settled periods) and every later high phase
    within duty_lo..duty_hi of its period. Returns (t_edge, settled_period)."""
    rise, fall = crossings(t, v, vth)
    if len(rise) < n_settled + 2:
        raise MeasureError(f"only {len(rise)} rising edges: the clock did not settle")
    per = [rise[i + 1] - rise[i] for i in range(len(rise) - 1)]
    last = sorted(per[-n_settled:])
    p_set = 0.5 * (last[(n_settled - 1) // 2] + last[n_settled // 2])
    good_from = None
    for i in range(len(per) - 1, -1, -1):
        # the high phase of period i: the first fall after rise[i]
        f = next((x for x in fall if x > rise[i]), None)
        if f is None or f > rise[i + 1]:
            break
        d = (f - rise[i]) / per[i]
        if abs(per[i] / p_set - 1.0) > per_tol or not duty_lo <= d <= duty_hi:
            break
        good_from = i
    if good_from is None or good_from > len(per) - n_settled:
        raise MeasureError("the clock's last periods are not regular")
    return rise[good_from], p_set


def read_columns(path, ncols):
    """Rows of floats from an ngspice wrdata file (one time column, wr_singlescale)."""
    rows = []
    try:
        with open(path) as fh:
            for line in fh:
                parts = line.split()
                if not parts:
                    continue
                try:
                    vals = [float(x) for x in parts]
                except ValueError:
                    if rows:
                        raise MeasureError(f"unreadable line in {path}: {line.strip()!r}")
                    continue          # the header line of names
                if len(vals) != ncols:
                    raise MeasureError(f"{path}: {len(vals)} columns, expected {ncols}")
                rows.append(vals)
    except OSError as e:
        raise MeasureError(f"cannot read {path}: {e}")
    if not rows:
        raise MeasureError(f"{path} holds no data")
    return [list(c) for c in zip(*rows)]


CARRIES = [(0, 1), (1, 2), (3, 4), (7, 8), (15, 16), (31, 32), (63, 64), (127, 128)]
TRIM_CODES = sorted({0, 255} | {c for pair in CARRIES for c in pair})


def pair_steps(f_mhz, pairs):
    """Relative frequency step f(a)/f(b) - 1 in percent at each pair (a, b), and the largest
    magnitude of them."""
    if not pairs:
        raise MeasureError("no steps to take")
    steps = {}
    for a, b in pairs:
        for c in (a, b):
            if c not in f_mhz:
                raise MeasureError(f"no frequency at code {c}")
            if not (f_mhz[c] > 0 and math.isfinite(f_mhz[c])):
                raise MeasureError(f"bad frequency at code {c}: {f_mhz[c]}")
        steps[(a, b)] = 100.0 * (f_mhz[a] / f_mhz[b] - 1.0)
    return steps, max(abs(s) for s in steps.values())


def carry_steps(f_mhz):
    """pair_steps at each carry a -> b = a + 1, where the trim's largest steps lie if the
    bits add."""
    return pair_steps(f_mhz, CARRIES)


# ---- every adjacent step (bench acsweep) ------------------------------------------------

_SWEEP_LINE = re.compile(r"^\s*f0_run(\d+)_code(\d+)\s*=\s*(\S+)\s*$")


def parse_sweep(text, codes):
    """[(code, f0)] in run order from an acsweep log, whose run k prints
    'f0_runK_codeC = value'. Every run of codes must print once, in order, a finite positive
    value; a line that starts as such a record and does not read as one fails."""
    found = {}
    for line in text.splitlines():
        if not line.lstrip().startswith("f0_run"):
            continue
        m = _SWEEP_LINE.match(line)
        if not m or not re.fullmatch(_NUM, m.group(3)):
            raise MeasureError(f"garbled sweep line: {line.strip()!r}")
        k, code, value = int(m.group(1)), int(m.group(2)), float(m.group(3))
        if k in found:
            raise MeasureError(f"run {k} printed twice")
        if not k < len(codes) or code != codes[k]:
            raise MeasureError(f"run {k} printed code {code}, not the code it was given")
        if not (math.isfinite(value) and value > 0):
            raise MeasureError(f"bad f0 at code {code}: {value}")
        found[k] = value
    missing = [codes[k] for k in range(len(codes)) if k not in found]
    if missing:
        raise MeasureError(f"no f0 at codes {missing[:8]} ({len(missing)} runs missing)")
    return [(codes[k], found[k]) for k in range(len(codes))]


def merge_sweeps(chunks, reference, tolerance=1e-9):
    """{code: f0} from chunks of [(code, f0)], each opened and closed by the reference code.
    The reference must read the same in every run, to within tolerance, since all chunks are
    one circuit and one mismatch sample; every other code must come exactly once."""
    if not chunks:
        raise MeasureError("no chunks")
    f_ref = None
    out = {}
    for part in chunks:
        if len(part) < 2 or part[0][0] != reference or part[-1][0] != reference:
            raise MeasureError(f"a chunk is not opened and closed by code {reference}")
        for _, f in (part[0], part[-1]):
            if f_ref is None:
                f_ref = f
            if not abs(f / f_ref - 1.0) <= tolerance:
                raise MeasureError(f"code {reference} reads {f} and {f_ref} in one sample")
        for code, f in part[1:-1]:
            if code in out or code == reference:
                raise MeasureError(f"code {code} swept twice")
            out[code] = f
    out[reference] = f_ref
    return out


def adjacent_steps(f_by_code):
    """{c: 100 (f(c)/f(c+1) - 1)} for the 255 steps of the 8-bit code; positive when the
    frequency falls as the code rises. All 256 codes, and no other, must be present."""
    if sorted(f_by_code) != list(range(256)):
        missing = sorted(set(range(256)) - set(f_by_code))
        raise MeasureError(f"codes 0..255 expected; missing {missing[:8]}, "
                           f"{len(f_by_code)} given")
    for c, f in f_by_code.items():
        if not (math.isfinite(f) and f > 0):
            raise MeasureError(f"bad frequency at code {c}: {f}")
    return {c: 100.0 * (f_by_code[c] / f_by_code[c + 1] - 1.0) for c in range(255)}


def worst_steps(steps, n):
    """[(c, step)] for the n largest steps by magnitude, largest first, a tie to the lower
    code."""
    if not 1 <= n <= len(steps):
        raise MeasureError(f"{n} of {len(steps)} steps asked for")
    for c, s in steps.items():
        if not math.isfinite(s):
            raise MeasureError(f"step at code {c} not finite")
    return sorted(steps.items(), key=lambda cs: (-abs(cs[1]), cs[0]))[:n]


def steps_to_confirm(steps, n):
    """The n largest adjacent steps that are not carries, as worst_steps gives them."""
    carries = {a for a, _ in CARRIES}
    return worst_steps({c: s for c, s in steps.items() if c not in carries}, n)


# ---- code step (bench codestep) -------------------------------------------------------

def _check_wave(t, v):
    if len(t) != len(v) or len(t) < 2:
        raise MeasureError("waveform too short or columns of unequal length")
    for x in list(t) + list(v):
        if not math.isfinite(x):
            raise MeasureError("waveform holds a value that is not finite")


def count_rising(t, v, vth, t_from, t_to):
    """Rising crossings of vth at t_from <= t < t_to, as the calibration's counter sees them
    over its window. The waveform must cover the whole window."""
    _check_wave(t, v)
    if not t_from < t_to:
        raise MeasureError(f"empty window {t_from} .. {t_to}")
    if t[0] > t_from or t[-1] < t_to:
        raise MeasureError(f"waveform {t[0]} .. {t[-1]} does not cover {t_from} .. {t_to}")
    rise, _ = crossings(t, v, vth)
    return sum(1 for x in rise if t_from <= x < t_to)


def phase_at(rise, t):
    """Cycles from the first rising edge to t, read linearly between the edges around t."""
    k = bisect.bisect_right(rise, t) - 1
    if k < 0 or k >= len(rise) - 1:
        raise MeasureError(f"no rising edges on both sides of {t}")
    return k + (t - rise[k]) / (rise[k + 1] - rise[k])


def cycles_between(rise, t_from, t_to):
    """Cycles elapsed from t_from to t_to, the phase read between the rising edges around
    each end, so the count's quantisation drops out."""
    if not t_from < t_to:
        raise MeasureError(f"empty window {t_from} .. {t_to}")
    return phase_at(rise, t_to) - phase_at(rise, t_from)


def settle_tau(rise, t_step, n_settled=32, floor_sigmas=4.0, skip=1, tail=0.05):
    """Time constant of the clock period's settling after a code step, and the settled period.

    Each full cycle after the step is compared with the settled period (the median of the
    last n_settled), d_k = p_k / p_set - 1, and ln|d_k| is fitted against time by least
    squares weighted by d_k^2. The fit leaves out the cycle that holds the step and the next
    skip cycles, because the plates' kick on X moves the next comparator edge once, a phase
    jump rather than settling. It ends at the first cycle whose |d_k| falls below tail times
    the first fitted one or into the noise band (floor_sigmas times the rms of the settled
    cycles' d), so a slow residue of a few ppm does not set the figure in place of the main
    decay. With fewer than three cycles to fit, one period is returned.
    """
    if any(not math.isfinite(x) for x in rise):
        raise MeasureError("edge time not finite")
    for i in range(1, len(rise)):
        if not rise[i] > rise[i - 1]:
            raise MeasureError(f"edge times not increasing at edge {i}")
    after = [x for x in rise if x > t_step]
    if len(after) < 2 * n_settled + 2:
        raise MeasureError(f"only {len(after)} rising edges after the step at {t_step}")
    per = [after[i + 1] - after[i] for i in range(len(after) - 1)]
    last = sorted(per[-n_settled:])
    p_set = 0.5 * (last[(n_settled - 1) // 2] + last[n_settled // 2])
    dev = [p / p_set - 1.0 for p in per]
    sigma = math.sqrt(sum(d * d for d in dev[-n_settled:]) / n_settled)
    floor = max(floor_sigmas * sigma, 1e-9)
    pts = []
    for k, d in enumerate(dev[:-n_settled]):
        if k < skip:
            continue
        if not pts:
            floor = max(floor, tail * abs(d))
        if abs(d) <= floor:
            break
        pts.append((0.5 * (after[k] + after[k + 1]) - t_step, math.log(abs(d)), d * d))
    if len(pts) < 3:
        return p_set, p_set
    sw = sum(w for _, _, w in pts)
    mt = sum(w * t for t, _, w in pts) / sw
    my = sum(w * y for _, y, w in pts) / sw
    stt = sum(w * (t - mt) ** 2 for t, _, w in pts)
    sty = sum(w * (t - mt) * (y - my) for t, y, w in pts)
    if not stt > 0 or not sty < 0:
        raise MeasureError("the period after the step does not decay towards the settled one")
    return -stt / sty, p_set


# ---- settling after a code step (bench calib) -------------------------------------------

def _check_edges(rise, name):
    if len(rise) < 2:
        raise MeasureError(f"{name}: fewer than two rising edges")
    for i, x in enumerate(rise):
        if not math.isfinite(x):
            raise MeasureError(f"{name}: edge time not finite")
        if i and not x > rise[i - 1]:
            raise MeasureError(f"{name}: edge times not increasing at edge {i}")


def settle_fit(step, static, t_step, t_skip, t_stop, tau_min, tau_max, n_min=10,
               max_rms=0.01):
    """Fit the phase of a stepped run against a run held at the new code.

    step and static are the two runs' rising edges (s). From t_step + t_skip to t_stop the
    stepped run's phase, less the held run's at the same instants, is fitted as
    C + A exp(-(t - t_step) / tau) by least squares, tau searched from tau_min to tau_max.
    Both runs share their start-up, so the difference holds only the step's own slow
    response; the skip leaves out the plates' kick, a phase jump.

    Returns tau (s), df (Hz, the stepped run's frequency less the held run's at t_step,
    -A / tau), rms (cycles, the fit's residue), points and at_bound (tau at either end of
    the search). A residue above max_rms cycles (a lost edge, a run that stopped) fails.
    """
    _check_edges(step, "stepped run")
    _check_edges(static, "held run")
    if not (0 < tau_min < tau_max and t_skip >= 0 and t_step + t_skip < t_stop):
        raise MeasureError(f"bad settling window or search: {t_step} + {t_skip} .. {t_stop}, "
                           f"tau {tau_min} .. {tau_max}")
    if step[-1] < t_stop or static[-1] < t_stop or static[0] > t_step:
        raise MeasureError(f"the runs do not cover {t_step} .. {t_stop}")
    pts = []
    for k, t in enumerate(step):
        if t_step + t_skip <= t <= t_stop and t < static[-1]:
            pts.append((t - t_step, k - phase_at(static, t)))
    if len(pts) < n_min:
        raise MeasureError(f"only {len(pts)} edges after the step to fit")
    n = len(pts)
    s_y = sum(y for _, y in pts)

    def solve(tau):
        e = [math.exp(-x / tau) for x, _ in pts]
        s_e, s_ee = sum(e), sum(v * v for v in e)
        s_ey = sum(v * y for v, (_, y) in zip(e, pts))
        det = n * s_ee - s_e * s_e
        if not det > 1e-12 * n * n:
            return None
        a = (n * s_ey - s_e * s_y) / det
        c = (s_y - a * s_e) / n
        rss = sum((y - c - a * v) ** 2 for v, (_, y) in zip(e, pts))
        return rss, a

    steps = 120
    grid = [tau_min * (tau_max / tau_min) ** (i / steps) for i in range(steps + 1)]
    fits = [solve(tau) for tau in grid]
    ok = [i for i in range(len(grid)) if fits[i] is not None]
    if not ok:
        raise MeasureError("the settling fit is singular over the whole search")
    best = min(ok, key=lambda i: fits[i][0])
    lo, hi = grid[max(best - 1, 0)], grid[min(best + 1, steps)]
    ratio = (math.sqrt(5.0) - 1.0) / 2.0
    for _ in range(80):
        x1, x2 = hi - ratio * (hi - lo), lo + ratio * (hi - lo)
        r1, r2 = solve(x1), solve(x2)
        if r1 is None or r2 is None:
            break
        if r1[0] < r2[0]:
            hi = x2
        else:
            lo = x1
    tau = 0.5 * (lo + hi)
    rss, a = solve(tau)
    rms = math.sqrt(rss / n)
    if not rms <= max_rms:
        raise MeasureError(f"the step's response is no settling exponential "
                           f"(rms {rms:.4g} cycles)")
    at_bound = best in (0, steps)
    return {"tau": tau, "df": -a / tau, "rms": rms, "points": n, "at_bound": at_bound}


def settle_fraction(df_mhz, f_old_mhz, f_new_mhz, tau_us, t_run_us):
    """g of the model from a step fit: the slow part df of the step, over the step
    f_old - f_new and over the share 1 - exp(-t_run / tau) that the old code had reached
    in the t_run it ran before the step (the held run took the rest from the same start)."""
    for v in (df_mhz, f_old_mhz, f_new_mhz, tau_us, t_run_us):
        if not math.isfinite(v):
            raise MeasureError("settling input not finite")
    if not (tau_us > 0 and t_run_us > 0 and f_old_mhz > 0 and f_new_mhz > 0):
        raise MeasureError(f"bad settling input: tau {tau_us}, run {t_run_us}")
    if f_old_mhz == f_new_mhz:
        raise MeasureError("a step that does not move the frequency")
    return df_mhz / ((f_old_mhz - f_new_mhz) * (1.0 - math.exp(-t_run_us / tau_us)))


def settle_cycles(g, f_old_mhz, f_new_mhz, tau_us, t_from_us, t_to_us):
    """Cycles that the model's slow part adds from t_from to t_to after a step from f_old
    to f_new, the old code settled: g (f_old - f_new) tau (e^(-t_from/tau) - e^(-t_to/tau))."""
    for v in (g, f_old_mhz, f_new_mhz, tau_us, t_from_us, t_to_us):
        if not math.isfinite(v):
            raise MeasureError("settling input not finite")
    if not (tau_us > 0 and 0 <= t_from_us < t_to_us):
        raise MeasureError(f"bad settling window {t_from_us} .. {t_to_us} or tau {tau_us}")
    return g * (f_old_mhz - f_new_mhz) * tau_us * (math.exp(-t_from_us / tau_us)
                                                   - math.exp(-t_to_us / tau_us))
