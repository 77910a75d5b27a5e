"""The hand-written SPICE levels above the leaf cells that a bench includes after signoff's netlist.

The levels of spice/ hold one another bottom-up (LEVELS): ugari_ring (four ugari_delay, one
ugari_injsw, one ugari_sink), ugari_rings (the main ring and the replica on one VBNR, the block
drawn in one layout) and ugari_core (the whole IP). signoff supplies the listed leaf cells in
$SIGNOFF_NETLIST. Once a level is itself a listed cell (ugari_rings, with its layout: its
extracted netlist is what the benches must simulate), its copy in spice/ must not come again,
nor the levels under it: ngspice keeps the first definition of a subcircuit and ignores a later
one with a warning, so a copy included after the netlist is left out only by that order, and
a copy included before it would replace what was drawn.

above(netlist, names) gives the files of spice/ for those of `names` that lie above every level
the netlist defines, in the order of LEVELS. drop_supplied(text, netlist) removes from a deck's
text the `.include` lines of spice/'s levels that the netlist supplies (at or below the highest
level it defines). A netlist that is missing fails (MeasureError).
"""
import os
import re

from . import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPICE = os.path.join(ROOT, "spice")
LEVELS = ("ugari_ring", "ugari_rings", "ugari_core")

_SUBCKT = re.compile(r"(?im)^\s*\.subckt\s+(\S+)")
_INCLUDE = re.compile(r"(?im)^\s*\.include\s+\"?(?:\$ROOT|[^\s\"]*?)/spice/(\w+)\.spice\"?\s*$")


def defined(netlist):
    """The subcircuit names (lower case) that the netlist file defines."""
    if not os.path.isfile(netlist):
        raise MeasureError(f"{netlist}: no such netlist")
    return {name.lower() for name in _SUBCKT.findall(open(netlist, errors="replace").read())}


def highest(netlist):
    """The index in LEVELS of the highest level the netlist defines, -1 for none."""
    have = defined(netlist)
    found = [k for k, name in enumerate(LEVELS) if name in have]
    return max(found) if found else -1


def above(netlist, names):
    """The paths of spice/NAME.spice for those of `names` above every level the netlist
    defines, in the order of LEVELS. A name that is not a level fails."""
    unknown = [n for n in names if n not in LEVELS]
    if unknown:
        raise MeasureError(f"{unknown} are not levels of spice/ (levels: {', '.join(LEVELS)})")
    top = highest(netlist)
    return [os.path.join(SPICE, f"{n}.spice") for n in LEVELS if n in names and LEVELS.index(n) > top]


def drop_supplied(text, netlist):
    """The deck text without the `.include` lines of spice/'s levels that the netlist supplies."""
    top = highest(netlist)

    def keep(match):
        name = match.group(1)
        if name in LEVELS and LEVELS.index(name) <= top:
            return f"* {name} comes from the netlist of the listed cells"
        return match.group(0)

    return _INCLUDE.sub(keep, text)


BUILD = os.path.join(ROOT, "build")


def with_leaves(netlist, names, folder):
    """A netlist for a deck that measures one leaf cell of the drawn block on its own (the
    injection pulse into one switch's gate, one stage's or one sink's device noise).

    The drawn block's extraction is flat: it defines ugari_rings and none of the leaves inside
    it, so a deck that instantiates such a leaf alone takes the leaf's schematic netlist from
    build/NAME.spice (written by `make netlists`). Returns `netlist` itself when it defines every
    one of `names`; otherwise a file in `folder` holding the netlist followed by the netlists of
    the leaves it lacks (netlist_with_NAMES.spice), whose first line says so. A missing netlist or leaf netlist fails."""
    have = defined(netlist)
    missing = [n for n in names if n.lower() not in have]
    if not missing:
        return netlist
    parts = []
    for name in missing:
        path = os.path.join(BUILD, f"{name}.spice")
        if not os.path.isfile(path):
            raise MeasureError(f"{path}: no netlist of the leaf {name} (run make netlists)")
        if name.lower() not in defined(path):
            raise MeasureError(f"{path}: holds no .subckt {name}")
        parts.append(path)
    out = os.path.join(folder, "netlist_with_" + "_".join(missing) + ".spice")
    with open(out, "w") as f:
        f.write(f"* written by ugari_meas.levels.with_leaves: {netlist}, then the schematic "
                f"netlists of {', '.join(missing)}, which it does not define\n")
        f.write(open(netlist, errors="replace").read().rstrip("\n") + "\n")
        for path in parts:
            f.write(f"* ---- {path}\n" + open(path, errors="replace").read().rstrip("\n") + "\n")
    return out


_SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "": 1.0}


def farad(text):
    """A SPICE capacitance in farads: a number, an optional scale letter (a f p n u) and any
    unit letters after it ('0.53f', '12a', '1.5pF', '2e-15'); ValueError on anything else."""
    m = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]?)[a-zA-Z]*", text.strip())
    if m is not None and m.group(2).lower() in _SCALE:
        try:
            return float(m.group(1)) * _SCALE[m.group(2).lower()]
        except ValueError:          # such as '0.2.5f'
            pass
    raise ValueError(f"not a capacitance: {text!r}")


def capacitor(words):
    """(node, node, farads) of a capacitor line `Cname n1 n2 value ...` given as its words,
    None for any other line: the one reader of the capacitance in the project's netlists and
    Magic's extractions. ValueError on a capacitor line without a value or with one that is
    not a capacitance (farad)."""
    if not words or words[0][0] not in "Cc":
        return None
    if len(words) < 4:
        raise ValueError("capacitor line without a value")
    return words[1], words[2], farad(words[3])


def net_capacitance(netlist, subckt, net):
    """The capacitance (F) of the capacitors in `subckt` of the netlist that have `net` at either
    end, to whatever the other end is (an extraction's wire capacitance on a port, such as the
    drawn PULSE net; zero for a schematic without wire capacitors). A netlist without the
    subcircuit, or a capacitor line that capacitor() cannot read, fails."""
    text = open(netlist, errors="replace").read().replace("\n+", " ") if os.path.isfile(netlist) else None
    if text is None:
        raise MeasureError(f"{netlist}: no such netlist")
    body = re.search(rf"(?ims)^\s*\.subckt\s+{re.escape(subckt)}\s.*?^\s*\.ends", text)
    if body is None:
        raise MeasureError(f"{netlist}: defines no {subckt}")
    total = 0.0
    for line in body.group(0).splitlines():
        try:
            cap = capacitor(line.split())
        except ValueError as error:
            raise MeasureError(f"{netlist}: capacitor value not read ({error}): {line.strip()}") from None
        if cap is not None and net.lower() in (cap[0].lower(), cap[1].lower()):
            total += cap[2]
    return total


def split_supplies(text, subckt="ugari_core", supply="VDD", folder=None):
    """A copy of a subcircuit with a 0 V source (an ammeter) in the supply line of each
    instance, for a bench that reads the power block by block.

    Every instance line (X...) of `subckt` in `text` whose supply node (the second-last node
    before the cell's name: the project's port order ends `VDD VSS`) is `supply` gets its own
    supply node SUPPLY_INST, fed from `supply` through `Vam_INST SUPPLY SUPPLY_INST 0`; nothing
    else changes, so the circuit is the same and the currents of the sources are the blocks'
    supply currents (i(v.XDUT.vam_inst) from the instance XDUT of the subcircuit: positive
    into the block). Returns (the new text, [(instance, cell), ...] in the order of the
    subcircuit). A text without the subcircuit, or a subcircuit with no instance on that
    supply, fails."""
    joined = re.sub(r"\n[ \t]*\+", " ", text)
    match = re.search(rf"(?ims)^(\s*\.subckt\s+{re.escape(subckt)}\s[^\n]*\n)(.*?)(^\s*\.ends\b[^\n]*)", joined)
    if match is None:
        raise MeasureError(f"the text defines no subcircuit {subckt}")
    lines_out, blocks = [], []
    for line in match.group(2).split("\n"):
        words = line.split()
        if words and words[0][0] in "xX" and len(words) >= 4 and words[-3] == supply:
            inst, cell = words[0], words[-1]
            node = f"{supply}_{inst}"
            lines_out.append(f"Vam_{inst} {supply} {node} 0")
            lines_out.append(" ".join(words[:-3] + [node] + words[-2:]))
            blocks.append((inst, cell))
        else:
            lines_out.append(line)
    if not blocks:
        raise MeasureError(f"{subckt} has no instance on the supply {supply}")
    head = (f"* written by ugari_meas.levels.split_supplies: {subckt} with a 0 V source in the "
            f"supply line of each of its {len(blocks)} blocks (their currents read; the circuit unchanged)\n")
    new = joined[:match.start()] + head + match.group(1) + "\n".join(lines_out) + match.group(3) + joined[match.end():]
    return new, blocks
