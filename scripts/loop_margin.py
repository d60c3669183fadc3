"""Crossover and phase margin of each loop gain that benches/loops.sp writes."""

import cmath
import math
import sys

from samples import BadSamples, numbers, run_file

DIFFERENTIAL = {"s1d": "s1", "s7d": "s7"}
COMMON_MODE = {"s1c": "cm1", "s7c": "cm7"}
BOOSTERS = ["s1bnn", "s1bnp", "s1bpn", "s1bpp", "s7bnn", "s7bnp", "s7bpn", "s7bpp"]
LOOPS = list(DIFFERENTIAL) + list(COMMON_MODE) + BOOSTERS


def read(path):
    """[(hertz, complex loop gain)] from a wrdata file of one complex vector: frequency, real, imaginary."""
    rows = [(words[0], complex(words[1], words[2])) for words in numbers(path, 3, "three")]
    if len(rows) < 10:
        raise BadSamples(f"{path}: {len(rows)} frequencies, too few for a sweep")
    if any(later[0] <= earlier[0] for earlier, later in zip(rows, rows[1:])):
        raise BadSamples(f"{path}: frequencies do not rise")
    return rows


def margin(rows):
    """(crossover in Hz, phase margin in degrees, low-frequency gain in dB) of a negative-feedback loop gain.

    The phase is unwrapped from the lowest frequency, where a stable negative-feedback loop has a large
    positive real loop gain. Where the magnitude crosses unity more than once, the least margin counts.
    """
    low = rows[0][1]
    if abs(low) <= 1 or low.real <= 0:
        raise BadSamples(f"loop gain {low:.3g} at {rows[0][0]:.3g} Hz is not a large positive number")
    phases = []
    previous = 0.0
    for _, gain in rows:
        phase = math.degrees(cmath.phase(gain))
        phase += 360 * round((previous - phase) / 360)
        phases.append(phase)
        previous = phase
    crossings = []
    for k in range(len(rows) - 1):
        first, second = abs(rows[k][1]), abs(rows[k + 1][1])
        if (first - 1) * (second - 1) <= 0 and first != second:
            share = math.log(first) / (math.log(first) - math.log(second))
            hertz = math.exp(math.log(rows[k][0]) + share * (math.log(rows[k + 1][0]) - math.log(rows[k][0])))
            phase = phases[k] + share * (phases[k + 1] - phases[k])
            crossings.append((hertz, 180 + phase))
    if not crossings:
        raise BadSamples("the loop gain never falls to unity inside the sweep")
    hertz, degrees = min(crossings, key=lambda crossing: crossing[1])
    return hertz, degrees, 20 * math.log10(abs(low))


def figures(loops):
    """Figures for every loop, from {name: rows}."""
    missing = [name for name in LOOPS if name not in loops]
    if missing:
        raise BadSamples("no loop gain for " + ", ".join(missing))
    found = {}
    results = {name: margin(rows) for name, rows in loops.items()}
    for name, label in DIFFERENTIAL.items():
        hertz, degrees, low = results[name]
        found[f"pm_{label}_deg"] = degrees
        found[f"ugf_{label}_mhz"] = hertz / 1e6
        found[f"loop_gain_{label}_db"] = low
    for name, label in COMMON_MODE.items():
        hertz, degrees, _ = results[name]
        found[f"pm_{label}_deg"] = degrees
        found[f"ugf_{label}_mhz"] = hertz / 1e6
    found["pm_boost_min_deg"] = min(results[name][1] for name in BOOSTERS)
    found["ugf_boost_min_mhz"] = min(results[name][0] for name in BOOSTERS) / 1e6
    found["pm_min_deg"] = min(degrees for _, degrees, _ in results.values())
    return found


def main():
    try:
        loops = {name: read(run_file(f"loop_{name}.txt")) for name in LOOPS}
        found = figures(loops)
    except BadSamples as error:
        print(f"loop_margin: {error}", file=sys.stderr)
        return 1
    for figure, value in found.items():
        print(f"{figure} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
