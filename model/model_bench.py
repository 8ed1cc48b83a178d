#!/usr/bin/env python3
import math
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LEVELS = (0.15, 0.275, 0.40)        # V, reference levels of the model's tables
HOLD_READ = 50e-9                   # s into hold, where the held values are read
HOLD_END = 400e-9                   # s into hold, where the hold row reads them
CAPTURE = 500e-9                    # s from the sampling edge to the host's capture edge
CHATTER_SAMPLES = 20000
MODEL_SEED = 1
COMPARED_OVERDRIVES_MV = (0.3, 3.0, 50.0)
BOLTZMANN = 1.380649e-23
STANDARD_CELLS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "spice",
                              "sg13g2_stdcell.spice")


class BenchError(Exception):
    pass


# PARSING

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def echoed(text, name):
    """The one value that a deck echoed as 'name = number'."""
    found = re.findall(r"^%s = (\S+)\s*$" % re.escape(name), text, re.M)
    if len(found) != 1:
        raise BenchError("%s printed %d times, expected once" % (name, len(found)))
    if not re.fullmatch(NUMBER, found[0]):
        raise BenchError("%s is not a number: %s" % (name, found[0]))
    return float(found[0])


def held_rows(text):
    """Rows 'held sample source_sense source_ref sense_read ref_read sense_end ref_end'."""
    rows = []
    for line in text.splitlines():
        if not line.startswith("held "):
            continue
        fields = line.split()
        if len(fields) != 8 or not all(re.fullmatch(NUMBER, f) for f in fields[1:]):
            raise BenchError("unreadable held row: %s" % line)
        values = [float(f) for f in fields[2:]]
        if min(values) < 0:
            raise BenchError("a held-value measure failed: %s" % line)
        rows.append(values)
    if len(rows) < 5:
        raise BenchError("only %d held rows" % len(rows))
    return rows


def delay_rows(text, source):
    """Rows 'delay edge start overdrive_mv ns' of the transistors, or the model's 'model_delay' lines. A model edge
    that did not come within its sample is read as None, since no row judges the model's delays."""
    rows = []
    if source == "transistor":
        pattern = r"^delay (rising|falling) (band|far) (%s) (%s)\s*$" % (NUMBER, NUMBER)
    else:
        pattern = r"^model_delay edge=(rising|falling) start=(band|far) overdrive_mv=(%s) ns=(%s|none)\s*$" % (NUMBER, NUMBER)
    prefix = "delay " if source == "transistor" else "model_delay "
    for line in text.splitlines():
        if not line.startswith(prefix):
            continue
        match = re.match(pattern, line)
        if not match:
            raise BenchError("unreadable %s delay line: %s" % (source, line))
        ns = None if match.group(4) == "none" else float(match.group(4))
        rows.append((match.group(1), match.group(2), float(match.group(3)), ns))
    for row in rows:
        if row[3] is not None and row[3] <= 0:
            raise BenchError("a delay measure failed: %s" % (row,))
    edges = {(row[0], row[1]) for row in rows}
    if edges != {("rising", "band"), ("falling", "band"), ("rising", "far"), ("falling", "far")}:
        raise BenchError("%s delays incomplete: %s" % (source, sorted(edges)))
    return rows


def model_trips(text):
    """Model trip points in V at each reference level, from its 'model_trip' lines; None where the model's own
    search had faults, so that its row gets no number."""
    trips = {}
    pattern = r"^model_trip vref=(%s) upper_mv=(%s) lower_mv=(%s) samples=(\d+) faults=(\d+)\s*$" % (NUMBER, NUMBER, NUMBER)
    for match in re.finditer(pattern, text, re.M):
        level = round(float(match.group(1)), 4)
        if int(match.group(5)) != 0:
            trips[level] = None
        else:
            trips[level] = (float(match.group(2)) / 1e3, float(match.group(3)) / 1e3)
    if sorted(trips) != sorted(round(level, 4) for level in LEVELS):
        raise BenchError("model trip searches missing: %s" % sorted(trips))
    return trips


