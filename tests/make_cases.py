#!/usr/bin/env python3
"""Write the test inputs in tests/cases/: sampled ramps (wrdata's form: index, input, index, code) and loop gains."""

import math
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "tools"))
import ramp_pwl  # noqa: E402

LSB = 0.8 / 256
CASES = HERE / "cases"


def write(name, rows):
    CASES.joinpath(name).write_text("".join(f" {i:.6e} {v:.6e} {i:.6e} {c:.6e}\n" for i, (v, c) in enumerate(rows)))


def backend_code(x):
    digit = 0 if x < -0.1 else 1 if x < 0.1 else 2
    return digit + ((2 * x - (digit - 1) * 0.4) > 0)


def two_pole(low_hertz, high_hertz, gain):
    """Loop gain gain / ((1 + jf / low) (1 + jf / high)), 1 kHz to 10 GHz at 20 points a decade."""
    rows = []
    for step in range(141):
        hertz = 1e3 * 10 ** (step / 20)
        value = gain / ((1 + 1j * hertz / low_hertz) * (1 + 1j * hertz / high_hertz))
        rows.append((hertz, value))
    return rows


def write_loop(name, rows):
    CASES.joinpath(name).write_text("".join(f" {f:.8e} {t.real:.8e} {t.imag:.8e}\n" for f, t in rows))


def main():
    CASES.mkdir(exist_ok=True)
    ideal = [(-0.4 + (4 * k + 2.5) * LSB, 4 * k + 2) for k in range(64)]
    write("ramp_ideal.txt", ideal)
    bumped = list(ideal)
    bumped[30] = (bumped[30][0], bumped[30][1] + 3)
    write("ramp_bump.txt", bumped)
    write("ramp_dead.txt", [(v, 0) for v, _ in ideal])
    write("ramp_inverted.txt", [(v, 255 - c) for v, c in ideal])
    write("ramp_half.txt", [(v, round(127.5 + v / (2 * LSB))) for v, _ in ideal])
    write("ramp_short.txt", ideal[:63])
    garbled = CASES.joinpath("ramp_ideal.txt").read_text().replace("1.000000e+01", "1.0O0000e+01", 1)
    CASES.joinpath("ramp_garbled.txt").write_text(garbled)

    levels = ramp_pwl.backend_levels()
    write("backend_ideal.txt", [(x, backend_code(x)) for x in levels])
    write("backend_stuck_b8.txt", [(x, 0 if x < -0.1 else 1 if x < 0.1 else 2) for x in levels])
    write("backend_late.txt", [(x, backend_code(x) - (0 < x < 0.03)) for x in levels])
    reversed_rows = [(x, backend_code(x)) for x in levels]
    first_above = next(i for i, (x, _) in enumerate(reversed_rows) if x > 0.1)
    reversed_rows[first_above] = (reversed_rows[first_above][0], 1)
    write("backend_reversal.txt", reversed_rows)

    # A 60 degree loop: the second pole sits at sqrt(3) times the crossover, 8.660 MHz.
    crossover = 1e7 / math.sqrt(4 / 3)
    write_loop("loop_60deg.txt", two_pole(10, crossover * math.sqrt(3), 1e6))
    write_loop("loop_45deg.txt", two_pole(10, 1e7 / math.sqrt(2), 1e6))
    write_loop("loop_no_crossing.txt", two_pole(1e12, 2e12, 100))
    write_loop("loop_positive_feedback.txt", [(f, -t) for f, t in two_pole(10, 1e8, 1e6)])
    write_loop("loop_short.txt", two_pole(10, 1e8, 1e6)[:5])
    garbled = CASES.joinpath("loop_60deg.txt").read_text().replace("e+03", "e+O3", 1)
    CASES.joinpath("loop_garbled.txt").write_text(garbled)


if __name__ == "__main__":
    main()
