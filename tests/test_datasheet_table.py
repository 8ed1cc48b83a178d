#!/usr/bin/env python3
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc" / "plots"))
import datasheet_table as table  # noqa: E402

sys.path.insert(0, str(ROOT / "tests"))
from test_datasheet_data import MIDPOINTS, MISMATCH_HYSTERESIS, check, fails, offset_run  # noqa: E402

SCRIPT = ROOT / "doc" / "plots" / "datasheet_table.py"
MACRO = "* taush, extracted by the project\n* taush\n.subckt taush VSENSE VREF\n.ends taush\n"
CORE = "* taush_core, extracted by the project\n.subckt taush_core A B\n.ends\n"
SCHEMATIC = "* taush\n.subckt taush VSENSE VREF\n.ends taush\n"


def run_folder(root, bench, corner, log, cells=MACRO):
    folder = Path(root) / "spec" / bench / corner
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(log)
    (folder / "cells.spice").write_text(cells)


# HYSTERESIS UNDER MISMATCH

def test_mismatch_hysteresis():
    results = []
    with tempfile.TemporaryDirectory() as root:
        offset_run(root, MIDPOINTS, hysteresis=MISMATCH_HYSTERESIS)
        row, corners = table.mismatch_hysteresis(root)
        results.append(check("least over the corners, the typical range and largest",
                             row[2:] == ["13.7", "16.7 to 21.1", "24.1", "mV", "extracted macro"]))
        results.append(check("least and largest at each corner, VREF 0.15 V first",
                             corners == [["typical", "16.7", "20.2", "17.3", "21.1"],
                                         ["slow_cold", "13.7", "17.2", "14.3", "18.1"],
                                         ["fast_hot", "19.7", "23.2", "20.3", "24.1"]]))
        text = table.render([row], corners, "test run", "make curves at abc1234")
        results.append(check("the corner table follows the main table",
                             text.index("Hysteresis under mismatch, least") < text.index(".. list-table:: Hysteresis under")
                             and "     - Largest, VREF 0.40 V\n   * - typical\n     - 16.7\n" in text))
    return results


# WHOLE TABLE
# Every row's bench prints each of its figures once at typical, and the offset bench runs its samples. make curves
# runs the power bench at typical, slow_cold and fast_hot at -40, 27 and 105 C.

BLOCK = "* taush_clockgen\n.subckt taush_clockgen CLK\n.ends taush_clockgen\n"

# Enabled power (uW) and EN-low current (uA) of each make curves run. Only slow_cold at -40 C, fast_hot at 105 C
# and slow_cold at 105 C (slow_hot) are locked corners other than typical; fast_hot at -40 C holds the largest
# power of the sweep and slow_cold at 27 C the least current, and neither may reach the table.
SWEEP = {("typical", -40): (9.0, 0.27), ("typical", 27): (10.4, 0.30), ("typical", 105): (12.0, 0.45),
         ("slow_cold", -40): (8.36, 0.29), ("slow_cold", 27): (9.1, 0.2), ("slow_cold", 105): (10.9, 0.41),
         ("fast_hot", -40): (15.5, 0.28), ("fast_hot", 27): (12.5, 0.33), ("fast_hot", 105): (13.95, 0.62)}


def whole_run(root, hysteresis=MISMATCH_HYSTERESIS):
    logs = {}
    for _, _, bench, names, _, _ in table.ROWS:
        logs[bench] = logs.get(bench, "") + "".join(f"{name} = 1.5\n" for name in names)
    logs["power"] = "power_uw = 10.45\ndisabled_ua = 0.301\n"
    for bench, log in logs.items():
        run_folder(root, bench, "typical", log, cells=BLOCK if bench in ("clockgen", "noise") else MACRO)
    offset_run(root, MIDPOINTS, hysteresis=hysteresis)


def curves_run(root, sweep=SWEEP, cells=MACRO, commit="abc1234"):
    """A make curves folder under root/curves with its power sweep, as signoff sim --out names its runs."""
    curves = Path(root) / "curves"
    for (corner, temp), (power, current) in sweep.items():
        run_folder(curves / "power", "power", f"{corner}_temp_{temp}",
                   f"power_uw = {power}\ndisabled_ua = {current}\ndisabled_excess_ua = {current - 0.25:.3f}\n", cells)
    if commit:
        (curves / "commit").write_text(commit + "\n")
    return curves


def make_table(root, curves):
    out = Path(root) / "figures.rst"
    done = subprocess.run([sys.executable, SCRIPT, "--run", root, "--curves", curves, "--label", "test run",
                           "--out", out], capture_output=True, text=True)
    return done, out.read_text().splitlines() if out.is_file() else []


def row_of(lines, parameter):
    """The cells of one row of the main table, after its parameter."""
    start = lines.index("   * - " + parameter)
    return [line[7:] for line in lines[start + 1:start + 7]]


