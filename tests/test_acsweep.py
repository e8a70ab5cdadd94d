import math
import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import acsweep  # noqa: E402
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

# Binary weights of Cu/C0 = 0.0069, and bits 3 and 5 together adding HEAVY more: the
# pair is switched on by 39 -> 40, 55 -> 56, 103 -> 104, ... and off by 47 -> 48,
# 63 -> 64, 111 -> 112, ...
F0 = 1.72e6
W = [0.0069 * (1 << i) for i in range(8)]
HEAVY = 0.02


def capacitance(code):
    u = sum(W[i] for i in range(8) if code >> i & 1)
    if code & 0b101000 == 0b101000:
        u += HEAVY
    return u


def law(code):
    return F0 / (1.0 + capacitance(code))


def law_step(c):
    return 100.0 * (capacitance(c + 1) - capacitance(c)) / (1.0 + capacitance(c))


class AdjacentSteps(unittest.TestCase):
    def setUp(self):
        self.f = {c: law(c) for c in range(256)}

    def test_every_step(self):
        steps = measure.adjacent_steps(self.f)
        self.assertEqual(sorted(steps), list(range(255)))
        for c in (0, 38, 39, 47, 63, 127, 254):
            self.assertAlmostEqual(steps[c], law_step(c), places=9)

    def test_heavy_pair_is_the_worst(self):
        # f(c)/f(c+1), not its inverse: the step onto the pair is positive, 2.1196 %
        worst = measure.worst_steps(measure.adjacent_steps(self.f), 5)
        self.assertEqual([c for c, _ in worst], [39, 55, 103, 119, 167])
        self.assertAlmostEqual(worst[0][1], 100.0 * (W[0] + HEAVY) / (1.0 + 39 * W[0]), places=9)
        self.assertAlmostEqual(worst[0][1], 2.11961, places=4)

    def test_pair_off_is_negative(self):
        steps = measure.adjacent_steps(self.f)
        self.assertAlmostEqual(steps[63], 100.0 * (W[0] - HEAVY) / (1.0 + 63 * W[0] + HEAVY),
                               places=9)
        self.assertLess(steps[63], -0.9)

    def test_confirm_skips_the_carries(self):
        steps = measure.adjacent_steps(self.f)
        self.assertEqual([c for c, _ in measure.steps_to_confirm(steps, 4)], [39, 55, 103, 119])
        steps[63] = 5.0
        self.assertNotIn(63, [c for c, _ in measure.steps_to_confirm(steps, 4)])

    def test_missing_code(self):
        del self.f[200]
        with self.assertRaises(MeasureError):
            measure.adjacent_steps(self.f)

    def test_extra_code(self):
        self.f[256] = 0.6e6
        with self.assertRaises(MeasureError):
            measure.adjacent_steps(self.f)

    def test_bad_values(self):
        for bad in (math.nan, math.inf, 0.0, -1.0):
            f = dict(self.f)
            f[17] = bad
            with self.assertRaises(MeasureError, msg=bad):
                measure.adjacent_steps(f)


class WorstSteps(unittest.TestCase):
    def test_both_orders(self):
        self.assertEqual(measure.worst_steps({5: 0.3, 9: -0.5}, 1), [(9, -0.5)])
        self.assertEqual(measure.worst_steps({5: -0.5, 9: 0.3}, 1), [(5, -0.5)])
        self.assertEqual(measure.worst_steps({5: 0.4, 9: 0.6}, 2), [(9, 0.6), (5, 0.4)])

    def test_tie_to_the_lower_code(self):
        self.assertEqual(measure.worst_steps({9: 0.5, 5: -0.5, 7: 0.5}, 3),
                         [(5, -0.5), (7, 0.5), (9, 0.5)])

    def test_bad_requests(self):
        for n in (0, 3):
            with self.assertRaises(MeasureError):
                measure.worst_steps({5: 0.3, 9: 0.5}, n)
        with self.assertRaises(MeasureError):
            measure.worst_steps({5: 0.3, 9: math.nan}, 1)


def sweep_log(codes, values):
    return "".join(f"junk\nf0_run{k}_code{c} = {v:.12e}\n"
                   for k, (c, v) in enumerate(zip(codes, values)))


class ParseSweep(unittest.TestCase):
    codes = [0, 4, 8, 0]
    values = [1723500.663153, 1676000.5, 1630000.25, 1723500.663153]

    def test_known(self):
        got = measure.parse_sweep(sweep_log(self.codes, self.values), self.codes)
        self.assertEqual([c for c, _ in got], self.codes)
        for (_, f), v in zip(got, self.values):
            self.assertEqual(f, v)

    def test_missing_run(self):
        with self.assertRaises(MeasureError):
            measure.parse_sweep(sweep_log(self.codes[:3], self.values[:3]), self.codes)

    def test_wrong_code(self):
        with self.assertRaises(MeasureError):
            measure.parse_sweep(sweep_log([0, 5, 8, 0], self.values), self.codes)

    def test_extra_run(self):
        with self.assertRaises(MeasureError):
            measure.parse_sweep(sweep_log(self.codes + [3], self.values + [1.6e6]), self.codes)

    def test_run_twice(self):
        text = sweep_log(self.codes, self.values) + "f0_run1_code4 = 1.6e6\n"
        with self.assertRaises(MeasureError):
            measure.parse_sweep(text, self.codes)

    def test_garbled(self):
        good = sweep_log(self.codes, self.values)
        for bad in ("f0_run1_code4 = failed", "f0_run1_code4 = nan", "f0_run1_code4 = 1.6e6x",
                    "f0_run1_code4 =", "f0_run1_code4 = -1.6e6", "f0_run1 = 1.6e6"):
            text = good.replace("f0_run1_code4 = 1.676000500000e+06", bad)
            with self.assertRaises(MeasureError, msg=bad):
                measure.parse_sweep(text, self.codes)


