# ==============================================================================
# sequencer.py   Icarus runs of the sequencer testbenches
# ==============================================================================

import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "logic" / "wake_sequencer.sv"
TESTBENCHES = ROOT / "logic" / "tb"
TIME_LIMIT = 600

# top module             figure
RUNS = (
    ("wake_sequencer_tb",       "failures"),
    ("wake_sequencer_reset_tb", "reset_unknown_outputs"),
)


class BenchError(Exception):
    pass


def read_figure(text, name):
    """Value of the single 'name = N' line of a testbench log."""
    lines = [line.strip() for line in text.splitlines() if line.split("=")[0].strip() == name]
    if not lines:
        raise BenchError(f"no '{name} = N' line in the log")
    if len(lines) > 1:
        raise BenchError(f"{len(lines)} lines give {name} in the log")
    match = re.fullmatch(rf"{re.escape(name)} = ([0-9]+)", lines[0])
    if match is None:
        raise BenchError(f"unreadable figure line '{lines[0]}'")
    return int(match.group(1))


def run(command, log, folder):
    try:
        result = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                text=True, timeout=TIME_LIMIT)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} took longer than {TIME_LIMIT} s") from None
    log.write_text(result.stdout)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}, see {log}")
    return result.stdout


def main():
    if os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"])
        folder.mkdir(parents=True, exist_ok=True)
    else:
        folder = Path(tempfile.mkdtemp(prefix="sequencer_"))
        print(f"sequencer.py: SIGNOFF_DIR is not set, working in {folder}", file=sys.stderr)

    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")

    # Compile and run
    figures = []
    for top, name in RUNS:
        image = folder / f"{top}.vvp"
        run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(image), str(TESTBENCHES / f"{top}.sv"), str(RTL)],
            folder / f"{top}_compile.log", folder)
        if not image.is_file():
            raise BenchError(f"iverilog wrote no {image}")
        text = run(["vvp", "-n", str(image)], folder / f"{top}.log", folder)
        figures.append((name, read_figure(text, name)))

    # Figures only once both runs have finished
    for name, value in figures:
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        sys.exit(f"sequencer.py: {error}")
