import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import acsweep  # noqa: E402
import measure  # noqa: E402
import tran  # noqa: E402

SETTLE_US = 30.0
PERIODS = 16
WORKERS = int(os.environ.get("TRIM_WORKERS", "8"))   # one ngspice thread each
CONFIRMED = 4        # largest AC steps, other than the carries, run again in transient


def main():
    outdir = tran.env("SIGNOFF_DIR")
    vdd = float(tran.env("SIGNOFF_VDD"))

    # EVERY STEP BY AC, THE WORST CONFIRMED IN TRANSIENT
    f_ac = acsweep.sweep(os.path.join(outdir, "acsweep"))
    ac_steps = measure.adjacent_steps(f_ac)
    acsweep.write_csv(os.path.join(outdir, "acsweep.csv"), f_ac, ac_steps)
    confirmed = [(c, c + 1) for c, _ in measure.steps_to_confirm(ac_steps, CONFIRMED)]
    codes = sorted(set(measure.TRIM_CODES) | {c for pair in confirmed for c in pair})
    runs = tran.run_many(codes, vdd, outdir, SETTLE_US, PERIODS, WORKERS)
    f = {c: runs[c]["f_mhz"] for c in codes}
    steps, worst = measure.pair_steps(f, measure.CARRIES + confirmed)

    for c in codes:
        print(f"f_mhz_{c} = {f[c]:.6f}")
    for (a, b), s in steps.items():
        print(f"step_{a}_{b}_pct = {s:.4f}")
    for line in acsweep.report(f_ac, ac_steps):
        print(line)
    print(f"# steps in transient: the {len(measure.CARRIES)} carries and the "
          f"{len(confirmed)} largest other AC steps, from codes "
          f"{' '.join(str(a) for a, _ in confirmed)}")
    print(f"steps_checked = {len(steps)}")
    print(f"amp_mv_0 = {runs[0]['amp_mv']:.2f}")
    print(f"amp_mv_255 = {runs[255]['amp_mv']:.2f}")
    print(f"f_top_mhz = {f[0]:.6f}")
    print(f"f_bottom_mhz = {f[255]:.6f}")
    print(f"step_pct = {worst:.4f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as e:
        print(f"trim: ERROR {e}", file=sys.stderr)
        sys.exit(1)
