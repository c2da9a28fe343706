#!/usr/bin/env python3
"""Sweep the whole mixer's conversion gain over LO power, RF power, supply and temperature."""
import argparse
import concurrent.futures
import csv
import dataclasses
import importlib.util
import io
import math
import pathlib
import re
import shutil
import subprocess
import sys
import textwrap
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from allquiet import measure, spice  # noqa: E402

DOC = ROOT / "doc" / "sweeps"
RUNS = ROOT / "build" / "sweeps"
DECK = ROOT / "benches" / "mixer_tran.sp"

LOCK = ("typical", "slow_cold", "fast_hot")
LO_DBM = (-6, -4, -2, 0, 2, 4, 6)
RF_DBM = tuple(range(-40, -8, 2))
SUPPLIES = (1.08, 1.20, 1.32)
TEMPERATURES = (-40, 27, 105)
SMALL_DBM = -40
NOMINAL_LO_DBM = 0
COMPRESSION_DB = 1.0
REASON_CHARS = 160

# the core's blocks, which an extracted core replaces
CORE_LEAVES = ("transconductor", "switch_quad", "bleeder")
# files whose uncommitted changes alter a run
SOURCES = ("circuit", "layout", "benches/mixer_tran.py", "benches/mixer_tran.sp", "allquiet/spice.py",
           "allquiet/measure.py")

COLUMNS = ("Corner", "Supply (V)", "Temperature (C)", "LO (dBm)", "RF (dBm)", "Gain (dB)", "Supply power (mW)",
           "Status")
LO_LINE = re.compile(r"^\.param\s+lo_dbm\s*=\s*\S+[ \t]*$", re.M)
CORE_BLOCK = re.compile(r"^\.subckt core\s.*?^\.ends core[ \t]*$", re.M | re.S | re.I)


