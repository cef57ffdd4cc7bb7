# ------------------------------------------------------------------
# checkreports.py : regenerated reports against git HEAD
# ------------------------------------------------------------------

import os
import re
import subprocess
from pathlib import Path

from gridrail.errors import GridrailError
from gridrail.verdicts import check_each

# Heading of the section whose first table gives the run, which every
# regeneration rewrites.
RUN_HEADING = re.compile(r"^## \d+\. Run$")

# Longest line quoted in a failure.
QUOTED = 120


# ------------------------------------------------------------------
# git
# ------------------------------------------------------------------

def _git(root: Path, *arguments: str) -> bytes:
    # A GIT_DIR or GIT_WORK_TREE set by a hook or a shell would point git
    # at another repository than root.
    environment = {name: value for name, value in os.environ.items()
                   if name not in ("GIT_DIR", "GIT_WORK_TREE")}
    command = ["git", "-C", str(root), *arguments]
    try:
        result = subprocess.run(command, stdin=subprocess.DEVNULL, capture_output=True,
                                env=environment)
    except FileNotFoundError:
        raise GridrailError("git not found on PATH") from None
    if result.returncode != 0:
        message = result.stderr.decode(errors="replace").strip().splitlines()
        raise GridrailError(f"git {' '.join(arguments)} in {root} exited with status "
                            f"{result.returncode}: {message[0] if message else 'no message'}")
    return result.stdout


def _checkout_top(root: Path) -> None:
    """Root must be the top of a git checkout with a HEAD commit."""
    if not root.is_dir():
        raise GridrailError(f"{root}: no such folder")
    top = _git(root, "rev-parse", "--show-toplevel").decode(errors="replace").strip()
    if Path(top).resolve() != root.resolve():
        raise GridrailError(f"{root}: not the top of a git checkout, which is {top}")
    try:
        _git(root, "rev-parse", "--verify", "--quiet", "HEAD^{commit}")
    except GridrailError:
        raise GridrailError(f"{root}: the checkout has no commit at HEAD") from None


def _head_files(root: Path, path: str) -> set[str]:
    listing = _git(root, "ls-tree", "-r", "-z", "--name-only", "HEAD", "--", path)
    return {os.fsdecode(name) for name in listing.split(b"\0") if name}


def _tree_files(root: Path, path: str) -> set[str]:
    where = root / path
    if where.is_file():
        return {path}
    found = set()
    for folder, _, names in os.walk(where):
        for name in names:
            found.add((Path(folder) / name).relative_to(root).as_posix())
    return found


# ------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------

def _without_run(text: str, version: str) -> list[tuple[int, str]]:
    """Numbered lines of a report with the first table of its run section removed."""
    lines = list(enumerate(text.split("\n"), start=1))

    # run heading
    heading = next((index for index, (_, line) in enumerate(lines)
                    if RUN_HEADING.match(line)), None)
    if heading is None:
        raise GridrailError(f"names no run in {version}: no heading '## N. Run'")

    # First table of the run section. A table under a later heading is
    # not the run's, so the search stops there.
    start = heading + 1
    while start < len(lines) and not lines[start][1].startswith(("|", "#")):
        start += 1
    if start == len(lines) or not lines[start][1].startswith("|"):
        raise GridrailError(f"names no run in {version}: no table under "
                            f"'{lines[heading][1]}' at line {lines[heading][0]}")
    end = start
    while end < len(lines) and lines[end][1].startswith("|"):
        end += 1
    return lines[:start] + lines[end:]


def _decoded(data: bytes, version: str) -> str:
    try:
        return data.decode("utf-8")
    except UnicodeDecodeError as error:
        raise GridrailError(f"not UTF-8 text in {version} ({error.reason} at byte "
                            f"{error.start})") from None


def _same_text(path: str, committed: bytes, written: bytes) -> str:
    head = _without_run(_decoded(committed, "HEAD"), "HEAD")
    tree = _without_run(_decoded(written, "the tree"), "the tree")
    for index in range(max(len(head), len(tree))):
        head_number, head_line = head[index] if index < len(head) else (None, "")
        tree_number, tree_line = tree[index] if index < len(tree) else (None, "")
        if (head_number is None) != (tree_number is None) or head_line != tree_line:
            column = len(os.path.commonprefix([head_line, tree_line]))
            raise GridrailError(
                f"differs from HEAD outside its run table at {_place(tree_number)} "
                f"({_place(head_number)} in HEAD): "
                f"HEAD {_excerpt(head_number, head_line, column)}, "
                f"tree {_excerpt(tree_number, tree_line, column)}")
    return f"{path}: equal to HEAD outside its run table"


def _place(number: int | None) -> str:
    return "the end of the file" if number is None else f"line {number}"


def _excerpt(number: int | None, line: str, column: int) -> str:
    """A long line is quoted from a little before the column where the two differ."""
    if number is None:
        return "no line"
    start = 0 if column < QUOTED // 2 else column - QUOTED // 3
    text  = ("..." if start else "") + line[start:]
    return repr(text if len(text) <= QUOTED else text[:QUOTED - 3] + "...")


def _same_bytes(path: str, committed: bytes, written: bytes) -> str:
    if committed != written:
        raise GridrailError(f"differs from HEAD, {len(committed)} bytes in HEAD and "
                            f"{len(written)} in the tree")
    return f"{path}: equal to HEAD, {len(written)} bytes"


def _check_file(root: Path, path: str, committed: bool, present: bool) -> str:
    """One report file of the working tree against its version in HEAD."""
    if not committed:
        raise GridrailError("not committed: HEAD lacks this file")
    if not present:
        raise GridrailError("committed in HEAD, missing from the working tree")

    # both versions
    head = _git(root, "show", f"HEAD:{path}")
    try:
        tree = (root / path).read_bytes()
    except OSError as error:
        raise GridrailError(f"cannot be read ({error.strerror or error})") from None
    if path.endswith(".md"):
        return _same_text(path, head, tree)
    return _same_bytes(path, head, tree)


# ------------------------------------------------------------------
# Every report
# ------------------------------------------------------------------

def check_reports(root: Path, paths: list[str]) -> list[str]:
    root = Path(root)
    _checkout_top(root)
    if not paths:
        raise GridrailError("no report paths to hold")

    items = {}
    for path in paths:
        if Path(path).is_absolute() or ".." in Path(path).parts:
            raise GridrailError(f"{path}: not a path inside the project")

        # files of HEAD and of the tree
        path = Path(path).as_posix()
        head = _head_files(root, path)
        tree = _tree_files(root, path)
        if not head and not tree:
            items[path] = _absent
        for name in sorted(head | tree):
            items[name] = lambda name=name, head=head, tree=tree: \
                _check_file(root, name, name in head, name in tree)
    return check_each(items, "reports")


def _absent() -> str:
    raise GridrailError("neither in HEAD nor in the working tree")