class MergeSweeps(unittest.TestCase):
    def test_chunks_cover_every_code_once(self):
        parts = acsweep.chunks(range(256), 4)
        self.assertEqual(len(parts), 4)
        inner = [c for part in parts for c in part[1:-1]]
        self.assertEqual(sorted(inner + [0]), list(range(256)))
        for part in parts:
            self.assertEqual((part[0], part[-1]), (acsweep.REFERENCE, acsweep.REFERENCE))

    def test_merge(self):
        parts = [[(c, law(c)) for c in part] for part in acsweep.chunks(range(256), 4)]
        self.assertEqual(measure.merge_sweeps(parts, 0), {c: law(c) for c in range(256)})

    def test_reference_moves(self):
        parts = [[(c, law(c)) for c in part] for part in acsweep.chunks(range(256), 4)]
        parts[2][-1] = (0, law(0) * (1 + 1e-7))
        with self.assertRaises(MeasureError):
            measure.merge_sweeps(parts, 0)

    def test_code_twice(self):
        parts = [[(0, law(0)), (5, law(5)), (0, law(0))], [(0, law(0)), (5, law(5)), (0, law(0))]]
        with self.assertRaises(MeasureError):
            measure.merge_sweeps(parts, 0)

    def test_no_reference(self):
        with self.assertRaises(MeasureError):
            measure.merge_sweeps([[(1, law(1)), (5, law(5)), (0, law(0))]], 0)


if __name__ == "__main__":
    unittest.main()


class PlateNets(unittest.TestCase):
    NETLIST = """.subckt wien_ota VDD VSS NBIAS INP INN OUT
X0 OUT INN tail VSS sg13_lv_nmos w=4u l=1u
C1 net_9 X cap_cmim w=2u l=2u
.ends
.subckt wien_arms VDD VSS VCM CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 A X
X1 A X cap_cmim l=9.82u w=9.82u
X2 VSS X cap_cmim l=4.895u w=4.895u
X3 VSS VSS cap_cmim l=2u w=2u
X4 net_0_5_n8_855 X cap_cmim l=1.435u w=1.85u
X5 p1_0 X cap_cmim l=1.145u w=1.14u
X6 net_0_5_n8_855 X cap_cmim l=1u w=1u
X7 X p2_3 cap_cmim w=2u l=2u
X8 p1_0 CODE0 A VSS sg13_lv_nmos w=0.15u l=0.13u
Cw1 X net_0_5_n8_855 4e-16
.ends wien_arms
"""

    def test_known(self):
        self.assertEqual(acsweep.plate_nets(self.NETLIST), ["net_0_5_n8_855", "p1_0", "p2_3"])

    def test_other_cells_are_not_plates(self):
        self.assertNotIn("net_9", acsweep.plate_nets(self.NETLIST))

    def test_no_arms(self):
        with self.assertRaises(MeasureError):
            acsweep.plate_nets(self.NETLIST.replace("wien_arms", "wien_other"))

    def test_fixed_parts_alone(self):
        text = ".subckt wien_arms A X VSS\nX1 A X cap_cmim w=9u l=9u\n.ends\n"
        with self.assertRaises(MeasureError):
            acsweep.plate_nets(text)


class Circuit(unittest.TestCase):
    DECK = """* ota: loop gain
.include $PDK_ROOT/kit/stdcell/spice/cells.spice
.include $ROOT/benches/iref_cgm.spice
.include $ROOT/spice/wien_comp.spice
Vdd VDD 0 {vdd}
Xcomp VDD 0 en sine vcm nbias cmp wien_comp
.option method=gear reltol=1e-4
.control
ac dec 200 100k 10meg
.endc
.end
"""

    def setUp(self):
        os.environ.setdefault("PDK_ROOT", "/kit")

    def test_known(self):
        lines = acsweep.circuit(self.DECK).splitlines()
        self.assertIn("Xcomp VDD 0 0 sine vcm nbias cmp wien_comp", lines)
        self.assertIn(f".include {acsweep.ROOT}/benches/iref_cgm.spice", lines)
        self.assertIn(f".include {os.environ['PDK_ROOT']}/kit/stdcell/spice/cells.spice", lines)
        self.assertFalse(any("wien_comp.spice" in x or x.startswith(".option")
                             or x.startswith("* ota") or "ac dec" in x for x in lines))

    def test_no_control(self):
        with self.assertRaises(MeasureError):
            acsweep.circuit(self.DECK.replace(".control", ".ctrl"))

    def test_comparator_count(self):
        with self.assertRaises(MeasureError):
            acsweep.circuit(self.DECK.replace("Xcomp", "Xcmp"))
        twice = self.DECK.replace("Vdd VDD", "Xcomp VDD 0 en a b c d wien_comp\nVdd VDD")
        with self.assertRaises(MeasureError):
            acsweep.circuit(twice)

    def test_comparator_already_off(self):
        with self.assertRaises(MeasureError):
            acsweep.circuit(self.DECK.replace("0 en sine", "0 0 sine"))
