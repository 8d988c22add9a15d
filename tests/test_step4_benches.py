# ----------------------------------------------------------------------------------------------
# test_step4_benches.py: the core's benches and their post scripts
# ----------------------------------------------------------------------------------------------
import itertools
import math
import re

import pytest

from conftest import ROOT, figures_of, load_bench, ngspice_batch, run_post_main, xschem_netlist

IDEAL = ROOT / "tests/cases/ideal_bgr/ideal_bgr.spice"
TWOPOLE = ROOT / "tests/cases/loop_twopole/twopole.spice"
BOLTZMANN = 1.380649e-23


startup = load_bench("startup")
loop = load_bench("loop")


# ---- decks on an ideal block ------------------------------------------------------------------

IDEAL_DEFAULTS = {
    "on_at": 2.0, "vref_level": 1.2, "vref_r": 5e3, "vref_tau": 5e-6, "tail_tau": 2e-6,
    "line_slope": 1e-3, "vsd_mid": 1.0, "vsd_tilt": 0.1, "va_vb_slope": 1e-3, "va_vb_at": 3.5,
    "idd_on": 10e-6, "idd_off": 5e-9,
}


def run_ideal(bench, tmp_path, **changes) -> dict[str, float]:
    """benches/BENCH.spice with tests/cases/ideal_bgr in place of midvbe_bgr, at 3.3 V and 27 C."""
    params = IDEAL_DEFAULTS | changes
    title, body = (ROOT / f"benches/{bench}.spice").read_text().split("\n", 1)
    for name in ("bgr_nodeset.inc", "trim_pins.inc", "trim.ctl"):
        body = body.replace(f".include {name}", f".include {ROOT / 'benches' / name}")
    body = body.replace("$ROOT/", f"{ROOT}/")
    head = [title, ".temp 27", ".param vdd=3.3",
            *(f".param {name}={value!r}" for name, value in params.items()), f".include {IDEAL}"]
    deck = tmp_path / f"{bench}.sp"
    deck.write_text("\n".join(head) + "\n" + body)
    return figures_of(ngspice_batch(deck, tmp_path))


def test_iq_by_hand(tmp_path):
    got = run_ideal("iq", tmp_path)
    assert got["idd_ua"] == pytest.approx(10.0, rel=1e-6)
    assert got["va_vb_mv"] == pytest.approx(1e-3 * (3.3 - 3.5) * 1e3, rel=1e-6)
    assert got["tail_vsd_v"] == pytest.approx(1.0 + 0.1 * (3.3 - 3.7), rel=1e-6)


@pytest.mark.parametrize("idd_ua", [29.99, 30.01])
def test_iq_either_side_of_its_limit(tmp_path, idd_ua):
    got = run_ideal("iq", tmp_path, idd_on=idd_ua * 1e-6)
    assert got["idd_ua"] == pytest.approx(idd_ua, rel=1e-6)
    assert (got["idd_ua"] <= 30) == (idd_ua < 30)


@pytest.mark.parametrize("slope", [1.99e-3, 2.01e-3, -2.01e-3])
def test_line_regulation_by_hand(tmp_path, slope):
    got = run_ideal("line", tmp_path, line_slope=slope)
    assert got["reg_mv_per_v"] == pytest.approx(abs(slope) * 1e3, rel=1e-5)
    assert (got["reg_mv_per_v"] <= 2) == (abs(slope) < 2e-3)


@pytest.mark.parametrize("va_vb_at, slope, worst_mv", [
    (3.5, 1e-3, 1.5),           # -1.1 mV at 2.4 V and +1.5 mV at 5.0 V
    (3.9, 1e-3, -1.5),          # -1.5 mV at 2.4 V and +1.1 mV at 5.0 V
    (3.5, -1e-3, -1.5),
    (3.9, -1e-3, 1.5),
])
def test_line_keeps_the_worst_va_vb_with_its_sign(tmp_path, va_vb_at, slope, worst_mv):
    got = run_ideal("line", tmp_path, va_vb_at=va_vb_at, va_vb_slope=slope)
    assert got["va_vb_mv"] == pytest.approx(worst_mv, rel=1e-5)


