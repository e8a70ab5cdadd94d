import os
import sys
import tempfile
import threading
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import slots  # noqa: E402
from measure import MeasureError  # noqa: E402


class Slots(unittest.TestCase):
    def setUp(self):
        self.tmp = tempfile.TemporaryDirectory()
        self.folder = self.tmp.name

    def tearDown(self):
        self.tmp.cleanup()

    def test_holders_get_different_slots(self):
        with slots.slot(3, self.folder) as a, slots.slot(3, self.folder) as b, \
                slots.slot(3, self.folder) as c:
            self.assertEqual(sorted([a, b, c]), [0, 1, 2])

    def test_a_freed_slot_is_taken_again(self):
        with slots.slot(2, self.folder) as a:
            with slots.slot(2, self.folder) as b:
                self.assertNotEqual(a, b)
            with slots.slot(2, self.folder) as c:
                self.assertEqual(c, b)

    def test_waits_while_all_are_taken(self):
        got = threading.Event()
        holder = slots.slot(1, self.folder)
        holder.__enter__()

        def waiter():
            with slots.slot(1, self.folder):
                got.set()

        t = threading.Thread(target=waiter)
        t.start()
        # the only slot is held: the waiter must not get it
        self.assertFalse(got.wait(3 * slots.POLL_S))
        holder.__exit__(None, None, None)
        t.join(30)
        self.assertTrue(got.is_set())

    def test_released_when_the_block_raises(self):
        with self.assertRaises(KeyError):
            with slots.slot(1, self.folder):
                raise KeyError("run failed")
        with slots.slot(1, self.folder) as a:
            self.assertEqual(a, 0)

    def test_bad_count_fails(self):
        for n in (0, -1, 1.5, "2"):
            with self.assertRaises(MeasureError):
                with slots.slot(n, self.folder):
                    pass

    def test_default_is_the_cores(self):
        self.assertEqual(slots.cores(), len(os.sched_getaffinity(0)))
        self.assertGreaterEqual(slots.cores(), 1)


if __name__ == "__main__":
    unittest.main()
