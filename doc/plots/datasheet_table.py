#!/usr/bin/env python3
import argparse
import statistics
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import datasheet_data as data  # noqa: E402

# (parameter, conditions, bench, figures printed by the bench, unit, digits)
ROWS = [
    ("Hysteresis, upper less lower trip point", "VREF 0.15 and 0.40 V", "hysteresis", ["hysteresis_mv"], "mV", 1),
    ("Upper trip point, VSENSE - VREF", "VREF 0.15 and 0.40 V", "hysteresis", ["upper_mv"], "mV", 1),
    ("Lower trip point, VSENSE - VREF", "VREF 0.15 and 0.40 V", "hysteresis", ["lower_mv"], "mV", 1),
    ("Clock to output", "5 mV beyond the trip point, both edges, from the band and from the far end",
     "delay", ["clock_to_out_ns"], "ns", 1),
    ("Decision time, transistors", "0.3 mV beyond the trip point, both edges, from the band, VREF 0.275 V",
     "model", ["rising_0p3mv_transistor_ns", "falling_0p3mv_transistor_ns"], "ns", 0),
    ("Decision time, model", "as above", "model", ["rising_0p3mv_model_ns", "falling_0p3mv_model_ns"], "ns", 0),
    ("Overdrive at which OUT may still move at the capture edge", "decision-time law of the model, both edges",
     "model", ["rising_capture_window_uv", "falling_capture_window_uv"], "uV", 0),
    ("Held error, held difference less input difference", "400 ns into hold, VSENSE and VREF at 0.15 and 0.40 V",
     "hold", ["error_mv"], "mV", 2),
    ("Largest terminal-pair voltage of a bootstrap device", "clocked, inputs at 0.15 and 0.40 V",
     "hold", ["bootstrap_max_v"], "V", 3),
    ("Supply power, enabled", "1 MS/s, VSENSE = VREF = 0.25 V", "power", ["power_uw"], "uW", 2),
    ("Supply current with EN low", "IBIAS branch included", "power", ["disabled_ua"], "uA", 3),
    ("Preamp input noise, rms, estimate from .noise", "1 Hz to 100 GHz", "noise", ["input_noise_uv"], "uV", 0),
    ("kT/C noise of one hold capacitor, rms", "from .noise", "model", ["ktc_uv"], "uV", 0),
    ("Non-overlap of PH1 and PH2", "10 % points", "clockgen", ["nonoverlap_ph1_ph2_ns", "nonoverlap_ph2_ph1_ns"], "ns", 2),
    ("Buffer current after a 100 us supply ramp against a step", "each decision state", "startup",
     ["current_ratio"], "", 3),
    ("Model trip point less the transistors'", "both trip points, VREF 0.15 and 0.40 V", "model",
     ["trip_error_mv"], "mV", 2),
]

# Benches that a sign-off run takes at typical alone and make curves sweeps over temperature at typical, slow_cold
# and fast_hot. Their rows take typical from the sign-off run and the other locked corners from the sweep, each at
# its own temperature. slow_hot has the process, supply and passives of slow_cold, so it lies on slow_cold's sweep.
CURVE_BENCHES = ("power",)
SWEEP_OF = {"slow_hot": "slow_cold"}


def figure_values(root, bench, names):
    """{corner: [values]} of the named figures over every run of one bench, and the netlist the runs hold."""
    found = {}
    folders = []
    for corner, _, sample, folder in data.runs(root, bench):
        if sample is not None:
            continue
        folders.append(folder)
        for name in names:
            found.setdefault(corner, []).extend(data.numbers(folder / "run.log", name) if (folder / "run.log").is_file()
                                                else data.numbers(folder / "command.log", name))
    if not found:
        raise data.DataError(f"{bench}: no run outside the mismatch samples")
    return found, kind(folders, bench, names)


def curve_values(curves, bench, names):
    """{corner: [values]} of the named figures at each locked corner other than typical, from the runs of make curves
    at that corner's temperature, and the netlist those runs hold."""
    found, folders = {}, []
    wanted = {(SWEEP_OF.get(corner, corner), float(temp)): corner
              for corner, (_, _, temp) in data.CORNERS.items() if corner != "typical"}
    for sweep, params, sample, folder in data.runs(curves, bench):
        if "temp" not in params:
            raise data.DataError(f"{folder}: run folder names no temp")
        corner = wanted.get((sweep, params["temp"]))
        if sample is not None or corner is None:
            continue
        folders.append(folder)
        for name in names:
            found.setdefault(corner, []).extend(data.numbers(folder / "run.log", name))
    if missing := [corner for corner in wanted.values() if corner not in found]:
        raise data.DataError(f"{curves}: no run of make curves for " + ", ".join(missing))
    return found, data.one_kind(folders)


def kind(folders, bench, names):
    if bench == "model" and not all(name.endswith("_transistor_ns") for name in names):
        return "model" if name_is_model(names) else "schematic"

    # A block bench holds neither the macro nor the core and simulates only schematics
    if not any(data.detector_sources(folder) for folder in folders):
        return "schematic"
    return data.one_kind(folders)