def load_bench():
    spec = importlib.util.spec_from_file_location("mixer_tran", ROOT / "benches" / "mixer_tran.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# POINTS
@dataclasses.dataclass(frozen=True)
class Point:
    corner: str
    vdd: float
    temp: float
    lo_dbm: float
    rf_dbm: float

    @property
    def label(self):
        return f"{self.corner}-{self.vdd:.2f}V-{self.temp:g}C-lo{self.lo_dbm:+g}-rf{self.rf_dbm:+g}"


@dataclasses.dataclass(frozen=True)
class Result:
    point: Point
    gain_db: float | None = None
    power_mw: float | None = None
    reason: str | None = None

    @property
    def failed(self):
        return self.reason is not None


def lock_point(corner, lo_dbm=NOMINAL_LO_DBM, rf_dbm=SMALL_DBM):
    values = spice.CORNERS[corner]
    return Point(corner, values["vdd"], values["temp"], lo_dbm, rf_dbm)


SWEEPS = {
    "lo": {
        "title": "Gain against LO power",
        "file": "gain_lo_power",
        "target": "sweep-lo",
        "corners": LOCK,
        "points": lambda corners: [lock_point(corner, lo_dbm=lo) for corner in corners for lo in LO_DBM],
        "about": ("Conversion gain of the whole mixer over LO power at the three corners of the lock, with RF "
                  f"at 2.44 GHz and {SMALL_DBM} dBm, LO at 2.43 GHz and IF at 10 MHz."),
    },
    "rf": {
        "title": "Gain against RF input power",
        "file": "gain_rf_power",
        "target": "sweep-rf",
        "corners": ("typical", "slow_cold"),
        "points": lambda corners: [lock_point(corner, rf_dbm=rf) for corner in corners for rf in RF_DBM],
        "about": ("Conversion gain of the whole mixer over RF input power, with RF at 2.44 GHz, LO at 2.43 GHz "
                  f"and {NOMINAL_LO_DBM} dBm and IF at 10 MHz. The input 1 dB compression point is read "
                  f"against the gain at {SMALL_DBM} dBm."),
    },
    "supply": {
        "title": "Gain and supply power over supply and temperature",
        "file": "gain_supply_temperature",
        "target": "sweep-supply",
        "corners": ("typical",),
        "points": lambda corners: [Point(corner, vdd, temp, NOMINAL_LO_DBM, SMALL_DBM)
                                   for corner in corners for vdd in SUPPLIES for temp in TEMPERATURES],
        "about": ("Conversion gain and supply power of the whole mixer with tt devices and typical passives "
                  f"over supply and temperature, with RF at 2.44 GHz and {SMALL_DBM} dBm, LO at 2.43 GHz and "
                  f"{NOMINAL_LO_DBM} dBm and IF at 10 MHz. Supply power is drawn from vdd and excludes the "
                  "LO drive."),
    },
}


# DECK AND NETLIST
def with_lo(deck_text, lo_dbm):
    """The deck with its LO power line set to lo_dbm.

    The line is replaced in the deck rather than overridden in the header, because ngspice
    keeps the last .param of a name and the deck's own line comes after the header.
    """
    found = LO_LINE.findall(deck_text)
    if len(found) != 1:
        raise measure.MeasurementError(f"the deck holds {len(found)} '.param lo_dbm=' lines, one expected")
    return LO_LINE.sub(f".param lo_dbm={lo_dbm:g}", deck_text)


def take_core(folder, target):
    """Copy the extracted core from the cells.spice files of a signoff sim run to target."""
    files = sorted(pathlib.Path(folder).rglob("cells.spice"))
    if not files:
        raise measure.MeasurementError(f"no cells.spice under {folder}")
    blocks = set()
    for path in files:
        text = path.read_text()
        match = CORE_BLOCK.search(text)
        if not match:
            raise measure.MeasurementError(f"{path} defines no core")
        if "* core, extracted" not in text[:match.start()]:
            raise measure.MeasurementError(f"the core in {path} is not marked as extracted")
        blocks.add(match.group(0))
    if len(blocks) != 1:
        raise measure.MeasurementError(f"the cells.spice files under {folder} hold {len(blocks)} different cores")
    target = pathlib.Path(target)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(f"* core, extracted, as listed in {files[0]}\n" + blocks.pop() + "\n")


def core_netlist(path):
    """Leaf netlist with the core's blocks replaced by the extracted core in path."""
    text = pathlib.Path(path).read_text()
    if spice.defined(text) != {"core"}:
        raise measure.MeasurementError(f"{path} must define the core alone, not {sorted(spice.defined(text))}")
    leaves = spice.leaf_texts()
    return text + "\n" + "".join(leaves[name] + "\n" for name in leaves if name not in CORE_LEAVES)


# RUNS
def short_reason(error):
    """First line of an error and its log's first error line, without the run folder's path."""
    lines = [line.strip() for line in str(error).splitlines() if line.strip()]
    text = f"{type(error).__name__}: {lines[0] if lines else 'no message'}"
    cause = [line for line in lines[1:] if "error" in line.lower() or "too small" in line.lower()]
    if cause:
        text += " " + cause[0]
    text = text.replace(str(RUNS) + "/", "")
    if len(text) > REASON_CHARS:
        text = text[:REASON_CHARS - 3] + "..."
    return text


def run_point(bench, point, deck_text, netlist, folder):
    header = spice.header(point.corner, point.temp, point.vdd)
    shutil.rmtree(folder, ignore_errors=True)
    try:
        gain, current, _ = bench.measure_level(with_lo(deck_text, point.lo_dbm), header, netlist, folder,
                                               point.rf_dbm)
    except (measure.MeasurementError, spice.SimulationError) as error:
        return Result(point, reason=short_reason(error))
    return Result(point, gain, point.vdd * current * 1e3)


def run_sweep(name, points, netlist, kind, jobs):
    bench = load_bench()
    deck_text, netlist = spice.complete(DECK.read_text(), netlist)
    for point in points:
        with_lo(deck_text, point.lo_dbm)
        spice.header(point.corner, point.temp, point.vdd)
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(run_point, bench, point, deck_text, netlist, RUNS / name / kind / point.label)
                   for point in points]
        results = []
        for future in futures:
            result = future.result()
            results.append(result)
            if result.failed:
                print(f"{result.point.label}: failed: {result.reason}", flush=True)
            else:
                print(f"{result.point.label}: gain_db = {result.gain_db:.4f}, power_mw = {result.power_mw:.4f}",
                      flush=True)
    return results


