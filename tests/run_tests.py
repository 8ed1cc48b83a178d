#!/usr/bin/env python3
import math
import os
from concurrent.futures import ThreadPoolExecutor
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
CASES = ROOT / "tests" / "cases"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = KIT / "libs.tech" / "ngspice" / "models"

# KNOWN ANSWERS
# Each case runs one bench deck unchanged but for the detector, which a behavioural stand-in replaces.
# A figure is a value with its tolerance, or "failed" where the bench must report no number.
CASES_RUN = [
    ("offset", "standin_sampled", {"midpoint_mv": (-2.0, 0.15), "hysteresis_mv": (18.0, 0.3)}),
    ("hysteresis", "standin_sampled", {"hysteresis_mv": (18.0, 0.15), "upper_mv": (7.0, 0.1), "lower_mv": (-11.0, 0.1)}),
    ("delay", "standin_sampled", {"clock_to_out_ns": (70.3, 1.5), "sequence_errors": (0, 0)}),
    ("function", "standin_sampled", {"errors": (0, 0), "spike_errors": (0, 0), "enable_errors": (0, 0)}),
    ("function", "standin_continuous", {"errors": (4, 0), "spike_errors": (4, 0), "enable_errors": (0, 0)}),
    ("ramp", "standin_sampled", {"rising_toggles": (1, 0), "falling_toggles": (1, 0)}),
    ("ramp", "standin_chatter", {"rising_toggles": (3, 0), "falling_toggles": (2, 0)}),
    ("power", "standin_sampled", {"power_uw": (7.5, 0.1), "disabled_ua": (0.25, 0.02)}),
    ("hold", "standin_sampled", {"error_mv": (0.5, 0.02), "bootstrap_max_v": (1.4, 0.01), "xmxfer_max_v": (1.0, 0.01),
                                 "xmzn_max_v": (0.4, 0.01)}),
    ("offset", "standin_stuck", {"midpoint_mv": "failed"}),
    ("offset", "standin_high", {"midpoint_mv": (31.0, 0.15), "hysteresis_mv": (8.0, 0.3)}),
    ("offset", "standin_low", {"midpoint_mv": (-31.0, 0.15), "hysteresis_mv": (8.0, 0.3)}),
    ("offset", "standin_beyond", {"midpoint_mv": "failed", "hysteresis_mv": "failed"}),
    ("hysteresis", "standin_high", {"upper_mv": (35.0, 0.1), "lower_mv": (27.0, 0.1), "hysteresis_mv": (8.0, 0.15)}),
    ("hysteresis", "standin_low", {"upper_mv": (-27.0, 0.1), "lower_mv": (-35.0, 0.1), "hysteresis_mv": (8.0, 0.15)}),
    ("hysteresis", "standin_beyond", {"hysteresis_mv": "failed"}),
    ("startup", "standin_sampled", {"wrong_samples": (0, 0)}),
    ("startup", "standin_stuck", {"wrong_samples": (9, 0)}),
]

# The configuration's own simulator options, so that the stand-ins run as the sign-off runs do.
OPTIONS = re.search(r'(?m)^options = "([^"]*)"', (ROOT / "signoff" / "taush.toml").read_text())[1]

HEADER = f"""\
.lib {MODELS}/cornerMOSlv.lib mos_tt
.lib {MODELS}/cornerRES.lib res_typ
.lib {MODELS}/cornerCAP.lib cap_typ
.include {KIT}/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.option seed=1 {OPTIONS}
.temp 27
.param vdd=1.2
"""

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\n" + "".join(
    f"osdi {KIT}/libs.tech/ngspice/osdi/{name}.osdi\n" for name in ("psp103", "psp103_nqs", "r3_cmc", "mosvar"))


def deck_for(bench, standin):
    """The bench with its includes made absolute and the detector's cells swapped for the stand-in."""
    lines = (BENCHES / f"{bench}.sp").read_text().split("\n")
    body = []
    for line in lines[1:]:
        match = re.match(r"\.include\s+(\S+)", line)
        if match and match[1].endswith("cells/taush.spice"):
            line = f".include {CASES / (standin + '.spice')}"
        elif match:
            line = f".include {(BENCHES / match[1]).resolve()}"
        body.append(line)
    return "\n".join([lines[0], HEADER] + body)


def figures(log):
    """Every 'name = value' line, as a list of values per name; a value that is no number stays a string."""
    found = {}
    for name, value in re.findall(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*(\S+)", log):
        try:
            found.setdefault(name.lower(), []).append(float(value))
        except ValueError:
            found.setdefault(name.lower(), []).append(value)
    return found


def check(expected, found):
    """The reasons that the case fails, empty when it passes."""
    problems = []
    for name, want in expected.items():
        values = found.get(name)
        if not values:
            problems.append(f"{name} was not printed")
        elif want == "failed":
            problems += [f"{name} = {value}, where no number was expected" for value in values if isinstance(value, float)]
        else:
            centre, tolerance = want
            for value in values:
                if not isinstance(value, float) or math.isnan(value) or abs(value - centre) > tolerance:
                    problems.append(f"{name} = {value}, expected {centre} +- {tolerance}")
    return problems


def run(bench, standin, expected, folder):
    work = Path(folder) / f"{bench}_{standin}"
    work.mkdir()
    (work / ".spiceinit").write_text(SPICEINIT)
    (work / "run.sp").write_text(deck_for(bench, standin))
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(work), PDK="ihp-sg13g2")
    try:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, env=environment, capture_output=True, text=True,
                              timeout=900)
    except subprocess.TimeoutExpired:
        return ["ngspice timed out"]
    log = done.stdout + done.stderr
    (work / "run.log").write_text(log)
    errors = [line for line in log.split("\n") if re.search(r"^\s*(Error|error:)|Timestep too small|aborted", line)]
    if done.returncode != 0 or errors:
        return [f"ngspice failed ({done.returncode}): {errors[:2]}"]
    return check(expected, figures(log))


def self_test():
    """The checker itself: a known pass, a miss, a missing figure and a number where a failure was due."""
    cases = [
        ({"a": (1.0, 0.1)}, {"a": [1.05]}, True),
        ({"a": (1.0, 0.1)}, {"a": [1.05, 2.0]}, False),
        ({"a": (1.0, 0.1)}, {"a": [2.0, 1.05]}, False),
        ({"a": (1.0, 0.1)}, {}, False),
        ({"a": (1.0, 0.1)}, {"a": ["failed"]}, False),
        ({"a": "failed"}, {"a": ["failed"]}, True),
        ({"a": "failed"}, {"a": [3.0]}, False),
    ]
    return [f"checker case {number}" for number, (want, seen, passes) in enumerate(cases) if (not check(want, seen)) != passes]


def main():
    passed, failed = 0, 0
    problems = self_test()
    print(f"checker self-test: {'ok' if not problems else problems}")
    passed, failed = (passed + 1, failed) if not problems else (passed, failed + 1)
    wanted = sys.argv[1:]
    chosen = [case for case in CASES_RUN if not wanted or case[0] in wanted]
    # Two cases at a time, each ngspice on one thread, so that make test takes two cores.
    with tempfile.TemporaryDirectory() as folder, ThreadPoolExecutor(max_workers=2) as pool:
        results = [pool.submit(run, bench, standin, expected, folder) for bench, standin, expected in chosen]
        for (bench, standin, _), result in zip(chosen, results):
            problems = result.result()
            print(f"{bench} on {standin}: {'ok' if not problems else '; '.join(problems)}", flush=True)
            passed, failed = (passed + 1, failed) if not problems else (passed, failed + 1)
    print(f"{passed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
