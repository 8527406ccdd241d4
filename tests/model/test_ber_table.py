"""Tests of the bit error rate table."""

import pathlib
import sys
import unittest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2] / "scripts"))
import ber_table  # noqa: E402

LOG = """model: bit error rate against Eb/N0
sweep: ebn0_db 16 bits 100000 errors 49821 lock_symbols 21.965
sweep: ebn0_db 24 bits 100000 errors 50 lock_symbols 9.964
sweep: ebn0_db 28 bits 100000 errors 0 lock_symbols 9.964
sweep: ebn0_db 30 bits 100000 errors 0 lock_symbols 8.964
"""


class Sweep(unittest.TestCase):

    def test_reads_points(self):
        print("ber table: known sweep lines")
        points = ber_table.read_sweep(LOG)
        self.assertEqual(points[1], (24.0, 100000, 50, 9.964))
        self.assertEqual(len(points), 4)

    def test_rate_in_the_table(self):
        text = ber_table.table(ber_table.read_sweep(LOG), "a test log")
        self.assertIn("  0.0005  ", text)
        self.assertIn("  0.498  ", text)
        self.assertIn("No error from Eb/N0 = 28 dB up", text)

    def test_error_free_in_both_orders(self):
        points = ber_table.read_sweep(LOG)
        self.assertEqual(ber_table.error_free_from(points), 28.0)
        self.assertEqual(ber_table.error_free_from(points[::-1]), 28.0)

    def test_error_at_the_top_means_nowhere(self):
        points = [(16.0, 1000, 3, 10.0), (30.0, 1000, 1, 9.0), (20.0, 1000, 0, 9.0)]
        self.assertIsNone(ber_table.error_free_from(points))

    def test_missing_sweep_fails(self):
        with self.assertRaises(ber_table.TableError):
            ber_table.read_sweep("model: nothing ran\n")

    def test_garbled_line_fails(self):
        with self.assertRaises(ber_table.TableError):
            ber_table.read_sweep("sweep: ebn0_db 16 bits many errors 3 lock_symbols 9\n")

    def test_more_errors_than_bits_fail(self):
        with self.assertRaises(ber_table.TableError):
            ber_table.read_sweep("sweep: ebn0_db 16 bits 10 errors 30 lock_symbols 9\n")


if __name__ == "__main__":
    unittest.main()
