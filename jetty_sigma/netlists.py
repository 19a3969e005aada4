import argparse
import itertools
import os
import re
import sys
from dataclasses import asdict, dataclass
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


def copy_path(cell, build_root):
    return Path(build_root) / "netlists" / f"{cell}.spice"


def title(cell, source):
    return f"* {cell}, copied from {source} by jetty-sigma cells"


def copy(cell, build_root):
    """build/netlists/CELL.spice, written from the kit netlist only where it is missing or older
    than the kit file. A newer copy is left as it stands, so an edit made to it after the copy
    (the length fault) reaches every deck that includes it. compare tells whether it still holds
    the kit's text."""
    source = kit.stdcell_spice()
    target = copy_path(cell, build_root)
    if target.is_file() and target.stat().st_mtime_ns > source.stat().st_mtime_ns:
        return target
    body = subcircuit_text(source.read_text(), cell)
    target.parent.mkdir(parents=True, exist_ok=True)
    partial = target.with_name(target.name + ".partial")
    partial.write_text(f"{title(cell, source)}\n{body}")
    os.replace(partial, target)
    return target


@dataclass(frozen=True)
class Comparison:
    cell: str
    copy: str
    kit: str
    equal: bool
    line: int = None
    copy_line: str = None
    kit_line: str = None

    def record(self):
        return asdict(self)

    def difference(self):
        if self.equal:
            return ""
        held = "has ended" if self.copy_line is None else f"holds '{self.copy_line}'"
        wanted = "has ended" if self.kit_line is None else f"holds '{self.kit_line}'"
        return f"line {self.line} of the copy, which {held} where the kit's text {wanted}"

    def statement(self):
        if self.equal:
            return f"{self.cell}: {self.copy} equals the kit's text"
        return f"{self.cell}: {self.copy} differs from the kit's text at {self.difference()}"


def compare(cell, text, path, source=None):
    """The text of a netlist copy held line by line against what copy writes from the kit
    netlist now. The copy's first line may be any comment, since the title names the kit file by
    its path, and every line is stripped of trailing blanks on both sides, as copy strips those
    of the kit."""
    source = kit.stdcell_spice() if source is None else Path(source)
    try:
        body = subcircuit_text(source.read_text(), cell)
    except OSError as error:
        raise NetlistError(f"{cell}: the kit netlist {source} can't be read: {error.strerror}") from None
    except NetlistError as error:
        raise NetlistError(f"{cell}: the kit netlist {source} gives no subcircuit to compare with: {error}") from None
    wanted = [title(cell, source)] + body.splitlines()
    held = [line.rstrip() for line in text.splitlines()]
    for number, (found, expected) in enumerate(itertools.zip_longest(held, wanted), start=1):
        same = found is not None and found.startswith("*") if number == 1 else found == expected
        if not same:
            return Comparison(cell, str(path), str(source), False, number, found, expected)
    return Comparison(cell, str(path), str(source), True)


def check(cell, build_root):
    path = copy_path(cell, build_root)
    try:
        text = path.read_text()
    except OSError as error:
        raise NetlistError(f"{cell}: no netlist copy can be read at {path}: {error.strerror}") from None
    except UnicodeDecodeError as error:
        raise NetlistError(f"{cell}: the netlist copy {path} is not text: {error.reason} at byte {error.start}") from None
    return compare(cell, text, path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jetty_sigma.netlists",
                                     description="Hold the netlist copies of the cell step against the kit's text.")
    parser.add_argument("--check", nargs="+", required=True, metavar="CELL",
                        help="cells whose copy must equal the kit's subcircuit text")
    parser.add_argument("--build", default="build", help="build root of the cell step")
    args = parser.parse_args(argv)
    failed = []
    for cell in args.check:
        try:
            found = check(cell, args.build)
        except NetlistError as error:
            failed.append(cell)
            print(f"netlists: {error}")
            continue
        except kit.KitError as error:
            failed.append(cell)
            print(f"netlists: {cell}: {error}")
            continue
        print(f"netlists: {found.statement()}")
        if not found.equal:
            failed.append(cell)
    if failed:
        print(f"jetty-sigma: error: the netlist copies of {', '.join(failed)} differ from the kit's text or can't "
              "be compared with it. A copy that is removed is written afresh by the next cell step.", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
