#!/usr/bin/env python3
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import merge_parallel  # noqa: E402

NETLIST = """\
* taush_core, extracted by Magic
.subckt taush_core A B VDD VSS
X0 a g b VDD sg13_lv_pmos ad=0.1p pd=1u as=0.3p ps=3u w=0.15u l=1u pre_layout=0
X1 b g a VDD sg13_lv_pmos ad=0.3p pd=3u as=0.1p ps=1u w=0.15u l=1u pre_layout=0
X2 a g b VDD sg13_lv_pmos ad=0.2p pd=2u as=0.2p ps=2u w=0.15u l=1u pre_layout=0
X3 a h b VDD sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=0.15u l=1u pre_layout=0
X4 a g b VDD sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=0.3u l=1u pre_layout=0
X5 a VSS cap_cmim l=7u w=7u
Cw0 a b 1.5e-17
Cw1 a g 9e-18
Cw2 b VSS 2e-18
Cw3 g 0 1e-18
Cw4 h a 3.5e-18
.ends taush_core
"""


def check(name, condition):
    print(("pass " if condition else "FAIL ") + name)
    return condition


def main():
    lines = merge_parallel.merge(NETLIST.splitlines(True))
    mos = [line for line in lines if " sg13_lv_pmos " in line]
    results = []

    # SAME NETS EITHER WAY ROUND
    merged = [line for line in mos if line.endswith("ng=3")]
    results.append(check("three fingers on the same nets merge, drain and source swapped in one", len(merged) == 1))
    if merged:
        values = dict(item.split("=") for item in merged[0].split()[6:])
        ad, as_ = float(values["ad"]), float(values["as"])
        results.append(check("junction areas and widths are summed", abs(ad - 0.4e-12) < 1e-17
                             and abs(as_ - 0.8e-12) < 1e-17 and abs(float(values["w"]) - 0.45e-6) < 1e-12))
        results.append(check("drain and source stay apart", merged[0].split()[1:4] == ["a", "g", "b"]))

    # DIFFERENT GATE OR WIDTH
    results.append(check("another gate or width is not merged", len(mos) == 3))
    results.append(check("capacitors and the MIM are copied", "Cw0 a b 1.5e-17" in lines and "X5 a VSS cap_cmim l=7u w=7u" in lines))

    # SMALL COUPLING
    kept, dropped, total = merge_parallel.drop_small_coupling(NETLIST.splitlines(True))
    names = [line.split()[0] for line in kept if line.startswith("Cw")]
    results.append(check("coupling under 10 aF is dropped and capacitors to ground are kept",
                         names == ["Cw0", "Cw2", "Cw3"]))
    results.append(check("the dropped and total capacitance are summed",
                         abs(dropped - 12.5e-18) < 1e-22 and abs(total - 30.5e-18) < 1e-22))

    # GARBLED INPUT
    with tempfile.TemporaryDirectory() as folder:
        bad = Path(folder) / "bad.spice"
        bad.write_text(NETLIST.replace("ad=0.2p", "ad=two"))
        run = subprocess.run([sys.executable, str(ROOT / "layout" / "merge_parallel.py"), str(bad),
                              str(Path(folder) / "out.spice")], capture_output=True, text=True)
        results.append(check("a garbled value fails", run.returncode != 0))
        empty = Path(folder) / "empty.spice"
        empty.write_text("* nothing\n")
        run = subprocess.run([sys.executable, str(ROOT / "layout" / "merge_parallel.py"), str(empty),
                              str(Path(folder) / "out.spice")], capture_output=True, text=True)
        results.append(check("a netlist with no transistor fails", run.returncode != 0))
        bad.write_text(NETLIST.replace("Cw1 a g 9e-18", "Cw1 a g nine"))
        run = subprocess.run([sys.executable, str(ROOT / "layout" / "merge_parallel.py"), str(bad),
                              str(Path(folder) / "out.spice")], capture_output=True, text=True)
        results.append(check("a garbled capacitor fails", run.returncode != 0))

    print(f"merge tests: {sum(results)} of {len(results)} passed")
    sys.exit(0 if all(results) else 1)


if __name__ == "__main__":
    main()
