"""kohl_rail model fit tests"""
import cmath
import math
import re
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import kohl_rail_fit as fit  # noqa: E402
import numpy as np  # noqa: E402
import step_response  # noqa: E402

CASES = ROOT / "tests/cases"


def miller_admittance(cc, rz, cf, frequency):
    s = 2j * math.pi * frequency
    return s * cc / (1 + s * rz * cc) + s * cf


class ReadFigures(unittest.TestCase):
    def test_reads_ngspice_print(self):
        text = (CASES / "model_output_stage.log").read_text()
        found = fit.read_figures(text, ["out_voh", "out_isink"])
        self.assertAlmostEqual(found["out_voh"], 1.779404)
        self.assertAlmostEqual(found["out_isink"], 3.591967e-3)

    def test_missing_figure_fails(self):
        with self.assertRaises(fit.FitError):
            fit.read_figures("a = 1\n", ["a", "b"])

    def test_garbled_value_fails(self):
        with self.assertRaises(fit.FitError):
            fit.read_figures("a = 1.2.3\n", ["a"])
        with self.assertRaises(fit.FitError):
            fit.read_figures("a = nan\n", ["a"])

    def test_simulation_error_fails(self):
        text = "Error: Can't evaluate \"imag(y[0])\"\na = 1\n"
        with self.assertRaises(fit.FitError):
            fit.read_figures(text, ["a"])

    def test_transient_operating_point_fails(self):
        text = "Note: Transient op started\nNote: Transient op finished successfully\na = 1\n"
        with self.assertRaises(fit.FitError):
            fit.read_figures(text, ["a"])

    def test_figure_printed_twice_fails(self):
        with self.assertRaises(fit.FitError):
            fit.read_figures("a = 1\na = 2\n", ["a"])


class Miller(unittest.TestCase):
    def test_known_branch(self):
        cc, rz, cf = 2.6e-12, 4.1e3, 0.02e-12
        low = miller_admittance(cc, rz, cf, fit.F_LOW)
        high = miller_admittance(cc, rz, cf, fit.F_HIGH)
        got = fit.fit_miller(low.imag, high.real, high.imag)
        self.assertAlmostEqual(got[0] / cc, 1, delta=2e-3)
        self.assertAlmostEqual(got[1] / rz, 1, delta=2e-3)
        self.assertAlmostEqual(got[2] / cf, 1, delta=0.1)

    def test_unequal_branches_are_told_apart(self):
        a = fit.fit_miller(*self._parts(2e-12, 8e3))
        b = fit.fit_miller(*self._parts(4e-12, 4e3))
        self.assertAlmostEqual(a[0] / 2e-12, 1, delta=2e-3)
        self.assertAlmostEqual(b[0] / 4e-12, 1, delta=2e-3)
        self.assertAlmostEqual(a[1] / 8e3, 1, delta=2e-3)
        self.assertAlmostEqual(b[1] / 4e3, 1, delta=2e-3)

    def test_no_series_resistance_fails(self):
        with self.assertRaises(fit.FitError):
            fit.fit_miller(*self._parts(2e-12, 0.0))

    def test_wrong_sign_fails(self):
        low, high_re, high_im = self._parts(2e-12, 4e3)
        with self.assertRaises(fit.FitError):
            fit.fit_miller(-low, -high_re, -high_im)

    @staticmethod
    def _parts(cc, rz):
        low = miller_admittance(cc, rz, 0.0, fit.F_LOW)
        high = miller_admittance(cc, rz, 0.0, fit.F_HIGH)
        return low.imag, high.real, high.imag


class Pole(unittest.TestCase):
    def test_known_pole(self):
        value = 225e-6 / (1 + 1j * fit.F_HIGH / 50e6)
        g0, fp = fit.fit_pole(225e-6, value.real, value.imag)
        self.assertAlmostEqual(g0, 225e-6)
        self.assertAlmostEqual(fp / 50e6, 1, delta=1e-9)

    def test_leading_phase_fails(self):
        value = 225e-6 * (1 + 1j * fit.F_HIGH / 50e6)
        with self.assertRaises(fit.FitError):
            fit.fit_pole(225e-6, value.real, value.imag)


