#!/usr/bin/env python3
"""Input second-order intercept of the mixer's schematic under mismatch, at typical."""
import argparse
import math
import pathlib
import re
import statistics
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))
import mixer_iip2  # noqa: E402
import sweeps  # noqa: E402
from allquiet import measure  # noqa: E402

LEVELS = (-50.0, -40.0)  # dBm a tone
SIGNS = (1.0, -1.0)      # tones as given and inverted
SAMPLES = 30
SLOPE_TOLERANCE = 0.2
BENCH = "top_iip2"
OUT = "build/iip2"
SIM = ["signoff", "sim", "signoff/top.toml", BENCH, "--schematic", "--corner", "typical", "--samples", str(SAMPLES)]


def commands(jobs=3):
    return {
        "signs": SIM + ["--at", "rf_dbm=" + ",".join(f"{level:g}" for level in LEVELS),
                        "--at", "rf_sign=" + ",".join(f"{sign:g}" for sign in SIGNS), "-j", str(jobs),
                        "--out", f"{OUT}/signs"],
        "rest": SIM + ["--at", f"rf_dbm={LEVELS[0]:g}", "--at", "rf_sign=0", "-j", str(jobs), "--out", f"{OUT}/rest"],
    }


COMMANDS = commands()
DOC = ROOT / "doc" / "sweeps" / "iip2.rst"
SOURCES = ("circuit", "benches/mixer_iip2.py", "benches/mixer_tran.sp", "allquiet/spice.py", "allquiet/measure.py",
           "signoff/top.toml", "tools/iip2.py")
FIGURE = re.compile(r"^(\w+) = (\S+)$")
SEED = re.compile(r"^\.option\s+seed\s*=\s*(\d+)\s*$", re.M | re.I)
TERMS = {"wanted_low": ("mv", 1e-3), "wanted_high": ("mv", 1e-3), "im2": ("uv", 1e-6)}


# ARITHMETIC
def intercept_dbm(level_dbm, wanted, product):
    """Input second-order intercept (dBm) from one level's wanted and IM2 amplitudes (same unit)."""
    if wanted <= 0 or product <= 0:
        raise measure.MeasurementError("a zero IF amplitude")
    return level_dbm + 20 * math.log10(wanted / product)


def slope(levels, amplitudes):
    """dB of output a dB of input between two levels."""
    (low, high), (first, second) = levels, amplitudes
    if high == low or first <= 0 or second <= 0:
        raise measure.MeasurementError("a slope needs two levels and two amplitudes above zero")
    return 20 * math.log10(second / first) / (high - low)


def sample_result(points):
    """IIP2 and slopes of one sample from {level: (wanted, im2)} at the two levels.

    The IIP2 is the mean of the two levels' intercepts. A sample whose wanted line does not
    rise 1:1 or whose IM2 does not rise 2:1, each within SLOPE_TOLERANCE, is marked failed and
    keeps its figures.
    """
    missing = [level for level in LEVELS if level not in points]
    if missing:
        raise measure.MeasurementError(f"no run at {', '.join(f'{level:g}' for level in missing)} dBm")
    wanted = [points[level][0] for level in LEVELS]
    products = [points[level][1] for level in LEVELS]
    result = {
        "iip2_dbm": statistics.fmean(intercept_dbm(level, *points[level]) for level in LEVELS),
        "wanted_slope": slope(LEVELS, wanted),
        "im2_slope": slope(LEVELS, products),
    }
    problems = []
    if abs(result["wanted_slope"] - 1) > SLOPE_TOLERANCE:
        problems.append(f"wanted slope {result['wanted_slope']:.2f}")
    if abs(result["im2_slope"] - 2) > SLOPE_TOLERANCE:
        problems.append(f"IM2 slope {result['im2_slope']:.2f}")
    result["failure"] = ", ".join(problems)
    return result


def pair_lines(plus, minus, rest):
    """Wanted and IM2 amplitudes of one level from the complex terms of its two runs of opposite
    sign and of the run with the RF at rest.

    The wanted lines follow the RF's sign and IM2 does not, so the wanted amplitude is the
    geometric mean of the 30 and 40 MHz lines of half the difference, and IM2 is half the sum
    less the 10 MHz term at rest.
    """
    for terms in (plus, minus, rest):
        absent = [name for name in TERMS if name not in terms]
        if absent:
            raise measure.MeasurementError(f"no {', '.join(absent)} term")
    low, high = (abs(plus[name] - minus[name]) / 2 for name in ("wanted_low", "wanted_high"))
    return math.sqrt(low * high), abs((plus["im2"] + minus["im2"]) / 2 - rest["im2"])


