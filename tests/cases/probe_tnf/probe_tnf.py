# ----------------------------------------------------------------------------------------------
# probe_tnf.py: W0p68L0p68 fit with the card's NF terms removed
# ----------------------------------------------------------------------------------------------
# Run from the project's root: .venv/bin/python tests/cases/probe_tnf/probe_tnf.py
# Copies the kit's W0p68L0p68 card under another name, sets tnf1 = tnf2 = 0 (and then IKF = 1 A
# as well), sweeps it as `python -m midvbe fit` does and fits each current set of the fit.
import sys
from pathlib import Path

from midvbe import fit, ngspice

NAME = "sky130_fd_pr__pnp_05v5_W0p68L0p68"
CASES = {
    "card": [],
    "tnf_zero": [("tnf1 = 1.972e-006 tnf2 = -8.8e-007", "tnf1 = 0 tnf2 = 0")],
    "tnf_zero_ikf_1a": [("tnf1 = 1.972e-006 tnf2 = -8.8e-007", "tnf1 = 0 tnf2 = 0"),
                        ("+ ikf = 3.3057e-005", "+ ikf = 1")],
}


def card_copy(edits) -> str:
    text = (ngspice.pdk_root() / fit.card.CONTINUOUS / "models_bjt.spice").read_text()
    start = text.index(f".subckt  {NAME} ")
    end = text.index(f".ends {NAME}", start) + len(f".ends {NAME}")
    block = text[start:end]
    for old, new in edits:
        if old not in block:
            sys.exit(f"probe_tnf: the card no longer holds {old!r}")
        block = block.replace(old, new)
    return (block.replace(f".subckt  {NAME} ", ".subckt probe_pnp ")
            .replace(f".ends {NAME}", ".ends probe_pnp")
            .replace(f"{NAME}_model", "probe_pnp_model"))


def main() -> None:
    device = next(d for d in fit.DEVICES if d.name == "W0p68L0p68")
    work = Path("build/probe_tnf")
    for case, edits in CASES.items():
        deck = card_copy(edits) + "\n" + fit.pnp_deck(device).replace(NAME, "probe_pnp")
        result = ngspice.run(f"probe_{case} sweep", deck, work / case)
        rows = []
        for k, i_ua in enumerate(device.currents_ua):
            vbe = result[f"v(e{k})"] - result[f"v(b{k})"]
            rows += [(t, i_ua, v, ic, ib) for t, v, ic, ib in
                     zip(result["temp-sweep"], vbe, result[f"i(vc{k})"], result[f"i(vb{k})"])]
        path = work / case / "sweep.csv"
        fit._write_csv(path, fit.PNP_COLUMNS, rows)
        sweep = fit.read_pnp_sweep(path, device.currents_ua)
        for currents in device.attempts:
            a = fit.fit_attempt(sweep, currents)
            print(f"{case:16} {str(currents):18} eta = {a.fit.eta:.4f}"
                  f"  residual_max_mv = {a.residual_max_mv:.3f}"
                  f"  dvdt_diff_max_uv_per_c = {a.dvdt_max_uv_per_c:.2f}")


if __name__ == "__main__":
    main()
