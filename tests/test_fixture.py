import math
import os
import re
import unittest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
FIXTURE = os.path.join(ROOT, "benches", "fixture.spice")


def subckts(text):
    """Each subcircuit's element lines, by name; an unterminated or unopened one fails."""
    out, name = {}, None
    for line in text.splitlines():
        t = line.split()
        if not t or t[0].startswith("*"):
            continue
        if t[0].lower() == ".subckt":
            if name is not None:
                raise ValueError(f"{t[1]} opens inside {name}")
            name = t[1]
            out[name] = []
        elif t[0].lower() == ".ends":
            if name is None or (len(t) > 1 and t[1] != name):
                raise ValueError(f"stray .ends {' '.join(t[1:])}")
            name = None
        elif name is not None:
            out[name].append(line)
    if name is not None:
        raise ValueError(f"{name} is never closed")
    return out


def devices(lines):
    """The element sequence: the kind letter and, for an instance, its cell."""
    seq = []
    for line in lines:
        t = line.split()
        cell = [w for w in t[1:] if "=" not in w][-1] if t[0][0] in "xX" else ""
        seq.append((t[0][0].upper(), cell))
    return seq


def level(expr, code, vdd=1.2):
    """A source's level in {...}, evaluated at code."""
    m = re.fullmatch(r"\{(.*)\}", expr)
    if not m:
        raise ValueError(f"not a braced expression: {expr!r}")
    py = m.group(1).replace("floor", "math.floor")
    if not re.fullmatch(r"[\w\s.*+\-/()]*", py):
        raise ValueError(f"unexpected text in {expr!r}")
    return eval(py, {"math": math, "vdd": vdd, "code": code})


class FixtureOrder(unittest.TestCase):
    """A mismatch sample draws its numbers in the netlist's device order, so the held and
    the stepped code must hold the same devices in the same order, or the IP gets other
    draws in calib's stepped run than in its held runs."""

    def setUp(self):
        with open(FIXTURE) as f:
            self.cells = subckts(f.read())

    def test_codes_hold_the_same_devices(self):
        self.assertEqual(devices(self.cells["wien_code"]),
                         devices(self.cells["wien_code_step"]))
        self.assertEqual(len([d for d in devices(self.cells["wien_code"]) if d[0] == "X"]), 8)

    def test_benches_hold_the_same_devices(self):
        held = devices(self.cells["wien_bench"])
        step = [(k, "wien_code" if c == "wien_code_step" else c)
                for k, c in devices(self.cells["wien_bench_step"])]
        self.assertEqual(held, step)

    def test_order_is_compared(self):
        a = devices(["X1 a b c sg13g2_inv_1", "V1 s 0 1"])
        b = devices(["V1 s 0 1", "X1 a b c sg13g2_inv_1"])
        self.assertNotEqual(a, b)

    def test_unclosed_fails(self):
        with self.assertRaises(ValueError):
            subckts(".subckt a x\nR1 x 0 1\n")
        with self.assertRaises(ValueError):
            subckts(".subckt a x\n.subckt b y\n.ends b\n.ends a\n")
        with self.assertRaises(ValueError):
            subckts(".ends a\n")


class CodeLevels(unittest.TestCase):
    """Each bit's source feeds one inverter, so it must sit at the bit's complement."""

    def setUp(self):
        with open(FIXTURE) as f:
            self.cells = subckts(f.read())

    def sources(self, cell):
        return {t[1]: t[3:] for t in (l.split(None, 3) for l in self.cells[cell])
                if t[0][0] in "vV"}

    def test_held_code(self):
        src = self.sources("wien_code")
        for code in (0, 1, 93, 128, 170, 255):
            for i in range(8):
                bit = code >> i & 1
                self.assertAlmostEqual(level(src[f"s{i}"][0], code), 1.2 * (1 - bit),
                                       msg=f"code {code} bit {i}")

    def test_stepped_code(self):
        src = self.sources("wien_code_step")
        for a, b in ((0, 128), (127, 128), (128, 64)):
            for i in range(8):
                pwl = re.match(r"pwl\((.*)\)$", src[f"s{i}"][0])
                self.assertIsNotNone(pwl, f"s{i}")
                vals = pwl.group(1).split()
                before, after = vals[1], vals[5]
                self.assertAlmostEqual(level(before, a), 1.2 * (1 - (a >> i & 1)))
                after_expr = after.replace("code_to", "code")
                self.assertAlmostEqual(level(after_expr, b), 1.2 * (1 - (b >> i & 1)))

    def test_garbled_level_fails(self):
        with self.assertRaises(ValueError):
            level("vdd*(1-floor(code/2))", 3)
        with self.assertRaises(ValueError):
            level("{vdd*__import__('os')}", 3)


if __name__ == "__main__":
    unittest.main()
