# ----------------------------------------------------------------------------
# sar_bench.py  self-checking SAR bench under Icarus
# ----------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "seabias_sar.sv"
FINISHED = "bench finished"


class BenchError(Exception):
    pass


def summary(log, name):
    """The count on the one `name = N` line of a run that reached its end."""
    lines = [line.strip() for line in log.splitlines()]
    found = [index for index, line in enumerate(lines) if re.match(rf"{name}\b", line)]
    if len(found) != 1:
        raise BenchError(f"{len(found)} lines of {name} in the output, expected 1")
    match = re.fullmatch(rf"{name} = (\d+)", lines[found[0]])
    if match is None:
        raise BenchError(f"garbled line: {lines[found[0]]}")
    if FINISHED not in lines[found[0] + 1:]:
        raise BenchError(f"no '{FINISHED}' after the {name} line, so the run stopped early")
    return int(match.group(1))


def run(bench, name, folder, rtl=RTL, plusargs=()):
    """Compile and run one Icarus bench, and return its count and its log."""
    work = Path(folder) / bench
    work.mkdir(parents=True, exist_ok=True)
    image = work / f"{bench}.vvp"
    sources = [str(rtl), str(ROOT / "benches" / f"{bench}.sv")]
    try:
        compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), *sources],
                                  capture_output=True, text=True)
        if compiled.returncode != 0:
            raise BenchError(f"iverilog exited with {compiled.returncode}:\n{compiled.stderr}")
        simulated = subprocess.run(["vvp", "-n", str(image), *plusargs], cwd=work,
                                   capture_output=True, text=True)
    except FileNotFoundError as error:
        raise BenchError(f"tool missing: {error.filename}") from error

    log = simulated.stdout + simulated.stderr
    (work / f"{bench}.log").write_text(log)
    if simulated.returncode != 0:
        raise BenchError(f"vvp exited with {simulated.returncode}:\n{log}")
    return summary(simulated.stdout, name), log


def main(bench, name):
    try:
        count, log = run(bench, name, os.environ["SIGNOFF_DIR"])
    except (KeyError, BenchError) as error:
        print(f"{bench}.py: {error}", file=sys.stderr)
        return 1
    for line in log.splitlines():
        if line.startswith(("miss ", "unknown ")):
            print(line, file=sys.stderr)
    print(f"{name} = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main("sar_bench", "failures"))
