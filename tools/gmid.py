#!/usr/bin/env python3
"""gm/ID tables for the SKY130 core devices"""

import argparse
import csv
import math
import os
import re
import subprocess
import sys
import threading
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "gmid"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = "sky130A"
NGSPICE = os.environ.get("NGSPICE", "ngspice")

CORNERS = ("tt", "ss", "ff")
DEFAULT_TEMP = 27.0
DEFAULT_WIDTH = 5.0
MINIMUM_WIDTH = 0.42

VGS_STOP = 1.8
VGS_STEP = 0.01
VDS_HIGH = 0.9
VDS_LOW = 0.3
VDS_START = 0.05
VDS_STOP = 1.2
VDS_STEP = 0.01
GM_ID_TARGETS = (10.0, 12.5, 15.0)
RUN_TIMEOUT = 900

# device, polarity, lengths at the nominal width, extra (width, length) pairs
# Narrow PMOS fall into other model bins, so they get their own curves.
DEVICES = {
    "nfet_01v8": ("n", (0.15, 0.5, 1, 2, 4, 8), ()),
    "pfet_01v8": ("p", (0.15, 0.5, 1, 2, 4, 8), ((1, 4), (1, 8), (1.2, 8))),
    "pfet_01v8_lvt": ("p", (0.35, 0.5, 1, 2, 4), ((1, 4),)),
}

TABLE_COLUMNS = (
    "device", "corner", "temp_c", "w_um", "l_um", "vds_v", "vgs_v", "id_a", "id_w_a_um",
    "gm_s", "gm_id", "gds_s", "gm_gds", "cgg_f", "cgg_w_f_um", "ft_hz", "vth_v", "vdsat_v",
)
OUTPUT_COLUMNS = (
    "device", "corner", "temp_c", "w_um", "l_um", "gm_id_target", "vgs_v", "vds_v", "id_a",
    "id_ratio", "gds_s", "va_v",
)
TEXT_COLUMNS = ("device", "corner")
MODEL_PARAMETERS = ("id", "gm", "gds", "vth", "vdsat", "cgg", "cgso", "cgdo", "cgbo")

# quantities interpolated on a log scale
LOG_QUANTITIES = ("id_a", "id_w_a_um", "gm_s", "gds_s", "ft_hz")

_cache = {}


class TableError(RuntimeError):
    pass


class SimulationError(RuntimeError):
    pass


def short_name(device):
    name = device.removeprefix("sky130_fd_pr__")
    if name not in DEVICES:
        raise ValueError(f"unknown device {device}: use one of {', '.join(DEVICES)}")
    return name


def library_path(pdk_root=PDK_ROOT, kit=KIT):
    return Path(pdk_root) / kit / "libs.tech" / "combined" / "sky130.lib.spice"


def table_path(device, corner, directory=None, kind="vgs"):
    directory = Path(directory) if directory else BUILD
    suffix = "" if kind == "vgs" else "_vds"
    return directory / f"{short_name(device)}_{corner}{suffix}.csv"


def format_number(value):
    return f"{value:.6g}"


# Sweep plan


class Instance:
    def __init__(self, index, device, width, length):
        self.index = index
        self.device = device
        self.polarity = DEVICES[device][0]
        self.width = float(width)
        self.length = float(length)

    @property
    def name(self):
        return f"x{self.index}"

    @property
    def gate(self):
        return f"g{self.index}"

    def parameter(self, quantity):
        return f"@m.{self.name}.msky130_fd_pr__{self.device}[{quantity}]"


def geometries(device):
    _, lengths, extras = DEVICES[short_name(device)]
    return [(DEFAULT_WIDTH, length) for length in lengths] + list(extras)


def sweep_plan(devices=None):
    plan = []
    for device in devices or DEVICES:
        for width, length in geometries(device):
            plan.append(Instance(len(plan) + 1, short_name(device), width, length))
    return plan


