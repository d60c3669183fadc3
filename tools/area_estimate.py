"""Area of the converter, block by block: measured for the drawn leaves, estimated from the devices of the others."""

import argparse
import json
import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TOP = "kremono"
LOGIC = "kremono_correct"
# nets' wiring capacitance, not devices
WIRING = {"cparasitic"}
MOS = {"sg13_lv_nmos", "sg13_lv_pmos"}
PLATES = {"cap_cmim", "rppd"}

# MOS footprint by the kit generator's rules: ng (l + 0.38) + 0.30 um of diffusion with its contacts, by
# w / ng + 0.74 um with the gate contact rows; guard rings count as placement
FINGER_PITCH = 0.38
DIFFUSION_ENDS = 0.30
GATE_ROWS = 0.74

# placement factor of each block that is not drawn: a number, or the drawn leaves whose measured area over
# device area it takes
PLACEMENT = {
    "mdac1_sc": 6.0,                    # four 20 um plates, dummy ring: 4 x 4 at 24.6 um
    "refgen": ("bias",),                # MIM caps and resistors, as in bias
    "bootstrap": "drawn",               # switches and a boost cap: all drawn leaves together
    "decap_vdd": 1.1,                   # one device tiled: ties only
    "decap_vr": 1.1,                    # one device tiled: ties only
    "clkgen": 1.5,                      # cell rows, taps, wiring channels
    "dac_logic": 1.5,                   # cell rows, taps, wiring channels
}
# buses between the blocks (references, bias lines, clocks) and the supply ring
ROUTING = 0.20

UNITS = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]?)$")


class AreaError(Exception):
    pass


