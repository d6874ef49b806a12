"""ngspice runner and its result cache."""

import copy
import hashlib
import json
import math
import os
import re
import shutil
import string
import subprocess
import sys
import tempfile
import time
from dataclasses import dataclass
from pathlib import Path

import joblib
from spicelib import RawRead
from spicelib.raw.raw_classes import Axis

DECKS = Path(__file__).parent.parent / "decks"

# ngspice 45 reports a failed .meas as "Error: ..." on stderr and "... failed!" on
# stdout, and still exits with 0 when the .control block ends with quit. Lines
# starting with "Warning:" are skipped because a gmin stepping that failed before
# source stepping converged is reported as "Warning: ... failed".
ERROR_PATTERN = re.compile(r"Error|ERROR|error:|failed|aborted|Timestep too small")
WARNING = re.compile(r"\s*Warning:")
LOG_TAIL = 20

# the two lines ngspice writes for a measure that found no crossing
MEASURE_FAILED = (
    re.compile(r"\s*meas(?:ure)?\s+\w+\s+(\S+)\s.*\bfailed!\s*$", re.I),
    re.compile(r"\s*Error: measure\s+(\S+)\s+\S+\s*:\s*(.+)$"),
)

# the pool runs at most this many megabytes of estimated deck memory at once
POOL_MEMORY_MB = 3000.0
RUN_MEMORY_LIMIT_MB = 4000.0


class SpiceError(RuntimeError):
    pass


@dataclass(frozen=True)
class Deck:
    text: str
    measures: tuple[str, ...] = ()
    raw: tuple[tuple[str, tuple[str, ...]], ...] = ()
    init: tuple[str, ...] = ()
    name: str = "deck"
    # measures that may fail to trigger without voiding the deck; their failures are returned by name
    optional: tuple[str, ...] = ()
    memory_mb: float = 200.0


def render(template: str | Path, **params) -> str:
    """Fill a deck template; a bare file name is looked up in decks/."""
    if isinstance(template, str) and "/" not in template:
        path = DECKS / template
    else:
        path = Path(template)
    return string.Template(path.read_text()).substitute(params)


# file digests

_parsed_files: dict[str, tuple[tuple[int, ...], str, tuple]] = {}


def _tokens(text: str) -> list[str]:
    tokens = []
    position = 0
    while position < len(text):
        if text[position].isspace():
            position += 1
            continue
        quote = text[position]
        if quote in "\"'":
            end = text.find(quote, position + 1)
            if end < 0:
                end = len(text)
            tokens.append(text[position + 1:end])
            position = end + 1
        else:
            end = position
            while end < len(text) and not text[end].isspace():
                end += 1
            tokens.append(text[position:end])
            position = end
    return tokens


def _references(lines: list[str], source: str) -> tuple:
    """Include cards of one file as (name, .lib section or None, enclosing section)."""
    references = []
    enclosing = None
    for line in lines:
        words = line.split(None, 1)
        if not words:
            continue
        card = words[0].lower()
        if card.startswith(".inc"):
            arguments = _tokens(words[1]) if len(words) > 1 else []
            if not arguments:
                raise SpiceError(f"{source}: include card without a file: {line.strip()}")
            references.append((arguments[0], None, enclosing))
        elif card == ".lib":
            arguments = _tokens(words[1]) if len(words) > 1 else []
            if len(arguments) == 1:
                enclosing = arguments[0].lower()
            elif len(arguments) >= 2:
                references.append((arguments[0], arguments[1].lower(), enclosing))
            else:
                raise SpiceError(f"{source}: .lib card without a name: {line.strip()}")
        elif card == ".endl":
            enclosing = None
    return tuple(references)


def _parsed(path: str) -> tuple[str, tuple]:
    status = os.stat(path)
    signature = (status.st_ino, status.st_size, status.st_mtime_ns, status.st_ctime_ns)
    cached = _parsed_files.get(path)
    if cached is not None and cached[0] == signature:
        return cached[1], cached[2]
    data = Path(path).read_bytes()
    digest = hashlib.sha256(data).hexdigest()
    references = _references(data.decode("latin-1").splitlines(), path)
    _parsed_files[path] = (signature, digest, references)
    return digest, references


_digests: dict[str, tuple[tuple[int, ...], str]] = {}


