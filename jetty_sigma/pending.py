import argparse
import glob
import os
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

CHECKS = ("lock", "logic", "liberty", "arcs", "reference", "spec", "rebuilt", "goals", "faults")
ACCURACY_CHECKS = ("arcs", "reference", "rebuilt", "spec")
OWN_PREFIXES = ("unbuilt", "missed")
INTERPOLATION = "interpolation"

KEY_CHARACTERS = re.compile(r"[A-Za-z0-9_.*/:\-\[\]]+")
SEPARATOR = re.compile(r"\t| {2,}")
MEASURED_ERROR = re.compile(r"(?<![\w.])[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?\s*(?:%|ps(?![A-Za-z]))")
VARIABLE = re.compile(r"\$(?:\{(\w+)\}|(\w+))")


class PendingError(ValueError):
    pass


@dataclass(frozen=True)
class Row:
    key: str
    reason: str
    line: int


@dataclass
class Configuration:
    names: set
    spec_rows: set


def _pattern(text):
    return re.compile(".*".join(re.escape(piece) for piece in text.split("*")))


def _expand(text, variables):
    def replace(match):
        name = match.group(1) or match.group(2)
        if name in variables:
            return str(variables[name])
        if name in os.environ:
            return os.environ[name]
        raise KeyError(name)
    return VARIABLE.sub(replace, text)


def _load_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise PendingError(f"configuration {path} can't be read: {error.strerror or error}") from None
    except tomllib.TOMLDecodeError as error:
        raise PendingError(f"configuration {path} is not valid TOML: {error}") from None


def _include_paths(path, data, root, variables):
    include = data.get("include", [])
    if isinstance(include, str):
        include = [include]
    if not isinstance(include, list) or not all(isinstance(entry, str) for entry in include):
        raise PendingError(f"configuration {path}: include must be a path or a list of paths")
    paths = []
    for entry in include:
        try:
            expanded = _expand(entry, variables)
        except KeyError as error:
            raise PendingError(f"configuration {path}: include {entry!r} names an unknown variable "
                               f"${error.args[0]}") from None
        target = root / expanded
        if "*" in expanded:
            matches = sorted(glob.glob(str(target)))
            if not matches:
                raise PendingError(f"configuration {path}: include {entry!r} matches no file")
            paths.extend(Path(match) for match in matches)
        else:
            paths.append(target)
    return paths


def read_configuration(path):
    path = Path(path)
    root = path.parent.parent
    names = {path.name[:-len(".toml")] if path.name.endswith(".toml") else path.stem}
    spec_rows = set()
    variables = {}
    raw_names = []
    seen = set()

    # walk the include tree, depth first
    stack = [(path, ())]
    while stack:
        current, chain = stack.pop()
        resolved = current.resolve()
        if resolved in chain:
            raise PendingError(f"configuration {current} includes itself")
        if resolved in seen:
            continue
        seen.add(resolved)
        data = _load_toml(current)

        found = data.get("vars", {})
        if not isinstance(found, dict):
            raise PendingError(f"configuration {current}: [vars] must be a table")
        variables.update(found)
        if "name" in data:
            if not isinstance(data["name"], str):
                raise PendingError(f"configuration {current}: name must be a string")
            raw_names.append(data["name"])

        rows = data.get("spec", [])
        if not isinstance(rows, list):
            raise PendingError(f"configuration {current}: spec must be an array of tables ([[spec]])")
        for number, row in enumerate(rows, 1):
            if not isinstance(row, dict) or not isinstance(row.get("name"), str) or not row["name"]:
                raise PendingError(f"configuration {current}: [[spec]] row {number} has no name")
            spec_rows.add(row["name"])

        for included in reversed(_include_paths(current, data, root, variables)):
            stack.append((included, chain + (resolved,)))

    # a name with a variable that [vars] does not set can't be matched, and is left out
    for name in raw_names:
        try:
            names.add(_expand(name, variables))
        except KeyError:
            pass
    return Configuration(names, spec_rows)


def _split(text):
    match = SEPARATOR.search(text)
    if not match:
        return text, ""
    return text[:match.start()], text[match.end():].strip()


def _fault(path, number, text, message):
    raise PendingError(f"{path}:{number}: {message}: {text.strip()}")