@pytest.mark.parametrize("tilt, least_at", [(0.1, 2.4), (-0.1, 5.0), (0.05, 2.4)])
def test_line_keeps_the_least_tail_vsd(tmp_path, tilt, least_at):
    got = run_ideal("line", tmp_path, vsd_tilt=tilt)
    assert got["tail_vsd_v"] == pytest.approx(1.0 + tilt * (least_at - 3.7), rel=1e-6)


@pytest.mark.parametrize("psrr_db", [44.99, 45.01])
def test_psrr_by_hand_either_side_of_its_limit(tmp_path, psrr_db):
    """VREF moves by line_slope with VDD, through the pole of 5 kohm and 1 nF at 31.8 kHz."""
    pole = 1 / math.sqrt(1 + (2 * math.pi * 1e3 * 5e-6) ** 2)
    slope = 10 ** (-psrr_db / 20) / pole
    got = run_ideal("psrr", tmp_path, line_slope=slope)
    assert got["psrr_1k_db"] == pytest.approx(psrr_db, abs=1e-4)
    assert (got["psrr_1k_db"] >= 45) == (psrr_db > 45)
    assert {"va_vb_mv", "tail_vsd_v"} <= set(got)


@pytest.mark.parametrize("idd_na", [999.0, 1001.0])
def test_pd_current_either_side_of_its_limit(tmp_path, idd_na):
    got = run_ideal("pd", tmp_path, idd_off=idd_na * 1e-9)
    assert got["idd_off_na"] == pytest.approx(idd_na, rel=1e-4)
    assert set(got) == {"idd_off_na"}


def test_noise_of_the_vref_resistor_by_hand(tmp_path):
    """Thermal noise of 5 kohm, flat from 0.1 to 10 Hz far below its pole with 1 nF."""
    got = run_ideal("noise", tmp_path)
    by_hand = math.sqrt(4 * BOLTZMANN * 300.15 * 5e3 * 9.9) * 1e6
    assert got["vn_rms_uv"] == pytest.approx(by_hand, rel=1e-3)


# ---- startup deck on the ideal block ----------------------------------------------------------

def startup_by_hand(tau, tail_tau):
    """t99 and tail time of the three cases, for first-order poles. The block turns on at 10 us
    in case a, and 5 ns into PD's 10 ns fall in cases b and c. Case c restarts from
    exp(-20 us / tau) of its value."""
    rest = math.exp(-20e-6 / tau)
    tail_rest = math.exp(-20e-6 / tail_tau)
    return {"a": (tau * math.log(100), tail_tau * math.log(20)),
            "b": (5e-9 + tau * math.log(100), 5e-9 + tail_tau * math.log(20)),
            "c": (5e-9 + tau * math.log((1 - rest) / 0.01),
                  5e-9 + tail_tau * math.log((1 - tail_rest) / 0.05))}


@pytest.mark.parametrize("tau_us", [5.0, 50.0 / math.log(100) - 0.02, 50.0 / math.log(100) + 0.02])
def test_startup_deck_times_by_hand(tmp_path, monkeypatch, capsys, tau_us):
    """The deck's file read through startup.py. The second and third time constants put the
    largest t99 (case b) at about 49.9 and 50.1 us, either side of the row's 50 us."""
    reference = startup.reference_v()
    run_ideal("startup", tmp_path, on_at=3.3 - 1e-3, vref_level=reference, line_slope=0.0,
              vref_tau=tau_us * 1e-6, tail_tau=2e-6)
    cases = startup.read_cases(tmp_path / "startup.txt")
    for name, (t99, tail95) in startup_by_hand(tau_us * 1e-6, 2e-6).items():
        assert cases[name]["t99_us"] == pytest.approx(t99 * 1e6, abs=0.05), name
        assert cases[name]["tail95_us"] == pytest.approx(tail95 * 1e6, abs=0.05), name
        assert cases[name]["vref_v"] == pytest.approx(reference, rel=1e-4), name

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.chdir(ROOT)
    assert startup.main([]) == 0
    out = figures_of(capsys.readouterr().out)
    assert out["t99_us"] == pytest.approx(max(case["t99_us"] for case in cases.values()))
    assert (out["t99_us"] <= 50) == (tau_us * math.log(100) < 50)


