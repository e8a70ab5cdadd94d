import os
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import measure  # noqa: E402

CORNERS = ["slow_cold", "tt", "fast_hot"]
STARTUP_CODE = 128


def read_corner(path):
    text = open(path).read()
    pts = [(int(c), float(f)) for c, f in
           re.findall(r"^(?:table|check) code\s+(\d+): (?:f = |transistors )([\d.]+) MHz", text,
                      re.M)]
    m = re.search(r"^table f0_mhz = ([\d.]+); k = ([-\d.]+); u = ([\d. ]+)$", text, re.M)
    if not pts or not m:
        raise SystemExit(f"plots: {path} lacks the table lines")
    fit = {"f0_mhz": float(m.group(1)), "k": float(m.group(2)),
           "u": [float(x) for x in m.group(3).split()]}
    code = int(re.search(r"^code = (\d+)$", text, re.M).group(1))
    return pts, fit, code


def f_vs_code(run, out):
    fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for corner, col in zip(CORNERS, ["tab:blue", "tab:green", "tab:red"]):
        pts, fit, code = read_corner(os.path.join(run, "spec", "calib", corner, "command.log"))
        xs = list(range(256))
        ax.plot(xs, [measure.f_model(fit, c) for c in xs], color=col, lw=1,
                label=f"{corner}: model (found code {code})")
        ax.plot([p[0] for p in pts], [p[1] for p in pts], "o", ms=3, color=col)
    ax.axhline(1.0, color="k", lw=0.6, ls="--")
    ax.set_xlabel("trim code")
    ax.set_ylabel("frequency (MHz)")
    ax.set_title("wien: frequency against code (points: transistors, extracted core)", fontsize=9)
    ax.legend(fontsize=7)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out)
    print(f"wrote {out}")


def startup(run, out):
    fig, axes = plt.subplots(3, 1, figsize=(6.4, 4.4), dpi=100, sharex=True)
    for ax, corner in zip(axes, CORNERS):
        path = os.path.join(run, "spec", "startup", corner, f"start_c{STARTUP_CODE}")
        t, clk, en, _ = measure.read_columns(path, 4)
        keep = [i for i, x in enumerate(t) if 5e-6 <= x <= 10e-6]
        if not keep:
            raise SystemExit(f"plots: {path} does not cover 5-10 us")
        ts = [t[i] * 1e6 for i in keep]
        ax.plot(ts, [en[i] for i in keep], color="tab:gray", lw=0.8, label="EN")
        ax.plot(ts, [clk[i] for i in keep], color="tab:blue", lw=0.8, label="CLK")
        ax.set_ylabel(f"{corner} (V)", fontsize=8)
        ax.grid(alpha=0.3)
    axes[0].legend(fontsize=7, loc="upper left")
    axes[-1].set_xlabel("time (us)")
    axes[0].set_title(f"wien: start-up at code {STARTUP_CODE}, EN from a flop at 6 us "
                      "(extracted core)", fontsize=9)
    fig.tight_layout()
    fig.savefig(out)
    print(f"wrote {out}")


def steps(run, out):
    path = os.path.join(run, "spec", "trim", "tt", "acsweep.csv")
    try:
        rows = [line.split(",") for line in open(path).read().splitlines()[1:]]
    except OSError as e:
        raise SystemExit(f"plots: {e}")
    pts = [(int(c), float(s)) for c, _, s in rows if s]
    if len(pts) != 255:
        raise SystemExit(f"plots: {path} holds {len(pts)} steps, not 255")
    carries = {a for a, _ in measure.CARRIES}
    fig, ax = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    ax.plot([c for c, _ in pts], [s for _, s in pts], ".", ms=3, color="tab:blue",
            label="every step (AC)")
    ax.plot([c for c, _ in pts if c in carries], [s for c, s in pts if c in carries], "o",
            ms=5, mfc="none", color="tab:red", label="carries")
    ax.axhline(0.7, color="k", lw=0.6, ls="--")
    ax.set_xlabel("lower code of the step")
    ax.set_ylabel("f(c)/f(c+1) - 1 (%)")
    ax.set_title("wien: trim steps at tt, zero-phase frequency of the cut loop "
                 "(extracted core)", fontsize=9)
    ax.legend(fontsize=7)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out)
    print(f"wrote {out}")


def main():
    run = sys.argv[1] if len(sys.argv) > 1 else "build/signoff/wien"
    here = os.path.dirname(os.path.abspath(__file__))
    f_vs_code(run, os.path.join(here, "f_vs_code.png"))
    startup(run, os.path.join(here, "startup.png"))
    steps(run, os.path.join(here, "trim_steps.png"))


if __name__ == "__main__":
    main()
