"""Kit access: cell names, netlist extraction and the OSDI rewrite.

A cell is taken from the kit's `.sp` netlist of its threshold flavour with all of
its `PM_` parasitic subcircuits. Each transistor is renamed with an `N` prefix and
loses its `W=` parameter, because BSIM-CMG sizes by `nfin`; nothing else changes.
"""

import difflib
import os
import re
from pathlib import Path

from .errors import ApcornerError

FLAVOURS = {"R": "RVT", "L": "LVT", "SL": "SLVT"}
CELL_NAME = re.compile(r"^[A-Za-z0-9_]+_ASAP7_75t_(R|L|SL)$")
ASYNC_PINS = {"RESETN", "SETN"}
ASYNC_WORDS = re.compile(r"ASYNC|ASR", re.IGNORECASE)
SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.IGNORECASE)


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ApcornerError("PDK_ROOT is not set")
    return Path(root)


def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home:
        raise ApcornerError("FLOW_HOME is not set")
    return Path(home)


def flavour(cell):
    match = CELL_NAME.match(cell)
    if not match:
        raise ApcornerError(f"{cell}: not an ASAP7 7.5-track cell name (NAME_ASAP7_75t_R, _L or _SL)")
    return match.group(1)


def netlist_path(flavour_code, root=None):
    root = Path(root) if root else pdk_root()
    path = root / "asap7" / "netlist" / f"asap7sc7p5t_28_{flavour_code}.sp"
    if not path.is_file():
        raise ApcornerError(f"kit netlist missing: {path}")
    return path


def model_path(process, root=None):
    root = Path(root) if root else pdk_root()
    path = root / "asap7" / "models" / "ngspice" / f"7nm_{process.upper()}.pm"
    if not path.is_file():
        raise ApcornerError(f"kit model file missing: {path}")
    return path


def osdi_path(root=None):
    root = Path(root) if root else pdk_root()
    path = root / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
    if not path.is_file():
        raise ApcornerError(f"kit OSDI library missing: {path}")
    return path


def header_path(flavour_code, home=None):
    home = Path(home) if home else flow_home()
    name = f"asap7sc7p5t_SEQ_{FLAVOURS[flavour_code]}_TT_nldm_220123.lib"
    path = home / "platforms" / "asap7" / "lib" / "NLDM" / name
    if not path.is_file():
        raise ApcornerError(f"kit TT Liberty missing: {path}")
    return path


def lef_path(flavour_code, home=None):
    home = Path(home) if home else flow_home()
    path = home / "platforms" / "asap7" / "lef" / f"asap7sc7p5t_28_{flavour_code}_1x_220121a.lef"
    if not path.is_file():
        raise ApcornerError(f"kit LEF missing: {path}")
    return path


def read_blocks(path):
    """Subcircuit blocks of a netlist by name, continuation lines joined as written."""
    blocks = {}
    name = None
    lines = []
    with open(path, encoding="utf-8", errors="strict") as handle:
        for line in handle:
            line = line.rstrip("\n")
            if name is None:
                match = SUBCKT.match(line)
                if match:
                    name = match.group(1)
                    lines = [line]
                continue
            lines.append(line)
            if line.lower().startswith(".ends"):
                blocks[name] = lines
                name = None
    if name is not None:
        raise ApcornerError(f"{path}: subcircuit {name} has no .ends")
    return blocks


def cell_names(path):
    return sorted(name for name in read_blocks(path) if not name.startswith("PM_"))


def rewrite_transistors(lines):
    """N prefix on every transistor instance and no W= on it, continuation lines included."""
    out = []
    in_device = False
    for line in lines:
        if line[:1] in ("M", "m"):
            in_device = True
            line = "N" + line
        elif not line.startswith("+"):
            in_device = False
        if in_device:
            line = re.sub(r"\s+W=\S+", "", line, flags=re.IGNORECASE)
        out.append(line)
    return out


def extract(cell, root=None):
    """The cell's subcircuit and its PM_ subcircuits, rewritten for the OSDI model."""
    code = flavour(cell)
    path = netlist_path(code, root)
    blocks = read_blocks(path)
    if cell not in blocks:
        raise ApcornerError(f"{cell} is not in {path.name}; nearest kit names: {nearest(cell, blocks)}")
    parasitic = sorted(name for name in blocks if name.startswith(f"PM_{cell}%"))
    text = []
    for name in parasitic:
        text.extend(blocks[name])
        text.append("")
    text.extend(rewrite_transistors(blocks[cell]))
    return "\n".join(text) + "\n"