class TrimUnits(unittest.TestCase):
    def test_reads_unit_deck(self):
        units = fit.read_figures((CASES / "model_dac_units.log").read_text(), ["units_iun", "units_iup", "units_iuu"])
        p = fit.trim_units(units)
        self.assertEqual(set(p), {"IUN", "IUP", "IUU"})
        self.assertAlmostEqual(p["IUN"] / 2.113852e-08, 1, delta=1e-9)
        self.assertAlmostEqual(p["IUP"] / 2.071406e-08, 1, delta=1e-9)
        self.assertAlmostEqual(p["IUU"] / 2.096215e-08, 1, delta=1e-9)

    def test_unequal_units_either_order(self):
        a = fit.trim_units({"units_iun": 21e-9, "units_iup": 42e-9, "units_iuu": 10.5e-9})
        b = fit.trim_units({"units_iun": 42e-9, "units_iup": 10.5e-9, "units_iuu": 21e-9})
        self.assertEqual((a["IUN"], a["IUP"], a["IUU"]), (21e-9, 42e-9, 10.5e-9))
        self.assertEqual((b["IUN"], b["IUP"], b["IUU"]), (42e-9, 10.5e-9, 21e-9))

    def test_missing_unit_fails(self):
        with self.assertRaises(fit.FitError):
            fit.trim_units({"units_iun": 21e-9, "units_iup": 21e-9})
        with self.assertRaises(fit.FitError):
            fit.read_figures("units_iun = 2.1e-08\nunits_iup = 2.1e-08\n", ["units_iun", "units_iup", "units_iuu"])

    def test_reversed_or_dead_unit_fails(self):
        for value in (-21e-9, 0.0, math.nan, math.inf):
            with self.assertRaises(fit.FitError, msg=repr(value)):
                fit.trim_units({"units_iun": 21e-9, "units_iup": value, "units_iuu": 21e-9})

    def test_garbled_unit_fails(self):
        with self.assertRaises(fit.FitError):
            fit.read_figures("units_iun = 2.1e-08A\n", ["units_iun"])
        with self.assertRaises(fit.FitError):
            fit.read_figures("units_iun = 2.1e-08\nunits_iun = 2.2e-08\n", ["units_iun"])


class Sweep(unittest.TestCase):
    def test_reads_ngspice_wrdata(self):
        sweep = fit.read_sweep((CASES / "model_pairs_sweep.dat").read_text(), ["pairs_in", "pairs_ip"])
        self.assertEqual(len(sweep["level"]), 121)
        self.assertAlmostEqual(sweep["level"][-1], 1.8)
        self.assertAlmostEqual(sweep["pairs_in"][60], 1.3159318462e-05)
        self.assertAlmostEqual(sweep["pairs_ip"][0], 1.1438040378e-05)

    def test_missing_column_fails(self):
        with self.assertRaises(fit.FitError):
            fit.read_sweep(" v-sweep a\n 0 1\n 1 2\n", ["a", "b"])

    def test_garbled_sweep_fails(self):
        for text in ("", " v-sweep a\n", " v-sweep a\n 0 1\n 1\n", " v-sweep a\n 0 1\n 1 x\n",
                     " v-sweep a\n 0 1\n 1 nan\n", " v-sweep a\n 0 1\n 0 2\n"):
            with self.assertRaises(fit.FitError, msg=repr(text)):
                fit.read_sweep(text, ["a"])