def chatter_counts(text):
    found = re.findall(r"^model_chatter vref=%s samples=(\d+) rising=(\d+) falling=(\d+)\s*$" % NUMBER, text, re.M)
    if len(found) != 1:
        raise BenchError("chatter record printed %d times" % len(found))
    samples, rising, falling = (int(value) for value in found[0])
    if samples != CHATTER_SAMPLES:
        raise BenchError("chatter record ran %d samples" % samples)
    return rising, falling


# PARAMETERS

def quadratic(x, knots, values):
    """Through three points, as the model's table()."""
    (x0, x1, x2), (y0, y1, y2) = knots, values
    return (y0 * (x - x1) * (x - x2) / ((x0 - x1) * (x0 - x2))
            + y1 * (x - x0) * (x - x2) / ((x1 - x0) * (x1 - x2))
            + y2 * (x - x0) * (x - x1) / ((x2 - x0) * (x2 - x1)))


def hold_parameters(rows):
    """Mean pedestal of each switch (held less source, V) and droop (V/s) over the searched samples."""
    count = len(rows)
    pedestal_sense = sum(r[2] - r[0] for r in rows) / count
    pedestal_ref = sum(r[3] - r[1] for r in rows) / count
    droop_sense = sum(r[4] - r[2] for r in rows) / count / (HOLD_END - HOLD_READ)
    droop_ref = sum(r[5] - r[3] for r in rows) / count / (HOLD_END - HOLD_READ)
    return pedestal_sense, pedestal_ref, droop_sense, droop_ref


def fit_delay(points):
    """Least-squares fit of t = fixed + tau ln(1 + knee / overdrive) to (overdrive V, t s) points."""
    if len(points) < 3:
        raise BenchError("%d delay points, at least 3 are needed" % len(points))
    best = None
    for step in range(241):
        knee = 1e-6 * 10 ** (step / 40)          # 1 uV to 1 V
        xs = [math.log(1 + knee / od) for od, _ in points]
        ys = [t for _, t in points]
        mean_x, mean_y = sum(xs) / len(xs), sum(ys) / len(ys)
        sxx = sum((x - mean_x) ** 2 for x in xs)
        if sxx == 0:
            continue
        tau = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / sxx
        if tau < 0:
            continue
        fixed = mean_y - tau * mean_x
        error = sum((fixed + tau * x - y) ** 2 for x, y in zip(xs, ys))
        if best is None or error < best[0]:
            best = (error, fixed, tau, knee)
    if best is None:
        raise BenchError("no delay fit with a positive tau")
    return best[1:]


def fitted_delay(fit, overdrive):
    fixed, tau, knee = fit
    return fixed + tau * math.log(1 + knee / overdrive)


def capture_window(fit):
    """Overdrive, V, under which the fitted decision time reaches the host's capture edge."""
    fixed, tau, knee = fit
    if fixed >= CAPTURE:
        raise BenchError("the fitted delay exceeds the capture time at every overdrive")
    return knee / math.expm1((CAPTURE - fixed) / tau)


