"""Blown links for the benches: a copy of the netlist in which chosen links are plain resistors.

ngspice cannot blow a fuse, so a bench that needs blown bits takes the virgin netlist that sign-off
gives and puts a resistor of the stated value in place of each chosen res_generic_po link. In a
schematic column the cells of those bits are made unique first. In an extracted column, which is
flat, the link of a row is the one res_generic_po between that row's labelled fuse node and SL; it
becomes an instance named like the schematic's cell, so that the resistor keeps the path
xcell<row>.rlink_blown in both. Anything unexpected in the netlist is an error, never a guess.
"""

import re

LINK_MODEL = "sky130_fd_pr__res_generic_po"


class NetlistError(ValueError):
    pass


def logical_lines(text):
    """Lines with continuations joined; comments and blank lines kept as they are."""
    lines = []
    for raw in text.split("\n"):
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def _words(line):
    return re.sub(r"\s*=\s*", "=", line.split(";")[0]).split()


def subcircuits(lines):
    """{lower-case name: (first line index, last line index, ports)}."""
    found, start = {}, None
    for index, line in enumerate(lines):
        words = _words(line)
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if start is not None:
                raise NetlistError(f"nested .subckt at line {index + 1}")
            if len(words) < 2:
                raise NetlistError(f".subckt without a name at line {index + 1}")
            start, name = index, words[1]
            ports = [word for word in words[2:] if "=" not in word and word.lower() != "params:"]
        elif keyword == ".ends":
            if start is None:
                raise NetlistError(f".ends without .subckt at line {index + 1}")
            if name.lower() in found:
                first, last, _ = found[name.lower()]
                if [line.strip().lower() for line in lines[first:last + 1]] != [line.strip().lower() for line in lines[start:index + 1]]:
                    raise NetlistError(f"{name} is defined twice, in different ways")
            else:
                found[name.lower()] = (start, index, ports)
            start = None
    if start is not None:
        raise NetlistError(f".subckt {name} has no .ends")
    return found


def _instance(words):
    """(name, nodes, subcircuit) of an X line; parameters are left out."""
    plain = [word for word in words[1:] if "=" not in word and word.lower() != "params:"]
    if not plain:
        raise NetlistError(f"instance {words[0]} names no subcircuit")
    return words[0], plain[:-1], plain[-1]


def _body(lines, table, name):
    if name.lower() not in table:
        raise NetlistError(f"the netlist has no .subckt {name}")
    start, end, ports = table[name.lower()]
    return start, end, ports


def _only_instance(lines, table, parent, child, port, net):
    """Index of the one instance of child in parent whose port connects to net."""
    start, end, _ = _body(lines, table, parent)
    child_ports = [word.lower() for word in _body(lines, table, child)[2]]
    if port.lower() not in child_ports:
        raise NetlistError(f"{child} has no port {port}")
    position, hits = child_ports.index(port.lower()), []
    for index in range(start + 1, end):
        words = _words(lines[index])
        if not words or words[0][0].lower() != "x":
            continue
        _, nodes, model = _instance(words)
        if model.lower() != child.lower():
            continue
        if len(nodes) != len(child_ports):
            raise NetlistError(f"{words[0]} in {parent} has {len(nodes)} nodes, {child} has {len(child_ports)} ports")
        if nodes[position].lower() == net.lower():
            hits.append(index)
    if len(hits) != 1:
        raise NetlistError(f"{len(hits)} instances of {child} in {parent} have {port} on {net}; exactly one must")
    return hits[0]


def _rename_instance(line, old, new):
    words = line.split()
    for place in range(len(words) - 1, 0, -1):
        if words[place].lower() == old.lower():
            words[place] = new
            return " ".join(words)
    raise NetlistError(f"no {old} in '{line}'")


def blown_cell(lines, table, cell, name, ohms):
    """Text of a copy of cell, named name, whose one link is a plain resistor."""
    start, end, _ = _body(lines, table, cell)
    links = []
    for index in range(start + 1, end):
        words = _words(lines[index])
        if words and not words[0].startswith("*") and words[0][0].lower() == "x":
            if _instance(words)[2].lower() == LINK_MODEL:
                links.append(index)
    if len(links) != 1:
        raise NetlistError(f"{cell} has {len(links)} {LINK_MODEL} links; exactly one must be there")
    copy = lines[start:end + 1]
    words = _words(copy[0])
    copy[0] = " ".join([words[0], name, *words[2:]])
    link_words = _words(lines[links[0]])
    _, nodes, _ = _instance(link_words)
    if len(nodes) != 2:
        raise NetlistError(f"link {link_words[0]} has {len(nodes)} nodes")
    copy[links[0] - start] = f"r{link_words[0][1:]}_blown {nodes[0]} {nodes[1]} {ohms}"
    copy[-1] = f".ends {name}"
    return "\n".join(copy)