def _file_digest(path: str) -> str:
    status = os.stat(path)
    signature = (status.st_ino, status.st_size, status.st_mtime_ns, status.st_ctime_ns)
    cached = _digests.get(path)
    if cached is not None and cached[0] == signature:
        return cached[1]
    digest = hashlib.sha256()
    with open(path, "rb") as stream:
        for block in iter(lambda: stream.read(1 << 20), b""):
            digest.update(block)
    _digests[path] = (signature, digest.hexdigest())
    return _digests[path][1]


def ngspice() -> str:
    found = shutil.which("ngspice")
    if found is None:
        raise SpiceError("ngspice is not on PATH")
    return found


def simulator_digest() -> str:
    """SHA-256 over the ngspice binary, its code models and its own spinit, which it loads on every start."""
    binary = os.path.realpath(ngspice())
    prefix = os.path.dirname(os.path.dirname(binary))
    files = [binary]
    models = os.path.join(prefix, "lib", "ngspice")
    if os.path.isdir(models):
        files += sorted(os.path.join(models, name) for name in os.listdir(models) if name.endswith((".cm", ".so")))
    spinit = os.path.join(prefix, "share", "ngspice", "scripts", "spinit")
    if os.path.isfile(spinit):
        files.append(spinit)
    summary = hashlib.sha256("".join(f"{path}\t{_file_digest(path)}\n" for path in files).encode())
    return summary.hexdigest()


# include tree

def _expand(word: str) -> str:
    return os.path.expanduser(os.path.expandvars(word))


def _sourcepath(init: tuple[str, ...]) -> list[str]:
    folders: list[str] = []
    for line in init:
        match = re.match(r"\s*setcs\s+sourcepath\s*=\s*(.*)|\s*set\s+sourcepath\s*=\s*(.*)", line, re.I)
        if not match:
            continue
        value = (match.group(1) if match.group(1) is not None else match.group(2)).strip()
        if value.startswith("("):
            value = value[1:value.rfind(")")] if ")" in value else value[1:]
        listed: list[str] = []
        for word in _tokens(value):
            if word.lower() == "$sourcepath":
                listed.extend(folders)
            else:
                listed.append(_expand(word))
        folders = listed
    return folders


def _osdi(lines) -> list[str]:
    files = []
    for line in lines:
        words = line.split(None, 1)
        if words and words[0].lower() in ("osdi", "pre_osdi") and len(words) > 1:
            files.extend(_expand(word) for word in _tokens(words[1]))
    return files


def _locate(name: str, folder: str | None, sourcepath: list[str]) -> str | None:
    # ngspice tries the run folder, then sourcepath, then the folder of the
    # including file; the run folder holds nothing but the deck and .spiceinit.
    name = os.path.expanduser(name)
    if os.path.isabs(name):
        candidates = [name]
    else:
        candidates = [os.path.join(entry, name) for entry in sourcepath if entry != "."]
        if folder is not None:
            candidates.append(os.path.join(folder, name))
    for candidate in candidates:
        if os.path.isfile(candidate):
            return os.path.abspath(candidate)
    return None


def spiceinit(deck: Deck) -> str:
    for line in deck.init:
        if re.search(r"\bnum_threads\b", line, re.I):
            raise ValueError(f"{deck.name}: init may not set num_threads: {line.strip()}")
    return "".join(line + "\n" for line in ("set num_threads=1", *deck.init))


def include_tree(deck: Deck) -> dict[str, str]:
    """SHA-256 of every file the deck makes ngspice read, by absolute path."""
    sourcepath = _sourcepath(deck.init)
    lines = deck.text.splitlines()[1:]
    tree: dict[str, str] = {}
    visited: set[tuple[str, str | None]] = set()
    pending = [(reference, None, None, "the deck") for reference in _references(lines, f"deck {deck.name}")]

    # .include is read wherever it stands, even in a .lib section nobody selects,
    # while a nested .lib FILE SECTION is only read from the selected section.
    while pending:
        (name, section, enclosing), folder, selected, origin = pending.pop()
        if section is not None and enclosing != selected:
            continue
        path = _locate(name, folder, sourcepath)
        if path is None:
            raise SpiceError(f"deck {deck.name}: include file {name} named in {origin} not found")
        if (path, section) in visited:
            continue
        visited.add((path, section))
        digest, references = _parsed(path)
        tree[path] = digest
        pending.extend((reference, os.path.dirname(path), section, path) for reference in references)

    for name in _osdi(deck.init) + _osdi(lines):
        if not os.path.isabs(name) or not os.path.isfile(name):
            raise SpiceError(f"deck {deck.name}: osdi file {name} not found (an absolute path is needed)")
        tree[os.path.abspath(name)] = _file_digest(os.path.abspath(name))
    return tree


