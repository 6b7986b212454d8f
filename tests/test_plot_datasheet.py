# Datasheet plot script: readers and figures
import os
import shutil
import sys
import tempfile
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import plot_datasheet as plot  # noqa: E402

CASES = os.path.join(HERE, "cases")
LOOP = ["frequency", "gain_db", "phase_deg"]


def case(name):
    return os.path.join(CASES, name)


class WrdataTest(unittest.TestCase):
    def test_known_loop_gain(self):
        print("reading plot_gain_phase.dat and its loop figures")
        found = plot.loop_figures(plot.read_wrdata(case("plot_gain_phase.dat"), LOOP))
        self.assertAlmostEqual(found["gain_db"], 80.0)
        self.assertAlmostEqual(found["ugf_mhz"], 10.0, places=6)
        self.assertAlmostEqual(found["pm_deg"], 60.0, places=6)
        self.assertAlmostEqual(found["f180_mhz"], 10 ** 8.5 / 1e6, places=3)
        self.assertAlmostEqual(found["gm_db"], 30.0, places=6)

    def test_missing_file_fails(self):
        print("reading a wrdata file that is not there")
        with self.assertRaises(plot.DatasheetError):
            plot.read_wrdata(case("plot_not_there.dat"), LOOP)

    def test_short_line_fails(self):
        print("reading a wrdata file with a short line")
        with self.assertRaisesRegex(plot.DatasheetError, ":3: cannot read"):
            plot.read_wrdata(case("plot_gain_phase_garbled.dat"), LOOP)

    def test_nan_fails(self):
        print("reading a wrdata file with nan")
        with self.assertRaisesRegex(plot.DatasheetError, "not a finite number"):
            plot.read_wrdata(case("plot_gain_phase_nan.dat"), LOOP)

    def test_other_columns_fail(self):
        print("reading a wrdata file whose columns are not the expected ones")
        with self.assertRaisesRegex(plot.DatasheetError, "columns"):
            plot.read_wrdata(case("plot_gain_phase.dat"), ["frequency", "gain_db", "phase"])


class StepTest(unittest.TestCase):
    def test_known_settling(self):
        print("settling of plot_step.dat")
        curve = plot.read_wrdata(case("plot_step.dat"), ["time", "in_v", "out_v"])
        rise, fall = plot.settling(curve["time"], curve["in_v"], curve["out_v"])
        self.assertTrue(rise["rising"])
        self.assertFalse(fall["rising"])
        self.assertAlmostEqual(rise["band"], 0.5e-3)
        self.assertAlmostEqual(rise["settle_ns"], 524.5, places=6)
        self.assertAlmostEqual(fall["settle_ns"], 499.5, places=6)
        self.assertAlmostEqual(rise["overshoot_mv"], 10.0, places=6)
        self.assertAlmostEqual(fall["overshoot_mv"], 10.0, places=6)

    def test_unsettled_step_fails(self):
        print("settling of a step still moving at its end")
        curve = plot.read_wrdata(case("plot_step_unsettled.dat"), ["time", "in_v", "out_v"])
        with self.assertRaisesRegex(plot.DatasheetError, "does not settle"):
            plot.settling(curve["time"], curve["in_v"], curve["out_v"])