class TurnOn(unittest.TestCase):
    levels = np.linspace(0, 1.8, 121)

    def test_logistic(self):
        self.assertAlmostEqual(fit.logistic(0.53, 0.53, 0.045), 0.5)
        self.assertAlmostEqual(fit.logistic(0.575, 0.53, 0.045), 1 / (1 + math.exp(-1)))
        self.assertAlmostEqual(fit.logistic(0.575, 0.53, 0.045, rising=False), 1 / (1 + math.exp(1)))

    def test_known_rising(self):
        currents = 13e-6 * fit.logistic(self.levels, 0.53, 0.045)
        centre, width, miss = fit.fit_turn_on(self.levels, currents, 0.9)
        self.assertAlmostEqual(centre, 0.53, delta=1e-3)
        self.assertAlmostEqual(width / 0.045, 1, delta=1e-2)
        self.assertLess(miss, 1e-3)

    def test_known_falling(self):
        currents = 11e-6 * fit.logistic(self.levels, 1.22, 0.05, rising=False)
        centre, width, _ = fit.fit_turn_on(self.levels, currents, 0.9, rising=False)
        self.assertAlmostEqual(centre, 1.22, delta=1e-3)
        self.assertAlmostEqual(width / 0.05, 1, delta=1e-2)

    def test_real_pair(self):
        sweep = fit.read_sweep((CASES / "model_pairs_sweep.dat").read_text(), ["pairs_in", "pairs_ip"])
        centre, width, miss = fit.fit_turn_on(sweep["level"], sweep["pairs_in"], 0.9)
        self.assertAlmostEqual(centre, 0.529, delta=0.005)
        self.assertAlmostEqual(width, 0.054, delta=0.005)
        self.assertLess(miss, 0.1)

    def test_wrong_sense_fails(self):
        currents = fit.logistic(self.levels, 0.53, 0.045)
        with self.assertRaises(fit.FitError):
            fit.fit_turn_on(self.levels, currents, 0.9, rising=False)

    def test_no_turn_on_fails(self):
        with self.assertRaises(fit.FitError):
            fit.fit_turn_on(self.levels, np.full(121, 13e-6), 0.9)

    def test_on_and_off_fails(self):
        currents = fit.logistic(self.levels, 0.3, 0.045) * fit.logistic(self.levels, 1.5, 0.045, rising=False)
        with self.assertRaises(fit.FitError):
            fit.fit_turn_on(self.levels, currents, 0.9)

    def test_garbled_input_fails(self):
        currents = fit.logistic(self.levels, 0.53, 0.045)
        with self.assertRaises(fit.FitError):
            fit.fit_turn_on(self.levels[:-1], currents, 0.9)
        with self.assertRaises(fit.FitError):
            fit.fit_turn_on(self.levels[::-1], currents, 0.9)
        with self.assertRaises(fit.FitError):
            fit.fit_turn_on(self.levels, currents, 2.0)
        with self.assertRaises(fit.FitError):
            fit.fit_turn_on(self.levels, -currents, 0.9)


class SplitGm(unittest.TestCase):
    def test_known_split_either_order(self):
        gn, gp = fit.split_gm(225e-6, 140e-6, 95e-6)
        self.assertAlmostEqual(gn / (225e-6 * 140 / 235), 1, delta=1e-12)
        self.assertAlmostEqual(gp / (225e-6 * 95 / 235), 1, delta=1e-12)
        self.assertEqual(fit.split_gm(225e-6, 95e-6, 140e-6), (gp, gn))

    def test_non_positive_fails(self):
        with self.assertRaises(fit.FitError):
            fit.split_gm(225e-6, 140e-6, -95e-6)
        with self.assertRaises(fit.FitError):
            fit.split_gm(0.0, 140e-6, 95e-6)