def model_parameters(levels, trips, pedestals, droops, delays, ktc_rms, input_noise_rms, near_distance, far_distance):
    """The model's parameter set. Trip points move from the inputs to the held difference."""
    sense = [p[0] for p in pedestals]
    ref = [p[1] for p in pedestals]
    params = {}
    for index, suffix in enumerate(("low", "mid", "high")):
        level = levels[index]
        upper, lower = trips[index]
        params["level_" + suffix] = level
        params["upper_" + suffix] = upper + quadratic(level + upper, levels, sense) - quadratic(level, levels, ref)
        params["lower_" + suffix] = lower + quadratic(level + lower, levels, sense) - quadratic(level, levels, ref)
        params["pedestal_sense_" + suffix] = sense[index]
        params["pedestal_ref_" + suffix] = ref[index]
    params["droop_sense"] = sum(d[0] for d in droops) / len(droops)
    params["droop_ref"] = sum(d[1] for d in droops) / len(droops)
    params["hold_read"] = HOLD_READ
    params["hold_end"] = HOLD_END
    params["ktc_rms"] = ktc_rms
    params["input_noise_rms"] = input_noise_rms

    fits = {}
    for edge in ("rising", "falling"):
        points = [(od / 1e3, ns * 1e-9) for e, start, od, ns in delays if e == edge and start == "band"]
        fits[edge] = fit_delay(points)
    for edge, name in (("rising", "rise"), ("falling", "fall")):
        fixed, tau, knee = fits[edge]
        params[name + "_fixed"] = fixed
        params[name + "_tau"] = tau
        params[name + "_knee"] = knee
        far = [(od / 1e3, ns * 1e-9) for e, start, od, ns in delays if e == edge and start == "far"]
        if len(far) != 1:
            raise BenchError("%d far %s delays" % (len(far), edge))
        params["far_" + name] = far[0][1] - fitted_delay(fits[edge], far[0][0])

    # Every near edge follows a sample at most the hysteresis and the largest overdrive beyond the trip point
    # that it crosses, so the far-end recovery adds nothing to them.
    params["near_distance"] = near_distance
    params["far_distance"] = far_distance
    params["seed"] = MODEL_SEED
    return params, fits


def distances(trip, delays):
    """Distance of the previous sample from the trip point crossed, V: the largest of the near edges and the far one."""
    hysteresis = trip[0] - trip[1]
    near = hysteresis + max(row[2] for row in delays if row[1] == "band") / 1e3
    far = (LEVELS[2] - LEVELS[0]) + hysteresis / 2
    return near, far


def write_parameters(params, path):
    with open(path, "w") as handle:
        handle.write("# TAUSH model parameters, written by model/model_bench.py from this run's block simulations\n")
        for name, value in params.items():
            handle.write("%s %.9e\n" % (name.upper(), value))


# RUNS

def launch(command, log, cwd):
    handle = open(log, "w")
    return subprocess.Popen(command, cwd=cwd, stdout=handle, stderr=subprocess.STDOUT), handle, log


def finish(started):
    process, handle, log = started
    process.wait()
    handle.close()
    with open(log) as reader:
        text = reader.read()
    if process.returncode != 0:
        raise BenchError("%s exited with %d, see %s" % (process.args[0], process.returncode, log))
    return text


def run(command, log, cwd):
    return finish(launch(command, log, cwd))


def checked(text, deck):
    for line in text.splitlines():
        lowered = line.lower()
        # A transient that stops on its time step leaves the search reading a stopped run, so it fails here.
        if (lowered.startswith("error") or "measure failed" in lowered or "failed to" in lowered
                or "timestep too small" in lowered or "aborted" in lowered):
            raise BenchError("ngspice in %s: %s" % (deck, line.strip()))
    return text


def ngspice(deck, directory):
    return checked(run(["ngspice", "-b", deck], deck[:-3] + ".log", directory), deck)


def deck_head(title, header, netlist):
    return "\n".join([
        title,
        ".include %s" % header,
        ".include %s" % netlist,
    ]) + "\n"


def trip_deck(level, header, netlist, with_delays):
    lines = [
        ".param vsense=%g vref=%g" % (level, level),
        "* The netlist holds the macro flat, so the bench's own kit buffers come from the kit.",
        ".include %s" % STANDARD_CELLS,
        ".include %s/cells/taush.spice" % ROOT,
        ".include %s/benches/fixture.spice" % ROOT,
        ".include %s/benches/host_load.spice" % ROOT,
        ".include %s/benches/inputs.spice" % ROOT,
        "",
        ".control",
        "set num_threads=1",
        "save v(out) v(clk) v(sense_src) v(ref_src) v(xdut.xcore_hs) v(xdut.xcore_hr)",
        "let hold_read = %g" % HOLD_READ,
        "let hold_end = %g" % HOLD_END,
        "let k = 1",
        "stop when time > 450n",
        "tran 1n 100u 0 10n",
        ".include %s/benches/trip_bracket.ctl" % ROOT,
        ".include %s/benches/trip_search.ctl" % ROOT,
        "let search_end = k",
        'echo "upper_mv = $&upper_mv"',
        'echo "lower_mv = $&lower_mv"',
    ]
    if with_delays:
        lines.append(".include %s/model/delay_sweep.ctl" % ROOT)
    lines += [
        ".include %s/model/held_values.ctl" % ROOT,
        "rusage time",
        ".endc",
        ".end",
    ]
    title = "TAUSH model parameters at VREF %g V: trip points, held values%s" % (
        level, " and delay against overdrive" if with_delays else "")
    return deck_head(title, header, netlist) + "\n".join(lines) + "\n"


