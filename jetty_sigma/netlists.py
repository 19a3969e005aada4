import os
import re
from dataclasses import dataclass
from pathlib import Path

from . import kit

CELLS = ("sg13g2_a221oi_1", "sg13g2_mux2_2", "sg13g2_xnor2_1", "sg13g2_nor3_1", "sg13g2_buf_8",
         "sg13g2_inv_1", "sg13g2_nand2_1")

SIZE = re.compile(r"^((?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([munp]?)$", re.IGNORECASE)
COUNT = re.compile(r"^\d+$")
SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}


class NetlistError(ValueError):
    pass


@dataclass(frozen=True)
class Transistor:
    name: str
    device: str
    drain: str
    gate: str
    source: str
    bulk: str
    width: float
    length: float
    fingers: int
    multiplier: int


def metres(word, where):
    match = SIZE.match(word)
    if not match:
        raise NetlistError(f"{where}: '{word}' is not a size")
    value = float(match.group(1)) * SCALE[match.group(2).lower()]
    if value <= 0:
        raise NetlistError(f"{where}: a size of {word} is not positive")
    return value


def count(word, where):
    if not COUNT.match(word) or int(word) < 1:
        raise NetlistError(f"{where}: '{word}' is not a count of one or more")
    return int(word)


def subcircuit(text, cell):
    """The lines of one .subckt block, continuation lines joined."""
    lines = []
    inside = False
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if inside and words[0].lower() == ".subckt":
            following = words[1] if len(words) > 1 else "another cell"
            raise NetlistError(f"{cell} has no .ends before the .subckt of {following}")
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            if inside or lines:
                raise NetlistError(f"{cell} is defined twice")
            inside = True
            lines.append(line)
            continue
        if not inside:
            continue
        if line.startswith("+"):
            lines[-1] += " " + line[1:].strip()
        elif words[0].lower() == ".ends":
            inside = False
        else:
            lines.append(line)
    if inside:
        raise NetlistError(f"{cell} has no .ends")
    if not lines:
        raise NetlistError(f"{cell} is not defined in the netlist")
    return lines


def transistors(cell, text=None):
    """The MOS devices of a kit cell, with W as the total over all fingers."""
    text = kit.stdcell_spice().read_text() if text is None else text
    found = []
    for line in subcircuit(text, cell)[1:]:
        words = line.split()
        where = f"{cell} {words[0]}"
        if not words[0].lower().startswith("x"):
            raise NetlistError(f"{where}: only subcircuit instances of the kit devices are expected")
        nodes = [word for word in words[1:] if "=" not in word]
        parameters = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
        if len(nodes) != 5 or nodes[4] not in kit.DEVICES:
            raise NetlistError(f"{where}: expected four nodes and one of {', '.join(kit.DEVICES)}")
        for name in ("w", "l", "ng", "m"):
            if name not in parameters:
                raise NetlistError(f"{where}: no {name}=")
        found.append(Transistor(words[0], nodes[4], *nodes[:4], metres(parameters["w"], where),
                                metres(parameters["l"], where), count(parameters["ng"], where),
                                count(parameters["m"], where)))
    if not found:
        raise NetlistError(f"{cell} holds no transistor")
    return found


def subcircuit_text(text, cell):
    """The .subckt block of one cell as the kit writes it, continuation lines kept."""
    subcircuit(text, cell)
    lines = []
    inside = False
    for raw in text.splitlines():
        words = raw.split()
        if words and words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            inside = True
        if inside:
            lines.append(raw.rstrip())
            if words and words[0].lower() == ".ends":
                break
    return "\n".join(lines) + "\n"


def copy(cell, build_root):
    """build/netlists/CELL.spice, written from the kit netlist only where it is missing or older
    than the kit file. A newer copy is left as it stands, so an edit made to it after the copy
    (the length fault) reaches every deck that includes it."""
    source = kit.stdcell_spice()
    target = Path(build_root) / "netlists" / f"{cell}.spice"
    if target.is_file() and target.stat().st_mtime_ns > source.stat().st_mtime_ns:
        return target
    body = subcircuit_text(source.read_text(), cell)
    target.parent.mkdir(parents=True, exist_ok=True)
    partial = target.with_name(target.name + ".partial")
    partial.write_text(f"* {cell}, copied from {source} by jetty-sigma cells\n{body}")
    os.replace(partial, target)
    return target
