# ------------------------------------------------------------------
# pending.py : rows of build/pending against signoff/pending
# ------------------------------------------------------------------

from pathlib import Path

from gridrail.errors import GridrailError


def read_rows(path: Path) -> dict[str, str]:
    """Rows KEY REASON of a pending file; '#' starts a comment line."""
    rows = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        stripped = line.strip()
        if not stripped or stripped.startswith("#"):
            continue
        parts = stripped.split(None, 1)
        if len(parts) < 2:
            raise GridrailError(f"{path}:{number}: row {stripped!r} has no reason")
        if parts[0] in rows:
            raise GridrailError(f"{path}:{number}: row {parts[0]} stands twice")
        rows[parts[0]] = parts[1]
    return rows


def text(rows: list[tuple[str, str]]) -> str:
    width = max((len(key) for key, _ in rows), default=0)
    return "".join(f"{key.ljust(width)}  {reason}\n" for key, reason in rows)



# Accuracy checks: signoff's reference and arcs, and the project's own.
# A pending row on one would turn a miss into SIGNOFF OPEN, so none may
# stand (architecture document, section 7).
ACCURACY_CHECKS = ("reference", "arcs", "check-law", "check-paths", "check-sdf",
                   "check-specify")


def accuracy_rows(rows: dict[str, str]) -> list[str]:
    """Keys NAME:CHECK or NAME:CHECK:ITEM whose CHECK is an accuracy check."""
    found = []
    for key in rows:
        fields = key.split(":")
        if len(fields) >= 2 and fields[1] in ACCURACY_CHECKS:
            found.append(key)
    return found


def check(build_pending: Path, committed: Path) -> None:
    """Fail when a row that gridrail wrote is not in the committed list,
    or when the committed list holds a row on an accuracy check."""
    if not Path(committed).is_file():
        raise GridrailError(f"{committed}: committed pending list not found")
    accuracy = accuracy_rows(read_rows(committed))
    if accuracy:
        raise GridrailError(f"{committed}: rows on accuracy checks may not stand pending: "
                            + ", ".join(accuracy))
    if not Path(build_pending).is_dir():
        raise GridrailError(f"{build_pending}: no pending rows written; run gridrail lib first")
    files = sorted(Path(build_pending).iterdir())
    if not files:
        raise GridrailError(f"{build_pending}: empty; run gridrail lib first")
    listed = read_rows(committed)
    unlisted = []
    for path in files:
        for key, reason in read_rows(path).items():
            if key not in listed:
                unlisted.append(f"{path.name}: {key}  {reason}")
    if unlisted:
        raise GridrailError("rows measured by gridrail are missing from "
                            f"{committed}:\n  " + "\n  ".join(unlisted))
    print(f"check-pending: {len(files)} corner lists, every row is in {committed}")