def name_is_model(names):
    """Figures of the model bench that the model gives; its kT/C comes from a .noise run of one capacitor."""
    return not any(name == "ktc_uv" for name in names)


def fmt(value, digits):
    return f"{value:.{digits}f}"


def table_row(parameter, conditions, values, unit, digits, source):
    """Least over the corners, the typical corner and largest. A row run at the typical corner alone has no least and
    largest over the corners, and says so in its conditions."""
    everything = [value for corner_values in values.values() for value in corner_values]
    typical = values.get("typical", [])
    if typical and min(typical) != max(typical):
        typ = f"{fmt(min(typical), digits)} to {fmt(max(typical), digits)}"
    elif typical:
        typ = fmt(typical[0], digits)
    else:
        typ = ""
    if set(values) == {"typical"}:
        return [parameter, f"{conditions}, typical corner only", "", typ, "", unit, source]
    return [parameter, conditions, fmt(min(everything), digits), typ, fmt(max(everything), digits), unit, source]


def offset_row(root):
    samples, source = data.offset_samples(root)
    bounds = []
    typical = []
    for (corner, vref), values in samples.items():
        mean, sigma = statistics.mean(values), statistics.stdev(values)
        bounds += [mean - 3 * sigma, mean + 3 * sigma]
        if corner == "typical":
            typical.append(mean)
    return ["Trip-midpoint offset, mean less and plus 3 sigma", "30 mismatch samples, typical, slow_cold and fast_hot, "
            "VREF 0.15 and 0.40 V", fmt(min(bounds), 1), f"{fmt(min(typical), 1)} to {fmt(max(typical), 1)} (mean)",
            fmt(max(bounds), 1), "mV", source]


def mismatch_hysteresis(root):
    """The hysteresis row over the mismatch samples, and its least and largest at each corner and VREF end."""
    spans, source = data.offset_hysteresis(root)
    typical = [value for (corner, _), span in spans.items() if corner == "typical" for value in span]
    row = ["Hysteresis under mismatch, least and largest", "30 mismatch samples, VREF 0.15 and 0.40 V",
           fmt(min(least for least, _ in spans.values()), 1), f"{fmt(min(typical), 1)} to {fmt(max(typical), 1)}",
           fmt(max(largest for _, largest in spans.values()), 1), "mV", source]
    corners = [[corner] + [fmt(value, 1) for vref in data.VREF_ENDS for value in spans[(corner, vref)]]
               for corner in dict.fromkeys(corner for corner, _ in spans)]
    return row, corners


def list_table(header, rows, title="", widths=None):
    lines = [f".. list-table:: {title}".rstrip(), "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for row in [header] + rows:
        lines.append("   * - " + row[0])
        lines += ["     - " + cell for cell in row[1:]]
    return lines


def render(rows, corners, label, curves_label):
    lines = [f".. Generated by doc/plots/datasheet_table.py from the {label}, with the minimum and maximum of the "
             f"{' and '.join(CURVE_BENCHES)} bench's rows from {curves_label}. Do not edit by hand.", ""]
    lines += list_table(["Parameter", "Conditions", "Min", "Typical", "Max", "Unit", "Netlist"], rows,
                        widths=[24, 30, 8, 10, 8, 5, 15])
    lines.append("")
    header = ["Corner"] + [f"{end}, VREF {vref:.2f} V" for vref in data.VREF_ENDS for end in ("Least", "Largest")]
    lines += list_table(header, corners, title="Hysteresis under mismatch at each corner (mV)")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", required=True, help="a sign-off run folder, such as build/signoff/taush")
    parser.add_argument("--label", required=True, help="the run's name, such as 'CI run of 1234abc'")
    parser.add_argument("--curves", required=True, help="the output of make curves, such as build/curves")
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args()
    if not arguments.label.strip():
        parser.error("the run needs a name")
    root, curves = Path(arguments.run), Path(arguments.curves)
    try:
        commit = curves / "commit"
        if not commit.is_file():
            raise data.DataError(f"{commit}: missing, so the run of make curves is unknown")
        curves_label = "make curves at " + commit.read_text().strip()
        rows = []
        for parameter, conditions, bench, names, unit, digits in ROWS:
            values, source = figure_values(root, bench, names)
            if bench in CURVE_BENCHES:
                if set(values) != {"typical"}:
                    raise data.DataError(f"{bench}: the sign-off run holds corners other than typical, so its rows "
                                         "would take the same corners from two runs")
                others, other_source = curve_values(curves / bench, bench, names)
                if other_source != source:
                    raise data.DataError(f"{bench}: the sign-off run holds the {source} and make curves the "
                                         f"{other_source}")
                values.update(others)
            rows.append(table_row(parameter, conditions, values, unit, digits, source))
            if bench == "hysteresis" and names == ["lower_mv"]:
                rows.append(offset_row(root))
                hysteresis_row, corners = mismatch_hysteresis(root)
                rows.append(hysteresis_row)
    except data.DataError as problem:
        print(f"datasheet_table: {problem}", file=sys.stderr)
        sys.exit(1)
    Path(arguments.out).write_text(render(rows, corners, arguments.label, curves_label))


if __name__ == "__main__":
    main()
