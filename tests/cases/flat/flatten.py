"""Flat, renumbered copies of schematic netlists, as signoff's extraction writes a drawn cell.

python tests/cases/flat/flatten.py [BUILD] writes ota.spice and chopper_amp.spice here from BUILD/netlist
(default build). Devices become X1..Xn in an order that is not the schematic's, every net keeps its
name, and a net inside an instance x of the top level becomes x_net.
"""

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent


def subcircuits(path):
    """Ports and element lines of every subcircuit of a netlist, by name."""
    cells = {}
    name = None
    for line in Path(path).read_text().splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        fields = line.split()
        if fields[0].lower() == ".subckt":
            name = fields[1]
            cells[name] = (fields[2:], [])
        elif fields[0].lower() == ".ends":
            name = None
        elif name is not None:
            cells[name][1].append(fields)
    return cells


def nodes_and_rest(fields):
    positional = [field for field in fields[1:] if "=" not in field]
    count = len(positional) - 1 if fields[0][0].lower() == "x" else 2
    return fields[1:1 + count], fields[1 + count:]


def flat_lines(cells, top):
    """Element lines of top with every instance of a cell in cells opened, unnumbered."""
    ports, elements = cells[top]
    lines = []
    for fields in elements:
        nodes, rest = nodes_and_rest(fields)
        if fields[0][0].lower() == "x" and rest[0] in cells:
            inner_ports, inner = cells[rest[0]]
            names = dict(zip(inner_ports, nodes))
            for inner_fields in inner:
                inner_nodes, inner_rest = nodes_and_rest(inner_fields)
                lines.append(([names.get(node, f"{fields[0]}_{node}") for node in inner_nodes], inner_rest))
        else:
            lines.append((nodes, rest))
    return ports, lines


def write(path, source, top, ports, lines):
    # sorted by nets and model, so that no number follows the schematic's order
    ordered = sorted(lines, key=lambda line: (line[0], line[1]))
    text = [f"* made by tests/cases/flat/flatten.py from {source}: devices renumbered X1..X{len(ordered)}, nets kept",
            f".subckt {top} {' '.join(ports)}"]
    text += [f"X{number} {' '.join(nodes)} {' '.join(rest)}" for number, (nodes, rest) in enumerate(ordered, start=1)]
    text.append(f".ends {top}")
    path.write_text("\n".join(text) + "\n")


def main(argv):
    netlists = Path(argv[0] if argv else "build") / "netlist"
    cells = {}
    for path in sorted(netlists.glob("*.spice")):
        cells.update(subcircuits(path))
    for top in ("ota", "chopper_amp"):
        write(HERE / f"{top}.spice", f"build/netlist/{top}.spice", top, *flat_lines(cells, top))


if __name__ == "__main__":
    main(sys.argv[1:])