def target_label(item, target):
    return f"vgs{item.index}_{target * 10:.0f}"


def raw_name(corner, kind, value):
    return f"{corner}_{kind}_{value:g}.raw"


def write_deck(corner, temp, plan, library=None):
    library = library or library_path()
    lines = [
        f"* gm/ID sweeps, {KIT} {corner} at {temp:g} C",
        f".lib {library} {corner}",
        f".temp {temp:g}",
        "",
        "* shared gate and drain, mirrored for the PMOS",
        "vgate gate 0 dc 0",
        f"vdrain drain 0 dc {VDS_HIGH:g}",
        "egatep gatep 0 gate 0 -1",
        "edrainp drainp 0 drain 0 -1",
    ]

    # devices side by side, each behind its own gate offset
    for item in plan:
        w, l = item.width, item.length
        geometry = f"w={w:g} l={l:g} ad={0.29 * w:.4g} as={0.29 * w:.4g} pd={2 * (w + 0.29):.4g} ps={2 * (w + 0.29):.4g}"
        lines.append("")
        lines.append(f"* {item.device} W={w:g} L={l:g}")
        if item.polarity == "n":
            lines.append(f"voffset{item.index} {item.gate} gate dc 0")
            lines.append(f"{item.name} drain {item.gate} 0 0 sky130_fd_pr__{item.device} {geometry}")
        else:
            lines.append(f"voffset{item.index} gatep {item.gate} dc 0")
            lines.append(f"{item.name} drainp {item.gate} 0 0 sky130_fd_pr__{item.device} {geometry}")

    lines += ["", ".control", "set num_threads=1", "set filetype=ascii", "save v(gate) v(drain)"]
    for item in plan:
        saved = [f"v({item.gate})"] + [item.parameter(q) for q in MODEL_PARAMETERS]
        lines.append("save " + " ".join(saved))

    # transfer sweeps, high drain voltage first for the gate offsets below
    for vds in (VDS_HIGH, VDS_LOW):
        lines += [
            "",
            f"echo gmid: sweeping {' '.join(DEVICES)} at {corner}: VGS 0 to {VGS_STOP:g} V at VDS {vds:g} V",
            f"alter vdrain dc={vds:g}",
            f"dc vgate 0 {VGS_STOP:g} {VGS_STEP:g}",
            f"write {raw_name(corner, 'vgs', vds)}",
        ]
        if vds != VDS_HIGH:
            continue
        for item in plan:
            gm, drain = item.parameter("gm"), item.parameter("id")
            lines.append(f"let gmid{item.index} = abs({gm}/{drain})")
        # A device that never reaches a target keeps the zero offset, and its search fails in the log.
        for target in GM_ID_TARGETS:
            for item in plan:
                label = target_label(item, target)
                lines.append(f"let {label} = 0")
                lines.append(f"meas dc {label} find v(gate) when gmid{item.index}={target:g} cross=last")
                lines.append(f'set {label} = "$&{label}"')

    # output sweeps at fixed gate voltages
    lines += ["", "alter vgate dc=0"]
    for target in GM_ID_TARGETS:
        lines += ["", f"echo gmid: sweeping VDS {VDS_START:g} to {VDS_STOP:g} V at gm/ID {target:g}"]
        for item in plan:
            lines.append(f"alter voffset{item.index} dc=${target_label(item, target)}")
        lines += [
            f"dc vdrain {VDS_START:g} {VDS_STOP:g} {VDS_STEP:g}",
            f"write {raw_name(corner, 'vds', target)}",
        ]

    lines += ["", "echo gmid: done", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


# ngspice run and raw files


def read_raw(path):
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path}: raw file missing")
    lines = path.read_text().splitlines()
    header, names, values_at = {}, [], None
    for number, line in enumerate(lines):
        if line.startswith("Variables:"):
            count = int(header["No. Variables"])
            for entry in lines[number + 1:number + 1 + count]:
                names.append(entry.split("\t")[2] if "\t" in entry else entry.split()[1])
            values_at = number + 1 + count
            break
        key, _, value = line.partition(":")
        header[key.strip()] = value.strip()
    if values_at is None or lines[values_at].strip() != "Values:":
        raise SimulationError(f"{path}: not an ASCII raw file")

    points = int(header["No. Points"])
    numbers = []
    for line in lines[values_at + 1:]:
        fields = line.split()
        if fields:
            numbers.append(float(fields[-1]))
    if len(numbers) != points * len(names):
        raise SimulationError(f"{path}: expected {points * len(names)} values, found {len(numbers)}")
    data = np.array(numbers).reshape(points, len(names))

    vectors = {}
    for column, name in enumerate(names):
        # ngspice wraps saved device quantities in i() or v()
        if name[:2] in ("i(", "v(") and name[2:3] == "@":
            name = name[2:-1]
        vectors[name] = data[:, column]
    return vectors


