#!/usr/bin/env python3
"""Model bench: cell currents of both ranges from one transistor deck, then the model against its sweep"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tools.linearity import LinearityError, analyse  # noqa: E402
from tools.model import (CELLS, CODES, WEIGHTS, ModelError, half_range, named_half, read_table,  # noqa: E402
                         unit_sigma)

BENCH = ROOT / "benches" / "model"
CORE = ROOT / "spice" / "mendac_core.spice"
OSDI = ROOT / "build" / "model" / "mendac.osdi"
VREF = 0.8
FORCED = (0.2, 1.0)

# gmin stepping factors, tried in turn where a point fails to converge. Each sweep steps every point from the one
# before, and only its first point and a point whose step fails are solved from scratch, where the factor that
# converges depends on the code and the mismatch draw.
GMIN_FACTORS = (1000, 100, 10)

# Newton iterations that a point of a sweep may take from the point before, as in linearity.sp
STEP_ITERATIONS = 400

# ngspice runs as signoff runs it, in HSPICE compatibility for the kit's models, with the project on its source path
SPICEINIT = f"""set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
setcs sourcepath = ( $sourcepath '{ROOT}' )
"""

# Clear the compatibility flags once the netlist is read, because in HSPICE compatibility a .dc sweep solves
# every point from scratch (doc/notes/sweep_convergence.rst)
CONTINUATION = "unset ngbehavior\nsource benches/include/compatibility.cmd\n"


def log(message):
    print(f"model: {message}", file=sys.stderr, flush=True)


def probed_core(text):
    """Return mendac_core with a sense source on the spare's line, renamed mendac_core_probe."""
    text, renamed = re.subn(r"^\.subckt mendac_core ", ".subckt mendac_core_probe ", text, flags=re.M)
    text, probed = re.subn(r"^(xarray .*) dump mendac_array$", r"\1 spare mendac_array\nvspare spare dump 0",
                           text, flags=re.M)
    if renamed != 1 or probed != 1:
        raise ModelError(f"{CORE} has no single mendac_core with an xarray line ending in 'dump mendac_array'")
    return text


def run_deck(folder, name, body):
    """Run one deck; return the error lines, empty when ngspice finished cleanly."""
    deck = folder / f"{name}.sp"
    deck.write_text(body)
    log(f"running {deck.name}")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    errors = [line.strip() for line in (result.stdout + result.stderr).splitlines()
              if re.match(r"\s*(Error|ERROR)\b", line) or "simulation(s) aborted" in line]
    if result.returncode != 0 and not errors:
        errors = [f"ngspice exited with status {result.returncode}"]
    return errors


def transistor_deck(header, netlist, gminfactor, control):
    """The transistor bench with one control section, whose sweeps go to gmin stepping in steps of gminfactor
    where a point must be solved from scratch."""
    return (f"* mendac model bench, transistors\n"
            f".include {header}\n"
            f".include {netlist}\n"
            f".include core_probe.spice\n"
            f".param vref = {VREF}\n"
            f".include {ROOT}/benches/include/load.inc\n"
            f".include {BENCH}/drive.inc\n"
            f".include {BENCH}/transistors.inc\n"
            f".options reltol=1e-5 abstol=1e-13 klu noopiter gminfactor={gminfactor} itl2={STEP_ITERATIONS}\n"
            f"{control}"
            f".end\n")


def sweep_control(start, table):
    return (f".control\nset wr_singlescale\nset wr_vecnames\n{CONTINUATION}"
            f"alter rforce = 1e14\ndc vcode {start} {CODES - 1} 1\nwrdata {table} i(vsense)\n.endc\n")


def take_cells(folder, header, netlist):
    """Cell currents and output conductance of the full range, then of the half range, with the next gmin factor
    wherever a point fails."""
    control = (BENCH / "cells.ctl").read_text()
    for attempt, factor in enumerate(GMIN_FACTORS, start=1):
        errors = run_deck(folder, f"cells_{attempt}", transistor_deck(header, netlist, factor, control))
        if not errors:
            return (read_table(folder / "onehot.dat", rows=len(CELLS) + 1, columns=2),
                    read_table(folder / "gout.dat", rows=len(FORCED), columns=1),
                    read_table(folder / "half_onehot.dat", rows=len(CELLS) + 1, columns=2),
                    read_table(folder / "half_gout.dat", rows=len(FORCED), columns=1))
        log(f"cells with gmin factor {factor} failed: {'; '.join(errors[:2])}")
    raise ModelError("the cell currents failed at every gmin factor")


