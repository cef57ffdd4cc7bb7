# ------------------------------------------------------------------
# runner.py : ngspice runs, result cache and output parser
# ------------------------------------------------------------------

import functools
import hashlib
import json
import math
import os
import re
import shutil
import signal
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

import joblib

from gridrail.errors import GridrailError

SPICEINIT_TEMPLATE = Path(__file__).resolve().parents[2] / "templates" / "decks" / "spiceinit"

MEASURE_NAME     = re.compile(r"[a-z][a-z0-9_]*")
POINT_LINE       = re.compile(r"^@@point\s+(\S+)\s*$")
MEASURE_LINE     = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)")
MEASURE_INTERVAL = re.compile(r"^Error: measure\s+(\S+)\s+(?:trig|targ)\(\w+\)\s*: "
                              r"out of interval$", re.IGNORECASE)
FAILED_LINE      = re.compile(r"^\s*meas(?:ure)?\s+\S+\s+(\S+).*\bfailed!", re.IGNORECASE)
ERROR_LINE       = re.compile(r"\b(?:error|fatal|aborted|interrupted)\b|timestep too small|ignored!",
                              re.IGNORECASE)
REFERENCE        = re.compile(r"""^(?P<head>[ \t]*\.(?P<card>inc\w*|lib)[ \t]+)"""
                              r"""(?P<path>"[^"]*"|'[^']*'|[^\s"']\S*)(?P<rest>.*)$""",
                              re.IGNORECASE | re.DOTALL)

# Exit of an ngspice stopped by Ctrl-C, by its own handler or by the signal.
INTERRUPTED = (128 + signal.SIGINT, -signal.SIGINT)


# ------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------

@dataclass(frozen=True)
class Deck:
    """One ngspice input that runs `points` points and prints `measures` at each.

    A measure named in `may_fail` that ngspice reports as failed comes
    back as None, for the caller to judge; any other failure raises.
    """

    name:     str
    text:     str
    measures: tuple[str, ...]
    points:   int
    may_fail: tuple[str, ...] = ()

    def __post_init__(self):
        if not isinstance(self.measures, tuple) or not self.measures:
            raise GridrailError(f"deck {self.name}: measures must be a non-empty tuple of names")

        # ngspice prints measure names in lower case
        for measure in self.measures:
            if not isinstance(measure, str) or not MEASURE_NAME.fullmatch(measure):
                raise GridrailError(f"deck {self.name}: measure name {measure!r} is not a "
                                    "lower-case ngspice name")
        if len(set(self.measures)) != len(self.measures):
            raise GridrailError(f"deck {self.name}: measure names repeat in {self.measures}")
        if not isinstance(self.may_fail, tuple) or not set(self.may_fail) < set(self.measures):
            raise GridrailError(f"deck {self.name}: may_fail {self.may_fail!r} must name some, "
                                "not all, of its measures")

        # point count
        if isinstance(self.points, bool) or not isinstance(self.points, int) or self.points < 1:
            raise GridrailError(f"deck {self.name}: points must be a whole number from 1, "
                                f"not {self.points!r}")

        # ngspice takes the first line as the title whatever it holds
        title = _deck_title(self)
        if not title or title.startswith("."):
            raise GridrailError(f"deck {self.name}: the first line must be a title, "
                                f"not {title!r}")


def _deck_title(deck):
    return deck.text.split("\n", 1)[0].strip()


# ------------------------------------------------------------------
# Output parser
# ------------------------------------------------------------------

def _failure(deck, point, reason):
    if point is None:
        where = "before the first point"
    elif point == "stderr":
        where = "point not known (line on stderr)"
    else:
        where = f"point {point}"
    return GridrailError(f"deck {deck.name}, {where}: {reason}")


def _is_error_line(line, title, may_fail=()):
    # ngspice echoes the title in lower case, and it may hold any word
    stripped = line.strip().lower()
    if stripped in (f"circuit: {title}".lower(), f"reset re-loads circuit {title}".lower()):
        return False
    interval = MEASURE_INTERVAL.match(stripped)
    if interval and interval.group(1).lower() in may_fail:
        return False
    return ERROR_LINE.search(line) is not None


def _last_point(stdout_text):
    last = None
    for line in stdout_text.splitlines():
        match = POINT_LINE.match(line)
        if match:
            last = match.group(1)
    return last