def stamp(deck: Deck) -> str:
    """Deck text with the hash comment placed right after the title line."""
    title, _, body = deck.text.partition("\n")
    if not title.strip() or title.lstrip().startswith("."):
        raise SpiceError(f"deck {deck.name}: the first line must be a title, not {title!r}")

    tree = include_tree(deck)
    pairs = sorted(tree.items())
    pairs.append((".spiceinit", hashlib.sha256(spiceinit(deck).encode()).hexdigest()))
    summary = hashlib.sha256("".join(f"{path}\t{digest}\n" for path, digest in pairs).encode())

    header = f"* whirl: ngspice {simulator_digest()} includes {summary.hexdigest()}"
    return f"{title}\n{header}\n{body}"


# cache

def runs_root(root=None) -> Path:
    if root is not None:
        return Path(root).absolute()
    if os.environ.get("WHIRL_RUNS"):
        return Path(os.environ["WHIRL_RUNS"]).absolute()
    return Path.cwd() / "build" / "runs"


def pwl(points, source: str) -> str:
    """PWL text of (time, value) points. The times as written must start at zero or later and rise strictly."""
    pairs = [(f"{time:.9g}", f"{value:.9g}") for time, value in points]
    if not pairs:
        raise SpiceError(f"{source}: a PWL needs at least one point")
    times = [float(time) for time, _ in pairs]
    values = [float(value) for _, value in pairs]
    if not all(math.isfinite(number) for number in times + values):
        raise SpiceError(f"{source}: PWL points must be finite, got {' '.join(f'{t} {v}' for t, v in pairs)}")
    if times[0] < 0:
        raise SpiceError(f"{source}: PWL starts at {pairs[0][0]} s, before zero")

    # ngspice only warns of times that go back, and runs on
    for earlier, later in zip(times, times[1:]):
        if not later > earlier:
            raise SpiceError(f"{source}: PWL times must rise, got {earlier:.9g} s then {later:.9g} s")
    return " ".join(f"{time} {value}" for time, value in pairs)


def _key(text: str) -> str:
    return hashlib.sha256(text.encode()).hexdigest()


def _load(root: Path, key: str) -> dict | None:
    path = root / key / "results.json"
    if not path.is_file():
        return None
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise SpiceError(f"cache entry {path} is not valid JSON: {error}") from None


def _check_entry(deck: Deck, results: dict, key: str) -> dict:
    """A cached result as a fresh run of this deck would give it: every declared measure, and no other.

    The key is the deck text alone, so a deck that declares other measures than its text holds could
    otherwise take an entry of more or fewer.
    """
    try:
        measures, failed, raw = results["measures"], results["failed"], results["raw"]
        crossings = results.get("crossings", {})
    except (KeyError, TypeError, AttributeError):
        raise SpiceError(f"deck {deck.name}: cache entry {key} lacks its measures") from None
    lacking = [name for name in deck.measures if name not in measures]
    lacking += [name for name in deck.optional if name not in measures and name not in failed]
    lacking += [f"{file}:{vector}" for file, vectors in deck.raw for vector in vectors
                if vector not in raw.get(file, {})]
    if lacking:
        raise SpiceError(f"deck {deck.name}: cache entry {key} lacks {', '.join(lacking)}, which the deck declares")
    declared = set(deck.measures) | set(deck.optional)
    return {**results, "measures": {name: value for name, value in measures.items() if name in declared},
            "failed": {name: value for name, value in failed.items() if name in declared},
            "crossings": {name: value for name, value in crossings.items() if name in declared}}


# one run

# A child's ru_maxrss keeps the high-water mark of the process it was forked from, so a run
# forked straight from a large Python process would report that process's size. A bare
# interpreter therefore forks ngspice and writes the child's own usage next to the deck.
LAUNCHER = """
import os, sys
pid = os.fork()
if pid == 0:
    os.execv(sys.argv[1], sys.argv[1:])
_, status, usage = os.wait4(pid, 0)
with open("usage.txt", "w") as stream:
    stream.write(f"{usage.ru_utime!r} {usage.ru_maxrss}")
sys.exit(os.waitstatus_to_exitcode(status))
"""


