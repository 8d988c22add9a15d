# ----------------------------------------------------------------------------------------------
# midvbe/cells.py: the tap selection and the block, typed out
# ----------------------------------------------------------------------------------------------
# The tap selection and the block are regular enough to be typed out here as xschem schematics
# (devices or cells with a label on every pin). The ports of every cell, and its symbol, are
# kept here too.
from __future__ import annotations

from dataclasses import dataclass, field

from .sizing import Sizing

XSCHEM = "v {xschem version=3.4.5 file_version=1.2 * HEADER}\nG {}\nK {}\nV {}\nS {}\nE {}"

# pin positions of the kit's symbols, relative to the instance
PINS = {
    "pfet": {"D": (20, 30), "G": (-20, 0), "S": (20, -30), "B": (20, 0)},
    "nfet": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
}
SYMBOLS = {"pfet": "sky130_fd_pr/pfet_g5v0d10v5.sym", "nfet": "sky130_fd_pr/nfet_g5v0d10v5.sym"}
PITCH = 200
PER_ROW = 10

# switches and inverters of the tap selection: W x L in um, chosen, not sized
# The switch NMOS is the kit's least width: its drain junctions on the taps leak to VSS at 125 C
# and take current from R2' (design review table, S-2).
SWITCH_N = (0.42, 0.5)
SWITCH_P = (2.0, 0.5)
INVERTER_N = (1.0, 0.5)
INVERTER_P = (2.0, 0.5)