class ValuesTest(unittest.TestCase):
    def test_known_samples(self):
        print("reading the samples of plot_run/trim/values.csv")
        records = plot.read_values(case("plot_run/trim/values.csv"))
        after = plot.sample_values(records, "offset_trimmed", plot.CORNERS, 2)
        self.assertEqual(after["tt"], [0.1995131, 0.03885816])
        self.assertEqual(after["ff_hot"], [0.23, 0.05])
        spread = [record for record in records if record["statistic"] == "3sigma"]
        self.assertEqual(len(spread), 2)

    def test_signed_offsets_from_the_logs(self):
        print("reading the signed offsets of the trim logs against values.csv")
        before, after = plot.trim_offsets(case("plot_run"), 2)
        self.assertEqual(before["tt"], [-0.210973, -3.153818])
        self.assertEqual(before["ss_cold"], [1.5, -2.25])
        self.assertEqual(after["ss_cold"], [0.12, 0.14])

    def test_log_disagreeing_with_csv_fails(self):
        print("reading a trim log that disagrees with values.csv")
        with tempfile.TemporaryDirectory() as folder:
            shutil.copytree(case("plot_run/trim"), os.path.join(folder, "trim"))
            log = os.path.join(folder, "trim", "ff_hot_sample_2.log")
            with open(log) as handle:
                text = handle.read().replace("offset_before_mv = 3.5", "offset_before_mv = 3.4")
            with open(log, "w") as handle:
                handle.write(text)
            with self.assertRaisesRegex(plot.DatasheetError, "disagrees"):
                plot.trim_offsets(folder, 2)

    def test_missing_log_fails(self):
        print("reading trim logs with one missing")
        with tempfile.TemporaryDirectory() as folder:
            shutil.copytree(case("plot_run/trim"), os.path.join(folder, "trim"))
            os.remove(os.path.join(folder, "trim", "tt_sample_2.log"))
            with self.assertRaises(plot.DatasheetError):
                plot.trim_offsets(folder, 2)

    def test_garbled_where_fails(self):
        print("reading a values.csv with an unreadable place")
        with self.assertRaisesRegex(plot.DatasheetError, "cannot read where"):
            plot.read_values(case("plot_values_garbled.csv"))

    def test_missing_sample_fails(self):
        print("reading a values.csv with a sample missing")
        records = plot.read_values(case("plot_values_gap.csv"))
        with self.assertRaisesRegex(plot.DatasheetError, "expected 1 to 2"):
            plot.sample_values(records, "offset_trimmed", ["tt"], 2)

    def test_too_few_samples_fail(self):
        print("reading a values.csv with fewer samples than asked")
        records = plot.read_values(case("plot_run/trim/values.csv"))
        with self.assertRaises(plot.DatasheetError):
            plot.sample_values(records, "offset_trimmed", plot.CORNERS, 16)

    def test_missing_csv_fails(self):
        print("reading a values.csv that is not there")
        with self.assertRaises(plot.DatasheetError):
            plot.read_values(case("plot_not_there.csv"))


class LogTest(unittest.TestCase):
    def test_one_figure(self):
        print("reading one figure of a run log")
        value = plot.read_log_figure(case("plot_run/trim/tt_sample_2.log"), "offset_before_mv")
        self.assertEqual(value, -3.153818)

    def test_absent_figure_fails(self):
        print("reading a figure that a run log does not hold")
        with self.assertRaisesRegex(plot.DatasheetError, "0 lines"):
            plot.read_log_figure(case("plot_run/trim/tt_sample_2.log"), "offset_after_mv")


class CellsTest(unittest.TestCase):
    def test_extracted_and_schematic(self):
        print("reading the cell headings of a run")
        bench, extracted, schematic = plot.read_cells(case("plot_cells.txt"))
        self.assertEqual(bench, "step")
        self.assertEqual(extracted, ["input_pairs", "summing_stage"])
        self.assertEqual(schematic, ["bias", "output_stage"])
        words = plot.netlist_words([case("plot_cells.txt"), case("plot_cells.txt")])
        self.assertEqual(words, "blocks input_pairs, summing_stage extracted from their layouts, the others from their schematics")
        self.assertEqual(plot.netlist_words([case("plot_cells_schematic.txt")]), "every block from its schematic")

    def test_different_netlists_fail(self):
        print("naming runs of one plot on different netlists")
        with self.assertRaisesRegex(plot.DatasheetError, "different netlists"):
            plot.netlist_words([case("plot_cells.txt"), case("plot_cells_schematic.txt")])

    def test_garbled_headings_fail(self):
        print("reading cell headings with a netlist line among them")
        with self.assertRaisesRegex(plot.DatasheetError, ":3: cannot read"):
            plot.read_cells(case("plot_cells_garbled.txt"))


class WorstTest(unittest.TestCase):
    def test_largest_and_smallest_in_both_orders(self):
        print("picking the largest and the smallest in both orders")
        self.assertEqual(plot.worst({"tt": 1.0, "ff_hot": 2.0}, "max"), ("ff_hot", 2.0))
        self.assertEqual(plot.worst({"ff_hot": 2.0, "tt": 1.0}, "max"), ("ff_hot", 2.0))
        self.assertEqual(plot.worst({"tt": 1.0, "ff_hot": 2.0}, "min"), ("tt", 1.0))
        self.assertEqual(plot.worst({"ff_hot": 2.0, "tt": 1.0}, "min"), ("tt", 1.0))

    def test_largest_magnitude_in_both_orders(self):
        print("picking the offset farthest from zero in both orders")
        self.assertEqual(plot.largest_magnitude([-3.0, 2.0]), (1, -3.0))
        self.assertEqual(plot.largest_magnitude([2.0, -3.0]), (2, -3.0))
        self.assertEqual(plot.largest_magnitude([0.1, 0.2]), (2, 0.2))
        self.assertEqual(plot.largest_magnitude([0.2, 0.1]), (1, 0.2))

    def test_nothing_to_pick_fails(self):
        print("picking from no values")
        with self.assertRaises(plot.DatasheetError):
            plot.worst({}, "max")


