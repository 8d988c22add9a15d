# ----------------------------------------------------------------------------------------------
# test_loop_figures.py: supply current and PSRR against second calculations
# ----------------------------------------------------------------------------------------------
import re
import shutil
import subprocess
import tomllib

import numpy as np
import pytest

from conftest import PDK_ROOT, load_bench, xschem_netlist

LIB  = PDK_ROOT / "sky130A/libs.tech/combined/sky130.lib.spice"
SEED = 20261225
VDD  = 3.3
PFET = "msky130_fd_pr__pfet_g5v0d10v5"

NFET = "msky130_fd_pr__nfet_g5v0d10v5"

# every branch from VDD, by the device that carries it (the first of a series group); the
# mirror legs' resistors from VDD carry their leg's current
LEGS = {
    "M1":   "xmir.xm1_0",
    "M2":   "xmir.xm2_0",
    "M3":   "xmir.xm3_0",
    "M4":   "xmir.xm4_0",
    "MPA":  "xamp.xmpa",
    "MPB":  "xamp.xmpb",
    "MT":   "xamp.xmt",
    "MB":   "xamp.xmb",
    "MX":   "xamp.xmx",
    "MR":   "xamp.xmr",
    "MCN":  "xamp.xmcn",
    "MRT":  "xamp.xmrt",
    "MPBL": "xamp.xmpbl",
    "MP3":  "xamp.xmp3_0",
    "MP4":  "xamp.xmp4_0",
    "MPSU": "xamp.xmpsu_0",
    "MPU":  "xstart.xmpu_0",
}
NMOS_LEGS = {"MFT": "xamp.xmft"}
IDLE = {
    "MS0":  "xmir.xms0_0",
    "MS1":  "xmir.xms1_0",
    "MPD":  "xmir.xmpd",
    "MPDB": "xamp.xmpdb",
    "MIP":  "xstart.xmip",
    "MIP0": "xtrim.xmip0",
    "MIP1": "xtrim.xmip1",
    "MIP2": "xtrim.xmip2",
    "MIP3": "xtrim.xmip3",
    "MIP4": "xtrim.xmip4",
}
IDLE_NA   = 1.0
RIPPLE_V  = 0.01
RIPPLE_HZ = 1e3
LOOP      = load_bench("loop")


def flat_names(netlist: str) -> str:
    """xschem names a repeated instance X[k]; ngspice cannot address a device by such a name, so
    the tests' copy calls it X_k."""
    return re.sub(r"^(X\w+)\[(\d+)\]", r"\1_\2", netlist, flags=re.M)


@pytest.fixture(scope="module")
def netlist(request, tmp_path_factory) -> str:
    folder = tmp_path_factory.mktemp("bgr")
    text = xschem_netlist(request.config.rootpath / "xschem/midvbe_bgr.sch", folder / "net",
                          folder / "home")
    assert ".subckt midvbe_bgr " in text
    return flat_names(text)


def bench_circuit(root, name: str) -> list[str]:
    """The bench's element and option lines, without its title and control section."""
    lines = (root / "benches" / name).read_text().splitlines()
    circuit = lines[1:lines.index(".control")]
    assert any(line.startswith("xdut ") for line in circuit), f"{name}: no xdut line"
    return circuit


def ngspice(root, folder, netlist: str, title: str, circuit: list[str],
            control: list[str]) -> str:
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "midvbe_bgr.spice").write_text(netlist)
    for name in ("bgr_nodeset.inc", "trim_pins.inc", "trim.ctl"):
        shutil.copy(root / "benches" / name, folder)
    circuit = [line.replace("$ROOT/", f"{root}/") for line in circuit]
    (folder / ".spiceinit").write_text(f"set ngbehavior=hsa\nset rndseed={SEED}\n")
    deck = [f"* {title}", f".lib {LIB} tt", ".include midvbe_bgr.spice", f".param vdd = {VDD}",
            ".temp 27", *circuit, ".control", "set num_threads=1", "option numdgt=12",
            *control, ".endc", ".end"]
    (folder / "deck.sp").write_text("\n".join(deck) + "\n")
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    out = run.stdout + run.stderr
    assert run.returncode == 0 and "error" not in out.lower(), out[-2000:]
    return out


def figure(out: str, name: str) -> float:
    found = [float(line.split("=")[1]) for line in out.splitlines()
             if line.strip().startswith(f"{name} =")]
    assert len(found) == 1, f"ngspice printed {name} {len(found)} times"
    return found[0]


