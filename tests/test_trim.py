# ----------------------------------------------------------------------------------------------
# test_trim.py: the trim search and the tc bench's figures
# ----------------------------------------------------------------------------------------------
import re
import subprocess

import pytest

from conftest import ROOT, figures_of, load_bench, ngspice_batch, run_post_main

STAIRCASE = ROOT / "tests/cases/trim_staircase"
STAIR_V0, STAIR_LSB, STAIR_CURVE, STAIR_VA = 1.16, 0.0043, 1e-5, 0.6312
STEP = re.compile(r"^trim step (\d) at (\S+) C code (\d+) vref (\S+) V va (\S+) V (kept|dropped)$")
TEMPS = [-40.0 + 5 * k for k in range(34)]

tc = load_bench("tc")




def target_text(vref_target, trim_lsb_v=STAIR_LSB, target_code=18, **params) -> str:
    """design/trim_target.spice as `python -m midvbe target` writes it, then the stand-in's
    parameters of the case, which win over the deck's own as the later definitions."""
    lines = [f".param vref_target = {vref_target!r}", f".param trim_lsb_v  = {trim_lsb_v!r}",
             f".param target_code = {target_code}",
             ".csparam vref_target = {vref_target}", ".csparam trim_lsb_v  = {trim_lsb_v}",
             ".csparam target_code = {target_code}"]
    lines += [f".param {name} = {value!r}" for name, value in params.items()]
    return "\n".join(lines) + "\n"


def stair(code, v0=STAIR_V0, lsb=STAIR_LSB):
    return v0 + lsb * code


# ---- trim.ctl on a staircase ------------------------------------------------------------------

def run_trim(tmp_path, vref_target, **params):
    """tests/cases/trim_staircase at 85 C: the steps echoed and the figures printed after the
    trim. The deck finds trim_target.spice in the folder that ngspice runs in."""
    (tmp_path / "trim_target.spice").write_text(target_text(vref_target, **params))
    out = ngspice_batch(STAIRCASE / "trim_staircase.spice", tmp_path)
    steps = [STEP.match(line.strip()) for line in out.splitlines() if line.startswith("trim step")]
    assert all(steps), out[-3000:]
    return [(int(m[1]), float(m[2]), int(m[3]), float(m[4]), float(m[5]), m[6]) for m in steps], \
        figures_of(out)


def search_by_hand(vref_target, lsb=STAIR_LSB, v0=STAIR_V0):
    """The codes tried, MSB first, keeping a bit while VREF is at or below target + LSB / 2."""
    code, tried = 0, []
    for weight in (16, 8, 4, 2, 1):
        keep = stair(code + weight, v0, lsb) <= vref_target + lsb / 2
        tried.append((code + weight, keep))
        code += weight * keep
    return code, tried


def check_steps(steps, vref_target, v0=STAIR_V0, lsb=STAIR_LSB):
    code, tried = search_by_hand(vref_target, lsb, v0)
    assert [step[0] for step in steps] == [1, 2, 3, 4, 5]
    assert all(step[1] == 27.0 for step in steps)
    assert [(step[2], step[5] == "kept") for step in steps] == tried
    for step in steps:
        assert step[3] == pytest.approx(stair(step[2], v0, lsb), abs=1e-5)
        assert step[4] == pytest.approx(STAIR_VA, abs=1e-6)
    return code


@pytest.mark.parametrize("code", [0, 5, 16, 18, 31])
def test_target_exactly_on_a_code(tmp_path, code):
    steps, got = run_trim(tmp_path, stair(code))
    assert check_steps(steps, stair(code)) == code
    assert got["trimmed_code"] == code


@pytest.mark.parametrize("below", [0, 15, 17, 30])
@pytest.mark.parametrize("side, picks", [(-1, 0), (1, 1)])
def test_either_side_of_a_midpoint(tmp_path, below, side, picks):
    """2 uV under the midpoint of two codes picks the lower one, 2 uV over it the upper."""
    vref_target = stair(below + 0.5) + side * 2e-6
    steps, got = run_trim(tmp_path, vref_target)
    assert check_steps(steps, vref_target) == below + picks
    assert got["trimmed_code"] == below + picks