def test_startup_deck_loads_vref_with_half_a_picofarad(tmp_path):
    """VREF behind 10 Mohm with almost no capacitance of its own settles through the bench's
    0.5 pF alone, with tau = 5 us: no load or 1 pF would read 0 or twice the time."""
    reference = startup.reference_v()
    tau = 10e6 * 0.5e-12
    run_ideal("startup", tmp_path, on_at=3.3 - 1e-3, vref_level=reference, line_slope=0.0,
              vref_r=10e6, vref_tau=1e-12, tail_tau=2e-6)
    cases = startup.read_cases(tmp_path / "startup.txt")
    for name, (t99, _) in startup_by_hand(tau, 2e-6).items():
        assert cases[name]["t99_us"] == pytest.approx(t99 * 1e6, abs=0.05), name


def test_startup_deck_prints_its_op_of_case_c(tmp_path):
    got = run_ideal("startup", tmp_path, on_at=3.3 - 1e-3, line_slope=0.0)
    assert got["va_vb_mv"] == pytest.approx(1e-3 * (3.3 - 3.5) * 1e3, rel=1e-6)
    assert got["tail_vsd_v"] == pytest.approx(1.0 + 0.1 * (3.3 - 3.7), rel=1e-6)


# ---- startup.py --------------------------------------------------------------------------------

REFERENCE = 1.2


SPAN = 500.0


def case_lines(t99=(5.0, 12.0, 31.0), tail=(2.0, 7.0, 4.0), vref=(REFERENCE,) * 3,
               span=(SPAN,) * 3) -> str:
    return "".join(f"{name} {t:.6g} {s:.6g} {v:.6g} {p:.6g}\n"
                   for name, t, s, v, p in zip(startup.CASES, t99, tail, vref, span))


def write_cases(tmp_path, text):
    path = tmp_path / "startup.txt"
    path.write_text(text)
    return path


@pytest.mark.parametrize("order", list(itertools.permutations(range(3))))
def test_startup_takes_the_largest_in_every_order(tmp_path, order):
    t99 = [(5.0, 12.0, 31.0)[i] for i in order]
    tail = [(2.0, 7.0, 4.0)[i] for i in order]
    cases = startup.read_cases(write_cases(tmp_path, case_lines(t99, tail)))
    values = startup.figures(cases, REFERENCE)
    assert values["t99_us"] == 31.0 and values["tail95_us"] == 7.0
    assert [values[f"t99_{name}_us"] for name in startup.CASES] == t99


@pytest.mark.parametrize("off_pct, starts", [(9.99, True), (-9.99, True), (10.01, False),
                                             (-10.01, False)])
def test_startup_window_edges(tmp_path, off_pct, starts):
    vref = (REFERENCE, REFERENCE * (1 + off_pct / 100), REFERENCE)
    cases = startup.read_cases(write_cases(tmp_path, case_lines(vref=vref)))
    values = startup.figures(cases, REFERENCE)
    assert values["t99_us"] == (31.0 if starts else SPAN)
    assert values["t99_b_us"] == (12.0 if starts else SPAN)
    assert values["dead_cases"] == (0 if starts else 1)


def run_main(tmp_path, monkeypatch, capsys, text):
    """startup.py as signoff runs it, against the committed design/trim_target.spice."""
    return run_post_main(startup, "startup.txt", tmp_path, monkeypatch, capsys, text)


