import math
import pathlib
import os
import sys
import tempfile
import unittest
from unittest import mock

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import calib  # noqa: E402
import measure  # noqa: E402
import tran  # noqa: E402
from measure import MeasureError  # noqa: E402

US = 1e-6
T_STEP = calib.T_STEP_US * US
T_STOP = calib.T_STOP_US * US
T_ON = calib.T_STEP_US - 6.5   # us, EN at 6 us, start-up 0.5 us


def edges(freq, t_from=7 * US, t_to=T_STOP + 2 * US, dt=1e-9, kick=None):
    """Rising edges of a clock of frequency freq(t) (Hz): where its phase, integrated from
    t_from, passes a whole cycle. kick = (t, cycles) adds a phase jump."""
    rise, phase, t = [], 0.0, t_from
    f_prev = freq(t)
    while t < t_to:
        f_next = freq(t + dt)
        step = 0.5 * (f_prev + f_next) * dt
        if kick is not None and t < kick[0] <= t + dt:
            step += kick[1]
        if math.floor(phase + step) > math.floor(phase):
            whole = math.floor(phase + step)
            rise.append(t + dt * (whole - phase) / step)
        phase += step
        t += dt
        f_prev = f_next
    return rise


def runs(g, tau, f_old=2.0e6, f_new=1.0e6, startup=-2e-3, t_on=6.5 * US):
    """The held run at f_new and the run stepped from f_old at T_STEP, following the model:
    a state m that settles to f(code) with tau from t_on, f = f(code) + g (m - f(code)), and
    a start-up part common to both, startup exp(-(t - t_on) / tau) of f."""
    def held(t):
        return f_new * (1 + startup * math.exp(-(t - t_on) / tau))

    m_step = f_old + (f_new - f_old) * math.exp(-(T_STEP - t_on) / tau)

    def stepped(t):
        common = startup * math.exp(-(t - t_on) / tau)
        if t < T_STEP:
            return f_old * (1 + common)
        m = f_new + (m_step - f_new) * math.exp(-(t - T_STEP) / tau)
        return f_new * (1 + common) + g * (m - f_new)

    return edges(stepped, kick=(T_STEP, 0.05)), edges(held)


def fit(step, static, tau_max=180 * US):
    return measure.settle_fit(step, static, T_STEP, 4 * US, T_STOP - 3 * US, 1 * US, tau_max)