def test_power_rows():
    results = []
    with tempfile.TemporaryDirectory() as root:
        whole_run(root)
        done, lines = make_table(root, curves_run(root))
        results.append(check("the table is written with the sweep", done.returncode == 0))
        results.append(check("enabled power: least and largest of the locked corners from make curves, typical from "
                             "the sign-off run", row_of(lines, "Supply power, enabled")
                             == ["1 MS/s, VSENSE = VREF = 0.25 V", "8.36", "10.45", "13.95", "uW", "extracted macro"]))
        results.append(check("EN-low current the same way", row_of(lines, "Supply current with EN low")
                             == ["IBIAS branch included", "0.290", "0.301", "0.620", "uA", "extracted macro"]))
        results.append(check("the first line names the sign-off run and make curves", lines[:1] == [
            ".. Generated by doc/plots/datasheet_table.py from the test run, with the minimum and maximum of the power "
            "bench's rows from make curves at abc1234. Do not edit by hand."]))

    for name, sweep, options in [
            ("a locked corner missing from the sweep", {key: value for key, value in SWEEP.items()
                                                        if key != ("slow_cold", 105)}, {}),
            ("make curves on the macro's schematic", SWEEP, {"cells": SCHEMATIC}),
            ("make curves with no commit", SWEEP, {"commit": ""})]:
        with tempfile.TemporaryDirectory() as root:
            whole_run(root)
            done, lines = make_table(root, curves_run(root, sweep, **options))
            results.append(check(f"{name} stops the table ({done.stderr.strip()})", done.returncode == 1 and not lines))

    with tempfile.TemporaryDirectory() as root:
        whole_run(root)
        curves = curves_run(root)
        (curves / "power" / "spec" / "power" / "fast_hot_temp_105" / "run.log").write_text("power_uw = 13.95\n")
        done, lines = make_table(root, curves)
        results.append(check(f"a sweep run without the EN-low current stops the table ({done.stderr.strip()})",
                             done.returncode == 1 and not lines))

    values = {"typical": [0.301]}
    results.append(check("a row run at typical alone has no least and largest, and says so",
                         table.table_row("Supply current with EN low", "IBIAS branch included", values, "uA", 3,
                                         "extracted macro")
                         == ["Supply current with EN low", "IBIAS branch included, typical corner only", "", "0.301",
                             "", "uA", "extracted macro"]))
    return results


def test_whole_table():
    results = []
    with tempfile.TemporaryDirectory() as root:
        whole_run(root)
        done, lines = make_table(root, curves_run(root))
        parameters = [line[7:] for line in lines if line.startswith("   * - ")]
        results.append(check("the table is written", done.returncode == 0 and len(parameters) == len(table.ROWS) + 3 + 4))
        offset = parameters.index("Trip-midpoint offset, mean less and plus 3 sigma") if parameters[:1] else -1
        results.append(check("the mismatch hysteresis right after the offset",
                             parameters[offset + 1:offset + 2] == ["Hysteresis under mismatch, least and largest"]))
        results.append(check("a corner table at the end", parameters[-4:] == ["Corner", "typical", "slow_cold", "fast_hot"]))

    with tempfile.TemporaryDirectory() as root:
        broken = dict(MISMATCH_HYSTERESIS)
        broken[("slow_cold", 0.4)] = [15.0, float("nan"), 16.0]
        whole_run(root, broken)
        done, lines = make_table(root, curves_run(root))
        results.append(check("a hysteresis of nan stops the table", done.returncode == 1 and not lines
                             and "hysteresis_mv = nan" in done.stderr))
    return results


def main():
    results = []
    with tempfile.TemporaryDirectory() as root:
        run_folder(root, "delay", "typical", "clock_to_out_ns = 80.5\nclock_to_out_ns = 92.25\n")
        run_folder(root, "delay", "slow_hot", "clock_to_out_ns = 125.4\nclock_to_out_ns = 113.6\n")
        run_folder(root, "delay", "fast_hot", "clock_to_out_ns = 91.5\n")
        values, source = table.figure_values(root, "delay", ["clock_to_out_ns"])
        row = table.table_row("Clock to output", "5 mV", values, "ns", 1, source)
        results.append(check("least, typical range and largest over the corners",
                             row[2:] == ["80.5", "80.5 to 92.2", "125.4", "ns", "extracted macro"]))
        reversed_values = {corner: list(reversed(found)) for corner, found in reversed(list(values.items()))}
        results.append(check("the same in the other order", table.table_row("Clock to output", "5 mV", reversed_values,
                                                                            "ns", 1, source) == row))
        results.append(fails("a figure the bench never printed", lambda: table.figure_values(root, "delay", ["power_uw"])))
        run_folder(root, "hold", "typical", "error_mv = failed\n")
        results.append(fails("a figure that is no number", lambda: table.figure_values(root, "hold", ["error_mv"])))
        run_folder(root, "clockgen", "typical", "nonoverlap_ph1_ph2_ns = 4.2\n", cells=".subckt taush_clockgen A\n.ends\n")
        results.append(check("a block bench without the core is a schematic",
                             table.figure_values(root, "clockgen", ["nonoverlap_ph1_ph2_ns"])[1] == "schematic"))
        run_folder(root, "ramp", "typical", "rising_toggles = 1\n", cells=".subckt taush_core A B\n.ends\n")
        run_folder(root, "ramp", "fast_hot", "rising_toggles = 1\n", cells=CORE)
        results.append(fails("runs that mix the schematic and the extracted core",
                             lambda: table.figure_values(root, "ramp", ["rising_toggles"])))
        run_folder(root, "function", "typical", "rising_toggles = 1\n", cells=CORE)
        run_folder(root, "function", "fast_hot", "rising_toggles = 1\n")
        results.append(fails("runs that mix the extracted core and the extracted macro",
                             lambda: table.figure_values(root, "function", ["rising_toggles"])))
        run_folder(root, "startup", "typical", "current_ratio = 1.02\n", cells=CORE)
        results.append(check("an older run on the extracted core",
                             table.figure_values(root, "startup", ["current_ratio"])[1] == "extracted core"))
        results.append(fails("a bench that did not run", lambda: table.figure_values(root, "por", ["enable_ns"])))

    results += test_mismatch_hysteresis()
    results += test_whole_table()
    results += test_power_rows()
    print(f"datasheet table tests: {sum(results)} of {len(results)} passed")
    sys.exit(0 if all(results) else 1)


if __name__ == "__main__":
    main()