def is_flat(lines, table, column, cell):
    """Whether the column is an extraction, with its links in its own body, rather than a schematic of cells."""
    start, end, _ = _body(lines, table, column)
    models = set()
    for index in range(start + 1, end):
        words = _words(lines[index])
        if words and not words[0].startswith("*") and words[0][0].lower() == "x":
            models.add(_instance(words)[2].lower())
    if cell.lower() in models:
        return False
    if LINK_MODEL in models:
        return True
    raise NetlistError(f"{column} holds neither {cell} instances nor {LINK_MODEL} links")


def fuse_nets(row):
    """Names that the extraction gives the fuse node of a row: the schematic's (cell instance xcell<row>), or its
    label FN<row> where LVS could not tell the nets apart."""
    return {f"xcell{row}_fn", f"fn{row}"}


def _flat_link(lines, start, end, row):
    """Index of the one link of an extracted column that joins the fuse node of row to SL."""
    fuse, hits = fuse_nets(row), []
    for index in range(start + 1, end):
        words = _words(lines[index])
        if not words or words[0].startswith("*") or words[0][0].lower() != "x":
            continue
        _, nodes, model = _instance(words)
        if model.lower() != LINK_MODEL:
            continue
        if len(nodes) != 2:
            raise NetlistError(f"link {words[0]} has {len(nodes)} nodes")
        nets = {node.lower() for node in nodes}
        if nets & fuse and "sl" in nets:
            hits.append(index)
    if len(hits) != 1:
        raise NetlistError(f"{len(hits)} {LINK_MODEL} links join the fuse node of row {row} ({' or '.join(sorted(fuse))}) "
                           "to SL in the extracted column; exactly one must")
    return hits[0]


def _flat_blown(lines, copy, start, end, row, name, ohms):
    """Puts an instance of a one-resistor subcircuit called name in place of the row's link, in copy; returns its text."""
    index = _flat_link(lines, start, end, row)
    instance = f"xcell{row}"
    if any((_words(line) or [""])[0].lower() == instance for line in lines[start + 1:end]):
        raise NetlistError(f"the extracted column already has an element called {instance}")
    nodes = _instance(_words(lines[index]))[1]
    fuse = next(node for node in nodes if node.lower() in fuse_nets(row))
    source = next(node for node in nodes if node is not fuse)
    copy[index - start] = f"{instance} {fuse} {source} {name}"
    return f".subckt {name} fn sl\nrlink_blown fn sl {ohms}\n.ends {name}"


def blow_column(text, rows, column="efuse_column", cell="efuse_cell"):
    """The netlist with the column's cells of the given rows blown in place: {row: ohms}."""
    lines = logical_lines(text)
    table = subcircuits(lines)
    added = []
    if is_flat(lines, table, column, cell):
        start, end, _ = _body(lines, table, column)
        copy = lines[start:end + 1]
        for row, ohms in sorted(rows.items()):
            added.append(_flat_blown(lines, copy, start, end, row, f"{cell}_link_r{row}", ohms))
        lines[start:end + 1] = copy
        return "\n".join(lines + [""] + added) + "\n"
    for row, ohms in sorted(rows.items()):
        index = _only_instance(lines, table, column, cell, "RWL", f"RWL{row}")
        name = f"{cell}_r{row}"
        added.append(blown_cell(lines, table, cell, name, ohms))
        lines[index] = _rename_instance(lines[index], cell, name)
    return "\n".join(lines + [""] + added) + "\n"


def blow_macro(text, bits, top="efuse128", column="efuse_column", cell="efuse_cell"):
    """The netlist with the given bits blown: {(row, col): ohms}. Each touched column gets a copy of its own."""
    lines = logical_lines(text)
    table = subcircuits(lines)
    added = []
    by_column = {}
    for (row, col), ohms in bits.items():
        by_column.setdefault(col, {})[row] = ohms
    flat = bool(by_column) and is_flat(lines, table, column, cell)
    for col, rows in sorted(by_column.items()):
        column_name = f"{column}_c{col}"
        start, end, _ = _body(lines, table, column)
        copy = lines[start:end + 1]
        copy[0] = " ".join([_words(copy[0])[0], column_name, *_words(copy[0])[2:]])
        copy[-1] = f".ends {column_name}"
        for row, ohms in sorted(rows.items()):
            if flat:
                added.append(_flat_blown(lines, copy, start, end, row, f"{cell}_link_r{row}_c{col}", ohms))
                continue
            index = _only_instance(lines, table, column, cell, "RWL", f"RWL{row}")
            name = f"{cell}_r{row}_c{col}"
            added.append(blown_cell(lines, table, cell, name, ohms))
            copy[index - start] = _rename_instance(lines[index], cell, name)
        added.append("\n".join(copy))
        index = _only_instance(lines, table, top, column, "DOUT", f"DOUT{col}")
        lines[index] = _rename_instance(lines[index], column, column_name)
    return "\n".join(lines + [""] + added) + "\n"