def test_tie_goes_to_the_upper_code(tmp_path):
    """An LSB of 2^-8 V from 1 V: every VREF and the target's midpoint are exact in binary, so
    VREF at code 18 equals target + LSB / 2 and its bit is kept."""
    lsb, v0 = 2.0 ** -8, 1.0
    vref_target = stair(17.5, v0, lsb)
    steps, got = run_trim(tmp_path, vref_target, trim_lsb_v=lsb, stair_v0=v0, stair_lsb=lsb)
    assert check_steps(steps, vref_target, v0, lsb) == 18
    assert got["trimmed_code"] == 18


@pytest.mark.parametrize("vref_target, code, verdict", [
    (stair(0) - 5e-3, 0, "dropped"),
    (stair(31) + 5e-3, 31, "kept"),
])
def test_target_out_of_range_ends_at_a_stop(tmp_path, vref_target, code, verdict):
    steps, got = run_trim(tmp_path, vref_target)
    assert check_steps(steps, vref_target) == code
    assert {step[5] for step in steps} == {verdict}
    assert got["trimmed_code"] == code


@pytest.mark.parametrize("code", [3, 18, 29])
def test_circuit_is_left_at_the_code_and_the_run_temperature(tmp_path, code):
    """The op after the trim runs at the deck's 85 C: VREF of the code plus 1e-5 x 58^2 V, and
    the nodeset's temp_c back at 85."""
    _, got = run_trim(tmp_path, stair(code))
    assert got["after_vref_v"] == pytest.approx(stair(code) + STAIR_CURVE * 58 ** 2, abs=1e-9)
    assert got["after_temp_c"] == pytest.approx(85.0, abs=1e-9)


def test_deck_without_a_temperature_is_left_at_27_c(tmp_path):
    """ngspice's own 27 C stands for the run's temperature where a deck has no .temp."""
    text = (STAIRCASE / "trim_staircase.spice").read_text().replace(".temp 85\n", "")
    text = text.replace("../../../benches/", f"{ROOT / 'benches'}/")
    text = text.replace(".include staircase.spice", f".include {STAIRCASE / 'staircase.spice'}")
    (tmp_path / "trim_target.spice").write_text(target_text(stair(9)))
    (tmp_path / "deck.sp").write_text(text)
    got = figures_of(ngspice_batch(tmp_path / "deck.sp", tmp_path))
    assert got["trimmed_code"] == 9
    assert got["after_vref_v"] == pytest.approx(stair(9), abs=1e-9)
    assert got["after_temp_c"] == pytest.approx(27.0, abs=1e-9)


@pytest.mark.parametrize("offset_mv, regulates", [(0.99, True), (1.01, False), (-1.01, False)])
def test_trim_step_that_does_not_regulate_is_an_error(tmp_path, offset_mv, regulates):
    (tmp_path / "trim_target.spice").write_text(
        target_text(stair(18), stair_offset=offset_mv * 1e-3))
    run = subprocess.run(["ngspice", "-b", str(STAIRCASE / "trim_staircase.spice")],
                         cwd=tmp_path, capture_output=True, text=True)
    errors = [line for line in run.stdout.splitlines() if line.startswith("Error:")]
    if regulates:
        assert errors == []
    else:
        assert len(errors) == 5 and "does not regulate" in errors[0]


@pytest.mark.parametrize("target, says", [
    (None, "could not find include file trim_target.spice"),
    (target_text(1.236).replace("0.0043", ""), "undefined parameter [trim_lsb_v]"),
    ("\n".join(target_text(1.236).splitlines()[:3]) + "\n",
     "vector const.vref_target is not available"),
])
def test_missing_or_garbled_target_fails(tmp_path, target, says):
    """A run without the target's parameters and vectors exits non-zero or warns from
    checkvalid, either of which voids a sign-off run."""
    if target is not None:
        (tmp_path / "trim_target.spice").write_text(target)
    run = subprocess.run(["ngspice", "-b", str(STAIRCASE / "trim_staircase.spice")],
                         cwd=tmp_path, capture_output=True, text=True)
    out = (run.stdout + run.stderr).lower()
    assert says in out
    assert run.returncode != 0 or "warning from checkvalid" in out