class FullRange(unittest.TestCase):
    def figures(self):
        levels = np.linspace(0, 1.8, 121)
        pairs = {"pairs_gmn": 140e-6, "pairs_gmp": 95e-6}
        pair_sweep = {"level": levels, "pairs_in": 13e-6 * fit.logistic(levels, 0.53, 0.045),
                      "pairs_ip": 11e-6 * fit.logistic(levels, 1.22, 0.05, rising=False)}
        units = {"units_iun": 22e-9, "units_iup": 19e-9, "units_iuu": 21e-9}
        return pairs, pair_sweep, units

    def test_known_parameters(self):
        p, misses = fit.fit_full_range(*self.figures(), 225e-6, 1.8)
        expected = {"XN": 0.53, "WN": 0.045, "XP": 1.22, "WP": 0.05, "GN": 225e-6 * 140 / 235,
                    "GP": 225e-6 * 95 / 235, "IUN": 22e-9, "IUP": 19e-9, "IUU": 21e-9}
        self.assertEqual(set(p), set(expected))
        for name, value in expected.items():
            self.assertAlmostEqual(p[name] / value, 1, delta=1e-2, msg=name)
        self.assertEqual(set(misses), {"N", "P"})

    def test_missing_figure_fails(self):
        figures = self.figures()
        del figures[0]["pairs_gmp"]
        with self.assertRaises(fit.FitError):
            fit.fit_full_range(*figures, 225e-6, 1.8)
        figures = self.figures()
        del figures[1]["pairs_ip"]
        with self.assertRaises(fit.FitError):
            fit.fit_full_range(*figures, 225e-6, 1.8)
        figures = self.figures()
        del figures[2]["units_iuu"]
        with self.assertRaises(fit.FitError):
            fit.fit_full_range(*figures, 225e-6, 1.8)

    def test_short_sweep_fails(self):
        figures = self.figures()
        for name in ("level", "pairs_in", "pairs_ip"):
            figures[1][name] = figures[1][name][:100]
        with self.assertRaises(fit.FitError):
            fit.fit_full_range(*figures, 225e-6, 1.8)

    def test_swapped_pairs_fail(self):
        pairs, pair_sweep, units = self.figures()
        pair_sweep["pairs_in"], pair_sweep["pairs_ip"] = pair_sweep["pairs_ip"], pair_sweep["pairs_in"]
        with self.assertRaises(fit.FitError):
            fit.fit_full_range(pairs, pair_sweep, units, 225e-6, 1.8)


class Worst(unittest.TestCase):
    def test_weaker_either_order(self):
        self.assertEqual(fit.weaker(3e-6, -2e-6), 2e-6)
        self.assertEqual(fit.weaker(-2e-6, 3e-6), 2e-6)


class Settle(unittest.TestCase):
    @staticmethod
    def trace(tau_up, tau_down):
        """The model bench's trace: up at 5 us and down at 10 us, in ns and volts."""
        times, inputs, outputs = [], [], []
        for i in range(15000):
            t = float(i)
            if t < 5000:
                vin, vout = 0.65, 0.65
            elif t < 10000:
                vin, vout = 1.15, 1.15 - 0.5 * math.exp(-(t - 5000) / tau_up)
            else:
                vin, vout = 0.65, 0.65 + 0.5 * math.exp(-(t - 10000) / tau_down)
            times.append(t)
            inputs.append(vin)
            outputs.append(vout)
        return np.array(times) * 1e-9, np.array(inputs), np.array(outputs)

    def test_known_settling(self):
        edges = step_response.settling(*self.trace(50.0, 50.0))
        expected = 50.0 * math.log(0.5 / 0.5e-3)
        self.assertAlmostEqual(fit.slowest_settle_ns(edges, 2), expected, delta=1.0)

    def test_slowest_of_two_steps_either_order(self):
        slow = 60.0 * math.log(1000)
        self.assertAlmostEqual(fit.slowest_settle_ns(step_response.settling(*self.trace(20.0, 60.0)), 2),
                               slow, delta=1.0)
        self.assertAlmostEqual(fit.slowest_settle_ns(step_response.settling(*self.trace(60.0, 20.0)), 2),
                               slow, delta=1.0)

    def test_wrong_number_of_steps_fails(self):
        edges = step_response.settling(*self.trace(50.0, 50.0))
        with self.assertRaises(fit.FitError):
            fit.slowest_settle_ns(edges[:1], 2)

    def test_never_settles_fails(self):
        times, inputs, outputs = self.trace(2000.0, 50.0)
        with self.assertRaises(step_response.StepError):
            step_response.settling(times, inputs, outputs)

    def test_garbled_trace_fails(self):
        with self.assertRaises(fit.FitError):
            fit.read_trace("0.000 0.65 0.65\n1.000 0.65\n")
        with self.assertRaises(fit.FitError):
            fit.read_trace("0.000 0.65 x\n1.000 0.65 0.65\n")
        with self.assertRaises(fit.FitError):
            fit.read_trace("")


