"""Thresholds, units and index grids from the kit's TT Liberty header."""

import re
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import parse_liberty

from .errors import ApcornerError

THRESHOLDS = (
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
)
UNITS = (
    "time_unit",
    "voltage_unit",
    "current_unit",
    "pulling_resistance_unit",
    "leakage_power_unit",
)
TEMPLATES = ("delay_template_7x7", "constraint_template_7x7", "mpw_constraint_template_7x7")


@dataclass(frozen=True)
class Template:
    name: str
    variables: tuple
    indices: tuple


@dataclass(frozen=True)
class Header:
    source: str
    thresholds: dict
    slew_derate: float
    units: dict
    capacitive_load_unit: tuple
    nom_voltage: float
    templates: dict

    def fraction(self, name):
        return self.thresholds[name] / 100.0


def _text(value):
    return str(value).strip().strip('"')


def _numbers(value, where):
    text = _text(value[0] if isinstance(value, list) else value)
    try:
        return tuple(float(item) for item in text.split(","))
    except ValueError:
        raise ApcornerError(f"{where}: index is not a list of numbers: {text!r}") from None


def header_text(path):
    """The library text up to its first cell, closed, so that no table is parsed."""
    text = Path(path).read_text(encoding="utf-8")
    match = re.search(r"^\s*cell\s*\(", text, flags=re.MULTILINE)
    if match:
        text = text[: match.start()] + "}\n"
    return text


def read(path):
    try:
        library = parse_liberty(header_text(path))
    except ApcornerError:
        raise
    except Exception as error:
        raise ApcornerError(f"{path}: Liberty header does not parse: {error}") from None
    where = Path(path).name

    def need(name):
        value = library.get(name)
        if value is None:
            raise ApcornerError(f"{where}: header lacks {name}")
        return value

    thresholds = {name: float(need(name)) for name in THRESHOLDS}
    slew_derate = float(need("slew_derate_from_library"))
    units = {name: _text(need(name)) for name in UNITS}
    load_unit = need("capacitive_load_unit")
    load_unit = (float(load_unit[0]), _text(load_unit[1]))
    nom_voltage = float(need("nom_voltage"))

    found = {group.args[0]: group for group in library.get_groups("lu_table_template")}
    templates = {}
    for name in TEMPLATES:
        if name not in found:
            raise ApcornerError(f"{where}: header lacks lu_table_template {name}")
        group = found[name]
        variables = []
        indices = []
        for axis in (1, 2, 3):
            variable = group.get(f"variable_{axis}")
            if variable is None:
                break
            index = group.get(f"index_{axis}")
            if index is None:
                raise ApcornerError(f"{where}: {name} lacks index_{axis}")
            variables.append(_text(variable))
            indices.append(_numbers(index, f"{where} {name} index_{axis}"))
        if not variables:
            raise ApcornerError(f"{where}: {name} has no variables")
        templates[name] = Template(name, tuple(variables), tuple(indices))

    return Header(
        source=str(path),
        thresholds=thresholds,
        slew_derate=slew_derate,
        units=units,
        capacitive_load_unit=load_unit,
        nom_voltage=nom_voltage,
        templates=templates,
    )