def sweep_codes(folder, header, netlist):
    """Every code into the LED load. Where a code fails, the sweep goes on from it with the next gmin factor,
    and a factor that failed is tried last from then on."""
    currents = {}
    factors = list(GMIN_FACTORS)
    attempt = 0
    while len(currents) < CODES:
        start = len(currents)
        for factor in list(factors):
            attempt += 1
            table = f"sweep_{attempt}.dat"
            errors = run_deck(folder, f"sweep_{attempt}",
                              transistor_deck(header, netlist, factor, sweep_control(start, table)))
            rows = read_partial(folder / table)
            if errors:
                log(f"sweep from code {start} with gmin factor {factor} stopped after {len(rows)} codes: "
                    f"{'; '.join(errors[:2])}")
                # Try a factor that failed last from now on
                factors.remove(factor)
                factors.append(factor)
            for offset, (code, current) in enumerate(rows):
                if code != start + offset:
                    raise ModelError(f"{table} holds code {code:g} where {start + offset} was due")
                currents[start + offset] = current
            if rows or not errors:
                break
        else:
            raise ModelError(f"code {start} failed at every gmin factor")
        if not errors and len(currents) < CODES:
            raise ModelError(f"{table} ends at code {len(currents) - 1} with no error")
    return np.array([currents[code] for code in range(CODES)])


def read_partial(path):
    """Rows of a sweep table that an aborted .dc left, as (code, current)."""
    if not path.is_file():
        return []
    lines = [line for line in path.read_text().splitlines() if line.strip()][1:]
    rows = []
    for line in lines:
        fields = line.split()
        try:
            code, current = float(fields[0]), float(fields[1])
        except (IndexError, ValueError):
            raise ModelError(f"{path}: unreadable row {line!r}") from None
        rows.append((code, current))
    return rows


def model_deck(header, netlist, parameters):
    values = " ".join(f"{name}={value:.12e}" for name, value in parameters.items())
    return (f"* mendac model bench, model\n"
            f".include {header}\n"
            f".include {netlist}\n"
            f".param vref = {VREF}\n"
            f".model mendac_model mendac {values}\n"
            f".include {ROOT}/benches/include/load.inc\n"
            f".include {BENCH}/drive.inc\n"
            f".include {BENCH}/behaviour.inc\n"
            f".control\npre_osdi {OSDI}\n.endc\n"
            f".end\n")


def cell_parameters(onehot, forced):
    """Model parameters from the forced one-hot lines and the two forced output voltages."""
    current, spare = onehot[:, 0], onehot[:, 1]
    parameters = {"izero": current[0]}
    for index, name in enumerate(CELLS, start=1):
        parameters[f"i_{name}"] = current[index] - current[0]
    parameters["i_spare"] = float(np.mean(spare))
    low, high = forced[:, 0]
    parameters["gout"] = (low - high) / (FORCED[1] - FORCED[0])
    parameters["vref"] = VREF
    return parameters


def both_ranges(onehot, forced, half_onehot, half_forced):
    """Parameters of both ranges: the full range's under i_ names, gout and izero, the half range's under h_ names."""
    parameters = cell_parameters(onehot, forced)
    parameters.update(named_half(cell_parameters(half_onehot, half_forced)))
    return parameters


def weight_errors(parameters):
    """Each cell's current in LSB of the full-scale fit, less its weight."""
    lsb = sum(parameters[f"i_{name}"] for name in CELLS) / sum(WEIGHTS.values())
    return {name: parameters[f"i_{name}"] / lsb - WEIGHTS[name] for name in CELLS}


def print_figures(figures):
    for name, value in figures:
        print(f"{name} = {value:.6g}")


