import math
import os
import sys
import unittest
from unittest import mock

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import codestep  # noqa: E402
import measure  # noqa: E402
import tran  # noqa: E402
from measure import MeasureError  # noqa: E402

VDD = 1.2
PERIOD = 1e-6
EDGE = 10e-9


def clock(n, first=0.1e-6, duty=0.25):
    """Rising edges at first + k PERIOD, falling a quarter period later, linear 20 ns edges
    centred on those times, so the crossings of VDD/2 fall exactly on them."""
    t, v = [0.0], [0.0]
    for k in range(n):
        r = first + k * PERIOD
        f = r + duty * PERIOD
        t += [r - EDGE, r + EDGE, f - EDGE, f + EDGE]
        v += [0.0, VDD, VDD, 0.0]
    t.append(first + n * PERIOD)
    v.append(0.0)
    return t, v


def settling(tau, d0=0.01, n=300, t_step=3.5e-6, kick=0.05, noise=0.0):
    """Rising edges of a clock whose period settles as PERIOD (1 + d0 exp(-t / tau)) after a
    step at t_step; the cycle that holds the step and the next are shortened by kick."""
    rise = [k * PERIOD for k in range(4)]
    for k in range(n + 1):
        dt = rise[-1] - t_step + 0.5 * PERIOD
        d = d0 * math.exp(-dt / tau) - (kick if k < 2 else 0.0)
        rise.append(rise[-1] + PERIOD * (1 + d + noise * math.sin(1.7 * k)))
    return rise


def wave(rise, duty=0.25):
    """A clock waveform through the given rising edges, falling duty of each period later,
    with the same linear edges as clock()."""
    t, v = [0.0], [0.0]
    for k in range(len(rise) - 1):
        f = rise[k] + duty * (rise[k + 1] - rise[k])
        t += [rise[k] - EDGE, rise[k] + EDGE, f - EDGE, f + EDGE]
        v += [0.0, VDD, VDD, 0.0]
    t.append(rise[-1])
    v.append(0.0)
    return t, v


T_STEP = codestep.T_STEP_US * 1e-6
T_END = (codestep.T_STEP_US + codestep.T_REF_US + codestep.T_WINDOW_US
         + codestep.T_TAIL_US) * 1e-6


def stepped(tau, d0, f_mhz=1.0, first=0.6e-6, kick=0.04):
    """Rising edges of a clock at f_mhz before the code step at T_STEP, whose period after
    it settles as (1 + d0 exp(-t / tau)) / f_mhz, the cycle that holds the step cut short by
    kick, up to T_END."""
    per = 1e-6 / f_mhz
    rise = [first]
    while rise[-1] < T_END + 2 * per:
        t = rise[-1]
        d = d0 * math.exp(-(t - T_STEP) / tau) if t >= T_STEP else 0.0
        if t < T_STEP <= t + per:
            d -= kick
        rise.append(t + per * (1 + d))
    return rise


class CountRising(unittest.TestCase):
    def test_known(self):
        t, v = clock(12)
        # rising edges 1.1 .. 5.1 us inside, falling edges 0.35 .. 5.35 us: 5 against 6
        self.assertEqual(measure.count_rising(t, v, VDD / 2, 0.2e-6, 5.7e-6), 5)
        self.assertEqual(measure.count_rising(t, v, VDD / 2, 0.2e-6, 10.2e-6), 10)

    def test_window_edges(self):
        t, v = clock(12)
        rise, _ = measure.crossings(t, v, VDD / 2)
        # an edge on t_from counts, one on t_to does not
        self.assertEqual(measure.count_rising(t, v, VDD / 2, rise[1], rise[3]), 2)
        self.assertEqual(measure.count_rising(t, v, VDD / 2, rise[1], rise[3] + 0.5e-6), 3)
        self.assertEqual(measure.count_rising(t, v, VDD / 2, rise[1] - 0.5e-6, rise[3]), 2)

    def test_fractional_cycles(self):
        t, v = clock(12)
        rise, _ = measure.crossings(t, v, VDD / 2)
        self.assertAlmostEqual(measure.cycles_between(rise, 0.2e-6, 5.7e-6), 5.5, places=9)
        self.assertAlmostEqual(measure.cycles_between(rise, 1.35e-6, 3.1e-6), 1.75, places=9)

    def test_window_outside_waveform(self):
        t, v = clock(5)
        with self.assertRaises(MeasureError):
            measure.count_rising(t, v, VDD / 2, 1e-6, 9e-6)

    def test_garbled(self):
        t, v = clock(5)
        with self.assertRaises(MeasureError):
            measure.count_rising(t, v[:-1], VDD / 2, 1e-6, 3e-6)
        with self.assertRaises(MeasureError):
            measure.count_rising([], [], VDD / 2, 1e-6, 3e-6)
        bad = list(v)
        bad[7] = float("nan")
        with self.assertRaises(MeasureError):
            measure.count_rising(t, bad, VDD / 2, 1e-6, 3e-6)
        with self.assertRaises(MeasureError):
            measure.count_rising(t, v, VDD / 2, 3e-6, 1e-6)
        back = list(t)
        back[5], back[6] = back[6], back[5]
        with self.assertRaises(MeasureError):
            measure.count_rising(back, v, VDD / 2, 0.05e-6, 3e-6)

    def test_no_edges_around_the_window(self):
        t, v = clock(5)
        rise, _ = measure.crossings(t, v, VDD / 2)
        with self.assertRaises(MeasureError):
            measure.cycles_between(rise, 0.05e-6, 3e-6)
        with self.assertRaises(MeasureError):
            measure.cycles_between(rise, 1e-6, 8e-6)