def test_benches_drive_the_pins_from_trim_pins():
    """Every deck that includes trim.ctl takes its pins from trim_pins.inc and has no source of
    its own on t0..t4."""
    decks = [deck for deck in [*ROOT.glob("benches/*.spice"), *STAIRCASE.glob("*.spice")]
             if re.search(r"(?m)^\.include \S*trim\.ctl$", deck.read_text())]
    assert {ROOT / "benches/tc.spice", STAIRCASE / "trim_staircase.spice"} <= set(decks)
    for deck in decks:
        text = deck.read_text()
        assert re.search(r"(?m)^\.include \S*trim_pins\.inc$", text), deck
        assert not re.search(r"(?im)^[vb]\w* +t[0-4] ", text), deck


# ---- tc.py -------------------------------------------------------------------------------------

def parabola(v0, curve, t0=40.0):
    return lambda t: v0 + curve * (t - t0) ** 2


def flat(t):
    return 1.236


def tc_text(trimmed=flat, untrimmed=flat, code=18, vref_27=1.2361, va_vb=lambda t, code: 1e-6,
            temps=TEMPS) -> str:
    """The deck's tc.txt: the 27 C point, then 34 points at the code and 34 at code 16."""
    points = [(code, 27.0, vref_27)]
    points += [(code, t, trimmed(t)) for t in temps] + [(16, t, untrimmed(t)) for t in temps]
    lines = []
    for point_code, t, vref in points:
        lines += [f"code = {point_code:.9e}", f"temp_c = {t:.9e}", f"vref_v = {vref:.9e}",
                  f"va_vb_v = {va_vb(t, point_code):.9e}"]
    return "\n".join(lines) + "\n"


def tc_figures(tmp_path, text):
    path = tmp_path / "tc.txt"
    path.write_text(text)
    return tc.figures(tc.read_points(path))


def test_box_tc_of_a_parabola_by_hand(tmp_path):
    """VREF = 1.236 V - 1e-6 V/C^2 (T - 40 C)^2 on -40, -35 ... 125 C. The top is 1.236 V at
    40 C and the bottom 1.236 - 85^2 x 1e-6 = 1.228775 V at 125 C, so max - min = 7.225 mV. The
    squares (5k - 80)^2 for k = 0..33 add up to 25 (1^2 + ... + 16^2 + 1^2 + ... + 17^2)
    = 25 x 3281 = 82025, a mean of 2412.5 C^2, so the mean VREF is 1.2335875 V. The TC is
    7.225e-3 / (1.2335875 x 165) x 1e6 = 35.4964 ppm/C. The untrimmed sweep, a line of
    +20 uV/C, reads 20e-6 / 1.236 x 1e6 = 16.1812 ppm/C about its mean of 1.236 V."""
    got = tc_figures(tmp_path, tc_text(parabola(1.236, -1e-6),
                                       lambda t: 1.236 + 20e-6 * (t - 42.5), code=21))
    assert got["tc_trim_ppm"] == pytest.approx(35.4964, abs=1e-4)
    assert got["tc_untrim_ppm"] == pytest.approx(16.1812, abs=1e-4)
    assert got["vref_27_v"] == 1.2361 and got["code"] == 21


@pytest.mark.parametrize("slope", [20e-6, -20e-6])
@pytest.mark.parametrize("swept", ["trimmed", "untrimmed"])
def test_box_tc_takes_max_and_min_in_either_order(tmp_path, slope, swept):
    """A rising and a falling line of 20 uV/C about 1.236 V at 42.5 C read the same, in either
    sweep, and the other sweep keeps its own flat 0 ppm/C."""
    line = lambda t: 1.236 + slope * (t - 42.5)
    got = tc_figures(tmp_path, tc_text(**{swept: line}))
    own, other = ("tc_trim_ppm", "tc_untrim_ppm")[::1 if swept == "trimmed" else -1]
    assert got[own] == pytest.approx(20 / 1.236, rel=1e-9)
    assert got[other] == 0.0