def cell_figures(parameters):
    errors = weight_errors(parameters)
    worst = max(errors, key=lambda name: abs(errors[name]))
    return [
        ("weight_err_lsb", abs(errors[worst])),
        ("weight_worst_line", CELLS.index(worst) + 1),
        ("b3_lsb", errors["b3"] + WEIGHTS["b3"]),
        ("b2_lsb", errors["b2"] + WEIGHTS["b2"]),
        ("b1_lsb", errors["b1"] + WEIGHTS["b1"]),
        ("b0_lsb", errors["b0"] + WEIGHTS["b0"]),
        ("unit_na", np.mean([parameters[f"i_th{k}"] for k in range(1, 16)]) / WEIGHTS["th1"] * 1e9),
        ("spare_na", parameters["i_spare"] * 1e9),
        ("izero_na", parameters["izero"] * 1e9),
        ("gout_ns", parameters["gout"] * 1e9),
    ]


def range_figures(parameters):
    """The cell figures of the full range, then those of the half range under names beginning with half_, and the
    half range's share of the full range's cell current."""
    half = half_range(parameters)
    ratio = sum(half[f"i_{name}"] for name in CELLS) / sum(parameters[f"i_{name}"] for name in CELLS)
    return (cell_figures(parameters) + [(f"half_{name}", value) for name, value in cell_figures(half)]
            + [("half_ratio", ratio)])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cells", action="store_true",
                        help="take the cell currents and output conductance of both ranges only, with no "
                             "sweep and no model")
    arguments = parser.parse_args()

    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        log(f"error: {missing} is not set")
        return 1

    try:
        if not arguments.cells and not OSDI.is_file():
            raise ModelError(f"{OSDI} is missing: run make model")
        (folder / ".spiceinit").write_text(SPICEINIT)
        (folder / "core_probe.spice").write_text(probed_core(CORE.read_text()))

        # Take the cell currents and sweep the codes on one netlist and one seed
        onehot, forced, half_onehot, half_forced = take_cells(folder, header, netlist)
        parameters = both_ranges(onehot, forced, half_onehot, half_forced)
        with open(folder / "parameters.txt", "w") as stream:
            for name, value in parameters.items():
                stream.write(f"{name} {value:.12e}\n")
        if arguments.cells:
            print_figures(range_figures(parameters))
            return 0
        sweep = sweep_codes(folder, header, netlist)

        # Run the model with those parameters into the same load
        errors = run_deck(folder, "model", model_deck(header, netlist, parameters))
        if errors:
            raise ModelError(f"ngspice failed on model.sp: {'; '.join(errors[:3])}")
        model_onehot = read_table(folder / "model_onehot.dat", rows=len(CELLS) + 1, columns=1)[:, 0]
        model_sweep = read_table(folder / "model_sweep.dat", rows=CODES, columns=1)[:, 0]
        model_half_onehot = read_table(folder / "model_half_onehot.dat", rows=len(CELLS) + 1, columns=1)[:, 0]

        transistors = analyse(sweep)
        model = analyse(model_sweep)
    except (ModelError, LinearityError, OSError) as error:
        log(f"error: {error}")
        return 1

    print_figures([
        ("inl_diff_lsb", np.max(np.abs(model.inl - transistors.inl))),
        ("dnl_diff_lsb", np.max(np.abs(model.dnl - transistors.dnl))),
        ("onehot_diff_na", np.max(np.abs(model_onehot - onehot[:, 0])) * 1e9),
        ("model_dnl_lsb", np.max(np.abs(model.dnl))),
        ("model_inl_lsb", np.max(np.abs(model.inl))),
        ("transistor_dnl_lsb", np.max(np.abs(transistors.dnl))),
        ("transistor_inl_lsb", np.max(np.abs(transistors.inl))),
        ("unit_sigma_pct", unit_sigma([parameters]) * 100),
        ("ifs_ua", sweep[-1] * 1e6),
        ("lsb_na", transistors.lsb * 1e9),
        ("half_onehot_diff_na", np.max(np.abs(model_half_onehot - half_onehot[:, 0])) * 1e9),
        ("half_unit_sigma_pct", unit_sigma([half_range(parameters)]) * 100),
    ] + range_figures(parameters))
    return 0


if __name__ == "__main__":
    sys.exit(main())
