import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

# A known law: f0 = 1.70 MHz, binary weights of Cu/C0 = 0.0069 (the architecture's sizing),
# and a curvature K of the period against the switched capacitance.
F0 = 1.70
W = [0.0069 * (1 << i) for i in range(8)]
K = -0.02


def law(code, k=K):
    big_u = sum(W[i] for i in range(8) if code >> i & 1)
    return F0 / (1.0 + big_u + k * big_u * big_u)


class ParseFigures(unittest.TestCase):
    def test_known(self):
        text = "junk\nf_mhz = 1.0023e+00\nidd_ua = 7.5\n"
        got = measure.parse_figures(text, ["f_mhz", "idd_ua"])
        self.assertAlmostEqual(got["f_mhz"], 1.0023, places=9)
        self.assertAlmostEqual(got["idd_ua"], 7.5, places=9)

    def test_last_line_counts(self):
        got = measure.parse_figures("a = 1\na = 2\n", ["a"])
        self.assertEqual(got["a"], 2.0)

    def test_prefix_is_not_a_match(self):
        with self.assertRaises(MeasureError):
            measure.parse_figures("f_mhz_x = 3\n", ["f_mhz"])

    def test_missing(self):
        with self.assertRaises(MeasureError):
            measure.parse_figures("idd_ua = 7\n", ["f_mhz"])

    def test_garbled(self):
        for bad in ("f_mhz = failed", "f_mhz = nan", "f_mhz = 1.0.0", "f_mhz = inf",
                    "f_mhz = "):
            with self.assertRaises(MeasureError, msg=bad):
                measure.parse_figures(bad + "\n", ["f_mhz"])


class FitTable(unittest.TestCase):
    def table_runs(self, f=law):
        return {c: f(c) for c in measure.TABLE_CODES}

    def test_recovers_the_law(self):
        fit = measure.fit_table(self.table_runs())
        self.assertAlmostEqual(fit["f0_mhz"], F0, places=12)
        self.assertAlmostEqual(fit["k"], K, places=9)
        for i in range(8):
            self.assertAlmostEqual(fit["u"][i], W[i], places=9)
        for c in (0, 1, 85, 100, 170, 255):
            self.assertAlmostEqual(measure.f_model(fit, c), law(c), places=9)

    def test_straight_law(self):
        fit = measure.fit_table({c: law(c, 0.0) for c in measure.TABLE_CODES})
        self.assertAlmostEqual(fit["k"], 0.0, places=9)
        self.assertAlmostEqual(measure.f_model(fit, 170), law(170, 0.0), places=9)

    def test_curvature_sign(self):
        # a law bending the other way gives k of the other sign, not the same
        fit = measure.fit_table({c: law(c, 0.02) for c in measure.TABLE_CODES})
        self.assertAlmostEqual(fit["k"], 0.02, places=9)

    def test_code255_out_of_reach_fails(self):
        runs = self.table_runs()
        runs[255] = runs[255] * 2          # a bench that read twice the frequency at 255
        with self.assertRaises(MeasureError):
            measure.fit_table(runs)

    def test_factor_two_is_seen(self):
        # a bench that read half the frequency at one code moves the model by far more than 0.6%
        runs = self.table_runs()
        runs[64] = runs[64] / 2
        fit = measure.fit_table(runs)
        self.assertGreater(abs(measure.err_pct(measure.f_model(fit, 64 + 1), law(65))), 40)

    def test_swapped_weight_sign_fails(self):
        runs = self.table_runs()
        runs[4] = runs[0] * 1.01          # bit 2 raising the frequency: a swapped arm
        with self.assertRaises(MeasureError):
            measure.fit_table(runs)

    def test_missing_code_fails(self):
        runs = self.table_runs()
        del runs[16]
        with self.assertRaises(MeasureError):
            measure.fit_table(runs)

    def test_garbled_frequency_fails(self):
        for bad in (0.0, -1.0, float("nan"), float("inf")):
            runs = self.table_runs()
            runs[2] = bad
            with self.assertRaises(MeasureError, msg=str(bad)):
                measure.fit_table(runs)

    def test_code_range(self):
        fit = measure.fit_table(self.table_runs())
        for bad in (-1, 256, 3.0, "7"):
            with self.assertRaises(MeasureError):
                measure.f_model(fit, bad)