def worst(results):
    """The sample (key) with the lowest IIP2 among those that have one."""
    figures = {sample: result["iip2_dbm"] for sample, result in results.items() if "iip2_dbm" in result}
    if not figures:
        raise measure.MeasurementError("no sample has an IIP2")
    return min(figures, key=figures.get)


def median(results):
    figures = [result["iip2_dbm"] for result in results.values() if "iip2_dbm" in result]
    if not figures:
        raise measure.MeasurementError("no sample has an IIP2")
    return statistics.median(figures)


# RUNS
def read_run(folder):
    """Seed, level, sign and complex IF terms (V) of one run folder that signoff sim left."""
    folder = pathlib.Path(folder)
    header, log = folder / "header.spice", folder / "command.log"
    for path in (header, log):
        if not path.is_file():
            raise measure.MeasurementError(f"{path} is missing")
    seed = SEED.search(header.read_text())
    if not seed:
        raise measure.MeasurementError(f"{header} sets no seed")
    figures = {}
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        try:
            figures[match.group(1)] = float(match.group(2))
        except (AttributeError, ValueError):
            raise measure.MeasurementError(f"{log}: cannot read '{line.strip()}'") from None
    needed = ["rf_dbm", "rf_sign"] + [f"{name}_{part}_{unit}" for name, (unit, _) in TERMS.items() for part in ("re", "im")]
    absent = [name for name in needed if name not in figures]
    if absent:
        raise measure.MeasurementError(f"{log} prints no {', '.join(absent)}")
    terms = {name: scale * complex(figures[f"{name}_re_{unit}"], figures[f"{name}_im_{unit}"])
             for name, (unit, scale) in TERMS.items()}
    return int(seed.group(1)), figures["rf_dbm"], figures["rf_sign"], terms


def collect(folders, samples=SAMPLES):
    """Every sample's result, keyed by seed; a sample that cannot be read carries its reason."""
    runs, errors = {seed: {} for seed in range(1, samples + 1)}, {}
    for runs_folder in folders:
        for folder in sorted(pathlib.Path(runs_folder).glob("*")):
            if not folder.is_dir():
                continue
            try:
                seed, level, sign, terms = read_run(folder)
            except measure.MeasurementError as error:
                errors.setdefault(folder.name, str(error))
                continue
            runs.setdefault(seed, {})[(level, sign) if sign else "rest"] = terms
    results = {}
    for seed, found in sorted(runs.items()):
        if "rest" not in found:
            results[seed] = {"failure": "no run with the RF at rest", "points": {}}
            continue
        points = {level: pair_lines(found[(level, SIGNS[0])], found[(level, SIGNS[1])], found["rest"])
                  for level in LEVELS if all((level, sign) in found for sign in SIGNS)}
        try:
            results[seed] = {**sample_result(points), "points": points}
        except measure.MeasurementError as error:
            results[seed] = {"failure": f"{error} with both signs", "points": points}
    return results, errors


# RECORD
def number(value, digits):
    return "" if value is None else f"{value:.{digits}f}"


