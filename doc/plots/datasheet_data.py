import csv
import math
import re
import statistics
from collections import defaultdict
from pathlib import Path

# Locked corners: process, supply (V) and temperature (C)
CORNERS = {
    "typical": ("tt", 1.2, 27),
    "slow_cold": ("ss", 1.08, -40),
    "fast_hot": ("ff", 1.32, 105),
    "slow_hot": ("ss", 1.08, 105),
}
MISMATCH_CORNERS = ("typical", "slow_cold", "fast_hot")
VREF_ENDS = (0.15, 0.4)

FIGURE = re.compile(r"^([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
EXTRACTION_HEADER = re.compile(r"^\* (\S+), extracted by (.+?)\s*$")
SUBCIRCUIT = re.compile(r"^\.subckt (\S+)\s")
DETECTOR_KINDS = {"taush": "extracted macro", "taush_core": "extracted core"}  # Macro checked first
DELAY_HEADER = ["overdrive_mv", "edge", "start", "transistor_ns", "model_ns"]
DELAY_CASES = [(edge, start) for edge in ("rising", "falling") for start in ("band", "far")]
BAND_CASES = [("rising", "band"), ("falling", "band")]


class DataError(Exception):
    pass


# RUN LOGS

def figures(log):
    """Every "name = value" line of a run log, as text, in the order printed."""
    log = Path(log)
    if not log.is_file():
        raise DataError(f"{log}: no run log")
    found = defaultdict(list)
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match[1]].append(match[2])
    return found


def numbers(log, name):
    """The values printed under one name, which must all be finite numbers."""
    printed = figures(log).get(name)
    if not printed:
        raise DataError(f"{log}: no {name}")
    values = []
    for text in printed:
        try:
            value = float(text)
        except ValueError:
            raise DataError(f"{log}: {name} = {text} is not a number") from None
        if not math.isfinite(value):
            raise DataError(f"{log}: {name} = {text}")
        values.append(value)
    return values


def single(log, name):
    values = numbers(log, name)
    if len(values) != 1:
        raise DataError(f"{log}: {name} printed {len(values)} times, expected once")
    return values[0]


def largest_magnitude(values):
    """The signed value farthest from zero."""
    if not values:
        raise DataError("no values to choose from")
    return max(values, key=abs)


# RUN FOLDERS

def run_point(name):
    """Corner, parameters and sample of a run folder named as signoff names them (slow_hot_vref_0.4_sample_3)."""
    corner = next((corner for corner in sorted(CORNERS, key=len, reverse=True)
                   if name == corner or name.startswith(corner + "_")), None)
    if corner is None:
        raise DataError(f"run folder {name}: no locked corner in its name")
    words = name[len(corner):].split("_")[1:]
    if len(words) % 2:
        raise DataError(f"run folder {name}: cannot read its parameters")
    params, sample = {}, None
    for key, text in zip(words[::2], words[1::2]):
        try:
            value = float(text)
        except ValueError:
            raise DataError(f"run folder {name}: {key} = {text} is not a number") from None
        if key == "sample":
            sample = int(value)
        else:
            params[key] = value
    return corner, params, sample


def runs(root, bench):
    """(corner, parameters, sample, folder) of every run of one bench under a run folder's spec/."""
    folder = Path(root) / "spec" / bench
    if not folder.is_dir():
        raise DataError(f"{folder}: no runs of the {bench} bench")
    found = [(*run_point(path.name), path) for path in sorted(folder.iterdir()) if path.is_dir()]
    if not found:
        raise DataError(f"{folder}: no runs of the {bench} bench")
    return found


def detector_sources(folder):
    """{cell: [header]} for each definition of taush and taush_core in the run's cells.spice, where header is the
    (cell, extractor) of the last extraction header line above it, or None."""
    cells = Path(folder) / "cells.spice"
    if not cells.is_file():
        raise DataError(f"{cells}: missing, so the detector's netlist is unknown")
    sources, header = defaultdict(list), None
    for line in cells.read_text(errors="replace").splitlines():
        if found := EXTRACTION_HEADER.match(line):
            header = (found[1], found[2])
        elif (found := SUBCIRCUIT.match(line)) and found[1] in DETECTOR_KINDS:
            sources[found[1]].append(header)
    return sources


def netlist_kind(folder):
    """"extracted macro", "extracted core" or "schematic", from the detector's subcircuits in the run's cells.spice."""
    sources = detector_sources(folder)
    if not sources:
        raise DataError(f"{Path(folder) / 'cells.spice'}: holds neither taush nor taush_core")

    # A header counts only for a subcircuit of the cell it names. The schematics follow the extractions in
    # cells.spice, and the last extraction's header is still the nearest one above them.
    for cell, kind in DETECTOR_KINDS.items():
        for header in sources.get(cell, []):
            if header == (cell, "the project"):
                return kind
            if header and header[0] == cell:
                raise DataError(f"{Path(folder) / 'cells.spice'}: {cell} extracted by {header[1]}, "
                                "which is neither the project's extraction nor a schematic")
    return "schematic"