class Errors(unittest.TestCase):
    def test_sign_and_size(self):
        self.assertAlmostEqual(measure.err_pct(1.01, 1.0), 1.0, places=9)
        self.assertAlmostEqual(measure.err_pct(0.99, 1.0), -1.0, places=9)
        self.assertAlmostEqual(measure.err_pct(2.0, 1.0), 100.0, places=9)

    def test_worst_both_orders(self):
        a, b = (1.003, 1.0), (0.990, 1.0)      # +0.3 % and -1.0 %
        self.assertAlmostEqual(measure.worst_err_pct([a, b]), 1.0, places=9)
        self.assertAlmostEqual(measure.worst_err_pct([b, a]), 1.0, places=9)
        c, d = (1.005, 1.0), (0.998, 1.0)      # +0.5 % and -0.2 %
        self.assertAlmostEqual(measure.worst_err_pct([c, d]), 0.5, places=9)
        self.assertAlmostEqual(measure.worst_err_pct([d, c]), 0.5, places=9)

    def test_bad_inputs(self):
        with self.assertRaises(MeasureError):
            measure.worst_err_pct([])
        with self.assertRaises(MeasureError):
            measure.err_pct(1.0, 0.0)
        with self.assertRaises(MeasureError):
            measure.err_pct(float("nan"), 1.0)


class CarrySteps(unittest.TestCase):
    def runs(self, f=law):
        return {c: f(c) for c in measure.TRIM_CODES}

    def test_known(self):
        steps, worst = measure.carry_steps(self.runs(lambda c: law(c, k=0.0)))
        # a straight law: step a -> a + 1 is u0 / (1 + a u0), 0.69 % at code 0
        self.assertAlmostEqual(steps[(0, 1)], 0.69, places=9)
        self.assertAlmostEqual(steps[(127, 128)], 100 * 0.0069 / (1 + 127 * 0.0069), places=9)
        self.assertAlmostEqual(worst, 0.69, places=9)

    def test_sign_and_worst_both_orders(self):
        f = self.runs(lambda c: law(c, k=0.0))
        f[64] = f[63] / 1.009             # 63 -> 64 at +0.9 %, the largest
        steps, worst = measure.carry_steps(f)
        self.assertAlmostEqual(worst, 0.9, places=9)
        f = self.runs(lambda c: law(c, k=0.0))
        f[0] = f[1] / 1.009               # 0 -> 1 rises: -0.89 %, the largest magnitude
        steps, worst = measure.carry_steps(f)
        self.assertLess(steps[(0, 1)], 0)
        self.assertAlmostEqual(worst, 100 * (1 - 1 / 1.009), places=9)

    def test_missing_and_garbled(self):
        for code, bad in ((128, None), (8, 0.0), (8, float("nan")), (1, -1.0)):
            f = self.runs()
            if bad is None:
                del f[code]
            else:
                f[code] = bad
            with self.assertRaises(MeasureError):
                measure.carry_steps(f)


class CheckCodes(unittest.TestCase):
    def test_outside_table_and_found(self):
        for found in (0, 85, 100, 170, 255):
            picks = measure.check_codes(found)
            self.assertEqual(len(picks), 2)
            for p in picks:
                self.assertNotIn(p, measure.TABLE_CODES)
                self.assertNotEqual(p, found)

    def test_bad_found(self):
        with self.assertRaises(MeasureError):
            measure.check_codes(300)


class TableText(unittest.TestCase):
    def test_keys_and_values(self):
        fit = measure.fit_table({c: law(c) for c in measure.TABLE_CODES})
        text = measure.table_text(fit, 3e-4, 27.0, 8.0, 7.0, 7.5, 50.0)
        rows = dict(line.split() for line in text.splitlines())
        self.assertEqual(sorted(rows), sorted(["f0", "k", "g", "tau", "t_su", "idd0", "idd255",
                                               "duty"] + [f"u{i}" for i in range(8)]))
        self.assertAlmostEqual(float(rows["f0"]), F0, places=6)
        self.assertAlmostEqual(float(rows["u7"]), W[7], places=6)
        self.assertAlmostEqual(float(rows["k"]), K, places=6)
        self.assertAlmostEqual(float(rows["g"]), 3e-4, places=12)
        self.assertAlmostEqual(float(rows["tau"]), 27.0, places=6)
        self.assertAlmostEqual(float(rows["t_su"]), 8.0, places=6)
        self.assertAlmostEqual(float(rows["idd0"]), 7.0, places=6)
        self.assertAlmostEqual(float(rows["idd255"]), 7.5, places=6)

    def test_nan_fails(self):
        fit = measure.fit_table({c: law(c) for c in measure.TABLE_CODES})
        with self.assertRaises(MeasureError):
            measure.table_text(fit, float("nan"), 27.0, 8.0, 7.0, 7.5, 50.0)
        with self.assertRaises(MeasureError):
            measure.table_text(fit, 3e-4, -1.0, 8.0, 7.0, 7.5, 50.0)


