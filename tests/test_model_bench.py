#!/usr/bin/env python3
import math
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import model_bench  # noqa: E402
from model_bench import BenchError  # noqa: E402


def check(name, condition):
    print(("pass " if condition else "FAIL ") + name)
    return condition


def fails(function, *arguments):
    try:
        function(*arguments)
    except BenchError:
        return True
    return False


# Held rows as the deck echoes them: sample, sources, held nodes at the read and at the end of hold.
# The sense switch holds 6 mV under its source and droops up by 35 uV over 350 ns (100 V/s), the
# reference switch holds 2 mV under and droops down by 7 uV (-20 V/s).
HELD = "\n".join(
    "held %d %.6f 0.275 %.6f 0.273 %.6f 0.272993" % (j, 0.265 + 0.001 * j, 0.259 + 0.001 * j, 0.259035 + 0.001 * j)
    for j in range(1, 9))

DELAYS = """\
delay rising band 0.1 380.0
delay falling band 0.1 360.0
delay rising band 1 200.0
delay falling band 1 190.0
delay rising band 10 66.0
delay falling band 10 63.0
delay rising far 5 90.0
delay falling far 5 86.0
"""


def model_parameter_file(folder, upper, lower, pedestal_sense, pedestal_ref, noise=0.0):
    names = {
        "LEVEL_LOW": 0.15, "LEVEL_MID": 0.275, "LEVEL_HIGH": 0.40,
        "UPPER_LOW": upper, "UPPER_MID": upper, "UPPER_HIGH": upper,
        "LOWER_LOW": lower, "LOWER_MID": lower, "LOWER_HIGH": lower,
        "PEDESTAL_SENSE_LOW": pedestal_sense, "PEDESTAL_SENSE_MID": pedestal_sense, "PEDESTAL_SENSE_HIGH": pedestal_sense,
        "PEDESTAL_REF_LOW": pedestal_ref, "PEDESTAL_REF_MID": pedestal_ref, "PEDESTAL_REF_HIGH": pedestal_ref,
        "DROOP_SENSE": 0.0, "DROOP_REF": 0.0, "HOLD_READ": 50e-9, "HOLD_END": 400e-9,
        "KTC_RMS": noise, "INPUT_NOISE_RMS": noise,
        "RISE_FIXED": 20e-9, "RISE_TAU": 80e-9, "RISE_KNEE": 5e-3,
        "FALL_FIXED": 10e-9, "FALL_TAU": 40e-9, "FALL_KNEE": 5e-3,
        "FAR_RISE": 30e-9, "FAR_FALL": 0.0, "NEAR_DISTANCE": 0.07, "FAR_DISTANCE": 0.26, "SEED": 1,
    }
    text = "# test parameters\n" + "".join("%s %.9e\n" % item for item in names.items())
    (Path(folder) / "taush_params.txt").write_text(text)
    return text


def run_model(folder, records=200):
    return subprocess.run(["vvp", "-n", "taush_model.vvp", "+low=0.15", "+mid=0.275", "+high=0.4",
                           "+records=%d" % records], cwd=folder, capture_output=True, text=True)


