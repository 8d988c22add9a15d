# ----------------------------------------------------------------------------------------------
# benches/loop.py: loop gain, unity-gain frequency and phase margin
# ----------------------------------------------------------------------------------------------
# Runs after benches/loop.spice, in the project's root, and reads $SIGNOFF_DIR/loop.txt. A
# missing or garbled file, a loop gain below 0 dB at the lowest frequency, a phase there that
# is not near 0 or no 0 dB crossing exits non-zero and prints no figure.
from __future__ import annotations

import cmath
import math
import sys
from pathlib import Path

# the project's root, for the post scripts' runner that midvbe/printed.py holds
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from midvbe.printed import run_post  # noqa: E402

COLUMNS = ("frequency", "loop_re", "loop_im")
DC_PHASE_DEG = 90.0             # widest phase at the lowest frequency of a negative feedback loop


class BenchError(Exception):
    """The loop file is missing or garbled, or the loop has no margin to measure."""


# ---- inputs

def read_loop(path: Path) -> tuple[list[float], list[complex]]:
    """Frequency and T(f) from wrdata: a header line, then one row a frequency."""
    try:
        text = path.read_text()
    except OSError as error:
        raise BenchError(f"{path}: {error.strerror}") from None
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        raise BenchError(f"{path}: empty")
    if tuple(lines[0].split()) != COLUMNS:
        raise BenchError(f"{path}: header is not {' '.join(COLUMNS)}: {lines[0].strip()}")
    freqs, loop = [], []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(COLUMNS):
            raise BenchError(f"{path}: line {number} has {len(words)} fields, not {len(COLUMNS)}")
        try:
            freq, real, imag = (float(word) for word in words)
        except ValueError:
            raise BenchError(f"{path}: line {number} is not three numbers:"
                             f" {line.strip()}") from None
        if not all(math.isfinite(value) for value in (freq, real, imag)):
            raise BenchError(f"{path}: line {number} holds {line.strip()}")
        if real == 0 and imag == 0:
            raise BenchError(f"{path}: line {number}: T is 0 at {freq:g} Hz")
        if freq <= 0 or freqs and freq <= freqs[-1]:
            raise BenchError(f"{path}: line {number}: frequency {freq:g} Hz out of order")
        freqs.append(freq)
        loop.append(complex(real, imag))
    if len(freqs) < 2:
        raise BenchError(f"{path}: {len(freqs)} frequencies, too few for a crossing")
    return freqs, loop


# ---- figures

def unwrapped_phase_deg(loop: list[complex]) -> list[float]:
    """Phase of T in degrees, without the jumps of 360 degrees that atan2 leaves."""
    phases = [math.degrees(cmath.phase(loop[0]))]
    for value in loop[1:]:
        phase = math.degrees(cmath.phase(value))
        phase += 360.0 * round((phases[-1] - phase) / 360.0)
        phases.append(phase)
    return phases


def figures(freqs: list[float], loop: list[complex]) -> dict[str, float]:
    """Loop gain at the lowest frequency, then the first 0 dB crossing, interpolated in log f."""
    gains_db = [20 * math.log10(abs(value)) for value in loop]
    phases = unwrapped_phase_deg(loop)
    if gains_db[0] < 0:
        raise BenchError(f"the loop gain at {freqs[0]:g} Hz is {gains_db[0]:.3g} dB, below 0 dB")
    if abs(phases[0]) > DC_PHASE_DEG:
        raise BenchError(f"the phase of T at {freqs[0]:g} Hz is {phases[0]:.4g} degrees, not"
                         f" near 0: positive feedback, or a second pole below the sweep")
    for i in range(len(freqs) - 1):
        if gains_db[i] >= 0 > gains_db[i + 1]:
            share = gains_db[i] / (gains_db[i] - gains_db[i + 1])
            log_f = math.log10(freqs[i]) + share * (math.log10(freqs[i + 1]) - math.log10(freqs[i]))
            phase = phases[i] + share * (phases[i + 1] - phases[i])
            return {"loop_gain_db": gains_db[0],
                    "ugf_khz": 10 ** log_f / 1e3,
                    "phase_margin_deg": 180.0 + phase}
    raise BenchError(f"|T| does not fall through 0 dB up to {freqs[-1]:g} Hz")


def main(argv: list[str]) -> int:
    return run_post("loop", lambda run: figures(*read_loop(run / "loop.txt")), BenchError,
                    digits=6)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