@pytest.mark.parametrize("dead", startup.CASES)
@pytest.mark.parametrize("ends_at", [0.0, 1.15, 0.85])
def test_startup_each_dead_case_reads_its_span(tmp_path, monkeypatch, capsys, dead, ends_at):
    """A case that ends outside 10 % of the reference never settled: its t99 is its span, past
    the row's 50 us, even where its own t99 reads 0 (a core that sits at 0 V from the start)."""
    reference = startup.reference_v()
    vref = [reference * (ends_at if name == dead else 1.0) for name in startup.CASES]
    t99 = [0.0 if name == dead else 5.0 for name in startup.CASES]
    span = [SPAN - 10.0 if name == dead else SPAN for name in startup.CASES]
    code, said = run_main(tmp_path, monkeypatch, capsys, case_lines(t99=t99, vref=vref, span=span))
    assert code == 0
    got = figures_of(said.out)
    assert got["t99_us"] == SPAN - 10.0 and got[f"t99_{dead}_us"] == SPAN - 10.0
    assert got["dead_cases"] == 1


def test_startup_prints_every_figure(tmp_path, monkeypatch, capsys):
    reference = startup.reference_v()
    code, said = run_main(tmp_path, monkeypatch, capsys, case_lines(vref=(reference,) * 3))
    assert code == 0
    assert figures_of(said.out) == {"t99_us": 31.0, "tail95_us": 7.0, "dead_cases": 0.0,
                                    "t99_a_us": 5.0, "t99_b_us": 12.0, "t99_c_us": 31.0}


@pytest.mark.parametrize("edit, says", [
    (lambda text: "".join(text.splitlines(True)[:2]), "no case c"),
    (lambda text: "".join(text.splitlines(True)[1:]), "no case a"),
    (lambda text: "", "no case a, b, c"),
    (lambda text: text + text.splitlines(True)[1], "case b again"),
    (lambda text: text.replace("b ", "d ", 1), "no case d"),
    (lambda text: text.replace("12 ", "12 3 ", 1), "has 6 fields"),
    (lambda text: text.replace(" 7 ", " ", 1), "has 4 fields"),
    (lambda text: text.replace(" 500\n", " 0\n", 1), "span_us is not positive"),
    (lambda text: text.replace("31 ", "3x1 ", 1), "t99_us is not a number"),
    (lambda text: text.replace("31 ", "nan ", 1), "t99_us is nan"),
    (lambda text: text.replace(" 4 ", " inf ", 1), "tail95_us is inf"),
    (lambda text: text.replace("5 ", "-5 ", 1), "t99_us is negative"),
])
def test_startup_garbled_file_fails(tmp_path, monkeypatch, capsys, edit, says):
    reference = startup.reference_v()
    text = edit(case_lines(vref=(reference,) * 3))
    with pytest.raises(startup.BenchError, match=says):
        startup.read_cases(write_cases(tmp_path, text))
    code, said = run_main(tmp_path, monkeypatch, capsys, text)
    assert code != 0 and said.out == ""


def test_startup_missing_file_fails(tmp_path, monkeypatch, capsys):
    code, said = run_main(tmp_path, monkeypatch, capsys, None)
    assert code != 0 and said.out == "" and "startup.txt" in said.err


@pytest.mark.parametrize("edit, says", [
    (lambda text: text.replace(".param vref_target", "* .param vref_target"), "0 .param vref_target"),
    (lambda text: text + ".param vref_target = 1.2\n", "2 .param vref_target"),
    (lambda text: re.sub(r"(?m)^(\.param vref_target\s*=\s*)\S+", r"\g<1>1.2x", text), "not a number"),
    (lambda text: re.sub(r"(?m)^(\.param vref_target\s*=\s*)\S+", r"\g<1>-1.2", text),
     "not a positive number"),
])
def test_startup_bad_reference_fails(tmp_path, edit, says):
    path = tmp_path / "trim_target.spice"
    path.write_text(edit((ROOT / "design/trim_target.spice").read_text()))
    with pytest.raises(startup.BenchError, match=says):
        startup.reference_v(path)


def test_startup_missing_reference_fails(tmp_path):
    with pytest.raises(startup.BenchError, match="trim_target.spice"):
        startup.reference_v(tmp_path / "trim_target.spice")


def test_startup_reference_is_the_trim_target():
    text = (ROOT / "design/trim_target.spice").read_text()
    target = float(re.search(r"(?m)^\.param vref_target\s*=\s*(\S+)$", text)[1])
    assert 1.1 < target < 1.3
    assert startup.reference_v() == target