def main():
    results = []

    # ECHOED FIGURES
    results.append(check("an echoed figure is read", model_bench.echoed("x = 1\nupper_mv = -9.5e0\n", "upper_mv") == -9.5))
    results.append(check("a figure printed twice fails", fails(model_bench.echoed, "a = 1\na = 2\n", "a")))
    results.append(check("a missing figure fails", fails(model_bench.echoed, "b = 1\n", "a")))
    results.append(check("a figure that is no number fails", fails(model_bench.echoed, "a = failed\n", "a")))

    results.append(check("a transient stopped on its time step fails", fails(
        model_bench.checked, "doAnalyses: TRAN:  Timestep too small; time = 1.6e-05\n", "trip_0.sp")))
    results.append(check("the stops of a trip search pass", model_bench.checked(
        "simulation interrupted\nsearch_faults = 0\n", "trip_0.sp").endswith("= 0\n")))

    # PEDESTAL AND DROOP
    sense, ref, droop_sense, droop_ref = model_bench.hold_parameters(model_bench.held_rows(HELD))
    results.append(check("pedestals keep their size and sign", abs(sense + 6e-3) < 1e-9 and abs(ref + 2e-3) < 1e-9))
    results.append(check("droops keep their size and sign", abs(droop_sense - 100) < 1e-3 and abs(droop_ref + 20) < 1e-3))
    results.append(check("a failed held measure fails", fails(model_bench.held_rows, HELD.replace("0.273 ", "-1 ", 1))))
    with tempfile.TemporaryDirectory() as folder:
        netlist = Path(folder) / "taush.spice"
        netlist.write_text("X174 xcore_hr VSS cap_cmim l=18.25u w=18.25u\nX226 xcore_hs VSS cap_cmim l=18u w=18.5u\n")
        results.append(check("the macro's sense hold capacitor is read, width then length",
                             model_bench.hold_capacitor(str(netlist)) == ("18.5u", "18u")))
        netlist.write_text("X1 hs VSS cap_cmim l=18.25u w=18.25u\n")
        results.append(check("the core's sense hold capacitor is read", model_bench.hold_capacitor(str(netlist)) == ("18.25u", "18.25u")))
        netlist.write_text("X174 xcore_hr VSS cap_cmim l=18.25u w=18.25u\n")
        results.append(check("a netlist without the sense hold capacitor fails", fails(model_bench.hold_capacitor, str(netlist))))
        netlist.write_text("X1 xcore_hs VSS cap_cmim l=18u w=18u\nX2 xcore_hs VSS cap_cmim l=1u w=1u\n")
        results.append(check("two capacitors on the sense hold node fail", fails(model_bench.hold_capacitor, str(netlist))))
    results.append(check("a garbled held row fails", fails(model_bench.held_rows, HELD.replace("0.273 ", "x ", 1))))
    results.append(check("too few held rows fail", fails(model_bench.held_rows, "\n".join(HELD.splitlines()[:3]))))

    # DELAY FIT
    fixed, tau, knee = 20e-9, 80e-9, 7e-3
    points = [(od, fixed + tau * math.log(1 + knee / od)) for od in (1e-4, 3e-4, 1e-3, 3e-3, 1e-2, 5e-2)]
    fit = model_bench.fit_delay(points)
    worst = max(abs(model_bench.fitted_delay(fit, od) / t - 1) for od, t in points)
    results.append(check("the delay law is fitted within 1 %%, worst %.2f %%" % (worst * 100), worst < 0.01))
    results.append(check("tau and knee come back within 10 %", abs(fit[1] / tau - 1) < 0.1 and abs(fit[2] / knee - 1) < 0.1))
    results.append(check("a delay that falls as the overdrive falls has no fit", fails(
        model_bench.fit_delay, [(1e-4, 1e-8), (1e-3, 5e-8), (1e-2, 9e-8)])))
    window = model_bench.capture_window((fixed, tau, knee))
    results.append(check("the capture window is where the law reaches 500 ns",
                         abs(fixed + tau * math.log(1 + knee / window) - 500e-9) < 1e-12 and 10e-6 < window < 50e-6))
    rows = model_bench.delay_rows(DELAYS, "transistor")
    results.append(check("transistor delays are read", len(rows) == 8 and rows[0] == ("rising", "band", 0.1, 380.0)))
    results.append(check("delays without the far edges fail", fails(
        model_bench.delay_rows, "\n".join(DELAYS.splitlines()[:6]), "transistor")))
    model_lines = "".join("model_delay edge=%s start=%s overdrive_mv=%s ns=%s\n" % (edge, start, od, ns) for edge, start, od, ns in (
        ("rising", "band", "0.1000", "none"), ("falling", "band", "0.1000", "361.000"),
        ("rising", "far", "5.0000", "90.000"), ("falling", "far", "5.0000", "86.000")))
    read = model_bench.delay_rows(model_lines, "model")
    results.append(check("a model edge that never came is read as missing", read[0][3] is None and read[1][3] == 361.0))
    results.append(check("a transistor delay of none fails", fails(
        model_bench.delay_rows, DELAYS.replace("380.0", "none", 1), "transistor")))

    # TRIP POINTS ON THE HELD DIFFERENCE
    trips = [(9e-3, -8e-3)] * 3
    pedestals = [(-5e-3, -6e-3)] * 3
    params, _ = model_bench.model_parameters(model_bench.LEVELS, trips, pedestals, [(0.0, 0.0)] * 3,
                                             rows, 91e-6, 450e-6, 0.07, 0.26)
    results.append(check("a sense pedestal 1 mV above the reference one moves both trip points up by 1 mV",
                         abs(params["upper_mid"] - 10e-3) < 1e-9 and abs(params["lower_mid"] + 7e-3) < 1e-9))
    results.append(check("the far edge keeps its extra delay with its sign",
                         abs(params["far_rise"] - (90e-9 - model_bench.fitted_delay(
                             model_bench.fit_delay([(0.1e-3, 380e-9), (1e-3, 200e-9), (10e-3, 66e-9)]), 5e-3))) < 1e-12))
    near = model_bench.distances((9e-3, -8e-3), rows)
    results.append(check("the near distance takes the largest overdrive, in either order",
                         near == model_bench.distances((9e-3, -8e-3), list(reversed(rows)))
                         and abs(near[0] - 27e-3) < 1e-12 and abs(near[1] - 0.2585) < 1e-12))

    # MODEL OUTPUT
    good = ("model_trip vref=0.1500 upper_mv=9.4 lower_mv=-9.3 samples=22 faults=0\n"
            "model_trip vref=0.4000 upper_mv=9.2 lower_mv=-9.2 samples=19 faults=0\n"
            "model_trip vref=0.2750 upper_mv=9.3 lower_mv=-9.3 samples=20 faults=0\n")
    low = model_bench.model_trips(good)[0.15]
    results.append(check("model trip points are read in volts", abs(low[0] - 9.4e-3) < 1e-12 and abs(low[1] + 9.3e-3) < 1e-12))
    faulty = model_bench.model_trips(good.replace("faults=0", "faults=2", 1))
    results.append(check("a model search with faults gives no trip points, the others still read",
                         faulty[0.15] is None and faulty[0.4] is not None))
    results.append(check("a missing model search fails", fails(model_bench.model_trips, good.splitlines()[0])))
    results.append(check("the chatter record is read", model_bench.chatter_counts(
        "model_chatter vref=0.2750 samples=20000 rising=3 falling=1\n") == (3, 1)))
    results.append(check("a short chatter record fails", fails(
        model_bench.chatter_counts, "model_chatter vref=0.2750 samples=200 rising=1 falling=1\n")))

    # THE MODEL ITSELF
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        results.append(check("Icarus Verilog (iverilog, vvp) is installed", False))
    else:
        with tempfile.TemporaryDirectory() as folder:
            compiled = subprocess.run(["iverilog", "-g2012", "-o", "taush_model.vvp", str(ROOT / "model" / "taush_model.sv"),
                                       str(ROOT / "model" / "taush_model_tb.sv")], cwd=folder, capture_output=True, text=True)
            results.append(check("the model compiles", compiled.returncode == 0))
            text = model_parameter_file(folder, 10e-3, -8e-3, -5e-3, -6e-3)
            run = run_model(folder)
            trips = model_bench.model_trips(run.stdout) if run.returncode == 0 else {}
            results.append(check("the model's trip points sit 1 mV under the held ones, as the pedestals give",
                                 trips and abs(trips[0.275][0] - 9e-3) < 0.1e-3 and abs(trips[0.275][1] + 9e-3) < 0.1e-3))
            delays = model_bench.delay_rows(run.stdout, "model") if run.returncode == 0 else []
            rise = [d[3] for d in delays if d[:3] == ("rising", "band", 10.0)]
            fall = [d[3] for d in delays if d[:3] == ("falling", "band", 10.0)]
            far = [d[3] for d in delays if d[:2] == ("rising", "far")]
            expected_rise = 20 + 80 * math.log(1 + 5 / 10.0)
            expected_fall = 10 + 40 * math.log(1 + 5 / 10.0)
            expected_far = 20 + 80 * math.log(1 + 5 / 5.0) + 30
            results.append(check("model delays follow their law at 10 mV, rising and falling",
                                 rise and fall and abs(rise[0] - expected_rise) < 1 and abs(fall[0] - expected_fall) < 1))
            results.append(check("the far rising edge adds its full recovery", far and abs(far[0] - expected_far) < 1))
            results.append(check("without noise the ramp toggles once each way",
                                 run.returncode == 0 and model_bench.chatter_counts(
                                     run.stdout.replace("samples=200 ", "samples=20000 ")) == (1, 1)))

            model_parameter_file(folder, 0.5e-3, -0.5e-3, 0.0, 0.0, noise=1e-3)
            run = run_model(folder, records=2000)
            counts = model_bench.chatter_counts(run.stdout.replace("samples=2000 ", "samples=20000 ")) \
                if run.returncode == 0 else (0, 0)
            results.append(check("1 mV of hysteresis under 1 mV of noise chatters", min(counts) > 1))

            garbled = {
                "a missing parameter": "\n".join(line for line in text.splitlines() if not line.startswith("FAR_FALL")),
                "a parameter given twice": text + "SEED 2\n",
                "an unknown parameter": text + "GAIN 2\n",
                "a value that is no number": text.replace("SEED 1.000000000e+00", "SEED one"),
            }
            for name, content in garbled.items():
                (Path(folder) / "taush_params.txt").write_text(content + "\n")
                results.append(check("%s stops the model" % name, run_model(folder).returncode != 0))
            (Path(folder) / "taush_params.txt").unlink()
            results.append(check("a missing parameter file stops the model", run_model(folder).returncode != 0))

    print(f"model bench tests: {sum(results)} of {len(results)} passed")
    sys.exit(0 if all(results) else 1)


if __name__ == "__main__":
    main()
