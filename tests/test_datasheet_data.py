#!/usr/bin/env python3
import statistics
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc" / "plots"))
import datasheet_data as data  # noqa: E402
from datasheet_data import CORNERS, DataError  # noqa: E402

CASES = ROOT / "tests" / "cases"
MACRO = ("* The cells of bench x\n* taush, extracted by the project\n* taush\n.subckt sg13g2_inv_1 Y A VDD VSS\n"
         ".ends sg13g2_inv_1\n.subckt taush VSENSE VREF CLK EN IBIAS OUT VDD VSS\n.ends taush\n")
CORE = "* The cells of bench x\n* taush_core, extracted by the project\n.subckt taush_core A B\n.ends taush_core\n"
SCHEMATIC = "* The cells of bench x\n* taush_core\n.subckt taush_core A B\n.ends taush_core\n"


def check(name, condition):
    print(("pass " if condition else "FAIL ") + name)
    return condition


def fails(name, action):
    try:
        action()
    except DataError as error:
        return check(f"{name} fails ({error})", True)
    return check(f"{name} fails", False)


def write_run(root, bench, folder, log, cells=MACRO):
    path = Path(root) / "spec" / bench / folder
    path.mkdir(parents=True, exist_ok=True)
    (path / "run.log").write_text("Circuit: * run\nheld3               =  -2.500545e-01\n" + log + "Total analysis time (seconds) = 11.2\n")
    (path / "cells.spice").write_text(cells)
    return path


# NETLIST KINDS
# The schematics follow the extractions in cells.spice, so each deck puts a schematic after a header of another cell.

NETLISTS = {
    "macro": MACRO,
    "macro around its own core": ("* taush, extracted by the project\n* taush\n.subckt taush_core A B\n.ends taush_core\n"
                                  ".subckt taush VSENSE VREF\n.ends taush\n"),
    "core with the schematic macro": CORE + ".subckt taush VSENSE VREF\nxcore A B taush_core\n.ends taush\n",
    "schematic": SCHEMATIC + ".subckt taush VSENSE VREF\nxcore A B taush_core\n.ends taush\n",
    "schematic macro after an extracted block": ("* taush_clockgen, extracted by the project\n.subckt taush_clockgen CLK\n"
                                                 ".ends taush_clockgen\n.subckt taush VSENSE VREF\n.ends taush\n"),
    "macro by Magic": "* taush, extracted by Magic\n.subckt taush VSENSE VREF\n.ends taush\n",
    "block only": "* taush_clockgen\n.subckt taush_clockgen CLK\n.ends taush_clockgen\n",
}


def test_netlist_kind():
    results = []
    expected = {"macro": "extracted macro", "macro around its own core": "extracted macro",
                "core with the schematic macro": "extracted core", "schematic": "schematic",
                "schematic macro after an extracted block": "schematic"}
    with tempfile.TemporaryDirectory() as root:
        for name, cells in NETLISTS.items():
            folder = Path(root) / name.replace(" ", "_")
            folder.mkdir()
            (folder / "cells.spice").write_text(cells)
            if name in expected:
                results.append(check(f"{name} reads as {expected[name]}", data.netlist_kind(folder) == expected[name]))
            else:
                results.append(fails(name, lambda: data.netlist_kind(folder)))
        results.append(fails("a folder without cells.spice", lambda: data.netlist_kind(Path(root))))
    return results


# HYSTERESIS RUNS
# The trip points grow with temperature and differ between the VREF ends, so a swapped key shows.

def hysteresis_run(root, skip=None, cells=MACRO):
    for corner, (_, _, temp) in CORNERS.items():
        for vref in data.VREF_ENDS:
            if (corner, vref) == skip:
                continue
            upper = 9 + temp / 100 + vref
            lower = -8 - temp / 100
            write_run(root, "hysteresis", f"{corner}_vref_{vref:g}",
                      f"upper_mv = {upper:g}\nlower_mv = {lower:g}\nhysteresis_mv = {upper - lower:g}\n", cells)


