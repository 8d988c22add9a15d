# ----------------------------------------------------------------------------------------------
# test_mc.py: the mc and mctc benches and the measured spread
# ----------------------------------------------------------------------------------------------
import math
import re

import pytest

from conftest import ROOT, figures_of, load_bench, ngspice_batch
from midvbe import spread

IDEAL = ROOT / "tests/cases/ideal_trim/ideal_bgr.spice"
BASE, LSB = 1.16, 4.3e-3
tc = load_bench("tc")


def target_text(vref_target) -> str:
    return "\n".join([f".param vref_target = {vref_target!r}", f".param trim_lsb_v  = {LSB!r}",
                      ".param target_code = 18", ".csparam vref_target = {vref_target}",
                      ".csparam trim_lsb_v  = {trim_lsb_v}", ".csparam target_code = {target_code}"
                      ]) + "\n"


def run_mc(tmp_path, vref_target, vdd=2.4, mc_sweep=0, **params) -> dict[str, float]:
    """benches/mc.spice on the ideal block at 27 C and vdd, against a trim target of the case;
    mc_sweep as make mc sets it."""
    (tmp_path / "trim_target.spice").write_text(target_text(vref_target))
    title, body = (ROOT / "benches/mc.spice").read_text().split("\n", 1)
    assert ".param mc_sweep   = 0\n" in body
    body = body.replace(".param mc_sweep   = 0\n", f".param mc_sweep   = {mc_sweep}\n")
    body = body.replace("$ROOT/design/trim_target.spice", str(tmp_path / "trim_target.spice"))
    body = re.sub(r"(?m)^\.include (\w+\.(inc|ctl))$",
                  lambda m: f".include {ROOT / 'benches' / m[1]}", body)
    params = {"on_at": 2.0, "tap_base": BASE, "tap_lsb": LSB, "r_switch": 50e3,
              "vref_tau": 0.5e-6, "tail_vsd": 0.9, "vref_slope": 0.0, "vref_curve": 0.0,
              "off_cold": 0, "off_below": 0.99} | params
    head = [title, ".temp 27", f".param vdd={vdd!r}",
            *(f".param {name}={value!r}" for name, value in params.items()), f".include {IDEAL}"]
    deck = tmp_path / "mc.sp"
    deck.write_text("\n".join(head) + "\n" + body)
    return figures_of(ngspice_batch(deck, tmp_path))


def slope_for(err_pct, code=18):
    """The VDD slope that moves VREF of the code by err_pct of the target from 3.3 V to 2.4 V."""
    return -err_pct / 100 * (BASE + LSB * code) / 0.9


# ---- mc.spice on the ideal block --------------------------------------------------------------

@pytest.mark.parametrize("err_pct, inside", [(-0.49, True), (-0.51, False), (0.49, True),
                                             (0.51, False)])
def test_window_either_side_of_half_a_percent(tmp_path, err_pct, inside):
    """The trim runs at 3.3 V, where the target sits on code 18; at 2.4 V VREF has moved by
    err_pct. A trim at 2.4 V would have picked another code (1.4 LSB away) and read in."""
    got = run_mc(tmp_path, BASE + 18 * LSB, vref_slope=slope_for(err_pct))
    assert got["code"] == 18
    assert got["vref16_v"] == pytest.approx(BASE + 16 * LSB, abs=1e-6)
    assert got["vref_err_pct"] == pytest.approx(err_pct, abs=1e-5)
    assert got["in_window"] == (1.0 if inside else 0.0)


def test_judged_at_the_runs_supply(tmp_path):
    """At 3.3 V the same part reads its trimmed VREF, half an LSB under the target."""
    got = run_mc(tmp_path, BASE + 18.5 * LSB - 1e-6, vdd=3.3, vref_slope=slope_for(0.51))
    assert got["code"] == 18
    assert got["vref_err_pct"] == pytest.approx(-(0.5 * LSB - 1e-6) / (BASE + 18.5 * LSB - 1e-6)
                                                * 100, abs=1e-6)
    assert got["in_window"] == 1.0


def test_no_sweep_in_ci(tmp_path):
    assert "vref_err_temp_pct" not in run_mc(tmp_path, BASE + 18 * LSB)


@pytest.mark.parametrize("curve", [2e-6, -2e-6])
def test_sweep_keeps_the_worst_deviation_with_its_sign(tmp_path, curve):
    """With mc_sweep = 1, VREF over -40 to 125 C bends by curve (T - 27 C)^2 about its 27 C
    value: the worst point is 125 C (98 C away) in either sense."""
    target = BASE + 18 * LSB
    got = run_mc(tmp_path, target, vref_curve=curve, mc_sweep=1)
    assert got["vref_err_temp_pct"] == pytest.approx(curve * 98 ** 2 / target * 100, rel=1e-6)


