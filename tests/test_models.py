# ------------------------------------------------------------------
# test_models.py : model block reader and its match to the library
# ------------------------------------------------------------------

import dataclasses
import os
import re
from pathlib import Path

import pytest

from gridrail.cli import KIT_SPICE
from gridrail.errors import GridrailError
from gridrail.kit import header as kit
from gridrail.kit.cells import load_cells
from gridrail.kit.corners import parse_corner
from gridrail.kit.models import MODEL_FILES, ModelBlock, library_path, model_block, read_block
from gridrail.kit.netlist import build_all
from gridrail.measure.decks import Setting, arc_deck
from gridrail.measure.runner import deck_key, run_decks

ROOT     = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))

# A library cut down to the shape of the kit's, two sections long.
LIBRARY = """\
* model library
.lib tt
.param MC_MM_SWITCH=0
.param corner_factor=1
+ process_mc_factor=1

.include continuous/parameters_fet_tt.spice
.include continuous/parameters_res_nom.spice
.include 'continuous/parameters_cap_nom.spice'
* Include the model files
.include continuous/models_global.spice
.include "continuous/models_fet.spice"
.include continuous/models_bjt.spice
.include corners/tt.spice
.endl tt

.lib ss
.param MC_MM_SWITCH=0
.include continuous/parameters_fet_ss.spice
.include continuous/parameters_res_nom.spice
.include continuous/parameters_cap_nom.spice
.include continuous/models_global.spice
.include continuous/models_fet.spice
.endl ss
"""


def write_library(folder: Path, text: str = LIBRARY) -> Path:
    """The library and an empty file for every path it includes."""
    for name in re.findall(r"""^\.include\s+["']?([^"'\s]+)""", text, re.M):
        (folder / name).parent.mkdir(parents=True, exist_ok=True)
        (folder / name).touch()
    path = folder / "sky130.lib.spice"
    path.write_text(text)
    return path


def tt_section(text: str = LIBRARY) -> str:
    return text.split(".lib ss")[0]


# ------------------------------------------------------------------
# Reader
# ------------------------------------------------------------------

def test_block_keeps_params_and_the_five_includes(tmp_path):
    library = write_library(tmp_path)
    block = read_block(library, "tt")
    folder = tmp_path.resolve()
    assert block.lines == (
        ".param MC_MM_SWITCH=0",
        ".param corner_factor=1",
        "+ process_mc_factor=1",
        f'.include "{folder}/continuous/parameters_fet_tt.spice"',
        f'.include "{folder}/continuous/parameters_res_nom.spice"',
        f'.include "{folder}/continuous/parameters_cap_nom.spice"',
        f'.include "{folder}/continuous/models_global.spice"',
        f'.include "{folder}/continuous/models_fet.spice"',
    )


def test_block_reads_only_its_own_section(tmp_path):
    block = read_block(write_library(tmp_path), "ss")
    assert sum("parameters_fet_ss.spice" in line for line in block.lines) == 1
    assert not any("parameters_fet_tt.spice" in line for line in block.lines)


@pytest.mark.parametrize("process", ["tt", "ss", "ff"])
def test_kit_block_names_the_parameters_of_its_process(process):
    block = model_block(PDK_ROOT, process)
    includes = [line for line in block.lines if line.startswith(".include")]
    assert len(includes) == len(MODEL_FILES)
    assert sum(f'/parameters_fet_{process}.spice"' in line for line in includes) == 1
    for line in includes:
        path = Path(line.split('"')[1])
        assert path.is_absolute() and path.is_file()


def test_missing_library_fails(tmp_path):
    with pytest.raises(GridrailError, match=r"sky130\.lib\.spice: kit model library not found"):
        model_block(tmp_path, "tt")


def test_missing_section_fails():
    library = library_path(PDK_ROOT)
    with pytest.raises(GridrailError, match=rf"^{re.escape(str(library))}, section nokit: "
                                            "no such section$"):
        read_block(library, "nokit")


@pytest.mark.parametrize("wanted", MODEL_FILES)
def test_section_lacking_a_model_file_fails(tmp_path, wanted):
    text = re.sub(rf"^\.include \S*{wanted}\S*\n", "", tt_section(), count=1, flags=re.M)
    library = write_library(tmp_path, text)
    with pytest.raises(GridrailError, match=rf"{re.escape(str(library))}, section tt: "
                                            rf"no include of {wanted}$"):
        read_block(library, "tt")


