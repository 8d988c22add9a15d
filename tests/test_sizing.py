# ----------------------------------------------------------------------------------------------
# test_sizing.py: the sizing reader and render refuse bad input
# ----------------------------------------------------------------------------------------------
import pytest

from midvbe import render
from midvbe.__main__ import main
from midvbe.sizing import SizingError, load

GOOD = """
[bias]
i_ua = 2.0
[pnp]
n = 8
m1 = 4
[rarray]
w_um = 1.41
l_um = 9.1
r1_series = 4
r1_strings = 2
n_r2 = 20
n_r2x_low = 19
fine_series = 3
fine_strings = 4
n_tap = 32
shunt_series = 5
shunt_strings = 2
[mirror]
w_um = 30.0
l_um = 10.0
n_series = 3
r_l_um = 15.0
r_series = 12
r_strings = 3
[amp]
pair_w_um = 100.0
pair_l_um = 20.0
pair_n = 4
sink_w_um = 40.0
sink_l_um = 10.0
sink_series = 4
sink_diode_w_um = 10.0
sink_replica_w_um = 2.0
casc_w_um = 10.0
casc_l_um = 1.0
casc_diode_w_um = 2.0
casc_diode_l_um = 10.0
casc_diode_series = 3
top_w_um = 8.0
top_l_um = 10.0
top_series = 3
clamp_w_um = 30.0
clamp_l_um = 10.0
bleed_w_um = 1.0
bleed_l_um = 10.0
bleed_series = 3
[amp_bias]
n_w_um = 10.0
n_l_um = 2.0
n_ratio = 4
rb_units = 9
rb_l_um = 5.0
p_w_um = 2.0
p_l_um = 10.0
start_w_um = 40.0
tail_units = 4.0
sink_units = 1.0
clamp_units = 3.0
replica_units = 0.25
casc_units = 0.5
tail_replica_units = 0.25
bleed_units = 0.25
"""


def sizing(tmp_path, text):
    path = tmp_path / "sizing.toml"
    path.write_text(text)
    return path


def test_project_sizing_reads(root):
    s = load(root / "design/sizing.toml")
    assert s.groups == {"R1": s.r1_series * s.r1_strings, "R2": s.n_r2, "R2XL": s.n_r2x_low,
                        "R2XF": s.fine_series * s.fine_strings, "R2XT": 32,
                        "R2XS": s.shunt_series * s.shunt_strings}
    assert s.res_model.startswith("res_xhigh_po_")


def test_good_case_reads(tmp_path):
    s = load(sizing(tmp_path, GOOD))
    assert (s.r1_units, s.n_r2, s.w_um, s.res_model) == (2, 20, 1.41, "res_xhigh_po_1p41")
    assert s.groups == {"R1": 8, "R2": 20, "R2XL": 19, "R2XF": 12, "R2XT": 32, "R2XS": 10}
    # the fine section: 4 strings of 3, 0.75 units; 32 units in parallel with 2 strings of 5,
    # 2.5 units: 80/34.5 units; code 16 sits half way up the section
    assert s.fine_units == 0.75 and s.shunt_units == 2.5
    assert s.section_units == pytest.approx(80 / 34.5)
    assert s.r2x_units(16) == pytest.approx(19.75 + 40 / 34.5)
    assert s.r2x_units() == pytest.approx(19.75 + 80 / 34.5)
    with pytest.raises(ValueError):
        s.r2x_units(32)