def test_sweep_solves_a_point_off_the_string_from_a_lower_guess(tmp_path):
    """At -40 C the block sits 3 V high from the guesses 1 and 1.03, as sample 254 of make mc
    did, and on its own value from 0.97: the sweep reads the curve, not the stray point."""
    target = BASE + 18 * LSB
    got = run_mc(tmp_path, target, vref_curve=2e-6, mc_sweep=1, off_cold=1, off_below=0.99)
    assert got["vref_err_temp_pct"] == pytest.approx(2e-6 * 98 ** 2 / target * 100, rel=1e-6)


def test_sweep_off_the_string_from_every_guess_is_an_error(tmp_path):
    with pytest.raises(AssertionError, match="off the string"):
        run_mc(tmp_path, BASE + 18 * LSB, mc_sweep=1, off_cold=1, off_below=0.5)


# ---- tc.py for mctc -----------------------------------------------------------------------------

TEMPS = [-40.0 + 5 * k for k in range(34)]


def mctc_text(vref, code=21) -> str:
    points = [(code, 27.0, 1.2361)] + [(code, t, vref(t)) for t in TEMPS]
    return "".join(f"code = {c:.9e}\ntemp_c = {t:.9e}\nvref_v = {v:.9e}\nva_vb_v = 1e-6\n"
                   for c, t, v in points)


def test_mctc_reads_one_sweep(tmp_path, monkeypatch, capsys):
    """A line of 20 uV/C about 1.236 V reads 20 / 1.236 ppm/C; no untrimmed figure."""
    (tmp_path / "mctc.txt").write_text(mctc_text(lambda t: 1.236 + 20e-6 * (t - 42.5)))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    code = tc.main(["mctc"])
    said = capsys.readouterr()
    assert code == 0, said.err
    got = figures_of(said.out)
    assert set(got) == {"tc_trim_ppm", "vref_27_v", "code"}
    assert got["tc_trim_ppm"] == pytest.approx(20 / 1.236, rel=1e-6)
    assert got["code"] == 21


@pytest.mark.parametrize("edit, says", [
    (lambda text: text + text.split("code", 2)[1].join(["code", ""]), "not groups|points"),
    (lambda text: "", "0 lines"),
])
def test_mctc_refuses_a_garbled_file(tmp_path, monkeypatch, capsys, edit, says):
    (tmp_path / "mctc.txt").write_text(edit(mctc_text(lambda t: 1.236)))
    with pytest.raises(tc.BenchError, match=says):
        tc.figures(tc.read_points(tmp_path / "mctc.txt"), untrimmed=False)


def test_mctc_with_two_sweeps_is_refused(tmp_path):
    text = mctc_text(lambda t: 1.236)
    text += "".join(f"code = 1.6e+01\ntemp_c = {t:.9e}\nvref_v = 1.2\nva_vb_v = 1e-6\n"
                    for t in TEMPS)
    (tmp_path / "mctc.txt").write_text(text)
    with pytest.raises(tc.BenchError, match="69 points, not 35"):
        tc.figures(tc.read_points(tmp_path / "mctc.txt"), untrimmed=False)


def test_a_bench_the_post_does_not_know_fails(monkeypatch, capsys):
    assert tc.main(["mc"]) == 2
    assert "usage" in capsys.readouterr().err


# ---- the measured spread ---------------------------------------------------------------------

CORNERS = ["tt", "ss_cold_2v4", "ff_hot_5v0", "sf_hot_2v4", "fs_cold_5v0"]


def write_run(folder, corners, samples):
    for name, volts in corners.items():
        (folder / "tc" / name).mkdir(parents=True)
        (folder / "tc" / name / "run.log").write_text(f"vref16_v = {volts!r}\n")
    for k, volts in enumerate(samples, start=1):
        run = folder / "mc" / f"tt_vdd_2.4_sample_{k}"
        run.mkdir(parents=True)
        (run / "run.log").write_text(f"vref16_v = {volts!r}\n")


