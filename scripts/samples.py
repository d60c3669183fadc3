"""Reading the sampled ramps that the converter benches write with wrdata."""

import math
import os
import sys
from pathlib import Path


class BadSamples(Exception):
    pass


def numbers(path, width, name):
    """The rows of a wrdata file, each of exactly `width` finite numbers; blank lines are skipped."""
    path = Path(path)
    if not path.is_file():
        raise BadSamples(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            words = [float(word) for word in line.split()]
        except ValueError:
            raise BadSamples(f"{path}:{number}: not a row of numbers") from None
        if len(words) != width or not all(map(math.isfinite, words)):
            raise BadSamples(f"{path}:{number}: wants {name} finite numbers, has {len(words)}")
        rows.append(words)
    return rows


def read(path, count):
    """[(input in volts, code)] from a wrdata file of two vectors: index, input, index, code on each line."""
    rows = [(words[1], words[3]) for words in numbers(path, 4, "four")]
    if len(rows) != count:
        raise BadSamples(f"{path}: {len(rows)} samples, wants {count}")
    for volts, code in rows:
        if abs(code - round(code)) > 0.01:
            raise BadSamples(f"{path}: code {code} is not a whole number")
    return [(volts, round(code)) for volts, code in rows]


def run_file(name):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise BadSamples("SIGNOFF_DIR is not set")
    return Path(folder) / name


def report(tool, name, count, figures, heading=None):
    """Print a post script's figures as 'name = number' from the run's sample file; 1 if it can't."""
    try:
        rows = read(run_file(name), count)
        found = figures(rows)
    except BadSamples as error:
        print(f"{tool}: {error}", file=sys.stderr)
        return 1
    if heading:
        print(heading(rows))
    for figure, value in found.items():
        print(f"{figure} = {value:.6g}")
    return 0