def one_kind(folders):
    kinds = {netlist_kind(folder) for folder in folders}
    if len(kinds) != 1:
        raise DataError("runs mix netlists: " + ", ".join(sorted(kinds)))
    return kinds.pop()


def require(found, expected, what):
    missing = [key for key in expected if key not in found]
    if missing:
        raise DataError(f"{what}: no run for " + ", ".join(" ".join(str(part) for part in key) for key in missing))


# HYSTERESIS BENCH

def hysteresis(root):
    """{(corner, vref): {upper_mv, lower_mv, hysteresis_mv}} at every locked corner and both VREF ends, and the netlist."""
    table, folders = {}, []
    for corner, params, _, folder in runs(root, "hysteresis"):
        log = folder / "run.log"
        point = {name: single(log, name) for name in ("upper_mv", "lower_mv", "hysteresis_mv")}
        if abs(point["upper_mv"] - point["lower_mv"] - point["hysteresis_mv"]) > 0.01:
            raise DataError(f"{log}: upper_mv - lower_mv differs from hysteresis_mv")
        table[(corner, params.get("vref"))] = point
        folders.append(folder)
    require(table, [(corner, vref) for corner in CORNERS for vref in VREF_ENDS], "hysteresis")
    return table, one_kind(folders)


# HOLD BENCH

def hold_errors(root):
    """{corner: {vref: [(vsense, error_mv)]}} on one full grid at every locked corner, and the netlist.
    Each run prints the error of two held cycles, and the one farther from zero is kept."""
    table, folders = {}, []
    for corner, params, _, folder in runs(root, "hold"):
        if "vref" not in params or "vsense" not in params:
            raise DataError(f"{folder}: run folder names no vref and vsense")
        table[(corner, params["vref"], params["vsense"])] = largest_magnitude(numbers(folder / "run.log", "error_mv"))
        folders.append(folder)
    grid = sorted({(vref, vsense) for _, vref, vsense in table})
    require(table, [(corner, vref, vsense) for corner in CORNERS for vref, vsense in grid], "hold")
    for vref in {vref for vref, _ in grid}:
        if sum(1 for level, _ in grid if level == vref) < 3:
            raise DataError(f"hold: fewer than three VSENSE points at VREF {vref:g} V")
    curves = {corner: defaultdict(list) for corner in CORNERS}
    for (corner, vref, vsense), error in sorted(table.items()):
        curves[corner][vref].append((vsense, error))
    return {corner: dict(levels) for corner, levels in curves.items()}, one_kind(folders)


# OFFSET BENCH

def mismatch_samples(root, name, corners=MISMATCH_CORNERS):
    """{(corner, vref): [name of each sample in sample order]} over the offset bench's runs, and the netlist. The
    samples must be numbered 1 to N without a gap, where N is the sample count of the offset row in spec/values.csv."""
    samples, folders = defaultdict(dict), []
    for corner, params, sample, folder in runs(root, "offset"):
        if sample is None:
            raise DataError(f"{folder}: not a mismatch sample")
        samples[(corner, params.get("vref"))][sample] = single(folder / "run.log", name)
        folders.append(folder)
    keys = [(corner, vref) for corner in corners for vref in VREF_ENDS]
    require(samples, keys, "offset")
    bounds = offset_bounds(root)
    table = {}
    for key in keys:
        numbered = samples[key]
        if key not in bounds:
            raise DataError(f"offset at {key[0]} VREF {key[1]:g} V: no row in values.csv")
        count = bounds[key][0]
        if sorted(numbered) != list(range(1, count + 1)) or count < 2:
            raise DataError(f"offset at {key[0]} VREF {key[1]:g} V: samples {sorted(numbered)} are not 1 to {count}, "
                            "the count in values.csv")
        table[key] = [numbered[index] for index in sorted(numbered)]
    return table, one_kind(folders)


def offset_samples(root, corners=MISMATCH_CORNERS):
    """{(corner, vref): [midpoint_mv of each sample]}, and the netlist. Their mean less and plus 3 sigma must match
    the two values of the offset row in spec/values.csv."""
    table, kind = mismatch_samples(root, "midpoint_mv", corners)
    bounds = offset_bounds(root)
    for (corner, vref), values in table.items():
        _, low, high = bounds[(corner, vref)]
        mean, sigma = statistics.mean(values), statistics.stdev(values)
        if abs(mean - 3*sigma - low) > 0.01 or abs(mean + 3*sigma - high) > 0.01:
            raise DataError(f"offset at {corner} VREF {vref:g} V: {len(values)} samples give {mean - 3*sigma:.3f} to "
                            f"{mean + 3*sigma:.3f} mV, values.csv has {low:.3f} to {high:.3f} mV")
    return table, kind


def offset_hysteresis(root, corners=MISMATCH_CORNERS):
    """{(corner, vref): (least, largest)} of hysteresis_mv over the mismatch samples, and the netlist."""
    table, kind = mismatch_samples(root, "hysteresis_mv", corners)
    return {key: (min(values), max(values)) for key, values in table.items()}, kind