def test_spread_by_hand(tmp_path):
    """Corners 1 % under and 0.5 % over tt, samples at tt -0.2, 0 and +0.2 %: mean 0, sigma
    0.2 %, so 1 + 0.6 = 1.6 % under and 0.5 + 0.6 = 1.1 % over."""
    tt = 1.2
    corners = dict(zip(CORNERS, [tt, tt * 0.99, tt * 1.005, tt, tt]))
    write_run(tmp_path, corners, [tt * 0.998, tt, tt * 1.002])
    got = spread.read_run(tmp_path, tmp_path, CORNERS).figures()
    assert got["sigma_pct"] == pytest.approx(0.2, rel=1e-9)
    assert got["low_pct"] == pytest.approx(1.6, rel=1e-9)
    assert got["high_pct"] == pytest.approx(1.1, rel=1e-9)
    assert got["corner_low_pct"] == pytest.approx(-1.0, rel=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_spread_takes_the_extreme_corners_in_either_order(tmp_path, order):
    tt = 1.2
    values = [tt, tt * 0.99, tt * 1.005, tt * 0.995, tt * 1.002][::order]
    corners = dict(zip(CORNERS, values if order == 1 else [tt] + values[:-1]))
    write_run(tmp_path, corners, [tt, tt])
    got = spread.read_run(tmp_path, tmp_path, CORNERS).figures()
    assert got["corner_low_pct"] == pytest.approx(-1.0, rel=1e-9)
    assert got["corner_high_pct"] == pytest.approx(0.5, rel=1e-9)


@pytest.mark.parametrize("break_it, says", [
    (lambda f: (f / "tc/sf_hot_2v4/run.log").unlink(), "sf_hot_2v4"),
    (lambda f: (f / "mc/tt_vdd_2.4_sample_2/run.log").write_text("vref16_v = nan\n"), "nan"),
    (lambda f: (f / "mc/tt_vdd_2.4_sample_2/run.log").write_text("vref16_v = 1.2x\n"), "not a number"),
    (lambda f: (f / "mc/tt_vdd_2.4_sample_2").rename(f / "mc/tt_vdd_2.4_sample_4"), "1 to N"),
])
def test_a_missing_or_garbled_run_fails(tmp_path, break_it, says):
    write_run(tmp_path, dict.fromkeys(CORNERS, 1.2), [1.2, 1.201, 1.199])
    break_it(tmp_path)
    with pytest.raises(spread.SpreadError, match=says):
        spread.read_run(tmp_path, tmp_path, CORNERS)


def test_spread_file_reads_back(tmp_path):
    write_run(tmp_path, dict(zip(CORNERS, [1.2, 1.19, 1.21, 1.2, 1.2])), [1.2, 1.201, 1.199])
    text = spread.spread_toml(spread.read_run(tmp_path, tmp_path, CORNERS),
                              {"command": "x", "commit": "abc", "date": "2026-12-26"})
    (tmp_path / "trim_spread.toml").write_text(text)
    data = spread.load(tmp_path / "trim_spread.toml")
    assert data["spread"]["samples"] == 3
    assert math.isclose(data["spread"]["low_pct"], 100 * 0.01 / 1.2 + 3 * 100 * 0.001 / 1.2,
                        rel_tol=1e-6)


@pytest.mark.parametrize("text, says", [
    ("[run]\ncommand = 'x'\ncommit = 'y'\n", "no \\[run\\] or \\[spread\\]"),
    ("[run]\ncommand = 'x'\ncommit = 'y'\n[spread]\nlow_pct = 1\nhigh_pct = 1\nsigma_pct = 'a'\n"
     "samples = 2\n", "sigma_pct"),
    ("[run]\ncommand = 'x'\ncommit = 'y'\n[spread]\nlow_pct = -1\nhigh_pct = 1\nsigma_pct = 0.2\n"
     "samples = 2\n", "under 0"),
    ("[run\n", "not TOML"),
])
def test_a_garbled_spread_file_fails(tmp_path, text, says):
    (tmp_path / "trim_spread.toml").write_text(text)
    with pytest.raises(spread.SpreadError, match=says):
        spread.load(tmp_path / "trim_spread.toml")


# ---- the Monte Carlo report ---------------------------------------------------------------------

from midvbe import mc  # noqa: E402


def write_mc(root, tc_ppm, flags, codes=None, mc_codes=None, voided=()):
    """The runs of make mc: mctc's figures in post.log, mc's and the sweep's in run.log; the
    sweep runs numbered in voided hold an ngspice error."""
    codes = codes or [20] * len(tc_ppm)
    mc_codes = mc_codes or codes
    for k, (tc_k, code) in enumerate(zip(tc_ppm, codes), start=1):
        run = root / mc.RUN_DIRS["mctc"] / "mctc" / f"{mc.FOLDERS['mctc']}_sample_{k}"
        run.mkdir(parents=True)
        (run / "run.log").write_text("trim step 1 at 27 C code 16\n")
        (run / "post.log").write_text(f"tc_trim_ppm = {tc_k!r}\ncode = {code}\n")
    for k, (flag, code) in enumerate(zip(flags, mc_codes), start=1):
        run = root / mc.RUN_DIRS["mc"] / "mc" / f"{mc.FOLDERS['mc']}_sample_{k}"
        run.mkdir(parents=True)
        (run / "run.log").write_text(f"in_window = {flag}\nvref_err_pct = {0.1 * k}\n"
                                     f"vref16_v = {1.2 + 0.001 * k}\ncode = {code}\n")
        run = root / mc.RUN_DIRS["sweep"] / "mc" / f"{mc.FOLDERS['sweep']}_sample_{k}"
        run.mkdir(parents=True)
        error = "Error: 1e+170, 2 out of range for ^\n" if k in voided else ""
        (run / "run.log").write_text(f"{error}vref_err_temp_pct = {-0.2 * k}\n")


def test_report_figures_by_hand(tmp_path):
    """Three samples, the second out of the window and the worst TC: 2 of 3, Wilson interval
    0.2077 to 0.9385 (z = 1.96); the TC of sample 2, 31.5 ppm/C, over the limit."""
    write_mc(tmp_path, [20.0, 31.5, 25.0], [1, 0, 1])
    f = mc.figures(tmp_path, 3)
    sizing = {"trim": {"low_v": 1.19, "high_v": 1.25, "step_pct": 0.139,
                       "predicted_sigma_pct": 0.255}}
    measured = {"spread": {"sigma_pct": 0.27, "samples": 200},
                "run": {"command": "x", "commit": "abc"}}
    text = mc.report(f, 3, {"command": "y", "commit": "def", "date": "2026-12-26",
                            "vref_target": 1.2374}, sizing, measured)
    assert "2 of 3, 0.6667 (95 % interval 0.2077 to 0.9385)" in text
    assert "31.50 ppm/C (sample 2)" in text
    assert "| samples over 30 ppm/C | 1 |" in text
    assert "-0.6000 %" in text                      # the worst of -0.2, -0.4, -0.6 %


def test_report_refuses_a_missing_sample(tmp_path):
    write_mc(tmp_path, [20.0, 21.0], [1, 1])
    with pytest.raises(mc.ReportError, match="sample_3"):
        mc.figures(tmp_path, 3)


def test_report_refuses_samples_that_trim_apart(tmp_path):
    """mc and mctc trim the same sample at 27 C and 3.3 V: another code is another sample."""
    write_mc(tmp_path, [20.0, 21.0], [1, 1], codes=[20, 21], mc_codes=[20, 22])
    with pytest.raises(mc.ReportError, match="sample 2 trims to another code"):
        mc.figures(tmp_path, 2)


def test_histogram_counts_every_sample():
    svg = mc.histogram_svg([20.2, 20.7, 21.5, 29.9, 31.2], 30.0, "t")
    assert svg.count("<rect x=") == 4                # bins 20, 21, 29 and 31
    assert 'stroke="red"' in svg


def test_a_voided_sweep_run_is_named_and_left_out(tmp_path):
    """Sample 3's sweep holds an ngspice error: the worst of the others is sample 2's -0.4 %,
    and the report names sample 3 as not measured."""
    write_mc(tmp_path, [20.0, 21.0, 22.0], [1, 1, 1], voided=(3,))
    f = mc.figures(tmp_path, 3)
    assert f["sweep.vref_err_temp_pct"] == [-0.2, -0.4] and f["sweep.voided"] == [3.0]
    text = mc.report(f, 3, {"command": "y", "commit": "def", "date": "2026-12-26",
                            "vref_target": 1.2374},
                     {"trim": {"low_v": 1.19, "high_v": 1.25, "step_pct": 0.139,
                               "predicted_sigma_pct": 0.255}},
                     {"spread": {"sigma_pct": 0.27, "samples": 200},
                      "run": {"command": "x", "commit": "abc"}})
    assert "-0.4000 % over 2 samples; 1 sweep runs voided by an ngspice error (samples 3)" in text


def test_a_voided_mc_run_is_refused(tmp_path):
    write_mc(tmp_path, [20.0, 21.0], [1, 1])
    log = tmp_path / mc.RUN_DIRS["mc"] / "mc" / f"{mc.FOLDERS['mc']}_sample_2" / "run.log"
    log.write_text("Error: 1e+170, 2 out of range for ^\n" + log.read_text())
    with pytest.raises(mc.ReportError, match="voided"):
        mc.figures(tmp_path, 2)