def record(results, errors, statuses, runs=COMMANDS):
    failed = {seed: result["failure"] for seed, result in results.items() if result["failure"]}
    commands = " and ".join(f"``{' '.join(command)}``" for command in runs.values())
    lines = [
        "IIP2 under mismatch", "=" * 19, "",
        f"This file is generated by ``make iip2`` (``tools/iip2.py``, which runs {commands}). Do not edit it.", "",
        f"Input second-order intercept of the whole mixer's schematic at typical, {SAMPLES} fixed-seed mismatch "
        f"samples of the kit (seeds 1 to {SAMPLES}, drawn by signoff as for the offset row). The LO is 2.43 GHz "
        "at 0 dBm, and two RF tones of equal level at 2.46 and 2.47 GHz give wanted IF lines at 30 and 40 MHz "
        "and the second-order product at 10 MHz. Power is available power a tone from the 100 ohm differential "
        "source, and the IF drives 1 kohm in parallel with 1 pF (benches/mixer_iip2.py on "
        "benches/mixer_tran.sp).", "",
        "The third-order products fall at 20 and 50 MHz, but the fifth-order product 3 x 30 - 2 x 40 MHz lands "
        "on the 10 MHz line, and so does the tail of the start from the operating point, which follows the RF. "
        "Without mismatch the schematic has no IM2, yet its 10 MHz term is not zero. Each level is therefore "
        "run twice, with the tones as given and inverted. The wanted lines change sign with the RF and IM2 "
        "does not, so the wanted amplitude is half the difference of the wanted terms (geometric mean of the "
        "30 and 40 MHz lines), and IM2 is half the sum of the 10 MHz terms less the 10 MHz term of a third "
        "run with the RF source at rest. That run removes the tail of the sample's offset settling, which "
        "the pair keeps.", "",
        f"Each term is read over a coherent {mixer_iip2.WINDOW * 1e9:g} ns window ending at "
        f"{mixer_iip2.STOP * 1e9:g} ns, once the supply current has settled. The IIP2 of a sample is the mean "
        f"of the intercepts at {LEVELS[0]:g} and {LEVELS[1]:g} dBm a tone (level plus the ratio of wanted to "
        "IM2 in dB). The levels are low because the IM2 of a balanced mixer is the small difference of its "
        "two halves, which departs from 2:1 well below compression. A sample fails when its wanted line does "
        f"not rise 1:1 or its IM2 2:1, each within {SLOPE_TOLERANCE}, and keeps its row. The median and the "
        "worst sample are taken over every sample with a figure, failed ones included.", "",
        "- Netlist: schematic of every block (circuit/), mismatch models of the kit",
        f"- Source: {revision()}, {sweeps.simulator()}",
        f"- Runs: {OUT}/signs/spec/{BENCH}/ and {OUT}/rest/spec/{BENCH}/, one folder a sample, level and sign",
        f"- Samples: {len(results)}, of which {len(failed)} failed",
    ]
    lines += [f"- signoff sim of the {name} runs exited {status}" for name, status in statuses.items() if status]
    if any("iip2_dbm" in result for result in results.values()):
        lowest = worst(results)
        lines += [f"- Median: {median(results):.1f} dBm",
                  f"- Worst sample: seed {lowest}, {results[lowest]['iip2_dbm']:.1f} dBm"]
    lines += ["", "Samples", "-------", "", ".. csv-table::",
              '   :header: "Seed", ' + "".join(f'"Wanted at {level:g} (mV)", "IM2 at {level:g} (uV)", ' for level in LEVELS)
              + '"Wanted slope", "IM2 slope", "IIP2 (dBm)", "Status"', ""]
    for seed, result in results.items():
        cells = [str(seed)]
        for level in LEVELS:
            point = result["points"].get(level)
            cells += [number(point and 1e3 * point[0], 3), number(point and 1e6 * point[1], 4)]
        cells += [number(result.get("wanted_slope"), 3), number(result.get("im2_slope"), 3),
                  number(result.get("iip2_dbm"), 1), f'"{result["failure"]}"' if result["failure"] else "ok"]
        lines.append("   " + ",".join(cells))
    lines += ["", "Failures", "--------", ""]
    if failed or errors:
        lines += [f"- seed {seed}: {reason}" for seed, reason in failed.items()]
        lines += [f"- run {name}: {reason}" for name, reason in errors.items()]
    else:
        lines.append("None.")
    DOC.write_text("\n".join(lines) + "\n")
    return 1 if failed or errors or any(statuses.values()) else 0


def revision():
    commit = sweeps.git("rev-parse", "--short", "HEAD")
    # porcelain lines begin with a two-letter status that may start with a space
    status = subprocess.run(["git", "status", "--porcelain", "--", *SOURCES], cwd=ROOT, capture_output=True,
                            text=True, check=True)
    changed = [line for line in status.stdout.splitlines() if line.strip()]
    if not changed:
        return f"commit {commit}"
    return f"commit {commit} with uncommitted changes to {', '.join(line[3:] for line in changed)}"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=3, help="ngspice sessions at a time")
    args = parser.parse_args()
    runs = commands(args.jobs)
    statuses = {name: subprocess.run(command, cwd=ROOT).returncode for name, command in runs.items()}
    results, errors = collect([ROOT / OUT / name / "spec" / BENCH for name in runs])
    code = record(results, errors, statuses, runs)
    print(f"{DOC.relative_to(ROOT)}: {len(results)} samples, "
          f"{sum(1 for result in results.values() if result['failure'])} failed")
    return code


if __name__ == "__main__":
    sys.exit(main())
