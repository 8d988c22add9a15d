"""The central cells' benches, run by ngspice on the schematic netlists at tt 27 C, against a
second calculation made here from the kit's model card: tight enough to catch a factor of 2 in
V_T, a swapped sign or a wrong ratio of counts."""
import math
import re
import subprocess

import pytest

from midvbe.sizing import load

from conftest import PDK_ROOT, xschem_netlist

FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")
CARD = PDK_ROOT / "sky130A/libs.tech/combined/continuous/models_bjt.spice"
LIB = PDK_ROOT / "sky130A/libs.tech/combined/sky130.lib.spice"


def run_bench(root, tmp_path, bench, cells):
    """One ngspice run of benches/BENCH.spice at tt with the given cells' schematic netlists."""
    deck = (root / f"benches/{bench}.spice").read_text().replace("$ROOT", str(root))
    includes = []
    for cell in cells:
        xschem_netlist(root / f"xschem/{cell}.sch", tmp_path / "net", tmp_path / "home")
        includes.append(f".include {tmp_path / 'net' / cell}.spice")
    title, body = deck.split("\n", 1)
    text = "\n".join([title, f".lib {LIB} tt", *includes, body])
    (tmp_path / "deck.sp").write_text(text)
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True,
                         text=True)
    out = run.stdout + run.stderr
    assert run.returncode == 0 and "error" not in out.lower(), out[-2000:]
    figures = {m[1]: float(m[2]) for line in out.splitlines() if (m := FIGURE.match(line.strip()))}
    assert figures, out[-2000:]
    return figures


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
    assert f["r1_kohm"] == pytest.approx(s.n_r1 * xhigh_po_unit_ohm(s.w_um, s.l_um) / 1e3, rel=2e-3)
    expect = {"r2_r1": s.n_r2 / s.n_r1, "r2x_r1": s.r2x_units() / s.n_r1,
              "r2x16_r1": s.r2x_units(16) / s.n_r1}
    for name, ratio in expect.items():
        assert f[name] == pytest.approx(ratio, rel=5e-3), name
        assert f[f"{name}_err_pct"] == pytest.approx((f[name] / ratio - 1) * 100, abs=1e-4), name