def run_ngspice(deck_path, log_path, timeout=RUN_TIMEOUT):
    directory = deck_path.parent
    (directory / ".spiceinit").write_text("set num_threads=1\n")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    problems = []
    with open(log_path, "w") as log:
        process = subprocess.Popen(
            [NGSPICE, "-b", deck_path.name], cwd=directory, env=environment,
            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
        )
        watchdog = threading.Timer(timeout, process.kill)
        watchdog.start()
        for line in process.stdout:
            log.write(line)
            text = line.strip()
            if text.startswith("gmid: "):
                print(text[6:], flush=True)
            lowered = text.lower()
            if "error" in lowered or "failed" in lowered or "not available" in lowered:
                problems.append(text)
        code = process.wait()
        timed_out = not watchdog.is_alive()
        watchdog.cancel()
    if timed_out:
        raise SimulationError(f"ngspice ran past {timeout} s on {deck_path}")
    if code != 0:
        raise SimulationError(f"ngspice exited with {code}, see {log_path}")
    return problems


# Tables from the raw files


def transfer_rows(vectors, plan, corner, temp):
    rows = []
    drain = np.abs(vectors["v(drain)"])
    for item in plan:
        gate = np.abs(vectors[f"v({item.gate})"])
        q = {name: np.abs(vectors[item.parameter(name)]) for name in ("id", "gm", "gds", "vth", "vdsat")}
        # The model's cgg leaves out the overlap capacitance, which the driver still sees.
        cgg = vectors[item.parameter("cgg")] + sum(
            vectors[item.parameter(name)] for name in ("cgso", "cgdo", "cgbo"))
        for k in range(len(gate)):
            rows.append({
                "device": item.device, "corner": corner, "temp_c": temp,
                "w_um": item.width, "l_um": item.length, "vds_v": drain[k], "vgs_v": gate[k],
                "id_a": q["id"][k], "id_w_a_um": q["id"][k] / item.width,
                "gm_s": q["gm"][k], "gm_id": q["gm"][k] / q["id"][k],
                "gds_s": q["gds"][k], "gm_gds": q["gm"][k] / q["gds"][k],
                "cgg_f": cgg[k], "cgg_w_f_um": cgg[k] / item.width,
                "ft_hz": q["gm"][k] / (2 * math.pi * cgg[k]),
                "vth_v": q["vth"][k], "vdsat_v": q["vdsat"][k],
            })
    return rows


def reaches(vectors, item, target):
    """True when the gm/ID falls through the target on the way to full gate drive."""
    gm_id = np.abs(vectors[item.parameter("gm")] / vectors[item.parameter("id")])
    return bool(np.max(gm_id) >= target > gm_id[-1])


