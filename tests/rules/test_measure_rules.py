# ==============================================================================
# test_measure_rules.py   Known-answer cases for measure_rules.py
# ==============================================================================
#
# $PYTHON_EXE tests/rules/test_measure_rules.py

import os
import re
import subprocess
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
SCRIPT = os.path.join(ROOT, "scripts", "measure_rules.py")
FOLDER = os.path.join(ROOT, "build", "tests", "rules")

LAYERS = {
    "activ": (1, 0), "psd": (14, 0), "nwell": (31, 0), "cont": (6, 0),
    "metal1": (8, 0), "metal2": (10, 0), "metal4": (50, 0), "metal3": (30, 0),
    "topmetal2": (134, 0),
}


def write(name, shapes):
    """shapes: (layer, x1, y1, x2, y2) in um, in the order given."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for layer, x1, y1, x2, y2 in shapes:
        index = layout.layer(*LAYERS[layer])
        top.shapes(index).insert(db.DBox(x1, y1, x2, y2))
    path = os.path.join(FOLDER, name + ".gds")
    layout.write(path)
    return path


def tie(x, y):
    return [("activ", x, y, x + 1, y + 1), ("psd", x - 0.1, y - 0.1, x + 1.1, y + 1.1),
            ("cont", x + 0.4, y + 0.4, x + 0.56, y + 0.56)]


def run(path):
    result = subprocess.run([sys.executable, SCRIPT, path], capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        found = re.match(r"^(\w+) = ([-+]?(?:[0-9.]+(?:e[-+]?[0-9]+)?|inf))(?:\s|$)", line)
        if found:
            figures[found.group(1)] = float(found.group(2))
    return result.returncode, figures, result.stdout + result.stderr


failures = []


def check(name, condition, detail):
    if condition:
        print(f"pass  {name}")
    else:
        print(f"FAIL  {name}: {detail}")
        failures.append(name)


def near(value, expected, tolerance=0.02):
    return value is not None and abs(value - expected) <= tolerance


os.makedirs(FOLDER, exist_ok=True)

# ------------------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------------------

# far corner of the N+ square lies exactly 10 um from the tie's edge
code, figures, text = run(write("lu_pass", tie(0, 0) + [("activ", 10, 0, 11, 1)]))
check("lu_pass", code == 0 and near(figures.get("lu_b_worst_um"), 10.0), text)

# a bar that starts beside the tie and ends 24 um from it
code, figures, text = run(write("lu_bar", tie(0, 0) + [("activ", 2, 0, 25, 0.5)]))
check("lu_bar", code == 1 and near(figures.get("lu_b_worst_um"), 24.0)
      and figures.get("rule_violations", 0) >= 1, text)

# two areas, 5 and 15 um out, in both orders
left = [("activ", -6, 0, -5, 1)]
right = [("activ", 15, 0, 16, 1)]
code, figures, text = run(write("lu_order_a", tie(0, 0) + left + right))
check("lu_order_a", code == 0 and near(figures.get("lu_b_worst_um"), 15.0), text)
code, figures, text = run(write("lu_order_b", right + left + tie(0, 0)))
check("lu_order_b", code == 0 and near(figures.get("lu_b_worst_um"), 15.0), text)

# p+ without a contact is no tie
code, figures, text = run(write("lu_no_contact", [("activ", 0, 0, 1, 1), ("psd", -0.1, -0.1, 1.1, 1.1),
                                                  ("activ", 3, 0, 4, 1)]))
check("lu_no_contact", code == 1, text)

# N+ inside a well is not judged by LU.b
code, figures, text = run(write("lu_in_well", tie(0, 0) + [("activ", 2, 0, 3, 1), ("activ", 40, 0, 41, 1),
                                                           ("nwell", 39, -1, 42, 2)]))
check("lu_in_well", code == 0 and near(figures.get("lu_b_worst_um"), 2.0), text)

# ------------------------------------------------------------------------------
# Wide-metal spacing
# ------------------------------------------------------------------------------

base = tie(-30, 0)

# Metal2 0.5 um wide, a 0.2 um line 0.23 um away over 3 um
code, figures, text = run(write("m2_fail", base + [("metal2", 0, 0, 3, 0.5), ("metal2", 0, 0.73, 3, 0.93)]))
check("m2_fail", code == 1 and near(figures.get("wide_space_metal2_0p39_um"), 0.23, 0.005)
      and figures.get("rule_violations") == 1, text)

code, figures, text = run(write("m2_pass", base + [("metal2", 0, 0, 3, 0.5), ("metal2", 0, 0.75, 3, 0.95)]))
check("m2_pass", code == 0 and near(figures.get("wide_space_metal2_0p39_um"), 0.25, 0.005), text)

# a 0.3 um line is not wide on Metal2
code, figures, text = run(write("m2_narrow", base + [("metal2", 0, 0, 3, 0.3), ("metal2", 0, 0.52, 3, 0.72)]))
check("m2_narrow", code == 0 and "wide_space_metal2_0p39_um" not in figures, text)

# a run under 1 um is not judged
code, figures, text = run(write("m2_short_run", base + [("metal2", 0, 0, 3, 0.5), ("metal2", 0, 0.72, 0.8, 0.92)]))
check("m2_short_run", code == 0, text)

# Metal1: 0.4 um wide, 0.2 um away
code, figures, text = run(write("m1_fail", base + [("metal1", 0, 0, 3, 0.4), ("metal1", 0, 0.6, 3, 0.8)]))
check("m1_fail", code == 1 and near(figures.get("wide_space_metal1_0p3_um"), 0.2, 0.005), text)

# Metal3 past 10 um in width and run: 0.5 um against 0.6 um
code, figures, text = run(write("m3_ten", base + [("metal3", 0, 0, 12, 11), ("metal3", 0, 11.5, 12, 11.8)]))
check("m3_ten", code == 1 and near(figures.get("wide_space_metal3_10p0_um"), 0.5, 0.005), text)

# TopMetal2: 6 um wide over 60 um, 4 um away
code, figures, text = run(write("tm2_fail", base + [("topmetal2", 0, 0, 60, 6), ("topmetal2", 0, 10, 60, 12)]))
check("tm2_fail", code == 1 and near(figures.get("wide_space_topmetal2_5p0_um"), 4.0, 0.005), text)

# worst margin picked across layers, both ways round
code, figures, text = run(write("margin_a", base + [("metal2", 0, 0, 3, 0.5), ("metal2", 0, 0.8, 3, 1.0),
                                                    ("metal4", 0, 5, 3, 5.5), ("metal4", 0, 5.76, 3, 5.96)]))
check("margin_a", code == 0 and near(figures.get("wide_space_margin_um"), 0.02, 0.005)
      and "Metal4" in text, text)
code, figures, text = run(write("margin_b", base + [("metal2", 0, 0, 3, 0.5), ("metal2", 0, 0.76, 3, 0.96),
                                                    ("metal4", 0, 5, 3, 5.5), ("metal4", 0, 5.8, 3, 6.0)]))
check("margin_b", code == 0 and near(figures.get("wide_space_margin_um"), 0.02, 0.005)
      and "Metal2 beside" in text, text)

# ------------------------------------------------------------------------------
# Inputs that cannot be read
# ------------------------------------------------------------------------------

code, figures, text = run(os.path.join(FOLDER, "missing.gds"))
check("missing", code == 2 and not figures, text)

garbled = os.path.join(FOLDER, "garbled.gds")
with open(garbled, "w") as handle:
    handle.write("this is not a layout\n")
code, figures, text = run(garbled)
check("garbled", code == 2 and not figures, text)

empty = db.Layout()
empty.create_cell("top")
empty.write(os.path.join(FOLDER, "empty.gds"))
code, figures, text = run(os.path.join(FOLDER, "empty.gds"))
check("empty", code == 2 and not figures, text)

print(f"{len(failures)} failed")
sys.exit(1 if failures else 0)