def _simulate(folder: Path) -> tuple[int, dict]:
    start = time.perf_counter()
    with open(folder / "stdout.txt", "wb") as stdout, open(folder / "stderr.txt", "wb") as stderr:
        process = subprocess.run(
            [sys.executable, "-S", "-c", LAUNCHER, ngspice(), "-b", "deck.sp"], cwd=folder,
            stdin=subprocess.DEVNULL, stdout=stdout, stderr=stderr)
    wall = time.perf_counter() - start
    try:
        user, peak_kb = (folder / "usage.txt").read_text().split()
        usage = {"wall": wall, "user": float(user), "peak_mb": int(peak_kb) / 1024}
    except (OSError, ValueError) as error:
        raise SpiceError(f"the usage of the ngspice run was not written: {error}") from None
    return process.returncode, usage


def _measure_lines(deck: Deck, stdout: list[str]) -> dict[str, list[tuple[int, str]]]:
    wanted = {name.lower() for name in deck.measures + deck.optional}
    found: dict[str, list[tuple[int, str]]] = {}
    for number, line in enumerate(stdout):
        match = re.match(r"\s*([^\s=]+)\s*=\s*(\S+)", line)
        if match and match.group(1).lower() in wanted:
            found.setdefault(match.group(1).lower(), []).append((number, match.group(2)))
    return found


def _crossings(deck: Deck, stdout: list[str]) -> dict[str, dict[str, float]]:
    """Trigger and target times that a trig-targ measure prints after its value."""
    wanted = {name.lower(): name for name in deck.measures + deck.optional}
    times: dict[str, dict[str, float]] = {}
    for line in stdout:
        match = re.match(r"\s*([^\s=]+)\s*=\s*\S+\s+(targ\s*=.*)$", line)
        if not match or match.group(1).lower() not in wanted:
            continue
        pairs = dict(re.findall(r"(targ|trig)\s*=\s*(\S+)", match.group(2)))
        try:
            times[wanted[match.group(1).lower()]] = {key: float(value) for key, value in pairs.items()}
        except ValueError:
            raise SpiceError(f"measure {match.group(1)} printed garbled crossing times: {line.strip()}") from None
    return times


def _failed_measures(deck: Deck, log: list[str]) -> tuple[dict[str, str], set[int]]:
    """Optional measures that ngspice reported as failed, with its reason, and the log lines that say so."""
    optional = {name.lower(): name for name in deck.optional}
    failed: dict[str, str] = {}
    lines: set[int] = set()
    for number, line in enumerate(log):
        for pattern in MEASURE_FAILED:
            match = pattern.match(line)
            if match and match.group(1).lower() in optional:
                name = optional[match.group(1).lower()]
                reason = match.group(2).strip() if match.lastindex == 2 else "no crossing found"
                if failed.get(name, "no crossing found") == "no crossing found":
                    failed[name] = reason
                lines.add(number)
    return failed, lines


def _measures(deck: Deck, found: dict[str, list[tuple[int, str]]], failed=frozenset()) -> dict[str, float]:
    values = {}
    for name in deck.measures + deck.optional:
        hits = found.get(name.lower(), [])
        if name in failed:
            if hits:
                raise SpiceError(f"measure {name} was printed and also reported as failed")
            continue
        if not hits:
            raise SpiceError(f"measure {name} was not printed")

        # a meas command followed by print shows the same value twice
        printed = []
        for _, text in hits:
            try:
                printed.append(float(text))
            except ValueError:
                raise SpiceError(f"measure {name} printed {text!r}, not a number") from None
        if not math.isfinite(printed[0]):
            raise SpiceError(f"measure {name} printed {hits[0][1]!r}")
        if any(value != printed[0] for value in printed):
            raise SpiceError(f"measure {name} was printed with different values {printed}")
        values[name] = printed[0]
    return values


