#!/usr/bin/env python3
import os
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import tran  # noqa: E402

ROOT = os.getcwd()
N_PER = 12           # periods averaged
T_SETTLE_US = 26.0   # enable at 6 us plus the 20 us start-up budget (start-up is under 1.3 us)
CHECK_STOP = 0.97    # a check run stops 3 % slow of the model's clock, which agrees within 0.6 %
WORKERS = 10         # the ten table codes at once, held to the cores by slots.py

# The table's code-0 run steps to code 128 once its window is over, and the code-128 run is
# held as long, so the difference of the two is the step's own response.
STEP = (0, 128)
T_STEP_US = 42.0     # code 0's window ends by 38 us at slow_cold
T_STOP_US = 88.0
T_SKIP_US = 4.0      # the plates' kick, a phase jump
T_FIT_END_US = T_STOP_US - 3.0   # both runs have an edge after it
TAU_US = (1.0, 3.0 * (T_STOP_US - T_STEP_US))
T_REF_US = 1e6 / 32768.0


def run_many(codes, vdd, outdir, options=None):
    return tran.run_many(codes, vdd, outdir, T_SETTLE_US, N_PER, WORKERS, options)


def settling(tab):
    a, b = STEP
    fit = measure.settle_fit(tab[a]["rise"], tab[b]["rise"], T_STEP_US * 1e-6,
                             T_SKIP_US * 1e-6, T_FIT_END_US * 1e-6, TAU_US[0] * 1e-6,
                             TAU_US[1] * 1e-6)
    tau_us = fit["tau"] * 1e6
    t_run_us = T_STEP_US - tran.T_EN_US - tab[a]["t_su_us"]
    g = measure.settle_fraction(fit["df"] * 1e-6, tab[a]["f_mhz"], tab[b]["f_mhz"], tau_us,
                                t_run_us)
    # the count error that the slow part leaves over a window after one settle period
    cycles = measure.settle_cycles(g, tab[a]["f_mhz"], tab[b]["f_mhz"], tau_us, T_REF_US,
                                   17.0 * T_REF_US)
    df_ppm = fit["df"] / tab[b]["f_mhz"]      # Hz over MHz
    return {"tau_us": tau_us, "g": g, "cycles": cycles, "df_ppm": df_ppm,
            "rms": fit["rms"], "points": fit["points"], "resolved": not fit["at_bound"]}


def run_model(table_file, outdir):
    d = os.path.join(outdir, "model")
    os.makedirs(d, exist_ok=True)
    srcs = [os.path.join(ROOT, p) for p in
            ("rtl/wien_cal.sv", "model/wien_osc_model.sv", "tb/tb_calib.sv")]
    exe = os.path.join(d, "tb_calib.vvp")
    p = subprocess.run(["iverilog", "-g2012", "-o", exe] + srcs, cwd=d,
                       capture_output=True, text=True)
    if p.returncode != 0:
        raise measure.MeasureError("iverilog failed:\n" + p.stdout + p.stderr)
    p = subprocess.run(["vvp", "-n", exe, "+table=" + os.path.relpath(table_file, d)], cwd=d,
                       capture_output=True, text=True)
    with open(os.path.join(d, "run.log"), "w") as f:
        f.write(p.stdout + p.stderr)
    if p.returncode != 0 or "ERROR" in p.stdout + p.stderr:
        raise measure.MeasureError("tb_calib failed:\n" + p.stdout + p.stderr)
    return measure.parse_figures(p.stdout, ["code", "fail", "cal_ms", "ref_periods",
                                             "f_model_mhz", "reset_code", "f_reset_mhz"])


