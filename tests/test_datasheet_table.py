#!/usr/bin/env python3
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc" / "plots"))
import datasheet_table as table  # noqa: E402

sys.path.insert(0, str(ROOT / "tests"))
from test_datasheet_data import check, fails  # noqa: E402

CORE = "* taush_core, extracted by the project\n.subckt taush_core A B\n.ends\n"


def run_folder(root, bench, corner, log, cells=CORE):
    folder = Path(root) / "spec" / bench / corner
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(log)
    (folder / "cells.spice").write_text(cells)


def main():
    results = []
    with tempfile.TemporaryDirectory() as root:
        run_folder(root, "delay", "typical", "clock_to_out_ns = 80.5\nclock_to_out_ns = 92.25\n")
        run_folder(root, "delay", "slow_hot", "clock_to_out_ns = 125.4\nclock_to_out_ns = 113.6\n")
        run_folder(root, "delay", "fast_hot", "clock_to_out_ns = 91.5\n")
        values, source = table.figure_values(root, "delay", ["clock_to_out_ns"])
        row = table.table_row("Clock to output", "5 mV", values, "ns", 1, source)
        results.append(check("least, typical range and largest over the corners",
                             row[2:] == ["80.5", "80.5 to 92.2", "125.4", "ns", "extracted core"]))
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
        run_folder(root, "ramp", "fast_hot", "rising_toggles = 1\n")
        results.append(fails("runs that mix the schematic and the extracted core",
                             lambda: table.figure_values(root, "ramp", ["rising_toggles"])))
        results.append(fails("a bench that did not run", lambda: table.figure_values(root, "startup", ["current_ratio"])))
    print(f"datasheet table tests: {sum(results)} of {len(results)} passed")
    sys.exit(0 if all(results) else 1)


if __name__ == "__main__":
    main()