def _vectors(path: Path, vectors: tuple[str, ...]) -> dict[str, list]:
    if not path.is_file():
        raise SpiceError(f"raw file {path.name} was not written")
    try:
        raw = RawRead(path, dialect="ngspice", verbose=False)
    except Exception as error:
        raise SpiceError(f"raw file {path.name} could not be read: {error}") from None
    if raw.get_nr_plots() != 1:
        raise SpiceError(f"raw file {path.name} holds {raw.get_nr_plots()} plots, one is expected")

    values = {}
    for name in vectors:
        try:
            trace = raw.get_trace(name)
        except IndexError:
            raise SpiceError(f"raw file {path.name} has no vector {name} "
                             f"(it has {', '.join(raw.get_trace_names())})") from None
        wave = trace.get_wave(0)
        # ngspice stores the frequency scale of an AC plot as complex with a zero imaginary part
        if wave.dtype.kind == "c" and isinstance(trace, Axis) and not wave.imag.any():
            wave = wave.real
        if wave.dtype.kind == "c":
            values[name] = [[point.real, point.imag] for point in wave.tolist()]
        else:
            values[name] = wave.tolist()
    return values


def first_error(stdout: list[str], stderr: list[str], skipped=frozenset()) -> str | None:
    """The error line that names the cause, or None; `skipped` holds line numbers of stdout and then stderr.

    An aborted analysis makes every measure after it fail on stdout, so an error on stderr comes first.
    """
    log = stdout + stderr
    errors = [number for number, line in enumerate(log)
              if number not in skipped and ERROR_PATTERN.search(line) and not WARNING.match(line)]
    if not errors:
        return None
    return log[next((number for number in errors if number >= len(stdout)), errors[0])].strip()


def _execute(deck: Deck, text: str, key: str, root: Path) -> dict:
    root.mkdir(parents=True, exist_ok=True)
    folder = Path(tempfile.mkdtemp(prefix=f"tmp-{key}-{os.getpid()}-", dir=root))
    try:
        (folder / ".spiceinit").write_text(spiceinit(deck))
        (folder / "deck.sp").write_text(text)
        code, usage = _simulate(folder)

        stdout = (folder / "stdout.txt").read_text(errors="replace").splitlines()
        stderr = (folder / "stderr.txt").read_text(errors="replace").splitlines()
        log = stdout + stderr
        (folder / "ngspice.log").write_text("".join(line + "\n" for line in log))

        try:
            found = _measure_lines(deck, stdout)
            failed, failure_lines = _failed_measures(deck, log)
            measure_lines = {number for hits in found.values() for number, _ in hits} | failure_lines
            error = first_error(stdout, stderr, measure_lines)
            if error is not None:
                raise SpiceError(f"ngspice reported: {error}")
            if code != 0:
                raise SpiceError(f"ngspice exited with code {code}")
            measures = _measures(deck, found, failed)
            crossings = _crossings(deck, stdout)
            raw = {file: _vectors(folder / file, vectors) for file, vectors in deck.raw}
        except SpiceError as error:
            failed = root / "failed"
            failed.mkdir(exist_ok=True)
            shutil.copyfile(folder / "ngspice.log", failed / f"{key}.log")
            tail = "\n".join("    " + line for line in [line for line in log if line.strip()][-LOG_TAIL:])
            raise SpiceError(f"deck {deck.name}: {error}\nlast lines of {failed / key}.log:\n{tail}") from None

        results = {"measures": measures, "crossings": crossings, "failed": failed, "raw": raw, "seconds": usage}
        (folder / "results.json").write_text(json.dumps(results))
        kept = {"deck.sp", "ngspice.log", "results.json"}
        for item in folder.iterdir():
            if item.name not in kept:
                shutil.rmtree(item) if item.is_dir() and not item.is_symlink() else item.unlink()

        # the rename publishes the entry in one step
        folder.chmod(0o755)
        try:
            folder.rename(root / key)
        except OSError:
            if _load(root, key) is None:
                raise
        return results
    finally:
        shutil.rmtree(folder, ignore_errors=True)


def _attempt(deck: Deck, text: str, key: str, root: Path) -> tuple[str, dict | SpiceError]:
    try:
        return key, _execute(deck, text, key, root)
    except SpiceError as error:
        return key, error


# pool

def run(decks: list[Deck], jobs: int | None = None, root=None) -> list[dict]:
    """Results of every deck in order, from the cache or from ngspice; any failed deck fails the call."""
    results = run_each(decks, jobs, root)
    raise_failures(results)
    return results