def test_hysteresis():
    results = []
    with tempfile.TemporaryDirectory() as root:
        hysteresis_run(root)
        table, kind = data.hysteresis(root)
        point = table[("slow_cold", 0.4)]
        results.append(check("trip points at slow_cold VREF 0.40 V", abs(point["upper_mv"] - 9.0) < 1e-6
                             and abs(point["lower_mv"] + 7.6) < 1e-6 and abs(point["hysteresis_mv"] - 16.6) < 1e-6))
        results.append(check("eight points, from the extracted macro", len(table) == 8 and kind == "extracted macro"))

        log = Path(root) / "spec" / "hysteresis" / "fast_hot_vref_0.15" / "run.log"
        good = log.read_text()
        log.write_text(good.replace("lower_mv = -9.05", "lower_mv = 9.05"))
        results.append(fails("a lower trip point of the wrong sign", lambda: data.hysteresis(root)))
        log.write_text(good.replace("hysteresis_mv = 19.25", "hysteresis_mv = failed"))
        results.append(fails("hysteresis_mv = failed", lambda: data.hysteresis(root)))
        log.write_text(good.replace("upper_mv", "upper"))
        results.append(fails("a log without upper_mv", lambda: data.hysteresis(root)))
        log.write_text(good + "hysteresis_mv = 19.25\n")
        results.append(fails("hysteresis_mv printed twice", lambda: data.hysteresis(root)))
        log.write_text(good)
        (log.parent / "cells.spice").write_text(SCHEMATIC)
        results.append(fails("runs on the extraction and the schematic mixed", lambda: data.hysteresis(root)))
        (log.parent / "cells.spice").write_text(CORE)
        results.append(fails("runs on the extracted macro and the extracted core mixed", lambda: data.hysteresis(root)))
        (log.parent / "cells.spice").unlink()
        results.append(fails("a run without cells.spice", lambda: data.hysteresis(root)))

    with tempfile.TemporaryDirectory() as root:
        hysteresis_run(root, cells=CORE)
        results.append(check("an older run on the extracted core", data.hysteresis(root)[1] == "extracted core"))
    with tempfile.TemporaryDirectory() as root:
        hysteresis_run(root, skip=("slow_hot", 0.15))
        results.append(fails("no run at slow_hot VREF 0.15 V", lambda: data.hysteresis(root)))
    with tempfile.TemporaryDirectory() as root:
        results.append(fails("a run folder without hysteresis runs", lambda: data.hysteresis(root)))
    return results


# HOLD RUNS
# Each run prints two cycles' errors; the one farther from zero is kept, whichever comes first.

def hold_run(root, skip=None):
    for corner, (_, _, temp) in CORNERS.items():
        for vref in (0.15, 0.4):
            for vsense in (0.4, 0.15, 0.275):
                if (corner, vref, vsense) == skip:
                    continue
                error = round((vsense - vref) * (1 + temp / 100), 4)
                pair = (error, error / 2) if vsense < 0.2 else (error / 2, error)
                write_run(root, "hold", f"{corner}_vref_{vref:g}_vsense_{vsense:g}",
                          f"error_mv = {pair[0]:g}\nerror_mv = {pair[1]:g}\nbootstrap_max_v = 1.4\n")


def test_hold():
    results = []
    results.append(check("farther from zero, either order and sign",
                         data.largest_magnitude([0.25, -0.5]) == -0.5 and data.largest_magnitude([-0.5, 0.25]) == -0.5
                         and data.largest_magnitude([0.5, -0.25]) == 0.5 and data.largest_magnitude([-0.25, 0.5]) == 0.5))
    with tempfile.TemporaryDirectory() as root:
        hold_run(root)
        curves, kind = data.hold_errors(root)
        points = curves["fast_hot"][0.4]
        results.append(check("fast_hot VREF 0.40 V in VSENSE order, the larger error of each run",
                             [point[0] for point in points] == [0.15, 0.275, 0.4]
                             and abs(points[0][1] + 0.5125) < 1e-9 and abs(points[1][1] + 0.2562) < 1e-9
                             and points[2][1] == 0))
        results.append(check("slow_cold VREF 0.15 V at VSENSE 0.40 V", abs(curves["slow_cold"][0.15][2][1] - 0.15) < 1e-9))
        results.append(check("every corner, from the extracted macro",
                             set(curves) == set(CORNERS) and kind == "extracted macro"))

        write_run(root, "hold", "typical_vref_0.15_vsense_0.4", "error_mv = nan\nerror_mv = 0.3175\n")
        results.append(fails("error_mv = nan", lambda: data.hold_errors(root)))
    with tempfile.TemporaryDirectory() as root:
        hold_run(root, skip=("slow_hot", 0.4, 0.275))
        results.append(fails("one point missing at slow_hot", lambda: data.hold_errors(root)))
    return results


# OFFSET RUNS

def offset_run(root, values, bounds=None, skip_sample=None, hysteresis=None):
    lines = ["row,where,value,unit,netlist", "hysteresis,typical vref=0.15,18.3594,mV,schematic"]
    for corner in data.MISMATCH_CORNERS:
        for vref in data.VREF_ENDS:
            for index, value in enumerate(values, start=1):
                log = f"midpoint_mv = {value:g}\n"
                if hysteresis:
                    log += f"hysteresis_mv = {hysteresis[(corner, vref)][index - 1]:g}\n"
                if index != skip_sample:
                    write_run(root, "offset", f"{corner}_vref_{vref:g}_sample_{index}", log)
            mean, sigma = statistics.mean(values), statistics.stdev(values)
            low, high = bounds or (mean - 3*sigma, mean + 3*sigma)
            for bound in (low, high):
                lines.append(f'offset,"{corner} vref={vref:g}, 3sigma of {len(values)} samples",{bound!r},mV,schematic')
    (Path(root) / "spec" / "values.csv").write_text("\n".join(lines) + "\n")


