"""Nodes of one subcircuit in a flat SPICE netlist, such as signoff's extraction."""

from pathlib import Path


class NetlistError(ValueError):
    pass


def _lines(text):
    """Logical lines, with '+' continuations joined and comments dropped."""
    joined = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise NetlistError("continuation line before any element")
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def _element_nodes(words):
    kind = words[0][0].lower()
    if kind in "rc":
        if len(words) < 4:
            raise NetlistError(f"short {words[0]} line")
        return words[1:3]
    if kind == "x":
        positional = [word for word in words[1:] if "=" not in word]
        if len(positional) < 2:
            raise NetlistError(f"{words[0]} has no nodes")
        return positional[:-1]
    raise NetlistError(f"cannot read element {words[0]}")


def subckt_nodes(text, cell):
    """Every node of .subckt cell, in lower case, its ports included."""
    nodes, inside = set(), False
    for line in _lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise NetlistError(".subckt line without a name")
            if words[1] == cell:
                inside = True
                nodes.update(word.lower() for word in words[2:])
        elif keyword == ".ends":
            if inside:
                return nodes
        elif inside:
            nodes.update(node.lower() for node in _element_nodes(words))
    if inside:
        raise NetlistError(f"subcircuit {cell} has no .ends")
    raise NetlistError(f"no subcircuit {cell}")


def subckt_transistors(text, cell):
    """Drain, gate and source of every sky130 transistor of .subckt cell."""
    found, inside = [], False
    for line in _lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == cell
        elif keyword == ".ends":
            inside = False
        elif inside and keyword[0] == "x" and "sky130_fd_pr__" in line:
            nodes = _element_nodes(words)
            if len(nodes) < 4:
                raise NetlistError(f"{words[0]} has fewer than four nodes")
            found.append(tuple(nodes[:3]))
    if not found:
        raise NetlistError(f"no transistors in a subcircuit {cell}")
    return found


def missing_nodes(path, cell, names):
    """The names, in their own spelling, that are not nodes of the cell's netlist."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"no netlist at {path}")
    nodes = subckt_nodes(path.read_text(), cell)
    return sorted(name for name in names if name.lower() not in nodes)
