# ----------------------------------------------------------------------------
# crossings.py  benches at the crossings of the specified range
# ----------------------------------------------------------------------------

import argparse
import csv
import dataclasses
import itertools
import math
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "crossings/seabias_crossings.toml"

PROCESSES = ["tt", "ss", "ff", "sf", "fs"]
SUPPLIES = [1.62, 1.98]
TEMPERATURES = [-40, 85]
PASSIVES = ["low", "high"]

# Every crossing for the loops, the start-up and the wake-up. The other
# benches take the subset that doc/crossings.rst reasons: each process at the
# two pairings of supply and temperature that the CI corners leave out, with
# the passives at the end that works against that pairing, and at both CI
# pairings with the passives crossed.
FULL = ["ota", "refloop", "startup", "wake", "wake_short", "wake_pulse"]
SUBSET = [(1.98, -40, "low"), (1.62, 85, "high"), (1.62, -40, "low"), (1.98, 85, "high")]

# signoff's word for a row with a figure, and the status given here to a row
# that gates; a stretch row is reported whatever the word
WORDS = {"met": "met", "missed": "missed", "measured": "reported"}
STATUSES = ["met", "missed", "reported", "failed"]

# signoff sim prints "row NAME, WORD[ on the schematic]: FIGURE", where FIGURE
# is "VALUE[ UNIT] (LIMITS) at WHERE[; N values from A to B[, K outside]]", or
# the reason when the word is "not measured"
LINE = re.compile(r"row (?P<row>\w[\w.+-]*), (?P<said>[^:]+): (?P<rest>.*)")
FIGURE = re.compile(r"(?P<value>\S+)(?: (?P<unit>[^()]+?))? \((?P<limits>[^()]+)\) at (?P<where>[^;]+)"
                    r"(?:; (?P<count>\d+) values from \S+ to \S+?(?:, \d+ outside)?)?")
BAR = re.compile(r"at (least|most) (\S+)")


class CrossingError(Exception):
    pass


class Crossing:
    def __init__(self, process, vdd, temp, passives):
        self.process, self.vdd, self.temp, self.passives = process, vdd, temp, passives

    @property
    def corner(self):
        return f"{self.process}_r{self.passives}"

    @property
    def name(self):
        return f"{self.process}_{self.vdd:.2f}v_{self.temp}c_r{self.passives}"


def crossings_of(bench):
    if bench in FULL:
        return [Crossing(*values) for values in itertools.product(PROCESSES, SUPPLIES, TEMPERATURES, PASSIVES)]
    return [Crossing(process, *values) for process in PROCESSES for values in SUBSET]


# ----------------------------------------------------------------------------
# Configuration
# ----------------------------------------------------------------------------

def load_rows(config, root=None):
    """[[spec]] rows of a configuration and of the files that it includes, by name."""
    root = root or ROOT
    rows, queue, seen = {}, [Path(config)], set()
    while queue:
        path = queue.pop(0)
        path = path if path.is_absolute() else root / path
        if path in seen:
            continue
        seen.add(path)
        with path.open("rb") as handle:
            text = tomllib.load(handle)
        include = text.get("include", [])
        queue += [Path(name) for name in ([include] if isinstance(include, str) else include)]
        for entry in text.get("spec", []):
            if entry["name"] in rows:
                raise CrossingError(f"{path}: the row {entry['name']} is given twice")
            rows[entry["name"]] = {"stretch": bool(entry.get("stretch", False)), "min": entry.get("min"),
                                   "max": entry.get("max"), "unit": entry.get("unit", "")}
    return rows


# ----------------------------------------------------------------------------
# Row lines and values
# ----------------------------------------------------------------------------

@dataclasses.dataclass
class Entry:
    """One row of one run: its status and its figures, or why it failed."""

    row: str
    status: str
    values: list = dataclasses.field(default_factory=list)
    unit: str = ""
    low: float = None
    high: float = None
    note: str = ""

    @property
    def limited(self):
        return self.low is not None or self.high is not None

    @property
    def limit(self):
        words = [f"at {word} {bar:g}" for word, bar in (("least", self.low), ("most", self.high)) if bar is not None]
        return (", ".join(words) or "no limit") + f" {self.unit}" * bool(self.unit and words)

    def margin(self, value):
        """Distance inside the nearer limit, negative outside it."""
        return min(sign * (value - bar) for sign, bar in ((1, self.low), (-1, self.high)) if bar is not None)

    @property
    def worst(self):
        return min(self.values, key=self.margin)


def limits_of(text):
    """Least and greatest bar of a row from signoff's words for them."""
    if text == "no limit":
        return None, None
    bars = {"least": None, "most": None}
    for part in text.split(", "):
        match = BAR.fullmatch(part)
        if not match or bars[match.group(1)] is not None:
            raise CrossingError(f"unread limits ({text})")
        try:
            bars[match.group(1)] = float(match.group(2))
        except ValueError:
            raise CrossingError(f"unread limits ({text})") from None
    return bars["least"], bars["most"]