def supply_devices(netlist: str) -> set[str]:
    """Paths below xdut of every device, MOS or resistor, with a terminal on midvbe_bgr's VDD,
    the repeated ones by their group (the name before _k)."""
    text = netlist.replace("\n+", " ")
    cells = {name: (pins.split(), body.splitlines()) for name, pins, body in
             re.findall(r"^\.subckt (\S+) ([^\n]*)\n(.*?)^\.ends", text, re.M | re.S)}
    found = set()
    for line in cells["midvbe_bgr"][1]:
        words = line.split()
        if not words or words[-1] not in cells:
            continue
        pins, body = cells[words[-1]]
        supply = {pin for pin, net in zip(pins, words[1:-1]) if net == "VDD"}
        for device in body:
            terms = device.split()
            if len(terms) > 5 and "fet" in terms[5]:
                ends = {terms[1], terms[3]}
            elif len(terms) > 4 and "res_" in terms[4]:
                ends = {terms[1], terms[2]}
            else:
                continue
            if ends & supply:
                group = re.sub(r"_\d+$", "", terms[0])
                found.add(f"{words[0]}.{group}".lower())
    return found


# ---- supply current against the sum of its branches ------------------------------------------

def test_supply_current_against_its_branches(root, tmp_path, netlist):
    """Every device with a terminal on VDD is one of the branches below, whose currents add up
    to the supply current; the branches then against the sizer's own sum at tt and 3.3 V."""
    groups = {re.sub(r"_\d+$", "", path) for path in {**LEGS, **NMOS_LEGS, **IDLE}.values()}
    # M1..M4 reach VDD through their resistors
    legs = {f"xmir.xm{k}" for k in "1234"}
    resistors = {f"xmir.xrm{k}" for k in ("1", "2", "3", "4", "s0", "s1")}
    assert supply_devices(netlist) == (groups - legs) | resistors
    sizing = tomllib.loads((root / "design/sizing.toml").read_text())
    i_ua = sizing["bias"]["i_ua"]
    loop = sizing["loop"]

    branches = LEGS | NMOS_LEGS | IDLE
    control = ["op", "let idd_ua = -i(vvdd) * 1e6",
               "let va_vb_mv = (v(xdut.va) - v(xdut.vb)) * 1e3"]
    control += [f"let i_{name.lower()} = @m.xdut.{path}.{NFET if name in NMOS_LEGS else PFET}[id]"
                " * 1e6" for name, path in branches.items()]
    control += ["print idd_ua va_vb_mv " + " ".join(f"i_{name.lower()}" for name in branches)]
    out = ngspice(root, tmp_path / "op", netlist, "supply current and its branches",
                  bench_circuit(root, "iq.spice"), control)

    assert abs(figure(out, "va_vb_mv")) < 1.0
    idd = figure(out, "idd_ua")
    current = {name: abs(figure(out, f"i_{name.lower()}")) for name in branches}
    total = sum(current.values())
    idle_na = sum(current[name] for name in IDLE) * 1e3
    print(f"supply current at tt: {idd:.4f} uA from the source, {total:.4f} uA summed, sizer"
          f" {sizing['predicted']['iq_ua_tt']:.4f} uA; "
          + ", ".join(f"{name} {current[name]:.4f}" for name in LEGS | NMOS_LEGS)
          + f" uA; {len(IDLE)} idle devices {idle_na:.4f} nA together")
    assert total == pytest.approx(idd, rel=0.02)
    for name in IDLE:
        assert current[name] < IDLE_NA * 1e-3, name

    # the sizer's branches: the legs at the branch current, the bias cell and the legs on PB in
    # units of its current, the start-ups' pull-ups
    bias = loop["bias_ua"]
    for leg in ("M1", "M2", "M3", "M4"):
        assert current[leg] == pytest.approx(i_ua, rel=0.02), leg
    for name in ("MPA", "MPB"):
        assert current[name] == pytest.approx(bias, rel=0.05), name
    for name, leg in (("MT", "tail"), ("MB", "sink"), ("MCN", "casc"), ("MR", "replica"),
                      ("MRT", "tail_replica"), ("MPBL", "bleed"), ("MX", "clamp")):
        assert current[name] == pytest.approx(loop[f"{leg}_leg_ua"], rel=0.05), name
    for name in ("MPSU", "MPU"):
        assert current[name] == pytest.approx(loop["pullup_ua_tt"], rel=0.05), name
    # The sizer leaves out the tail clamp's follower MFT, which stays a little on
    assert current["MFT"] < 0.02 * idd
    assert idd == pytest.approx(sizing["predicted"]["iq_ua_tt"], rel=0.03)


# ---- the loop's unity-gain frequency and phase margin against the sizer's poles --------------