def offset_bounds(root):
    """{(corner, vref): (samples, mean - 3 sigma, mean + 3 sigma)} from the offset row of spec/values.csv."""
    path = Path(root) / "spec" / "values.csv"
    if not path.is_file():
        raise DataError(f"{path}: missing")
    found = defaultdict(list)
    with path.open(newline="") as source:
        reader = csv.DictReader(source)
        if not {"row", "where", "value"} <= set(reader.fieldnames or []):
            raise DataError(f"{path}: no row, where and value columns")
        for line in reader:
            if line["row"] != "offset":
                continue
            match = re.fullmatch(r"(\w+) vref=([\d.]+), 3sigma of (\d+) samples", line["where"])
            if not match:
                raise DataError(f"{path}: cannot read where = {line['where']}")
            try:
                value = float(line["value"])
            except ValueError:
                raise DataError(f"{path}: offset value {line['value']} is not a number") from None
            found[(match[1], float(match[2]))].append((int(match[3]), value))
    bounds = {}
    for key, entries in found.items():
        if len(entries) != 2 or entries[0][0] != entries[1][0]:
            raise DataError(f"{path}: offset at {key[0]} VREF {key[1]:g} V has {len(entries)} values, expected 2")
        bounds[key] = (entries[0][0], min(value for _, value in entries), max(value for _, value in entries))
    return bounds


# POWER BENCH OVER TEMPERATURE

def power_over_temperature(root, corners, temperatures):
    """{corner: [(temp, power_uw)]} from power runs swept with --at temp, and the netlist."""
    table, folders = {}, []
    for corner, params, _, folder in runs(root, "power"):
        if "temp" not in params:
            raise DataError(f"{folder}: run folder names no temp")
        table[(corner, params["temp"])] = single(folder / "run.log", "power_uw")
        folders.append(folder)
    require(table, [(corner, float(temp)) for corner in corners for temp in temperatures], "power")
    curves = {corner: [(float(temp), table[(corner, float(temp))]) for temp in sorted(temperatures)] for corner in corners}
    return curves, one_kind(folders)


# MODEL BENCH DELAY CURVE

def delay_curve(path, span=(0.1, 50)):
    """{(edge, start): [(overdrive_mv, transistor_ns, model_ns)]} from one corner's delay_curve.csv. Both edges from
    inside the band must hold the same overdrives, from span[0] to span[1] mV, and each far case at least one."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: missing")
    with path.open(newline="") as source:
        reader = csv.reader(source)
        header = next(reader, None)
        if header != DELAY_HEADER:
            raise DataError(f"{path}: header {header}, expected {','.join(DELAY_HEADER)}")
        cases = defaultdict(dict)
        for number, line in enumerate(reader, start=2):
            if not line:
                continue
            if len(line) != len(DELAY_HEADER):
                raise DataError(f"{path}:{number}: {len(line)} columns")
            edge, start = line[1], line[2]
            if (edge, start) not in DELAY_CASES:
                raise DataError(f"{path}:{number}: edge {edge} and start {start} are not rising or falling, band or far")
            try:
                overdrive, transistor, model = float(line[0]), float(line[3]), float(line[4])
            except ValueError:
                raise DataError(f"{path}:{number}: a value is not a number") from None
            if not all(math.isfinite(value) and value > 0 for value in (overdrive, transistor, model)):
                raise DataError(f"{path}:{number}: overdrive and times must be positive")
            if overdrive in cases[(edge, start)]:
                raise DataError(f"{path}:{number}: {edge} {start} at {overdrive:g} mV twice")
            cases[(edge, start)][overdrive] = (transistor, model)
    missing = [f"{edge} {start}" for edge, start in DELAY_CASES if not cases.get((edge, start))]
    if missing:
        raise DataError(f"{path}: no rows for " + ", ".join(missing))
    overdrives = sorted(cases[BAND_CASES[0]])
    if sorted(cases[BAND_CASES[1]]) != overdrives:
        raise DataError(f"{path}: the falling edges from the band have other overdrives than the rising ones")
    if overdrives[0] > span[0] * 1.001 or overdrives[-1] < span[1] * 0.999:
        raise DataError(f"{path}: overdrives {overdrives[0]:g} to {overdrives[-1]:g} mV do not cover {span[0]:g} to {span[1]:g} mV")
    return {case: [(overdrive, *cases[case][overdrive]) for overdrive in sorted(cases[case])] for case in DELAY_CASES}


def slowest(curve):
    """[(overdrive_mv, transistor_ns, model_ns)] from inside the band, each time the longer of the two edges."""
    overdrives = [point[0] for point in curve[BAND_CASES[0]]]
    return [(overdrive,
             max(curve[case][index][1] for case in BAND_CASES),
             max(curve[case][index][2] for case in BAND_CASES)) for index, overdrive in enumerate(overdrives)]


def delay_curves(root, corners=tuple(CORNERS)):
    """{corner: delay_curve} from spec/model/CORNER/delay_curve.csv, and the netlist of the transistors' curve."""
    folders = [Path(root) / "spec" / "model" / corner for corner in corners]
    return {corner: delay_curve(folder / "delay_curve.csv") for corner, folder in zip(corners, folders)}, one_kind(folders)