def joined_lines(lines):
    """Lines of a block with their continuation lines joined."""
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def block_nets(lines):
    """Nets named by the devices and instances of one subcircuit block, in the order found."""
    nets = {}
    for line in joined_lines(lines[1:-1]):
        words = line.split("$", 1)[0].split()
        if not words:
            continue
        first = words[0][0].lower()
        if first == "n":
            found = words[1:5]
        elif first == "x":
            found = words[1:-1]
        elif first in "crl":
            found = words[1:3]
        else:
            continue
        nets.update(dict.fromkeys(found))
    return [net for net in nets if net != "0"]


def cell_nodes(netlist, cell):
    """Every node that ngspice solves under one instance of the cell, named from inside it.

    These are the nets of the cell's own subcircuit that are not ports, then the nets
    inside each parasitic network (instance name, a dot, the net), so that a start can
    set every node of the cell.
    """
    blocks = read_blocks(netlist)
    if cell not in blocks:
        raise ApcornerError(f"{cell} is not in {Path(netlist).name}")
    ports = {port.lower() for port in block_ports(blocks[cell])}
    nodes = [net for net in block_nets(blocks[cell]) if net.lower() not in ports]
    for line in joined_lines(blocks[cell][1:-1]):
        words = line.split("$", 1)[0].split()
        if not words or words[0][0].lower() != "x":
            continue
        name, model = words[0], words[-1]
        if model not in blocks:
            raise ApcornerError(f"{cell}: instance {name} names {model}, which is not in {Path(netlist).name}")
        inner = {port.lower() for port in block_ports(blocks[model])}
        nodes += [f"{name}.{net}" for net in block_nets(blocks[model]) if net.lower() not in inner]
    if not nodes:
        raise ApcornerError(f"{cell} in {Path(netlist).name} has no internal nodes")
    return nodes


def block_ports(lines):
    """Port order of one subcircuit block, continuation lines joined."""
    header = [lines[0]]
    for line in lines[1:]:
        if not line.startswith("+"):
            break
        header.append(line[1:])
    return " ".join(header).split()[2:]


def internal_nets(netlist, cell):
    """Terminal nets of the cell's own transistors that are not ports, as named inside the cell."""
    blocks = read_blocks(netlist)
    if cell not in blocks:
        raise ApcornerError(f"{cell} is not in {Path(netlist).name}")
    lines = blocks[cell]
    nets = set()
    for line in lines:
        if line[:2].upper() == "NM":
            nets.update(line.split()[1:4])
    if not nets:
        raise ApcornerError(f"{cell} in {Path(netlist).name} has no rewritten transistors")
    return sorted(nets - set(block_ports(lines)))


def nearest(cell, blocks):
    """Kit names close to a missing one; a name asking for an asynchronous flop gets the kit's own first.

    The kit's asynchronous flops (DFFASRHQNx1) share too few letters with names such as
    ASYNC_DFFHx1 for a plain string match to offer them.
    """
    names = [name for name in blocks if not name.startswith("PM_")]
    found = []
    if ASYNC_WORDS.search(cell.split("_ASAP7_")[0]):
        found = [name for name in names if ASYNC_PINS & set(block_ports(blocks[name]))]
    found += [name for name in difflib.get_close_matches(cell, names, n=5, cutoff=0.6) if name not in found]
    return ", ".join(found) if found else "none close"


def ports(cell, root=None):
    """Port order of the kit subcircuit."""
    code = flavour(cell)
    blocks = read_blocks(netlist_path(code, root))
    if cell not in blocks:
        raise ApcornerError(f"{cell} is not in the kit netlist")
    return block_ports(blocks[cell])


def read_cells_file(path):
    """Cell names, one a line; blank lines and # comments allowed."""
    path = Path(path)
    if not path.is_file():
        raise ApcornerError(f"cells file missing: {path}")
    names = []
    for number, line in enumerate(path.read_text(encoding="utf-8").splitlines(), 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        if len(text.split()) != 1 or not re.fullmatch(r"[A-Za-z0-9_]+", text):
            raise ApcornerError(f"{path}:{number}: not a cell name: {line.strip()!r}")
        names.append(text)
    if not names:
        raise ApcornerError(f"{path}: no cell names")
    return names
