#!/usr/bin/env python3
"""Run the macro's benches once at the crossed corners, outside CI."""

import argparse
import concurrent.futures
import csv
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "mendac.toml"
LIMITS = ROOT / "signoff" / "mendac.limits.toml"
OUT = ROOT / "build" / "crossed"
CONFIG_PATH = OUT / "crossed.toml"
# The linearity rows are judged over mismatch at the locked corners, so a nominal sweep is left out here
BENCHES = ("function", "fullscale", "rout", "wake", "wake_led", "powerdown", "supply", "settle", "biasload",
           "sequencing", "powerup", "skew", "skew_wake", "op")

# Rows of benches that take the range but have no half-range row of their own, run again with half_a high
HALF_COPIES = ("pd_out_tail", "pd_mid_peak", "pd_current", "wake_led_charge")

# name, process, vdda, temperature, res and cap, vddd
CROSSINGS = (
    ("ss_hv_cold", "ss", 1.89, 0, "high", 1.89),
    ("ff_lv_hot", "ff", 1.71, 70, "low", 1.71),
    ("ff_hv_cold", "ff", 1.89, 0, "low", 1.89),
    ("sf_lv_cold", "sf", 1.71, 0, None, 1.71),
    ("sf_hv_hot", "sf", 1.89, 70, None, 1.89),
    ("fs_lv_cold", "fs", 1.71, 0, None, 1.71),
    ("fs_hv_hot", "fs", 1.89, 70, None, 1.89),
    ("ss_rc_low", "ss", 1.71, 70, "low", 1.71),
    ("ff_rc_high", "ff", 1.89, 70, "high", 1.89),
    ("tt_vddd_high", "tt", 1.71, 27, None, 1.89),
    ("tt_vddd_low", "tt", 1.89, 27, None, 1.71),
)

ROW = re.compile(r"^row (\S+), (met|missed|not measured)[^:]*: (\S+)")


def corner_block(name, process, vdda, temp, rescap, vddd):
    lines = ["[[corner]]", f'name = "{name}"', f'process = "{process}"', f"vdd = {vdda:.2f}", f"temp = {temp}"]
    if rescap:
        lines += [f'res = "{rescap}"', f'cap = "{rescap}"']
    lines.append(f"params = {{vddd = {vddd:.2f}}}")
    return "\n".join(lines)


def unrestricted(text):
    """A limits or configuration text whose rows hold at any corner and take the nominal netlist."""
    text = re.sub(r"^(corners|samples|reason) = .*\n", "", text, flags=re.M)
    return text


def half_copy(text, name):
    """A copy of row name, renamed name_half and run with half_a high."""
    match = re.search(rf'^\[\[spec\]\]\nname = "{name}"\n.*?(?=\n\n|\n#|\Z)', text, flags=re.M | re.S)
    if match is None:
        raise SystemExit(f"crossed: row {name} is not in {CONFIG.relative_to(ROOT)} or its limits")
    block = match.group(0).replace(f'name = "{name}"', f'name = "{name}_half"')
    return block + "\nat = {half = 1}"


def write_config(path):
    """The locked rows and the project's benches and rows, at the crossed corners alone, with the rows of
    HALF_COPIES again in the half range."""
    limits = unrestricted(LIMITS.read_text())
    limits = re.sub(r"\[\[corner\]\].*?(?=\n# Main function)", "", limits, flags=re.S)
    limits += "\n" + "\n\n".join(corner_block(*crossing) for crossing in CROSSINGS) + "\n"
    (path.parent / "crossed.limits.toml").write_text(limits)
    config = unrestricted(CONFIG.read_text())
    config = config.replace('include = "signoff/mendac.limits.toml"', 'include = "build/crossed/crossed.limits.toml"')
    config += "\n# Half-range copies\n" + "\n\n".join(half_copy(config + limits, name) for name in HALF_COPIES) + "\n"
    path.write_text(config)


def run(corner, bench):
    folder = OUT / "runs" / f"{corner}.{bench}"
    command = ["signoff", "sim", str(CONFIG_PATH.relative_to(ROOT)), bench, "--corner", corner, "--samples", "0",
               "--out", str(folder.relative_to(ROOT))]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (OUT / "logs").mkdir(parents=True, exist_ok=True)
    (OUT / "logs" / f"{corner}.{bench}.log").write_text(result.stdout + result.stderr)
    rows = [match.groups() for match in map(ROW.match, result.stdout.splitlines()) if match]
    return corner, bench, result.returncode, rows



def table(path):
    """An rst list-table of every row at every crossing, from a results file."""
    with open(path) as handle:
        records = list(csv.DictReader(handle))
    corners = list(dict.fromkeys(record["corner"] for record in records))
    rows = list(dict.fromkeys(record["row"] for record in records if record["row"]))
    cells = {(record["corner"], record["row"]): record for record in records if record["row"]}
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Row"] + [f"     - {c}" for c in corners]
    for row in rows:
        lines.append(f"   * - {row}")
        for corner in corners:
            record = cells.get((corner, row))
            if record is None:
                lines.append("     - not run")
                continue
            value = f"{float(record['value']):.4g}" if record["value"] else ""
            mark = "" if record["status"] == "met" else f" ({record['status']})"
            lines.append(f"     - {value}{mark}")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--table", action="store_true", help="print the table of build/crossed/results.csv and stop")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--corners", nargs="*", default=[crossing[0] for crossing in CROSSINGS])
    parser.add_argument("--benches", nargs="*", default=list(BENCHES))
    args = parser.parse_args()
    if args.table:
        print(table(OUT / "results.csv"))
        return 0

    # Write the throw-away configuration
    OUT.mkdir(parents=True, exist_ok=True)
    write_config(CONFIG_PATH)
    print(f"wrote {CONFIG_PATH.relative_to(ROOT)}", flush=True)

    # Run every bench at every crossing, one run folder a worker
    jobs = [(corner, bench) for corner in args.corners for bench in args.benches]
    results = []
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        for corner, bench, code, rows in pool.map(lambda job: run(*job), jobs):
            status = "ok" if rows else f"no rows (exit {code})"
            print(f"{corner:14s} {bench:10s} {status} " + " ".join(f"{r[0]}={r[2]}({r[1]})" for r in rows),
                  flush=True)
            results.append((corner, bench, code, rows))

    # Write one line a row and crossing
    with open(OUT / "results.csv", "w") as handle:
        handle.write("corner,bench,row,status,value\n")
        for corner, bench, code, rows in results:
            if not rows:
                handle.write(f"{corner},{bench},,no rows (exit {code}),\n")
            for row, status, value in rows:
                handle.write(f"{corner},{bench},{row},{status},{value}\n")
    missed = [(c, b, r) for c, b, code, rows in results for r, status, _ in rows if status != "met"]
    empty = [(c, b) for c, b, code, rows in results if not rows]
    print(f"wrote {(OUT / 'results.csv').relative_to(ROOT)}: {len(missed)} rows not met, {len(empty)} runs without rows")
    return 1 if missed or empty else 0


if __name__ == "__main__":
    sys.exit(main())
