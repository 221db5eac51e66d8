"""The Liberty writer: one complete library a cell and corner, and the merge of a corner's cells."""

import itertools
import re
import zlib
from pathlib import Path

from . import __version__, cells, corners, decks, header, kit, store
from .measure import constraint
from .errors import ApcornerError

TABLE_ORDER = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
CONSTRAINT_ORDER = ("rise_constraint", "fall_constraint")
KIT_DELAY_TEMPLATE = "delay_template_7x7"
KIT_CONSTRAINT_TEMPLATE = "constraint_template_7x7"
KIT_PULSE_TEMPLATE = "mpw_constraint_template_7x7"
TIMING_ORDER = ("setup_rising", "hold_rising", "setup_falling", "hold_falling", "min_pulse_width")
INPUT_TOKENS = ("L", "H", "-")
STATE_TOKENS = ("L", "H", "-")
NEXT_TOKENS = ("L", "H", "N", "-", "X")


def fmt(value):
    return f"{value:.6g}"


def lef_area(cell, lef):
    """SIZE of the cell's MACRO in the kit's LEF, as an area in square microns."""
    text = Path(lef).read_text(encoding="utf-8")
    match = re.search(rf"^MACRO\s+{re.escape(cell)}\s*$(.*?)^END\s+{re.escape(cell)}\s*$", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise ApcornerError(f"{cell} has no MACRO in {Path(lef).name}")
    size = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", match.group(1), re.MULTILINE)
    if not size:
        raise ApcornerError(f"{cell} has no SIZE in {Path(lef).name}")
    return round(float(size.group(1)) * float(size.group(2)), 6)


def template_name(base, index_1, index_2, kit_template):
    """The kit's template name where the grid is the kit's, else a name made from the grid itself."""
    indices = (tuple(index_1),) if index_2 is None else (tuple(index_1), tuple(index_2))
    if tuple(tuple(index) for index in kit_template.indices) == indices:
        return kit_template.name
    if index_2 is None:
        signature = zlib.crc32(",".join(fmt(v) for v in index_1).encode())
        return f"{base}_{len(index_1)}_{signature:08x}"
    signature = zlib.crc32((",".join(fmt(v) for v in list(index_1) + ["|"] + list(index_2) if v != "|")
                            + f"/{len(index_1)}").encode())
    return f"{base}_{len(index_1)}x{len(index_2)}_{signature:08x}"


def template_entry(name, variables, index_1, index_2):
    return {"name": name, "variables": list(variables), "index_1": [fmt(v) for v in index_1],
            "index_2": [fmt(v) for v in index_2] if index_2 is not None else None}


def rows_of(values, one_axis):
    return [[fmt(v) for v in values]] if one_axis else [[fmt(v) for v in row] for row in values]


def window_failures(record):
    """Refuse a cell whose setup and hold pairs do not all sum to a positive window."""
    constraints = record.get("constraints") or {}
    found = (constraints.get("windows") or {}).get("failed")
    if found:
        pairs = "; ".join(f"{item['pin']} {item['edge']} at {fmt(item['constrained_slew'])}/{fmt(item['related_slew'])} ps: "
                          f"setup {fmt(item['setup'])} + hold {fmt(item['hold'])} = {fmt(item['sum'])} ps" for item in found)
        raise ApcornerError(f"{record['cell']}: left out of the library, setup plus hold is not positive: {pairs}")


# tables whose model misses a check of ours; apcorner lib leaves them out of the written
# library, and each stands in signoff/pending by name with its measured error
LEFT_OUT = Path(__file__).resolve().parent.parent / "left_out.toml"
LEFT_OUT_KEYS = ("cell", "corner", "pin", "timing_type", "table", "error_ps", "check")


def read_left_out(path=LEFT_OUT):
    """The left-out tables as {(cell, corner, pin, timing_type, table): entry}; a missing file or a garbled entry fails."""
    path = Path(path)
    data = store.read_toml(path, f"list of left-out tables missing: {path}")
    unknown = sorted(set(data) - {"table"})
    if unknown:
        raise ApcornerError(f"{path}: unknown keys {', '.join(unknown)}")
    found = {}
    for number, entry in enumerate(data.get("table", []), 1):
        if not isinstance(entry, dict) or sorted(entry) != sorted(LEFT_OUT_KEYS):
            raise ApcornerError(f"{path}: table {number} needs exactly the keys {', '.join(LEFT_OUT_KEYS)}")
        if entry["table"] not in CONSTRAINT_ORDER:
            raise ApcornerError(f"{path}: table {number} names {entry['table']!r}, not a constraint table")
        if isinstance(entry["error_ps"], bool) or not isinstance(entry["error_ps"], (int, float)):
            raise ApcornerError(f"{path}: table {number} gives no measured error in ps")
        key = tuple(entry[name] for name in LEFT_OUT_KEYS[:5])
        if key in found:
            raise ApcornerError(f"{path}: table {number} is listed twice")
        found[key] = entry
    return found


# setup and hold classes whose values are measured after every history of the constrained input
HISTORY_TESTS = tuple(test for test in constraint.SETUP_TESTS + constraint.HOLD_TESTS if not test.startswith("latch_"))


def require_histories(cell, item):
    """Refuse a setup or hold table measured without the histories of its input."""
    if item.get("test") not in HISTORY_TESTS:
        return
    found = item.get("histories")
    if not isinstance(found, dict) or not isinstance(found.get("over"), list):
        raise ApcornerError(f"{cell}: {item['pin']} {item['timing_type']} {item['table']} was measured without the "
                            f"histories of its input; run apcorner sim again")


def constraint_groups(record, kind, lib_header, templates, corner_name=None, left_out=None):
    """Timing groups of the constraint tables by constrained pin, in a fixed order, without the left-out tables."""
    if not kind.constraints:
        return {}
    dropped = {key[2:] for key in (left_out or {}) if key[:2] == (record["cell"], corner_name)}
    constraints = record.get("constraints")
    if not constraints or not constraints.get("tables"):
        raise ApcornerError(f"{record['cell']}: the results hold no constraint tables; run apcorner sim again")
    if "windows" not in constraints:
        raise ApcornerError(f"{record['cell']}: the results hold no setup and hold window check")
    window_failures(record)
    wanted = {(arc.pin, arc.related, arc.timing_type) for arc in kind.constraints}
    needed = {(arc.pin, arc.related, arc.timing_type): [constraint.LIBERTY_TABLE[edge] for edge in constraint.edges_of(arc)]
              for arc in kind.constraints}
    groups = {}
    for item in constraints["tables"]:
        key = (item["pin"], item["related_pin"], item["timing_type"])
        if key not in wanted:
            raise ApcornerError(f"{record['cell']}: a stored {item['timing_type']} table of {item['pin']} is not an arc "
                                f"of its cell description")
        require_histories(record["cell"], item)
        one_axis = item.get("index_2") is None
        kit_name = KIT_PULSE_TEMPLATE if one_axis else KIT_CONSTRAINT_TEMPLATE
        base = "mpw_constraint_template" if one_axis else "constraint_template"
        name = template_name(base, item["index_1"], item.get("index_2"), lib_header.templates[kit_name])
        templates[name] = template_entry(name, item["variables"], item["index_1"], item.get("index_2"))
        groups.setdefault(key, {})[item["table"]] = {
            "name": item["table"], "template": name, "index_1": [fmt(v) for v in item["index_1"]],
            "index_2": [fmt(v) for v in item["index_2"]] if not one_axis else None,
            "rows": rows_of(item["values"], one_axis)}
    missing = sorted(wanted - set(groups))
    if missing:
        raise ApcornerError(f"{record['cell']}: no stored tables for {', '.join(' '.join(key) for key in missing)}")
    stored = {(key[0], key[2], name) for key, tables in groups.items() for name in tables}
    unknown = sorted(dropped - stored)
    if unknown:
        raise ApcornerError(f"{record['cell']} at {corner_name}: the left-out list names tables it does not have: "
                            f"{'; '.join(' '.join(key) for key in unknown)}")
    by_pin = {}
    for key in sorted(groups, key=lambda key: (key[0], TIMING_ORDER.index(key[2]) if key[2] in TIMING_ORDER else 99)):
        tables = groups[key]
        absent = [name for name in needed[key] if name not in tables]
        extra = [name for name in tables if name not in needed[key]]
        if extra:
            raise ApcornerError(f"{record['cell']}: {key[2]} of {key[0]} has a {', '.join(extra)} that its arc does not measure")
        if absent:
            raise ApcornerError(f"{record['cell']}: {key[2]} of {key[0]} lacks {', '.join(absent)}")
        kept = [tables[name] for name in CONSTRAINT_ORDER if name in tables and (key[0], key[2], name) not in dropped]
        if kept:
            by_pin.setdefault(key[0], []).append({
                "related_pin": key[1], "timing_type": key[2], "timing_sense": None, "tables": kept})
    return by_pin


def row_fields(cell, number, row, inputs, outputs):
    """The input, current-state and next-state tokens of one statetable row, or an error naming the row."""
    fields = row.split(":") if isinstance(row, str) else list(row)
    shown = " : ".join(str(field).strip() for field in fields)
    where = f"{cell}: statetable row {number} ({shown})"
    if len(fields) != 3:
        raise ApcornerError(f"{where} has {len(fields)} colon fields, not 3 (inputs : current state : next state)")
    tokens = [str(field).split() for field in fields]
    for name, found, pins, allowed in (("input", tokens[0], inputs, INPUT_TOKENS),
                                       ("current-state", tokens[1], outputs, STATE_TOKENS),
                                       ("next-state", tokens[2], outputs, NEXT_TOKENS)):
        if len(found) != len(pins):
            raise ApcornerError(f"{where} has {len(found)} {name} tokens for {len(pins)} pins ({' '.join(pins)})")
        for pin, token in zip(pins, found):
            if token not in allowed:
                raise ApcornerError(f"{where}: {name} token {token} of {pin} is not one of {', '.join(allowed)}")
    return tokens


def statetable_context(cell, kind):
    """The statetable group of a cell kind, refused unless every input and state vector meets exactly one row."""
    table = kind.statetable
    if not table:
        return None
    inputs, outputs = tuple(table["inputs"]), tuple(table["outputs"])
    rows = [row_fields(cell, number, row, inputs, outputs) for number, row in enumerate(table["rows"], 1)]
    for vector in itertools.product("LH", repeat=len(inputs) + len(outputs)):
        matched = [number for number, tokens in enumerate(rows, 1)
                   if all(token in ("-", level) for token, level in zip(tokens[0] + tokens[1], vector))]
        named = " ".join(f"{pin}={level}" for pin, level in zip(inputs + outputs, vector))
        if not matched:
            raise ApcornerError(f"{cell}: no statetable row covers {named}")
        if len(matched) > 1:
            raise ApcornerError(f"{cell}: statetable rows {' and '.join(map(str, matched))} both cover {named}")
    return {"inputs": " ".join(inputs), "outputs": " ".join(outputs),
            "rows": [" : ".join(" ".join(field) for field in tokens) for tokens in rows]}


def cell_context(record, kind, area, lib_header, corner_name=None, left_out=None):
    """What the cell template needs, from one results record, without the tables left out at corner_name."""
    kit_template = lib_header.templates[KIT_DELAY_TEMPLATE]
    templates = {}
    arcs_by_pin = {}
    for arc in record["arcs"]:
        name = template_name("delay_template", arc["index_1"], arc["index_2"], kit_template)
        templates[name] = template_entry(name, arc["variables"], arc["index_1"], arc["index_2"])
        index_1 = [fmt(v) for v in arc["index_1"]]
        index_2 = [fmt(v) for v in arc["index_2"]]
        arcs_by_pin.setdefault(arc["pin"], []).append({
            "related_pin": arc["related_pin"],
            "timing_sense": arc["timing_sense"],
            "timing_type": arc["timing_type"],
            "tables": [{"name": table, "template": name, "index_1": index_1, "index_2": index_2,
                        "rows": [[fmt(v) for v in row] for row in arc["tables"][table]]} for table in TABLE_ORDER],
        })
    for pin_name, groups in constraint_groups(record, kind, lib_header, templates, corner_name, left_out).items():
        arcs_by_pin.setdefault(pin_name, []).extend(groups)
    statetable = statetable_context(record["cell"], kind)
    pins = []
    for pin in kind.pins:
        entry = {"name": pin.name, "direction": pin.direction, "clock": pin.clock, "function": pin.function,
                 "state_function": pin.state_function, "internal_node": pin.internal_node,
                 "clock_gate": pin.clock_gate, "capacitance": None, "max_capacitance": None,
                 "arcs": arcs_by_pin.get(pin.name, [])}
        if pin.direction == "input":
            if pin.name not in record["capacitance"]:
                raise ApcornerError(f"{record['cell']}: no capacitance measured for input {pin.name}")
            cap = record["capacitance"][pin.name]
            entry["capacitance"] = {"value": fmt(max(cap["rise"], cap["fall"])), "rise": fmt(cap["rise"]),
                                    "fall": fmt(cap["fall"])}
        else:
            loads = [max(arc["index_2"]) for arc in record["arcs"] if arc["pin"] == pin.name]
            if loads:
                entry["max_capacitance"] = fmt(max(loads))
        pins.append(entry)
    return {"area": fmt(area), "ff": kind.ff, "latch": kind.latch, "statetable": statetable,
            "clock_gating": kind.clock_gating, "pins": pins}, templates


def library_context(name, corner, lib_header, templates, cell_texts):
    thresholds = [(key, fmt(lib_header.thresholds[key])) for key in header.THRESHOLDS]
    slews = lib_header.templates[KIT_DELAY_TEMPLATE].indices[0]
    return {
        "name": name,
        "version": __version__,
        "corner": corner,
        "units": lib_header.units,
        "load_unit": (fmt(lib_header.capacitive_load_unit[0]), lib_header.capacitive_load_unit[1]),
        "thresholds": thresholds,
        "slew_derate": fmt(lib_header.slew_derate),
        "max_transition": fmt(max(slews)),
        "templates": [templates[key] for key in sorted(templates)],
        "cells": cell_texts,
    }


def write_cell(cell, corner_name, build, out, left_out_path=LEFT_OUT):
    code = kit.flavour(cell)
    lib_header = header.read(kit.header_path(code))
    corner = corners.get(corner_name, lib_header.nom_voltage)
    kind = cells.kind(cell)
    record = store.read(build, corner.name, cell)
    netlist = Path(build) / "netlists" / f"{cell}.sp"
    if not netlist.is_file():
        raise ApcornerError(f"{netlist} is missing; run apcorner sim first")
    expected = store.conditions(corner, cell, netlist, kit.model_path(corner.process), kit.osdi_path())
    store.check_fresh(record, expected)

    env = decks.environment()
    area = lef_area(cell, kit.lef_path(code))
    left_out = read_left_out(left_out_path)
    for key, entry in left_out.items():
        if key[:2] == (cell, corner.name):
            print(f"{cell} {corner.name}: {key[2]} {key[3]} {key[4]} left out of the library, "
                  f"{entry['check']} misses by {entry['error_ps']:+g} ps")
    context, templates = cell_context(record, kind, area, lib_header, corner.name, left_out)
    cell_text = env.get_template("liberty/cell.lib.j2").render(cell=cell, max_transition=fmt(max(
        lib_header.templates[KIT_DELAY_TEMPLATE].indices[0])), **context)
    text = env.get_template("liberty/library.lib.j2").render(
        **library_context(f"apcorner_{corner.name}_{cell}", corner, lib_header, templates, [cell_text.rstrip("\n")]))
    target = Path(out) / corner.name / f"{cell}.lib"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    return target


CELL_START = re.compile(r"^  cell \(", re.MULTILINE)
WRITTEN_AT = re.compile(r"^/\* \S+: written by apcorner from its own ngspice runs, corner (\S+) \*/$", re.MULTILINE)
TEMPLATE_BLOCK = re.compile(r"^  lu_table_template \((\S+)\) \{\n.*?^  \}\n", re.MULTILINE | re.DOTALL)


def split(text, where):
    """Header, template blocks by name, and cell text of one library that this writer made."""
    match = CELL_START.search(text)
    if not match or not text.rstrip().endswith("}"):
        raise ApcornerError(f"{where}: not a library written by apcorner")
    head = text[: match.start()]
    body = text[match.start():].rstrip()[:-1].rstrip("\n") + "\n"
    templates = {m.group(1): m.group(0) for m in TEMPLATE_BLOCK.finditer(head)}
    head = TEMPLATE_BLOCK.sub("", head)
    return head, templates, body


def merge(corner_name, paths, target):
    """One library under one header from the per-cell libraries of one corner."""
    if not paths:
        raise ApcornerError(f"no per-cell libraries to merge for {corner_name}")
    heads, templates, bodies = [], {}, []
    for path in sorted(paths, key=lambda item: Path(item).name):
        text = Path(path).read_text()
        written = WRITTEN_AT.match(text)
        if not written or written.group(1) != corner_name:
            found = written.group(1) if written else "no corner line"
            raise ApcornerError(f"{path}: written at {found}, not at {corner_name}")
        head, blocks, body = split(text, path)
        heads.append(re.sub(r"library \(\S+\)", "library (X)", re.sub(r"^/\*.*\*/\n", "", head)))
        for name, block in blocks.items():
            if name in templates and templates[name] != block:
                raise ApcornerError(f"{path}: template {name} differs from another cell's")
            templates[name] = block
        bodies.append(body)
    if len(set(heads)) != 1:
        raise ApcornerError(f"the libraries of {corner_name} have different headers")
    name = f"apcorner_asap7_{corner_name}"
    head = re.sub(r"library \(X\)", f"library ({name})", heads[0])
    head = f"/* {name}: merged by apcorner from {len(paths)} per-cell libraries, corner {corner_name} */\n" + head
    text = head + "".join(templates[key] for key in sorted(templates)) + "".join(bodies) + "}\n"
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    Path(target).write_text(text)
    return Path(target)
