# ----------------------------------------------------------------------------------------------
# midvbe/card.py: model-card values of the kit's PNP and resistor
# ----------------------------------------------------------------------------------------------
from __future__ import annotations

import math
import re
from pathlib import Path

from .ngspice import pdk_root

CONTINUOUS = "sky130A/libs.tech/combined/continuous"
ASSIGN = re.compile(r"(\w+)\s*=\s*('[^']*'|\{[^}]*\}|[^\s;]+)")

# Typical corner without mismatch: the global switches that the cards' expressions name.
# Mismatch terms evaluate to zero unless `sigma` asks for the coefficient of AGAUSS.
TYPICAL = {"sw_func_rdp": 1.0, "sw_nw_rs_mult": 1.0, "mismatch_factor": 1.0,
           "MC_MM_SWITCH": 0.0, "mult": 1.0}


class CardError(ValueError):
    """A model card that does not read as expected."""


def _text(name: str) -> str:
    path = pdk_root() / CONTINUOUS / name
    try:
        return path.read_text()
    except FileNotFoundError:
        raise CardError(f"{path}: no such file") from None


def _assignments(block: str) -> dict[str, str]:
    lines = [line.split(";")[0] for line in block.splitlines() if not line.lstrip().startswith("*")]
    return {name: value.strip("'{}") for name, value in ASSIGN.findall("\n".join(lines))}


def _evaluate(expression: str, names: dict[str, float], agauss: float = 0.0) -> float:
    """Evaluates one card expression (arithmetic, sqrt, AGAUSS) with the given names."""
    scope = dict(names, sqrt=math.sqrt, AGAUSS=lambda *_: agauss, __builtins__={})
    try:
        return float(eval(expression, scope))
    except Exception as err:
        raise CardError(f"cannot evaluate {expression!r}: {err}") from None


def _globals() -> dict[str, float]:
    text = _text("models_global.spice")
    names = {}
    for name, value in _assignments(text).items():
        if name.startswith("sw_mm_"):
            try:
                names[name] = float(value)
            except ValueError:
                pass
    return names


def pnp(device: str) -> dict[str, float]:
    """The card of sky130_fd_pr__pnp_05v5_DEVICE at tt, and the sigma of its mismatch term on
    IS (mm_is, a fraction) for one unit."""
    text = _text("models_bjt.spice")
    start = text.find(f".subckt  sky130_fd_pr__pnp_05v5_{device} ")
    if start < 0:
        raise CardError(f"no card of sky130_fd_pr__pnp_05v5_{device}")
    block = text[start:text.index(".ends", start)]
    values = _assignments(block)
    names = dict(TYPICAL, **_globals())
    for key, value in values.items():
        if key.startswith("dk"):
            names[key] = _evaluate(value, names)
    names["mm_is"] = names["mm_bf"] = 0.0

    def get(key: str) -> float:
        if key not in values:
            raise CardError(f"card of {device}: no {key}")
        return _evaluate(values[key], names)

    sigma_names = dict(names, MC_MM_SWITCH=1.0)
    return {
        "is_a": get("is"), "nf": get("nf"), "xti": get("xti"), "eg_ev": get("eg"),
        "tnom_c": get("tref"), "ikf_a": get("ikf"), "var_v": get("var"), "re_ohm": get("re"),
        "tnf1": get("tnf1"), "tnf2": get("tnf2"),
        "mm_is_sigma": _evaluate(values["mm_is"], sigma_names, agauss=1.0),
    }


def xhigh_po() -> dict[str, float]:
    """The card's temperature coefficients of res_xhigh_po's body at tt: tc1, tc2, tnom and the
    sheet resistance that tc1 is written in."""
    rs_text = _text("parameters_res_nom.spice")
    found = re.search(r"sw_sky130_fd_pr__res_xhigh_po_rs\s*=\s*\{([^}]*)\}", rs_text)
    if not found:
        raise CardError("parameters_res_nom.spice: no sw_sky130_fd_pr__res_xhigh_po_rs")
    names = {"corner_factor": 0.0}
    rs = _evaluate(found[1], names)

    text = _text("models_resistors.spice")
    start = text.find(".subckt  sky130_fd_pr__res_xhigh_po ")
    if start < 0:
        raise CardError("no card of sky130_fd_pr__res_xhigh_po")
    block = text[start:text.index(".ends", start)]
    model = re.search(r"^\.model\s+resbody\s+r\s+(.*)$", block, re.M)
    if not model:
        raise CardError("card of res_xhigh_po: no .model resbody")
    values = _assignments(model[1])
    names["sw_sky130_fd_pr__res_xhigh_po_rs"] = rs
    try:
        return {"tc1": _evaluate(values["tc1"], names), "tc2": _evaluate(values["tc2"], names),
                "tnom_c": _evaluate(values["tnom"], names), "rsheet_ohm": rs}
    except KeyError as err:
        raise CardError(f"card of res_xhigh_po: no {err.args[0]}") from None



def xhigh_po_corners() -> dict[str, tuple[float, float]]:
    """res_xhigh_po's sheet resistance and head factor at the nom, high and low res corners."""
    out = {}
    for corner in ("nom", "high", "low"):
        text = _text(f"parameters_res_{corner}.spice")
        values = []
        for name in ("sw_sky130_fd_pr__res_xhigh_po_rs", "sw_poly_head_res"):
            found = re.search(rf"\.param\s+{name}\s*=\s*\{{([^}}]*)\}}", text)
            if not found:
                raise CardError(f"parameters_res_{corner}.spice: no {name}")
            values.append(_evaluate(found[1], {"corner_factor": 1.0}))
        out[corner] = (values[0], values[1])
    return out


def vth_mismatch_mv_um(device: str) -> float:
    """The card's threshold mismatch of a MOS device: sigma(delvto) x sqrt(W L), in mV um."""
    name = f"sw_mm_vth0_{device}"
    value = _globals().get(name)
    if value is None:
        raise CardError(f"models_global.spice: no {name}")
    return value * 1e3


def xhigh_po_mismatch_pct_um() -> float:
    """The card's body mismatch of res_xhigh_po: sigma(dR/R) x sqrt(W L), in % um."""
    name = "sw_mm_sky130_fd_pr__res_xhigh_po"
    value = _globals().get(name)
    if value is None:
        raise CardError(f"models_global.spice: no {name}")
    return value * 100