class SettleTau(unittest.TestCase):
    def test_known(self):
        for tau in (4e-6, 8e-6, 20e-6):
            got, p_set = measure.settle_tau(settling(tau, noise=1e-7), 3.5e-6)
            self.assertAlmostEqual(got / tau, 1.0, delta=0.02, msg=tau)
            self.assertAlmostEqual(p_set / PERIOD, 1.0, delta=1e-6)

    def test_slow_residue(self):
        # 200 ppm settling in 4 us over a residue of 4 ppm settling in 60 us, as at fast_hot;
        # the residue must not set the figure (it doubles it in a fit down to the noise)
        rise = settling(4e-6, d0=2e-4, n=600, noise=1e-7)
        slow = [0.0]
        for k in range(1, len(rise)):
            t = rise[k] - 3.5e-6
            slow.append(slow[-1] + (4e-6 * PERIOD * math.exp(-t / 60e-6) if t > 0 else 0.0))
        got, _ = measure.settle_tau([r + s for r, s in zip(rise, slow)], 3.5e-6)
        self.assertAlmostEqual(got / 4e-6, 1.0, delta=0.1)

    def test_sign_of_the_deviation(self):
        got, _ = measure.settle_tau(settling(8e-6, d0=-0.01, noise=1e-7), 3.5e-6)
        self.assertAlmostEqual(got / 8e-6, 1.0, delta=0.02)

    def test_settled_at_once(self):
        got, p_set = measure.settle_tau(settling(8e-6, d0=0.0, noise=1e-7), 3.5e-6)
        self.assertEqual(got, p_set)

    def test_growing(self):
        # the period drifts away for 100 cycles after the step, then snaps back
        rise = [k * PERIOD for k in range(5)]
        for k in range(300):
            d = 1e-4 * math.exp(k / 20.0) if k < 100 else 0.0
            rise.append(rise[-1] + PERIOD * (1 + d + 1e-7 * math.sin(1.7 * k)))
        with self.assertRaises(MeasureError):
            measure.settle_tau(rise, 3.5e-6)

    def test_garbled(self):
        rise = settling(8e-6)
        with self.assertRaises(MeasureError):
            measure.settle_tau(rise[:40], 3.5e-6)
        with self.assertRaises(MeasureError):
            measure.settle_tau(rise, rise[-10])
        back = list(rise)
        back[20], back[21] = back[21], back[20]
        with self.assertRaises(MeasureError):
            measure.settle_tau(back, 3.5e-6)
        bad = list(rise)
        bad[30] = float("nan")
        with self.assertRaises(MeasureError):
            measure.settle_tau(bad, 3.5e-6)


