import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import kit_rules  # noqa: E402

LAYERS = {"activ": kit_rules.ACTIV, "cont": kit_rules.CONT, "psd": kit_rules.PSD, "nwell": kit_rules.NWELL,
          **kit_rules.METALS}


def gds(folder, boxes, name="case.gds"):
    """boxes: (layer name, x1, y1, x2, y2) in um, drawn in one top cell."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for layer, x1, y1, x2, y2 in boxes:
        top.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(x1, y1, x2, y2))
    path = Path(folder) / name
    layout.write(str(path))
    return str(path)


def tie(x, y=0):
    return [("activ", x, y, x + 2, y + 2), ("psd", x - 0.2, y - 0.2, x + 2.2, y + 2.2),
            ("cont", x + 0.9, y + 0.9, x + 1.06, y + 1.06)]


def nplus(x, y=0, width=2):
    return [("activ", x, y, x + width, y + 2)]


def lines(layer, width, gap, length=5.0, neighbour_width=0.3, neighbour_length=None, left=False):
    """A wide line and a neighbour beside it, on its right or its left."""
    neighbour_length = length if neighbour_length is None else neighbour_length
    if left:
        neighbour = (layer, -gap - neighbour_width, 0, -gap, neighbour_length)
    else:
        neighbour = (layer, width + gap, 0, width + gap + neighbour_width, neighbour_length)
    return [(layer, 0, 0, width, length), neighbour]


class Ties(unittest.TestCase):
    def check(self, boxes):
        with tempfile.TemporaryDirectory() as folder:
            layout, top = kit_rules.read_top(gds(folder, boxes))
            return kit_rules.tie_check(layout, top)

    def test_near_tie_passes(self):
        violations, farthest = self.check(tie(0) + nplus(10))
        self.assertEqual(violations, 0)
        self.assertAlmostEqual(farthest, 10 + 2 - 2, delta=0.1)

    def test_far_on_either_side_fails(self):
        for boxes in (tie(0) + nplus(25), tie(0) + nplus(-25)):
            with self.subTest(boxes=boxes[-1]):
                violations, farthest = self.check(boxes)
                self.assertEqual(violations, 1)
                self.assertAlmostEqual(farthest, 25, delta=0.1)

    def test_every_part_counts(self):
        violations, farthest = self.check(tie(0) + nplus(5, width=25))
        self.assertEqual(violations, 1)
        self.assertAlmostEqual(farthest, 28, delta=0.1)

    def test_well_and_contact(self):
        inside_well = tie(0) + nplus(40) + [("nwell", 38, -2, 44, 4)]
        self.assertEqual(self.check(inside_well)[0], 0)
        no_contact = [box for box in tie(0) if box[0] != "cont"] + nplus(10)
        self.assertEqual(self.check(no_contact)[0], 1)


class WideSpacing(unittest.TestCase):
    def check(self, boxes, rule):
        with tempfile.TemporaryDirectory() as folder:
            layout, top = kit_rules.read_top(gds(folder, boxes))
            return kit_rules.spacing_check(layout, top, kit_rules.SPACING_RULES[rule])[:2]

    def test_metal1(self):
        for left in (False, True):
            with self.subTest(left=left):
                self.assertEqual(self.check(lines("Metal1", 1.0, 0.25, left=left), 0)[0], 0)
                violations, closest = self.check(lines("Metal1", 1.0, 0.20, left=left), 0)
                self.assertEqual(violations, 1)
                self.assertAlmostEqual(closest, 0.20, delta=1e-6)

    def test_metal1_narrow_or_short_run_passes(self):
        self.assertEqual(self.check(lines("Metal1", 0.3, 0.20), 0)[0], 0)
        self.assertEqual(self.check(lines("Metal1", 1.0, 0.20, neighbour_length=0.8), 0)[0], 0)

    def test_metal3(self):
        for left in (False, True):
            with self.subTest(left=left):
                self.assertEqual(self.check(lines("Metal3", 0.5, 0.25, left=left), 1)[0], 0)
                self.assertEqual(self.check(lines("Metal3", 0.5, 0.22, left=left), 1)[0], 1)

    def test_ten_micron_rule(self):
        for left in (False, True):
            with self.subTest(left=left):
                self.assertEqual(self.check(lines("Metal2", 12, 0.65, length=12, left=left), 2)[0], 0)
                violations, closest = self.check(lines("Metal2", 12, 0.5, length=12, left=left), 2)
                self.assertEqual(violations, 1)
                self.assertAlmostEqual(closest, 0.5, delta=1e-6)
        self.assertEqual(self.check(lines("Metal2", 12, 0.5, length=12, neighbour_length=8), 2)[0], 0)

    def test_topmetal2(self):
        for left in (False, True):
            with self.subTest(left=left):
                self.assertEqual(self.check(lines("TopMetal2", 6, 5.5, length=60, neighbour_width=2,
                                                  left=left), 3)[0], 0)
                self.assertEqual(self.check(lines("TopMetal2", 6, 4, length=60, neighbour_width=2,
                                                  left=left), 3)[0], 1)


class Command(unittest.TestCase):
    def run_on(self, path):
        return subprocess.run([sys.executable, str(ROOT / "scripts" / "kit_rules.py"), path],
                              capture_output=True, text=True, timeout=120)

    def test_clean_and_violating(self):
        with tempfile.TemporaryDirectory() as folder:
            clean = self.run_on(gds(folder, tie(0) + nplus(10) + lines("Metal1", 1.0, 0.25)))
            self.assertEqual(clean.returncode, 0, clean.stderr)
            self.assertIn("kit_rules: PASS", clean.stdout)
            bad = self.run_on(gds(folder, tie(0) + nplus(30) + lines("Metal1", 1.0, 0.2), "bad.gds"))
            self.assertEqual(bad.returncode, 1)
            self.assertIn("kit_rules: FAIL, 2 violations", bad.stdout)

    def test_missing_and_garbled_files_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            garbled = Path(folder) / "garbled.gds"
            garbled.write_bytes(b"\x00\x06\x00\x02nothing a GDS holds")
            for path in (str(Path(folder) / "absent.gds"), str(garbled)):
                with self.subTest(path=path):
                    result = self.run_on(path)
                    self.assertEqual(result.returncode, 1)
                    self.assertEqual(result.stdout, "")
                    self.assertIn("kit_rules:", result.stderr)
