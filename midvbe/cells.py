# ----------------------------------------------------------------------------------------------
# midvbe/cells.py: ports and xschem symbols of every cell
# ----------------------------------------------------------------------------------------------
from __future__ import annotations

import re

# ---- pins, in the order of their .subckt lines -----------------------------------------------

# A bus pin NAME[a..b] stands for the ports NAMEa to NAMEb, so that the taps and the trim code
# are one pin and one wire each in the drawings.
PINS = {
    "midvbe_pnp8":    ["E1", "E2", "E3", "E4", "VSS"],
    "midvbe_rarray":  ["R1P", "R1M", "R2P", "R2M", "R2XP", "R2XM", "TAP[0..31]", "VSS"],
    "midvbe_mirror":  ["VDD", "PGATE", "D1", "D2", "D3", "D4", "PDB"],
    "midvbe_amp":     ["INP", "INN", "OUT", "TAIL", "VDD", "VSS", "PD", "PDB"],
    "midvbe_start":   ["VDD", "VSS", "PD", "PDB", "PGATE", "VRPTAT", "VA", "VB", "VTOP", "VREF"],
    "midvbe_trimsel": ["VDD", "VSS", "TAP[0..31]", "T[0..4]", "VREF"],
    "midvbe_bgr":     ["VDD", "VSS", "VREF", "VR_PTAT", "PD", "T[0..4]"],
}
BUS = re.compile(r"^(\w+)\[(\d+)\.\.(\d+)\]$")


def expand(pin: str) -> list[str]:
    bus = BUS.match(pin)
    if not bus:
        return [pin]
    name, first, last = bus[1], int(bus[2]), int(bus[3])
    step = 1 if last >= first else -1
    return [f"{name}{k}" for k in range(first, last + step, step)]


PORTS = {cell: [port for pin in pins for port in expand(pin)] for cell, pins in PINS.items()}

# Pins drawn as ipin or opin in their schematics: xschem fails the netlist of a schematic whose
# pins differ in direction from its symbol's.
DIRECTIONS = {
    "midvbe_mirror":  {"PDB": "in"},
    "midvbe_amp":     {"INP": "in", "INN": "in", "OUT": "out", "PD": "in", "PDB": "in"},
    "midvbe_start":   {"PD": "in", "PDB": "out"},
    "midvbe_trimsel": {"T[0..4]": "in", "VREF": "out"},
    "midvbe_bgr":     {"PD": "in", "T[0..4]": "in", "VREF": "out", "VR_PTAT": "out"},
}

# Sides of each symbol's pins: left and right from the top down, top and bottom from the left,
# None for a gap. The block's drawing lines them up: the mirror's drains over the resistor
# strings and the emitters, the resistor array's taps facing the tap selection's, and va clear
# of the resistor array.
SIDES = {
    "midvbe_pnp8":    {"top": ["E1", None, None, "E2", "E3", "E4"], "bottom": ["VSS"]},
    "midvbe_rarray":  {"top": ["R1P", "R2P", "R2XP"], "bottom": ["R1M", "R2M", "R2XM", "VSS"],
                       "right": ["TAP[0..31]"]},
    "midvbe_mirror":  {"top": ["VDD"], "left": ["PGATE", "PDB"],
                       "bottom": ["D1", None, None, "D2", "D3", "D4"]},
    "midvbe_amp":     {"top": ["VDD"], "left": ["INP", "INN"], "right": ["OUT"],
                       "bottom": ["PD", "PDB", "TAIL", "VSS"]},
    "midvbe_start":   {"top": ["VDD"], "left": ["PD"], "bottom": ["VSS"],
                       "right": ["PGATE", "PDB", "VA", "VB", "VRPTAT", "VTOP", "VREF"]},
    "midvbe_trimsel": {"top": ["VDD"], "left": ["TAP[0..31]"], "right": ["VREF"],
                       "bottom": ["T[0..4]", "VSS"]},
    "midvbe_bgr":     {"top": ["VDD"], "left": ["PD", "T[0..4]"], "bottom": ["VSS"],
                       "right": ["VREF", "VR_PTAT"]},
}

PITCH_SIDE = 20     # left and right pins
PITCH_EDGE = 40     # top and bottom pins
STUB = 20           # pin lead outside the box


def pin_points(cell: str) -> tuple[int, int, dict[str, tuple[int, int, str]]]:
    """Box width and height, and each pin's end point and side."""
    sides = SIDES[cell]
    rows = max(len(sides.get("left", [])), len(sides.get("right", [])))
    columns = max(len(sides.get("top", [])), len(sides.get("bottom", [])))
    width = max(240, PITCH_EDGE * (columns + 2))
    height = max(80, PITCH_SIDE * (rows + 1))
    half_w, half_h = width // 2, height // 2
    points = {}
    for side, pins in sides.items():
        for k, pin in enumerate(pins):
            if pin is None:
                continue
            if side in ("left", "right"):
                x = -half_w - STUB if side == "left" else half_w + STUB
                points[pin] = (x, -half_h + PITCH_SIDE * (k + 1), side)
            else:
                # top and bottom start from the same column, so that they line up
                y = -half_h - STUB if side == "top" else half_h + STUB
                points[pin] = (-PITCH_EDGE // 2 * (columns - 1) + PITCH_EDGE * k, y, side)
    assert sorted(points) == sorted(PINS[cell]), f"{cell}: sides and ports differ"
    return width, height, points


def symbol(cell: str, header: str) -> str:
    width, height, points = pin_points(cell)
    half_w, half_h = width // 2, height // 2
    directions = DIRECTIONS.get(cell, {})
    lines = [f"v {{xschem version=3.4.5 file_version=1.2 * {header}}}",
             'G {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
             "V {}", "S {}", "E {}",
             f"L 4 {-half_w} {-half_h} {half_w} {-half_h} {{}}",
             f"L 4 {half_w} {-half_h} {half_w} {half_h} {{}}",
             f"L 4 {half_w} {half_h} {-half_w} {half_h} {{}}",
             f"L 4 {-half_w} {half_h} {-half_w} {-half_h} {{}}"]

    # pins in port order, so that the .subckt line keeps its order
    for pin in PINS[cell]:
        x, y, side = points[pin]
        if side == "left":
            edge, text = (-half_w, y), f"T {{{pin}}} {-half_w + 4} {y - 6} 0 0 0.2 0.2 {{}}"
        elif side == "right":
            edge, text = (half_w, y), f"T {{{pin}}} {half_w - 4} {y - 6} 0 1 0.2 0.2 {{}}"
        elif side == "top":
            edge = (x, -half_h)
            text = f"T {{{pin}}} {x} {-half_h + 4} 0 0 0.2 0.2 {{hcenter=true}}"
        else:
            edge = (x, half_h)
            text = f"T {{{pin}}} {x} {half_h - 16} 0 0 0.2 0.2 {{hcenter=true}}"
        lead = "bus=true" if BUS.match(pin) else ""
        lines.append(f"L 4 {edge[0]} {edge[1]} {x} {y} {{{lead}}}")
        lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5}"
                     f" {{name={pin} dir={directions.get(pin, 'inout')}}}")
        lines.append(text)
    lines.append("T {@symname} 0 -22 0 0 0.25 0.25 {hcenter=true}")
    lines.append("T {@name} 0 4 0 0 0.3 0.3 {hcenter=true}")
    return "\n".join(lines) + "\n"
