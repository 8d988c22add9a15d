# ----------------------------------------------------------------------------------------------
# test_trim_bench.py: trim and powerup benches and their reductions
# ----------------------------------------------------------------------------------------------
import math
import re
import shutil
import subprocess

import pytest

from conftest import ROOT, assert_refused, figures_of, load_bench, ngspice_batch, run_post_main

trim = load_bench("trim")
powerup = load_bench("powerup")

IDEAL = ROOT / "tests/cases/ideal_trim/ideal_bgr.spice"
LSB = 4.3e-3
BASE = 1.16


# ---- trim.py ----------------------------------------------------------------------------------

def code_lines(volts, ron=None, va_vb=None, tail=None, pins=None) -> str:
    count = len(volts)
    ron = ron or [40e3] * count
    va_vb = va_vb or [1e-6] * count
    tail = tail or [0.8] * count
    pins = pins or list(range(count))
    return "".join(f"code = {code}\npins_code = {pins[code]}\nvref_v = {volt!r}\n"
                   f"va_vb_v = {va_vb[code]!r}\n"
                   f"tail_vsd_v = {tail[code]!r}\nron_ohm = {ron[code]!r}\n"
                   for code, volt in enumerate(volts))


def even(steps=None):
    """VREF at 32 codes, LSB apart, with the steps given as {code: step in LSB} changed."""
    volts = [BASE]
    for code in range(1, 32):
        volts.append(volts[-1] + LSB * (steps or {}).get(code, 1.0))
    return volts


def test_even_steps_read_one_lsb():
    assert trim.step_min_lsb(even()) == pytest.approx(1.0, rel=1e-9)


@pytest.mark.parametrize("small_at", [1, 16, 31])
def test_the_smallest_step_wherever_it_lies(small_at):
    volts = even({small_at: 0.3, 32 - small_at if small_at != 16 else 5: 1.7})
    lsb = (volts[-1] - volts[0]) / 31
    assert trim.step_min_lsb(volts) == pytest.approx(0.3 * LSB / lsb, rel=1e-9)


def test_unequal_steps_in_both_orders():
    forward = even({3: 0.6, 20: 0.8})
    backward = even({3: 0.8, 20: 0.6})
    assert trim.step_min_lsb(forward) == pytest.approx(trim.step_min_lsb(backward), rel=1e-12)
    assert trim.step_min_lsb(forward) == pytest.approx(0.6 * LSB / ((forward[-1] - forward[0]) / 31))


@pytest.mark.parametrize("step, passes", [(0.49, False), (0.51, True)])
def test_a_step_either_side_of_half_an_lsb(step, passes):
    # The other steps make up the span, so the mean step stays one LSB.
    volts = even({10: step, 11: 2.0 - step})
    assert (trim.step_min_lsb(volts) >= 0.5) is passes


def test_reversed_pins_are_read_not_refused(tmp_path):
    """With the register's bits reversed the pins still carry 32 different codes, so the file
    is read and the steps, not a refusal, fail the row."""
    reverse = [int(f"{code:05b}"[::-1], 2) for code in range(32)]
    volts = [BASE + LSB * reverse[code] for code in range(32)]
    (tmp_path / "trim.txt").write_text(code_lines(volts, pins=reverse))
    assert trim.figures(trim.read_codes(tmp_path / "trim.txt"))["step_min_lsb"] < -10


def test_reversed_bits_read_negative():
    reverse = [int(f"{code:05b}"[::-1], 2) for code in range(32)]
    volts = [BASE + LSB * reverse[code] for code in range(32)]
    assert trim.step_min_lsb(volts) < -10


def test_a_falling_string_fails_the_row():
    assert trim.step_min_lsb(even()[::-1]) == pytest.approx(-1.0, rel=1e-9)


def test_a_flat_string_has_no_lsb():
    with pytest.raises(trim.BenchError, match="same at code 0 and code 31"):
        trim.step_min_lsb([BASE] * 32)


def test_figures_by_hand():
    ron = [40e3 + 100 * code for code in range(32)]
    ron[7] = 90e3
    va_vb = [1e-6] * 32
    va_vb[12] = -4e-6
    tail = [0.8] * 32
    tail[25] = 0.55
    points = [dict(zip(trim.FIELDS, (code, code, volt, va_vb[code], tail[code], ron[code])))
              for code, volt in enumerate(even())]
    got = trim.figures(points)
    assert got["lsb_mv"] == pytest.approx(LSB * 1e3, rel=1e-9)
    assert got["range_pct"] == pytest.approx(31 * LSB / (BASE + 16 * LSB) * 100, rel=1e-9)
    assert got["ron_max_kohm"] == pytest.approx(90.0) and got["ron_max_code"] == 7
    assert got["va_vb_mv"] == pytest.approx(-4e-3) and got["tail_vsd_v"] == pytest.approx(0.55)


