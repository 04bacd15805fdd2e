# ----------------------------------------------------------------------------
# crossings.py  benches at the crossings of the specified range
# ----------------------------------------------------------------------------

import argparse
import csv
import itertools
import os
import re
import subprocess
import sys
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
FULL = ["ota", "refloop", "startup", "wake"]
SUBSET = [(1.98, -40, "low"), (1.62, 85, "high"), (1.62, -40, "low"), (1.98, 85, "high")]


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


def run(bench, crossing, out):
    folder = out / bench / crossing.name
    command = ["signoff", "sim", CONFIG, bench, "--corner", crossing.corner, "--samples", "0",
               "--at", f"vdd={crossing.vdd}", "--at", f"temp={crossing.temp}", "--out", str(folder)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sim.log").write_text(done.stdout + done.stderr)
    return bench, crossing, done.returncode, done.stdout


def rows_of(stdout):
    """signoff's own line for each row: its name and whether it was met."""
    return {match.group(1): match.group(2) for match in re.finditer(r"(?m)^row (\w+), (\w+)", stdout)}


def values_of(folder):
    path = folder / "spec" / "values.csv"
    if not path.is_file():
        return {}
    found = {}
    with path.open() as handle:
        for line in csv.DictReader(handle):
            found.setdefault(line["row"], []).append((float(line["value"]), line["unit"]))
    return found


def main(argv):
    parser = argparse.ArgumentParser(description="run benches at the crossings of process, supply, temperature and passives")
    parser.add_argument("out", type=Path)
    parser.add_argument("--benches", default=",".join(FULL))
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    arguments = parser.parse_args(argv)

    jobs = [(bench, crossing) for bench in arguments.benches.split(",") for crossing in crossings_of(bench)]
    with ThreadPoolExecutor(arguments.jobs) as pool:
        results = list(pool.map(lambda job: run(*job, arguments.out), jobs))

    failures = 0
    lines = [["bench", "process", "vdd", "temp", "passives", "row", "status", "least", "greatest", "unit"]]
    for bench, crossing, code, stdout in results:
        where = [bench, crossing.process, f"{crossing.vdd:.2f}", str(crossing.temp), crossing.passives]
        rows = rows_of(stdout)
        values = values_of(arguments.out / bench / crossing.name)
        if code != 0 or not rows:
            failures += 1
            lines.append([*where, "-", f"run failed ({code})", "", "", ""])
            continue
        for row, status in sorted(rows.items()):
            found = values.get(row, [])
            numbers = [value for value, _ in found]
            unit = found[0][1] if found else ""
            least = f"{min(numbers):.4g}" if numbers else ""
            greatest = f"{max(numbers):.4g}" if numbers else ""
            failures += status != "met"
            lines.append([*where, row, status, least, greatest, unit])

    with (arguments.out / "summary.csv").open("w", newline="") as handle:
        csv.writer(handle).writerows(lines)
    print(f"{len(results)} runs, {failures} rows not met or runs failed; {arguments.out / 'summary.csv'}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