def parse_output(deck, stdout_text, stderr_text="", returncode=0):
    """Measured values of every point of `deck`, or GridrailError on any failure."""
    title = _deck_title(deck)

    # exit status
    if returncode != 0:
        first_error = next((line.strip() for line in (stdout_text + "\n" + stderr_text).splitlines()
                            if _is_error_line(line, title)), None)
        reason = f"ngspice exited with status {returncode}"
        if first_error:
            reason += f" ({first_error})"
        raise _failure(deck, _last_point(stdout_text), reason)

    # points and measures on stdout
    results = []
    current = None

    def close_point():
        missing = [name for name in deck.measures if name not in current]
        if missing:
            raise _failure(deck, len(results) - 1, f"measure {', '.join(missing)} missing")

    for line in stdout_text.splitlines():
        point = len(results) - 1 if results else None

        marker = POINT_LINE.match(line)
        if marker:
            if current is not None:
                close_point()
            if marker.group(1) != str(len(results)):
                raise _failure(deck, point, f"point marker {marker.group(1)!r} where "
                                            f"{len(results)} was due")
            current = {}
            results.append(current)
            continue

        failed = FAILED_LINE.match(line)
        if failed:
            name = failed.group(1).lower()
            if name not in deck.may_fail:
                raise _failure(deck, point, f"measure {name} failed")
            if current is None:
                raise _failure(deck, point, f"measure {name} failed before any point marker")
            if name in current:
                raise _failure(deck, point, f"measure {name} printed twice")
            current[name] = None
            continue

        if _is_error_line(line, title, deck.may_fail):
            raise _failure(deck, point, f"ngspice error: {line.strip()}")

        measure = MEASURE_LINE.match(line)
        if measure is None or measure.group(1).lower() not in deck.measures:
            continue
        name = measure.group(1).lower()
        if current is None:
            raise _failure(deck, point, f"measure {name} printed before any point marker")
        if name in current:
            raise _failure(deck, point, f"measure {name} printed twice")
        try:
            value = float(measure.group(2))
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise _failure(deck, point, f"measure {name} value {measure.group(2)!r} "
                                        "is not a finite number")
        current[name] = value

    if current is not None:
        close_point()
    if len(results) != deck.points:
        raise _failure(deck, len(results) - 1 if results else None,
                       f"{len(results)} points printed, {deck.points} expected")

    # error lines on stderr
    for line in stderr_text.splitlines():
        if _is_error_line(line, title, deck.may_fail):
            raise _failure(deck, "stderr", f"ngspice error: {line.strip()}")

    return results


# ------------------------------------------------------------------
# Cache keys
# ------------------------------------------------------------------

# file key memo: (path, size, mtime) to (pieces, child keys, key)
_FILE_MEMO = {}


def _read_text(path):
    # surrogateescape keeps any byte of a kit file through the hash
    return path.read_bytes().decode("utf-8", errors="surrogateescape")


def _reference(line):
    """Match of an .include or .lib line that names a file, else None."""
    match = REFERENCE.match(line)

    # section headers stay text
    if match and match.group("card").lower() == "lib" and not match.group("rest").strip():
        return None
    return match


def _split_references(text, folder):
    """Text as verbatim strings and (head, path, rest, line) references."""
    pieces  = []
    literal = []
    for number, line in enumerate(text.splitlines(keepends=True), start=1):
        match = _reference(line)
        if match is None:
            literal.append(line)
            continue

        if literal:
            pieces.append("".join(literal))
            literal = []
        name   = match.group("path").strip("\"'")
        target = Path(folder, os.path.expanduser(name)).resolve()
        pieces.append((match.group("head"), target, match.group("rest"), number))
    if literal:
        pieces.append("".join(literal))
    return pieces


def _child_keys(pieces, origin, active, keys):
    found = []
    for piece in pieces:
        if isinstance(piece, str):
            continue
        _, target, _, number = piece
        if not target.is_file():
            raise GridrailError(f"{origin}, line {number}: included file {target} does not exist")
        found.append(_file_key(target, active, keys))
    return tuple(found)


def _expand(pieces, child_keys):
    parts = []
    found = iter(child_keys)
    for piece in pieces:
        if isinstance(piece, str):
            parts.append(piece)
        else:
            head, _, rest, _ = piece
            parts.append(head + next(found) + rest)
    return "".join(parts).encode("utf-8", errors="surrogateescape")


def _file_key(path, active, keys):
    if path in keys:
        return keys[path]
    if path in active:
        raise GridrailError(f"include loop through {path}")

    status  = path.stat()
    memo_id = (str(path), status.st_size, status.st_mtime_ns)
    stored  = _FILE_MEMO.get(memo_id)
    pieces  = stored[0] if stored else _split_references(_read_text(path), path.parent)

    # a file's key also moves when a file below it changes
    children = _child_keys(pieces, str(path), active | {path}, keys)
    if stored and stored[1] == children:
        key = stored[2]
    else:
        key = hashlib.sha256(_expand(pieces, children)).hexdigest()
        _FILE_MEMO[memo_id] = (pieces, children, key)

    keys[path] = key
    return key