class SearchTest(unittest.TestCase):
    def test_code_and_timing(self):
        print("reading the code and the search time of synthetic lines")
        time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
        vdd = np.full(5, 1.8)
        curve = {"time": time, "vdd_v": vdd,
                 "rst_n_v": np.array([0.0, 0.0, 1.8, 1.8, 1.8]),
                 "done_v": np.array([0.0, 0.0, 0.0, 0.0, 1.8])}
        bits = [1, 1, 1, 1, 1, 1, 0]
        for bit in range(plot.CODE_BITS):
            curve[f"c{bit}_v"] = np.array([0.0, 0.0, 1.8, 0.0, 1.8 * bits[bit]])
        found = plot.search_figures(curve)
        self.assertEqual(found["code"], 63)
        self.assertEqual(list(found["code_trace"]), [0, 0, 127, 0, 63])
        self.assertAlmostEqual(found["t_rst"], 1.5)
        self.assertAlmostEqual(found["t_done"], 3.5)
        self.assertAlmostEqual(found["search_us"], 2e6)

    def test_short_codes_dropped(self):
        print("dropping codes held for less than the shortest time")
        time = np.array([0.0, 1.0, 2.0, 2.001, 2.002, 2.003, 3.0, 4.0])
        code = np.array([64, 64, 64, 0, 96, 32, 32, 48])
        kept = plot.drop_glitches(time, code, 0.05)
        self.assertEqual(list(kept), [64, 64, 64, 64, 64, 32, 32, 48])

    def test_line_that_never_rises_fails(self):
        print("timing a line that never rises")
        with self.assertRaises(plot.DatasheetError):
            plot.logic_rise(np.array([0.0, 1.0]), np.array([0.0, 0.1]), np.full(2, 1.8))


class DriftTest(unittest.TestCase):
    def test_known_curve(self):
        print("reading plot_drift_sample.txt")
        cm, offset = plot.drift_curve(case("plot_drift_sample.txt"))
        self.assertEqual(list(cm), [0.15, 0.9, 1.65])
        self.assertEqual(list(offset), [0.2, 0.01, -0.3])

    def test_header_fails(self):
        print("reading a drift curve with a line of names")
        with self.assertRaisesRegex(plot.DatasheetError, ":1: not a number"):
            plot.drift_curve(case("plot_drift_header.txt"))

    def test_other_sweep_fails(self):
        print("reading a drift curve swept from 0 to 1")
        with self.assertRaisesRegex(plot.DatasheetError, "not a common-mode sweep"):
            plot.drift_curve(case("plot_drift_unit_sweep.txt"))

    def test_missing_curve_fails(self):
        print("reading a drift curve that is not there")
        with self.assertRaises(plot.DatasheetError):
            plot.drift_curve(case("plot_not_there.txt"))


def sweep_folder(folder, order=(1, 2)):
    """A data folder whose sweep/ holds the datasheet_sweep_* cases, sample K taken from case order[K - 1]."""
    os.makedirs(os.path.join(folder, "sweep"))
    for sample, source in enumerate(order, start=1):
        for suffix in ("_full.txt", "_single.txt", ".log", ".cells"):
            shutil.copy(case(f"datasheet_sweep_tt_sample_{source}{suffix}"),
                        os.path.join(folder, "sweep", f"tt_sample_{sample}{suffix}"))
    return folder


class SpreadTest(unittest.TestCase):
    def test_known_spread(self):
        print("mean and 3 sigma of the signed offsets before the search at tt")
        before, _ = plot.trim_offsets(case("plot_run"), 2)
        mean, three_sigma = plot.offset_spread(before["tt"])
        self.assertAlmostEqual(mean, -1.6823955, places=9)
        # signoff's untrimmed_spread rows of the same samples are mean - 3 sigma and mean + 3 sigma
        self.assertAlmostEqual(mean - three_sigma, -7.9251124664427754, places=9)
        self.assertAlmostEqual(mean + three_sigma, 4.560321466442775, places=9)

    def test_one_sample_fails(self):
        print("a spread of one sample")
        with self.assertRaisesRegex(plot.DatasheetError, "two or more"):
            plot.offset_spread([1.0])


