# ----------------------------------------------------------------------------------------------
# test_benches.py: the central cells' benches against hand values
# ----------------------------------------------------------------------------------------------
# Each bench runs in ngspice on the schematic netlists, against a second calculation made here
# from the kit's model card: tight enough to catch a factor of 2 in V_T, a swapped sign or a
# wrong ratio of counts.
import math
import re
import subprocess

import pytest

from midvbe import card
from midvbe.sizing import load

from conftest import PDK_ROOT, xschem_netlist

SEED = 20261225
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")
CARD = PDK_ROOT / "sky130A/libs.tech/combined/continuous/models_bjt.spice"
LIB = PDK_ROOT / "sky130A/libs.tech/combined/sky130.lib.spice"


def run_bench(root, tmp_path, bench, cells, section="tt", control=None):
    """One ngspice run of benches/BENCH.spice with the given cells' schematic netlists, at a
    section of the kit's library; `control` replaces the deck's .control block."""
    deck = (root / f"benches/{bench}.spice").read_text().replace("$ROOT", str(root))
    if control is not None:
        deck = re.sub(r"(?s)^\.control\n.*?^\.endc\n", lambda _: control, deck, flags=re.M)
    includes = []
    for cell in cells:
        xschem_netlist(root / f"xschem/{cell}.sch", tmp_path / "net", tmp_path / "home")
        includes.append(f".include {tmp_path / 'net' / cell}.spice")
    title, body = deck.split("\n", 1)
    text = "\n".join([title, f".lib {LIB} {section}", *includes, body])
    (tmp_path / "deck.sp").write_text(text)
    (tmp_path / ".spiceinit").write_text(f"set rndseed={SEED}\n")
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True,
                         text=True)
    out = run.stdout + run.stderr
    assert run.returncode == 0 and "error" not in out.lower(), out[-2000:]
    figures = {}
    for line in out.splitlines():
        if m := FIGURE.match(line.strip()):
            figures.setdefault(m[1], []).append(float(m[2]))
    assert figures, out[-2000:]
    return {k: v[0] if len(v) == 1 else v for k, v in figures.items()}


def card_nf() -> float:
    """NF of pnp_05v5_W3p40L3p40 as its card writes it: nf = '1.000*dknfpp5x'."""
    text = CARD.read_text()
    body = text[text.index(".subckt  sky130_fd_pr__pnp_05v5_W3p40L3p40"):]
    body = body[:body.index(".ends")]
    dk = float(re.search(r"dknfpp5x\s*=\s*(\S+)", body)[1])
    nf = float(re.search(r"nf\s*=\s*'([\d.]+)\*dknfpp5x'", body)[1])
    return nf * dk


def test_dvbe_against_the_card(root, tmp_path):
    f = run_bench(root, tmp_path, "dvbe", ["midvbe_pnp8"])
    assert f["temp_c"] == pytest.approx(27)
    hand_mv = card_nf() * 1.380649e-23 * 300.15 / 1.602176634e-19 * math.log(8) * 1e3
    assert f["hand_mv"] == pytest.approx(hand_mv, rel=1e-5)
    assert f["dvbe_err_pct"] == pytest.approx((f["dvbe_mv"] / hand_mv - 1) * 100, abs=1e-4)
    # the bench's figure sits within 2 % of the hand value, and on its high side: the eight Q2
    # run at 1/8 of Q1's density, where the card's recombination current (ise, ne = 1.64) takes
    # a larger share of the emitter current, so they pass less collector current than Q1
    assert 0 < f["dvbe_err_pct"] < 2


def xhigh_po_unit_ohm(w_um: float, l_um: float) -> float:
    """The card's res_xhigh_po at tt, no voltage terms: body rs leff/weff and two heads."""
    weff, leff = w_um - 0.056, l_um - 0.0592
    return 2000.0 * leff / weff + 2 * 188.2 / (weff + 1.41)


def test_rratio_against_counts_and_card(root, tmp_path):
    s = load(root / "design/sizing.toml")
    f = run_bench(root, tmp_path, "rratio", ["midvbe_rarray"])
    assert f["r1_kohm"] == pytest.approx(s.r1_units * xhigh_po_unit_ohm(s.w_um, s.l_um) / 1e3,
                                         rel=2e-3)
    expect = {"r2_r1": s.n_r2 / s.r1_units, "r2x_r1": s.r2x_units() / s.r1_units,
              "r2x16_r1": s.r2x_units(16) / s.r1_units}
    for name, ratio in expect.items():
        assert f[name] == pytest.approx(ratio, rel=5e-3), name
        assert f[f"{name}_err_pct"] == pytest.approx((f[name] / ratio - 1) * 100, abs=1e-4), name


def nonptat_sigma_by_hand(m1: int, n: int = 8) -> float:
    """Sigma (uV) of pnpmm's figure from the card's mismatch term alone.

    The card draws one mm_is a unit and sets IS (1 + mm_is) and XTI (1 + mm_is), so a unit's
    V_BE moves by -NF V_T mm_is [1 + XTI ln(T/Tnom)]. The first part is PTAT. Less its PTAT
    line through 27 C, the second is -NF (k/q) XTI mm_is T ln(T / 300.15 K), taken at 125 C
    less -40 C. A group of m units averages its draws: sigma / sqrt(m)."""
    values = card.pnp("W3p40L3p40")
    k_q = 8.617333262e-5
    t27 = 300.15

    def part(t_c):
        t = t_c + 273.15
        return values["nf"] * k_q * values["xti"] * t * math.log(t / t27)

    unit = (part(125) - part(-40)) * values["mm_is_sigma"] * 1e6
    return unit * math.sqrt(1 / m1 + 1 / (n * m1))


def test_pnpmm_sigma_against_the_card(root, tmp_path):
    s = load(root / "design/sizing.toml")
    bench = (root / "benches/pnpmm.spice").read_text()
    body = bench[bench.index("set num_threads=1\n") + len("set num_threads=1\n"):
                 bench.index("print ")]
    # 40 draws in one plain ngspice run: reset draws the card's mismatch anew, from seed k for
    # draw k. rndseed alone does not hold the draws from run to run, and $& prints six digits, so
    # the seeds stay small.
    control = (".control\nset num_threads=1\nlet draw = 0\ndowhile draw < 40\n"
               "let seed = draw + 1\nsetseed $&seed\nreset\n"
               f"{body}echo nonptat_uv = $&nonptat_uv\nlet draw = draw + 1\nend\n.endc\n")
    f = run_bench(root, tmp_path, "pnpmm", ["midvbe_pnp8"], section="tt_mm", control=control)
    draws = f["nonptat_uv"]
    assert len(draws) == 40 and len(set(draws)) == 40
    mean = sum(draws) / len(draws)
    sigma = math.sqrt(sum((d - mean) ** 2 for d in draws) / (len(draws) - 1))
    hand = nonptat_sigma_by_hand(s.m1)
    # about 85 uV for m1 = 4 and 60 uV for m1 = 8; without the square root of the unit counts
    # they would read 40 and 20 uV
    assert 80 < nonptat_sigma_by_hand(4) < 90
    assert hand == pytest.approx(nonptat_sigma_by_hand(4) * math.sqrt(4 / s.m1), rel=1e-6)
    print(f"pnpmm sigma {sigma:.1f} uV, hand {hand:.1f} uV")
    assert sigma == pytest.approx(hand, rel=0.30)
