#!/usr/bin/env python3
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SYMBOL = ROOT / "xschem" / "taush.sym"
INSTANCE = ROOT / "tests" / "cases" / "taush_instance.sch"
KIT_RC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "xschem" / "xschemrc"


class SymbolError(Exception):
    pass


def subcircuit_ports(netlist):
    found = re.findall(r"(?mi)^\.subckt\s+taush\s+(.*)$", netlist.read_text())
    if len(found) != 1:
        raise SymbolError(f"{netlist}: {len(found)} .subckt taush lines")
    return found[0].split()


# The test schematic names each net after the pin that it touches (net_vsense on VSENSE), so the instance line
# gives the pin order of the symbol.
def instance_order(symbol_folder, work):
    home = work / "home"
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    netlists = work / "netlists"
    netlists.mkdir(exist_ok=True)
    environment = dict(os.environ, HOME=str(home), PDK="ihp-sg13g2")
    command = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(KIT_RC),
               "--tcl", f"set undo_type memory; append XSCHEM_LIBRARY_PATH :{symbol_folder}; set netlist_dir {netlists}",
               str(INSTANCE)]
    try:
        subprocess.run(command, cwd=work, env=environment, capture_output=True, text=True, timeout=120)
    except (OSError, subprocess.TimeoutExpired) as problem:
        raise SymbolError(f"xschem did not run: {problem}") from None
    netlist = netlists / "taush_instance.spice"
    if not netlist.is_file():
        raise SymbolError("xschem wrote no netlist")
    lines = [line.split() for line in netlist.read_text().splitlines() if line.startswith("x1 ")]
    if len(lines) != 1:
        raise SymbolError(f"{len(lines)} instance lines of x1 in the netlist")
    words = lines[0]
    if words[-1] != "taush":
        raise SymbolError(f"x1 is a {words[-1]}, not a taush")
    if not all(net.startswith("net_") for net in words[1:-1]):
        raise SymbolError(f"x1 has a pin that no label reaches: {' '.join(words)}")
    return [net[4:].upper() for net in words[1:-1]]


def check(name, condition):
    print(("pass " if condition else "FAIL ") + name)
    return condition


def main():
    results = []
    if shutil.which("xschem") is None:
        results.append(check("xschem is installed", False))
        return 1
    ports = subcircuit_ports(ROOT / "cells" / "taush.spice")
    with tempfile.TemporaryDirectory() as folder:
        work = Path(folder)

        order = instance_order(SYMBOL.parent, work / "symbol")
        results.append(check(f"the symbol's instance line carries the port order of cells/taush.spice ({' '.join(order)})",
                             order == ports))

        # A copy of the symbol with VSENSE and VREF declared in the other order must be caught.
        swapped = work / "swapped"
        swapped.mkdir()
        lines = SYMBOL.read_text().splitlines()
        first = next(i for i, line in enumerate(lines) if "name=VSENSE" in line)
        second = next(i for i, line in enumerate(lines) if "name=VREF" in line)
        lines[first], lines[second] = lines[second], lines[first]
        (swapped / "taush.sym").write_text("\n".join(lines) + "\n")
        order = instance_order(swapped, work / "swapped_run")
        results.append(check("a symbol with two pins exchanged gives another order", order != ports))

        # Without the symbol on the path xschem writes no instance of it, which must fail.
        try:
            instance_order(work / "nothing", work / "missing_run")
            missing_fails = False
        except SymbolError:
            missing_fails = True
        results.append(check("a symbol that is not found fails", missing_fails))

    print(f"symbol tests: {sum(results)} of {len(results)} passed")
    return 0 if all(results) else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except SymbolError as problem:
        print(f"FAIL {problem}")
        sys.exit(1)