def read_line(line):
    """Name, signoff's words, unit, limits and count of values of a row line."""
    match = LINE.fullmatch(line)
    if not match:
        raise CrossingError(f"unread row line: {line}")
    row, said, rest = match.group("row", "said", "rest")
    word = said.removesuffix(" on the schematic")
    if said == "not measured":
        raise CrossingError(f"{row} not measured: {rest}")
    if word not in WORDS:
        raise CrossingError(f"{row}: unknown status '{said}'")
    figure = FIGURE.fullmatch(rest)
    if not figure:
        raise CrossingError(f"{row}: unread figure '{rest}'")
    low, high = limits_of(figure.group("limits"))
    if (word == "measured") != (low is None and high is None):
        raise CrossingError(f"{row}: '{said}' with the limits '{figure.group('limits')}'")
    return {"row": row, "said": said, "word": word, "unit": figure.group("unit") or "", "low": low, "high": high,
            "count": int(figure.group("count") or 1)}


def read_values(folder):
    """Values of each row in the run's spec/values.csv."""
    path = Path(folder) / "spec" / "values.csv"
    if not path.is_file():
        raise CrossingError(f"{path}: no such file")
    found = {}
    with path.open(newline="") as handle:
        table = csv.DictReader(handle)
        if not {"row", "value"} <= set(table.fieldnames or []):
            raise CrossingError(f"{path}: no row and value columns")
        for line in table:
            try:
                found.setdefault(line["row"], []).append(float(line["value"]))
            except (TypeError, ValueError):
                raise CrossingError(f"{path}: unread value of {line['row']}: {line['value']}") from None
    return found


def same_bar(printed, configured):
    """A bar as signoff prints it, to seven digits, against the configured one."""
    if printed is None or configured is None:
        return printed is configured
    return math.isclose(printed, configured, rel_tol=1e-6, abs_tol=1e-12)


def entry_of(line, values, rows):
    said = read_line(line)
    name = said["row"]
    if name not in rows:
        raise CrossingError(f"{name}: no such row in {CONFIG}")
    spec = rows[name]
    if not all(same_bar(said[side], spec[bar]) for side, bar in (("low", "min"), ("high", "max"))):
        raise CrossingError(f"{name}: limits {said['low']}, {said['high']} against {spec['min']}, {spec['max']} configured")
    if isinstance(values, CrossingError):
        raise CrossingError(f"{name}: {values}")
    found = values.get(name, [])
    if not found:
        raise CrossingError(f"{name}: no value in values.csv")
    if len(found) != said["count"]:
        raise CrossingError(f"{name}: {len(found)} values in values.csv, {said['count']} in its line")
    entry = Entry(name, "reported" if spec["stretch"] else WORDS[said["word"]], found, said["unit"], spec["min"],
                  spec["max"], said["said"])
    if entry.limited and (entry.margin(entry.worst) >= 0) != (said["word"] == "met"):
        raise CrossingError(f"{name}: '{said['said']}' with {entry.worst:g} against {entry.limit}")
    return entry


def judge(stdout, code, folder, rows):
    """Entries of one run from what signoff printed, its exit code and its values.csv."""
    lines = [line for line in stdout.splitlines() if line.startswith("row ")]
    if not lines:
        last = ([line for line in stdout.splitlines() if line.strip()] or ["nothing printed"])[-1]
        return [Entry("-", "failed", note=f"no row lines, exit {code}: {last}")]
    try:
        values = read_values(folder)
    except CrossingError as error:
        values = error
    entries, seen = [], set()
    for line in lines:
        name = re.match(r"row ([\w.+-]+)", line)
        name = name.group(1) if name else "-"
        try:
            if name in seen:
                raise CrossingError(f"{name}: a second row line")
            seen.add(name)
            entries.append(entry_of(line, values, rows))
        except CrossingError as error:
            entries.append(Entry(name, "failed", note=str(error)))
    gating = any(entry.status == "missed" for entry in entries)
    failed = any(entry.status == "failed" for entry in entries)
    if code != 0 and not gating and not failed:
        entries.append(Entry("-", "failed", note=f"exit {code} with no row missed"))
    if code == 0 and gating:
        entries.append(Entry("-", "failed", note="exit 0 with a row missed"))
    return entries


# ----------------------------------------------------------------------------
# Summary and digest
# ----------------------------------------------------------------------------

def number(value):
    return f"{value:.5g}"


def counts(records):
    """Runs, rows of each status, and runs with a failed entry."""
    runs = {(bench, where) for bench, where, _ in records}
    found = {status: sum(entry.status == status for _, _, entry in records) for status in STATUSES}
    failed = {(bench, where) for bench, where, entry in records if entry.status == "failed"}
    return len(runs), found, len(failed)


def summary_line(records):
    runs, found, failed = counts(records)
    return (f"{runs} runs, {found['met']} rows met, {found['missed']} rows missed, "
            f"{found['reported']} rows reported, {failed} runs failed")