@dataclass
class Sheet:
    cell: str
    notes: list[str] = field(default_factory=list)
    items: list[str] = field(default_factory=list)
    ports: list[str] = field(default_factory=list)
    count: int = 0
    labels: int = 0

    def _place(self) -> tuple[int, int]:
        x, y = (self.count % PER_ROW) * PITCH, (self.count // PER_ROW) * PITCH
        self.count += 1
        return x, y

    def _label(self, x: int, y: int, net: str) -> None:
        self.labels += 1
        self.items.append(f"C {{devices/lab_pin.sym}} {x} {y} 0 0"
                          f" {{name=l{self.labels} sig_type=std_logic lab={net}}}")

    def mos(self, kind: str, name: str, d: str, g: str, s: str, b: str, w: float, l: float):
        x, y = self._place()
        self.items.append(
            f"C {{{SYMBOLS[kind]}}} {x} {y} 0 0 {{name={name} L={l:g} W={w:g} nf=1 mult=1"
            f" model={kind}_g5v0d10v5 spiceprefix=X}}")
        for pin, net in zip("DGSB", (d, g, s, b)):
            dx, dy = PINS[kind][pin]
            self._label(x + dx, y + dy, net)

    def block(self, name: str, cell: str, pins: list[str], nets: list[str]):
        """An instance of one of the project's cells, through its symbol."""
        x, y = self._place()
        x, y = x * 2, y * 2
        self.items.append(f"C {{{cell}.sym}} {x} {y} 0 0 {{name={name}}}")
        for k, net in enumerate(nets):
            self._label(x - 60, y + symbol_pin_y(k, len(pins)), net)

    def text(self, header: str) -> str:
        lines = [XSCHEM.replace("HEADER", header)]
        for k, note in enumerate(self.notes):
            lines.append(f"T {{{note}}} -40 {-300 + 20 * k} 0 0 0.25 0.25 {{}}")
        lines += self.items
        for k, port in enumerate(self.ports):
            lines.append(f"C {{devices/iopin.sym}} {PITCH * (PER_ROW + 1)} {-300 + 20 * k} 0 0"
                         f" {{name=p{k + 1} lab={port}}}")
        return "\n".join(lines) + "\n"


def symbol_pin_y(k: int, n: int) -> int:
    return -10 * (n - 1) + 20 * k


def symbol(pins: list[str], header: str, directions: dict[str, str] | None = None) -> str:
    directions = directions or {}
    n = len(pins)
    half = 10 * n + 10
    lines = [f"v {{xschem version=3.4.5 file_version=1.2 * {header}}}",
             'G {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
             "V {}", "S {}", "E {}",
             f"L 4 -60 {-half} 60 {-half} {{}}", f"L 4 60 {-half} 60 {half} {{}}",
             f"L 4 60 {half} -60 {half} {{}}", f"L 4 -60 {half} -60 {-half} {{}}"]
    for k, pin in enumerate(pins):
        y = symbol_pin_y(k, n)
        lines.append(f"B 5 -62.5 {y - 2.5} -57.5 {y + 2.5}"
                     f" {{name={pin} dir={directions.get(pin, 'inout')}}}")
        lines.append(f"T {{{pin}}} -52 {y - 6} 0 0 0.2 0.2 {{}}")
    lines.append(f"T {{@symname}} -50 {-half - 25} 0 0 0.3 0.3 {{}}")
    lines.append(f"T {{@name}} -50 {half + 5} 0 0 0.3 0.3 {{}}")
    return "\n".join(lines) + "\n"


# ---- ports of every cell, in the order of their .subckt lines --------------------------------

TAPS = [f"TAP{k}" for k in range(32)]
BITS = [f"T{k}" for k in range(5)]
PORTS = {
    "midvbe_pnp8": ["E1", "E2", "E3", "E4", "VSS"],
    "midvbe_rarray": ["R1P", "R1M", "R2P", "R2M", "R2XP", "R2XM", *TAPS, "VSS"],
    "midvbe_mirror": ["VDD", "PGATE", "D1", "D2", "D3", "D4", "PDB"],
    "midvbe_amp": ["INP", "INN", "OUT", "TAIL", "VDD", "VSS", "PD", "PDB"],
    "midvbe_start": ["VDD", "VSS", "PD", "PDB", "PGATE", "VRPTAT", "VA", "VB", "VTOP", "VREF"],
    "midvbe_trimsel": ["VDD", "VSS", *TAPS, *BITS, "VREF"],
    "midvbe_bgr": ["VDD", "VSS", "VREF", "VR_PTAT", "PD", *BITS],
}

# Pins drawn as ipin or opin in their schematics: xschem fails the netlist of a schematic whose
# pins differ in direction from its symbol's.
DIRECTIONS = {
    "midvbe_mirror": {"PDB": "in"},
    "midvbe_amp": {"INP": "in", "INN": "in", "OUT": "out", "PD": "in", "PDB": "in"},
    "midvbe_start": {"PD": "in", "PDB": "out"},
}


def trimsel(s: Sizing) -> Sheet:
    """A binary tree of transmission gates: bit k picks between pairs of level k's nodes, T0
    between neighbouring taps, so that code T4..T0 = k connects TAPk to VREF."""
    sheet = Sheet("midvbe_trimsel", notes=[
        "midvbe_trimsel: 32 taps to VREF through five levels of transmission gates, T0 nearest the"
        " taps; code T4..T0 = k selects TAPk. VREF carries no DC current"])
    for k, bit in enumerate(BITS):
        sheet.mos("pfet", f"MIP{k}", f"tb{k}", bit, "VDD", "VDD", *INVERTER_P)
        sheet.mos("nfet", f"MIN{k}", f"tb{k}", bit, "VSS", "VSS", *INVERTER_N)
    nodes = list(TAPS)
    for level, bit in enumerate(BITS):
        nxt = []
        for j in range(len(nodes) // 2):
            out = "VREF" if len(nodes) == 2 else f"s{level}_{j}"
            low, high = nodes[2 * j], nodes[2 * j + 1]
            tag = f"{level}_{j}"
            # bit low passes the even node, bit high the odd one
            sheet.mos("nfet", f"MNL{tag}", out, f"tb{level}", low, "VSS", *SWITCH_N)
            sheet.mos("pfet", f"MPL{tag}", out, bit, low, "VDD", *SWITCH_P)
            sheet.mos("nfet", f"MNH{tag}", out, bit, high, "VSS", *SWITCH_N)
            sheet.mos("pfet", f"MPH{tag}", out, f"tb{level}", high, "VDD", *SWITCH_P)
            nxt.append(out)
        nodes = nxt
    sheet.ports = PORTS["midvbe_trimsel"]
    return sheet


def bgr(s: Sizing) -> Sheet:
    sheet = Sheet("midvbe_bgr", notes=[
        "midvbe_bgr: the PTAT core (Q1, Q2, R1, M1, M2, the op-amp, the start-up), the PTAT current"
        " branch (M3, R2, Q3: VR_PTAT) and the bandgap (M4, R2', Q4, the tap selection: VREF)"])
    taps = [f"tap{k}" for k in range(32)]
    sheet.block("xpnp", "midvbe_pnp8", PORTS["midvbe_pnp8"], ["va", "e2", "e3", "e4", "VSS"])
    sheet.block("xres", "midvbe_rarray", PORTS["midvbe_rarray"],
                ["vb", "e2", "VR_PTAT", "e3", "vtop", "e4", *taps, "VSS"])
    sheet.block("xmir", "midvbe_mirror", PORTS["midvbe_mirror"],
                ["VDD", "pgate", "va", "vb", "VR_PTAT", "vtop", "pdb"])
    sheet.block("xamp", "midvbe_amp", PORTS["midvbe_amp"],
                ["va", "vb", "pgate", "tail", "VDD", "VSS", "PD", "pdb"])
    sheet.block("xstart", "midvbe_start", PORTS["midvbe_start"],
                ["VDD", "VSS", "PD", "pdb", "pgate", "VR_PTAT", "va", "vb", "vtop", "VREF"])
    sheet.block("xtrim", "midvbe_trimsel", PORTS["midvbe_trimsel"],
                ["VDD", "VSS", *taps, *BITS, "VREF"])
    sheet.ports = PORTS["midvbe_bgr"]
    return sheet


CELLS = {"midvbe_trimsel": trimsel, "midvbe_bgr": bgr}
