"""Best-fit line of the whole converter's ramp: worst distance from the line, and slope against 1 LSB per 3.125 mV."""

import sys

from samples import BadSamples, report

LSB = 0.8 / 256
SAMPLES = 64


def fit(rows):
    """(offset, slope) of the least-squares line code = offset + slope * volts."""
    count = len(rows)
    mean_v = sum(volts for volts, _ in rows) / count
    mean_c = sum(code for _, code in rows) / count
    spread = sum((volts - mean_v) ** 2 for volts, _ in rows)
    if spread <= 0:
        raise BadSamples("the applied input does not move")
    slope = sum((volts - mean_v) * (code - mean_c) for volts, code in rows) / spread
    return mean_c - slope * mean_v, slope


def figures(rows):
    offset, slope = fit(rows)
    worst = max(abs(code - offset - slope * volts) for volts, code in rows)
    reversals = sum(later < earlier for (_, earlier), (_, later) in zip(rows, rows[1:]))
    return {"fit_err_lsb": worst, "slope_err_pct": abs(slope * LSB - 1) * 100, "ramp_reversals": reversals}


def main():
    return report("ramp_fit", "ramp_samples.txt", SAMPLES, figures,
                  heading=lambda rows: "ramp codes: " + " ".join(str(code) for _, code in rows))


if __name__ == "__main__":
    sys.exit(main())