def worst_of(items):
    """Worst figure of a row over (where, entry) items, as words and the crossing(s)."""
    items = [(where, entry) for where, entry in items if entry.values]
    if not items:
        return "-", "-"
    first = items[0][1]
    if first.limited:
        where, entry = min(items, key=lambda item: item[1].margin(item[1].worst))
        value = entry.worst
        return f"{number(value)} {entry.unit}".strip() + f" (margin {entry.margin(value):+.4g})", where
    least = min(((min(entry.values), where) for where, entry in items), key=lambda pair: pair[0])
    greatest = max(((max(entry.values), where) for where, entry in items), key=lambda pair: pair[0])
    return (f"{number(least[0])} to {number(greatest[0])} {first.unit}".strip(),
            f"least at {least[1]}, greatest at {greatest[1]}")


def digest(records):
    """Markdown digest: for each row its status counts and its worst figure, then the failures."""
    rows = {}
    for bench, where, entry in records:
        if entry.row != "-":
            rows.setdefault((bench, entry.row), []).append((where, entry))
    lines = ["# Crossings digest", "", summary_line(records) + ".", "",
             "| Row | Bench | Limit | Met | Missed | Reported | Failed | Worst | At |", "|---" * 9 + "|"]
    for (bench, row), items in sorted(rows.items()):
        judged = [entry for _, entry in items if entry.status != "failed"]
        limit = judged[0].limit if judged else "-"
        tally = [str(sum(entry.status == status for _, entry in items)) for status in STATUSES]
        lines.append("| " + " | ".join([row, bench, limit, *tally, *worst_of(items)]) + " |")
    failures = [(bench, where, entry) for bench, where, entry in records if entry.status == "failed"]
    if failures:
        lines += ["", "## Failed", ""]
        lines += [f"- {bench} at {where}: {entry.note}" for bench, where, entry in failures]
    return "\n".join(lines) + "\n"


def summary_rows(records, crossings):
    lines = [["bench", "process", "vdd", "temp", "passives", "row", "status", "least", "greatest", "unit", "limit",
              "margin", "note"]]
    for bench, where, entry in records:
        crossing = crossings[where]
        found = [number(min(entry.values)), number(max(entry.values))] if entry.values else ["", ""]
        margin = number(entry.margin(entry.worst)) if entry.values and entry.limited else ""
        lines.append([bench, crossing.process, f"{crossing.vdd:.2f}", str(crossing.temp), crossing.passives,
                      entry.row, entry.status, *found, entry.unit, entry.limit if entry.values else "", margin,
                      entry.note])
    return lines


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def run(bench, crossing, out):
    folder = out / bench / crossing.name
    command = ["signoff", "sim", CONFIG, bench, "--corner", crossing.corner, "--samples", "0",
               "--at", f"vdd={crossing.vdd}", "--at", f"temp={crossing.temp}", "--out", str(folder)]
    (folder / "spec" / "values.csv").unlink(missing_ok=True)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sim.log").write_text(done.stdout + done.stderr)
    return bench, crossing, done.returncode, done.stdout + done.stderr, folder


def main(argv):
    parser = argparse.ArgumentParser(description="run benches at the crossings of process, supply, temperature and passives")
    parser.add_argument("out", type=Path)
    parser.add_argument("--benches", default=",".join(FULL))
    parser.add_argument("--only", help="these crossings alone, as PROCESS_VDDv_TEMPc_rPASSIVES with commas between them")
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    arguments = parser.parse_args(argv)

    rows = load_rows(CONFIG)
    jobs = [(bench, crossing) for bench in arguments.benches.split(",") for crossing in crossings_of(bench)]
    if arguments.only:
        only = arguments.only.split(",")
        known = {crossing.name for _, crossing in jobs}
        if unknown := [name for name in only if name not in known]:
            parser.error(f"no such crossing of these benches: {', '.join(unknown)}")
        jobs = [(bench, crossing) for bench, crossing in jobs if crossing.name in only]
    out = arguments.out.resolve()
    with ThreadPoolExecutor(arguments.jobs) as pool:
        results = list(pool.map(lambda job: run(*job, out), jobs))

    records, crossings = [], {}
    for bench, crossing, code, stdout, folder in results:
        crossings[crossing.name] = crossing
        records += [(bench, crossing.name, entry) for entry in judge(stdout, code, folder, rows)]
    out.mkdir(parents=True, exist_ok=True)
    with (out / "summary.csv").open("w", newline="") as handle:
        csv.writer(handle).writerows(summary_rows(records, crossings))
    (out / "summary.md").write_text(digest(records))
    for bench, where, entry in records:
        if entry.status == "failed":
            print(f"failed: {bench} at {where}: {entry.note}")
    print(f"{summary_line(records)}; {out / 'summary.csv'}, {out / 'summary.md'}")
    return 1 if counts(records)[2] else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