class SettleFit(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.step, cls.static = runs(0.02, 20 * US)

    def test_known(self):
        # the stepped run is ahead by g (f_old - f_new) (1 - exp(-T_ON / 20)), T_ON the time
        # code 0 has run before the step
        r = fit(self.step, self.static)
        self.assertAlmostEqual(r["tau"] / (20 * US), 1.0, delta=0.02)
        want = 0.02 * 1e6 * (1 - math.exp(-T_ON / 20))
        self.assertAlmostEqual(r["df"] / want, 1.0, delta=0.02)
        self.assertFalse(r["at_bound"])
        self.assertLess(r["rms"], 1e-3)

    def test_runs_swapped(self):
        # the held run passed as the stepped one reads the slow part with the other sign
        r = fit(self.static, self.step)
        self.assertLess(r["df"], 0)
        self.assertAlmostEqual(r["tau"] / (20 * US), 1.0, delta=0.02)

    def test_step_up_and_factor_two(self):
        step, static = runs(0.04, 40 * US, f_old=0.5e6, f_new=1.0e6)
        r = fit(step, static)
        self.assertAlmostEqual(r["tau"] / (40 * US), 1.0, delta=0.03)
        want = 0.04 * -0.5e6 * (1 - math.exp(-T_ON / 40))
        self.assertAlmostEqual(r["df"] / want, 1.0, delta=0.03)

    def test_startup_cancels(self):
        # a large start-up common to both runs and no slow part in the step
        step, static = runs(0.0, 20 * US, startup=-5e-3)
        r = fit(step, static)
        self.assertLess(abs(r["df"]), 1.0)

    def test_slower_than_the_search(self):
        step, static = runs(0.02, 500 * US)
        self.assertTrue(fit(step, static, tau_max=100 * US)["at_bound"])

    def test_lost_edge_fails(self):
        step = [t for t in self.step if not 70 * US <= t < 71 * US]
        with self.assertRaises(MeasureError):
            fit(step, self.static)

    def test_garbled(self):
        back = list(self.step)
        back[100], back[101] = back[101], back[100]
        bad = list(self.static)
        bad[50] = float("nan")
        for s, h in ((back, self.static), (self.step, bad), (self.step[:60], self.static),
                     (self.step, [t for t in self.static if t < T_STOP - 10 * US]), ([], self.static)):
            with self.assertRaises(MeasureError):
                fit(s, h)
        with self.assertRaises(MeasureError):
            measure.settle_fit(self.step, self.static, T_STEP, 4 * US, T_STOP - 3 * US, 200 * US,
                               100 * US)
        with self.assertRaises(MeasureError):
            measure.settle_fit(self.step, self.static, T_STEP, 4 * US, T_STEP + 2 * US, 1 * US,
                               100 * US)


class SettleFraction(unittest.TestCase):
    def test_known(self):
        # 100 Hz left of a 1 MHz step down, the old code 40 us on at tau 20 us
        g = measure.settle_fraction(1e-4, 2.0, 1.0, 20.0, 40.0)
        self.assertAlmostEqual(g, 1e-4 / (1 - math.exp(-2.0)), places=12)

    def test_signs(self):
        self.assertGreater(measure.settle_fraction(-1e-4, 1.0, 2.0, 20.0, 40.0), 0)
        self.assertLess(measure.settle_fraction(-1e-4, 2.0, 1.0, 20.0, 40.0), 0)

    def test_garbled(self):
        for args in ((1e-4, 2.0, 2.0, 20.0, 40.0), (1e-4, 2.0, 1.0, 0.0, 40.0),
                     (1e-4, 2.0, 1.0, 20.0, 0.0), (float("nan"), 2.0, 1.0, 20.0, 40.0),
                     (1e-4, 2.0, -1.0, 20.0, 40.0), (1e-4, 2.0, 1.0, float("inf"), 40.0)):
            with self.assertRaises(MeasureError, msg=str(args)):
                measure.settle_fraction(*args)


class SettleCycles(unittest.TestCase):
    def test_known(self):
        self.assertAlmostEqual(measure.settle_cycles(0.5, 2.0, 1.0, 20.0, 0.0, 1e6), 10.0,
                               places=9)
        self.assertAlmostEqual(measure.settle_cycles(0.5, 2.0, 1.0, 20.0, 20.0, 40.0),
                               10.0 * (math.exp(-1.0) - math.exp(-2.0)), places=12)

    def test_step_up_loses_cycles(self):
        self.assertLess(measure.settle_cycles(0.5, 1.0, 2.0, 20.0, 0.0, 40.0), 0)

    def test_garbled(self):
        for args in ((0.5, 2.0, 1.0, 20.0, 40.0, 20.0), (0.5, 2.0, 1.0, 0.0, 0.0, 40.0),
                     (0.5, 2.0, 1.0, 20.0, -1.0, 40.0), (float("nan"), 2.0, 1.0, 20.0, 0, 40)):
            with self.assertRaises(MeasureError, msg=str(args)):
                measure.settle_cycles(*args)


class PhaseAt(unittest.TestCase):
    def test_known(self):
        self.assertAlmostEqual(measure.phase_at([0.0, 1.0, 2.0, 4.0], 3.0), 2.5, places=12)
        self.assertAlmostEqual(measure.phase_at([0.0, 1.0, 2.0, 4.0], 0.25), 0.25, places=12)

    def test_outside(self):
        for t in (-0.5, 4.0, 5.0):
            with self.assertRaises(MeasureError):
                measure.phase_at([0.0, 1.0, 2.0, 4.0], t)


class CalibSettling(unittest.TestCase):
    def test_known_fraction(self):
        # the model's g found back from two runs that follow it, t_su 0.5 us after EN at 6 us
        step, static = runs(3e-3, 25 * US)
        tab = {0: {"rise": step, "f_mhz": 2.0, "t_su_us": 0.5},
               128: {"rise": static, "f_mhz": 1.0, "t_su_us": 0.7}}
        got = calib.settling(tab)
        self.assertAlmostEqual(got["g"] / 3e-3, 1.0, delta=0.03)
        self.assertAlmostEqual(got["tau_us"] / 25.0, 1.0, delta=0.03)
        self.assertTrue(got["resolved"])
        want = 3e-3 * 1.0 * 25.0 * (math.exp(-calib.T_REF_US / 25.0)
                                    - math.exp(-17 * calib.T_REF_US / 25.0))
        self.assertAlmostEqual(got["cycles"] / want, 1.0, delta=0.05)


class StepRunDeck(unittest.TestCase):
    def deck(self, **kw):
        with mock.patch.dict(os.environ, {"PDK_ROOT": "/pdk"}):
            return tran.deck(0, 1.2, "h.spice", "n.spice", 26.0, 16, **kw)

    def test_stepped(self):
        text = self.deck(step=(128, 46.0), t_stop_us=106.0, edges=True)
        self.assertIn("Xb vdd vdrv 0 en_s clk wien_bench_step code=0 code_to=128 t_step=46.0u",
                      text)
        self.assertIn("tran 4n 106.000u 0 4n", text)
        self.assertIn("\n.option klu\n", text)
        self.assertIn("\n.option method=gear reltol=1e-4\n", text)
        self.assertIn("wrdata clk.txt v(clk)", text)

    def test_held_is_unchanged(self):
        text = self.deck()
        self.assertIn("Xb vdd vdrv 0 en_s clk wien_bench code=0\n", text)
        self.assertNotIn("wrdata", text)
        self.assertIn("Ven en_s 0 pwl(0 0 6u 0 6.001u 1.2000)", text)

    def test_stop_inside_the_window_fails(self):
        with self.assertRaises(MeasureError):
            self.deck(t_stop_us=40.0)

    def test_edges_need_a_stop(self):
        with mock.patch.dict(os.environ, {"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n"}):
            with self.assertRaises(MeasureError):
                tran.run_code(0, 1.2, "/nonexistent", 26.0, 16, edges=True)


class StopTime(unittest.TestCase):
    def deck(self, code, f0):
        with mock.patch.dict(os.environ, {"PDK_ROOT": "/pdk"}):
            return tran.deck(code, 1.2, "h.spice", "n.spice", 26.0, 12, f0_min_mhz=f0)

    def test_known(self):
        # 12 periods and 2 spare at 1.55 MHz / (1 + 0.0069 x 255) after 26 us
        self.assertIn("tran 4n 50.925u 0 4n", self.deck(255, 1.55))
        self.assertIn("tran 4n 35.032u 0 4n", self.deck(0, 1.55))

    def test_corners(self):
        self.assertEqual(tran.f0_floor("tt"), 1.60)
        self.assertEqual(tran.f0_floor("fast_hot"), 2.45)
        self.assertLess(tran.f0_floor("slow_cold"), 1.057)
        # a corner with no entry takes the slowest floor
        self.assertLessEqual(tran.f0_floor("ss_hot"), min(tran.F0_FLOOR_MHZ.values()))


class Rerun(unittest.TestCase):
    GOOD = ("f_mhz = 1.0\\nidd_ua = 7.6\\nduty_pct = 50\\namp_mv = 330\\nt_su_us = 0.9\\n"
            "t_window_us = 38.0\\n").replace("\\n", "\n")

    def run_with(self, logs, **kw):
        decks = []

        def fake(argv, cwd, capture_output, text):
            decks.append(pathlib.Path(cwd, "run.sp").read_text())
            return mock.Mock(returncode=0, stdout=logs[len(decks) - 1], stderr="")

        env = {"PDK_ROOT": "/pdk", "SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n",
               "SIGNOFF_CORNER": "tt"}
        with tempfile.TemporaryDirectory() as d, mock.patch.dict(os.environ, env), \
                mock.patch.object(tran.subprocess, "run", side_effect=fake):
            figs = tran.run_code(1, 1.2, d, 26.0, 12, **kw)
        return figs, decks

    def test_window_past_the_stop_runs_again_longer(self):
        figs, decks = self.run_with(["Error: measure  tb  when(WHEN) : out of interval\n",
                                     self.GOOD])
        self.assertEqual(len(decks), 2)
        # 14 periods at tt's floor, 1.60 MHz / (1 + 0.0069)
        self.assertIn("tran 4n 34.810u 0 4n", decks[0])
        # 14 periods at the slowest clock, 0.97 MHz / (1 + 0.0069 x 255)
        self.assertIn("tran 4n 65.828u 0 4n", decks[1])
        self.assertEqual(figs["f_mhz"], 1.0)

    def test_expected_clock_sets_the_first_stop(self):
        # 14 periods at 1.0 MHz after 26 us, then the slowest clock if the window outlasts it
        _, decks = self.run_with([self.GOOD], f_min_mhz=1.0)
        self.assertIn("tran 4n 40.000u 0 4n", decks[0])
        _, decks = self.run_with([self.GOOD], f_min_mhz=2.0)
        self.assertIn("tran 4n 33.000u 0 4n", decks[0])
        _, decks = self.run_with(["Error: measure  tb  when(WHEN) : out of interval\n",
                                  self.GOOD], f_min_mhz=2.0)
        self.assertIn("tran 4n 65.828u 0 4n", decks[1])

    SLIP = "Error: measure  tb  when(WHEN) : out of interval\n"

    def test_rerun_follows_the_clock_seen(self):
        # one period of 1.0 us after 26 us: 14 periods at 0.97 MHz
        figs, decks = self.run_with([self.SLIP + "t_period_us = 1.0\n", self.GOOD])
        self.assertEqual(len(decks), 2)
        self.assertIn("tran 4n 40.433u 0 4n", decks[1])
        self.assertEqual(figs["f_mhz"], 1.0)
        # a slower clock seen asks for a longer run: 2.0 us, 14 periods at 0.485 MHz
        _, decks = self.run_with([self.SLIP + "t_period_us = 2.0\n", self.GOOD])
        self.assertIn("tran 4n 54.866u 0 4n", decks[1])

    def test_then_the_slowest_clock(self):
        _, decks = self.run_with([self.SLIP + "t_period_us = 1.0\n", self.SLIP, self.GOOD])
        self.assertEqual(len(decks), 3)
        self.assertIn("tran 4n 40.433u 0 4n", decks[1])
        self.assertIn("tran 4n 65.828u 0 4n", decks[2])

    def test_no_shorter_run_after_a_slow_clock(self):
        # 4 us seen (0.2425 MHz with the margin) is slower than the slowest clock: after that
        # run no shorter one follows, and the run fails
        with self.assertRaises(MeasureError):
            self.run_with([self.SLIP + "t_period_us = 4.0\n", self.SLIP, self.GOOD])

    def test_unreadable_period_takes_the_slowest_clock(self):
        for bad in ("t_period_us = failed\n", "t_period_us = -1.0\n", ""):
            _, decks = self.run_with([self.SLIP + bad, self.GOOD])
            self.assertIn("tran 4n 65.828u 0 4n", decks[1])

    def test_seen(self):
        self.assertAlmostEqual(tran.seen_mhz("t_period_us = 0.5\n"), 2.0)
        self.assertIsNone(tran.seen_mhz("t_period_us = 0\n"))
        self.assertIsNone(tran.seen_mhz("f_mhz = 1.0\n"))

    def test_deck_prints_the_first_period(self):
        with mock.patch.dict(os.environ, {"PDK_ROOT": "/pdk"}):
            text = tran.deck(3, 1.2, "h.spice", "n.spice", 26.0, 12)
        self.assertIn("meas tran ta when v(clk)=0.6000 rise=1 td=26.0u", text)
        self.assertIn("meas tran tc when v(clk)=0.6000 rise=2 td=26.0u", text)
        self.assertIn("let t_period_us = 1e6 * (tc - ta)", text)

    def test_good_run_is_not_repeated(self):
        _, decks = self.run_with([self.GOOD])
        self.assertEqual(len(decks), 1)

    def test_still_short_fails(self):
        bad = "Error: measure  tb  when(WHEN) : out of interval\n"
        with self.assertRaises(MeasureError):
            self.run_with([bad, bad])

class RunOrder(unittest.TestCase):
    def order(self, codes, options, corner="tt"):
        seen = []

        def fake(code, *args, **kw):
            seen.append(code)
            return {"code": code}

        with mock.patch.dict(os.environ, {"SIGNOFF_CORNER": corner}), \
                mock.patch.object(tran, "run_code", side_effect=fake):
            got = tran.run_many(codes, 1.2, "/nonexistent", 26.0, 12, 1, options)
        self.assertEqual(list(got), list(codes))          # results keyed as asked
        self.assertEqual([got[c]["code"] for c in codes], list(codes))
        return seen

    def test_longest_first(self):
        # the held code 128 and the stepped code 0 stop at 88 us, code 255 next (50.2 us at
        # tt), then the codes by falling frequency
        opts = {0: {"t_stop_us": 88.0}, 128: {"t_stop_us": 88.0}}
        self.assertEqual(self.order([0, 1, 2, 128, 255], opts), [0, 128, 255, 2, 1])
        self.assertEqual(self.order([255, 128, 2, 1, 0], opts), [0, 128, 255, 2, 1])

    def test_expected_clock_orders(self):
        # a check run's stop follows its expected clock, not its code
        opts = {5: {"f_min_mhz": 2.0}, 200: {"f_min_mhz": 0.5}, 90: {"f_min_mhz": 1.0}}
        self.assertEqual(self.order([5, 90, 200], opts), [200, 90, 5])
        opts = {5: {"f_min_mhz": 0.5}, 200: {"f_min_mhz": 2.0}, 90: {"f_min_mhz": 1.0}}
        self.assertEqual(self.order([5, 90, 200], opts), [5, 90, 200])

    def test_stop_inside_a_window_fails_before_any_run(self):
        with self.assertRaises(MeasureError):
            self.order([0, 255], {255: {"t_stop_us": 40.0}})

    def test_stop_us(self):
        self.assertAlmostEqual(tran.stop_us(0, 26.0, 12, 1.4), 26.0 + 14 / 1.4)
        self.assertEqual(tran.stop_us(0, 26.0, 12, 1.4, t_stop_us=88.0), 88.0)
        self.assertAlmostEqual(tran.stop_us(7, 26.0, 12, 1.4, f_min_mhz=0.7), 46.0)


if __name__ == "__main__":
    unittest.main()
