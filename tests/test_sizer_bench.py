# ----------------------------------------------------------------------------------------------
# test_sizer_bench.py: benches/sizer.py, the sizer bench's figures
# ----------------------------------------------------------------------------------------------
import math
import re

import pytest

from conftest import ROOT, load_bench

bench = load_bench("sizer")

TEMPS = [-40.0 + 5 * k for k in range(34)]
T0, V0, CURVE = 30.0, 1.23, -0.6e-6          # a parabola: V0 at T0, -0.6 uV/C^2


def parabola(t, t0=T0, v0=V0, curve=CURVE):
    return v0 + curve * (t - t0) ** 2


def predicted(t0=T0, v0=V0):
    return {"temp_c": list(TEMPS),
            "vref_v": [parabola(t, t0, v0) for t in TEMPS],
            "dvref_uv_per_c": [2 * CURVE * (t - t0) * 1e6 for t in TEMPS],
            "vr_ptat_v": [parabola(t, t0, v0) for t in TEMPS],
            "dvr_ptat_uv_per_c": [2 * CURVE * (t - t0) * 1e6 for t in TEMPS]}


def sizing(t0=T0, v0=V0):
    return {"t0_c": t0, "vref_v": parabola(27.0, t0, v0), "t0_ptat_c": t0,
            "vr_ptat_v": parabola(27.0, t0, v0)}


def simulated(vref, vr_ptat=None, va_vb=1e-6, tail=1.2):
    vr_ptat = vr_ptat or vref
    return {"temp_c": list(TEMPS), "vref_v": [vref(t) for t in TEMPS],
            "vr_ptat_v": [vr_ptat(t) for t in TEMPS],
            "va_vb_v": [va_vb] * len(TEMPS), "tail_vsd_v": [tail] * len(TEMPS)}


def text_of(table) -> str:
    lines = []
    for row in zip(*(table[name] for name in bench.SIMULATED)):
        lines += [f"{name} = {value:.9e}" for name, value in zip(bench.SIMULATED, row)]
    return "\n".join(lines) + "\n"


# ---- figures against hand values -------------------------------------------------------------

def test_same_curve_reads_zero():
    values, unmeasured = bench.figures(simulated(parabola), predicted(), sizing())
    assert not unmeasured
    assert values["tz_err_c"] == pytest.approx(0.0, abs=1e-9)
    assert values["vref_err_mv"] == pytest.approx(0.0, abs=1e-9)
    assert values["dvdt_err_uv_per_c"] == pytest.approx(0.0, abs=1e-6)


def test_shifted_curve_by_hand():
    """ngspice's VREF 2 mV higher and its peak 10 C later: +2 mV at 27 C less the parabola's
    own change, +10 C, and a slope 12 uV/C higher at every point (2 x 0.6 uV/C^2 x 10 C)."""
    values, _ = bench.figures(simulated(lambda t: parabola(t, T0 + 10, V0 + 2e-3)),
                              predicted(), sizing())
    assert values["tz_err_c"] == pytest.approx(10.0, abs=1e-6)
    by_hand = 2.0 + CURVE * ((27 - 40) ** 2 - (27 - 30) ** 2) * 1e3
    assert values["vref_err_mv"] == pytest.approx(by_hand, abs=1e-6)
    assert values["dvdt_err_uv_per_c"] == pytest.approx(12.0, rel=1e-6)


def test_sign_is_ngspice_minus_sizer():
    values, _ = bench.figures(simulated(lambda t: parabola(t, T0 - 5, V0 - 1e-3)),
                              predicted(), sizing())
    assert values["tz_err_c"] < 0 and values["vref_err_mv"] < 0


@pytest.mark.parametrize("where", [1, 32])
def test_worst_slope_error_either_end(where):
    """One bump near one end of the sweep, then the other: the largest difference is found."""
    def bumped(t):
        return parabola(t) + (50e-6 if t == TEMPS[where + 1] else 0.0)
    values, _ = bench.figures(simulated(bumped), predicted(), sizing())
    assert values["dvdt_err_uv_per_c"] == pytest.approx(5.0, rel=1e-6)


@pytest.mark.parametrize("first, second", [(3, 20), (20, 3)])
def test_va_vb_and_tail_pick_the_worst_both_orders(first, second):
    table = simulated(parabola)
    table["va_vb_v"][first] = -4e-4
    table["va_vb_v"][second] = 2e-4
    table["tail_vsd_v"][first] = 0.41
    table["tail_vsd_v"][second] = 0.45
    values, _ = bench.figures(table, predicted(), sizing())
    assert values["va_vb_mv"] == pytest.approx(0.4)
    assert values["tail_vsd_v"] == pytest.approx(0.41)


def test_no_zero_tc_leaves_only_that_figure_out():
    values, unmeasured = bench.figures(simulated(lambda t: 1.2 + 1e-4 * t), predicted(), sizing())
    assert "tz_err_c" not in values and "tz_ptat_err_c" not in values
    assert "vref_err_mv" in values and len(unmeasured) == 2
    assert "0 zero-TC temperatures" in unmeasured[0]


