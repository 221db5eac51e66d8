"""The results store: one JSON a cell and corner, with the conditions it was made at."""

import json
import os
import tomllib
from pathlib import Path

from . import spice
from .errors import ApcornerError


def path(build, corner, cell):
    return Path(build) / "sim" / corner / f"{cell}.json"


def conditions(corner, cell, netlist, model, osdi):
    return {
        "corner": corner.name,
        "process": corner.process,
        "voltage": corner.voltage,
        "temperature": corner.temperature,
        "model": Path(model).name,
        "model_sha256": spice.digest_file(model),
        "netlist_sha256": spice.digest_file(netlist),
        "osdi_sha256": spice.digest_file(osdi),
        "ngspice": spice.ngspice_release(),
        "cell": cell,
    }


def write(build, corner, cell, record):
    target = path(build, corner, cell)
    target.parent.mkdir(parents=True, exist_ok=True)
    temporary = target.with_name(f"{target.name}.{os.getpid()}.tmp")
    temporary.write_text(json.dumps(record, indent=1, sort_keys=True))
    temporary.replace(target)
    return target


def read(build, corner, cell):
    target = path(build, corner, cell)
    if not target.is_file():
        raise ApcornerError(f"no results for {cell} at {corner}: {target} (run apcorner sim first)")
    return read_json(target)


def check_fresh(record, expected):
    """Results made at other conditions than the corner table's are refused."""
    stored = record.get("conditions") or {}
    if not isinstance(stored, dict):
        raise ApcornerError(f"results for {expected['cell']} at {expected['corner']}: conditions is not a table")
    stale = [key for key, value in expected.items() if stored.get(key) != value]
    if stale:
        detail = ", ".join(f"{key} {stored.get(key)!r} against {expected[key]!r}" for key in stale)
        raise ApcornerError(f"stale results for {expected['cell']} at {expected['corner']}: {detail}")


def read_json(path):
    """A JSON file, or an error that names it when it is not readable JSON."""
    try:
        return json.loads(Path(path).read_text())
    except json.JSONDecodeError as error:
        raise ApcornerError(f"{path}: not readable JSON: {error}") from None


def read_toml(path, missing):
    """A TOML file; a missing file fails with the message missing, a garbled one with its parse error."""
    path = Path(path)
    if not path.is_file():
        raise ApcornerError(missing)
    try:
        return tomllib.loads(path.read_text(encoding="utf-8"))
    except tomllib.TOMLDecodeError as error:
        raise ApcornerError(f"{path}: not readable TOML: {error}") from None