# ---- loop.py ----------------------------------------------------------------------------------

FREQS = [10 ** (k / 20) for k in range(141)]          # 1 Hz to 10 MHz, 20 points a decade


def two_pole(a0, p1, p2):
    return [a0 / ((1 + 1j * f / p1) * (1 + 1j * f / p2)) for f in FREQS]


def two_pole_by_hand(a0, p1, p2):
    """|T| = 1 solved for f^2, then the phase of the two poles there."""
    a, b, c = 1 / (p1 * p2) ** 2, 1 / p1 ** 2 + 1 / p2 ** 2, 1 - a0 ** 2
    unity = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(unity / p1)) - math.degrees(math.atan(unity / p2))
    return unity, margin


def p2_for_margin(a0, p1, margin):
    low, high = p1, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        if two_pole_by_hand(a0, p1, middle)[1] < margin:
            low = middle
        else:
            high = middle
    return middle


def write_loop(tmp_path, values, freqs=FREQS, header="frequency loop_re loop_im"):
    rows = [f" {f:.9e}  {v.real:.9e} {v.imag:.9e} " for f, v in zip(freqs, values)]
    path = tmp_path / "loop.txt"
    path.write_text("\n".join([f" {header} ", *rows]) + "\n")
    return path


@pytest.mark.parametrize("a0, p1, p2", [(1e4, 10, 1.5e5), (1e3, 100, 3e4), (316.2, 30, 1e6),
                                        (1e5, 1.0, 2e4)])
def test_loop_two_poles_against_hand_values(tmp_path, a0, p1, p2):
    values = loop.figures(*loop.read_loop(write_loop(tmp_path, two_pole(a0, p1, p2))))
    unity, margin = two_pole_by_hand(a0, p1, p2)
    assert values["loop_gain_db"] == pytest.approx(20 * math.log10(abs(two_pole(a0, p1, p2)[0])))
    assert values["ugf_khz"] == pytest.approx(unity / 1e3, rel=5e-3)
    assert values["phase_margin_deg"] == pytest.approx(margin, abs=0.5)


@pytest.mark.parametrize("margin", [54.9, 55.1])
def test_loop_margin_either_side_of_55(tmp_path, margin):
    p2 = p2_for_margin(1e4, 10, margin)
    assert two_pole_by_hand(1e4, 10, p2)[1] == pytest.approx(margin, abs=1e-6)
    values = loop.figures(*loop.read_loop(write_loop(tmp_path, two_pole(1e4, 10, p2))))
    assert (values["phase_margin_deg"] >= 55) == (margin > 55)


def test_loop_phase_past_minus_180_reads_a_negative_margin(tmp_path):
    """Three poles at 1 kHz and a gain of 100: |T| = 1 at 1 kHz x sqrt(100^(2/3) - 1)."""
    values = [100 / (1 + 1j * f / 1e3) ** 3 for f in FREQS]
    unity = 1e3 * math.sqrt(100 ** (2 / 3) - 1)
    got = loop.figures(*loop.read_loop(write_loop(tmp_path, values)))
    assert got["ugf_khz"] == pytest.approx(unity / 1e3, rel=5e-3)
    assert got["phase_margin_deg"] == pytest.approx(180 - 3 * math.degrees(math.atan(unity / 1e3)),
                                                    abs=0.5)
    assert got["phase_margin_deg"] < 0


def test_loop_takes_the_first_crossing(tmp_path):
    """|T| jumps by 60 dB at 500 kHz and falls through 0 dB a second time: the first crossing
    is the unity-gain frequency."""
    values = [v * (1e3 if f >= 5e5 else 1) for f, v in zip(FREQS, two_pole(1e3, 100, 3e4))]
    assert max(abs(v) for f, v in zip(FREQS, values) if f > 5e5) > 1
    unity, _ = two_pole_by_hand(1e3, 100, 3e4)
    got = loop.figures(*loop.read_loop(write_loop(tmp_path, values)))
    assert got["ugf_khz"] == pytest.approx(unity / 1e3, rel=1e-2)


