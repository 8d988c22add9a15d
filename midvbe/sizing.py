# ----------------------------------------------------------------------------------------------
# midvbe/sizing.py: reader of design/sizing.toml
# ----------------------------------------------------------------------------------------------
# Every key is required and checked for its type and range here, so that a missing or garbled
# value stops the build with the file, the key and the reason, before anything is written.
from __future__ import annotations

import tomllib
from dataclasses import dataclass
from pathlib import Path

# Widths of res_xhigh_po that the kit draws (its device generators res_xhigh_po_0p35 .. _5p73).
XHIGH_PO_WIDTHS_UM = {0.35: "0p35", 0.69: "0p69", 1.41: "1p41", 2.85: "2p85", 5.73: "5p73"}

# Units of Q1 -> the common-centroid core of midvbe_pnp8: (rows, columns) of the core and of Q1's
# block at its centre; Q2 takes the rest of the core, 8 units for each of Q1's.
PNP_CORES = {1: (3, 3, 1, 1), 2: (3, 6, 1, 2), 4: (6, 6, 2, 2), 8: (6, 12, 2, 4)}

# section -> key -> (type, least value, greatest value)
KEYS: dict[str, dict[str, tuple[type, float, float]]] = {
    "bias": {"i_ua": (float, 0.05, 50.0)},
    "pnp": {"n": (int, 8, 8), "m1": (int, 1, 8)},
    "rarray": {
        "w_um": (float, 0.35, 5.73),
        "l_um": (float, 0.5, 500.0),
        "r1_series": (int, 1, 200),
        "r1_strings": (int, 1, 16),
        "n_r2": (int, 1, 2000),
        "n_r2x_low": (int, 1, 2000),
        "fine_series": (int, 1, 64),
        "fine_strings": (int, 2, 16),
        "n_tap": (int, 32, 32),
        "shunt_series": (int, 1, 64),
        "shunt_strings": (int, 1, 16),
    },
    "mirror": {
        "w_um": (float, 0.42, 1000.0),
        "l_um": (float, 0.5, 20.0),
        "n_series": (int, 1, 16),
        "r_l_um": (float, 0.5, 500.0),
        "r_series": (int, 1, 200),
        "r_strings": (int, 1, 32),
    },
    "amp": {
        "pair_w_um": (float, 0.42, 1000.0),
        "pair_l_um": (float, 0.5, 20.0),
        "pair_n": (int, 1, 64),
        "sink_w_um": (float, 0.42, 1000.0),
        "sink_l_um": (float, 0.5, 20.0),
        "sink_series": (int, 1, 32),
        "sink_diode_w_um": (float, 0.42, 1000.0),
        "sink_replica_w_um": (float, 0.42, 1000.0),
        "casc_w_um": (float, 0.42, 1000.0),
        "casc_l_um": (float, 0.5, 20.0),
        "casc_diode_w_um": (float, 0.42, 1000.0),
        "casc_diode_l_um": (float, 0.5, 20.0),
        "casc_diode_series": (int, 1, 32),
        "top_w_um": (float, 0.42, 1000.0),
        "top_l_um": (float, 0.5, 20.0),
        "top_series": (int, 1, 32),
        "clamp_w_um": (float, 0.42, 1000.0),
        "clamp_l_um": (float, 0.5, 20.0),
        "bleed_w_um": (float, 0.42, 100.0),
        "bleed_l_um": (float, 0.5, 20.0),
        "bleed_series": (int, 1, 16),
    },
    "amp_bias": {
        "n_w_um": (float, 0.42, 1000.0),
        "n_l_um": (float, 0.5, 20.0),
        "n_ratio": (int, 2, 64),
        "rb_units": (int, 1, 200),
        "rb_l_um": (float, 0.5, 500.0),
        "p_w_um": (float, 0.42, 100.0),
        "p_l_um": (float, 0.5, 20.0),
        "start_w_um": (float, 0.42, 1000.0),
        "tail_units": (float, 0.1, 50.0),
        "sink_units": (float, 0.1, 50.0),
        "clamp_units": (float, 0.1, 50.0),
        "replica_units": (float, 0.1, 50.0),
        "casc_units": (float, 0.1, 50.0),
        "tail_replica_units": (float, 0.1, 50.0),
        "bleed_units": (float, 0.05, 50.0),
    },
}

# Tables the sizer writes for the record; render and the layouts read none of them.
RECORD = ("run", "trim", "predicted", "budget", "loop")


class SizingError(Exception):
    """design/sizing.toml is missing, garbled or out of range."""


@dataclass(frozen=True)
class Mirror:
    w_um: float
    l_um: float
    n_series: int
    r_l_um: float
    r_series: int
    r_strings: int


@dataclass(frozen=True)
class Amp:
    pair_w_um: float
    pair_l_um: float
    pair_n: int
    sink_w_um: float
    sink_l_um: float
    sink_series: int
    sink_diode_w_um: float
    sink_replica_w_um: float
    casc_w_um: float
    casc_l_um: float
    casc_diode_w_um: float
    casc_diode_l_um: float
    casc_diode_series: int
    top_w_um: float
    top_l_um: float
    top_series: int
    clamp_w_um: float
    clamp_l_um: float
    bleed_w_um: float
    bleed_l_um: float
    bleed_series: int


@dataclass(frozen=True)
class AmpBias:
    n_w_um: float
    n_l_um: float
    n_ratio: int
    rb_units: int
    rb_l_um: float
    p_w_um: float
    p_l_um: float
    start_w_um: float
    tail_units: float
    sink_units: float
    clamp_units: float
    replica_units: float
    casc_units: float
    tail_replica_units: float
    bleed_units: float

    def leg_w_um(self, units: float) -> float:
        """Width of a leg on PB that carries `units` of the bias cell's current, on the 0.01 um
        grid."""
        return round(self.p_w_um * units, 2)