def deck_key(text, spiceinit_text, ngspice_version, base_dir):
    """SHA-256 of a deck with every included path replaced by that file's key."""
    pieces   = _split_references(text, Path(base_dir).resolve())
    children = _child_keys(pieces, "deck text", frozenset(), {})

    digest = hashlib.sha256()
    for part in (_expand(pieces, children), spiceinit_text.encode("utf-8"),
                 ngspice_version.encode("utf-8")):
        digest.update(b"%d\n" % len(part))
        digest.update(part)
    return digest.hexdigest()


def _absolute_paths(text, base_dir):
    """Deck text with every relative included path made absolute from base_dir."""
    lines = []
    for line in text.splitlines(keepends=True):
        match = _reference(line)
        if match:
            name = os.path.expanduser(match.group("path").strip("\"'"))
            if not os.path.isabs(name):
                target = Path(base_dir, name).resolve()
                line   = f'{match.group("head")}"{target}"{match.group("rest")}'
        lines.append(line)
    return "".join(lines)


# ------------------------------------------------------------------
# ngspice
# ------------------------------------------------------------------

def _ngspice_program():
    program = shutil.which("ngspice")
    if program is None:
        raise GridrailError("ngspice is not on PATH")
    return program


@functools.cache
def ngspice_version():
    """Banner of `ngspice -v`, read once per process."""
    program   = _ngspice_program()
    completed = subprocess.run([program, "-v"], capture_output=True, text=True, errors="replace")
    if completed.returncode != 0 or "ngspice-" not in completed.stdout:
        raise GridrailError(f"{program} -v gave no version (exit status {completed.returncode})")
    return completed.stdout.strip()


def _spiceinit_text():
    if not SPICEINIT_TEMPLATE.is_file():
        raise GridrailError(f"{SPICEINIT_TEMPLATE} does not exist")
    return SPICEINIT_TEMPLATE.read_text()


def _run_ngspice(text, run_dir, spiceinit_text):
    """One ngspice run in this worker's own folder."""
    # run folder of this worker
    folder = Path(run_dir) / f"worker-{os.getpid()}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit_text)
    (folder / "deck.sp").write_text(text)

    # batch run
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    completed   = subprocess.run([_ngspice_program(), "-b", "deck.sp"], cwd=folder,
                                 env=environment, capture_output=True, text=True,
                                 errors="replace")
    return completed.stdout, completed.stderr, completed.returncode


def _save_failure(deck, run_text, spiceinit_text, stdout_text, stderr_text, build_dir):
    # folder named after the deck
    parts = [re.sub(r"[^\w.+-]", "_", part) for part in deck.name.split("/")
             if part not in ("", ".", "..")]
    folder = Path(build_dir, "failed", *(parts or ["unnamed"]))
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(run_text)
    (folder / ".spiceinit").write_text(spiceinit_text)
    (folder / "stdout.txt").write_text(stdout_text)
    (folder / "stderr.txt").write_text(stderr_text)
    return folder


# ------------------------------------------------------------------
# Result cache
# ------------------------------------------------------------------

ENTRY_FIELDS = ("key", "digest", "rows")


def rows_digest(rows):
    # The digest is over a fresh canonical text of the parsed rows, not the
    # file's bytes; Python's float repr round-trips, so equal rows give equal text.
    text = json.dumps(rows, sort_keys=True, separators=(",", ":"))
    return hashlib.sha256(text.encode("utf-8")).hexdigest()


def _bad_entry(deck, path, reason):
    return GridrailError(f"cache entry {path} of deck {deck.name} {reason}. "
                         "Remove the entry to run the deck again")


def _misfit(deck, rows):
    """Why stored rows do not fit a deck, or None when they do."""
    if not isinstance(rows, list):
        return "holds rows that are not a list"
    if len(rows) != deck.points:
        return f"holds {len(rows)} points, {deck.points} expected"

    for number, point in enumerate(rows):
        if not isinstance(point, dict) or set(point) != set(deck.measures):
            names = sorted(point) if isinstance(point, dict) else point
            return (f"holds {names!r} at point {number} where the deck measures "
                    f"{sorted(deck.measures)}")
        for name, value in point.items():
            if value is None and name in deck.may_fail:
                continue
            if not (isinstance(value, float) and math.isfinite(value)):
                return f"holds {value!r} for {name} at point {number}, not a finite number"
    return None