class SampleFilesTest(unittest.TestCase):
    def test_complete_runs(self):
        print("checking the sample files of plot_run/trim")
        plot.check_sample_files(case("plot_run/trim"), ".log", plot.CORNERS, 2)

    def test_fewer_or_more_samples_fail(self):
        print("checking sample files against one too many and one too few")
        with self.assertRaisesRegex(plot.DatasheetError, "tt samples \\*.log 1 to 2 \\(2 files\\), expected 1 to 3"):
            plot.check_sample_files(case("plot_run/trim"), ".log", plot.CORNERS, 3)
        with self.assertRaisesRegex(plot.DatasheetError, "expected 1 to 1"):
            plot.check_sample_files(case("plot_run/trim"), ".log", plot.CORNERS, 1)

    def test_other_corner_fails(self):
        print("checking sample files with a corner that was not asked for")
        with self.assertRaisesRegex(plot.DatasheetError, "of corner ss_cold"):
            plot.check_sample_files(case("plot_run/trim"), ".log", ["tt", "ff_hot"], 2)

    def test_missing_folder_fails(self):
        print("checking the sample files of a folder that is not there")
        with self.assertRaisesRegex(plot.DatasheetError, "cannot list"):
            plot.check_sample_files(case("plot_not_there"), ".log", ["tt"], 2)


class SweepTest(unittest.TestCase):
    def test_known_curves(self):
        print("reading datasheet_sweep_tt_sample_2_full.txt and _single.txt")
        cm, error = plot.sweep_curve(case("datasheet_sweep_tt_sample_2_full.txt"), 1.8, 0.02)
        self.assertEqual(len(cm), 76)
        self.assertAlmostEqual(cm[0], 1.65)
        self.assertAlmostEqual(cm[-1], 0.15)
        self.assertAlmostEqual(error[0], 0.54)
        self.assertAlmostEqual(error[-1], 0.04)
        cm, error = plot.sweep_curve(case("datasheet_sweep_tt_sample_2_single.txt"), 1.8, 0.1)
        self.assertEqual(len(cm), 16)
        self.assertAlmostEqual(error[0], 1.4)
        self.assertAlmostEqual(error[-1], 0.2)

    def test_other_steps_fail(self):
        print("reading a 100 mV sweep as a 20 mV one, and a sweep for another supply")
        with self.assertRaisesRegex(plot.DatasheetError, "not the sweep from 1.65 V down to 0.15 V in 20 mV"):
            plot.sweep_curve(case("datasheet_sweep_tt_sample_1_single.txt"), 1.8, 0.02)
        with self.assertRaisesRegex(plot.DatasheetError, "not the sweep"):
            plot.sweep_curve(case("datasheet_sweep_tt_sample_1_single.txt"), 1.9, 0.1)

    def test_signed_error_fails(self):
        print("reading a sweep of OUT - INP with its sign")
        with self.assertRaisesRegex(plot.DatasheetError, ":9: \\|OUT - INP\\| of -0.015 mV is negative"):
            plot.sweep_curve(case("datasheet_sweep_signed.txt"), 1.8, 0.1)

    def test_garbled_curve_fails(self):
        print("reading a sweep with a short line")
        with self.assertRaisesRegex(plot.DatasheetError, ":5: cannot read"):
            plot.sweep_curve(case("datasheet_sweep_garbled.txt"), 1.8, 0.1)

    def test_missing_curve_fails(self):
        print("reading a sweep that is not there")
        with self.assertRaises(plot.DatasheetError):
            plot.sweep_curve(case("plot_not_there.txt"), 1.8, 0.1)

    def test_worst_sample_in_both_orders(self):
        print("picking the worst sweep of two samples in both orders")
        with tempfile.TemporaryDirectory() as folder:
            curves = plot.sweep_runs(sweep_folder(folder), 2)
            self.assertEqual(plot.worst_sample(curves["full"]), (2, 0.54, 1.65))
            self.assertEqual(plot.worst_sample(curves["single"]), (1, 2.1, 0.15))
        with tempfile.TemporaryDirectory() as folder:
            curves = plot.sweep_runs(sweep_folder(folder, order=(2, 1)), 2)
            self.assertEqual(plot.worst_sample(curves["full"]), (1, 0.54, 1.65))
            self.assertEqual(plot.worst_sample(curves["single"]), (2, 2.1, 0.15))

    def test_log_disagreeing_with_curve_fails(self):
        print("reading a sweep whose run log prints twice its largest error")
        with tempfile.TemporaryDirectory() as folder:
            sweep_folder(folder)
            log = os.path.join(folder, "sweep", "tt_sample_2.log")
            with open(log) as handle:
                text = handle.read().replace("sweep_error_mv = 5.4", "sweep_error_mv = 1.08")
            with open(log, "w") as handle:
                handle.write(text)
            with self.assertRaisesRegex(plot.DatasheetError, "disagrees with sweep_error_mv"):
                plot.sweep_runs(folder, 2)

    def test_missing_sample_fails(self):
        print("reading the sweeps with one sample's FULL low curve missing")
        with tempfile.TemporaryDirectory() as folder:
            sweep_folder(folder)
            os.remove(os.path.join(folder, "sweep", "tt_sample_2_single.txt"))
            with self.assertRaisesRegex(plot.DatasheetError, "_single.txt 1 to 1 \\(1 files\\), expected 1 to 2"):
                plot.sweep_runs(folder, 2)

    def test_swapped_curves_fail(self):
        print("reading the sweeps with the FULL high and FULL low curves swapped")
        with tempfile.TemporaryDirectory() as folder:
            sweep_folder(folder)
            base = os.path.join(folder, "sweep", "tt_sample_1")
            os.rename(base + "_full.txt", base + "_kept.txt")
            os.rename(base + "_single.txt", base + "_full.txt")
            os.rename(base + "_kept.txt", base + "_single.txt")
            with self.assertRaisesRegex(plot.DatasheetError, "not the sweep"):
                plot.sweep_runs(folder, 2)

    def test_plot_and_figures(self):
        print("drawing datasheet_fullrange.png from the two sample cases")
        from PIL import Image
        with tempfile.TemporaryDirectory() as folder:
            sweep_folder(folder)
            figures = []
            plot.plot_fullrange(folder, folder, plot.Stamp("DATE", "COMMIT"), figures, 2)
            with Image.open(os.path.join(folder, "datasheet_fullrange.png")) as image:
                self.assertEqual(image.size, (640, 480))
                self.assertEqual(image.text["Source"],
                                 "signoff sim signoff/kohl_rail.toml sweep --corner tt --samples 2")
        self.assertEqual([(corner, value, unit) for _, corner, value, unit in figures],
                         [("tt", 0.54, "mV"), ("tt", 2.1, "mV")])
        self.assertIn("FULL high, largest of 2 samples (sample 2, at 1.65 V)", figures[0][0])
        self.assertIn("FULL low, largest of 2 samples (sample 1, at 0.15 V)", figures[1][0])