def test_offset():
    results = []
    values = [-0.878906, -1.17188, 1.07422]
    with tempfile.TemporaryDirectory() as root:
        offset_run(root, values)
        table, kind = data.offset_samples(root)
        results.append(check("three samples in order at each of six groups", len(table) == 6
                             and table[("fast_hot", 0.4)] == values and kind == "extracted macro"))
        bounds = data.offset_bounds(root)
        low, high = bounds[("typical", 0.15)][1:]
        results.append(check("3 sigma bounds read from values.csv", abs(low + 3.98861) < 1e-4 and abs(high - 3.33757) < 1e-4))
        log = Path(root) / "spec" / "offset" / "slow_cold_vref_0.4_sample_2" / "run.log"
        log.write_text(log.read_text().replace("midpoint_mv = -1.17188", "midpoint_mv = failed"))
        results.append(fails("midpoint_mv = failed", lambda: data.offset_samples(root)))
    with tempfile.TemporaryDirectory() as root:
        offset_run(root, values, skip_sample=2)
        results.append(fails("sample 2 missing", lambda: data.offset_samples(root)))
    with tempfile.TemporaryDirectory() as root:
        offset_run(root, values, bounds=(-7.6, 6.9))
        results.append(fails("samples that disagree with values.csv by twice the sigma", lambda: data.offset_samples(root)))
    with tempfile.TemporaryDirectory() as root:
        offset_run(root, values)
        (Path(root) / "spec" / "values.csv").write_text("row;where;value\n")
        results.append(fails("a garbled values.csv", lambda: data.offset_samples(root)))
    return results


# HYSTERESIS UNDER MISMATCH
# Each corner has its own level, the least sample is the second at VREF 0.15 V and the last at 0.40 V.

LEVELS = {"typical": 18.0, "slow_cold": 15.0, "fast_hot": 21.0}
MISMATCH_HYSTERESIS = {(corner, vref): [level + step for step in ((0.4, -1.3, 2.2) if vref == 0.15 else (3.1, 1.2, -0.7))]
                       for corner, level in LEVELS.items() for vref in data.VREF_ENDS}
MISMATCH_SPANS = {(corner, vref): (level - 1.3, level + 2.2) if vref == 0.15 else (level - 0.7, level + 3.1)
                  for corner, level in LEVELS.items() for vref in data.VREF_ENDS}
MIDPOINTS = [-0.878906, -1.17188, 1.07422]


def test_offset_hysteresis():
    results = []
    with tempfile.TemporaryDirectory() as root:
        offset_run(root, MIDPOINTS, hysteresis=MISMATCH_HYSTERESIS)
        spans, kind = data.offset_hysteresis(root)
        results.append(check("least and largest at each corner and VREF end, in either order",
                             set(spans) == set(MISMATCH_SPANS) and kind == "extracted macro"
                             and all(abs(spans[key][0] - least) < 1e-9 and abs(spans[key][1] - largest) < 1e-9
                                     for key, (least, largest) in MISMATCH_SPANS.items())))
        results.append(check("slow_cold VREF 0.40 V from 14.3 to 18.1 mV",
                             [round(value, 6) for value in spans[("slow_cold", 0.4)]] == [14.3, 18.1]))
        results.append(check("the midpoints read beside them", data.offset_samples(root)[0][("typical", 0.15)] == MIDPOINTS))

        log = Path(root) / "spec" / "offset" / "fast_hot_vref_0.15_sample_3" / "run.log"
        good = log.read_text()
        broken = {"hysteresis_mv = failed": "hysteresis_mv = failed", "a garbled hysteresis_mv": "hysteresis_mv = 2.3.2",
                  "hysteresis_mv = nan": "hysteresis_mv = nan", "a sample without hysteresis_mv": ""}
        for name, bad in broken.items():
            log.write_text(good.replace("hysteresis_mv = 23.2", bad))
            results.append(fails(name, lambda: data.offset_hysteresis(root)))
        log.write_text(good)
        (log.parent / "cells.spice").write_text(CORE)
        results.append(fails("samples on the extracted macro and the extracted core mixed",
                             lambda: data.offset_hysteresis(root)))
    for sample in (2, 3):
        with tempfile.TemporaryDirectory() as root:
            offset_run(root, MIDPOINTS, skip_sample=sample, hysteresis=MISMATCH_HYSTERESIS)
            results.append(fails(f"sample {sample} of 3 missing", lambda: data.offset_hysteresis(root)))
    with tempfile.TemporaryDirectory() as root:
        offset_run(root, MIDPOINTS)
        results.append(fails("an offset run that printed no hysteresis", lambda: data.offset_hysteresis(root)))
    return results


