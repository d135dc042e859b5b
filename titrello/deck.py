"""A bench deck run as a signoff command, with the res_xhigh_po body at the corner's temperature.

Run from the project's root as python -m titrello.deck DECK, with the SIGNOFF_ settings of a command:
the header and the cells that signoff gives, the run folder, and the corner's process, passive corner and
temperature. A deck that signoff runs itself is told nothing of the passive corner, and the sheet
resistance that carries the body's temperature factor depends on it, so the blocks' benches run this way.
"""

import os
import re
import sys
from pathlib import Path

from titrello import kit, ngspice
from titrello.checks import read_text

ROOT = Path(__file__).resolve().parent.parent
NEEDS = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_PROCESS", "SIGNOFF_RES", "SIGNOFF_TEMP")

# signoff's names of the passive corners, and the kit reader's
PASSIVES = {"typ": "typical", "low": "low", "high": "high"}

INCLUDE = re.compile(r"^\s*\.(include|inc|lib)\s+['\"]?([^'\"\s]+)", re.IGNORECASE)
END = re.compile(r"^\s*\.end\s*$", re.IGNORECASE)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)
ENDS = re.compile(r"^\s*\.ends\b", re.IGNORECASE)


class DeckError(RuntimeError):
    """A deck or a setting that can't make a run."""


def deck_body(path, chain=()):
    """The deck's lines after its title and before .end, with the project's own includes in place."""
    path = Path(path)
    if path.resolve() in chain:
        raise DeckError(f"{path}: includes itself")
    lines = read_text(DeckError, path).splitlines()
    if not chain:
        if not lines:
            raise DeckError(f"{path}: no title line")
        lines = lines[1:]
    body = []
    for line in lines:
        if END.match(line):
            break
        found = INCLUDE.match(line)
        if not found:
            body.append(line)
            continue
        if found.group(1).lower() == "lib":
            raise DeckError(f"{path}: {line.strip()!r}: the corner's models come from signoff's header")
        included = Path(found.group(2))
        if not included.is_absolute():
            included = ROOT / included if (ROOT / included).exists() else path.parent / included
        if included.resolve().is_relative_to(ngspice.PDK_ROOT.resolve()):
            raise DeckError(f"{path}: {line.strip()!r}: the corner's models come from signoff's header")
        body += deck_body(included, (*chain, path.resolve()))
    return body


def flat_cells(netlist):
    """Cells of the netlist that instantiate none of its other cells, as an extracted cell is."""
    defined, uses, inside = set(), {}, None
    for line in netlist.splitlines():
        opened = SUBCKT.match(line)
        if opened:
            inside = opened.group(1).lower()
            defined.add(inside)
            uses[inside] = set()
        elif ENDS.match(line):
            inside = None
        elif inside and line[:1].lower() == "x":
            words = [word for word in line.split()[1:] if "=" not in word]
            if words:
                uses[inside].add(words[-1].lower())
    return {cell for cell in defined if not uses[cell] & defined}


def flat_nodes(body, netlist):
    """Inner nets of an extracted cell are named x1_n where the schematic has x1.n, as signoff names them."""
    text = "\n".join(body)
    for cell in sorted(flat_cells(netlist)):
        instances = re.findall(rf"(?im)^(x\S*)[ \t].*[ \t]{re.escape(cell)}[ \t]*$", text)
        for instance in instances:
            text = re.sub(rf"(?i)(?<![\w.])({re.escape(instance)}\.)((?:x[\w\[\]]*\.)+)",
                          lambda match: match[1] + match[2].replace(".", "_"), text)
    return text


def compose(deck, environment):
    """Title and text of the run: signoff's header, the sheet resistance at temperature, the cells and the deck."""
    try:
        temp = float(environment["SIGNOFF_TEMP"])
    except ValueError as error:
        raise DeckError(f"SIGNOFF_TEMP is {environment['SIGNOFF_TEMP']!r}, not a number") from error
    res = environment["SIGNOFF_RES"]
    if res not in PASSIVES:
        raise DeckError(f"SIGNOFF_RES is {res!r}, not one of {', '.join(PASSIVES)}")
    netlist_path = Path(environment["SIGNOFF_NETLIST"])
    netlist = read_text(DeckError, netlist_path)
    header = Path(environment["SIGNOFF_HEADER"])
    if not header.is_file():
        raise DeckError(f"{header}: no such header")
    title = read_text(DeckError, deck).partition("\n")[0]
    lines = [f".include {header.resolve()}",
             kit.sheet_line(PASSIVES[res], environment["SIGNOFF_PROCESS"], temp),
             f".include {netlist_path.resolve()}",
             flat_nodes(deck_body(deck), netlist)]
    return title, "\n".join(lines) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("deck: give the deck to run", file=sys.stderr)
        return 2
    missing = [name for name in NEEDS if not os.environ.get(name)]
    if missing:
        print(f"deck: {argv[0]} needs {', '.join(missing)}, which signoff sets for a command", file=sys.stderr)
        return 2
    try:
        title, text = compose(argv[0], os.environ)
        # signoff's SPICE_USERINIT_DIR holds its own start-up file, which a deck that it runs reads too
        output = ngspice.execute(text, os.environ["SIGNOFF_DIR"], title=title, timeout_s=None,
                                 init="SPICE_USERINIT_DIR" not in os.environ)
    except (DeckError, kit.KitError, ngspice.SimulationError) as error:
        print(f"deck: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