def noise_deck(header, netlist, hold_cap):
    lines = [
        ".param vcm=%g" % LEVELS[1],
        ".include %s/benches/preamp_noise.spice" % ROOT,
        "",
        "* HOLD CAPACITOR",
        "* The core's own MIM hold capacitor behind 10 kOhm integrates to its kT/C.",
        "vhold hold_in 0 dc 0 ac 1",
        "rhold hold_in hold_top 10k",
        "xhold hold_top 0 cap_cmim w=%s l=%s" % hold_cap,
        "",
        ".control",
        "set num_threads=1",
        ".include %s/benches/preamp_noise.ctl" % ROOT,
        "noise v(hold_top) vhold dec 20 1 100g",
        "let ktc_uv = onoise_total*1e6",
        'echo "ktc_uv = $&ktc_uv"',
        "rusage time",
        ".endc",
        ".end",
    ]
    return deck_head("TAUSH model parameters: preamp input noise and hold kT/C from .noise", header, netlist) + "\n".join(lines) + "\n"


def hold_capacitor(netlist):
    """Width and length of the MIM capacitor on the sense hold node of the core."""
    with open(netlist) as handle:
        text = handle.read()
    found = re.findall(r"^X\S*\s+(?:xcore_)?hs\s+VSS\s+cap_cmim\s+l=(\S+)\s+w=(\S+)", text, re.M | re.I)
    if len(found) != 1:
        raise BenchError("found %d hold capacitors on hs in %s" % (len(found), netlist))
    length, width = found[0]
    return width, length