@pytest.mark.parametrize("text, says", [
    (None, "no such file"),
    (GOOD.replace("n_r2 = 20\n", ""), "[rarray] n_r2: missing"),
    (GOOD.replace("[pnp]\nn = 8\nm1 = 4\n", ""), "[pnp] missing"),
    (GOOD.replace("r1_series = 4", 'r1_series = "two"'), "[rarray] r1_series: 'two' is not a number"),
    (GOOD.replace("r1_series = 4", "r1_series = 2.5"), "[rarray] r1_series: 2.5 is not a whole number"),
    (GOOD.replace("r1_series = 4", "r1_series = true"), "[rarray] r1_series: True is not a number"),
    (GOOD.replace("r1_series = 4", "r1_series = 0"), "[rarray] r1_series: 0 outside 1 .. 200"),
    (GOOD.replace("fine_strings = 4", "fine_strings = 1"), "[rarray] fine_strings: 1 outside 2 .. 16"),
    (GOOD.replace("n_shunt", "n_shunt").replace("shunt_strings = 2\n", ""), "[rarray] shunt_strings: missing"),
    (GOOD.replace("n_tap = 32", "n_tap = 32\nn_shunt = 10"), "[rarray] unknown key n_shunt"),
    (GOOD.replace("n_tap = 32", "n_tap = 31"), "[rarray] n_tap: 31 outside 32 .. 32"),
    (GOOD.replace("w_um = 1.41", "w_um = 1.4"), "not a width of the kit's res_xhigh_po"),
    (GOOD.replace("l_um = 9.1", "l_um = 9.105"), "off the 0.01 um grid"),
    (GOOD.replace("n = 8", "n = 8\nm = 1"), "[pnp] unknown key m"),
    (GOOD.replace("m1 = 4\n", ""), "[pnp] m1: missing"),
    (GOOD.replace("m1 = 4", "m1 = 3"), "[pnp] m1: 3 units of Q1; midvbe_pnp8 is drawn for 1, 2, 4, 8 only"),
    (GOOD.replace("m1 = 4", "m1 = 6"), "[pnp] m1: 6 units of Q1"),
    (GOOD + "[extra]\nx = 1\n", "unknown section [extra]"),
    (GOOD.replace("r1_series = 4", "r1_series = = 4"), "not TOML"),
    (GOOD.replace("bleed_series = 3\n", ""), "[amp] bleed_series: missing"),
    (GOOD.replace("r_strings = 3", "r_strings = 0"), "[mirror] r_strings: 0 outside 1 .. 32"),
    (GOOD.replace("tail_units = 4.0", "tail_units = 'five'"), "[amp_bias] tail_units: 'five' is not a number"),
    (GOOD.replace("[amp_bias]", "[amp_bias]\nmaster_w_um = 25.0"), "[amp_bias] unknown key master_w_um"),
])
def test_bad_sizing_fails_and_writes_nothing(tmp_path, project_copy, capsys, text, says):
    path = tmp_path / "missing.toml" if text is None else sizing(tmp_path, text)
    with pytest.raises(SizingError) as err:
        load(path)
    assert says in str(err.value) and str(path) in str(err.value)
    before = {p: p.read_bytes() for p in project_copy.rglob("*") if p.is_file()}
    assert main(["render", "--root", str(project_copy), "--sizing", str(path)]) == 1
    assert says in capsys.readouterr().err
    after = {p: p.read_bytes() for p in project_copy.rglob("*") if p.is_file()}
    assert after == before, "render wrote files from a bad sizing file"


def test_committed_renders_are_current(root):
    """xschem/midvbe_rarray.sch and design/sizing.spice equal what render makes of the sizing."""
    for path, text in render.outputs(root, root / "design/sizing.toml").items():
        if "build" in path.relative_to(root).parts:
            continue
        assert path.read_text() == text, f"{path.relative_to(root)} is stale: run make render"
        assert "generated by python -m midvbe render" in text.splitlines()[0]


# Each key's range, just inside and just past both ends: (key, least, greatest, step past).
LIMITS = [
    ("i_ua", 0.05, 50.0, 0.01), ("n", 8, 8, 1), ("m1", 1, 8, 1),
    ("l_um", 0.5, 500.0, 0.01), ("r1_series", 1, 200, 1), ("r1_strings", 1, 16, 1),
    ("n_r2", 1, 2000, 1), ("n_r2x_low", 1, 2000, 1), ("fine_series", 1, 64, 1),
    ("fine_strings", 2, 16, 1), ("n_tap", 32, 32, 1), ("shunt_series", 1, 64, 1),
    ("shunt_strings", 1, 16, 1),
]
DEFAULTS = {"i_ua": "2.0", "n": "8", "m1": "4", "l_um": "9.1", "r1_series": "4",
            "r1_strings": "2", "n_r2": "20", "n_r2x_low": "19", "fine_series": "3",
            "fine_strings": "4", "n_tap": "32", "shunt_series": "5", "shunt_strings": "2"}


def with_value(key, value):
    return GOOD.replace(f"\n{key} = {DEFAULTS[key]}\n", f"\n{key} = {value:g}\n")


@pytest.mark.parametrize("key, lo, hi, step", LIMITS)
def test_each_limit_just_inside_and_just_past(tmp_path, key, lo, hi, step):
    for value in (lo, hi):
        load(sizing(tmp_path, with_value(key, value)))
    for value in (round(lo - step, 6), round(hi + step, 6)):
        text = with_value(key, value)
        assert text != GOOD
        with pytest.raises(SizingError, match=f"{key}: .* outside"):
            load(sizing(tmp_path, text))


@pytest.mark.parametrize("w", [0.35, 0.69, 1.41, 2.85, 5.73])
def test_every_kit_width_reads(tmp_path, w):
    assert load(sizing(tmp_path, GOOD.replace("w_um = 1.41", f"w_um = {w}"))).w_um == w


@pytest.mark.parametrize("w", [0.34, 5.74])
def test_width_just_past_the_kit_fails(tmp_path, w):
    with pytest.raises(SizingError, match="w_um"):
        load(sizing(tmp_path, GOOD.replace("w_um = 1.41", f"w_um = {w}")))