def _cached(deck, path):
    """Stored rows of a deck, or None when it has no entry."""
    try:
        text = path.read_text()
    except FileNotFoundError:
        return None
    except OSError as error:
        raise _bad_entry(deck, path, f"cannot be read ({error})") from None

    # fields of the entry
    try:
        entry = json.loads(text)
    except ValueError as error:
        raise _bad_entry(deck, path, f"is not whole JSON ({error})") from None
    if not isinstance(entry, dict):
        raise _bad_entry(deck, path, f"holds a JSON {type(entry).__name__}, not an object "
                                     f"of {', '.join(ENTRY_FIELDS)}")
    missing = [name for name in ENTRY_FIELDS if name not in entry]
    if missing:
        raise _bad_entry(deck, path, f"lacks {', '.join(missing)}")
    unknown = sorted(set(entry) - set(ENTRY_FIELDS))
    if unknown:
        raise _bad_entry(deck, path, f"holds unknown fields {', '.join(unknown)}")

    # own key and digest
    if entry["key"] != path.stem:
        raise _bad_entry(deck, path, f"holds key {entry['key']!r}, not the key of its file name")
    if entry["digest"] != rows_digest(entry["rows"]):
        raise _bad_entry(deck, path, "holds rows that do not match its digest")

    # rows against the deck
    reason = _misfit(deck, entry["rows"])
    if reason:
        raise _bad_entry(deck, path, reason)
    return entry["rows"]


def _store(path, key, rows):
    entry = {"key": key, "digest": rows_digest(rows), "rows": rows}
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.stem}.", suffix=".tmp")
    with os.fdopen(handle, "w") as stream:
        json.dump(entry, stream)
    os.replace(temporary, path)


# ------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------

def run_decks(decks, jobs, build_dir, base_dir=None, progress=None):
    """Values of every deck in deck order, from the cache or from ngspice.

    Relative paths in deck text are taken from base_dir, the current folder
    by default. progress(done, total, deck, cached) is called once per deck
    as it finishes, cache hits first.
    """
    decks = list(decks)
    if isinstance(jobs, bool) or not isinstance(jobs, int) or jobs < 1:
        raise GridrailError(f"jobs must be a whole number from 1, not {jobs!r}")
    if not decks:
        return []

    build_dir      = Path(build_dir)
    base_dir       = Path.cwd() if base_dir is None else Path(base_dir)
    cache_dir      = build_dir / "cache"
    spiceinit_text = _spiceinit_text()
    version        = ngspice_version()
    done           = 0

    def finished(deck, cached):
        nonlocal done
        done += 1
        if progress is not None:
            progress(done, len(decks), deck, cached)

    # keys and cache hits
    results = [None] * len(decks)
    misses  = {}
    for index, deck in enumerate(decks):
        try:
            key = deck_key(deck.text, spiceinit_text, version, base_dir)
        except GridrailError as error:
            raise GridrailError(f"deck {deck.name}: {error}") from None
        values = _cached(deck, cache_dir / f"{key}.json")
        if values is None:
            misses.setdefault(key, []).append(index)
        else:
            results[index] = values
            finished(deck, True)
    if not misses:
        return results

    # runs of the misses
    _ngspice_program()
    keys  = list(misses)
    texts = [_absolute_paths(decks[misses[key][0]].text, base_dir) for key in keys]
    runs  = build_dir / "run"
    runs.mkdir(parents=True, exist_ok=True)
    run_dir = tempfile.mkdtemp(dir=runs, prefix=f"{os.getpid()}-")
    tasks = (joblib.delayed(_run_one)(position, text, run_dir, spiceinit_text)
             for position, text in enumerate(texts))
    pool  = joblib.Parallel(n_jobs=jobs, backend="loky", return_as="generator_unordered")

    try:
        for position, stdout_text, stderr_text, returncode in pool(tasks):
            # Ctrl-C reaches ngspice too, which then exits with 130. That
            # is the interrupt, not a failed deck, and it writes no
            # failure folder.
            if returncode in INTERRUPTED:
                raise KeyboardInterrupt
            key = keys[position]
            for index in misses[key]:
                deck = decks[index]
                try:
                    values = parse_output(deck, stdout_text, stderr_text, returncode)
                except GridrailError as error:
                    folder = _save_failure(deck, texts[position], spiceinit_text,
                                           stdout_text, stderr_text, build_dir)
                    raise GridrailError(f"{error} (deck and ngspice output in {folder})") \
                        from None
                results[index] = values
            _store(cache_dir / f"{key}.json", key, results[misses[key][0]])

            # decks of one key share the run
            for index in misses[key]:
                finished(decks[index], False)
    finally:
        # Loky keeps its workers from call to call, so this call's folders
        # go at its end. build/run itself stays, since another gridrail
        # may be about to make its own folder there.
        shutil.rmtree(run_dir, ignore_errors=True)

    return results


def _run_one(position, text, run_dir, spiceinit_text):
    return (position, *_run_ngspice(text, run_dir, spiceinit_text))
