import contextlib
import io
import math
import os
import sys
import tempfile
import unittest

import klayout.db as db

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "layout"))
import margins  # noqa: E402
from margins import MarginError  # noqa: E402

# the kit's numbers, typed here so that a wrong table in the script shows
ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL2 = (10, 0)


class Drawing(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def write(self, boxes, name="test.gds"):
        # boxes are (layer, x1, y1, x2, y2) in um, drawn in the order given
        layout = db.Layout()
        layout.dbu = 0.001
        cell = layout.create_cell("top")
        for number, x1, y1, x2, y2 in boxes:
            cell.shapes(layout.layer(*number)).insert(db.DBox(x1, y1, x2, y2))
        path = os.path.join(self.folder.name, name)
        layout.write(path)
        return path

    def figures(self, boxes):
        return dict(margins.measure(self.write(boxes)))


def tie(x1, y1, x2, y2):
    return [(ACTIV, x1, y1, x2, y2), (PSD, x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)]


def n_plus(x1, y1, x2, y2):
    return [(ACTIV, x1, y1, x2, y2)]


# LU.b
class LatchUp(Drawing):
    def test_tie_12_um_away(self):
        got = self.figures(tie(-1, -5, 0, 5) + n_plus(12, 0, 12.5, 0.5))
        self.assertAlmostEqual(got["lu_b_worst_um"], 12.5, delta=0.005)
        self.assertAlmostEqual(got["lu_b_margin_um"], 7.5, delta=0.005)

    def test_diagonal_is_euclidean(self):
        got = self.figures(tie(0, 0, 1, 1) + n_plus(9, 9, 10, 10))
        self.assertAlmostEqual(got["lu_b_worst_um"], 9 * math.sqrt(2), delta=0.01)

    def test_nearer_of_two_ties_either_order(self):
        near = tie(-5, -1, -4.5, 2)
        far = tie(15.5, -1, 16, 2)
        for ties in (near + far, far + near):
            got = self.figures(ties + n_plus(0, 0, 1, 1))
            self.assertAlmostEqual(got["lu_b_worst_um"], 5.5, delta=0.005)

    def test_worst_of_two_areas_either_order(self):
        close = tie(-1, 0, 0, 1) + n_plus(4, 0, 4.5, 1)
        distant = tie(-1, 100, 0, 101) + n_plus(12, 100, 12.5, 101)
        for boxes in (close + distant, distant + close):
            got = self.figures(boxes)
            self.assertAlmostEqual(got["lu_b_worst_um"], 12.5, delta=0.005)

    def test_nwell_is_left_out(self):
        boxes = tie(-1, 0, 0, 1) + n_plus(15, 0, 15.5, 1)
        boxes += [(NWELL, 40, -2, 90, 3)] + n_plus(80, 0, 81, 1)
        boxes += [(NWELL, 15, 2, 17, 5)] + tie(15.5, 2.5, 16.5, 4.5)
        got = self.figures(boxes)
        self.assertAlmostEqual(got["lu_b_worst_um"], 15.5, delta=0.005)

    def test_no_n_plus_is_said(self):
        got = self.figures(tie(0, 0, 1, 1))
        self.assertEqual(got["lu_b"], "none, no N+ active outside an NWell")
        self.assertNotIn("lu_b_worst_um", got)

    def test_no_tie_fails(self):
        with self.assertRaises(MarginError):
            self.figures(n_plus(0, 0, 1, 1))


# WIDE-LINE SPACING
class WideSpace(Drawing):
    def test_two_wide_lines(self):
        got = self.figures(tie(-1, -20, 0, -19) + n_plus(1, -20, 2, -19) + [
            (METAL2, 0, 0, 5, 1), (METAL2, 1, 1.5, 4, 2.5)])
        self.assertAlmostEqual(got["m2_wide_space_um"], 0.5, delta=0.001)
        self.assertAlmostEqual(got["m2_wide_space_limit_um"], 0.24, delta=0.001)
        self.assertAlmostEqual(got["m2_wide_space_margin_um"], 0.26, delta=0.001)

    def test_narrow_line_is_not_wide(self):
        # two lines of exactly 0.39 um 0.3 um apart, the nearer one 0.6 um from a wide line
        got = self.figures(tie(-1, -20, 0, -19) + n_plus(1, -20, 2, -19) + [
            (METAL2, 0, 0, 5, 1), (METAL2, 0, 1.6, 5, 1.99), (METAL2, 0, 2.29, 5, 2.68)])
        self.assertAlmostEqual(got["m2_wide_space_um"], 0.6, delta=0.001)

    def test_short_run_does_not_count(self):
        got = self.figures(tie(-1, -20, 0, -19) + n_plus(1, -20, 2, -19) + [
            (METAL2, 0, 0, 5, 1), (METAL2, 4.2, 1.3, 9, 2.3)])
        self.assertTrue(got["m2_wide_space"].startswith("none, no wide line has a run"))

    def test_very_wide_lines_take_the_larger_limit(self):
        got = self.figures(tie(-1, -20, 0, -19) + n_plus(1, -20, 2, -19) + [
            (METAL2, 0, 0, 20, 12), (METAL2, 0, 13, 20, 25)])
        self.assertAlmostEqual(got["m2_wide_space_um"], 1.0, delta=0.001)
        self.assertAlmostEqual(got["m2_wide_space_limit_um"], 0.6, delta=0.001)

    def test_no_wide_line(self):
        got = self.figures(tie(-1, -20, 0, -19) + n_plus(1, -20, 2, -19) + [
            (METAL2, 0, 0, 5, 0.3), (METAL2, 0, 0.6, 5, 0.9)])
        self.assertTrue(got["m2_wide_space"].startswith("none, no line wider"))
        self.assertNotIn("m2_wide_space_um", got)


# INPUTS
class Inputs(Drawing):
    def run_main(self, paths):
        out, err = io.StringIO(), io.StringIO()
        with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
            code = margins.main(paths)
        return code, out.getvalue(), err.getvalue()

    def test_printed_lines(self):
        path = self.write(tie(-1, -5, 0, 5) + n_plus(12, 0, 12.5, 0.5))
        code, out, err = self.run_main([path])
        self.assertEqual(code, 0)
        self.assertIn("lu_b_worst_um = 12.500\n", out)
        self.assertIn("lu_b_margin_um = 7.500\n", out)

    def test_missing_file(self):
        code, out, err = self.run_main([os.path.join(self.folder.name, "absent.gds")])
        self.assertNotEqual(code, 0)
        self.assertIn("no such file", err)
        self.assertNotIn("=", out)

    def test_garbled_file(self):
        whole = self.write(tie(-1, -5, 0, 5) + n_plus(12, 0, 12.5, 0.5))
        with open(whole, "rb") as stream:
            data = stream.read()
        cut = os.path.join(self.folder.name, "cut.gds")
        text = os.path.join(self.folder.name, "text.gds")
        with open(cut, "wb") as stream:
            stream.write(data[:len(data) // 2])
        with open(text, "w") as stream:
            stream.write("not a stream\n")
        for path in (cut, text):
            code, out, err = self.run_main([path])
            self.assertNotEqual(code, 0)
            self.assertIn("cannot read", err)
            self.assertNotIn("=", out)

    def test_no_top_cell(self):
        layout = db.Layout()
        path = os.path.join(self.folder.name, "empty.gds")
        layout.write(path)
        with self.assertRaises(MarginError):
            margins.measure(path)

    def test_no_n_plus_at_all_fails(self):
        passives = self.write(tie(0, 0, 1, 1), "passives.gds")
        code, out, err = self.run_main([passives])
        self.assertNotEqual(code, 0)
        self.assertIn("no N+", err)
        core = self.write(tie(-1, -5, 0, 5) + n_plus(12, 0, 12.5, 0.5))
        code, out, err = self.run_main([core, passives])
        self.assertEqual(code, 0)

    def test_one_bad_file_fails_the_run(self):
        good = self.write(tie(-1, -5, 0, 5) + n_plus(12, 0, 12.5, 0.5))
        code, out, err = self.run_main([good, os.path.join(self.folder.name, "absent.gds")])
        self.assertNotEqual(code, 0)
        self.assertIn("lu_b_worst_um = 12.500\n", out)


if __name__ == "__main__":
    unittest.main()
