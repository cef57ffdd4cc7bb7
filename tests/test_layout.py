# ------------------------------------------------------------------
# test_layout.py : stage folders import only from earlier ones
# ------------------------------------------------------------------

import ast
from pathlib import Path

import pytest

ROOT    = Path(__file__).resolve().parent.parent
PACKAGE = ROOT / "gridrail"

# Stage folders in the order of architecture section 1's table.
STAGES = ("kit", "measure", "law", "views", "checks")

# Modules at the package's root, which any folder may import.
ROOT_MODULES = {"__init__", "__main__", "cli", "errors", "files", "pending", "results",
                "verdicts"}


def imported(path: Path) -> list[tuple[int, str]]:
    """Line and dotted name of every gridrail module the file imports,
    at its top or inside a function."""
    tree = ast.parse(path.read_text(), str(path))
    names = []
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            names += [(node.lineno, alias.name) for alias in node.names]
        elif isinstance(node, ast.ImportFrom) and node.level == 0 and node.module:
            names.append((node.lineno, node.module))
            names += [(node.lineno, f"{node.module}.{alias.name}") for alias in node.names]
        elif isinstance(node, ast.ImportFrom) and node.level > 0:
            raise AssertionError(f"{path}:{node.lineno}: relative import")
    return [(line, name) for line, name in names
            if name == "gridrail" or name.startswith("gridrail.")]


def stage_of(name: str) -> str | None:
    """Stage folder of a dotted module name, None for the root."""
    parts = name.split(".")
    return parts[1] if len(parts) > 1 and parts[1] in STAGES else None


def later_imports(package: Path) -> list[str]:
    """A line for every import of a later stage folder than the importer's own."""
    found = []
    for path in sorted(package.rglob("*.py")):
        relative = path.relative_to(package)
        if len(relative.parts) == 1:
            if path.stem not in ROOT_MODULES:
                found.append(f"{relative}: a module at the root outside {sorted(ROOT_MODULES)}")
            continue
        folder = relative.parts[0]
        if folder not in STAGES or len(relative.parts) > 2:
            found.append(f"{relative}: not in a stage folder")
            continue
        # one line per import statement, naming its module
        later = {}
        for line, name in imported(path):
            stage = stage_of(name)
            if stage is not None and STAGES.index(stage) > STAGES.index(folder):
                later.setdefault(line, name)
        found += [f"{relative}:{line}: {folder} imports {name}" for line, name in later.items()]
    return found


# ------------------------------------------------------------------
# The package
# ------------------------------------------------------------------

def test_no_folder_imports_a_later_one():
    assert later_imports(PACKAGE) == []


def test_every_stage_folder_is_a_package():
    for stage in STAGES:
        assert (PACKAGE / stage / "__init__.py").is_file(), stage


# ------------------------------------------------------------------
# The walk on planted packages
# ------------------------------------------------------------------

def planted(tmp_path: Path, files: dict[str, str]) -> Path:
    package = tmp_path / "gridrail"
    for stage in STAGES:
        (package / stage).mkdir(parents=True)
        (package / stage / "__init__.py").write_text("")
    for name, text in files.items():
        (package / name).write_text(text)
    return package


@pytest.mark.parametrize("text", [
    "from gridrail.views.liberty import render\n",
    "from gridrail.views import liberty\n",
    "import gridrail.checks.icarus\n",
    "def late():\n    from gridrail.law.fits import grow\n",
])
def test_import_of_a_later_folder_is_found(tmp_path, text):
    package = planted(tmp_path, {"measure/decks.py": text})
    found = later_imports(package)
    assert len(found) == 1 and found[0].startswith("measure/decks.py:")


@pytest.mark.parametrize("text", [
    "from gridrail.measure.runner import run_decks\n",
    "from gridrail.kit.cells import Cell\n",
    "from gridrail.results import CellRecord\n",
    "from gridrail import files\n",
])
def test_import_of_the_same_or_an_earlier_folder_or_the_root_passes(tmp_path, text):
    assert later_imports(planted(tmp_path, {"measure/decks.py": text})) == []


def test_module_outside_the_folders_and_root_list_is_found(tmp_path):
    package = planted(tmp_path, {"stray.py": "", "kit/deep.py": ""})
    (package / "kit" / "inner").mkdir()
    (package / "kit" / "inner" / "x.py").write_text("")
    assert later_imports(package) == ["kit/inner/x.py: not in a stage folder",
                                      f"stray.py: a module at the root outside "
                                      f"{sorted(ROOT_MODULES)}"]


def test_relative_import_fails(tmp_path):
    package = planted(tmp_path, {"law/fits.py": "from ..views import liberty\n"})
    with pytest.raises(AssertionError, match="relative import"):
        later_imports(package)
