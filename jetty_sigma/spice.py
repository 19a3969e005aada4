import concurrent.futures
import contextlib
import fcntl
import hashlib
import json
import multiprocessing
import os
import re
import shutil
import string
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import kit

VALUE_LINE = re.compile(r"^\s*([A-Za-z_][\w.@\[\]()#:-]*)\s*=\s*(\S+)")
ERROR_WORDS = re.compile(r"error|aborted|timestep too small|failed|no such vector|not available|not found|"
                         r"cannot|can't|not a valid|ignored",
                         re.IGNORECASE)
INCLUDE_LINE = re.compile(r"^\s*(\.include|\.inc|\.lib|osdi|pre_osdi)\s+(.+?)\s*$", re.IGNORECASE)
SOURCEPATH_LINE = re.compile(r"^\s*setcs\s+sourcepath\s*=\s*\((.*)\)", re.IGNORECASE)
ENV_VAR = re.compile(r"\$\{?(\w+)\}?")

# Both settings make wrdata files self-describing: one time or sweep column, then one
# named column for each vector.
RUN_SETTINGS = ("set num_threads=1", "set wr_singlescale", "set wr_vecnames")


class SpiceError(RuntimeError):
    pass


def template(name):
    return string.Template((Path(__file__).parent / "decks" / name).read_text())


def number(value):
    return f"{value:.6g}"


@dataclass(frozen=True)
class Deck:
    name: str
    text: str
    values: tuple = ()
    tables: tuple = ()


@dataclass
class Result:
    deck: Deck
    values: dict
    tables: dict
    key: str
    cached: bool = False
    folder: str = ""
    worker: int = 0
    seconds: float = 0.0
    recorded: bool = True


@dataclass
class _Hashes:
    memo: dict = field(default_factory=dict)

    def digest(self, path):
        stat = path.stat()
        token = (str(path), stat.st_mtime_ns, stat.st_size, stat.st_ino)
        if token not in self.memo:
            self.memo[token] = hashlib.sha256(path.read_bytes()).hexdigest()
        return self.memo[token]


def _expand(word):
    env = kit.environment()

    def value(match):
        if match.group(1) not in env:
            raise SpiceError(f"variable ${match.group(1)} in '{word}' is not set")
        return env[match.group(1)]
    return ENV_VAR.sub(value, word.strip().strip("'\""))


def sourcepath(spiceinit_text):
    paths = []
    for line in spiceinit_text.splitlines():
        match = SOURCEPATH_LINE.match(line)
        if match:
            paths += [Path(_expand(word)) for word in match.group(1).split() if word != "$sourcepath"]
    return paths


def _is_text(path):
    return path.suffix != ".osdi" and b"\0" not in path.read_bytes()[:4096]


def referenced(text, here, search):
    """Files that one deck or library text names in .include, .lib and osdi lines."""
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        match = INCLUDE_LINE.match(line)
        if not match:
            continue
        words = match.group(2).split()
        if match.group(1).lower() == ".lib" and len(words) < 2:
            continue
        name = _expand(words[0])
        path = Path(name)
        # normpath, because a run folder that does not exist yet can't be walked through by ".."
        candidates = [path] if path.is_absolute() else [Path(os.path.normpath(here / path))] + [
            folder / path for folder in search]
        for candidate in candidates:
            if candidate.is_file():
                found.append(candidate.resolve())
                break
        else:
            raise SpiceError(f"line {number} names {name}, which is not found from {here}")
    return found


def read_files(deck_text, spiceinit_text, folder, search):
    """Every file a deck reads, followed through its includes recursively, in a fixed order."""
    seen = {}
    pending = referenced(spiceinit_text, folder, search) + referenced(deck_text, folder, search)
    while pending:
        path = pending.pop(0)
        if path in seen:
            continue
        seen[path] = True
        if _is_text(path):
            pending += referenced(path.read_text(errors="replace"), path.parent, search)
    return list(seen)


def run_spiceinit():
    text = kit.kit_spiceinit().read_text()
    return text.rstrip("\n") + "\n" + "\n".join(RUN_SETTINGS) + "\n"


def cache_key(deck, spiceinit_text, folder, hashes):
    search = sourcepath(spiceinit_text)
    digest = hashlib.sha256()
    digest.update(kit.ngspice_version().encode())
    digest.update(spiceinit_text.encode())
    digest.update(deck.text.encode())
    digest.update(repr((deck.values, deck.tables)).encode())
    # A file under the build root is named by its path inside it, so that a copy of the project in
    # another folder, as signoff makes for a fault, finds the results of this one.
    root = Path(folder).resolve().parent.parent
    for path in read_files(deck.text, spiceinit_text, folder, search):
        name = path.relative_to(root) if path.is_relative_to(root) else path
        digest.update(str(name).encode())
        digest.update(hashes.digest(path).encode())
    return digest.hexdigest()