def raise_failures(results: list) -> None:
    failures = [str(result) for result in results if isinstance(result, SpiceError)]
    if failures:
        raise SpiceError(f"{len(failures)} of {len(results)} decks failed\n" + "\n".join(failures))


def stalled(result) -> bool:
    """Did ngspice stop this deck with "Timestep too small"?"""
    return isinstance(result, SpiceError) and "Timestep too small" in str(result)


@dataclass(frozen=True)
class Progress:
    """State of the pool after one more deck: decks run of those to run, cache hits, workers and batches."""

    done: int
    total: int
    cached: int
    workers: int
    batch: int
    batches: int
    failed: int

    def line(self) -> str:
        if not self.total:
            return f"no deck to run, {self.cached} from the cache"
        return (f"{self.done} of {self.total} decks run, {self.failed} failed, {self.cached} from the cache; "
                f"{self.workers} workers in batch {self.batch} of {self.batches}")


def run_each(decks: list[Deck], jobs: int | None = None, root=None, progress=None) -> list[dict | SpiceError]:
    """Result of every deck in order, or the error that stopped it; progress, if given, is called with a
    Progress after each deck that runs."""
    if jobs is None:
        jobs = available_cores()
    if jobs < 1:
        raise ValueError(f"jobs must be at least 1, got {jobs}")
    base = runs_root(root)

    # stamps and cache hits
    results: list[dict | SpiceError | None] = [None] * len(decks)
    keys: list[str | None] = [None] * len(decks)
    misses: dict[str, tuple[Deck, str]] = {}
    for index, deck in enumerate(decks):
        try:
            text = stamp(deck)
            keys[index] = _key(text)
            results[index] = _load(base, keys[index])
            if results[index] is not None:
                results[index] = _check_entry(deck, results[index], keys[index])
        except SpiceError as error:
            results[index] = error
            continue
        if results[index] is None:
            misses.setdefault(keys[index], (deck, text))

    # misses, in batches whose pool keeps the estimated memory under the budget
    work, outcomes = [], {}
    for key, (deck, text) in misses.items():
        if deck.memory_mb > RUN_MEMORY_LIMIT_MB:
            outcomes[key] = SpiceError(f"deck {deck.name}: its memory estimate of {deck.memory_mb:.0f} MB passes "
                                       f"the limit of {RUN_MEMORY_LIMIT_MB:.0f} MB, so it is not run")
            continue
        work.append((deck, text, key, base))
    batches = _batches(work, jobs)
    cached = sum(result is not None and not isinstance(result, SpiceError) for result in results)
    if progress is not None and not misses:
        progress(Progress(0, 0, cached, 0, 0, 0, 0))
    failed = len(outcomes)  # decks refused by the memory limit
    for number, (workers, batch) in enumerate(batches, start=1):
        workers = min(workers, len(batch))
        if workers == 1:
            finished = (_attempt(*item) for item in batch)
        else:
            pool = joblib.Parallel(n_jobs=workers, return_as="generator_unordered")
            finished = pool(joblib.delayed(_attempt)(*item) for item in batch)
        for key, outcome in finished:
            outcomes[key] = outcome
            failed += isinstance(outcome, SpiceError)
            if progress is not None:
                progress(Progress(len(outcomes), len(misses), cached, workers, number, len(batches), failed))

    for index, key in enumerate(keys):
        if results[index] is None:
            outcome = outcomes[key]
            results[index] = outcome if isinstance(outcome, SpiceError) else copy.deepcopy(outcome)
    return results


def available_cores() -> int:
    """Cores this process may run on, which taskset or a container can make fewer than the machine has."""
    try:
        return max(1, len(os.sched_getaffinity(0)))
    except AttributeError:
        return os.cpu_count() or 1


def pool_size(memory_mb: float, jobs: int) -> int:
    """Workers that can run decks of this estimate side by side within the pool's memory budget."""
    return max(1, min(jobs, int(POOL_MEMORY_MB // max(memory_mb, 1.0))))


def _batches(work: list, jobs: int) -> list[tuple[int, list]]:
    """Decks grouped by the pool size their memory allows, largest pools first."""
    groups: dict[int, list] = {}
    for item in work:
        groups.setdefault(pool_size(item[0].memory_mb, jobs), []).append(item)
    return sorted(groups.items(), reverse=True)


def run_one(deck: Deck, root=None) -> dict:
    return run([deck], jobs=1, root=root)[0]