@pytest.mark.parametrize("worst_at", [0, 31])
def test_the_worst_switch_in_both_orders(worst_at):
    ron = [40e3] * 32
    ron[worst_at] = 45e3
    ron[31 - worst_at] = 44e3
    points = [dict(zip(trim.FIELDS, (code, code, volt, 0.0, 0.8, ron[code])))
              for code, volt in enumerate(even())]
    got = trim.figures(points)
    assert got["ron_max_kohm"] == pytest.approx(45.0) and got["ron_max_code"] == worst_at


@pytest.mark.parametrize("first, second", [(-4e-6, 3e-6), (3e-6, -4e-6), (4e-6, -3e-6)])
def test_the_worst_loop_error_with_its_sign_in_both_orders(first, second):
    va_vb = [1e-7] * 32
    va_vb[5], va_vb[26] = first, second
    tail = [0.8] * 32
    tail[5], tail[26] = (0.60, 0.55) if first < 0 else (0.55, 0.60)
    points = [dict(zip(trim.FIELDS, (code, code, volt, va_vb[code], tail[code], 40e3)))
              for code, volt in enumerate(even())]
    got = trim.figures(points)
    worst = first if abs(first) > abs(second) else second
    assert got["va_vb_mv"] == pytest.approx(worst * 1e3) and got["tail_vsd_v"] == pytest.approx(0.55)


def run_trim_main(tmp_path, monkeypatch, capsys, text):
    return run_post_main(trim, "trim.txt", tmp_path, monkeypatch, capsys, text)


def test_trim_prints_every_figure(tmp_path, monkeypatch, capsys):
    code, said = run_trim_main(tmp_path, monkeypatch, capsys, code_lines(even()))
    assert code == 0
    each = {f"ron_code{code:02d}_kohm" for code in range(32)}
    assert set(figures_of(said.out)) == {"step_min_lsb", "lsb_mv", "range_pct", "ron_max_kohm",
                                         "ron_max_code", "va_vb_mv", "tail_vsd_v"} | each
    assert figures_of(said.out)["ron_code07_kohm"] == pytest.approx(40.0)


@pytest.mark.parametrize("edit, says", [
    (lambda text: "".join(text.splitlines(True)[:-6]), "31 codes, not 32"),
    (lambda text: "".join(text.splitlines(True)[:-1]), "not groups of 6"),
    (lambda text: re.sub(r"pins_code = \d+", "pins_code = 16", text), "1 different codes, not 32"),
    (lambda text: text.replace("pins_code = 3\n", "pins_code = 2\n", 1), "31 different codes"),
    (lambda text: text.replace("code = 5\n", "code = 6\n", 1), "code 6 where code 5 belongs"),
    (lambda text: text.replace("ron_ohm", "r_ohm", 1), "not ron_ohm = VALUE"),
    (lambda text: text.replace("vref_v = 1.16\n", "vref_v = 1.1x6\n", 1), "not a number"),
    (lambda text: text.replace("vref_v = 1.16\n", "vref_v = nan\n", 1), "vref_v is nan"),
    (lambda text: text.replace("va_vb_v = 1e-06", "va_vb_v = 0.002", 1), "does not regulate"),
    (lambda text: text.replace("ron_ohm = 40000.0", "ron_ohm = -5.0", 1), "switch path reads"),
    (lambda text: "", "0 lines"),
])
def test_trim_garbled_file_fails(tmp_path, monkeypatch, capsys, edit, says):
    assert_refused(trim, trim.read_codes, "trim.txt", edit(code_lines(even())), says, tmp_path,
                   monkeypatch, capsys)


def test_trim_missing_file_fails(tmp_path, monkeypatch, capsys):
    code, said = run_trim_main(tmp_path, monkeypatch, capsys, None)
    assert code != 0 and said.out == "" and "trim.txt" in said.err


# ---- powerup.py -------------------------------------------------------------------------------

GOOD_RUN = {"ready_us": 530.6, "pd_fall_us": 4.6, "code_ready": 18, "target_code": 18,
            "vref_ready_v": 1.2300, "vref_settled_v": 1.2360, "va_vb_v": 2e-6, "tail_vsd_v": 0.8}