def shown(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


# netlists

def value(word, source):
    """A SPICE number with an optional scale letter, in SI units."""
    match = NUMBER.match(word)
    if not match or match[2].lower() not in UNITS:
        raise AreaError(f"{source}: {word!r} is not a number")
    number = float(match[1]) * UNITS[match[2].lower()]
    if not math.isfinite(number):
        raise AreaError(f"{source}: {word!r} is not a number")
    return number


def statements(path):
    """(line number, words) of a netlist's element lines, continuations joined; comments and dot lines left out."""
    path = Path(path)
    if not path.is_file():
        raise AreaError(f"{path} is missing")
    joined = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if text.startswith("+"):
            if not joined:
                raise AreaError(f"{path}:{number}: continuation with nothing before it")
            joined[-1][1].extend(text[1:].split())
        elif text and not text.startswith(("*", ".")):
            joined.append((number, text.split()))
    return joined


def device(words, source):
    """(model, {parameter: value}) of an X line."""
    if not words[0].upper().startswith("X"):
        raise AreaError(f"{source}: {words[0]} is not a subcircuit instance")
    nodes = [word for word in words[1:] if "=" not in word]
    if len(nodes) < 2:
        raise AreaError(f"{source}: no model in {' '.join(words)!r}")
    parameters = {}
    for word in words[1:]:
        if "=" in word:
            name, _, text = word.partition("=")
            parameters[name.lower()] = text
    return nodes[-1], parameters


def device_area(path, cells):
    """Sum of the device areas of a leaf's netlist in um2: MOS footprints, plates (w l), standard cells (LEF)."""
    total = 0.0
    for number, words in statements(path):
        source = f"{path}:{number}"
        model, parameters = device(words, source)
        if model in WIRING:
            continue
        def get(name, default=None):
            if name not in parameters:
                if default is None:
                    raise AreaError(f"{source}: {model} has no {name}")
                return default
            return value(parameters[name], source)
        count = get("m", 1.0)
        if model in MOS:
            width, length, fingers = get("w") * 1e6, get("l") * 1e6, get("ng", 1.0)
            if width <= 0 or length <= 0 or fingers < 1 or fingers != int(fingers):
                raise AreaError(f"{source}: {model} w={width} um l={length} um ng={fingers}")
            total += count * (fingers * (length + FINGER_PITCH) + DIFFUSION_ENDS) * (width / fingers + GATE_ROWS)
        elif model in PLATES:
            width, length = get("w") * 1e6, get("l") * 1e6
            if width <= 0 or length <= 0:
                raise AreaError(f"{source}: {model} w={width} um l={length} um")
            total += count * width * length
        elif model in cells:
            total += count * cells[model]
        else:
            raise AreaError(f"{source}: no area for device {model}")
    if total <= 0:
        raise AreaError(f"{path}: no devices")
    return total


def leaf_counts(path, top=TOP):
    """How many of each leaf the top cell holds, through the subcircuits of its netlist and its includes."""
    bodies, stack = {}, []
    def read(path):
        if not path.is_file():
            raise AreaError(f"{path} is missing")
        for number, line in enumerate(path.read_text().splitlines(), 1):
            words = line.split()
            source = f"{path}:{number}"
            if not words or words[0].startswith("*"):
                continue
            keyword = words[0].lower()
            if keyword == ".include" and len(words) == 2:
                read(path.parent / words[1].strip("\"'"))
            elif keyword == ".subckt" and len(words) > 1:
                stack.append(words[1])
                bodies[words[1]] = []
            elif keyword == ".ends":
                if not stack:
                    raise AreaError(f"{source}: .ends outside a subcircuit")
                stack.pop()
            elif stack and not words[0].startswith((".", "+")):
                model, _ = device(words, source)
                bodies[stack[-1]].append(model)
    read(Path(path))
    if top not in bodies:
        raise AreaError(f"{path}: no subcircuit {top}")
    counts = {}
    def walk(cell, times):
        for model in bodies[cell]:
            if model in WIRING:
                continue
            if model in bodies:
                walk(model, times)
            else:
                counts[model] = counts.get(model, 0) + times
    walk(top, 1)
    return counts


# measured and reported areas

def cell_sizes(lef):
    """Area in um2 of each standard cell of a LEF library."""
    lef = Path(lef)
    if not lef.is_file():
        raise AreaError(f"{lef} is missing")
    sizes = {}
    for name, body in re.findall(r"(?ms)^MACRO (\S+)\s*$(.*?)^END \1\s*$", lef.read_text()):
        size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", body, re.MULTILINE)
        if size:
            sizes[name] = float(size[1]) * float(size[2])
    if not sizes:
        raise AreaError(f"{lef}: no cell sizes")
    return sizes


def drawn_areas(report, readme):
    """(areas of the drawn leaves in um2, where they come from): signoff's report if it has them, else the README."""
    report, readme = Path(report), Path(readme)
    why = f"{shown(report)} is missing"
    if report.is_file():
        try:
            figures = json.loads(report.read_text()).get("figures", {})
        except (json.JSONDecodeError, AttributeError):
            raise AreaError(f"{report}: not a signoff report") from None
        areas = {name[:-len(".area_um2")]: float(number) for name, number in figures.items()
                 if name.endswith(".area_um2")}
        if areas:
            return areas, f"signoff's report {shown(report)}"
        why = f"{shown(report)} has no area figures"
    if not readme.is_file():
        raise AreaError(f"{why}, and {readme} is missing")
    table = re.search(r"(?m)^\| Drawn leaf \| Area \|\n\|[-| ]+\|\n((?:\|.*\n)+)", readme.read_text())
    if not table:
        raise AreaError(f"{why}, and {readme} has no table of drawn leaves")
    areas = {}
    for row in table[1].splitlines():
        match = re.fullmatch(r"\| `(\w+)` \| ([\d.]+) µm² \|", row.strip())
        if not match:
            raise AreaError(f"{readme}: unreadable row {row!r}")
        areas[match[1]] = float(match[2])
    return areas, f"{readme.name}'s table ({why})"


def logic_area(flow, lef_sizes, config):
    """(area in um2, where it comes from) of the correction logic's core, from the flow's results."""
    tail = Path("ihp-sg13g2") / LOGIC / "base"
    finish = Path(flow) / "reports" / tail / "6_finish.rpt"
    metrics = Path(flow) / "logs" / tail / "6_report.json"
    if metrics.is_file():
        try:
            core = json.loads(metrics.read_text())["finish__design__core__area"]
        except (json.JSONDecodeError, KeyError, TypeError):
            raise AreaError(f"{metrics}: no finish__design__core__area") from None
        return float(core), f"core area from {shown(metrics)}"
    if finish.is_file():
        # report_design_area: cell area and its share of the core
        design = re.search(r"(?m)^Design area ([\d.]+) um\^2 ([\d.]+)% utilization", finish.read_text())
        if design and float(design[2]) > 0:
            return (float(design[1]) * 100 / float(design[2]),
                    f"core area from the design area and utilisation in {shown(finish)}")
    statistics = Path(flow) / "reports" / tail / "synth_stat.txt"
    if not statistics.is_file():
        raise AreaError(f"no flow results for {LOGIC} under {flow} (make flow)")
    cells = re.findall(r"(?m)^\s+(\d+)\s+\S+\s+(sg13g2_\w+)\s*$", statistics.read_text())
    if not cells:
        raise AreaError(f"{statistics}: no cell counts")
    utilisation = re.search(r"(?m)^export CORE_UTILIZATION\s*=\s*([\d.]+)", Path(config).read_text())
    if not utilisation:
        raise AreaError(f"{config}: no CORE_UTILIZATION")
    missing = [name for _, name in cells if name not in lef_sizes]
    if missing:
        raise AreaError(f"{statistics}: no LEF size for {', '.join(missing)}")
    placed = sum(int(count) * lef_sizes[name] for count, name in cells)
    count = sum(int(count) for count, _ in cells)
    return placed * 100 / float(utilisation[1]), (f"estimated from the {count} cells of {shown(statistics)}, their LEF "
                                                  f"sizes over the flow's {utilisation[1]}% core utilisation")


# the table

def estimate(args):
    lef = cell_sizes(args.lef)
    drawn, drawn_source = drawn_areas(args.report, args.readme)
    counts = leaf_counts(args.netlist)
    schematic = lambda cell: device_area(Path(args.schematics) / f"{cell}.spice", lef)
    rows = []
    for cell, count in counts.items():
        if cell in drawn:
            rows.append((cell, count, drawn[cell], "measured layout"))
            continue
        if cell not in PLACEMENT:
            raise AreaError(f"{cell} is neither drawn nor has a placement factor")
        factor, like = PLACEMENT[cell], ""
        if not isinstance(factor, float):
            kin = sorted(drawn) if factor == "drawn" else factor
            like = " (as the drawn leaves)" if factor == "drawn" else f" (as {', '.join(kin)})"
            factor = sum(drawn[name] for name in kin) / sum(schematic(name) for name in kin)
        devices = schematic(cell)
        rows.append((cell, count, devices * factor, f"estimated: devices {devices:.0f} × {factor:.2f}{like}"))
    area, logic_source = logic_area(args.flow, lef, ROOT / "flow" / LOGIC / "config.mk")
    rows.append((LOGIC, 1, area, "flow's core area" if "core area" in logic_source else "estimated from its cells"))
    blocks = sum(count * each for _, count, each, _ in rows)
    lines = ["| Block | Count | Area each (µm²) | Total (µm²) | Source |", "| --- | ---: | ---: | ---: | --- |"]
    for cell, count, each, source in sorted(rows, key=lambda row: -row[1] * row[2]):
        lines.append(f"| `{cell}` | {count} | {each:.0f} | {count * each:.0f} | {source} |")
    lines += [f"| blocks | | | {blocks:.0f} | |",
              f"| routing allowance, {100 * ROUTING:.0f}% | | | {ROUTING * blocks:.0f} | |",
              f"| **converter** | | | **{(1 + ROUTING) * blocks:.0f}** | {(1 + ROUTING) * blocks / 1e6:.3f} mm² |",
              "",
              f"Drawn leaves: measured, from {drawn_source}.",
              f"Correction logic: {logic_source}.",
              f"Counts: the leaves of {TOP} in {shown(args.netlist)}, and one {LOGIC}."]
    return "\n".join(lines)


def main():
    pdk = os.environ.get("PDK_ROOT", "")
    lef = Path(pdk) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_stdcell.lef" if pdk else None
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", default=ROOT / "spice" / "kremono.spice", type=Path)
    parser.add_argument("--schematics", default=ROOT / "build" / "schematic", type=Path)
    parser.add_argument("--report", default=ROOT / "build" / "signoff" / "kremono_mdac" / "report.json", type=Path)
    parser.add_argument("--readme", default=ROOT / "README.md", type=Path)
    parser.add_argument("--flow", default=ROOT / "build" / "flow", type=Path)
    parser.add_argument("--lef", default=lef, type=Path)
    args = parser.parse_args()
    if args.lef is None:
        sys.exit("area_estimate: PDK_ROOT is not set and no --lef given")
    try:
        print(estimate(args))
    except (AreaError, OSError) as error:
        sys.exit(f"area_estimate: {error}")


if __name__ == "__main__":
    main()
