# ---------------------------------------------------------------------------
# test_fault_patches.py  planted faults reach only what they plant
# ---------------------------------------------------------------------------

import json
import os
import shutil
import subprocess
import sys

import pytest

from wavestrike import kit

FAULTS = kit.PROJECT_ROOT / "tests" / "faults"


def patched_copy(tmp_path, patch_name):
    """A copy of the package, decks and scripts with one fault patch applied."""
    copy = tmp_path / "project"
    for folder in ("wavestrike", "decks", "sta"):
        shutil.copytree(kit.PROJECT_ROOT / folder, copy / folder,
                        ignore=shutil.ignore_patterns("__pycache__"))
    patch = (FAULTS / patch_name).read_text()
    assert patch.splitlines()[0].startswith("Deliberate test bug")
    result = subprocess.run(["patch", "-p1", "--forward", "--batch"], cwd=copy, input=patch,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return copy


def run_in(copy, script):
    """JSON that script prints when run against the package in copy."""
    environment = dict(os.environ, PYTHONPATH=str(copy))
    result = subprocess.run([sys.executable, "-c", script], cwd=copy, capture_output=True,
                            text=True, env=environment)
    assert result.returncode == 0, result.stdout + result.stderr
    return json.loads(result.stdout.splitlines()[-1])


NETLISTS = """
import json, sys
from wavestrike import kit
written = kit.write_netlists(["sg13g2_inv_1", "sg13g2_nand2_1"], "netlists")
written[kit.LOAD_SUBCIRCUIT] = kit.write_load_netlist("netlists")
print(json.dumps({name: path.read_text() for name, path in written.items()}))
"""


def test_doubled_length_changes_the_target_and_not_the_load(tmp_path):
    faulty = run_in(patched_copy(tmp_path, "restoring_length_doubled.patch"), NETLISTS)
    clean = {"sg13g2_inv_1": kit.subcircuit("sg13g2_inv_1"),
             "sg13g2_nand2_1": kit.subcircuit("sg13g2_nand2_1"),
             kit.LOAD_SUBCIRCUIT: kit.load_netlist()}

    assert faulty["sg13g2_inv_1"] != clean["sg13g2_inv_1"]
    assert "l=260.00n" in faulty["sg13g2_inv_1"]
    assert faulty[kit.LOAD_SUBCIRCUIT] == clean[kit.LOAD_SUBCIRCUIT]
    assert "l=260.00n" not in faulty[kit.LOAD_SUBCIRCUIT]
    assert faulty["sg13g2_nand2_1"] == clean["sg13g2_nand2_1"]


VECTORS = """
import json
from wavestrike import kit
from wavestrike.playback import common
functions = kit.cell_functions(["sg13g2_inv_1", "sg13g2_nand2_1"])
netlist = kit.stdcell_spice().read_text()
out = {}
for cell, function in functions.items():
    pins = common.input_pins(cell, netlist, function)
    out[cell] = {"characterised": [kit.vector_name(v) for v, _ in kit.static_vectors(function)],
                 "played_back": [common.name_vector(v) for v in common.every_vector(pins)]}
print(json.dumps(out))
"""


def test_dropped_vector_is_still_played_back(tmp_path):
    faulty = run_in(patched_copy(tmp_path, "vector_dropped.patch"), VECTORS)
    assert faulty["sg13g2_inv_1"]["characterised"] == ["A=0"]
    assert faulty["sg13g2_inv_1"]["played_back"] == ["A=0", "A=1"]
    assert faulty["sg13g2_nand2_1"]["characterised"] == ["A=0 B=0", "A=0 B=1", "A=1 B=0"]
    assert faulty["sg13g2_nand2_1"]["played_back"] == ["A=0 B=0", "A=0 B=1", "A=1 B=0", "A=1 B=1"]


@pytest.mark.parametrize("path", sorted(FAULTS.glob("*.patch")), ids=lambda path: path.stem)
def test_every_patch_says_it_is_a_deliberate_bug(path):
    assert path.read_text().startswith("Deliberate test bug")


WRITTEN = """
import itertools, json
from wavestrike import tables
library = tables.read_library("tables/sg13g2_inv_1_generated.set")
charge = tables.QcritTable("A=0", 1, "opposing", "n", 1, 1)
for index in itertools.product(*[range(len(axis)) for axis in library.axes]):
    charge.values[index] = 19.4
library.tables = [charge]
back = tables.parse_library(tables.format_library(library))
print(json.dumps({"qcrit": back.tables[0].values[(0, 0, 0)],
                  "let_th": back.thresholds[0].values[(0, 0, 0)],
                  "width": back.widths[0].rows[(0, 0, 0)][0]}))
"""


def test_charge_in_pc_changes_critical_charge_alone(tmp_path):
    copy = patched_copy(tmp_path, "charge_pc_as_fc.patch")
    shutil.copytree(kit.PROJECT_ROOT / "tests" / "cases" / "tables", copy / "tables")
    faulty = run_in(copy, WRITTEN)
    assert faulty["qcrit"] == pytest.approx(0.0194)
    assert faulty["let_th"] == pytest.approx(1.12576)
    assert faulty["width"] == pytest.approx(21.1815)


SWAPPED = """
import json
from wavestrike import conditions, tables
from wavestrike.measure import propagated

def result(polarity, t_th, width):
    arc = propagated.Arc("sg13g2_nand2_1", "A", "B=1", polarity,
                         "negative" if polarity == "positive" else "positive")
    nodes = (propagated.Node(mu=1.1, t_in=1.1 * t_th, t_out=width, swing=0.7, edge=2.0 * width),
             propagated.Node(mu=2.0, t_in=2.0 * t_th, t_out=width + 60.0, swing=0.99, edge=30.0,
                             lead=29.0, trail=31.0),
             propagated.Node(mu=3.0, t_in=3.0 * t_th, t_out=width + 60.0 + t_th, swing=0.99, edge=30.1,
                             lead=29.1, trail=31.1))
    full = propagated.Node(mu=1.5, t_in=1.5 * t_th, t_out=width + 20.0, swing=0.9001, edge=40.0,
                           lead=39.0, trail=41.0)
    knee = propagated.Node(mu=1.56, t_in=1.56 * t_th, t_out=width + 25.0, swing=0.93, edge=38.0,
                           lead=37.0, trail=39.0)
    return propagated.PropagatedResult(arc, 4.5, 0.9, 25.0, 70.0, t_th=t_th, nodes=nodes, tail=True,
                                       full=full, knee=knee)

library = tables.SetLibrary("sg13g2_nand2_1", ())
tables.add_propagation(library, [result("positive", 128.1, 30.0), result("negative", 77.45, 20.0)],
                       conditions.propagated_settings(), (1.1, 2.0, 3.0))
back = tables.parse_library(tables.format_library(library))
widths = {table.polarity: table for table in back.propagated}
print(json.dumps({table.polarity: [table.output, table.values[(0, 0, 0, 0)],
                                   widths[table.polarity].rows[(0, 0, 0, 0)].t_out[0]]
                  for table in back.pass_thresholds}))
"""


def test_swapped_propagation_tables_keep_their_headers(tmp_path):
    clean = run_in(kit.PROJECT_ROOT, SWAPPED)
    faulty = run_in(patched_copy(tmp_path, "propagation_polarity_swapped.patch"), SWAPPED)

    assert clean == {"positive": ["negative", 128.1, 30.0], "negative": ["positive", 77.45, 20.0]}
    assert faulty == {"positive": ["negative", 77.45, 20.0], "negative": ["positive", 128.1, 30.0]}
