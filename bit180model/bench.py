# Model bench

import json
import os
import re
import subprocess
import sys
from dataclasses import asdict
from pathlib import Path

import numpy as np

from bit180meas import sparams, spectrum
from bit180meas.angles import wrap_360
from bit180meas.errors import MeasurementError
from bit180meas.wrdata import read_wrdata

from .errors import ModelError
from .fit import fit_on_resistance, fit_per_arm, fit_symmetric
from .lattice import admittance_from_single_ended, differential_from_admittance, differential_s
from .spur import rejection_db, spur_dbc, worst_spur

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
CARRIER_HZ = 2.4e9
RIPPLE_HZ = 20e6
RIPPLE_BAND_HZ = (10e3, 300e6)
SPOT_HZ = (2.4e9, 4.0e9)
GATE_STEP_V = 5e-3
SPUR_WINDOW_S = 200e-9
TOKEN = re.compile(r"@([A-Z_]+)@")
VREG_LINE = re.compile(r"^v\(xdut\.xmacro\.vreg\)\s*=\s*(\S+)\s*$", re.IGNORECASE)
PORT_COLUMNS = ("v(in_p)", "v(in_n)", "v(out_p)", "v(out_n)")


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ModelError(f"not run by signoff: {', '.join(missing)} not set")
    return {name: os.environ[name] for name in names}


def write_deck(name, folder, tokens):
    """Copy a deck from benches/model with its @TOKEN@ fields filled in."""
    text = (DECKS / name).read_text()

    def fill(match):
        key = match.group(1)
        if key not in tokens:
            raise ModelError(f"{name}: no value for @{key}@")
        return str(tokens[key])

    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(TOKEN.sub(fill, text))

    # sky130 models need the HSPICE compatibility mode
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    return folder / name


