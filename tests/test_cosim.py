import io
import os
import sys
import unittest
from contextlib import redirect_stdout
from unittest import mock

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import cosim  # noqa: E402
from measure import MeasureError  # noqa: E402

T_REF = cosim.T_REF_US


def ref_lines(n, first=3.0, per_period=31, start_count=0):
    """Reference edges as the monitor prints them, the counter gaining per_period each."""
    return [f"cosim ref {first + k * T_REF:.4f} {(start_count + k * per_period) % 2048} 0 1 7"
            for k in range(n)]


def run_text(done=1, f_reset="1.0037", per_period=31, pins_code=128, extra=""):
    t_change = 3.0 + 5 * T_REF
    lines = ["t_end_us = 4705.7070", "t_rel_us = 6.0006", f"f_reset_mhz = {f_reset}",
             "f_last_mhz = 1.0021", "cosim code 0.0000 93 0 0", "cosim pins 0.5013 93"]
    lines += ref_lines(6, per_period=per_period)
    lines += [f"cosim code {t_change:.4f} 128 0 0",
              f"cosim pins {t_change + 0.003:.4f} 193",
              f"cosim pins {t_change + 0.003:.4f} {pins_code}",
              f"cosim commit {t_change + 20 * T_REF:.4f} 7 401 0",
              f"cosim code {t_change + 20 * T_REF:.4f} 64 0 0",
              f"cosim pins {t_change + 20 * T_REF + 0.003:.4f} 64",
              f"cosim code {t_change + 21 * T_REF:.4f} 64 {done} 0"]
    if done:
        lines += ["cal_ms = 4.5836", "f_final_mhz = 1.0021"]
    return "\n".join(lines) + "\n" + extra


class Monitor(unittest.TestCase):
    def test_reads_each_kind(self):
        mon = cosim.parse_monitor("Circuit: x\ncosim code 1.5000 93 0 1\ncosim pins 2.0 93\n"
                                  "cosim ref 3.0017 23 30 2 6\ncosim commit 700.1 7 401 0\n")
        self.assertEqual(mon["code"], [(1.5, 93, 0, 1)])
        self.assertEqual(mon["pins"], [(2.0, 93)])
        self.assertEqual(mon["ref"], [(3.0017, 23, 30, 2, 6)])
        self.assertEqual(mon["commit"], [(700.1, 7, 401, 0)])

    def test_garbled_lines_fail(self):
        for bad in ("cosim code 1.0 x 0 0", "cosim code 1.0 93 x 0", "cosim pins 1.0",
                    "cosim ref 1.0 23 30 2", "cosim clock 1.0 1", "cosim code nan 93 0 0",
                    "cosim code -1.0 93 0 0", "cosim commit 1.0 7 401 2"):
            with self.assertRaises(MeasureError, msg=bad):
                cosim.parse_monitor(bad + "\n")

    def test_last_line_of_a_time_counts(self):
        # an unknown within a time step, settled by a later line at the same time
        mon = cosim.parse_monitor("cosim code 0.0000 93 0 x\ncosim pins 0.0 93\n"
                                  "cosim code 0.0000 93 0 0\ncosim code 1.0 128 0 0\n")
        self.assertEqual(mon["code"], [(0.0, 93, 0, 0), (1.0, 128, 0, 0)])
        for first, last in ((0, 1), (1, 0)):
            mon = cosim.parse_monitor(f"cosim code 2.0 93 0 {first}\n"
                                      f"cosim code 2.0 93 0 {last}\n")
            self.assertEqual(mon["code"], [(2.0, 93, 0, last)])

    def test_unknown_left_standing_fails(self):
        for text in ("cosim code 0.0 93 0 0\ncosim code 0.0 93 0 x\n",
                     "cosim code 0.0 93 0 x\ncosim code 1.0 93 0 0\n",
                     "cosim code 0.0 93 0 x\ncosim pins 0.0 93\n"):
            with self.assertRaises(MeasureError, msg=text):
                cosim.parse_monitor(text)

    def test_time_backwards_fails(self):
        with self.assertRaises(MeasureError):
            cosim.parse_monitor("cosim pins 5.0 93\ncosim pins 4.0 92\n")

    def test_value_at(self):
        ev = [(1.0, 93), (5.0, 128)]
        self.assertEqual(cosim.value_at(ev, 4.99), 93)
        self.assertEqual(cosim.value_at(ev, 5.0), 128)
        with self.assertRaises(MeasureError):
            cosim.value_at(ev, 0.5)


