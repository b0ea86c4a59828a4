# ---------------------------------------------------------------------------
# test_spice.py  log parsing, cache and deck runner
# ---------------------------------------------------------------------------

import io
import os

import pytest

from wavestrike import conditions, kit, spice, tables
from wavestrike.measure import qcrit

GOOD_LOG = """\
Circuit: * qcrit.sp
@ws tran tend=1E-09 tstop=1e-09
@ws point cl=2 vdd=1.2 temp=25 flip=1 state=1 vout=1.2 sign=1 upset_high=1 q_lo=19.44 q_hi=19.45
@ws tran tend=1E-09 tstop=1e-09
@ws point cl=2 vdd=1.2 temp=25 flip=-1 state=1 vout=1.2 sign=-1 upset_high=0 q_lo=0.1 q_hi=2000
@ws end points=2
"""


# ---------------------------------------------------------------------------
# Log parsing
# ---------------------------------------------------------------------------

def test_good_log_gives_its_points():
    points = spice.parse_log(GOOD_LOG)
    assert [p["flip"] for p in points] == ["1", "-1"]
    assert points[0]["q_hi"] == "19.45"
    assert [p["transients"] for p in points] == ["1", "1"]


def test_transients_are_counted_per_point():
    log = GOOD_LOG.replace("@ws tran tend=1E-09 tstop=1e-09\n", "@ws tran tend=1E-09 tstop=1e-09\n" * 3, 1)
    assert [p["transients"] for p in spice.parse_log(log)] == ["3", "1"]


@pytest.mark.parametrize("bad, message", [
    (GOOD_LOG.replace("sign=1 ", "sign1 "), "unreadable field"),
    (GOOD_LOG.replace("@ws end points=2", "@ws"), "unreadable tagged line"),
    (GOOD_LOG.replace("@ws end points=2\n", ""), "no end mark"),
    (GOOD_LOG.replace("points=2", "points=3"), "end mark counts"),
    (GOOD_LOG.replace("@ws tran tend=1E-09", "@ws tran tend=4.2E-10", 1), "stopped at"),
    (GOOD_LOG.replace("@ws tran tend=1E-09", "@ws tran tend=x", 1), "end time unreadable"),
    (GOOD_LOG.replace("@ws point", "@ws pointt", 1), "unknown tag"),
    (GOOD_LOG.replace("q_hi=19.45", "q_hi=19.45 transients=9"), "transient count"),
    (GOOD_LOG + "@ws tran tend=1E-09 tstop=1e-09\n", "follows the end mark"),
    (GOOD_LOG.replace("Circuit:", "doAnalyses: TRAN:  Timestep too small\nCircuit:"), "failure"),
    (GOOD_LOG.replace("Circuit:", "tran simulation(s) aborted\nCircuit:"), "failure"),
    (GOOD_LOG.replace("Circuit:", "Error: no such vector vlow\nCircuit:"), "failure"),
    (GOOD_LOG.replace("Circuit:", "meas vlow failed!\nCircuit:"), "failure"),
    (GOOD_LOG.replace("@ws end points=2", "@ws unrecovered cl=2 let=80 tstop=2.8e-08\n@ws end points=2"),
     "did not recover within its stop time, nor at twice it"),
])
def test_garbled_or_failed_log_is_refused(bad, message):
    with pytest.raises(spice.DeckError, match=message):
        spice.parse_log(bad)


EARLY = "@ws tran tend=3.9E-11 tstop=2.5e-10 vend=%s %s=0.6\n"


@pytest.mark.parametrize("vend, level, accepted", [
    ("0.5999", "stop_below", True),
    ("0.6", "stop_below", True),
    ("0.6001", "stop_below", False),
    ("0.6001", "stop_above", True),
    ("0.6", "stop_above", True),
    ("0.5999", "stop_above", False),
])
def test_early_end_is_accepted_only_past_its_crossing(vend, level, accepted):
    log = GOOD_LOG.replace("@ws tran tend=1E-09 tstop=1e-09\n", EARLY % (vend, level), 1)
    if accepted:
        assert [p["transients"] for p in spice.parse_log(log)] == ["1", "1"]
    else:
        with pytest.raises(spice.DeckError, match="short of a crossing"):
            spice.parse_log(log)