@dataclass(frozen=True)
class Sizing:
    i_ua: float
    n_pnp: int
    m1: int
    w_um: float
    l_um: float
    r1_series: int
    r1_strings: int
    n_r2: int
    n_r2x_low: int
    fine_series: int
    fine_strings: int
    n_tap: int
    shunt_series: int
    shunt_strings: int
    mirror: Mirror
    amp: Amp
    amp_bias: AmpBias

    @property
    def res_model(self) -> str:
        """The kit's subcircuit of the unit resistor, as the schematic and the extraction name it."""
        return "res_xhigh_po_" + XHIGH_PO_WIDTHS_UM[self.w_um]

    @property
    def pnp_core(self) -> tuple[int, int, int, int]:
        return PNP_CORES[self.m1]

    @property
    def pnp_grid(self) -> tuple[int, int]:
        """Rows and columns of midvbe_pnp8: the core, a column for Q3 and one for Q4, and a ring
        of dummies."""
        rows, cols, _, _ = self.pnp_core
        return rows + 2, cols + 4

    @property
    def pnp_dummies(self) -> int:
        rows, cols = self.pnp_grid
        return rows * cols - (1 + self.n_pnp) * self.m1 - 2

    # R1, the fine section of R2' and its shunt are strings of units in parallel; their values,
    # in units, are series / strings
    @property
    def r1_units(self) -> float:
        return self.r1_series / self.r1_strings

    @property
    def fine_units(self) -> float:
        return self.fine_series / self.fine_strings

    @property
    def shunt_units(self) -> float:
        return self.shunt_series / self.shunt_strings

    @property
    def groups(self) -> dict[str, int]:
        """Units of each placed group of midvbe_rarray, in the order the layout names them."""
        return {"R1": self.r1_series * self.r1_strings, "R2": self.n_r2, "R2XL": self.n_r2x_low,
                "R2XF": self.fine_series * self.fine_strings, "R2XT": self.n_tap,
                "R2XS": self.shunt_series * self.shunt_strings}

    @property
    def section_units(self) -> float:
        """Resistance of the tapped section of R2' in units: n_tap in parallel with the shunt."""
        return self.n_tap * self.shunt_units / (self.n_tap + self.shunt_units)

    def r2x_units(self, code: int | None = None) -> float:
        """R2' in units, from its foot to tap `code`, or end to end when code is None."""
        low = self.n_r2x_low + self.fine_units
        if code is None:
            return low + self.section_units
        if not 0 <= code < self.n_tap:
            raise ValueError(f"code {code} outside 0..{self.n_tap - 1}")
        return low + self.section_units * code / self.n_tap


def _value(path: Path, section: str, key: str, table: dict, kind: type, lo: float, hi: float):
    where = f"{path}: [{section}] {key}"
    if key not in table:
        raise SizingError(f"{where}: missing")
    value = table[key]
    # bool is an int in Python; a TOML true is never a count or a size
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SizingError(f"{where}: {value!r} is not a number")
    if kind is int and not isinstance(value, int):
        raise SizingError(f"{where}: {value!r} is not a whole number")
    if not lo <= value <= hi:
        raise SizingError(f"{where}: {value!r} outside {lo:g} .. {hi:g}")
    return kind(value)


def load(path: str | Path = "design/sizing.toml") -> Sizing:
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise SizingError(f"{path}: no such file") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as err:
        raise SizingError(f"{path}: not TOML: {err}") from None
    got: dict[str, float | int] = {}
    for section, keys in KEYS.items():
        table = data.get(section)
        if not isinstance(table, dict):
            raise SizingError(f"{path}: [{section}] missing")
        unknown = sorted(set(table) - set(keys))
        if unknown:
            raise SizingError(f"{path}: [{section}] unknown key {unknown[0]}")
        for key, (kind, lo, hi) in keys.items():
            got[f"{section}.{key}"] = _value(path, section, key, table, kind, lo, hi)
    unknown = sorted(set(data) - set(KEYS) - set(RECORD))
    if unknown:
        raise SizingError(f"{path}: unknown section [{unknown[0]}]")
    w = got["rarray.w_um"]
    if w not in XHIGH_PO_WIDTHS_UM:
        raise SizingError(f"{path}: [rarray] w_um: {w!r} is not a width of the kit's res_xhigh_po"
                          f" ({' '.join(f'{x:g}' for x in XHIGH_PO_WIDTHS_UM)})")
    m1 = got["pnp.m1"]
    if m1 not in PNP_CORES:
        raise SizingError(f"{path}: [pnp] m1: {m1!r} units of Q1; midvbe_pnp8 is drawn for"
                          f" {', '.join(map(str, PNP_CORES))} only")
    l_um = got["rarray.l_um"]
    if abs(l_um * 100 - round(l_um * 100)) > 1e-9:
        raise SizingError(f"{path}: [rarray] l_um: {l_um!r} is off the 0.01 um grid")
    return Sizing(i_ua=got["bias.i_ua"], n_pnp=got["pnp.n"], m1=m1, w_um=w, l_um=l_um,
                  **{k: got[f"rarray.{k}"] for k in KEYS["rarray"] if k not in ("w_um", "l_um")},
                  mirror=Mirror(**{k: got[f"mirror.{k}"] for k in KEYS["mirror"]}),
                  amp=Amp(**{k: got[f"amp.{k}"] for k in KEYS["amp"]}),
                  amp_bias=AmpBias(**{k: got[f"amp_bias.{k}"] for k in KEYS["amp_bias"]}))