def run_lines(values) -> str:
    return "".join(f"{name} = {values[name]!r}\n" for name in powerup.FIELDS)


def run_powerup_main(tmp_path, monkeypatch, capsys, text):
    return run_post_main(powerup, "powerup.txt", tmp_path, monkeypatch, capsys, text)


@pytest.mark.parametrize("ready_v", [1.2300, 1.2420])
def test_error_at_ready_by_hand_from_either_side(tmp_path, monkeypatch, capsys, ready_v):
    code, said = run_powerup_main(tmp_path, monkeypatch, capsys,
                                  run_lines(GOOD_RUN | {"vref_ready_v": ready_v}))
    assert code == 0
    assert figures_of(said.out)["vref_at_ready_err_pct"] == pytest.approx(0.006 / 1.236 * 100,
                                                                          rel=1e-6)


@pytest.mark.parametrize("ready_v, passes", [(1.2360 * 0.9901, True), (1.2360 * 0.9899, False),
                                             (1.2360 * 1.0099, True), (1.2360 * 1.0101, False)])
def test_one_percent_either_way(tmp_path, monkeypatch, capsys, ready_v, passes):
    code, said = run_powerup_main(tmp_path, monkeypatch, capsys,
                                  run_lines(GOOD_RUN | {"vref_ready_v": ready_v}))
    assert code == 0
    assert (figures_of(said.out)["vref_at_ready_err_pct"] <= 1.0) is passes


@pytest.mark.parametrize("change, says", [
    ({"code_ready": 17}, "code 17 on T0..T4 at READY"),
    ({"code_ready": 16}, "not the target code 18"),
    ({"pd_fall_us": 540.0}, "not in that order"),
    ({"pd_fall_us": -1.0}, "not in that order"),
    ({"va_vb_v": 3e-3}, "does not regulate"),
    ({"vref_settled_v": 0.0}, "settled VREF is 0"),
])
def test_powerup_wrong_sequence_fails(tmp_path, monkeypatch, capsys, change, says):
    assert_refused(powerup, powerup.read_run, "powerup.txt", run_lines(GOOD_RUN | change), says,
                   tmp_path, monkeypatch, capsys)


@pytest.mark.parametrize("edit, says", [
    (lambda text: "".join(text.splitlines(True)[:-1]), "not groups of 8"),
    (lambda text: text + text, "2 groups"),
    (lambda text: text.replace("ready_us", "readyus", 1), "not ready_us = VALUE"),
    (lambda text: text.replace("1.236\n", "1.2.36\n", 1), "not a number"),
    (lambda text: "", "0 lines"),
])
def test_powerup_garbled_file_fails(tmp_path, monkeypatch, capsys, edit, says):
    assert_refused(powerup, powerup.read_run, "powerup.txt", edit(run_lines(GOOD_RUN)), says,
                   tmp_path, monkeypatch, capsys)


def test_powerup_missing_file_fails(tmp_path, monkeypatch, capsys):
    code, said = run_powerup_main(tmp_path, monkeypatch, capsys, None)
    assert code != 0 and said.out == "" and "powerup.txt" in said.err


# ---- the decks on an ideal block, through the built d_cosim models ------------------------------

def needs_rtl():
    missing = [so for so in ("trim_reg.so", "pwr_seq.so") if not (ROOT / "build/rtl" / so).exists()]
    assert not missing, f"make rtl has not built {', '.join(missing)}"


def ideal_deck(bench, tmp_path, so_dir=None, **params) -> object:
    title, body = (ROOT / f"benches/{bench}.spice").read_text().split("\n", 1)
    body = body.replace(".include bgr_nodeset.inc", f".include {ROOT / 'benches/bgr_nodeset.inc'}")
    body = body.replace("$ROOT/build/rtl/", f"{so_dir or ROOT / 'build/rtl'}/")
    body = body.replace("$ROOT/", f"{ROOT}/")
    params = {"vref_slope": 0.0, "vref_curve": 0.0, "off_cold": 0, "off_below": 0.99} | params
    head = [title, ".temp 27", f".param vdd={params.pop('vdd', 3.3)!r}",
            *(f".param {name}={value!r}" for name, value in params.items()), f".include {IDEAL}"]
    deck = tmp_path / f"{bench}.sp"
    deck.write_text("\n".join(head) + "\n" + body)
    return deck


