# ==============================================================================
# records.py   runs outside CI: crossings and static transfer
# ==============================================================================

import csv
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FOLDER = ROOT / "build" / "records"
CONFIG = FOLDER / "records.toml"
BENCHES = ("headroom", "fvf_loop", "settle", "track_hold")
STATIC_CORNERS = ("tt", "slow_cold")
WORKERS = os.cpu_count() or 4

# name: process, supply, temperature, passives
CROSSINGS = {
    "ff_hot_low":    ("ff", 1.14, 125, None),
    "tt_hot_low":    ("tt", 1.14, 125, None),
    "tt_hot_high":   ("tt", 1.26, 125, None),
    "sf_cold_low":   ("sf", 1.14, -40, None),
    "sf_cold_high":  ("sf", 1.26, -40, None),
    "sf_hot_low":    ("sf", 1.14, 125, None),
    "sf_hot_high":   ("sf", 1.26, 125, None),
    "fs_cold_low":   ("fs", 1.14, -40, None),
    "fs_cold_high":  ("fs", 1.26, -40, None),
    "fs_hot_low":    ("fs", 1.14, 125, None),
    "fs_hot_high":   ("fs", 1.26, 125, None),
    "ss_low_rc":     ("ss", 1.14, 125, "bcs"),
    "ff_high_rc":    ("ff", 1.26, -40, "wcs"),
}


def write_config():
    lines = ['include = "signoff/ilium_track.toml"', "",
             "[[bench]]", 'name = "static_transfer"', 'deck = "benches/static_transfer.sp"',
             'post = "python3 benches/post_static_transfer.py"', ""]
    for name, (process, vdd, temp, passives) in CROSSINGS.items():
        lines += ["[[corner]]", f'name    = "{name}"', f'process = "{process}"', f"vdd     = {vdd}",
                  f"temp    = {temp}"]
        if passives:
            lines += [f'res     = "{passives}"', f'cap     = "{passives}"', f'hbt     = "{passives}"']
        lines += ["params  = {vddhv = 3.3}", ""]
    FOLDER.mkdir(parents=True, exist_ok=True)
    CONFIG.write_text("\n".join(lines))


def run(case):
    corner, bench = case
    out = FOLDER / f"{corner}.{bench}"
    command = ["signoff", "sim", str(CONFIG.relative_to(ROOT)), bench, "--corner", corner,
               "--samples", "0", "--out", str(out.relative_to(ROOT)), "-j", "1"]

    # The hot rows carry their own temperature and supply, which the
    # crossing's replace, so each bench runs at the crossing alone. The
    # headroom row keeps its two supplies.
    if corner in CROSSINGS:
        _, vdd, temp, _ = CROSSINGS[corner]
        command += ["--at", f"temp={temp}"]
        if bench != "headroom":
            command += ["--at", f"vdd={vdd}"]

    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (FOLDER / f"{corner}.{bench}.log").write_text(done.stdout + done.stderr)
    table = out / "spec" / "values.csv"
    if not table.exists():
        return corner, bench, [("no result", "", "", "")]
    with table.open() as handle:
        rows = [(row["row"], row["where"], row["value"], row["unit"]) for row in csv.DictReader(handle)]
    return corner, bench, rows or [("no result", "", "", "")]


def figures(corner, bench):
    log = (FOLDER / f"{corner}.{bench}.log").read_text()
    line = next((line for line in log.splitlines() if line.startswith(f"{bench} {corner}")), "")
    return line.split(": ", 1)[-1]


def crossings():
    cases = [(corner, bench) for corner in CROSSINGS for bench in BENCHES]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(run, cases))

    lines = ["| Crossing | Bench | Row | Where | Value | Unit |", "|---|---|---|---|---|---|"]
    for corner, bench, rows in results:
        for row, where, value, unit in rows:
            lines.append(f"| {corner} | {bench} | {row} | {where} | {value} | {unit} |")
    (FOLDER / "crossings.md").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return results


def static():
    results = [run((corner, "static_transfer")) for corner in STATIC_CORNERS]
    for corner, bench, _ in results:
        print(f"{corner}: {figures(corner, bench)}")
    return results


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in ("crossings", "static"):
        sys.exit("usage: records.py crossings|static")
    write_config()
    results = crossings() if sys.argv[1] == "crossings" else static()
    if any(not (FOLDER / f"{corner}.{bench}" / "spec" / "values.csv").exists() for corner, bench, _ in results):
        sys.exit("records: some runs gave no result; see build/records/*.log")


if __name__ == "__main__":
    main()
