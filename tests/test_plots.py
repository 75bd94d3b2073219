"""The datasheet plots' readers: the median draw, a bench figure, a model table."""

import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import plots  # noqa: E402


def draw_folder(root, name, log):
    folder = os.path.join(root, name)
    os.makedirs(folder)
    if log is not None:
        with open(os.path.join(folder, "command.log"), "w") as handle:
            handle.write(log)
    return folder


class MedianDrawTest(unittest.TestCase):
    def setUp(self):
        self.root = tempfile.mkdtemp()

    def folders(self, values):
        return [draw_folder(self.root, f"ss_hot_sample_{index}",
                            f"block run hold_cap: 1.0 s\nsndr_db = {value}\nmodel_wall_s = 20\n")
                for index, value in enumerate(values)]

    def test_median_of_unequal_draws_in_both_orders(self):
        low, middle, high = self.folders([59.9, 60.1, 60.5])
        self.assertEqual(plots.median_draw([low, middle, high]), middle)
        self.assertEqual(plots.median_draw([high, middle, low]), middle)
        self.assertEqual(plots.median_draw([middle, high, low]), middle)

    def test_even_count_takes_the_lower_middle(self):
        folders = self.folders([61.0, 58.0, 60.0, 59.0])
        self.assertEqual(plots.median_draw(folders), folders[3])
        self.assertEqual(plots.median_draw(folders[::-1]), folders[3])

    def test_missing_or_garbled_figure_fails(self):
        missing = draw_folder(self.root, "no_log", None)
        garbled = draw_folder(self.root, "garbled", "sndr_db = sixty\n")
        absent = draw_folder(self.root, "absent", "dnl_max_lsb = 0.1\n")
        for folder in (missing, garbled, absent):
            with self.assertRaises(plots.PlotError, msg=folder):
                plots.figure_of(folder, "sndr_db")
        good = self.folders([60.0])
        with self.assertRaises(plots.PlotError):
            plots.median_draw(good + [garbled])

    def test_figure_read_by_name(self):
        folder = draw_folder(self.root, "named",
                             "sndr_draw_terms_db = 61.2\nsndr_db = 60.45\n")
        self.assertEqual(plots.figure_of(folder, "sndr_db"), 60.45)


class ReadColumnsTest(unittest.TestCase):
    def write(self, text):
        path = os.path.join(tempfile.mkdtemp(), "linearity.csv")
        with open(path, "w") as handle:
            handle.write(text)
        return path

    def test_known_columns(self):
        path = self.write("code,dnl_lsb,inl_lsb\n1,0.25,-0.5\n2,-0.125,0.75\n")
        code, inl = plots.read_columns(path, ("code", "inl_lsb"))
        self.assertEqual(list(code), [1.0, 2.0])
        self.assertEqual(list(inl), [-0.5, 0.75])

    def test_missing_empty_or_garbled_table_fails(self):
        cases = [os.path.join(tempfile.mkdtemp(), "none.csv"),
                 self.write(""),
                 self.write("code,dnl_lsb\n1,0.1\n"),
                 self.write("code,dnl_lsb,inl_lsb\n1,x,0.2\n")]
        for path in cases:
            with self.assertRaises(plots.PlotError, msg=path):
                plots.read_columns(path, ("code", "dnl_lsb", "inl_lsb"))


if __name__ == "__main__":
    unittest.main()