class Crossing(unittest.TestCase):
    def test_known_crossing(self):
        ugf = fit.unity_crossing(lambda f: 13e6 / f, 1e6, 100e6)
        self.assertAlmostEqual(ugf / 13e6, 1, delta=1e-3)

    def test_two_poles(self):
        # 80 dB, poles at 1 kHz and 20 MHz: (1 + u/a)(1 + u/b) = A^2 with u = f^2 gives the crossing
        a, b, gain = 1e3 ** 2, 20e6 ** 2, 1e4
        qa, qb, qc = 1 / (a * b), 1 / a + 1 / b, 1 - gain ** 2
        exact = math.sqrt((-qb + math.sqrt(qb * qb - 4 * qa * qc)) / (2 * qa))
        calls = []

        def gain_at(f):
            calls.append(f)
            return gain / math.sqrt((1 + f * f / a) * (1 + f * f / b))

        ugf = fit.unity_crossing(gain_at, 1e6, 100e6)
        self.assertAlmostEqual(ugf / exact, 1, delta=5e-4)
        self.assertLess(len(calls), 10)

    def test_no_crossing_within_the_runs_fails(self):
        # a jump through 1 is bracketed but never within the tolerance
        with self.assertRaises(fit.FitError):
            fit.unity_crossing(lambda f: 2.0 if f < 13e6 else 0.5, 1e6, 100e6)

    def test_zero_gain_fails(self):
        with self.assertRaises(fit.FitError):
            fit.unity_crossing(lambda f: 2.0 if f < 1.5e6 else (0.5 if f > 50e6 else 0.0), 1e6, 100e6)

    def test_unbracketed_fails(self):
        with self.assertRaises(fit.FitError):
            fit.unity_crossing(lambda f: 200e6 / f, 1e6, 100e6)
        with self.assertRaises(fit.FitError):
            fit.unity_crossing(lambda f: f / 13e6, 1e6, 100e6)


class Model(unittest.TestCase):
    def params(self):
        return {"GM1": 225e-6, "FP1": 50e6, "R1": 5e6, "C1": 1.2e-12, "CC": 2.6e-12, "RZ": 4.1e3, "CF": 0.02e-12,
                "GM2": 1.9e-3, "GO2": 20e-6, "C2": 0.08e-12}

    def test_input_pole_is_a_pole(self):
        poles = fit.poles(self.params())
        self.assertTrue(any(abs(p + 2 * math.pi * 50e6) < 1 for p in poles))
        self.assertTrue(all(p.real < 0 for p in poles))

    def test_dominant_pole(self):
        p = self.params()
        slowest = min(abs(pole) for pole in fit.poles(p))
        gain2 = p["GM2"] / (p["GO2"] + 1e-4)
        expected = 1 / (p["R1"] * p["CC"] * gain2)
        self.assertAlmostEqual(slowest / expected, 1, delta=0.1)

    def test_fastest_time_constant(self):
        p = self.params()
        self.assertLessEqual(fit.fastest_time_constant(p), 1 / (2 * math.pi * 50e6) * 1.0001)

    def test_follower_closes_on_the_unity_gain_frequency(self):
        p = self.params()
        open_loop = min(abs(pole) for pole in fit.poles(p))
        follower = min(abs(pole) for pole in fit.poles(p, follower=True))
        self.assertLess(open_loop, 2 * math.pi * 10e3)
        self.assertGreater(follower, 2 * math.pi * 3e6)
        self.assertLess(follower, 2 * math.pi * 30e6)
        self.assertLessEqual(fit.fastest_time_constant(p), 1 / max(abs(q) for q in fit.poles(p)))