@pytest.mark.parametrize("wanted", MODEL_FILES)
def test_section_naming_a_model_file_twice_fails(tmp_path, wanted):
    line = next(line for line in tt_section().splitlines() if wanted in line)
    library = write_library(tmp_path, tt_section().replace(".endl tt", f"{line}\n.endl tt"))
    with pytest.raises(GridrailError, match=rf"{re.escape(str(library))}, section tt: "
                                            rf"{wanted} included 2 times"):
        read_block(library, "tt")


def test_stem_must_end_at_the_name_or_an_underscore(tmp_path):
    # models_fetch is not models_fet, parameters_fet with no suffix is parameters_fet
    near = tt_section().replace("models_fet.spice", "models_fetch.spice")
    with pytest.raises(GridrailError, match="no include of models_fet$"):
        read_block(write_library(tmp_path, near), "tt")
    bare = tt_section().replace("parameters_fet_tt.spice", "parameters_fet.spice")
    block = read_block(write_library(tmp_path, bare), "tt")
    assert any(line.endswith('/parameters_fet.spice"') for line in block.lines)


@pytest.mark.parametrize("text, reason", [
    (tt_section().replace(".endl tt", ""),          "no .endl"),
    (tt_section().replace(".endl tt", ".endl ss"),  "closed by '.endl ss'"),
    (tt_section().replace(".endl tt", "") + LIBRARY.split(".endl tt")[1],
                                                    "next section starts before its .endl"),
    (LIBRARY + tt_section(),                        "section defined 2 times"),
])
def test_garbled_section_fails(tmp_path, text, reason):
    with pytest.raises(GridrailError, match=rf"section tt: {re.escape(reason)}"):
        read_block(write_library(tmp_path, text), "tt")


def test_missing_model_file_fails(tmp_path):
    library = write_library(tmp_path)
    (tmp_path / "continuous" / "models_global.spice").unlink()
    with pytest.raises(GridrailError, match=r"section tt: included file .*models_global\.spice "
                                            "does not exist"):
        read_block(library, "tt")


def test_cache_key_follows_the_process_of_the_block(tmp_path):
    def key(process):
        text = "title\n" + "\n".join(model_block(PDK_ROOT, process).lines) + "\n"
        return deck_key(text, "", "ngspice-45", tmp_path)

    assert key("tt") == key("tt")
    assert key("tt") != key("ss")


# ------------------------------------------------------------------
# Block against the whole library
# ------------------------------------------------------------------

# One point of every cell's first arc, rising input.
CORNERS = ("tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95")
POINT   = (0.1224745, 0.0165730)
CELLS   = load_cells(ROOT / "cells")


@pytest.fixture(scope="module")
def both_runs(tmp_path_factory):
    """Delay, transition and final level of each cell and corner, block first."""
    folder = tmp_path_factory.mktemp("models")
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("PDK_ROOT", str(PDK_ROOT))
        build_all([(cell.name, cell.joins) for cell in CELLS], PDK_ROOT / KIT_SPICE,
                  folder / "netlists")
    library = library_path(PDK_ROOT)

    decks, names = [], []
    for name in CORNERS:
        corner = parse_corner(name)
        header = kit.read_header(kit.select_liberty("sky130A", corner.process, corner.temperature,
                                                    corner.vpwr, PDK_ROOT))
        whole  = ModelBlock(lines=(f'.lib "{library}" {corner.process}',))
        for cell in CELLS:
            setting = Setting(cell=cell, corner=corner, header=header,
                              netlist=folder / "netlists" / f"{cell.name}.spice",
                              models=model_block(PDK_ROOT, corner.process))
            for models in (setting.models, whole):
                decks.append(arc_deck(dataclasses.replace(setting, models=models),
                                      cell.arcs[0], "rise", [POINT], 1))
            names.append((cell.name, name))

    rows = [result[0] for result in run_decks(decks, 2, folder / "build")]
    return {key: (rows[2 * index], rows[2 * index + 1]) for index, key in enumerate(names)}


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", [cell.name for cell in CELLS])
def test_block_matches_the_whole_library(both_runs, cell, corner):
    block, whole = both_runs[(cell, corner)]
    assert block["delay"] is not None and block["transition"] is not None
    assert block == whole


@pytest.mark.parametrize("cell", [cell.name for cell in CELLS])
def test_block_follows_the_process(both_runs, cell):
    delays = [both_runs[(cell, corner)][0]["delay"] for corner in CORNERS]
    assert len(set(delays)) == len(CORNERS)