def main():
    outdir = tran.env("SIGNOFF_DIR")
    vdd = float(tran.env("SIGNOFF_VDD"))
    corner = os.environ.get("SIGNOFF_CORNER", "?")

    # 1. characterisation runs
    a, b = STEP
    options = {a: {"step": (b, T_STEP_US), "t_stop_us": T_STOP_US, "edges": True},
               b: {"t_stop_us": T_STOP_US, "edges": True}}
    tab = run_many(measure.TABLE_CODES, vdd, outdir, options)
    for c in measure.TABLE_CODES:
        r = tab[c]
        print(f"table code {c:3d}: f = {r['f_mhz']:.5f} MHz, idd = {r['idd_ua']:.3f} uA, "
              f"duty = {r['duty_pct']:.2f} %, amp = {r['amp_mv']:.1f} mV, "
              f"t_su = {r['t_su_us']:.2f} us")

    # 2. the model's table
    fit = measure.fit_table({c: tab[c]["f_mhz"] for c in measure.TABLE_CODES})
    settle = settling(tab)
    t_su = max(tab[c]["t_su_us"] for c in measure.TABLE_CODES)
    duty = sum(tab[c]["duty_pct"] for c in measure.TABLE_CODES) / len(measure.TABLE_CODES)
    table_file = os.path.join(outdir, f"table_{corner}.txt")
    with open(table_file, "w") as f:
        f.write(measure.table_text(fit, settle["g"], settle["tau_us"], t_su, tab[0]["idd_ua"],
                                   tab[255]["idd_ua"], duty))
    print(f"table f0_mhz = {fit['f0_mhz']:.5f}; k = {fit['k']:.5f}; u = "
          + " ".join(f"{u:.5f}" for u in fit["u"]))
    print(f"settling {a} -> {b}: tau {settle['tau_us']:.2f} us"
          + ("" if settle["resolved"] else " (at the end of the search, not resolved)")
          + f", {settle['df_ppm']:+.2f} ppm at the step against the held run, "
          f"g = {settle['g']:.4g}, fit rms {settle['rms']:.2g} cycles over "
          f"{settle['points']} edges")
    print(f"model_k = {fit['k']:.6f}")
    print(f"settle_tau_us = {settle['tau_us']:.3f}")
    print(f"settle_frac = {settle['g']:.4e}")
    print(f"settle_cycles = {settle['cycles']:.4e}")
    print(f"settle_resolved = {int(settle['resolved'])}")

    # 3. calibration on the model
    cal = run_model(table_file, outdir)
    code = int(cal["code"])
    print(f"model: code {code}, fail {int(cal['fail'])}, {cal['ref_periods']:.2f} reference "
          f"periods")

    # 4. transistors at the found code and two codes outside the table, each run stopped
    # from its clock on the model
    checks = measure.check_codes(code)
    stops = {c: {"f_min_mhz": CHECK_STOP * measure.f_model(fit, c)} for c in [code] + checks}
    runs = run_many([code] + checks, vdd, outdir, stops)
    pairs = []
    for c in [code] + checks:
        fm = measure.f_model(fit, c)
        print(f"check code {c:3d}: transistors {runs[c]['f_mhz']:.5f} MHz, model {fm:.5f} MHz,"
              f" {measure.err_pct(fm, runs[c]['f_mhz']):+.3f} %")
        pairs.append((fm, runs[c]["f_mhz"]))
    r = runs[code]
    print(f"code = {code}")
    print(f"cal_fail = {int(cal['fail'])}")
    print(f"f_cal_mhz = {r['f_mhz']:.6f}")
    print(f"f_model_mhz = {cal['f_model_mhz']:.6f}")
    print(f"cal_ms = {cal['cal_ms']:.6f}")
    print(f"model_err_pct = {measure.worst_err_pct(pairs):.4f}")
    print(f"idd_ua = {r['idd_ua']:.4f}")
    print(f"duty_pct = {r['duty_pct']:.3f}")
    print(f"amp_mv = {r['amp_mv']:.2f}")
    print(f"f_top_mhz = {tab[0]['f_mhz']:.5f}")
    print(f"f_bottom_mhz = {tab[255]['f_mhz']:.5f}")
    # before trim: the model at the reset code (the tt 1 MHz code) at this corner
    print(f"reset_code = {int(cal['reset_code'])}")
    print(f"f_pretrim_err_pct = {measure.err_pct(cal['f_reset_mhz'], 1.0):.3f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as e:
        print(f"calib: ERROR {e}", file=sys.stderr)
        sys.exit(1)