def _spec_row_named(words, spec_rows):
    for word in words:
        if word in spec_rows:
            return word
        if "*" in word:
            pattern = _pattern(word)
            for name in sorted(spec_rows):
                if pattern.fullmatch(name):
                    return name
    return None


def _check_row(row, path, text, names, spec_rows):
    def fault(message):
        _fault(path, row.line, text, message)

    key, reason = row.key, row.reason

    if not reason:
        fault("the row has no reason")
    if not KEY_CHARACTERS.fullmatch(key):
        fault(f"the key {key!r} holds white space or a character outside A-Z a-z 0-9 _ . * / : - [ ]")
    parts = key.split(":")
    if "" in parts:
        fault(f"the key {key!r} has an empty part")

    if parts[0] in OWN_PREFIXES:
        if len(parts) < 2:
            fault(f"the key {key!r} names no part")

        # Every word after the prefix is checked, and a pattern or a longer word that could stand for
        # interpolation is refused as well, so that a renamed or nested key can't carry the gate onto
        # the list.
        for word in re.split(r"[:/]", ":".join(parts[1:]).lower()):
            if word.startswith(INTERPOLATION) or _pattern(word).fullmatch(INTERPOLATION):
                fault("the interpolation of the cell tables is an accuracy gate and can't stand on the pending "
                      "list, whatever the reason")

        if reason.startswith("tool:"):
            fault(f"a 'tool:' reason stands only on a signoff key, not on a {parts[0]}: row")
        if parts[0] == "missed" and not MEASURED_ERROR.search(reason):
            fault("a missed: row must give the measured error as a number in % or ps")
        item_words = re.split(r"[:/]", ":".join(parts[1:]))
    elif len(parts) >= 2:
        name, check = parts[0], parts[1]
        if not any(_pattern(name).fullmatch(known) for known in names):
            fault(f"{name!r} is neither the name of a configuration given ({', '.join(sorted(names))}) "
                  f"nor a pattern matching one")
        if check not in CHECKS:
            fault(f"{check!r} is not a check of kind models ({' '.join(CHECKS)})")
        if check in ACCURACY_CHECKS:
            fault(f"the accuracy check {check} can't stand on the pending list, whatever the reason")
        item_words = re.split(r"[:/]", ":".join(parts[2:])) if len(parts) > 2 else []
    else:
        fault(f"the key {key!r} is neither NAME:CHECK[:ITEM] nor unbuilt:PART or missed:PART")

    # a spec row that is listed must not be built, and every [[spec]] row counts as built
    named = _spec_row_named(item_words, spec_rows)
    if named:
        fault(f"the key names the specification row {named}, which is built and may not be listed")


def check(pending_path, configurations):
    pending_path = Path(pending_path)
    if not configurations:
        raise PendingError(f"{pending_path}: no signoff configuration was given to check it against")
    names, spec_rows = set(), set()
    for configuration in configurations:
        read = read_configuration(configuration)
        names |= read.names
        spec_rows |= read.spec_rows

    try:
        text = pending_path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise PendingError(f"{pending_path} is missing: an empty file stands for no open rows") from None
    except OSError as error:
        raise PendingError(f"{pending_path} can't be read: {error.strerror or error}") from None
    except UnicodeDecodeError as error:
        raise PendingError(f"{pending_path} is not UTF-8 text: {error}") from None

    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        if line[0].isspace():
            _fault(pending_path, number, line, "the row begins with white space")
        key, reason = _split(line.rstrip())
        row = Row(key, reason, number)
        _check_row(row, pending_path, line, names, spec_rows)
        rows.append(row)
    return rows


def default_configurations(folder="signoff"):
    return sorted(path for path in glob.glob(os.path.join(folder, "*.toml"))
                  if not path.endswith(".limits.toml"))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jetty_sigma.pending",
                                     description="Check the project's list of unmet figures.")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("configurations", nargs="*", metavar="CONFIG",
                        help="signoff configurations (default: signoff/*.toml but the limits files)")
    args = parser.parse_args(argv)
    configurations = args.configurations or default_configurations()
    try:
        rows = check(args.pending, configurations)
    except PendingError as error:
        print(f"jetty-sigma: error: {error}", file=sys.stderr)
        return 1
    print(f"{args.pending}: {len(rows)} rows")
    for row in rows:
        print(f"{row.key}  {row.reason}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
