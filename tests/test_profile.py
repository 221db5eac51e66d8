"""The ngspice profile: the runner's accounting of each run and the budget's table of it."""

import json
from pathlib import Path

import pytest

from apcorner import budget, spice
from apcorner.errors import ApcornerError
from apcorner.render import Deck

CASES = Path(__file__).parent / "cases"
# the deck whose ngspice 45 output tests/cases/ngspice_acct.txt holds
RESISTOR = """acct test
v1 a 0 pwl(0 0 10p 1)
r1 a 0 1k
.tran 1p 100p
.meas tran x find v(a) at=50p
.end
"""


def test_accounting_option_follows_the_title_line():
    assert spice.accounted(RESISTOR).splitlines()[:2] == ["acct test", ".option acct"]


def test_accounts_read_from_a_recorded_run():
    found = spice.accounts((CASES / "ngspice_acct.txt").read_text())
    assert found == {"elapsed": 0.006, "analysis": pytest.approx(0.000726594), "transient": pytest.approx(0.000528411),
                     "points": 111}


def test_run_without_accounting_gives_none_not_zero():
    assert spice.accounts("Error: no simulations run!") == {"elapsed": None, "analysis": None, "transient": None,
                                                            "points": None}


@pytest.mark.parametrize("line, span", [(".tran 0.5p 603.25p", 603.25), (".tran 0.5p 1.2n UIC", 1200.0),
                                        (".tran 1e-12 2e-10", 200.0), ("* no transient", None)])
def test_span_of_a_deck(line, span):
    found = spice.span_ps(f"title\n{line}\n.end\n")
    assert found == (None if span is None else pytest.approx(span))


@pytest.mark.parametrize("name, facts, kind", [
    ("DFF/tt/setup_rising/D-CLK/rise/s5/r5/12", {"test": "flop_setup"}, "flop_setup"),
    ("DFF/tt/setup_rising/D-CLK/rise/s5/r5/relaxed", {"test": "flop_setup", "relaxed": True}, "flop_setup relaxed"),
    ("ICG/tt/gate_relaxed/s5", {"test": "gate_relaxed", "relaxed": True}, "gate_relaxed"),
    ("second/tt/DFF/setup", {"test": "flop_setup"}, "second simulation"),
    ("DFF/tt/delay/CLK-QN/s5/l0.72", {}, "delay"),
    ("DFF/tt/whatever", {}, "other"),
])
def test_deck_kind(name, facts, kind):
    deck = Deck(name=name, text="t\n.end\n", includes=[], measures=[], facts=facts)
    assert spice.deck_kind(deck) == kind


def line(kind="delay", elapsed=1.0, analysis=0.9, transient=0.8, points=500, span=600.0, wall=1.1):
    return {"kind": kind, "deck": f"X/{kind}", "wall": wall, "span_ps": span, "elapsed": elapsed,
            "analysis": analysis, "transient": transient, "points": points}


def write(folder, label, lines):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{label}-123.jsonl").write_text("".join(json.dumps(item) + "\n" for item in lines))


def test_profile_rows_split_the_seconds_and_rank_the_kinds(tmp_path):
    write(tmp_path, "sim", [line("delay", 1.0, 0.9, 0.8), line("delay", 3.0, 2.9, 2.5, points=700, span=800.0),
                            line("flop_setup", 6.0, 5.0, 4.0)])
    write(tmp_path, "check", [line("delay", elapsed=None, analysis=None, transient=None, points=None, wall=2.5)])
    rows = budget.profile_rows(budget.read_profile(tmp_path))
    first, second, third = rows
    assert (first["command"], first["kind"]) == ("apcorner sim", "flop_setup")
    assert first["share"] == pytest.approx(0.6)
    assert (second["kind"], second["runs"], second["elapsed"]) == ("delay", 2, pytest.approx(4.0))
    assert second["startup"] == pytest.approx(0.2)
    assert second["operating"] == pytest.approx(0.5)
    assert second["transient"] == pytest.approx(3.3)
    assert second["mean_points"] == pytest.approx(600)
    assert second["mean_span"] == pytest.approx(700)
    assert (third["command"], third["unaccounted"], third["unaccounted_wall"]) == ("apcorner check", 1, 2.5)
    assert third["per_run"] is None
    text = "\n".join(budget.profile_lines(rows))
    assert "| apcorner check | delay | 1 | 0.0 | 0.0% |" in text
    assert "1 (2.5 s wall) |" in text


@pytest.mark.parametrize("order", [1, -1])
def test_largest_share_first_in_either_order(tmp_path, order):
    write(tmp_path, "sim", [line("a", 2.0, 1.0, 0.5), line("b", 2.5, 1.0, 0.5)][::order])
    assert [row["kind"] for row in budget.profile_rows(budget.read_profile(tmp_path))] == ["b", "a"]


@pytest.mark.parametrize("text, message", [
    ("not json", "not a profile record"),
    (json.dumps({"kind": "delay"}), "a profile record holds"),
    (json.dumps(line(elapsed=-1.0, analysis=-2.0, transient=-3.0)), "elapsed is -1.0"),
    (json.dumps(line(elapsed=1.0, analysis=1.1)), "do not nest"),
    (json.dumps(line(points="500")), "points is '500'"),
    (json.dumps(line(kind="")), "no deck kind"),
])
def test_garbled_profile_record_fails(tmp_path, text, message):
    tmp_path.joinpath("sim-1.jsonl").write_text(text + "\n")
    with pytest.raises(ApcornerError, match=message):
        budget.read_profile(tmp_path)


def test_missing_or_unlabelled_profile_fails(tmp_path):
    with pytest.raises(ApcornerError, match="no profile records"):
        budget.read_profile(tmp_path)
    tmp_path.joinpath("other-1.jsonl").write_text(json.dumps(line()) + "\n")
    with pytest.raises(ApcornerError, match="not the profile of a labelled command"):
        budget.read_profile(tmp_path)


def test_profile_without_ngspice_seconds_fails(tmp_path):
    write(tmp_path, "sim", [line(elapsed=None, analysis=None, transient=None, points=None)])
    with pytest.raises(ApcornerError, match="no ngspice seconds"):
        budget.profile_rows(budget.read_profile(tmp_path))


def test_runner_writes_one_record_a_simulated_run(tmp_path):
    runner = spice.Runner(tmp_path, tmp_path / "none.osdi", 1, label="sim")
    deck = Deck(name="X/delay/s5", text=RESISTOR, includes=[], measures=["x"])
    runner.account(deck, (CASES / "ngspice_acct.txt").read_text(), 0.01)
    (kind, record), = budget.read_profile(tmp_path / "profile")
    assert kind == "apcorner sim"
    assert (record["kind"], record["span_ps"], record["points"]) == ("delay", 100.0, 111)