@pytest.mark.parametrize("line", [
    "@ws tran tend=3.9E-11 tstop=2.5e-10 stop_below=0.6\n",
    "@ws tran tend=3.9E-11 tstop=2.5e-10 vend=0.1\n",
    "@ws tran tend=3.9E-11 tstop=2.5e-10 vend=0.1 stop_below=0.6 stop_above=0.6\n",
    "@ws tran tend=3.9E-11 tstop=2.5e-10 vend=x stop_below=0.6\n",
])
def test_early_end_without_a_readable_crossing_is_refused(line):
    log = GOOD_LOG.replace("@ws tran tend=1E-09 tstop=1e-09\n", line, 1)
    with pytest.raises(spice.DeckError, match="short of a crossing"):
        spice.parse_log(log)


def test_expected_no_crossing_measure_may_fail():
    log = GOOD_LOG.replace("Circuit:", "meas tcross failed!\nCircuit:")
    assert len(spice.parse_log(log, expected_failures=("tcross",))) == 2
    with pytest.raises(spice.DeckError):
        spice.parse_log(log, expected_failures=("tcro",))


def test_aborted_transient_log_from_ngspice_is_refused():
    log = kit.PROJECT_ROOT / "tests" / "cases" / "ngspice" / "aborted.log"
    with pytest.raises(spice.DeckError):
        spice.parse_log(log.read_text())


# ---------------------------------------------------------------------------
# Results files
# ---------------------------------------------------------------------------

RECORDS = [{"a": "1", "b": "2"}, {"a": "3", "b": "4"}]


def test_results_round_trip(tmp_path):
    path = tmp_path / "results.csv"
    spice.write_results(path, RECORDS)
    assert spice.read_results(path) == RECORDS


def test_truncated_results_file_is_refused(tmp_path):
    path = tmp_path / "results.csv"
    spice.write_results(path, RECORDS)
    text = path.read_text()
    path.write_text(text[:text.index("# end")])
    with pytest.raises(spice.CacheError, match="truncated"):
        spice.read_results(path)
    path.write_text(text.replace("3,4\n", ""))
    with pytest.raises(spice.CacheError, match="rows"):
        spice.read_results(path)
    path.write_text(text.replace("3,4", "3"))
    with pytest.raises(spice.CacheError, match="short or long"):
        spice.read_results(path)


def test_interrupted_write_leaves_no_entry(tmp_path, monkeypatch):
    path = tmp_path / "cache" / "key" / "results.csv"

    def killed(*arguments):
        raise KeyboardInterrupt

    monkeypatch.setattr(os, "replace", killed)
    with pytest.raises(KeyboardInterrupt):
        spice.write_results(path, RECORDS)
    assert not path.exists()


# ---------------------------------------------------------------------------
# Templates and kit
# ---------------------------------------------------------------------------

def test_template_needs_every_value():
    with pytest.raises(spice.DeckError, match="needs a value"):
        spice.render("qcrit.sp", {"cell": "sg13g2_inv_1"})


def test_template_refuses_unused_values():
    values = {name: "1" for name in (
        "cell", "vector", "s_t", "s_l", "tau_rise", "tau_fall", "inputs", "dut_nodes", "load",
        "cl_list", "vdd_list", "temp_list", "q_low", "q_high", "steps", "step", "stop", "stop_when", "stop_when_inner")}
    assert "{{" not in spice.render("qcrit.sp", values)
    values["spare"] = "1"
    with pytest.raises(spice.DeckError, match="no place for spare"):
        spice.render("qcrit.sp", values)


def test_missing_template_is_named():
    with pytest.raises(spice.DeckError, match="missing.sp"):
        spice.render("missing.sp", {})


# ---------------------------------------------------------------------------
# Runner and cache
# ---------------------------------------------------------------------------

def small_plan():
    return conditions.Plan(cells=("sg13g2_inv_1",), sizes=((1, 1),), cl=(2.0,),
                                vdd=(1.2,), temp=(25.0,))


def test_second_run_reruns_no_deck(tmp_path):
    first = io.StringIO()
    results = qcrit.measure(small_plan(), tmp_path, jobs=2, stream=first)
    assert "2/2 decks, 0 cached" in first.getvalue()
    stamps = {path: path.stat().st_mtime_ns for path in (tmp_path / "cache").glob("*/results.csv")}
    assert len(stamps) == 2

    second = io.StringIO()
    again = qcrit.measure(small_plan(), tmp_path, jobs=2, stream=second)
    assert "2/2 decks, 2 cached" in second.getvalue()
    assert again == results
    assert stamps == {path: path.stat().st_mtime_ns for path in stamps}
    assert not any((tmp_path / "runs").iterdir())


