import math
import os
import shutil
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "sizing"))
import sweep  # noqa: E402

THERMAL_VOLTAGE = 0.025852


def grid(start, stop, step):
    count = round((stop - start) / step)
    return [start + k * step for k in range(count + 1)]


def exponential(gate, threshold, slope_factor):
    return [1e-7 * math.exp((value - threshold) / (slope_factor * THERMAL_VOLTAGE)) for value in gate]


class CurveTest(unittest.TestCase):
    def test_threshold_of_exponential(self):
        gate = grid(0.0, 1.0, 0.001)
        current = exponential(gate, 0.4213, 1.4)
        self.assertAlmostEqual(sweep.threshold(gate, current, 1e-7), 0.4213, delta=1e-4)

    def test_threshold_scales_with_target(self):
        gate = grid(0.0, 1.0, 0.001)
        current = exponential(gate, 0.4, 1.0)
        shift = sweep.threshold(gate, current, 2e-7) - sweep.threshold(gate, current, 1e-7)
        self.assertAlmostEqual(shift, THERMAL_VOLTAGE * math.log(2), delta=1e-4)

    def test_threshold_outside_sweep_fails(self):
        gate = grid(0.0, 1.0, 0.001)
        with self.assertRaises(ValueError):
            sweep.threshold(gate, exponential(gate, 2.0, 1.0), 1e-7)
        with self.assertRaises(ValueError):
            sweep.threshold(gate, list(reversed(exponential(gate, 0.4, 1.0))), 1e-7)

    def test_gm_over_id_of_exponential(self):
        gate = grid(0.0, 0.5, 0.001)
        ratio = sweep.gm_over_id(gate, exponential(gate, 0.4, 1.5))
        self.assertEqual(len(ratio), len(gate) - 2)
        for value in ratio:
            self.assertAlmostEqual(value, 1 / (1.5 * THERMAL_VOLTAGE), delta=0.01)

    def test_current_at_gm_id_of_square_law(self):
        gate = grid(0.01, 1.2, 0.001)
        current = [50e-6 * value ** 2 for value in gate]
        self.assertAlmostEqual(sweep.current_at_gm_id(gate, current, 10.0), 2e-6, delta=2e-8)
        self.assertAlmostEqual(sweep.current_at_gm_id(gate, current, 5.0), 8e-6, delta=8e-8)

    def test_current_at_gm_id_out_of_range_fails(self):
        gate = grid(0.01, 0.1, 0.001)
        with self.assertRaises(ValueError):
            sweep.current_at_gm_id(gate, [50e-6 * value ** 2 for value in gate], 10.0)


class ParseTest(unittest.TestCase):
    def test_values(self):
        text = ("fo4_rise            =  7.403e-11 targ=  1.9e-10 trig=  1.2e-10\n"
                "nmos_on = 401.1\n")
        values = sweep.parse_values(text, ["fo4_rise", "nmos_on"])
        self.assertEqual(values, {"fo4_rise": 7.403e-11, "nmos_on": 401.1})

    def test_missing_or_failed_value_fails(self):
        with self.assertRaises(ValueError):
            sweep.parse_values("nmos_on = 401.1\n", ["nmos_on", "pmos_on"])
        with self.assertRaises(ValueError):
            sweep.parse_values("fo4_rise = failed\n", ["fo4_rise"])

    def test_sweep_columns(self):
        text = " v-sweep i(a) \n 0.0 1e-9 \n 0.001 2e-9 \n"
        self.assertEqual(sweep.parse_wrdata(text), {"v-sweep": [0.0, 0.001], "i(a)": [1e-9, 2e-9]})

    def test_garbled_sweep_fails(self):
        with self.assertRaises(ValueError):
            sweep.parse_wrdata("")
        with self.assertRaises(ValueError):
            sweep.parse_wrdata(" v-sweep i(a) \n 0.0 1e-9 \n 0.001 \n")
        with self.assertRaises(ValueError):
            sweep.parse_wrdata(" v-sweep i(a) \n 0.0 1e-9 \n 0.001 nan-ish \n")


class DeckTest(unittest.TestCase):
    def test_corners(self):
        corners = sweep.read_corners()
        self.assertEqual([corner["name"] for corner in corners],
                         ["tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot"])
        self.assertEqual(corners[1]["vdd"], 1.08)
        self.assertEqual(corners[1]["temp"], -40)

    def test_drain_bias_signs(self):
        deck = sweep.gmid_deck({"name": "tt", "process": "tt", "vdd": 1.2, "temp": 25})
        self.assertIn("Vdrain_nmos_130 drain_nmos_130 0 0.6000", deck)
        self.assertIn("Vdrain_pmos_1000 drain_pmos_1000 0 -0.6000", deck)
        self.assertIn("mos_tt\n", deck)


class CornerRunTest(unittest.TestCase):
    def test_typical_corner(self):
        self.assertTrue(shutil.which("ngspice"), "ngspice is not installed")
        self.assertTrue(os.environ.get("PDK_ROOT"), "PDK_ROOT is not set: point it at the folder that holds ihp-sg13g2")
        corner = {"name": "tt", "process": "tt", "vdd": 1.2, "temp": 25}
        with tempfile.TemporaryDirectory() as folder:
            result = sweep.run_corner(corner, Path(folder))
        result["curves"] = sweep.device_curves(result)
        figures = {name: value for name, value, _ in sweep.delay_figures(result)}
        self.assertGreater(figures["nmos_on_current_per_um"], 1.3 * figures["pmos_on_current_per_um"])
        self.assertLess(figures["nmos_off_current_per_um"] * 1e-3, 1e-4 * figures["nmos_on_current_per_um"])
        self.assertLess(figures["cell_read_current"], 0.3 * figures["nmos_on_current_per_um"])
        self.assertGreater(figures["inverter_1um_100ff_delay"], 2.5 * figures["inverter_1um_10ff_delay"])
        self.assertLess(figures["inverter_4um_100ff_delay"], figures["inverter_1um_100ff_delay"])
        for curve in result["curves"]:
            self.assertTrue(0.05 < curve["threshold"] < 0.7)
            ratios = [ratio for _, _, ratio in curve["points"]]
            self.assertGreater(ratios[0], 15)
            self.assertLess(ratios[-1], 5)


if __name__ == "__main__":
    unittest.main()