@pytest.mark.parametrize("curve", [-1e-6, 1e-6])
def test_box_tc_with_the_extreme_inside_the_range(tmp_path, curve):
    """A cap and a cup about 40 C: 7.225 mV over a mean of 1.236 V -/+ 2.4125 mV."""
    got = tc_figures(tmp_path, tc_text(parabola(1.236, curve)))
    mean = 1.236 + curve * 2412.5
    assert got["tc_trim_ppm"] == pytest.approx(7.225e-3 / (mean * 165) * 1e6, rel=1e-9)


def curve_for(tc_ppm, v0=1.236):
    """The curvature -b of a cap about 40 C that reads tc_ppm, from
    tc = b 7225 / ((v0 - 2412.5 b) 165) x 1e6 solved for b."""
    return -tc_ppm * 165 * v0 / (7225e6 + tc_ppm * 165 * 2412.5)


@pytest.mark.parametrize("tc_ppm", [29.99, 30.01])
def test_tc_trimmed_either_side_of_30(tmp_path, tc_ppm):
    got = tc_figures(tmp_path, tc_text(parabola(1.236, curve_for(tc_ppm))))
    assert got["tc_trim_ppm"] == pytest.approx(tc_ppm, abs=1e-5)
    assert (got["tc_trim_ppm"] <= 30) == (tc_ppm < 30)


@pytest.mark.parametrize("tc_ppm", [49.99, 50.01])
def test_tc_untrimmed_either_side_of_50(tmp_path, tc_ppm):
    got = tc_figures(tmp_path, tc_text(untrimmed=parabola(1.236, curve_for(tc_ppm))))
    assert got["tc_untrim_ppm"] == pytest.approx(tc_ppm, abs=1e-5)
    assert (got["tc_untrim_ppm"] <= 50) == (tc_ppm < 50)


def run_main(tmp_path, monkeypatch, capsys, text):
    return run_post_main(tc, "tc.txt", tmp_path, monkeypatch, capsys, text)


def test_main_prints_every_figure(tmp_path, monkeypatch, capsys):
    code, said = run_main(tmp_path, monkeypatch, capsys, tc_text(code=7, vref_27=1.2345678))
    assert code == 0
    assert figures_of(said.out) == {"tc_trim_ppm": 0.0, "tc_untrim_ppm": 0.0,
                                    "vref_27_v": 1.234568, "code": 7.0}


def test_main_missing_file_fails(tmp_path, monkeypatch, capsys):
    code, said = run_main(tmp_path, monkeypatch, capsys, None)
    assert code != 0 and said.out == "" and "tc.txt" in said.err


def test_main_without_signoff_dir_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert tc.main([]) != 0
    said = capsys.readouterr()
    assert said.out == "" and "SIGNOFF_DIR" in said.err


def drop_point(text, index):
    lines = text.splitlines(True)
    return "".join(lines[:4 * index] + lines[4 * index + 4:])


def set_field(text, index, name, value):
    lines = text.splitlines(True)
    row = 4 * index + tc.FIELDS.index(name)
    lines[row] = f"{name} = {value}\n"
    return "".join(lines)


def swap_points(text, first, second):
    points = [text.splitlines(True)[4 * k:4 * k + 4] for k in range(69)]
    points[first], points[second] = points[second], points[first]
    return "".join(line for point in points for line in point)


@pytest.mark.parametrize("edit, says", [
    (lambda text: "", "0 lines"),
    (lambda text: "\n".join(text.splitlines()[:-1]) + "\n", "not groups of 4"),
    (lambda text: drop_point(text, 30), "68 points, not 69"),
    (lambda text: drop_point(text, 0), "68 points, not 69"),
    (lambda text: text + "".join(text.splitlines(True)[-4:]), "70 points, not 69"),
    (lambda text: text.replace("vref_v", "vref", 1), "line 3 is not vref_v"),
    (lambda text: text.replace("temp_c = ", "temp_c ", 1), "line 2 is not temp_c"),
    (lambda text: text.replace("vref_v = 1.2", "vref_v = 1.x2", 1), "is not a number"),
    (lambda text: set_field(text, 9, "vref_v", "nan"), "vref_v is nan"),
    (lambda text: set_field(text, 40, "va_vb_v", "-inf"), "va_vb_v is -inf"),
    (lambda text: swap_points(text, 5, 6), "temperature -15 C where -20 C belongs"),
    (lambda text: swap_points(text, 40, 41), "temperature -10 C where -15 C belongs"),
])
def test_main_garbled_file_fails(tmp_path, monkeypatch, capsys, edit, says):
    text = edit(tc_text())
    with pytest.raises(tc.BenchError):
        tc_figures(tmp_path, text)
    code, said = run_main(tmp_path, monkeypatch, capsys, text)
    assert code != 0 and said.out == ""
    assert says in said.err


