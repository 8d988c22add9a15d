# ----------------------------------------------------------------------------------------------
# conftest.py: shared fixtures and helpers of the tests
# ----------------------------------------------------------------------------------------------
import importlib.util
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
if not os.environ.get("PDK_ROOT"):
    raise RuntimeError("PDK_ROOT is not set: it must name the folder that holds sky130A")
PDK_ROOT = Path(os.environ["PDK_ROOT"])


def xschem_netlist(sch: Path, out: Path, home: Path) -> str:
    """Netlist one schematic as the Makefile does (top level as a .subckt); fails on any error."""
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    out.mkdir(parents=True, exist_ok=True)
    cell = sch.stem
    run = subprocess.run(
        ["xschem", "-n", "-s", "-q", "-x", "--rcfile",
         str(PDK_ROOT / "sky130A/libs.tech/xschem/xschemrc"),
         "--tcl", f"set top_is_subckt 1; set undo_type memory;"
                  f" append XSCHEM_LIBRARY_PATH :{sch.parent.resolve()}",
         "-o", str(out), "-N", f"{cell}.spice", str(sch)],
        capture_output=True, text=True, env=os.environ | {"HOME": str(home)})
    netlist = out / f"{cell}.spice"
    assert run.returncode == 0 and netlist.exists(), f"xschem failed on {sch}:\n{run.stderr}"
    return netlist.read_text()


def listed_miss(root: Path, key: str, figure: str) -> None:
    """A case that misses passes only while signoff/pending lists it with its figure."""
    rows = {}
    for line in (root / "signoff/pending").read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            name, _, reason = line.partition(" ")
            rows[name] = reason
    assert key in rows, f"{key}: the case misses ({figure}) and signoff/pending does not list it"
    assert figure in rows[key], f"{key}: signoff/pending does not give the figure {figure}"
    print(f"listed miss: {key}: {figure}")


FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")


def figures_of(text: str) -> dict[str, float]:
    """Every `name = number` line of a run's output."""
    found = {}
    for line in text.splitlines():
        if match := FIGURE.match(line.strip()):
            found[match[1]] = float(match[2])
    return found


def ngspice_batch(deck, folder) -> str:
    """One batch run. Any error or checkvalid warning fails the test, as it voids a sign-off run."""
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    out = run.stdout + run.stderr
    assert run.returncode == 0, out[-3000:]
    assert "error" not in out.lower() and "warning from checkvalid" not in out.lower(), out[-3000:]
    return out


def load_bench(name: str):
    """benches/NAME.py, a bench's post script, as a module."""
    spec = importlib.util.spec_from_file_location(f"{name}_bench", ROOT / f"benches/{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def run_post_main(module, filename, tmp_path, monkeypatch, capsys, text):
    """A post script's main as signoff runs it, on FILENAME written into tmp_path from text (left
    out when text is None), from the project's root. Gives the exit code and the captured output."""
    if text is not None:
        (tmp_path / filename).write_text(text)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.chdir(ROOT)
    code = module.main([])
    return code, capsys.readouterr()


def assert_refused(module, reader, filename, text, says, tmp_path, monkeypatch, capsys):
    """The post's reader raises its BenchError matching says on text, and its main then prints
    no figure and exits non-zero."""
    (tmp_path / filename).write_text(text)
    with pytest.raises(module.BenchError, match=says):
        reader(tmp_path / filename)
    code, said = run_post_main(module, filename, tmp_path, monkeypatch, capsys, text)
    assert code != 0 and said.out == ""


@pytest.fixture
def root() -> Path:
    return ROOT


@pytest.fixture
def project_copy(tmp_path) -> Path:
    """A copy of the sources that render and netlist read, to run them on other sizings."""
    copy = tmp_path / "project"
    for part in ("design", "templates", "xschem"):
        shutil.copytree(ROOT / part, copy / part)
    return copy
