# ----------------------------------------------------------------------------------------------
# midvbe/ngspice.py: ngspice runs through spicelib, one thread each
# ----------------------------------------------------------------------------------------------
from __future__ import annotations

import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from spicelib import RawRead
from spicelib.simulators.ngspice_simulator import NGspiceSimulator

LIBRARY = "sky130A/libs.tech/combined/sky130.lib.spice"
SPINIT = "sky130A/libs.tech/combined/spinit"
SEED = 20261225

# Lines of an ngspice log that void a run. Batch mode exits 0 after a failed measure or a
# vector that was never made, so the log is read as well as the exit code. A failed gmin or
# source stepping is not one: ngspice goes on to its next method and says so if all fail.
FAILURES = re.compile(
    r"\berror\b|\bfailed\b|not available|could not find|unknown subckt|unknown model"
    r"|no \.measure possible|singular matrix|timestep too small|simulation interrupted",
    re.IGNORECASE)
STEPPING = re.compile(r"^\s*warning: (dynamic gmin|true gmin|source) stepping failed\s*$",
                      re.IGNORECASE)


class NgspiceError(RuntimeError):
    """An ngspice run that failed: its deck and log are named in the message."""


class Ngspice(NGspiceSimulator):
    # spicelib passes -D ngbehavior=kiltpsa by default; the kit's spinit asks for hsa
    _compatibility_mode = ""


@dataclass(frozen=True)
class Result:
    deck: Path
    log: Path
    vectors: dict[str, np.ndarray]

    def __getitem__(self, name: str) -> np.ndarray:
        try:
            return self.vectors[name.lower()]
        except KeyError:
            raise NgspiceError(f"{self.deck}: no vector {name!r} in its raw file"
                               f" (log {self.log})") from None


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root or not (Path(root) / LIBRARY).is_file():
        raise NgspiceError(f"PDK_ROOT must name the folder that holds {LIBRARY}")
    return Path(root)


def version() -> str:
    """The ngspice release on PATH, as it names itself (ngspice-45)."""
    try:
        out = subprocess.run(["ngspice", "-v"], capture_output=True, text=True).stdout
    except FileNotFoundError:
        raise NgspiceError("ngspice is not on PATH") from None
    found = re.search(r"\bngspice-(\S+)", out)
    if not found:
        raise NgspiceError(f"ngspice -v printed no release: {out[:200]!r}")
    return f"ngspice-{found[1]}"


def deck_text(title: str, body: str, section: str, seed: int) -> str:
    library = pdk_root() / LIBRARY
    return f"{title}\n.lib {library} {section}\n.option seed={seed}\n{body.rstrip()}\n.end\n"


def log_failures(text: str) -> list[str]:
    return [line.strip() for line in text.splitlines()
            if FAILURES.search(line) and not STEPPING.match(line)]


def run(title: str, body: str, folder: Path, section: str = "tt", seed: int = SEED) -> Result:
    """Runs one deck in `folder` (the worker's own) and returns every vector of its raw file.

    The deck holds its analysis as a dot card, without a .control block, because ngspice writes
    the -r raw file only then. The kit's spinit and one thread go into the folder's .spiceinit,
    which ngspice reads from its working folder. The seed goes into the deck as an option, as
    signoff seeds its samples: `set rndseed` in .spiceinit does not hold the kit's mismatch draws
    from run to run.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    name = re.sub(r"\W+", "_", title.split()[0]) if title.split() else "deck"
    deck = folder / f"{name}.spice"
    log = deck.with_suffix(".log")
    raw = deck.with_suffix(".raw")
    for stale in (log, raw, deck.with_suffix(".exe.log")):
        stale.unlink(missing_ok=True)

    spinit = (pdk_root() / SPINIT).read_text()
    (folder / ".spiceinit").write_text(f"{spinit.rstrip()}\nset num_threads=1\n")
    deck.write_text(deck_text(title, body, section, seed))

    code = Ngspice.run(deck.resolve(), cwd=folder, exe_log=True, timeout=None)
    text = log.read_text(errors="replace") if log.exists() else ""
    failures = log_failures(text)
    if code != 0 or failures:
        said = failures[0] if failures else f"exit code {code}"
        raise NgspiceError(f"{deck}: ngspice failed: {said} (log {log})")
    if not raw.exists() or raw.stat().st_size == 0:
        raise NgspiceError(f"{deck}: ngspice wrote no raw file (log {log})")

    try:
        data = RawRead(str(raw), verbose=False)
        # an AC run's vectors stay complex; every other run's, and the frequency, are real
        vectors = {}
        for name in data.get_trace_names():
            wave = np.asarray(data.get_wave(name))
            keep = np.iscomplexobj(wave) and np.any(np.imag(wave))
            vectors[name.lower()] = wave if keep else np.real(wave)
    except Exception as err:
        raise NgspiceError(f"{raw}: unreadable raw file: {err} (log {log})") from None
    if not vectors or any(v.size == 0 for v in vectors.values()):
        raise NgspiceError(f"{raw}: empty raw file (log {log})")
    return Result(deck=deck, log=log, vectors=vectors)