def test_each_deck_keeps_its_cost_beside_its_results(tmp_path):
    spice.LEDGER.clear()
    qcrit.measure(small_plan(), tmp_path, jobs=2, stream=io.StringIO())
    run = list(spice.LEDGER)
    assert len(run) == 2 and not any(entry.cached for entry in run)
    assert all(entry.cpu > 0 and entry.wall >= entry.cpu * 0.5 for entry in run)

    # a second build reads the cost that the first one kept
    qcrit.measure(small_plan(), tmp_path, jobs=2, stream=io.StringIO())
    cached = spice.LEDGER[2:]
    assert all(entry.cached for entry in cached)
    assert sorted(entry.cpu for entry in cached) == pytest.approx(sorted(entry.cpu for entry in run), abs=1e-3)


@pytest.mark.parametrize("text, message", [
    ("cpu_s,wall_s\n1.0\n", "garbled"), ("cpu,wall\n1.0,2.0\n", "garbled"),
    ("cpu_s,wall_s\n-1.0,2.0\n", "negative"), ("cpu_s,wall_s\nnan,2.0\n", "negative"),
    ("cpu_s,wall_s\n1.0,2.0\n3.0,4.0\n", "garbled")])
def test_garbled_cost_file_fails(tmp_path, text, message):
    cache = spice.Cache(tmp_path)
    deck = spice.Deck(name="a", text="x")
    cache.put(deck, [{"a": "1"}], (1.0, 2.0))
    assert cache.cost(deck) == (1.0, 2.0)
    cache.path(deck.key).with_name("cost.csv").write_text(text)
    with pytest.raises(spice.CacheError, match=message):
        cache.cost(deck)


def test_cache_without_a_cost_reads_as_unknown(tmp_path):
    cache = spice.Cache(tmp_path)
    deck = spice.Deck(name="a", text="x")
    cache.put(deck, [{"a": "1"}])
    assert cache.cost(deck) is None


def test_failed_deck_is_reported_and_never_cached(tmp_path):
    deck = spice.Deck(name="broken", text="* broken\nvx a 0 1\n.control\nop\nlet x = nosuch\n"
                      "echo \"@ws end points=0\"\n.endc\n.end\n")
    with pytest.raises(spice.DeckError, match="broken"):
        spice.run_decks([deck], tmp_path, jobs=1, stream=io.StringIO())
    assert not (tmp_path / "cache").exists() or not any((tmp_path / "cache").iterdir())
    assert (tmp_path / "runs" / ("broken-%s" % deck.key[:12]) / "deck.log").exists()


def test_two_builds_are_byte_identical(tmp_path):
    texts = []
    for build in ("one", "two"):
        results = qcrit.measure(small_plan(), tmp_path / build, jobs=2, stream=io.StringIO())
        library = tables.build(results, conditions.qcrit_settings())["sg13g2_inv_1"]
        texts.append(tables.format_library(library))
    assert texts[0] == texts[1]


def test_cache_key_follows_netlist_and_text():
    base = spice.Deck(name="a", text="x", files={"cells.sp": "y"})
    assert base.key == spice.Deck(name="b", text="x", files={"cells.sp": "y"}).key
    assert base.key != spice.Deck(name="a", text="x2", files={"cells.sp": "y"}).key
    assert base.key != spice.Deck(name="a", text="x", files={"cells.sp": "y2"}).key


def test_missing_netlist_cell_is_named():
    with pytest.raises(kit.KitError, match="sg13g2_nokit_1"):
        kit.subcircuit("sg13g2_nokit_1")


def test_missing_kit_is_named(monkeypatch, tmp_path):
    with pytest.raises(kit.KitError, match="nokit"):
        kit.kit_root("nokit")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="ihp-sg13g2"):
        kit.stdcell_spice()
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(kit.KitError, match="PDK_ROOT"):
        kit.kit_root()


def test_missing_ngspice_is_named(monkeypatch):
    monkeypatch.setenv("PATH", "")
    with pytest.raises(kit.KitError, match="ngspice"):
        kit.tool("ngspice")
