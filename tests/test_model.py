import math
import os
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.join(HERE, "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure  # noqa: E402

# f(0) = 2 MHz and f(128) = 1 MHz exactly; a slow part of 0.4 with 20 us
U = [0.002 * (1 << i) for i in range(7)] + [1.0]
KEYS = ([("f0", 2.0)] + [(f"u{i}", U[i]) for i in range(8)]
        + [("k", 0.0), ("g", 0.4), ("tau", 20.0), ("t_su", 1.5), ("idd0", 8.0),
           ("idd255", 6.0), ("duty", 40.0)])
F255 = 2.0 / (1.0 + sum(U))
T_STEP = 60.0


def table(rows=KEYS, extra=""):
    return "# a table for the tests\n" + "".join(f"{k} {v!r}\n" for k, v in rows) + extra


def change(key, value):
    return [(k, value if k == key else v) for k, v in KEYS]


class Model(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.dir = tempfile.mkdtemp()
        cls.exe = os.path.join(cls.dir, "tb_model.vvp")
        srcs = [os.path.join(ROOT, p) for p in ("model/wien_osc_model.sv", "tb/tb_model.sv")]
        p = subprocess.run(["iverilog", "-g2012", "-o", cls.exe] + srcs,
                           capture_output=True, text=True)
        if p.returncode != 0:
            raise RuntimeError("iverilog failed:\n" + p.stdout + p.stderr)

    def run_model(self, text, code_a=0, code_b=128, plusargs=True):
        path = os.path.join(self.dir, "table.txt")
        if text is not None:
            with open(path, "w") as fh:
                fh.write(text)
        elif os.path.exists(path):
            os.remove(path)
        args = ["vvp", "-n", self.exe]
        if plusargs:
            args += [f"+table={path}", f"+code_a={code_a}", f"+code_b={code_b}",
                     f"+t_step_us={T_STEP}"]
        return subprocess.run(args, capture_output=True, text=True)

    def edges(self, text=None, code_a=0, code_b=128):
        p = self.run_model(table() if text is None else text, code_a, code_b)
        self.assertEqual(p.returncode, 0, p.stdout + p.stderr)
        self.assertNotIn("ERROR", p.stdout)
        rise = [float(x.split()[1]) for x in p.stdout.splitlines() if x.startswith("rise ")]
        fall = [float(x.split()[1]) for x in p.stdout.splitlines() if x.startswith("fall ")]
        figs = measure.parse_figures(p.stdout, ["idd_a", "idd_b"])
        return rise, fall, figs

    def slow_cycles(self, rise, f_new):
        # cycles over 60 us from the first edge at the new code, less the settled count
        t_on = next(t for t in rise if t >= T_STEP)
        return measure.cycles_between(rise, t_on, t_on + 60.0) - 60.0 * f_new

    def test_start_and_duty(self):
        rise, fall, _ = self.edges()
        self.assertAlmostEqual(rise[0], 2.5, places=6)          # en at 1 us, t_su 1.5 us
        self.assertAlmostEqual(rise[1] - rise[0], 0.5, places=6)
        self.assertAlmostEqual(fall[0] - rise[0], 0.2, places=6)  # 40 % of 0.5 us

    def test_step_down_settles(self):
        # g (f(0) - f(128)) tau (1 - e^-3) = 7.60 cycles more than at 1 MHz
        rise, _, _ = self.edges()
        want = 0.4 * 1.0 * 20.0 * (1.0 - math.exp(-3.0))
        self.assertAlmostEqual(self.slow_cycles(rise, 1.0) / want, 1.0, delta=0.03)
        t_on = next(t for t in rise if t >= T_STEP)
        k = rise.index(t_on)
        self.assertAlmostEqual(rise[k + 1] - rise[k], 1.0 / 1.4, delta=2e-6)
        left = 0.4 * math.exp(-(rise[-2] - t_on) / 20.0)         # 0.1 % after six tau
        self.assertAlmostEqual(rise[-1] - rise[-2], 1.0 / (1.0 + left), delta=2e-5)

    def test_step_up_settles(self):
        rise, _, _ = self.edges(code_a=128, code_b=0)
        want = 0.4 * -1.0 * 20.0 * (1.0 - math.exp(-3.0))
        self.assertAlmostEqual(self.slow_cycles(rise, 2.0) / want, 1.0, delta=0.03)

    def test_no_slow_part(self):
        rise, _, _ = self.edges(table(change("g", 0.0)))
        self.assertAlmostEqual(self.slow_cycles(rise, 1.0), 0.0, delta=1e-3)

    def test_current(self):
        _, _, figs = self.edges()
        self.assertAlmostEqual(figs["idd_a"], 8.0, places=5)
        self.assertAlmostEqual(figs["idd_b"], 8.0 - 2.0 * (2.0 - 1.0) / (2.0 - F255), places=5)

    def test_bad_tables_stop(self):
        cases = {
            "no key": table([kv for kv in KEYS if kv[0] != "tau"]),
            "unknown key": table(extra="tau_settle_us 0\n"),
            "twice": table(extra="g 0.1\n"),
            "no value": table(extra="k\n"),
            "garbled value": table(change("duty", "fifty")),
            "third word": table().replace("t_su 1.5", "t_su 1.5 us"),
            "not finite": table(change("f0", float("inf"))),
            "duty": table(change("duty", 120.0)),
            "negative tau": table(change("tau", -1.0)),
            "rising law": table(change("u7", -0.9)),
            "no file": None,
        }
        for name, text in cases.items():
            p = self.run_model(text)
            self.assertNotEqual(p.returncode, 0, name)
            self.assertIn("ERROR", p.stdout, name)
        p = self.run_model(table(), plusargs=False)
        self.assertNotEqual(p.returncode, 0)


if __name__ == "__main__":
    unittest.main()