class FootnoteTest(unittest.TestCase):
    def test_samples_named(self):
        print("naming the samples in a command and its footnote")
        command = plot.sim_command(plot.PROJECT, "trim", plot.CORNERS, 64)
        self.assertEqual(command, "signoff sim signoff/kohl_rail.toml trim --corner tt,ss_cold,ff_hot --samples 64")
        self.assertEqual(plot.sim_command(plot.PROJECT, "drift", ["tt"]),
                         "signoff sim signoff/kohl_rail.toml drift --corner tt")
        footnote = plot.Stamp("DATE", "COMMIT").footnote(command, [case("plot_cells_schematic.txt")],
                                                        "64 mismatch samples a corner")
        self.assertEqual(footnote.splitlines()[0], f"run: {command} (64 mismatch samples a corner)")
        self.assertEqual(footnote.splitlines()[1], "every block from its schematic")


class PngTest(unittest.TestCase):
    def test_generated_mark(self):
        print("writing a PNG and reading its text")
        from PIL import Image
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "mark.png")
            figure, axes = plot.plt.subplots(figsize=plot.ONE_PANEL)
            axes.plot([0, 1], [0, 1])
            plot.save(figure, path, "signoff sim CONFIG BENCH --corner tt", "footnote")
            with Image.open(path) as image:
                self.assertEqual(image.size, (640, 400))
                self.assertEqual(image.text["Comment"], "generated by scripts/plot_datasheet.py")
                self.assertEqual(image.text["Source"], "signoff sim CONFIG BENCH --corner tt")


if __name__ == "__main__":
    unittest.main()
