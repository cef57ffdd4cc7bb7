# ------------------------------------------------------------------
# law.py : sweeps and fits of the supply law
# ------------------------------------------------------------------

import logging
import os
import time
from pathlib import Path

from gridrail import chain, devices
from gridrail.files import replace_files
from gridrail.results import (fit_path, fit_text, prediction_text, run_text, sweep_path,
                              sweep_text)
from gridrail.runner import ngspice_version

PROGRESS = logging.getLogger(__name__)

GENERATOR = "gridrail law (gridrail/law.py)"


# ------------------------------------------------------------------
# Progress
# ------------------------------------------------------------------

class Tally:
    """Decks run by ngspice and decks read from the cache, with a line each."""

    def __init__(self):
        self.runs   = 0
        self.cached = 0
        self.decks  = {"device": 0, "chain": 0}

    def count(self, stage: str, cached: bool) -> None:
        self.decks[stage] += 1
        if cached:
            self.cached += 1
        else:
            self.runs += 1

    def deck(self, done: int, total: int, deck, cached: bool) -> None:
        self.count("device", cached)
        source = "cache" if cached else "ngspice"
        PROGRESS.info(f"devices, deck {done} of {total}, {deck.name}, {source}")

    def line(self, text: str, cached: bool) -> None:
        self.count("chain", cached)
        PROGRESS.info(text)


def banner(version: str) -> str:
    """The line of `ngspice -v` that names the version."""
    return next((line.strip("* ").strip() for line in version.splitlines() if "ngspice-" in line),
                version.strip())


# ------------------------------------------------------------------
# Stage
# ------------------------------------------------------------------

def run_law(pdk_root: Path, build_dir: Path, jobs: int) -> Path:
    """Device and chain sweeps, their fits and the study prediction,
    written to build/results/law all or none."""
    folder = Path(build_dir) / "results" / "law"
    tally = Tally()

    # devices
    start = time.monotonic()
    device_sweeps = devices.sweep_devices(pdk_root, build_dir, jobs, progress=tally.deck)
    device_seconds = time.monotonic() - start
    device_fits = devices.fit_devices(device_sweeps)

    # chain
    start = time.monotonic()
    chain_sweeps = chain.sweep_chain(pdk_root, build_dir, jobs, progress=tally.line)
    chain_seconds = time.monotonic() - start
    chain_fits = chain.fit_chain(chain_sweeps)
    predictions = chain.predict_chain(chain_sweeps, device_fits)

    # files
    texts = {}
    for sweep in device_sweeps.values():
        texts[sweep_path(folder, sweep.name)] = sweep_text(sweep, devices.GENERATOR)
    for sweep in chain_sweeps.values():
        texts[sweep_path(folder, sweep.name)] = sweep_text(sweep, chain.GENERATOR)
    for fit in list(device_fits.values()) + list(chain_fits.values()):
        texts[fit_path(folder, fit.name)] = fit_text(fit, GENERATOR)
    for prediction in predictions.values():
        texts[fit_path(folder, prediction.name)] = prediction_text(prediction, GENERATOR)
    texts[folder / "run.json"] = run_text({
        "command":      f"gridrail law --jobs {jobs}",
        "cores":        len(os.sched_getaffinity(0)),
        "ngspice":      banner(ngspice_version()),
        "decks":        dict(tally.decks),
        "ngspice_runs": tally.runs,
        "cached":       tally.cached,
        "seconds":      {"devices": round(device_seconds, 1), "chain": round(chain_seconds, 1)},
    })
    replace_files(texts)
    return folder