def test_loop_against_the_sizers_poles(root, tmp_path, netlist):
    """The loop bench at tt against the sizer's hand calculation: the legs' and the pair's
    transconductance into pgate's capacitance, va and vb loaded by the pair's gates, the top
    mirror's pole and zero. A factor of 2 in pgate's capacitance moves the crossing by 2, and one
    in the top mirror's pole moves the margin by about 8 degrees."""
    deck = (root / "benches/loop.spice").read_text().splitlines()
    circuit = deck[1:deck.index(".control")]
    folder = tmp_path / "loop"
    folder.mkdir()
    shutil.copy(root / "benches/loop.ctl", folder)
    # loop.ctl's own control section runs first and writes loop.txt
    out = ngspice(root, folder, netlist, "loop at tt", circuit + [".include loop.ctl"],
                  ["op", "let va_vb_mv = (v(va) - v(vb)) * 1e3", "print va_vb_mv"])
    assert abs(figure(out, "va_vb_mv")) < 1.0
    freqs, loop_t = LOOP.read_loop(folder / "loop.txt")
    values = LOOP.figures(freqs, loop_t)
    sizer = tomllib.loads((root / "design/sizing.toml").read_text())["loop"]
    print(f"loop at tt: bench {values['ugf_khz']:.2f} kHz, {values['phase_margin_deg']:.2f} deg;"
          f" sizer {sizer['ugf_khz']:.2f} kHz, {sizer['phase_margin_deg']:.2f} deg")
    assert values["ugf_khz"] == pytest.approx(sizer["ugf_khz"], rel=0.25)
    assert values["phase_margin_deg"] == pytest.approx(sizer["phase_margin_deg"], abs=6.0)


# ---- PSRR at 1 kHz, AC against a transient ---------------------------------------------------

def test_psrr_at_1k_against_a_transient(root, tmp_path, netlist):
    circuit = bench_circuit(root, "psrr.spice")
    source = [line for line in circuit if line.startswith("vvdd ")]
    assert source == ["vvdd vdd 0 dc {vdd} ac 1"], source

    ac = ngspice(root, tmp_path / "ac", netlist, "PSRR at 1 kHz, AC", circuit, [
        "op", "let va_vb_mv = (v(xdut.va) - v(xdut.vb)) * 1e3", "print va_vb_mv",
        f"ac lin 1 {RIPPLE_HZ:g} {RIPPLE_HZ:g}",
        "let psrr_db = -db(v(vref))", "let phase_deg = cph(v(vref)) * 180 / pi",
        "print psrr_db phase_deg"])
    assert abs(figure(ac, "va_vb_mv")) < 1.0

    # The sine starts at the op, so the run needs no uic and keeps the nodeset's regulating point.
    ripple = f"vvdd vdd 0 dc {{vdd}} sin({{vdd}} {RIPPLE_V:g} {RIPPLE_HZ:g})"
    tran = ngspice(root, tmp_path / "tran", netlist, "PSRR at 1 kHz, transient",
                   [ripple if line in source else line for line in circuit], [
        "op", "let va_vb_mv = (v(xdut.va) - v(xdut.vb)) * 1e3", "let vref_op = v(vref)",
        "print va_vb_mv vref_op",
        "tran 1u 6m 0 10u", "set wr_singlescale", "wrdata wave.txt v(vref) v(vdd)"])
    assert abs(figure(tran, "va_vb_mv")) < 1.0
    time, vref, vdd = np.loadtxt(tmp_path / "tran/wave.txt", unpack=True)
    assert time[-1] == pytest.approx(6e-3) and vref[0] == pytest.approx(
        figure(tran, "vref_op"), abs=1e-6)

    def phasor(wave, start, stop):
        grid = np.linspace(start, stop, round((stop - start) * RIPPLE_HZ) * 200, endpoint=False)
        angle = 2 * np.pi * RIPPLE_HZ * grid
        basis = np.column_stack([np.ones_like(grid), np.cos(angle), np.sin(angle)])
        _, cosine, sine = np.linalg.lstsq(basis, np.interp(grid, time, wave), rcond=None)[0]
        return complex(cosine, -sine)

    def rejection(start, stop):
        gain = phasor(vref, start, stop) / phasor(vdd, start, stop)
        return -20 * np.log10(abs(gain)), np.degrees(np.angle(gain))

    # first two periods dropped, the rest split in halves to show it has settled
    psrr_db, phase_deg = rejection(2e-3, 6e-3)
    early_db, _ = rejection(2e-3, 4e-3)
    late_db, _ = rejection(4e-3, 6e-3)
    print(f"PSRR at 1 kHz, tt: AC {figure(ac, 'psrr_db'):.3f} dB at"
          f" {figure(ac, 'phase_deg'):.2f} deg, transient {psrr_db:.3f} dB at {phase_deg:.2f} deg"
          f" ({early_db:.3f} dB over 2-4 ms, {late_db:.3f} dB over 4-6 ms)")
    assert early_db == pytest.approx(late_db, abs=0.1)
    assert psrr_db == pytest.approx(figure(ac, "psrr_db"), abs=1.5)
    assert phase_deg == pytest.approx(figure(ac, "phase_deg"), abs=10.0)