class StepFigures(unittest.TestCase):
    def test_window(self):
        # 16 periods of 32.768 kHz, after one of them
        self.assertAlmostEqual(codestep.T_WINDOW_US, 488.28125, places=9)
        self.assertAlmostEqual(codestep.T_REF_US, 30.517578125, places=9)

    def test_known_settled(self):
        # edges at 0.6 + k us: 66.6 .. 554.6 us lie in the window 66.5176 .. 554.7988 us,
        # 489 of them; the falling edges 66.85 .. 553.85 us would give 488
        t, v = wave(stepped(8e-6, 0.0))
        r = codestep.step_figures(127, 128, [t, v], VDD, 1.0)
        self.assertEqual(r["count_step"], 489)
        self.assertAlmostEqual(r["count_static"], 488.28125, places=9)
        self.assertAlmostEqual(r["count_err"], 0.71875, places=9)
        self.assertAlmostEqual(r["cycles_err"], 0.0, places=6)
        self.assertAlmostEqual(r["f_settled_mhz"], 1.0, places=9)
        self.assertAlmostEqual(r["tau_settle_us"], 1.0, places=6)

    def test_known_settling(self):
        # 1 % settling in 8 us: the window opens 30.5 us after the step, where
        # d0 tau exp(-30.52 / 8) = 0.00176 cycles are still to be lost
        t, v = wave(stepped(8e-6, 0.01))
        r = codestep.step_figures(0, 128, [t, v], VDD, 1.0)
        self.assertAlmostEqual(r["tau_settle_us"] / 8.0, 1.0, delta=0.02)
        self.assertAlmostEqual(r["f_settled_mhz"], 1.0, places=6)
        self.assertAlmostEqual(r["cycles_err"], -0.00176, delta=0.0002)
        self.assertLessEqual(abs(r["count_err"]), 1.0)

    def test_off_frequency(self):
        # settled 0.5 % above the static run's frequency: 2.44 counts too many
        t, v = wave(stepped(8e-6, 0.0, f_mhz=1.005))
        r = codestep.step_figures(128, 64, [t, v], VDD, 1.0)
        self.assertAlmostEqual(r["cycles_err"], 2.44140625, places=5)
        self.assertLess(abs(r["count_err"] - 2.44140625), 1.0)
        self.assertGreater(abs(r["count_err"]), 1.0)

    def test_run_too_short(self):
        rise = stepped(8e-6, 0.0)
        t, v = wave([x for x in rise if x < T_END - 10e-6])
        with self.assertRaises(MeasureError):
            codestep.step_figures(127, 128, [t, v], VDD, 1.0)

    def test_clock_stops(self):
        rise = [x for x in stepped(8e-6, 0.0) if x < T_STEP + 3e-6]
        t, v = wave(rise)
        t.append(T_END)
        v.append(0.0)
        with self.assertRaises(MeasureError):
            codestep.step_figures(127, 128, [t, v], VDD, 1.0)

    def test_garbled(self):
        t, v = wave(stepped(8e-6, 0.0))
        with self.assertRaises(MeasureError):
            codestep.step_figures(127, 128, [t, v[:-3]], VDD, 1.0)
        bad = list(v)
        bad[1000] = float("inf")
        with self.assertRaises(MeasureError):
            codestep.step_figures(127, 128, [t, bad], VDD, 1.0)


class StepDeck(unittest.TestCase):
    def levels(self, code_a, code_b):
        """Each code bit's level before and after the step, read from the deck."""
        with mock.patch.dict(os.environ, {"PDK_ROOT": "/pdk"}):
            text = tran.step_deck(code_a, code_b, 1.2, "h.spice", "n.spice", 36.0, 560.0)
        got = {}
        for line in text.splitlines():
            if line.startswith("Vc"):
                words = line.split()
                bit = int(words[0][2:])
                if words[3].startswith("pwl("):
                    points = line[line.index("(") + 1:line.index(")")].split()
                    got[bit] = (float(points[1]), float(points[-1]))
                else:
                    got[bit] = (float(words[3]), float(words[3]))
        self.assertEqual(sorted(got), list(range(8)))
        return [got[i] for i in range(8)]

    def test_known_bits(self):
        hi, lo = 1.2, 0.0
        self.assertEqual(self.levels(127, 128), [(hi, lo)] * 7 + [(lo, hi)])
        self.assertEqual(self.levels(0, 128), [(lo, lo)] * 7 + [(lo, hi)])
        self.assertEqual(self.levels(128, 64), [(lo, lo)] * 6 + [(lo, hi), (hi, lo)])

    def test_step_time_and_stop(self):
        with mock.patch.dict(os.environ, {"PDK_ROOT": "/pdk"}):
            text = tran.step_deck(127, 128, 1.2, "h.spice", "n.spice", 36.0, 560.0)
        self.assertIn("Vc7 s7 0 pwl(0 0.0000 36.0u 0.0000 36.001u 1.2000)", text)
        self.assertIn("tran 4n 560.000u 0 4n", text)
        self.assertIn("Xdut vdd 0 en ibias c7 c6 c5 c4 c3 c2 c1 c0 clk wien_top", text)

    def test_no_kit(self):
        with mock.patch.dict(os.environ, {}, clear=True):
            with self.assertRaises(MeasureError):
                tran.step_deck(127, 128, 1.2, "h.spice", "n.spice", 36.0, 560.0)


class Workers(unittest.TestCase):
    def test_values(self):
        with mock.patch.dict(os.environ, {"CODESTEP_WORKERS": "2"}):
            self.assertEqual(codestep.workers(), 2)
        with mock.patch.dict(os.environ, {}, clear=True):
            self.assertEqual(codestep.workers(), 3)
        for bad in ("0", "4", "two", "", "2.5"):
            with mock.patch.dict(os.environ, {"CODESTEP_WORKERS": bad}):
                with self.assertRaises(MeasureError, msg=bad):
                    codestep.workers()


if __name__ == "__main__":
    unittest.main()