def main():
    try:
        directory = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        raise BenchError("%s is not set; run under signoff" % missing)

    # BLOCK SIMULATIONS
    # The three trip searches are independent single-threaded runs, so they run side by side.
    decks, started = [], []
    for index, level in enumerate(LEVELS):
        deck = os.path.join(directory, "trip_%d.sp" % index)
        with open(deck, "w") as handle:
            handle.write(trip_deck(level, header, netlist, with_delays=(index == 1)))
        decks.append(deck)
        started.append(launch(["ngspice", "-b", deck], deck[:-3] + ".log", directory))
    texts = []
    problems = []
    for deck, job in zip(decks, started):
        try:
            texts.append(checked(finish(job), deck))
        except BenchError as problem:
            problems.append(str(problem))
    if problems:
        raise BenchError("; ".join(problems))

    trips, pedestals, droops = [], [], []
    delays = None
    for index, (level, text) in enumerate(zip(LEVELS, texts)):
        if echoed(text, "search_faults") != 0:
            raise BenchError("transistor trip search at %g V had faults" % level)
        trips.append((echoed(text, "upper_mv") / 1e3, echoed(text, "lower_mv") / 1e3))
        pedestal_sense, pedestal_ref, droop_sense, droop_ref = hold_parameters(held_rows(text))
        pedestals.append((pedestal_sense, pedestal_ref))
        droops.append((droop_sense, droop_ref))
        if index == 1:
            delays = delay_rows(text, "transistor")

    deck = os.path.join(directory, "noise.sp")
    with open(deck, "w") as handle:
        handle.write(noise_deck(header, netlist, hold_capacitor(netlist)))
    text = ngspice(deck, directory)
    input_noise = echoed(text, "input_noise_uv") * 1e-6
    ktc = echoed(text, "ktc_uv") * 1e-6

    near_distance, far_distance = distances(trips[1], delays)
    params, fits = model_parameters(LEVELS, trips, pedestals, droops, delays, ktc, input_noise,
                                    near_distance, far_distance)
    write_parameters(params, os.path.join(directory, "taush_params.txt"))

    # MODEL
    run(["iverilog", "-g2012", "-o", "taush_model.vvp",
         os.path.join(ROOT, "model", "taush_model.sv"), os.path.join(ROOT, "model", "taush_model_tb.sv")],
        os.path.join(directory, "iverilog.log"), directory)
    text = run(["vvp", "-n", "taush_model.vvp", "+low=%g" % LEVELS[0], "+mid=%g" % LEVELS[1],
                "+high=%g" % LEVELS[2], "+records=%d" % CHATTER_SAMPLES],
               os.path.join(directory, "vvp.log"), directory)
    if re.search(r"FATAL|ERROR", text):
        raise BenchError("the model stopped, see vvp.log")
    model = model_trips(text)
    model_delays = delay_rows(text, "model")
    rising, falling = chatter_counts(text)

    # FIGURES
    # A figure that the model could not give is printed as failed, which its row reads as no number. The chatter
    # record is printed in any case, because a detector with almost no hysteresis is what it must catch.
    for index, end in ((0, "low"), (2, "high")):
        level = round(LEVELS[index], 4)
        for which, name in ((0, "upper"), (1, "lower")):
            print("%s_%s_transistor_mv = %.4f" % (name, end, trips[index][which] * 1e3))
            if model[level] is None:
                print("%s_%s_model_mv = failed" % (name, end))
                print("trip_error_mv = failed")
                continue
            error = (model[level][which] - trips[index][which]) * 1e3
            print("%s_%s_model_mv = %.4f" % (name, end, model[level][which] * 1e3))
            print("trip_error_mv = %.4f" % error)
    print("chatter_toggles = %d" % rising)
    print("chatter_toggles = %d" % falling)
    print("chatter_rising_toggles = %d" % rising)
    print("chatter_falling_toggles = %d" % falling)

    with open(os.path.join(directory, "delay_curve.csv"), "w") as handle:
        handle.write("overdrive_mv,edge,start,transistor_ns,model_ns\n")
        for edge, start, od, ns in delays:
            match = [m for m in model_delays if m[0] == edge and m[1] == start and abs(m[2] - od) < 1e-6]
            if len(match) != 1:
                raise BenchError("no model delay for %s %s %g mV" % (edge, start, od))
            model_ns = match[0][3]
            handle.write("%g,%s,%s,%.3f,%s\n" % (od, edge, start, ns, "none" if model_ns is None else "%.3f" % model_ns))
            if start == "band" and any(abs(od - c) < 1e-6 for c in COMPARED_OVERDRIVES_MV):
                label = ("%g" % od).replace(".", "p")
                print("%s_%smv_transistor_ns = %.2f" % (edge, label, ns))
                print("%s_%smv_model_ns = %s" % (edge, label, "failed" if model_ns is None else "%.2f" % model_ns))

    print("input_noise_uv = %.1f" % (input_noise * 1e6))
    print("ktc_uv = %.1f" % (ktc * 1e6))
    for index, end in enumerate(("low", "mid", "high")):
        print("pedestal_sense_%s_mv = %.3f" % (end, pedestals[index][0] * 1e3))
        print("pedestal_ref_%s_mv = %.3f" % (end, pedestals[index][1] * 1e3))
    print("droop_difference_uv_per_us = %.3f" % ((params["droop_sense"] - params["droop_ref"]) * 1e6 * 1e-6))
    for edge, (fixed, tau, knee) in fits.items():
        print("%s_fit_fixed_ns = %.2f" % (edge, fixed * 1e9))
        print("%s_fit_tau_ns = %.2f" % (edge, tau * 1e9))
        print("%s_fit_knee_mv = %.4f" % (edge, knee * 1e3))
        print("%s_capture_window_uv = %.2f" % (edge, capture_window((fixed, tau, knee)) * 1e6))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as problem:
        print("model bench: %s" % problem, file=sys.stderr)
        sys.exit(1)