def post_figures(module, tmp_path, monkeypatch, capsys):
    code, said = run_post_main(module, None, tmp_path, monkeypatch, capsys, None)
    assert code == 0, said.err
    return figures_of(said.out)


def test_trim_deck_loads_every_code_in_order(tmp_path, monkeypatch, capsys):
    """On the ideal block, VREF is tap_base + tap_lsb x code behind r_switch: every step is one
    LSB only when the deck shifts code n in, MSB first, and the register drives T0..T4 in order."""
    needs_rtl()
    deck = ideal_deck("trim", tmp_path, on_at=2.0, tap_base=BASE, tap_lsb=LSB,
                      r_switch=50e3, vref_tau=0.5e-6, tail_vsd=0.9)
    ngspice_batch(deck, tmp_path)
    got = post_figures(trim, tmp_path, monkeypatch, capsys)
    assert got["step_min_lsb"] == pytest.approx(1.0, abs=1e-3)
    assert got["lsb_mv"] == pytest.approx(LSB * 1e3, rel=1e-3)
    # 20 nA through 50 kohm is 1 mV, read to the microvolt
    assert got["ron_max_kohm"] == pytest.approx(50.0, rel=2e-3)
    assert got["tail_vsd_v"] == pytest.approx(0.9, rel=1e-6)


def test_powerup_deck_by_hand(tmp_path, monkeypatch, capsys):
    """The ideal block turns on when PD falls and VREF rises as 1 - exp(-t / tau). By hand: the
    clock crosses half-way 0.55 us past each microsecond and POR at 12.05 us, so the synchronizer
    releases at 13.55 us and PD falls at 14.55 us (14.60 us behind the bridge's 100 ns ramp).
    READY follows 512 + 5 + 1 + 8 = 526 edges later, at 540.60 us. The bridges add some 20 ns
    (the input bridge switches at 0.6 V, not half-way). With tau = 100 us and no step between
    codes, VREF is exp(-526 / 100) = 0.5195 % short at READY."""
    needs_rtl()
    deck = ideal_deck("powerup", tmp_path, on_at=2.0, tap_base=1.2, tap_lsb=0.0,
                      r_switch=50e3, vref_tau=100e-6, tail_vsd=0.9)
    ngspice_batch(deck, tmp_path)
    got = post_figures(powerup, tmp_path, monkeypatch, capsys)
    assert got["pd_fall_us"] == pytest.approx(4.60, abs=0.05)
    assert got["ready_us"] == pytest.approx(530.60, abs=0.05)
    assert got["vref_settled_v"] == pytest.approx(1.2, rel=1e-9)
    assert got["vref_at_ready_err_pct"] == pytest.approx(100 * math.exp(-526 / 100), rel=0.01)


@pytest.mark.parametrize("bench, module", [("trim", trim), ("powerup", powerup)])
def test_a_missing_model_gives_no_figure(tmp_path, monkeypatch, capsys, bench, module):
    """ngspice only notes a d_cosim library it cannot open, exits 0 and runs on with the
    register's outputs low. The trim post then finds one code on the pins, and the powerup deck
    finds no READY, so neither prints a figure."""
    deck = ideal_deck(bench, tmp_path, so_dir=tmp_path / "nothing", on_at=2.0, tap_base=BASE,
                      tap_lsb=LSB, r_switch=50e3, vref_tau=0.5e-6, tail_vsd=0.9)
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True,
                         text=True)
    assert "cannot open shared object file" in run.stdout + run.stderr
    code, said = run_post_main(module, None, tmp_path, monkeypatch, capsys, None)
    assert code != 0 and said.out == ""


def test_a_verilog_error_builds_no_model(tmp_path):
    """make rtl fails, and leaves no .so, when Verilator rejects the source."""
    copy = tmp_path / "project"
    (copy / "rtl").mkdir(parents=True)
    shutil.copy(ROOT / "Makefile", copy / "Makefile")
    for source in ("trim_reg.v", "pwr_seq.v"):
        shutil.copy(ROOT / "rtl" / source, copy / "rtl" / source)
    broken = (copy / "rtl/trim_reg.v").read_text().replace("assign t   = code;", "assign t = code")
    (copy / "rtl/trim_reg.v").write_text(broken)
    run = subprocess.run(["make", "-C", str(copy), "build/rtl/trim_reg.so"], capture_output=True,
                         text=True)
    assert run.returncode != 0, run.stdout[-2000:]
    assert not (copy / "build/rtl/trim_reg.so").exists()
