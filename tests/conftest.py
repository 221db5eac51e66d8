"""Shared kit facts, a rewritten netlist in a temporary folder, and fake results records."""

from pathlib import Path

import pytest

from apcorner import corners, header, kit, store

CELL = "DFFHQNx1_ASAP7_75t_R"
CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture(scope="session")
def lib_header():
    return header.read(kit.header_path("R"))


@pytest.fixture
def netlist(tmp_path):
    path = tmp_path / f"{CELL}.sp"
    path.write_text(kit.extract(CELL))
    return path


def distinct_grid(base, rows, columns):
    """A table whose every value differs from every value of a grid with another base."""
    return [[base + 10 * i + 0.1 * j for j in range(columns)] for i in range(rows)]


def write_fake_record(build, cell, corner_name, slews=None):
    """A results record with distinct numbers, stored as `apcorner sim` would, with its netlist."""
    lib_header = header.read(kit.header_path(kit.flavour(cell)))
    corner = corners.get(corner_name, lib_header.nom_voltage)
    template = lib_header.templates["delay_template_7x7"]
    slews = list(slews or template.indices[0])
    loads = list(template.indices[1])

    netlist = Path(build) / "netlists" / f"{cell}.sp"
    netlist.parent.mkdir(parents=True, exist_ok=True)
    netlist.write_text(f"* {cell}: stand-in netlist for a fake record\n")

    tables = {
        name: distinct_grid(base, len(slews), len(loads))
        for name, base in (("cell_rise", 100), ("cell_fall", 200), ("rise_transition", 300), ("fall_transition", 400))
    }
    record = {
        "cell": cell,
        "conditions": store.conditions(corner, cell, netlist, kit.model_path(corner.process), kit.osdi_path()),
        "arcs": [{
            "related_pin": "CLK",
            "pin": "QN",
            "timing_type": "rising_edge",
            "timing_sense": "non_unate",
            "template": template.name,
            "variables": list(template.variables),
            "index_1": slews,
            "index_2": loads,
            "tables": tables,
        }],
        "capacitance": {"CLK": {"rise": 0.41, "fall": 0.39}, "D": {"rise": 0.52, "fall": 0.5}},
        "constraints": fake_constraints(lib_header),
    }
    store.write(build, corner.name, cell, record)
    return record


# the part of a setup or hold table's histories that apcorner lib reads
FAKE_HISTORIES = {"names": ["still", "toggled"], "spread_ps": 2.0, "over": []}


def fake_constraints(lib_header):
    """Setup, hold and pulse-width tables of distinct values whose setup and hold pairs all sum positive."""
    constraint = lib_header.templates["constraint_template_7x7"]
    pulse = lib_header.templates["mpw_constraint_template_7x7"]
    index_1, index_2 = (list(index) for index in constraint.indices)
    tables = []
    for timing_type, test, bases in (("setup_rising", "flop_setup", (20, 30)), ("hold_rising", "flop_hold", (-5, 1))):
        for table, edge, base in zip(("rise_constraint", "fall_constraint"), ("rise", "fall"), bases):
            tables.append({"pin": "D", "related_pin": "CLK", "timing_type": timing_type, "test": test,
                           "table": table, "edge": edge, "variables": list(constraint.variables),
                           "index_1": index_1, "index_2": index_2,
                           "values": [[base + 0.5 * i + 0.01 * j for j in range(len(index_2))]
                                      for i in range(len(index_1))], "histories": FAKE_HISTORIES})
    for table, edge, base in (("rise_constraint", "rise", 40), ("fall_constraint", "fall", 25)):
        tables.append({"pin": "CLK", "related_pin": "CLK", "timing_type": "min_pulse_width", "test": "flop_pulse",
                       "table": table, "edge": edge, "variables": list(pulse.variables),
                       "index_1": list(pulse.indices[0]),
                       "values": [base + 0.3 * i for i in range(len(pulse.indices[0]))]})
    return {"tables": tables, "windows": {"checked": 98, "failed": []}}


def write_fake_icg_record(build, corner_name, cell="ICGx1_ASAP7_75t_R"):
    """A clock gate's results record with its own distinct numbers, stored with a stand-in netlist."""
    lib_header = header.read(kit.header_path(kit.flavour(cell)))
    corner = corners.get(corner_name, lib_header.nom_voltage)
    template = lib_header.templates["delay_template_7x7"]
    slews, loads = (list(index) for index in template.indices)

    netlist = Path(build) / "netlists" / f"{cell}.sp"
    netlist.parent.mkdir(parents=True, exist_ok=True)
    netlist.write_text(f"* {cell}: stand-in netlist for a fake record\n")

    tables = {
        name: distinct_grid(base, len(slews), len(loads))
        for name, base in (("cell_rise", 150), ("cell_fall", 250), ("rise_transition", 350), ("fall_transition", 450))
    }
    record = {
        "cell": cell,
        "conditions": store.conditions(corner, cell, netlist, kit.model_path(corner.process), kit.osdi_path()),
        "arcs": [{
            "related_pin": "CLK",
            "pin": "GCLK",
            "timing_type": "combinational",
            "timing_sense": "positive_unate",
            "template": template.name,
            "variables": list(template.variables),
            "index_1": slews,
            "index_2": loads,
            "tables": tables,
        }],
        "capacitance": {"CLK": {"rise": 0.63, "fall": 0.61}, "ENA": {"rise": 0.27, "fall": 0.29},
                        "SE": {"rise": 0.22, "fall": 0.21}},
        "constraints": fake_gate_constraints(lib_header),
    }
    store.write(build, corner.name, cell, record)
    return record


def fake_gate_constraints(lib_header):
    """Gate setup and hold of ENA and SE, and the CLK pulse width, with every setup and hold pair summing positive."""
    constraint = lib_header.templates["constraint_template_7x7"]
    pulse = lib_header.templates["mpw_constraint_template_7x7"]
    index_1, index_2 = (list(index) for index in constraint.indices)
    tables = []
    for pin, offset in (("ENA", 0.0), ("SE", 3.0)):
        for timing_type, test, bases in (("setup_rising", "gate_setup", (14, 18)),
                                         ("hold_rising", "gate_hold", (-4, 2))):
            for table, edge, base in zip(("rise_constraint", "fall_constraint"), ("rise", "fall"), bases):
                tables.append({"pin": pin, "related_pin": "CLK", "timing_type": timing_type, "test": test,
                               "table": table, "edge": edge, "variables": list(constraint.variables),
                               "index_1": index_1, "index_2": index_2,
                               "values": [[base + offset + 0.7 * i + 0.03 * j for j in range(len(index_2))]
                                          for i in range(len(index_1))], "histories": FAKE_HISTORIES})
    for table, edge, base in (("rise_constraint", "rise", 36), ("fall_constraint", "fall", 23)):
        tables.append({"pin": "CLK", "related_pin": "CLK", "timing_type": "min_pulse_width", "test": "gate_pulse",
                       "table": table, "edge": edge, "variables": list(pulse.variables),
                       "index_1": list(pulse.indices[0]),
                       "values": [base + 0.4 * i for i in range(len(pulse.indices[0]))]})
    return {"tables": tables, "windows": {"checked": 98, "failed": []}}