def square(t_on, period, duty, t_end, dt=1e-9, runt_at=None, vdd=1.2):
    """A clock that starts at t_on; optional runt (20 ns high) at runt_at."""
    t, v = [], []
    n = int(t_end / dt)
    for i in range(n):
        x = i * dt
        hi = x >= t_on and ((x - t_on) % period) < duty * period
        if runt_at is not None and runt_at <= x < runt_at + 20e-9:
            hi = True
        t.append(x)
        v.append(vdd if hi else 0.0)
    return t, v


class Edges(unittest.TestCase):
    def test_crossings_known(self):
        t = [0.0, 1.0, 2.0, 3.0, 4.0]
        v = [0.0, 1.2, 1.2, 0.0, 0.0]
        rise, fall = measure.crossings(t, v, 0.6)
        self.assertEqual(len(rise), 1)
        self.assertEqual(len(fall), 1)
        self.assertAlmostEqual(rise[0], 0.5, places=12)   # a swapped edge would read 2.5
        self.assertAlmostEqual(fall[0], 2.5, places=12)

    def test_first_good_edge_known(self):
        t, v = square(5e-6, 1e-6, 0.5, 30e-6)
        te, p = measure.first_good_edge(t, v, 0.6)
        self.assertAlmostEqual(te, 5e-6, delta=2e-9)
        self.assertAlmostEqual(p, 1e-6, delta=2e-9)

    def test_period_factor_two(self):
        t, v = square(3e-6, 2e-6, 0.5, 40e-6)
        _, p = measure.first_good_edge(t, v, 0.6)
        self.assertAlmostEqual(p, 2e-6, delta=4e-9)

    def test_runt_is_skipped(self):
        # a clock from 2 us with a runt inside the low phase at 6.7 us: good only after it
        t, v = square(2e-6, 1e-6, 0.5, 30e-6, runt_at=6.7e-6)
        te, _ = measure.first_good_edge(t, v, 0.6)
        self.assertAlmostEqual(te, 7e-6, delta=2e-9)

    def test_bad_duty_before(self):
        # 20 % duty until 10 us, then 50 %: the first good edge is at 10 us
        t1, v1 = square(2e-6, 1e-6, 0.2, 10e-6)
        t2, v2 = square(10e-6, 1e-6, 0.5, 30e-6)
        cut = int(10e-6 / 1e-9)
        t, v = t1[:cut] + t2[cut:], v1[:cut] + v2[cut:]
        te, _ = measure.first_good_edge(t, v, 0.6)
        self.assertAlmostEqual(te, 10e-6, delta=2e-9)

    def test_no_clock_fails(self):
        t = [i * 1e-9 for i in range(1000)]
        with self.assertRaises(MeasureError):
            measure.first_good_edge(t, [0.0] * 1000, 0.6)

    def test_garbled_waveform_fails(self):
        with self.assertRaises(MeasureError):
            measure.crossings([0.0, 1.0], [0.0], 0.6)
        with self.assertRaises(MeasureError):
            measure.crossings([0.0, 0.0, 1.0], [0.0, 1.0, 0.0], 0.6)


class ReadColumns(unittest.TestCase):
    def write(self, text):
        import tempfile
        fd, path = tempfile.mkstemp()
        with os.fdopen(fd, "w") as fh:
            fh.write(text)
        self.addCleanup(os.remove, path)
        return path

    def test_known(self):
        p = self.write("time v(clk)\n 0 0.5\n 1e-9 0.7\n")
        t, v = measure.read_columns(p, 2)
        self.assertEqual(t, [0.0, 1e-9])
        self.assertEqual(v, [0.5, 0.7])

    def test_missing_file(self):
        with self.assertRaises(MeasureError):
            measure.read_columns("/nonexistent/start_c0.txt", 2)

    def test_garbled(self):
        with self.assertRaises(MeasureError):
            measure.read_columns(self.write("0 0.5\n1e-9 x\n"), 2)
        with self.assertRaises(MeasureError):
            measure.read_columns(self.write("0 0.5 1\n"), 2)
        with self.assertRaises(MeasureError):
            measure.read_columns(self.write(""), 2)


if __name__ == "__main__":
    unittest.main()
