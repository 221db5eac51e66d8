"""The results store and its refusal of stale records."""

import json
import re

import pytest

from apcorner import cli, corners, header, kit, liberty, spice, store
from apcorner.errors import ApcornerError
from conftest import CELL, write_fake_record

CORNER = "wcs_cold"


def corner_named(name):
    return corners.get(name, header.read(kit.header_path(kit.flavour(CELL))).nom_voltage)


def expected_conditions(build, corner_name):
    corner = corner_named(corner_name)
    netlist = build / "netlists" / f"{CELL}.sp"
    return store.conditions(corner, CELL, netlist, kit.model_path(corner.process), kit.osdi_path())


def edit_record(build, corner_name, change):
    path = store.path(build, corner_name, CELL)
    record = json.loads(path.read_text())
    change(record)
    path.write_text(json.dumps(record))


def assert_names_only(message, key, stale, fresh, conditions):
    assert f"{key} {stale!r} against {fresh!r}" in message
    for other in conditions:
        if other != key:
            assert not re.search(rf"\b{other}\b", message), f"{other} is named but did not change"


def libraries(folder):
    return sorted(folder.rglob("*.lib")) if folder.exists() else []


@pytest.fixture
def build(tmp_path):
    folder = tmp_path / "build"
    write_fake_record(folder, CELL, CORNER)
    return folder


# Fresh and unreadable records

def test_fresh_record_passes(build):
    record = store.read(build, CORNER, CELL)
    assert record["conditions"]["corner"] == CORNER
    store.check_fresh(record, expected_conditions(build, CORNER))


def test_missing_record_fails(tmp_path):
    with pytest.raises(ApcornerError, match="no results for"):
        store.read(tmp_path / "build", CORNER, CELL)


def test_garbled_record_fails(build):
    path = store.path(build, CORNER, CELL)
    path.write_text(path.read_text()[:-40])
    with pytest.raises(ApcornerError, match="not readable JSON"):
        store.read(build, CORNER, CELL)


# Stale records refused by the writer

@pytest.mark.parametrize("key, source", [
    ("voltage", "tt"),
    ("temperature", "wcs"),
    ("process", "tt"),
])
def test_record_from_another_corner_is_refused(build, tmp_path, key, source):
    stale = getattr(corner_named(source), key)
    fresh = getattr(corner_named(CORNER), key)
    assert stale != fresh
    edit_record(build, CORNER, lambda record: record["conditions"].update({key: stale}))

    with pytest.raises(ApcornerError) as caught:
        liberty.write_cell(CELL, CORNER, build, tmp_path / "lib")
    assert_names_only(str(caught.value), key, stale, fresh, expected_conditions(build, CORNER))
    assert libraries(tmp_path / "lib") == []


def test_changed_model_digest_is_refused(build, tmp_path):
    stale = spice.digest_file(kit.model_path("tt"))
    fresh = spice.digest_file(kit.model_path(corner_named(CORNER).process))
    assert stale != fresh
    edit_record(build, CORNER, lambda record: record["conditions"].update(model_sha256=stale))

    with pytest.raises(ApcornerError) as caught:
        liberty.write_cell(CELL, CORNER, build, tmp_path / "lib")
    assert_names_only(str(caught.value), "model_sha256", stale, fresh, expected_conditions(build, CORNER))


def test_netlist_edited_after_the_run_is_refused(build, tmp_path):
    netlist = build / "netlists" / f"{CELL}.sp"
    stale = spice.digest_file(netlist)
    netlist.write_text(netlist.read_text() + "* edited after the run\n")

    with pytest.raises(ApcornerError) as caught:
        liberty.write_cell(CELL, CORNER, build, tmp_path / "lib")
    fresh = spice.digest_file(netlist)
    assert_names_only(str(caught.value), "netlist_sha256", stale, fresh, expected_conditions(build, CORNER))


@pytest.mark.parametrize("change", [
    pytest.param(lambda record: record.pop("conditions"), id="missing"),
    pytest.param(lambda record: record.update(conditions=None), id="null"),
])
def test_record_without_conditions_is_refused(build, tmp_path, change):
    edit_record(build, CORNER, change)

    with pytest.raises(ApcornerError) as caught:
        liberty.write_cell(CELL, CORNER, build, tmp_path / "lib")
    for key, value in expected_conditions(build, CORNER).items():
        assert f"{key} None against {value!r}" in str(caught.value)
    assert libraries(tmp_path / "lib") == []


# The lib command

def test_lib_writes_fresh_record(build, tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("APCORNER_BUILD", str(build))
    out = tmp_path / "lib"

    assert cli.main(["lib", "--corner", CORNER, "-o", str(out)]) == 0
    assert libraries(out) == [out / CORNER / f"{CELL}.lib"]
    assert capsys.readouterr().err == ""


@pytest.mark.parametrize("key, source", [
    ("voltage", "tt"),
    ("temperature", "wcs"),
    ("process", "bcf"),
])
def test_lib_refuses_stale_record(build, tmp_path, monkeypatch, capsys, key, source):
    stale = getattr(corner_named(source), key)
    fresh = getattr(corner_named(CORNER), key)
    edit_record(build, CORNER, lambda record: record["conditions"].update({key: stale}))
    monkeypatch.setenv("APCORNER_BUILD", str(build))
    out = tmp_path / "lib"

    assert cli.main(["lib", "--corner", CORNER, "-o", str(out)]) == 2
    streams = capsys.readouterr()
    assert streams.err.startswith("apcorner: error: stale results")
    assert_names_only(streams.err, key, stale, fresh, expected_conditions(build, CORNER))
    assert streams.out == ""
    assert libraries(out) == []


def test_lib_refuses_garbled_record(build, tmp_path, monkeypatch, capsys):
    path = store.path(build, CORNER, CELL)
    path.write_text("{" + path.read_text())
    monkeypatch.setenv("APCORNER_BUILD", str(build))
    out = tmp_path / "lib"

    assert cli.main(["lib", "--corner", CORNER, "-o", str(out)]) == 2
    assert "not readable JSON" in capsys.readouterr().err
    assert libraries(out) == []