@pytest.mark.parametrize("values, says", [
    ([10 / (1 + 1j * f / 1e12) for f in FREQS], "does not fall through 0 dB"),
    (two_pole(0.9, 10, 1e3), "below 0 dB"),
    ([-v for v in two_pole(1e3, 10, 1e5)], "not near 0"),
])
def test_loop_without_a_margin_fails(tmp_path, values, says):
    with pytest.raises(loop.BenchError, match=says):
        loop.figures(*loop.read_loop(write_loop(tmp_path, values)))


def garbled(tmp_path, edit):
    path = write_loop(tmp_path, two_pole(1e3, 10, 1e5))
    path.write_text(edit(path.read_text()))
    return path


def edit_row(text, row, change):
    lines = text.splitlines()
    lines[row] = change(lines[row])
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("edit, says", [
    (lambda text: "", "empty"),
    (lambda text: text.replace("loop_im", "loop_i"), "header"),
    (lambda text: text.splitlines()[0] + "\n", "0 frequencies"),
    (lambda text: edit_row(text, 3, lambda row: " ".join(row.split()[:2])), "line 4 has 2 fields"),
    (lambda text: edit_row(text, 3, lambda row: row.replace("e", "x", 1)), "not three numbers"),
    (lambda text: edit_row(text, 3, lambda row: " ".join(row.split()[:2] + ["nan"])), "holds"),
    (lambda text: edit_row(text, 3, lambda row: " ".join(row.split()[:1] + ["0", "0"])), "T is 0"),
    (lambda text: "\n".join(text.splitlines()[:3] + text.splitlines()[2:]), "out of order"),
])
def test_loop_garbled_file_fails(tmp_path, monkeypatch, capsys, edit, says):
    path = garbled(tmp_path, edit)
    with pytest.raises(loop.BenchError, match=says):
        loop.read_loop(path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert loop.main([]) != 0
    assert capsys.readouterr().out == ""


def test_loop_missing_file_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert loop.main([]) != 0
    said = capsys.readouterr()
    assert said.out == "" and "loop.txt" in said.err


def test_loop_control_on_an_ideal_two_pole_loop(tmp_path, monkeypatch, capsys):
    """The deck's own probe and .control on VCCS stages: gm1 r1 = 100 with p1 = 10 Hz, then
    gm2 (r2 || rload) = 50 with p2 = 100 kHz, the load on the far side of the probe."""
    ngspice_batch(TWOPOLE, tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert loop.main([]) == 0
    got = figures_of(capsys.readouterr().out)
    unity, margin = two_pole_by_hand(5000, 10, 1e5)
    gain_db = 20 * math.log10(abs(5000 / ((1 + 0.1j) * (1 + 1e-5j))))
    assert got["loop_gain_db"] == pytest.approx(gain_db, abs=0.01)
    assert got["ugf_khz"] == pytest.approx(unity / 1e3, rel=1e-2)
    assert got["phase_margin_deg"] == pytest.approx(margin, abs=1.0)


def test_loop_deck_copies_the_block(tmp_path):
    """benches/loop.spice holds midvbe_bgr's instance lines, xamp's OUT moved to pgo."""
    netlist = xschem_netlist(ROOT / "xschem/midvbe_bgr.sch", tmp_path / "net", tmp_path / "home")

    def instances(text):
        lines = text.replace("\n+", " ").splitlines()
        return {line.split()[0].lower(): line.lower().split() for line in lines
                if re.match(r"x(pnp|res|mir|amp|start|trim)\s", line, re.I)}

    block = re.search(r"(?ms)^\.subckt midvbe_bgr .*?^\.ends", netlist)[0]
    deck = instances((ROOT / "benches/loop.spice").read_text())
    assert "pgo" in deck["xamp"] and "pgate" not in deck["xamp"]
    deck["xamp"] = ["pgate" if word == "pgo" else word for word in deck["xamp"]]
    schematic = instances(block)
    assert deck.keys() == schematic.keys()
    for name, words in schematic.items():
        assert deck[name] == words, f"benches/loop.spice {name} is not {' '.join(words)}"