def simulate(name, folder, tokens):
    deck = write_deck(name, folder, tokens)
    print(f"model: simulating {folder.name}/{name}", flush=True)
    log = folder / (deck.stem + ".log")
    with log.open("w") as stream:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream,
                                stderr=subprocess.STDOUT, check=False)
    text = log.read_text(errors="replace")
    errors = [line for line in text.splitlines() if re.match(r"\s*(error|fatal)", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        detail = errors[0] if errors else f"exit status {result.returncode}"
        raise ModelError(f"{folder.name}/{name} failed: {detail} (see {log})")


def read_vreg(folder):
    path = folder / "vreg.txt"
    if not path.is_file():
        raise ModelError(f"{path}: file not found")
    for line in path.read_text().splitlines():
        match = VREG_LINE.match(line)
        if match:
            try:
                value = float(match.group(1))
            except ValueError:
                raise ModelError(f"{path}: '{match.group(1)}' is not a number") from None
            if not 0 < value < 2.5:
                raise ModelError(f"{path}: VREG of {value} V is not plausible")
            return value
    raise ModelError(f"{path}: no line 'v(xdut.xmacro.vreg) = value'")


def read_transfer(path):
    table = read_wrdata(path, "frequency", phasors=("h",))
    return table["frequency"], table["h"]


def transfer_at(frequency, transfer, spot):
    index = np.flatnonzero(np.abs(frequency - spot) <= 1e-6 * spot)
    if not len(index):
        raise ModelError(f"supply transfer has no point at {spot / 1e6:g} MHz")
    return transfer[index[0]]


def transfer_record(*sweeps):
    """Transfer sweeps merged in rising frequency. Where two hold the same
    frequency within 1 ppm, the earlier sweep's point is kept."""
    frequency = np.concatenate(sweeps[0::2])
    transfer = np.concatenate(sweeps[1::2])
    groups = []
    for index in np.argsort(frequency, kind="stable"):
        if groups and frequency[index] <= frequency[groups[-1][0]] * (1 + 1e-6):
            groups[-1].append(index)
        else:
            groups.append([index])
    keep = [min(group) for group in groups]
    return {"frequency": frequency[keep].tolist(), "real": transfer[keep].real.tolist(),
            "imag": transfer[keep].imag.tolist()}


def read_four_port(folder, tag):
    """Four-port S of one block setting, one file per driven port."""
    columns = []
    frequency = None
    for port in range(1, 5):
        table = read_wrdata(folder / f"core_{tag}_p{port}.txt", "frequency", phasors=PORT_COLUMNS)
        if frequency is None:
            frequency = table["frequency"]
        elif not sparams.same_sweep(frequency, table["frequency"]):
            raise ModelError(f"core_{tag}: port sweeps have different frequencies")
        columns.append(np.stack([table[name] for name in PORT_COLUMNS], axis=1))

    # each driven port has 1 V of EMF behind 50 ohm
    s = 2 * np.stack(columns, axis=2) - np.eye(4)
    return frequency, s


def spot_index(frequency, spot):
    index = sparams.find_point(frequency, spot)
    if index is None:
        raise ModelError(f"no point at {spot / 1e9:g} GHz")
    return index


def wrapped_error(first, second):
    return abs((first - second + 180.0) % 360.0 - 180.0)


def compare(lattice, transistors):
    """Model against the whole bit: phase difference, reference phase and loss."""
    frequency = transistors[0].f
    model = {state: differential_s(lattice, frequency, state) for state in (0, 1)}
    carrier = spot_index(frequency, CARRIER_HZ)

    # phase difference and reference phase, both directions
    agreement, reference = 0.0, 0.0
    for row, column in ((1, 0), (0, 1)):
        def phase(s):
            return np.degrees(np.angle(s[carrier, row, column]))
        model_difference = wrap_360(phase(model[1]) - phase(model[0]))
        transistor_difference = wrap_360(phase(transistors[1].s) - phase(transistors[0].s))
        agreement = max(agreement, wrapped_error(model_difference, transistor_difference))
        reference = max(reference, wrapped_error(phase(model[0]), phase(transistors[0].s)))

    # loss at each spot frequency, both states and directions
    loss = 0.0
    for spot in SPOT_HZ:
        index = spot_index(frequency, spot)
        for state in (0, 1):
            for row, column in ((1, 0), (0, 1)):
                model_db = sparams.db(model[state][index, row, column])
                transistor_db = sparams.db(transistors[state].s[index, row, column])
                loss = max(loss, abs(model_db - transistor_db))
    return agreement, reference, loss


def on_resistance_slope(ron_up, ron_down, step):
    """dRon/dVg from the on-resistances fitted with the gates moved up and down by step."""
    return (ron_up - ron_down) / (2 * step)


def worst_spur_figures(lattice, ron_slope, merged):
    """Worst spur over the ripple band and its ripple frequency in kHz, from the merged transfer."""
    transfer = np.asarray(merged["real"]) + 1j * np.asarray(merged["imag"])
    worst, worst_hz = worst_spur(lattice, CARRIER_HZ, 0, ron_slope, merged["frequency"], transfer, *RIPPLE_BAND_HZ)
    return [("spur_worst_dbc", worst), ("spur_worst_khz", worst_hz / 1e3)]


def run(folder, tokens):
    # supply transfer and VREG
    simulate("supply.sp", folder / "supply", tokens)
    vreg = read_vreg(folder / "supply")
    sweep_frequency, sweep_transfer = read_transfer(folder / "supply" / "supply_sweep.txt")
    spot_frequency, spot_transfer = read_transfer(folder / "supply" / "supply_spot.txt")
    transfer = transfer_at(spot_frequency, spot_transfer, RIPPLE_HZ)

    # core blocks at VREG and with the gates moved
    gates = dict(tokens, VGATE=f"{vreg:.6f}", VGATE_UP=f"{vreg + GATE_STEP_V:.6f}",
                 VGATE_DOWN=f"{vreg - GATE_STEP_V:.6f}")
    simulate("core.sp", folder / "core", gates)
    blocks = {tag: read_four_port(folder / "core", tag) for tag in ("s0", "s1", "up", "down")}
    frequency = blocks["s0"][0]
    for tag, (other, _) in blocks.items():
        if not sparams.same_sweep(frequency, other):
            raise ModelError(f"core_{tag}: sweep differs from the reference state's")

    # fit
    print("model: fitting the lattice to the core", flush=True)
    lattice, fit_error = fit_symmetric(frequency, {0: blocks["s0"][1], 1: blocks["s1"][1]})
    ron_up = fit_on_resistance(frequency, blocks["up"][1], lattice)
    ron_down = fit_on_resistance(frequency, blocks["down"][1], lattice)
    ron_slope = on_resistance_slope(ron_up, ron_down, GATE_STEP_V)

    # whole bit in AC and in the ripple transient
    simulate("bit.sp", folder / "bit", tokens)
    transistors = [sparams.read_state(folder / "bit", state) for state in (0, 1)]
    simulate("ripple.sp", folder / "ripple", tokens)
    record = read_wrdata(folder / "ripple" / "ripple.txt", "time", real=("vout",))
    transistor_spur = spectrum.spur_dbc(record["time"], record["vout"], SPUR_WINDOW_S, CARRIER_HZ, RIPPLE_HZ)

    # model figures and agreement
    agreement, reference, loss = compare(lattice, transistors)
    model_spur = float(spur_dbc(lattice, CARRIER_HZ, 0, ron_slope, transfer))
    merged = transfer_record(spot_frequency, spot_transfer, sweep_frequency, sweep_transfer)
    result = {
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
        "lattice": lattice_dict(lattice),
        "ron_slope_ohm_per_v": ron_slope,
        "vreg_v": vreg,
        "block_fit_error": fit_error,
        "transfer": merged,
        "transfer_20mhz": [transfer.real, transfer.imag],
        "transistor_spur_dbc": transistor_spur,
    }
    (folder / "model.json").write_text(json.dumps(result, indent=1) + "\n")

    # find the worst spur from 10 kHz to 300 MHz in the merged sweeps
    worst_figures = worst_spur_figures(lattice, ron_slope, merged)

    return [
        ("agreement_deg", agreement),
        ("reference_phase_error_deg", reference),
        ("loss_error_db", loss),
        ("spur_error_db", abs(model_spur - transistor_spur)),
        ("spur_dbc", model_spur),
        *worst_figures,
        ("rejection_db", float(rejection_db(transfer))),
        ("transistor_spur_dbc", transistor_spur),
        ("block_fit_error", fit_error),
        ("ron_ohm", lattice.arms[0].ron),
    ]


def lattice_dict(lattice):
    return {"arms": [asdict(arm) for arm in lattice.arms], "c_p_in": lattice.c_p_in,
            "c_p_out": lattice.c_p_out, "lead": lattice.lead, "q": lattice.q}


def band_phase_difference(frequency, s_by_state):
    """Phase difference of S21 over 0.5 to 4 GHz, from differential two-ports."""
    band = sparams.band_mask(frequency)
    difference = wrap_360(np.degrees(np.angle(s_by_state[1][:, 1, 0]) - np.angle(s_by_state[0][:, 1, 0])))
    return difference[band]


def run_arms(folder, tokens):
    """Every arm's own elements from one sample of the core, for the mismatch record."""
    simulate("supply.sp", folder / "supply", tokens)
    vreg = read_vreg(folder / "supply")
    gates = dict(tokens, VGATE=f"{vreg:.6f}", VGATE_UP=f"{vreg + GATE_STEP_V:.6f}",
                 VGATE_DOWN=f"{vreg - GATE_STEP_V:.6f}")
    simulate("core.sp", folder / "core", gates)
    frequency, s0 = read_four_port(folder / "core", "s0")
    _, s1 = read_four_port(folder / "core", "s1")

    # fit one arm, then each arm on its own
    print("model: fitting each arm of the core", flush=True)
    measured = {0: s0, 1: s1}
    symmetric, _ = fit_symmetric(frequency, measured)
    arms, fit_error = fit_per_arm(frequency, measured, symmetric)

    # phase difference of the block and of its per-arm fit
    differential = {state: differential_from_admittance(admittance_from_single_ended(s))
                    for state, s in measured.items()}
    block = band_phase_difference(frequency, differential)
    model = band_phase_difference(frequency, {state: differential_s(arms, frequency, state) for state in (0, 1)})
    result = {"corner": os.environ.get("SIGNOFF_CORNER", ""), "seed": os.environ.get("SIGNOFF_SEED", ""),
              "lattice": lattice_dict(arms), "block_fit_error": fit_error,
              "block_phase_diff_deg": [block.min(), block.max()],
              "model_phase_diff_deg": [model.min(), model.max()],
              "frequency": frequency.tolist(),
              "block_s21": {str(state): [s[:, 1, 0].real.tolist(), s[:, 1, 0].imag.tolist()]
                            for state, s in differential.items()}}
    (folder / "arms.json").write_text(json.dumps(result, indent=1) + "\n")
    return [("block_fit_error", fit_error),
            ("phase_diff_deg", block.min()), ("phase_diff_deg", block.max()),
            ("model_phase_diff_deg", model.min()), ("model_phase_diff_deg", model.max())]


def main(mode="bench"):
    try:
        names = environment()
        folder = Path(names["SIGNOFF_DIR"])
        tokens = {"HEADER": names["SIGNOFF_HEADER"], "NETLIST": names["SIGNOFF_NETLIST"], "ROOT": ROOT,
                  "VSTATE_HIGH": f"{float(names['SIGNOFF_VDD']):.6f}"}
        figures = run(folder, tokens) if mode == "bench" else run_arms(folder, tokens)
    except (ModelError, MeasurementError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    # Print every figure with fixed decimals, because an exponent could be
    # read as a missing unit prefix.
    for name, value in figures:
        print(f"{name} = {float(value):.4f}")
    return 0
