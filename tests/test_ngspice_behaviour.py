# ---------------------------------------------------------------------------
# test_ngspice_behaviour.py  ngspice control-language behaviour the decks need
# ---------------------------------------------------------------------------

import re
import subprocess
from pathlib import Path

import pytest

from wavestrike import kit
from wavestrike.spice import TAG, DeckError, ngspice_environment, parse_log, prepare_folder

CASES = Path(__file__).resolve().parent / "cases" / "ngspice"
CELL = "sg13g2_inv_1"
TIMEOUT = 60                # seconds before a hung deck fails


# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

def run(deck_name, folder):
    """Exit status and merged output of one case deck."""
    prepare_folder(folder, (CASES / deck_name).read_text(), {"cells.sp": kit.subcircuit(CELL)})
    result = subprocess.run([kit.tool("ngspice"), "-b", "deck.sp"], cwd=folder,
                            env=ngspice_environment(), stdin=subprocess.DEVNULL,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                            text=True, errors="replace", timeout=TIMEOUT)
    return result.returncode, result.stdout


def tagged(log, tag):
    """Fields of every line with this tag, keeping empty values."""
    records = []
    for line in log.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0] == TAG and words[1] == tag:
            records.append(dict(word.partition("=")[::2] for word in words[2:]))
    return records


def by_step(log, tag):
    return {record["step"]: record for record in tagged(log, tag)}


# ---------------------------------------------------------------------------
# Circuit state across reset
# ---------------------------------------------------------------------------

def test_reset_restores_deck_temperature(tmp_path):
    status, log = run("reset_temperature.sp", tmp_path)
    assert status == 0, log

    steps = by_step(log, "op")
    current = {step: abs(float(record["current"])) for step, record in steps.items()}
    analysed = [float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", log)]

    assert analysed == [25.0, 125.0, 25.0, 125.0]
    assert [steps[step]["temp"] for step in ("deck", "option", "reset", "again")] \
        == ["25", "125", "25", "125"]
    assert current["option"] > 1.2 * current["deck"]
    assert current["reset"] == pytest.approx(current["deck"], rel=1e-6)
    assert current["again"] == pytest.approx(current["option"], rel=1e-6)


def test_alterparam_waits_for_reset(tmp_path):
    status, log = run("alterparam_reset.sp", tmp_path)
    assert status == 0, log

    steps = by_step(log, "op")
    supply = {step: float(record["supply"]) for step, record in steps.items()}
    output = {step: float(record["output"]) for step, record in steps.items()}

    assert supply == pytest.approx({"deck": 1.2, "alter": 1.2, "reset": 0.9})
    assert output == pytest.approx({"deck": 1.2, "alter": 1.2, "reset": 0.9}, abs=1e-3)


def test_instance_multiplier_scales_every_device(tmp_path):
    status, log = run("instance_multiplier.sp", tmp_path)
    assert status == 0, log

    (record,) = tagged(log, "op")
    single = abs(float(record["single"]))
    double = abs(float(record["double"]))

    assert single > 1e-6
    assert double / single == pytest.approx(2.0, rel=1e-4)
    assert float(record["out_double"]) == pytest.approx(float(record["out_single"]), abs=1e-6)


# ---------------------------------------------------------------------------
# Vectors, variables and plots
# ---------------------------------------------------------------------------

def test_let_vector_is_left_in_its_plot(tmp_path):
    status, log = run("let_vector_scope.sp", tmp_path)
    assert status == 0, log

    first = by_step(log, "scope")["first"]
    second = by_step(log, "scope")["second"]

    assert (first["plot"], second["plot"]) == ("tran1", "tran2")
    assert float(first["peak"]) > 1.0
    assert second["peak"] == ""
    assert "&peak: no such variable" in log
    assert first["kept"] == second["kept"] == first["peak"]
    assert second["older"] == first["peak"]


def test_every_tran_keeps_a_plot_until_destroy_all(tmp_path):
    status, log = run("plot_memory.sp", tmp_path)
    assert status == 0, log

    names = {}
    current = {}
    for record in tagged(log, "plot"):
        names.setdefault(record["step"], set()).add(record["name"])
        current[record["step"]] = record["current"]

    assert names["tran1"] == {"const", "tran1"}
    assert names["tran2"] == {"const", "tran1", "tran2"}
    assert names["tran3"] == {"const", "tran1", "tran2", "tran3"}
    assert names["destroy"] == {"const"}
    assert current["destroy"] == "const"

    # plot names restart after destroy all
    assert names["fresh"] == {"const", "tran1"}
    assert current["fresh"] == "tran1"


# ---------------------------------------------------------------------------
# Aborted transient
# ---------------------------------------------------------------------------

def test_aborted_tran_leaves_a_plot_that_meas_reads(tmp_path):
    _, log = run("aborted_transient.sp", tmp_path)
    saved = (CASES / "aborted.log").read_text()

    (tran,) = tagged(log, "tran")
    (meas,) = tagged(log, "meas")
    reached = float(tran["tend"])
    stop = float(tran["tstop"])

    assert "Timestep too small" in log, log
    assert 0 < reached < 0.5 * stop
    assert int(float(tran["rows"])) > 2
    for name in ("vlow", "vhigh"):
        assert re.search(r"^%s\s+=\s+\S+ at=" % name, log, re.MULTILINE), log
        assert float(meas[name]) == pytest.approx(1.2, abs=0.05)

    with pytest.raises(DeckError):
        parse_log(log)

    # saved copy for the parser tests
    assert "Timestep too small" in saved
    assert tagged(saved, "tran") == [tran]
    assert tagged(saved, "meas") == [meas]
    with pytest.raises(DeckError):
        parse_log(saved)