# COMPRESSION
def compression_point(levels, gains, drop=COMPRESSION_DB):
    """Input level where the gain first falls drop dB under the gain at the lowest level.

    Interpolated linearly in dB between the two points around the crossing; None when the gain
    never falls that far. A gain of None is a failed point, which may lie only after the
    crossing.
    """
    levels, gains = list(levels), list(gains)
    if len(levels) != len(gains):
        raise measure.MeasurementError(f"{len(levels)} levels against {len(gains)} gains")
    if len(levels) < 2:
        raise measure.MeasurementError("fewer than two levels")
    for level in levels:
        if not isinstance(level, (int, float)) or not math.isfinite(level):
            raise measure.MeasurementError(f"level {level!r} is not a finite number")
    if any(later <= earlier for earlier, later in zip(levels, levels[1:])):
        raise measure.MeasurementError("levels do not rise")
    for gain in gains:
        if gain is not None and (not isinstance(gain, (int, float)) or not math.isfinite(gain)):
            raise measure.MeasurementError(f"gain {gain!r} is not a finite number")
    if gains[0] is None:
        raise measure.NoFigure(f"the point at {levels[0]:g} dBm, the reference, failed")
    limit = gains[0] - drop
    for index in range(1, len(levels)):
        if gains[index] is None:
            raise measure.NoFigure(f"the point at {levels[index]:g} dBm failed before the gain fell {drop:g} dB")
        if gains[index] <= limit:
            before, after = gains[index - 1], gains[index]
            share = (before - limit) / (before - after)
            return levels[index - 1] + share * (levels[index] - levels[index - 1])
    return None


def compression_lines(results, corners):
    lines = []
    for corner in corners:
        rows = [result for result in results if result.point.corner == corner]
        levels = [result.point.rf_dbm for result in rows]
        try:
            point = compression_point(levels, [result.gain_db for result in rows])
        except measure.MeasurementError as error:
            lines.append(f"{corner}: no compression point, because {error}.")
            continue
        if point is None:
            lines.append(f"{corner}: the gain never fell {COMPRESSION_DB:g} dB under its {levels[0]:g} dBm value "
                         f"between {levels[0]:g} and {levels[-1]:g} dBm, so the input 1 dB compression point "
                         f"lies above {levels[-1]:g} dBm.")
        else:
            lines.append(f"{corner}: input 1 dB compression point {point:.1f} dBm (interpolated).")
    return lines


# TABLES
def git(*arguments):
    result = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"git {' '.join(arguments)}: {result.stderr.strip()}")
    return result.stdout.strip()


def revision():
    commit = git("rev-parse", "--short", "HEAD")
    changed = git("status", "--porcelain", "--", *SOURCES).splitlines()
    if not changed:
        return f"commit {commit}"
    return f"commit {commit} with uncommitted changes to {', '.join(line[3:] for line in changed)}"


def simulator():
    result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True)
    match = re.search(r"ngspice-(\S+)", result.stdout + result.stderr)
    return f"ngspice {match.group(1)}" if match else "ngspice of unknown version"


def number(value, digits):
    return "" if value is None else f"{value:.{digits}f}"


def table_text(name, results, kind, netlist_about, command, source, extra=()):
    sweep = SWEEPS[name]
    buffer = io.StringIO()
    writer = csv.writer(buffer, quoting=csv.QUOTE_MINIMAL, lineterminator="\n")
    for result in results:
        point = result.point
        writer.writerow([point.corner, f"{point.vdd:.2f}", f"{point.temp:g}", f"{point.lo_dbm:g}",
                         f"{point.rf_dbm:g}", number(result.gain_db, 2), number(result.power_mw, 2),
                         f"failed: {result.reason}" if result.failed else "ok"])
    rows = "".join(f"   {line}\n" for line in buffer.getvalue().splitlines())
    header = ", ".join(f'"{column}"' for column in COLUMNS)
    failed = sum(result.failed for result in results)
    lines = [
        sweep["title"],
        "=" * len(sweep["title"]),
        "",
        f"This file is generated by ``make {sweep['target']}`` (``{command}``). Do not edit it.",
        "",
        *textwrap.wrap(sweep["about"] + " RF and LO power are available power from a 100 ohm differential "
                       "source, and the IF drives 1 kohm in parallel with 1 pF (benches/mixer_tran.sp). Gain is "
                       "the 10 MHz term of the differential IF over a coherent 100 ns window ending at 300 ns, "
                       "against the source EMF.", 100),
        "",
        f"- Netlist: {netlist_about}",
        f"- Corners: {', '.join(sweep['corners'])} (models, supply, temperature and passives of the lock's corner,"
        " except where a row gives another supply or temperature)",
        f"- Source: {source}",
        f"- Runs: build/sweeps/{name}/{kind}/, one folder a point",
        f"- Points: {len(results)}, of which {failed} failed",
        "",
        "A failed point keeps its row, with the reason in the status column.",
        "",
    ]
    if extra:
        lines += ["Compression", "-----------", ""] + [f"- {line}" for line in extra] + [""]
    lines += [
        "Points",
        "------",
        "",
        ".. csv-table::",
        f"   :header: {header}",
        "",
    ]
    return "\n".join(lines) + "\n" + rows