def test_two_zero_tc_temperatures_are_not_a_figure():
    wavy = simulated(lambda t: 1.2 + 1e-5 * math.sin(t / 20.0))
    values, unmeasured = bench.figures(wavy, predicted(), sizing())
    assert "tz_err_c" not in values
    assert "zero-TC temperatures in -40..125 C, not one" in unmeasured[0]


def test_at_27_by_cubic_interpolation():
    assert bench.at_27(TEMPS, [t ** 3 for t in TEMPS]) == pytest.approx(27.0 ** 3)


# ---- bad input fails ------------------------------------------------------------------------

def write(tmp_path, text):
    path = tmp_path / "sizer.txt"
    path.write_text(text)
    return path


def test_deck_output_reads(tmp_path):
    got = bench.read_simulated(write(tmp_path, text_of(simulated(parabola))))
    assert got["vref_v"][0] == pytest.approx(parabola(-40.0))


@pytest.mark.parametrize("edit, says", [
    (lambda text: "", "0 lines"),
    (lambda text: text.replace("vref_v = ", "vref = ", 1), "line 2 is not vref_v"),
    (lambda text: text.replace("vr_ptat_v = ", "vr_ptat_v = x", 1), "is not a number"),
    (lambda text: re.sub(r"vr_ptat_v = \S+", "vr_ptat_v = nan", text, count=1), "vr_ptat_v is nan"),
    (lambda text: "\n".join(text.splitlines()[5:]) + "\n", "33 temperatures, not 34"),
    (lambda text: "\n".join(text.splitlines()[:-1]) + "\n", "not groups of 5"),
    (lambda text: text.replace("temp_c = -4.000000000e+01", "temp_c = -3.900000000e+01"),
     "temperature -39"),
])
def test_garbled_deck_output_fails(tmp_path, edit, says):
    with pytest.raises(bench.BenchError, match=says):
        bench.read_simulated(write(tmp_path, edit(text_of(simulated(parabola)))))


@pytest.mark.parametrize("va_vb, fails", [(0.99e-3, False), (1.01e-3, True), (-1.01e-3, True)])
def test_a_point_that_does_not_regulate_refuses_the_sweep(tmp_path, va_vb, fails):
    table = simulated(parabola)
    table["va_vb_v"][17] = va_vb
    path = write(tmp_path, text_of(table))
    if fails:
        with pytest.raises(bench.BenchError, match="does not regulate at 45 C"):
            bench.read_simulated(path)
    else:
        bench.read_simulated(path)


def test_missing_run_output_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.chdir(ROOT)
    assert bench.main([]) == 1
    assert "sizer.txt" in capsys.readouterr().err


def test_main_prints_every_figure(tmp_path, monkeypatch, capsys):
    """On the committed prediction itself every figure reads zero."""
    monkeypatch.chdir(ROOT)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    rows = bench.read_predicted(ROOT / "design/predicted.csv")
    table = {"temp_c": rows["temp_c"], "vref_v": rows["vref_v"], "vr_ptat_v": rows["vr_ptat_v"],
             "va_vb_v": [1e-6] * 34, "tail_vsd_v": [1.4] * 34}
    write(tmp_path, text_of(table))
    assert bench.main([]) == 0
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(out) == {"tz_err_c", "vref_err_mv", "tz_ptat_err_c", "vref_ptat_err_mv",
                        "dvdt_err_uv_per_c", "va_vb_mv", "tail_vsd_v"}
    assert abs(float(out["vref_err_mv"])) < 0.05 and abs(float(out["tz_err_c"])) < 0.5


@pytest.mark.parametrize("edit, says", [
    (lambda text: text.replace("[predicted]", "[predict]"), "no \\[predicted\\] table"),
    (lambda text: text.replace("\nt0_c ", "\nt0_x "), "t0_c missing"),
])
def test_bad_sizing_file_fails(tmp_path, edit, says):
    path = tmp_path / "sizing.toml"
    path.write_text(edit((ROOT / "design/sizing.toml").read_text()))
    with pytest.raises(bench.BenchError, match=says):
        bench.read_sizing(path)


@pytest.mark.parametrize("t0", [30.0, 32.5])
def test_zero_tc_on_and_between_grid_points(t0):
    volts = [parabola(t, t0) for t in TEMPS]
    assert bench.zero_tc(TEMPS, volts) == pytest.approx(t0, abs=1e-9)


@pytest.mark.parametrize("edit, says", [
    (lambda text: text.replace("dvref_uv_per_c", "dvref"), "no column dvref_uv_per_c"),
    (lambda text: text.replace("\n-35,", "\n-35,x", 1), "line 3: vref_v is not a number"),
    (lambda text: "\n".join(text.splitlines()[:-1]) + "\n", "33 temperatures, not 34"),
    (lambda text: "# only a comment\n", "empty"),
])
def test_garbled_predictions_fail(tmp_path, edit, says):
    path = tmp_path / "predicted.csv"
    path.write_text(edit((ROOT / "design/predicted.csv").read_text()))
    with pytest.raises(bench.BenchError, match=says):
        bench.read_predicted(path)


def test_missing_predictions_fail(tmp_path):
    with pytest.raises(bench.BenchError, match="predicted.csv"):
        bench.read_predicted(tmp_path / "predicted.csv")