def parse_values(log, names, where):
    found = {}
    for line in log.splitlines():
        match = VALUE_LINE.match(line)
        if not match:
            continue
        name, word = match.group(1).lower(), match.group(2)
        try:
            number = float(word)
        except ValueError:
            raise SpiceError(f"{where}: unparsed result line '{line.strip()}'") from None
        if not np.isfinite(number):
            raise SpiceError(f"{where}: result line '{line.strip()}' is not a finite number")
        # meas and print may both show a result, at different precision
        if name in found and abs(found[name] - number) > 1e-5 * max(abs(found[name]), abs(number)):
            raise SpiceError(f"{where}: result {name} is printed twice with different values")
        found[name] = number
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise SpiceError(f"{where}: no result for {', '.join(missing)}")
    return {name: found[name.lower()] for name in names}


def parse_table(path, where):
    """A wrdata file: a header of vector names, then rows. Appended writes repeat the
    header, and a complex vector fills two neighbouring columns of one name."""
    if not path.is_file():
        raise SpiceError(f"{where}: ngspice wrote no {path.name}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise SpiceError(f"{where}: {path.name} is empty")
    header = lines[0].split()
    columns = []
    for name in header:
        if columns and columns[-1][0] == name and columns[-1][1] == 1:
            columns[-1][1] = 2
        else:
            columns.append([name, 1])
    names = [name for name, _ in columns]
    if len(set(names)) != len(names):
        raise SpiceError(f"{where}: {path.name} repeats a column name")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if words == header:
            continue
        if len(words) != len(header):
            raise SpiceError(f"{where}: {path.name} line {number} has {len(words)} columns, not {len(header)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise SpiceError(f"{where}: {path.name} line {number} is not numeric") from None
    if not rows:
        raise SpiceError(f"{where}: {path.name} has no rows")
    data = np.array(rows, dtype=float)
    if not np.all(np.isfinite(data)):
        raise SpiceError(f"{where}: {path.name} holds a value that is not a finite number")
    table = {}
    column = 0
    for name, width in columns:
        if width == 2:
            table[name.lower()] = data[:, column] + 1j * data[:, column + 1]
        else:
            table[name.lower()] = data[:, column]
        column += width
    return table


def check_log(log, code, where):
    if code != 0:
        raise SpiceError(f"{where}: ngspice exited with status {code}")
    for line in log.splitlines():
        if _is_result(line):
            continue
        if ERROR_WORDS.search(line):
            raise SpiceError(f"{where}: ngspice reported '{line.strip()}'")


def _is_result(line):
    match = VALUE_LINE.match(line)
    if not match:
        return False
    try:
        float(match.group(2))
    except ValueError:
        return False
    return True


_worker_folder = None


def _start_worker(root, slots):
    global _worker_folder
    _worker_folder = Path(root) / f"worker-{slots.get()}"
    _worker_folder.mkdir(parents=True, exist_ok=True)


def _clear(folder):
    for item in folder.iterdir():
        if item.is_dir() and not item.is_symlink():
            shutil.rmtree(item)
        else:
            item.unlink()


def _simulate(deck, spiceinit_text, failed_root):
    folder = _worker_folder
    _clear(folder)
    (folder / ".spiceinit").write_text(spiceinit_text)
    deck_path = folder / f"{deck.name}.sp"
    deck_path.write_text(deck.text)
    started = time.monotonic()
    try:
        out = subprocess.run([kit.ngspice(), "-b", deck_path.name], cwd=folder, env=kit.environment(),
                             stdin=subprocess.DEVNULL, capture_output=True, text=True, errors="replace")
    except OSError as error:
        raise SpiceError(f"{deck_path}: ngspice did not start: {error}") from None
    seconds = time.monotonic() - started
    log = out.stdout + out.stderr
    (folder / f"{deck.name}.log").write_text(log)
    try:
        check_log(log, out.returncode, deck_path)
        values = parse_values(out.stdout, deck.values, deck_path)
        tables = {name: parse_table(folder / name, deck_path) for name in deck.tables}
    except SpiceError as error:
        keep = Path(failed_root) / deck.name
        if keep.exists():
            shutil.rmtree(keep)
        shutil.copytree(folder, keep)
        raise SpiceError(str(error).replace(str(deck_path), str(keep / deck_path.name))) from None
    return values, tables, str(folder), os.getpid(), seconds


def _store(path, values, tables, seconds):
    tmp = path.with_name(f"{path.stem}.{os.getpid()}.tmp.npz")
    arrays = {f"table/{name}/{column}": data for name, columns in tables.items() for column, data in columns.items()}
    arrays["values"] = np.array(json.dumps(values))
    arrays["seconds"] = np.array(float(seconds))
    np.savez(tmp, **arrays)
    os.replace(tmp, path)


def _load(path):
    """The values, tables and ngspice seconds of a stored result. A result stored before the cache
    kept its time gives None for the seconds, which the reports count as not recorded."""
    with np.load(path) as stored:
        values = json.loads(str(stored["values"]))
        seconds = float(stored["seconds"]) if "seconds" in stored.files else None
        tables = {}
        for item in stored.files:
            if item.startswith("table/"):
                _, name, column = item.split("/", 2)
                tables.setdefault(name, {})[column] = stored[item]
    return values, tables, seconds


@contextlib.contextmanager
def _exclusive(runs):
    """The run folders of a build root, held for one runner at a time. A second process on the same
    root would share the worker folders, and each would clear or read the other's files."""
    with open(runs / ".lock", "w") as handle:
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            raise SpiceError(f"another run holds the run folders of {runs.parent}: give this run a build root of "
                             "its own") from None
        yield


class Runner:
    def __init__(self, build, workers=None, cache=True):
        self.build = Path(build)
        self.workers = workers or len(os.sched_getaffinity(0))
        self.cache = cache

    def _slots(self, manager):
        slots = manager.Queue()
        for slot in range(self.workers):
            slots.put(slot)
        return slots

    def run(self, decks, progress=None):
        decks = list(decks)
        names = [deck.name for deck in decks]
        if len(set(names)) != len(names):
            raise SpiceError("two decks of one step share a name")
        spiceinit_text = run_spiceinit()
        runs = self.build / "runs"
        cache = self.build / "cache"
        failed = self.build / "failed"
        for folder in (runs, cache, failed):
            folder.mkdir(parents=True, exist_ok=True)
        results = [None] * len(decks)
        todo = []

        # File digests are kept for one call only. A file rewritten with the same size
        # within one tick of a coarse file clock keeps its stat, so a digest kept from an
        # earlier call would give the old key.
        hashes = _Hashes()
        for index, deck in enumerate(decks):
            key = cache_key(deck, spiceinit_text, runs / "worker-0", hashes)
            stored = cache / f"{key}.npz"
            if self.cache and stored.is_file():
                values, tables, seconds = _load(stored)
                results[index] = Result(deck, values, tables, key, cached=True, seconds=seconds or 0.0,
                                        recorded=seconds is not None)
            else:
                todo.append((index, key))
        started = time.monotonic()
        done = len(decks) - len(todo)
        if progress and done:
            progress(done, len(decks), 0.0)
        if not todo:
            return results
        with _exclusive(runs), multiprocessing.Manager() as manager, concurrent.futures.ProcessPoolExecutor(
                self.workers, initializer=_start_worker, initargs=(str(runs), self._slots(manager))) as pool:
            futures = {pool.submit(_simulate, decks[index], spiceinit_text, str(failed)): (index, key)
                       for index, key in todo}
            try:
                for future in concurrent.futures.as_completed(futures):
                    index, key = futures[future]
                    values, tables, folder, worker, seconds = future.result()
                    if self.cache:
                        _store(cache / f"{key}.npz", values, tables, seconds)
                    results[index] = Result(decks[index], values, tables, key, False, folder, worker, seconds)
                    done += 1
                    if progress:
                        progress(done, len(decks), time.monotonic() - started)
            except BaseException:
                for future in futures:
                    future.cancel()
                raise
        return results


def cost(results):
    """The decks of results and their ngspice time: that of the runs made now, and that which the
    cache kept for the results taken from it, with the count of cached results whose time was not
    kept."""
    fresh = [result for result in results if not result.cached]
    cached = [result for result in results if result.cached]
    return {"simulated": len(fresh), "cached": len(cached),
            "ngspice_seconds": sum(result.seconds for result in fresh),
            "cached_seconds": sum(result.seconds for result in cached if result.recorded),
            "unrecorded": sum(1 for result in cached if not result.recorded)}


def staging_folder(out):
    """An empty folder beside out, for a step to fill before swap_folder puts it in place."""
    out = Path(out)
    staging = out.with_name(out.name + ".partial")
    if staging.exists():
        shutil.rmtree(staging)
    staging.mkdir(parents=True)
    return staging


def swap_folder(staging, out):
    """Put a finished folder in place of the old one, which is kept until the new one stands."""
    staging, out = Path(staging), Path(out)
    old = out.with_name(out.name + ".old")
    if old.exists():
        shutil.rmtree(old)
    if out.exists():
        os.replace(out, old)
    os.replace(staging, out)
    if old.exists():
        shutil.rmtree(old)