def read_table(path):
    """Rows of a generated sweep table, as Result records."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise measure.MeasurementError(f"{path} is missing")
    text = path.read_text()
    marker = "\n.. csv-table::\n"
    if text.count(marker) != 1:
        raise measure.MeasurementError(f"{path} holds {text.count(marker)} csv tables, one expected")
    body = text.split(marker, 1)[1].split("\n")
    header = ", ".join(f'"{column}"' for column in COLUMNS)
    if not body or body[0].strip() != f":header: {header}":
        raise measure.MeasurementError(f"{path} has another header than {header}")
    rows = [line.strip() for line in body[1:] if line.strip()]
    if not rows:
        raise measure.MeasurementError(f"{path} holds no points")
    results = []
    for fields in csv.reader(rows):
        if len(fields) != len(COLUMNS):
            raise measure.MeasurementError(f"{path}: row {fields} has {len(fields)} fields, {len(COLUMNS)} expected")
        corner, vdd, temp, lo, rf, gain, power, status = fields
        if corner not in spice.CORNERS:
            raise measure.MeasurementError(f"{path}: corner {corner!r} is not one of the lock's")
        try:
            point = Point(corner, float(vdd), float(temp), float(lo), float(rf))
            if status == "ok":
                results.append(Result(point, float(gain), float(power)))
                continue
        except ValueError as error:
            raise measure.MeasurementError(f"{path}: row {fields}: {error}") from error
        if not status.startswith("failed: ") or gain or power:
            raise measure.MeasurementError(f"{path}: row {fields} is neither a figure nor a failed point")
        results.append(Result(point, reason=status[len("failed: "):]))
    return results


# MAIN
def main():
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    for name in SWEEPS:
        command = commands.add_parser(name, help=SWEEPS[name]["title"])
        command.add_argument("--core", help="extracted core netlist; the schematic of the core's blocks without it")
        command.add_argument("--corner", action="append", choices=sorted(spice.CORNERS),
                             help=f"in place of {', '.join(SWEEPS[name]['corners'])}")
        command.add_argument("--jobs", type=int, default=3, help="ngspice sessions at a time")
        command.add_argument("--out", help=f"table (default doc/sweeps/{SWEEPS[name]['file']}.rst)")
    take = commands.add_parser("core", help="take the extracted core from a signoff sim run")
    take.add_argument("folder")
    take.add_argument("target")
    args = parser.parse_args()

    if args.command == "core":
        try:
            take_core(args.folder, args.target)
        except measure.MeasurementError as error:
            sys.exit(f"sweeps core: {error}")
        return 0

    sweep = SWEEPS[args.command]
    if args.corner:
        sweep = dict(sweep, corners=tuple(args.corner))
        SWEEPS[args.command] = sweep
    if args.core:
        netlist, kind = core_netlist(args.core), "extracted"
        about = (f"extracted core ({args.core}, transconductor, switch quad and bleeder as extracted from "
                 "build/gds/core.gds by signoff sim, capacitance only) with the schematic of the couplers, "
                 "load buffer and reference")
    else:
        netlist, kind = spice.leaf_netlist(), "schematic"
        about = "schematic of every block (circuit/*.sp)"
    command = "tools/sweeps.py " + " ".join(sys.argv[1:])
    before = revision()
    source = f"{before}, {simulator()}"
    start = time.monotonic()
    results = run_sweep(args.command, sweep["points"](sweep["corners"]), netlist, kind, args.jobs)
    # a run reads circuit/mixer.sp and core.sp when it starts, so changes made meanwhile are named
    after = revision()
    if after != before:
        source += f" (at the end of the sweep: {after})"
    extra = compression_lines(results, sweep["corners"]) if args.command == "rf" else ()
    out = pathlib.Path(args.out or DOC / f"{sweep['file']}.rst")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(table_text(args.command, results, kind, about, command, source, extra))

    for line in extra:
        print(line)
    failed = sum(result.failed for result in results)
    print(f"sweep {args.command}: {len(results)} points, {failed} failed, {time.monotonic() - start:.0f} s; "
          f"{out.relative_to(ROOT) if out.is_relative_to(ROOT) else out}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