@pytest.mark.parametrize("edit, says", [
    (lambda text: set_field(text, 1, "code", "19"), "code 19 at -40 C in the sweep at code 18"),
    (lambda text: set_field(text, 68, "code", "17"), "code 17 at 125 C in the sweep at code 16"),
    (lambda text: swap_points(text, 20, 54), "code 16 at 55 C in the sweep at code 18"),
    (lambda text: re.sub(r"(?m)^temp_c = 2\.7\S*$", "temp_c = 2.5e+01", text, count=1),
     "first point is at 25 C"),
])
def test_main_points_out_of_their_sweep_fail(tmp_path, monkeypatch, capsys, edit, says):
    code, said = run_main(tmp_path, monkeypatch, capsys, edit(tc_text()))
    assert code != 0 and said.out == "" and says in said.err


@pytest.mark.parametrize("code", [-1, 32, 17.5])
def test_main_code_that_is_not_a_code_fails(tmp_path, monkeypatch, capsys, code):
    code_run, said = run_main(tmp_path, monkeypatch, capsys, tc_text(code=code))
    assert code_run != 0 and said.out == "" and "is not one of 0 to 31" in said.err


@pytest.mark.parametrize("code", [0, 31])
def test_main_takes_both_end_codes(tmp_path, monkeypatch, capsys, code):
    code_run, said = run_main(tmp_path, monkeypatch, capsys, tc_text(code=code))
    assert code_run == 0 and figures_of(said.out)["code"] == code


@pytest.mark.parametrize("at_code, at_c", [(18, 27.0), (18, -40.0), (18, 85.0), (16, 125.0)])
@pytest.mark.parametrize("va_vb_mv, regulates", [(0.99, True), (-0.99, True), (1.01, False),
                                                 (-1.01, False)])
def test_main_point_that_does_not_regulate_fails(tmp_path, monkeypatch, capsys, at_code, at_c,
                                                 va_vb_mv, regulates):
    """One point off by va_vb_mv: the 27 C point, either end of the trimmed sweep, or the last
    of the sweep at code 16."""
    def va_vb(t, code):
        return va_vb_mv * 1e-3 if (code, t) == (at_code, at_c) else 1e-6

    code, said = run_main(tmp_path, monkeypatch, capsys, tc_text(va_vb=va_vb))
    if regulates:
        assert code == 0
    else:
        assert code != 0 and said.out == ""
        assert f"does not regulate at {at_c:g} C and code {at_code}" in said.err


def test_main_vref_at_or_below_zero_fails(tmp_path, monkeypatch, capsys):
    text = tc_text(untrimmed=lambda t: 0.0 if t == 60 else 1.236)
    code, said = run_main(tmp_path, monkeypatch, capsys, text)
    assert code != 0 and said.out == "" and "VREF is 0 V at 60 C and code 16" in said.err


# ---- tc.spice on the staircase -----------------------------------------------------------------

def tc_deck(tmp_path, vref_target, **params):
    """benches/tc.spice on the staircase at 3.3 V and 27 C, its includes made whole."""
    params = {"stair_v0": STAIR_V0, "stair_lsb": STAIR_LSB, "stair_curve": -1e-6,
              "stair_t0": 40.0, "stair_va": STAIR_VA, "stair_offset": 1e-6,
              "stair_top_gap": 0.1, "stair_e4": STAIR_VA} | params
    (tmp_path / "trim_target.spice").write_text(target_text(vref_target))
    title, body = (ROOT / "benches/tc.spice").read_text().split("\n", 1)
    for name in ("trim_pins.inc", "bgr_nodeset.inc", "trim.ctl"):
        body = body.replace(f".include {name}\n", f".include {ROOT / 'benches' / name}\n")
    body = body.replace("$ROOT/design/trim_target.spice", str(tmp_path / "trim_target.spice"))
    assert "$ROOT" not in body
    head = [title, ".temp 27", ".param vdd=3.3",
            *(f".param {name}={value!r}" for name, value in params.items()),
            f".include {STAIRCASE / 'staircase.spice'}"]
    deck = tmp_path / "tc.sp"
    deck.write_text("\n".join(head) + "\n" + body)
    return deck