# POWER RUNS OVER TEMPERATURE

def test_power():
    results = []
    corners, temperatures = ("typical", "slow_cold", "fast_hot"), (-40, 27, 105)
    with tempfile.TemporaryDirectory() as root:
        for corner in corners:
            for temp in temperatures:
                power = 10 + temp / 100 + CORNERS[corner][1]
                write_run(root, "power", f"{corner}_temp_{float(temp)}", f"power_uw = {power:g}\ndisabled_ua = 0.26\n")
        curves, kind = data.power_over_temperature(root, corners, temperatures)
        results.append(check("fast_hot from -40 to 105 C", [point[0] for point in curves["fast_hot"]] == [-40, 27, 105]
                             and abs(curves["fast_hot"][0][1] - 10.92) < 1e-9 and abs(curves["fast_hot"][2][1] - 12.37) < 1e-9))
        results.append(fails("a temperature that was not run", lambda: data.power_over_temperature(root, corners, (-40, 27, 125))))
        results.append(fails("a corner that was not run", lambda: data.power_over_temperature(root, ("slow_hot",), temperatures)))
    return results


# MODEL DELAY CURVE

def test_delay_curve():
    results = []
    curve = data.delay_curve(CASES / "delay_curve_synthetic.csv")
    results.append(check("rising from the far end at 5 mV", curve[("rising", "far")] == [(5.0, 117.6, 111.7)]))
    slowest = dict((point[0], point[1:]) for point in data.slowest(curve))
    results.append(check("slowest at 0.1 mV: transistors rising, model falling", slowest[0.1] == (210.4, 221.9)))
    results.append(check("slowest at 3 mV: transistors falling, model rising", slowest[3.0] == (125.6, 124.0)))
    results.append(check("the far edges stay out of the band curve", 5.0 not in slowest and len(slowest) == 6))
    swapped = {case: curve[case] for case in reversed(data.DELAY_CASES)}
    results.append(check("slowest whatever the order of the cases", data.slowest(swapped) == data.slowest(curve)))

    text = (CASES / "delay_curve_synthetic.csv").read_text()
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "delay_curve.csv"
        garbled = {
            "another header": text.replace("transistor_ns,model_ns", "model_ns,transistor_ns"),
            "a time that is not a number": text.replace("117.6", "x"),
            "a negative time": text.replace("117.6", "-117.6"),
            "an unknown edge": text.replace("5,rising,far", "5,up,far"),
            "a missing row": text.replace("3,falling,band,125.6,121.3\n", ""),
            "an overdrive twice": text.replace("10,falling,band", "3,falling,band"),
            "no falling edge from the far end": "\n".join(line for line in text.splitlines() if "falling,far" not in line),
            "overdrives from 0.2 mV": "\n".join(line for line in text.splitlines() if not line.startswith("0.1,")),
            "a short row": text.replace("5,rising,far,117.6,111.7", "5,rising,far,117.6"),
            "an empty file": "",
        }
        for name, garbled_text in garbled.items():
            path.write_text(garbled_text)
            results.append(fails(name, lambda: data.delay_curve(path)))
        results.append(fails("a missing file", lambda: data.delay_curve(Path(folder) / "none.csv")))
    return results


# RUN FOLDER NAMES

def test_run_point():
    results = []
    results.append(check("slow_hot_vref_0.4_sample_3", data.run_point("slow_hot_vref_0.4_sample_3") == ("slow_hot", {"vref": 0.4}, 3)))
    results.append(check("typical_temp_-40.0", data.run_point("typical_temp_-40.0") == ("typical", {"temp": -40.0}, None)))
    results.append(check("slow_cold_vref_0.15_vsense_0.4", data.run_point("slow_cold_vref_0.15_vsense_0.4")
                         == ("slow_cold", {"vref": 0.15, "vsense": 0.4}, None)))
    results.append(fails("a corner that is not locked", lambda: data.run_point("nokit_vref_0.15")))
    results.append(fails("a parameter without a value", lambda: data.run_point("typical_vref")))
    results.append(fails("a value that is not a number", lambda: data.run_point("typical_vref_high")))
    return results


def main():
    results = []
    for test in (test_run_point, test_netlist_kind, test_hysteresis, test_hold, test_offset, test_offset_hysteresis, test_power,
                 test_delay_curve):
        results += test()
    results.append(check("the readers load without matplotlib", "matplotlib" not in sys.modules))
    failed = results.count(False)
    print(f"{len(results) - failed} of {len(results)} datasheet reader checks pass")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
