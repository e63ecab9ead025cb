#!/usr/bin/env python3
# Spur against ripple frequency

import sys
import time

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

import records  # noqa: E402
from bit180model import spur  # noqa: E402
from bit180model.errors import ModelError  # noqa: E402

TARGET = "record-spur"
CARRIER_HZ = 2.4e9
RIPPLE_VPP = 0.1
# The range reaches below 1 MHz because the regulator's rejection is least near 200 kHz
RIPPLE_RANGE_HZ = (10e3, 300e6)
RIPPLE_HZ = 20e6
STATE = 0
COLUMNS = ("corner", "ripple_mhz", "source", "spur_dbc", "status", "reason")


def status(value):
    return "met" if value <= records.SPUR_LIMIT_DBC else "unmet"


def model_spur(model):
    """Model spur at the transfer points from 10 kHz to 300 MHz, 20 MHz among them."""
    low, high = RIPPLE_RANGE_HZ
    frequency, transfer = model.transfer_frequency, model.transfer
    if not np.any(spur.in_band(frequency, low, high)):
        raise records.Failure("the supply transfer has no point from 10 kHz to 300 MHz")
    if not np.any(np.abs(frequency - RIPPLE_HZ) <= 1e-6 * RIPPLE_HZ):
        frequency = np.append(frequency, RIPPLE_HZ)
        transfer = np.append(transfer, model.transfer_20mhz)
    try:
        frequency, values = spur.band_spur(model.lattice, CARRIER_HZ, STATE, model.ron_slope, frequency, transfer,
                                           low, high, amplitude=RIPPLE_VPP / 2)
    except ModelError as error:
        raise records.Failure(str(error)) from None
    if not np.all(np.isfinite(values)):
        raise records.Failure("the model gives a spur that is not finite")
    return frequency, values


def corner_rows(runs, corner):
    model = records.load_model(runs, corner)
    frequency, values = model_spur(model)
    if not np.isfinite(model.transistor_spur_dbc):
        raise records.Failure("the transistor spur is not finite")
    rows = [{"corner": corner, "ripple_mhz": records.number(hz / 1e6), "source": "model",
             "spur_dbc": records.number(value, 2), "status": status(value)}
            for hz, value in zip(frequency, values)]
    rows.append({"corner": corner, "ripple_mhz": records.number(RIPPLE_HZ / 1e6), "source": "transistors",
                 "spur_dbc": records.number(model.transistor_spur_dbc, 2), "status": status(model.transistor_spur_dbc)})
    return rows


def plot(rows, failed, path):
    figure, axis = plt.subplots(figsize=(6, 4))
    for corner in records.CORNERS:
        model = [row for row in rows if row["corner"] == corner and row.get("source") == "model"]
        transistors = [row for row in rows if row["corner"] == corner and row.get("source") == "transistors"]
        if not model:
            continue
        line, = axis.plot([float(row["ripple_mhz"]) for row in model], [float(row["spur_dbc"]) for row in model],
                          label=corner)
        axis.plot([float(row["ripple_mhz"]) for row in transistors], [float(row["spur_dbc"]) for row in transistors],
                  linestyle="none", marker="o", markerfacecolor="none", color=line.get_color())
    axis.plot([], [], linestyle="none", marker="o", markerfacecolor="none", color="0.3", label="transistors, 20 MHz")
    axis.axhline(records.SPUR_LIMIT_DBC, color="k", linestyle="--", linewidth=0.8, label=f"limit, {records.SPUR_LIMIT_DBC:g} dBc")
    axis.set_xscale("log")
    axis.set_xlim(*(hz / 1e6 for hz in RIPPLE_RANGE_HZ))
    axis.set_xlabel("ripple frequency (MHz)")
    axis.set_ylabel("spur (dBc)")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7)
    axis.set_title("Spur with 100 mVpp on VDD, 2.4 GHz carrier, reference state", fontsize=9)
    records.save_figure(figure, path, TARGET, failed)


def main(argv=None):
    args = records.corner_arguments("Model spur against ripple frequency at every corner.", argv)
    start = time.monotonic()

    rows, failed = [], []
    for corner in records.CORNERS:
        try:
            found = corner_rows(args.runs, corner)
        except records.Failure as error:
            records.progress(TARGET, f"{corner} failed: {error}")
            rows.append({"corner": corner, "status": "failed", "reason": str(error)})
            failed.append(corner)
            continue
        rows += found
        model = [float(row["spur_dbc"]) for row in found if row["source"] == "model"]
        at_20 = next(row["spur_dbc"] for row in found if row["source"] == "model"
                     and float(row["ripple_mhz"]) == RIPPLE_HZ / 1e6)
        peak = max((row for row in found if row["source"] == "model"), key=lambda row: float(row["spur_dbc"]))
        records.progress(TARGET, f"{corner}: {at_20} dBc at 20 MHz (transistors {found[-1]['spur_dbc']} dBc), "
                         f"{min(model):.2f} to {max(model):.2f} dBc from 10 kHz to 300 MHz, "
                         f"highest at {float(peak['ripple_mhz']) * 1e3:g} kHz")

    # Write the CSV and the plot
    runs = f"signoff sim {records.CONFIG} model at {', '.join(records.CORNERS)}, in {records.shown(args.runs)}."
    head = records.header(
        TARGET, "scripts/record_spur.py", runs, args.runs,
        "model spur from the fitted lattice, its dRon/dVg and the transfer from VDD to an on-gate, "
        "except rows of source transistors, which are the whole bit's ripple transient at 20 MHz.",
        "none, the corner runs draw no mismatch.",
        [f"Carrier 2.4 GHz in the reference state, 100 mVpp ripple on VDD, limit {records.SPUR_LIMIT_DBC:g} dBc. "
         "Model rows are the transfer points of the run from 10 kHz to 300 MHz, 20 MHz among them."])
    args.out.mkdir(parents=True, exist_ok=True)
    records.write_csv(args.out / "spur_vs_ripple.csv", head, COLUMNS, rows)
    plot(rows, failed, args.out / "spur_vs_ripple.png")
    records.progress(TARGET, f"wrote {records.shown(args.out / 'spur_vs_ripple.csv')} and its plot in {time.monotonic() - start:.1f} s")

    if failed:
        records.progress(TARGET, f"failed at {', '.join(failed)}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