@pytest.mark.parametrize("code", [11, 18, 25])
def test_tc_deck_on_the_staircase_by_hand(tmp_path, monkeypatch, capsys, code):
    """The parabola -1e-6 V/C^2 (T - 40 C)^2 rides on every code, so each sweep spans 7.225 mV
    about a mean 2.4125 mV under its VREF at 40 C, and VREF at 27 C is 169 uV under it."""
    ngspice_batch(tc_deck(tmp_path, stair(code)), tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.chdir(ROOT)
    assert tc.main([]) == 0
    got = figures_of(capsys.readouterr().out)
    assert got["code"] == code
    assert got["vref_27_v"] == pytest.approx(stair(code) - 169e-6, abs=1e-6)
    for name, at in (("tc_trim_ppm", code), ("tc_untrim_ppm", 16)):
        by_hand = 7.225e-3 / ((stair(at) - 2.4125e-3) * 165) * 1e6
        assert got[name] == pytest.approx(by_hand, abs=1e-5), name


def test_tc_deck_refuses_a_loop_that_does_not_regulate(tmp_path, monkeypatch, capsys):
    """An offset of 1.5 mV: the trim's steps say Error, and tc.py refuses the file."""
    deck = tc_deck(tmp_path, stair(18), stair_offset=1.5e-3)
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True,
                         text=True)
    assert "Error: trim step 1 at code 16 does not regulate" in run.stdout
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert tc.main([]) != 0
    said = capsys.readouterr()
    assert said.out == "" and "does not regulate at 27 C and code 18" in said.err


@pytest.mark.parametrize("params, says", [
    ({"stair_top_gap": 1e-4}, False), ({"stair_top_gap": -1e-4}, True),
    ({"stair_e4": 1.1}, False), ({"stair_e4": 1.3}, True)])
def test_tc_deck_stops_where_vref_leaves_the_string(tmp_path, params, says):
    """VREF at code 18 sweeps 1.2374 to 1.2302 V (a parabola below 1.2374 V). vtop 0.1 mV over
    VREF passes and 0.1 mV under it stops the run, as does Q4's emitter above VREF (1.3 V) but
    not under it (1.1 V). The line starts with Error, which voids a sign-off run."""
    deck = tc_deck(tmp_path, stair(18), **params)
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True,
                         text=True)
    assert ("off the string of R2" in run.stdout) == says
    assert ("Error: VREF at code" in run.stdout) == says


@pytest.mark.parametrize("jump_mv, refused", [(0.99, False), (1.01, True), (-0.99, False),
                                               (-1.01, True)])
@pytest.mark.parametrize("swept", ["trimmed", "untrimmed"])
@pytest.mark.parametrize("at_c", [-40.0, 40.0, 125.0])
def test_a_point_off_its_neighbours_refuses_the_sweep(tmp_path, jump_mv, refused, swept, at_c):
    """One point of a flat sweep moved by jump_mv bends the curve by that much at an end and by
    twice as much in the middle; a bend over 1 mV refuses the run, as a 100 mV point at -40 C did
    in a faulted run. At an end point the bend equals the jump, so 0.99 mV passes and 1.01 mV
    fails; in the middle 0.99 mV bends 1.98 mV and fails too."""
    bump = lambda t: 1.236 + (jump_mv * 1e-3 if t == at_c else 0.0)
    text = tc_text(**{swept: bump})
    if refused or at_c == 40.0:
        with pytest.raises(tc.BenchError, match="bends by"):
            tc_figures(tmp_path, text)
    else:
        tc_figures(tmp_path, text)


def test_the_committed_curvature_passes_the_bend_check(tmp_path):
    """A parabola of -1e-6 V/C^2, about the block's curvature, bends 50 uV over 10 C."""
    tc_figures(tmp_path, tc_text(parabola(1.236, -1e-6)))
