"""Codes of the back end over its 64-step ramp: reversals, missing codes and misplaced transitions."""

import sys

from samples import BadSamples, report

VR = 0.4
SAMPLES = 64
TRANSITIONS = {1: -VR / 2, 2: 0.0, 3: VR / 2}   # code k starts at this stage-7 input


def figures(rows):
    """rows in ascending input order, as (stage-7 input in volts, code)."""
    if any(later[0] < earlier[0] for earlier, later in zip(rows, rows[1:])):
        raise BadSamples("the ramp does not rise")
    codes = [code for _, code in rows]
    reversals = sum(later < earlier for earlier, later in zip(codes, codes[1:]))
    missing = sum(code not in codes for code in range(4))
    worst = 0.0
    for code_start, ideal in TRANSITIONS.items():
        for volts, code in rows:
            if code >= code_start and volts < ideal:
                worst = max(worst, ideal - volts)
            elif code < code_start and volts > ideal:
                worst = max(worst, volts - ideal)
    return {"reversals": reversals, "missing_codes": missing, "transition_err_mv": worst * 1000}


def main():
    return report("backend_codes", "backend_samples.txt", SAMPLES, figures)


if __name__ == "__main__":
    sys.exit(main())
