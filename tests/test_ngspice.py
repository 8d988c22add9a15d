# ----------------------------------------------------------------------------------------------
# test_ngspice.py: the ngspice runner fails loudly
# ----------------------------------------------------------------------------------------------
import pytest

from midvbe import ngspice

DIVIDER = "v1 a 0 dc 1\nr1 a b 1k\nr2 b 0 3k\n"


def test_run_reads_the_raw_file_with_one_thread(tmp_path, monkeypatch):
    (tmp_path / "elsewhere").mkdir()
    monkeypatch.chdir(tmp_path / "elsewhere")
    result = ngspice.run("divider op", DIVIDER + ".op\n", tmp_path / "run")
    assert list((tmp_path / "elsewhere").iterdir()) == [], "the run wrote outside its folder"
    assert result["v(b)"][0] == pytest.approx(0.75, rel=1e-9)
    assert result["V(B)"][0] == result["v(b)"][0]
    assert "set num_threads=1" in (tmp_path / "run/.spiceinit").read_text()
    assert f"\n.option seed={ngspice.SEED}\n" in result.deck.read_text()
    with pytest.raises(ngspice.NgspiceError, match="no vector 'v\\(c\\)'"):
        result["v(c)"]


# one unit of res_xhigh_po and one nfet_g5v0d10v5 under the kit's mismatch
MISMATCH = ("vr a 0 1\nxr a 0 0 sky130_fd_pr__res_xhigh_po_1p41 L=9.1 mult=1\n"
            "vd d 0 1\nvg g 0 1\nxm d g 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 mult=1\n"
            ".op\n")


def test_mismatch_draws_repeat_for_a_seed(tmp_path):
    """Two runs with one seed draw the same sample to the last digit, a run with another seed
    another one."""
    def draw(folder, seed):
        run = ngspice.run("mismatch draw", MISMATCH, tmp_path / folder, section="tt_mm", seed=seed)
        return float(run["i(vr)"][0]), float(run["i(vd)"][0])

    first, again, other = draw("a", 7), draw("b", 7), draw("c", 8)
    assert first == again
    assert first[0] != other[0] and first[1] != other[1]


def test_error_names_deck_and_log(tmp_path):
    with pytest.raises(ngspice.NgspiceError) as err:
        ngspice.run("badmodel op", "xq1 0 0 e nosuchdevice\n.op\n", tmp_path)
    said = str(err.value)
    assert "unknown subckt" in said
    assert str(tmp_path / "badmodel.spice") in said and str(tmp_path / "badmodel.log") in said


def test_no_raw_file_is_an_error(tmp_path):
    # a deck with no analysis card: ngspice exits 0 and writes no raw file
    with pytest.raises(ngspice.NgspiceError, match="wrote no raw file"):
        ngspice.run("noanalysis x", DIVIDER, tmp_path)


@pytest.mark.parametrize("line", [
    "Error: measure  x  find(AT) : out of interval",
    " meas dc x find v(e1) when v(e1)=5 failed!",
    "Warning from checkvalid: vector x is not available or has zero length.",
    "No .measure possible in batch mode (-b) with -r rawfile set!",
    "could not find a valid modelname",
    "ERROR: fatal error in ngspice, exit(1)",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-06",
])
def test_log_lines_that_void_a_run(line):
    assert ngspice.log_failures(f"Circuit: x\n{line}\nTotal analysis time\n") == [line.strip()]


def test_clean_log_has_no_failure():
    clean = ("Note: Compatibility modes selected: hs a\nCircuit: divider op\n"
             "Warning: Dynamic gmin stepping failed\nWarning: source stepping failed\n"
             "Note: Transient op finished successfully\n"
             "option SCALE: Scale is set to 1e-06 for instance and model parameters\n"
             "binary raw file \"divider.raw\"\nNo. of Data Rows : 34\n")
    assert ngspice.log_failures(clean) == []


def test_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(ngspice.NgspiceError, match="PDK_ROOT"):
        ngspice.run("divider op", DIVIDER + ".op\n", tmp_path / "run")