def output_rows(vectors, plan, corner, temp, target):
    rows = []
    drain = np.abs(vectors["v(drain)"])
    for item in plan:
        gate = np.abs(vectors[f"v({item.gate})"])
        current = np.abs(vectors[item.parameter("id")])
        gds = np.abs(vectors[item.parameter("gds")])
        gm = np.abs(vectors[item.parameter("gm")])
        reference = np.interp(VDS_HIGH, drain, current)

        # check the gate search, which leaves VGS at zero where it fails
        achieved = np.interp(VDS_HIGH, drain, gm / current)
        if abs(achieved - target) > 0.02 * target:
            raise SimulationError(
                f"{item.device} W={item.width:g} L={item.length:g}: gm/ID {achieved:.3g} at "
                f"VDS {VDS_HIGH:g} V, wanted {target:g}")
        for k in range(len(drain)):
            rows.append({
                "device": item.device, "corner": corner, "temp_c": temp,
                "w_um": item.width, "l_um": item.length, "gm_id_target": target,
                "vgs_v": gate[k], "vds_v": drain[k], "id_a": current[k],
                "id_ratio": current[k] / reference, "gds_s": gds[k], "va_v": current[k] / gds[k],
            })
    return rows


def write_table(path, columns, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(columns)
        for row in rows:
            writer.writerow([row[c] if c in TEXT_COLUMNS else format_number(row[c]) for c in columns])


def build(corner, temp=DEFAULT_TEMP, directory=None, library=None):
    if corner not in CORNERS:
        raise ValueError(f"unknown corner {corner}: use one of {', '.join(CORNERS)}")
    directory = Path(directory) if directory else BUILD
    directory.mkdir(parents=True, exist_ok=True)
    library = Path(library) if library else library_path()
    if not library.is_file():
        raise SimulationError(f"model library {library} missing")

    # deck
    plan = sweep_plan()
    deck_path = directory / f"gmid_{corner}.sp"
    deck_path.write_text(write_deck(corner, temp, plan, library))
    # a failed build must not leave the previous tables behind
    stale = list(directory.glob(f"{corner}_*.raw"))
    stale += [table_path(device, corner, directory, kind) for device in DEVICES for kind in ("vgs", "vds")]
    for path in stale:
        path.unlink(missing_ok=True)
    print(f"wrote {deck_path} with {len(plan)} devices", flush=True)

    # simulation
    start = time.monotonic()
    log_path = directory / f"gmid_{corner}.log"
    problems = run_ngspice(deck_path, log_path)
    print(f"ngspice took {time.monotonic() - start:.1f} s", flush=True)

    # targets out of reach
    vectors = read_raw(directory / raw_name(corner, "vgs", VDS_HIGH))
    unreached = set()
    for target in GM_ID_TARGETS:
        for item in plan:
            if not reaches(vectors, item, target):
                unreached.add(target_label(item, target))
                print(f"{item.device} W={item.width:g} L={item.length:g} never reaches gm/ID {target:g}"
                      f" at VDS {VDS_HIGH:g} V, so it has no output curve there", flush=True)
    unexpected = [line for line in problems
                  if not set(re.findall(r"\bvgs\d+_\d+\b", line)) & unreached]
    if unexpected:
        raise SimulationError(f"ngspice reported problems, see {log_path}:\n  " + "\n  ".join(unexpected[:10]))

    # tables
    transfer, output = [], []
    for vds in (VDS_HIGH, VDS_LOW):
        vectors = read_raw(directory / raw_name(corner, "vgs", vds))
        transfer += transfer_rows(vectors, plan, corner, temp)
    for target in GM_ID_TARGETS:
        vectors = read_raw(directory / raw_name(corner, "vds", target))
        reached = [item for item in plan if target_label(item, target) not in unreached]
        output += output_rows(vectors, reached, corner, temp, target)
    for device in DEVICES:
        path = table_path(device, corner, directory)
        write_table(path, TABLE_COLUMNS, [r for r in transfer if r["device"] == device])
        write_table(table_path(device, corner, directory, "vds"), OUTPUT_COLUMNS,
                    [r for r in output if r["device"] == device])
        print(f"wrote {path.name} and {path.stem}_vds.csv", flush=True)
    _cache.clear()


# Table reading


def load_table(device, corner="tt", directory=None, kind="vgs"):
    path = table_path(device, corner, directory, kind)
    columns = TABLE_COLUMNS if kind == "vgs" else OUTPUT_COLUMNS
    if not path.is_file():
        raise TableError(f"no table {path}: build it with python3 tools/gmid.py build --corner {corner}")
    stamp = path.stat().st_mtime_ns
    if path in _cache and _cache[path][0] == stamp:
        return _cache[path][1]

    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines:
        raise TableError(f"{path}: empty file")
    header = [name.strip() for name in lines[0]]
    missing = [name for name in columns if name not in header]
    if missing:
        raise TableError(f"{path}: header lacks {', '.join(missing)}")

    values = {name: [] for name in columns}
    for number, fields in enumerate(lines[1:], start=2):
        if not fields:
            continue
        if len(fields) != len(header):
            raise TableError(f"{path} line {number}: {len(fields)} fields, header has {len(header)}")
        for name in columns:
            text = fields[header.index(name)].strip()
            if name in TEXT_COLUMNS:
                values[name].append(text)
                continue
            try:
                values[name].append(float(text))
            except ValueError:
                raise TableError(f"{path} line {number}: {name} is {text!r}, not a number") from None
    if not values[columns[0]]:
        raise TableError(f"{path}: no data rows")

    table = {name: np.array(v) if name not in TEXT_COLUMNS else v for name, v in values.items()}
    for name in columns:
        if name not in TEXT_COLUMNS and not np.all(np.isfinite(table[name])):
            raise TableError(f"{path}: {name} has values that are not finite")
    wrong = set(table["device"]) - {short_name(device)}
    if wrong:
        raise TableError(f"{path}: holds rows of {', '.join(sorted(wrong))}")
    _cache[path] = (stamp, table)
    return table


def _match(values, wanted, label, where):
    available = sorted(set(values.tolist()))
    for value in available:
        if math.isclose(value, wanted, rel_tol=1e-6, abs_tol=1e-9):
            return value
    raise ValueError(f"{where}: no {label} {wanted:g}, table has {', '.join(f'{v:g}' for v in available)}")


def _nearest_width(widths, wanted):
    wanted = DEFAULT_WIDTH if wanted is None else wanted
    return min(set(widths.tolist()), key=lambda w: abs(math.log(w / wanted)))


def select(table, length, vds=VDS_HIGH, width=None, where="table"):
    """Rows of one curve, sorted by VGS; the width snaps to the nearest one swept at that L."""
    length = _match(table["l_um"], length, "L", where)
    at_length = np.isclose(table["l_um"], length)
    keep = at_length & np.isclose(table["w_um"], _nearest_width(table["w_um"][at_length], width))
    vds = _match(table["vds_v"][keep], vds, "VDS", where)
    keep &= np.isclose(table["vds_v"], vds)
    order = np.argsort(table["vgs_v"][keep])
    return {name: np.asarray(column)[keep][order] for name, column in table.items()}


def _crossing(curve, key, value, where, label):
    """Interpolate every column where the key column crosses the value for the last time."""
    x = curve[key]
    falling = key == "gm_id"
    beyond = np.flatnonzero(x >= value if falling else x <= value)
    if not beyond.size or (beyond[-1] == len(x) - 1 and x[-1] != value):
        low, high = (x[-1], np.max(x)) if falling else (x[0], x[-1])
        raise ValueError(f"{where}: {label} {value:.4g} outside {low:.4g} to {high:.4g}")
    k = min(int(beyond[-1]), len(x) - 2)
    if x[k + 1] == x[k]:
        fraction = 1.0
    elif key in LOG_QUANTITIES:
        fraction = math.log(value / x[k]) / math.log(x[k + 1] / x[k])
    else:
        fraction = (value - x[k]) / (x[k + 1] - x[k])

    result = {}
    for name, column in curve.items():
        if name in TEXT_COLUMNS:
            result[name] = column[k]
        elif name in LOG_QUANTITIES:
            result[name] = float(column[k] * (column[k + 1] / column[k]) ** fraction)
        else:
            result[name] = float(column[k] + fraction * (column[k + 1] - column[k]))
    return result


def at_gm_id(curve, gm_id, where="curve"):
    """Operating point at a gm/ID, on the strong inversion side of the last crossing."""
    return _crossing(curve, "gm_id", gm_id, where, "gm/ID")


def at_current_density(curve, id_w, where="curve"):
    return _crossing(curve, "id_w_a_um", id_w, where, "ID/W (A/um)")


def lookup(device, length, gm_id, corner="tt", vds=VDS_HIGH, width=None, directory=None):
    """Operating point at a gm/ID: id_w_a_um, gm_gds, cgg_w_f_um, vgs_v, vdsat_v and the rest."""
    table = load_table(device, corner, directory)
    where = f"{short_name(device)} {corner} L={length:g}"
    return at_gm_id(select(table, length, vds, width, where), gm_id, where)


def size(device, length, gm_id, current, corner="tt", vds=VDS_HIGH, directory=None):
    """Width in um that carries the current at the gm/ID, refined once on the nearest swept width."""
    width = current / lookup(device, length, gm_id, corner, vds, None, directory)["id_w_a_um"]
    return current / lookup(device, length, gm_id, corner, vds, width, directory)["id_w_a_um"]


def bias(device, length, width, current, corner="tt", vds=VDS_HIGH, directory=None):
    """Operating point of a device of the given width at the given current."""
    table = load_table(device, corner, directory)
    where = f"{short_name(device)} {corner} L={length:g}"
    curve = select(table, length, vds, width, where)
    point = at_current_density(curve, current / width, where)
    point["w_table_um"] = point["w_um"]
    point["w_um"] = width
    return point


def output_curve(device, length, gm_id=GM_ID_TARGETS[0], corner="tt", width=None, directory=None):
    table = load_table(device, corner, directory, "vds")
    where = f"{short_name(device)} {corner} output"
    gm_id = _match(table["gm_id_target"], gm_id, "gm/ID target", where)
    keep = np.isclose(table["gm_id_target"], gm_id)
    length = _match(table["l_um"][keep], length, "L", where)
    keep &= np.isclose(table["l_um"], length)
    keep &= np.isclose(table["w_um"], _nearest_width(table["w_um"][keep], width))
    order = np.argsort(table["vds_v"][keep])
    return {name: np.asarray(column)[keep][order] for name, column in table.items()}


def mirror_error(curve, low=0.25, high=0.75, reference=0.6):
    """Current change over a drain swing and the worst ratio error against a diode at the reference VDS."""
    vds, current = curve["vds_v"], curve["id_a"]
    at_reference = np.interp(reference, vds, current)
    inside = (vds >= low - 1e-9) & (vds <= high + 1e-9)
    span = (np.interp(high, vds, current) - np.interp(low, vds, current)) / at_reference
    worst = float(np.max(np.abs(current[inside] / at_reference - 1)))
    return span, worst


# Reports


def corner_report(corner="tt", directory=None):
    print(f"\n{corner}: Early voltage of nfet_01v8, W = {DEFAULT_WIDTH:g} um")
    print("  L um  gm/ID  VGS V   VA(0.6) V  ID(0.25)/ID(0.9)  ID(1.2)/ID(0.9)  dI/I 0.25-0.75  worst vs 0.6 V")
    for length in DEVICES["nfet_01v8"][1]:
        for gm_id in GM_ID_TARGETS:
            curve = reported_curve("nfet_01v8", length, gm_id, corner, DEFAULT_WIDTH, directory)
            if curve is None:
                print(f"  {length:4g}  {gm_id:5.1f}  not reached")
                continue
            span, worst = mirror_error(curve)
            va = np.interp(0.6, curve["vds_v"], curve["va_v"])
            ratio_low = np.interp(0.25, curve["vds_v"], curve["id_ratio"])
            ratio_high = np.interp(1.2, curve["vds_v"], curve["id_ratio"])
            verdict = "ok" if worst <= 0.01 else "over 1%"
            print(f"  {length:4g}  {gm_id:5.1f}  {curve['vgs_v'][0]:.3f}  {va:9.1f}  {ratio_low:16.4f}"
                  f"  {ratio_high:15.4f}  {100 * span:13.2f}%  {100 * worst:6.2f}% {verdict}")

    print(f"\n{corner}: Early voltage at gm/ID = 10, all devices")
    for device in DEVICES:
        for width, length in geometries(device):
            label = f"  {device:14s} W={width:<4g} L={length:<5g}"
            curve = reported_curve(device, length, 10.0, corner, width, directory)
            if curve is None:
                print(f"{label} not reached")
                continue
            va = np.interp(0.6, curve["vds_v"], curve["va_v"])
            print(f"{label} VGS {curve['vgs_v'][0]:.3f} V  VA(0.6 V) {va:7.1f} V")


def reported_curve(device, length, gm_id, corner, width, directory):
    """Output curve of exactly this device, or None where its gm/ID never reached the target."""
    try:
        curve = output_curve(device, length, gm_id, corner, width, directory)
    except ValueError:
        return None
    return curve if math.isclose(curve["w_um"][0], width) else None


SUMMARY_LENGTHS = {"nfet_01v8": (1, 4, 8), "pfet_01v8": (1, 4, 8), "pfet_01v8_lvt": (0.5, 1, 4)}


def summary(corners=CORNERS, directory=None):
    print("device          corner  T C   L um  vth V   ID/W@8 uA/um  ID/W@15 uA/um  gm/gds@8")
    for device, lengths in SUMMARY_LENGTHS.items():
        for corner in corners:
            for length in lengths:
                low = lookup(device, length, 8, corner, directory=directory)
                high = lookup(device, length, 15, corner, directory=directory)
                print(f"{device:14s}  {corner:6s}  {low['temp_c']:4g}  {length:4g}  {high['vth_v']:.3f}"
                      f"  {1e6 * low['id_w_a_um']:12.3g}  {1e6 * high['id_w_a_um']:13.3g}  {low['gm_gds']:8.1f}")

    width, length, current = 1.2, 8, 0.2e-6
    print(f"\npfet_01v8 W={width:g} L={length:g} at {1e6 * current:g} uA, VDS {VDS_HIGH:g} V")
    for corner in corners:
        point = bias("pfet_01v8", length, width, current, corner, directory=directory)
        print(f"  {corner}  |VGS| {point['vgs_v']:.3f} V  vdsat {point['vdsat_v']:.3f} V"
              f"  gm/ID {point['gm_id']:.1f}  vth {point['vth_v']:.3f} V  (curve W={point['w_table_um']:g})")


def show(device, length, gm_id, corner, vds, width, current, directory=None):
    if current is not None:
        width = size(device, length, gm_id, current, corner, vds, directory)
    point = lookup(device, length, gm_id, corner, vds, width, directory)
    print(f"{short_name(device)} {corner} {point['temp_c']:g} C  L={length:g} um  VDS={vds:g} V"
          f"  gm/ID={gm_id:g} (curve W={point['w_um']:g} um)")
    print(f"  VGS      {point['vgs_v']:.4f} V")
    print(f"  vth      {point['vth_v']:.4f} V")
    print(f"  vdsat    {point['vdsat_v']:.4f} V")
    print(f"  ID/W     {1e6 * point['id_w_a_um']:.4g} uA/um")
    print(f"  gm/gds   {point['gm_gds']:.4g}")
    print(f"  Cgg/W    {1e15 * point['cgg_w_f_um']:.4g} fF/um")
    print(f"  fT       {point['ft_hz'] / 1e6:.4g} MHz")
    if current is not None:
        note = f" (below the {MINIMUM_WIDTH:g} um minimum)" if width < MINIMUM_WIDTH else ""
        print(f"  W        {width:.4g} um for {1e6 * current:.4g} uA{note}")
        print(f"  gm       {1e6 * gm_id * current:.4g} uS")
        print(f"  gds      {1e9 * gm_id * current / point['gm_gds']:.4g} nS")
        print(f"  Cgg      {1e15 * point['cgg_w_f_um'] * width:.4g} fF")


def show_bias(device, length, width, current, corner, vds, directory=None):
    point = bias(device, length, width, current, corner, vds, directory)
    print(f"{short_name(device)} {corner} {point['temp_c']:g} C  W={width:g} um  L={length:g} um"
          f"  VDS={vds:g} V  ID={1e6 * current:.4g} uA (curve W={point['w_table_um']:g} um)")
    print(f"  VGS      {point['vgs_v']:.4f} V")
    print(f"  vth      {point['vth_v']:.4f} V")
    print(f"  vdsat    {point['vdsat_v']:.4f} V")
    print(f"  gm/ID    {point['gm_id']:.4g}")
    print(f"  gm/gds   {point['gm_gds']:.4g}")
    print(f"  Cgg      {1e15 * point['cgg_w_f_um'] * width:.4g} fF")


def main(argv=None):
    parser = argparse.ArgumentParser(description="gm/ID tables of the sky130 core devices")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("build", help="sweep one corner with ngspice and write the tables")
    command.add_argument("--corner", choices=CORNERS, default="tt")
    command.add_argument("--temp", type=float, default=DEFAULT_TEMP)

    command = commands.add_parser("show", help="print the operating point at a gm/ID")
    command.add_argument("device")
    command.add_argument("length", type=float, metavar="L")
    command.add_argument("gm_id", type=float, metavar="GMID")
    command.add_argument("--current", type=float, help="drain current in A, to size W")
    command.add_argument("--width", type=float, help="pick the curve nearest this W in um")
    command.add_argument("--corner", choices=CORNERS, default="tt")
    command.add_argument("--vds", type=float, default=VDS_HIGH)

    command = commands.add_parser("bias", help="print the operating point of a W and L at a current")
    command.add_argument("device")
    command.add_argument("length", type=float, metavar="L")
    command.add_argument("width", type=float, metavar="W")
    command.add_argument("current", type=float, metavar="ID", help="drain current in A")
    command.add_argument("--corner", choices=CORNERS, default="tt")
    command.add_argument("--vds", type=float, default=VDS_HIGH)

    command = commands.add_parser("report", help="print the Early voltage results of one corner")
    command.add_argument("--corner", choices=CORNERS, default="tt")

    command = commands.add_parser("summary", help="print the summary over the built corners")
    command.add_argument("--corner", choices=CORNERS, action="append")

    arguments = parser.parse_args(argv)
    if arguments.command == "show" and arguments.current is not None and arguments.width is not None:
        parser.error("show takes --current or --width, not both")
    try:
        if arguments.command == "build":
            start = time.monotonic()
            build(arguments.corner, arguments.temp)
            corner_report(arguments.corner)
            print(f"\nbuilt {arguments.corner} at {arguments.temp:g} C in {time.monotonic() - start:.1f} s")
        elif arguments.command == "show":
            show(arguments.device, arguments.length, arguments.gm_id, arguments.corner,
                 arguments.vds, arguments.width, arguments.current)
        elif arguments.command == "bias":
            show_bias(arguments.device, arguments.length, arguments.width, arguments.current,
                      arguments.corner, arguments.vds)
        elif arguments.command == "report":
            corner_report(arguments.corner)
        else:
            summary(tuple(arguments.corner or CORNERS))
    except (TableError, SimulationError, ValueError) as error:
        print(f"gmid: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