class Pins(unittest.TestCase):
    codes = [(0.0, 93, 0, 0), (155.59, 128, 0, 0), (766.0, 64, 0, 0)]

    def test_pins_follow(self):
        pins = [(0.5, 93), (155.592, 193), (155.592, 128), (766.003, 64)]
        self.assertEqual(cosim.check_pins(self.codes, pins, 2.0, 0.1), 3)

    def test_reversed_bus_fails(self):
        # 93 = 01011101 read LSB first is 186
        pins = [(0.5, 186), (155.592, 1), (766.003, 2)]
        with self.assertRaises(MeasureError):
            cosim.check_pins(self.codes, pins, 2.0, 0.1)

    def test_late_pins_fail(self):
        pins = [(0.5, 93), (155.80, 128), (766.003, 64)]
        with self.assertRaises(MeasureError):
            cosim.check_pins(self.codes, pins, 2.0, 0.1)

    def test_stuck_bit_fails(self):
        pins = [(0.5, 93), (155.592, 129), (766.003, 65)]
        with self.assertRaises(MeasureError):
            cosim.check_pins(self.codes, pins, 2.0, 0.1)

    def test_no_pins_fails(self):
        with self.assertRaises(MeasureError):
            cosim.check_pins(self.codes, [], 2.0, 0.1)


class Reference(unittest.TestCase):
    def refs(self, n=6):
        return cosim.parse_monitor("\n".join(ref_lines(n)) + "\n")["ref"]

    def test_clean(self):
        self.assertEqual(cosim.check_reference(self.refs(), T_REF, 0.01), 6)

    def test_gap_fails(self):
        refs = self.refs()
        del refs[3]
        with self.assertRaises(MeasureError):
            cosim.check_reference(refs, T_REF, 0.01)

    def test_both_edges_fail(self):
        refs = self.refs()
        refs.insert(2, (refs[1][0] + T_REF / 2, 0, 0, 0, 0))
        with self.assertRaises(MeasureError):
            cosim.check_reference(refs, T_REF, 0.01)

    def test_too_few_fail(self):
        with self.assertRaises(MeasureError):
            cosim.check_reference(self.refs(1), T_REF, 0.01)

    def test_counts_and_wrap(self):
        refs = cosim.parse_monitor("\n".join(ref_lines(5, per_period=31, start_count=2000))
                                   + "\n")["ref"]
        self.assertEqual(cosim.counts_between(refs, 0.0, 200.0), [31, 31, 31, 31])
        self.assertEqual(cosim.counts_between(refs, 30.0, 100.0), [31, 31])


class Bits(unittest.TestCase):
    def test_partial_and_full(self):
        self.assertEqual(cosim.bits_found([(1, 7, 401, 0), (2, 6, 600, 1)]), "01xxxxxx")
        commits = [(k, 7 - k, 500, (93 >> (7 - k)) & 1) for k in range(8)]
        self.assertEqual(cosim.bits_found(commits), format(93, "08b"))

    def test_twice_or_out_of_range_fails(self):
        with self.assertRaises(MeasureError):
            cosim.bits_found([(1, 7, 401, 0), (2, 7, 401, 0)])
        with self.assertRaises(MeasureError):
            cosim.bits_found([(1, 8, 401, 0)])


class Settings(unittest.TestCase):
    def test_defaults_and_values(self):
        with mock.patch.dict(os.environ, {}, clear=True):
            self.assertEqual(cosim.settings(), [cosim.PERIODS, cosim.TMAX_NS])
        with mock.patch.dict(os.environ, {"COSIM_PERIODS": "6", "COSIM_TMAX_NS": "2"}):
            self.assertEqual(cosim.settings(), [6, 2])

    def test_garbled_fails(self):
        for bad in ("", "4.7m", "-3", "1", "5000", "six"):
            with mock.patch.dict(os.environ, {"COSIM_PERIODS": bad}):
                with self.assertRaises(MeasureError, msg=bad):
                    cosim.settings()


class Report(unittest.TestCase):
    def report(self, text, periods=154):
        out = io.StringIO()
        with redirect_stdout(out):
            cosim.report(text, periods)
        return out.getvalue()

    def test_done(self):
        out = self.report(run_text())
        self.assertIn("code = 64\n", out)
        self.assertIn("code_pins = 64\n", out)
        self.assertIn("done = 1\n", out)
        self.assertIn("bits found 0xxxxxxx", out)
        self.assertIn("count_reset = 31.000\n", out)
        self.assertIn("f_final_mhz = 1.002100\n", out)

    def test_done_never_rising_fails(self):
        with self.assertRaises(MeasureError):
            self.report(run_text(done=0))

    def test_counter_at_half_rate_fails(self):
        # the counter seeing every other CLK edge
        with self.assertRaises(MeasureError):
            self.report(run_text(per_period=15))

    def test_pins_off_fail(self):
        with self.assertRaises(MeasureError):
            self.report(run_text(pins_code=127))

    def test_missing_or_garbled_figure_fails(self):
        for text in (run_text().replace("f_reset_mhz = 1.0037\n", ""),
                     run_text(f_reset="failed"),
                     run_text().replace("f_final_mhz = 1.0021\n", "")):
            with self.assertRaises(MeasureError):
                self.report(text)

    def test_short_transient_fails(self):
        with self.assertRaises(MeasureError):
            self.report(run_text().replace("t_end_us = 4705.7070", "t_end_us = 2000.0"))

    def test_garbled_monitor_fails(self):
        with self.assertRaises(MeasureError):
            self.report(run_text(extra="cosim code 4000.0 x 1 0\n"))


if __name__ == "__main__":
    unittest.main()