class WholeFit(unittest.TestCase):
    def figures(self):
        w_low = 2 * math.pi * fit.F_LOW
        low = miller_admittance(2.6e-12, 4.1e3, 0.02e-12, fit.F_LOW)
        high = miller_admittance(2.6e-12, 4.1e3, 0.02e-12, fit.F_HIGH)
        gm_high = 225e-6 / (1 + 1j * fit.F_HIGH / 50e6)
        op = {"op_nc": 1.17, "op_nd": 0.54}
        pairs = {"pairs_gmn": 140e-6, "pairs_gmp": 95e-6, "pairs_isteer_pos": 25e-6,
                 "pairs_isteer_neg": -24e-6}
        summing = {"sum_gm_lo_re": 225e-6, "sum_gm_hi_re": gm_high.real, "sum_gm_hi_im": gm_high.imag,
                   "sum_g1": 2e-7, "sum_c1": 0.18e-12}
        output = {"out_y12_lo_im": low.imag, "out_y12_hi_re": high.real, "out_y12_hi_im": high.imag,
                  "out_y11_lo_im": low.imag + w_low * 1.0e-12, "out_y21_lo_re": -1.9e-3,
                  "out_y22_lo_re": 20e-6, "out_y22_lo_im": low.imag + w_low * 0.08e-12,
                  "out_isource": 1.4e-3, "out_isink": 3.5e-3, "out_voh": 1.78, "out_vol": 0.008}
        return op, pairs, summing, output

    def test_known_parameters(self):
        p = fit.fit(*self.figures(), 1.8)
        self.assertAlmostEqual(p["GM1"], 225e-6)
        self.assertAlmostEqual(p["FP1"] / 50e6, 1, delta=1e-6)
        self.assertAlmostEqual(p["R1"], 5e6)
        self.assertAlmostEqual(p["C1"] / 1.18e-12, 1, delta=1e-2)
        self.assertAlmostEqual(p["CC"] / 2.6e-12, 1, delta=2e-3)
        self.assertAlmostEqual(p["GM2"], 1.9e-3)
        self.assertAlmostEqual(p["ISLEW"] / (24e-6 * 225 / 235), 1, delta=1e-9)
        self.assertAlmostEqual(p["V1_LOW"], -0.54)
        self.assertAlmostEqual(p["V1_HIGH"], 1.8 - 1.17)

    def test_every_parameter_is_the_model_s(self):
        declared = set(re.findall(r"^\s*parameter real (\w+)\s*=", (ROOT / "model/kohl_rail_model.sv").read_text(), re.M))
        p = fit.fit(*self.figures(), 1.8)
        p.update(fit.fit_full_range(*FullRange().figures(), p["GM1"], 1.8)[0])
        self.assertEqual(set(p) - declared, set())
        self.assertTrue({"IUN", "IUP", "IUU"} <= set(p))

    def test_negative_resistance_fails(self):
        op, pairs, summing, output = self.figures()
        summing["sum_g1"] = -2e-7
        with self.assertRaises(fit.FitError):
            fit.fit(op, pairs, summing, output, 1.8)

    def test_swing_missing_mid_supply_fails(self):
        op, pairs, summing, output = self.figures()
        output["out_voh"] = 0.8
        with self.assertRaises(fit.FitError):
            fit.fit(op, pairs, summing, output, 1.8)


if __name__ == "__main__":
    unittest.main()
