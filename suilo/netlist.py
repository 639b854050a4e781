import re
from pathlib import Path

TERMINALS = {"sg13_lv_nmos": "dgsb", "sg13_lv_pmos": "dgsb", "sg13_hv_nmos": "dgsb", "sg13_hv_pmos": "dgsb",
             "npn13g2": "cbes", "npn13g2v": "cbes"}
GROUNDS = {"0", "gnd"}
# element lines the walk passes over: plain passives, sources and the bench's model diodes carry no
# limit of the rows; any other element (a plain mos, bipolar or behavioural source) stops the walk
HANDLED = set("rclkvid")
# kit passives carry no voltage limit of the rows
PASSIVES = {"cparasitic", "rparasitic", "rppd", "rsil", "rhigh", "cap_cmim", "cap_rfcmim", "dantenna", "dpantenna",
            "diodevdd_2kv", "diodevss_2kv", "diodevdd_4kv", "diodevss_4kv"}


def logical_lines(text):
    """SPICE lines with continuations joined and comments dropped, lower case."""
    lines = []
    for raw in text.lower().splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return lines


def subcircuits(text):
    """Each .subckt's ports, instance lines and other element lines."""
    cells, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        if words[0] == ".subckt":
            ports = [word for word in words[2:] if "=" not in word]
            current = cells[words[1]] = {"ports": ports, "lines": [], "others": []}
        elif words[0] == ".ends":
            current = None
        elif current is not None and words[0][0] == "x":
            current["lines"].append(words)
        elif current is not None and words[0][0] not in HANDLED and not words[0].startswith("."):
            current["others"].append(words)
    return cells


def instance(words, cells):
    """The subcircuit name and nodes of an X line."""
    positional = [word for word in words[1:] if "=" not in word]
    for cut in range(len(positional), 0, -1):
        name = positional[cut - 1]
        if name in cells or name in TERMINALS or name in PASSIVES:
            return name, positional[:cut - 1]
    raise ValueError(f"{words[0]}: no known subcircuit on the line")


def instances(text, top_line, opaque=()):
    """Every instance below one instance line: (path, cell, {port: saved node name}).

    Cells named in opaque are listed but not entered."""
    cells = subcircuits(text)
    found = []

    def walk(words, path, mapping):
        name, nodes = instance(words, cells)
        if name in PASSIVES:
            return
        here = f"{path}.{words[0]}" if path else words[0]
        resolved = ["0" if node in GROUNDS else mapping.get(node, f"{path}.{node}" if path else node) for node in nodes]
        if name in TERMINALS:
            if len(resolved) != len(TERMINALS[name]):
                raise ValueError(f"{here}: {len(resolved)} nodes for a {name}")
            found.append((here, name, dict(zip(TERMINALS[name], resolved))))
            return
        cell = cells[name]
        if len(resolved) != len(cell["ports"]):
            raise ValueError(f"{here}: {len(resolved)} nodes for the {len(cell['ports'])} ports of {name}")
        inner = dict(zip(cell["ports"], resolved))
        found.append((here, name, inner))
        if name in opaque:
            return
        if cell["others"]:
            raise ValueError(f"{here}: {name} holds a line the walk cannot read: {' '.join(cell['others'][0])}")
        for line in cell["lines"]:
            walk(line, here, inner)

    walk(logical_lines(top_line)[0].split(), "", {})
    return found


def devices(text, top_line, opaque=()):
    """Every kit MOS and HBT below one instance line, with the saved node name of each terminal."""
    return {path: (name, nodes) for path, name, nodes in instances(text, top_line, opaque) if name in TERMINALS}


def header_params(header, names):
    """Values of the named .param lines of a corner's header."""
    text = Path(header).read_text().lower()
    values = {}
    for name in names:
        found = re.search(rf"^\s*\.param\s+{name}\s*=\s*([0-9.eE+-]+)", text, re.M)
        if not found:
            raise ValueError(f"{header}: no .param {name}")
        values[name] = float(found[1])
    return values


def mismatch_sample(header):
    """Whether a corner's header draws device mismatch: any of its model sections is a mismatch one."""
    sections = re.findall(r"^\s*\.lib\s+\S+\s+(\S+)", Path(header).read_text().lower(), re.M)
    if not sections:
        raise ValueError(f"{header}: no .lib line")
    return any(section.endswith("_mismatch") for section in sections)
