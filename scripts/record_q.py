#!/usr/bin/env python3
# Loss and match against inductor Q

import sys
import time
from dataclasses import replace

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

import records  # noqa: E402
from bit180meas import sparams  # noqa: E402
from bit180model.errors import ModelError  # noqa: E402
from bit180model.lattice import INDUCTOR_Q, differential_s  # noqa: E402

TARGET = "record-q"
Q_VALUES = np.arange(6.0, 15.0 + 0.25, 0.5)
COLUMNS = ("corner", "q", "insertion_loss_db", "loss_status", "match_db", "match_status", "status", "reason")


def band_figures(lattice, frequency=records.FREQUENCY_HZ):
    """Worse state's insertion loss and the worst of S11 and S22 of both states, over the band."""
    loss, match = -np.inf, -np.inf
    for state in (0, 1):
        s = differential_s(lattice, frequency, state)
        loss = max(loss, np.max(-sparams.db(s[:, 1, 0])), np.max(-sparams.db(s[:, 0, 1])))
        match = max(match, np.max(sparams.db(s[:, 0, 0])), np.max(sparams.db(s[:, 1, 1])))
    return float(loss), float(match)


def corner_rows(runs, corner):
    model = records.load_model(runs, corner)
    rows = []
    for q in Q_VALUES:
        try:
            loss, match = band_figures(replace(model.lattice, q=float(q)))
        except ModelError as error:
            raise records.Failure(f"Q = {q:g}: {error}") from None
        if not (np.isfinite(loss) and np.isfinite(match)):
            raise records.Failure(f"Q = {q:g}: the model gives a loss or match that is not finite")
        loss_status = "met" if loss <= records.LOSS_LIMIT_DB else "unmet"
        match_status = "met" if match <= records.MATCH_LIMIT_DB else "unmet"
        rows.append({"corner": corner, "q": f"{q:.1f}", "insertion_loss_db": records.number(loss, 3),
                     "loss_status": loss_status, "match_db": records.number(match, 3), "match_status": match_status,
                     "status": "met" if loss_status == match_status == "met" else "unmet"})
    return rows


def lowest_met(rows):
    """Lowest Q of the grid from which every higher Q meets both limits."""
    lowest = None
    for row in sorted(rows, key=lambda row: -float(row["q"])):
        if row["status"] != "met":
            break
        lowest = row["q"]
    return lowest


def plot(rows, failed, path):
    figure, (loss_axis, match_axis) = plt.subplots(1, 2, figsize=(6, 4))
    for corner in records.CORNERS:
        found = [row for row in rows if row["corner"] == corner and row["status"] != "failed"]
        if not found:
            continue
        q = [float(row["q"]) for row in found]
        loss_axis.plot(q, [float(row["insertion_loss_db"]) for row in found], label=corner)
        match_axis.plot(q, [float(row["match_db"]) for row in found], label=corner)
    loss_axis.axhline(records.LOSS_LIMIT_DB, color="k", linestyle="--", linewidth=0.8)
    match_axis.axhline(records.MATCH_LIMIT_DB, color="k", linestyle="--", linewidth=0.8)
    for axis in (loss_axis, match_axis):
        axis.axvline(INDUCTOR_Q, color="0.4", linestyle=":", linewidth=0.8)
        axis.text(INDUCTOR_Q, 1.01, "Q = 10", transform=axis.get_xaxis_transform(), ha="center", fontsize=7)
        axis.set_xlabel("inductor Q")
        axis.grid(True, linewidth=0.3)
    loss_axis.set_ylabel("insertion loss, worse state (dB)")
    match_axis.set_ylabel("worst S11, S22, both states (dB)")
    loss_axis.set_ylim(bottom=min(1.0, loss_axis.get_ylim()[0]), top=max(3.8, loss_axis.get_ylim()[1]))
    loss_axis.legend(fontsize=7, ncol=2, loc="lower left")
    figure.suptitle("Model loss and match over 0.5 to 4 GHz against inductor Q", fontsize=9)
    records.save_figure(figure, path, TARGET, failed)


def main(argv=None):
    args = records.corner_arguments("Model loss and match against inductor Q at every corner.", argv)
    start = time.monotonic()

    rows, failed = [], []
    for corner in records.CORNERS:
        try:
            found = corner_rows(args.runs, corner)
        except records.Failure as error:
            records.progress(TARGET, f"{corner} failed: {error}")
            rows.append({"corner": corner, "loss_status": "failed", "match_status": "failed", "status": "failed",
                         "reason": str(error)})
            failed.append(corner)
            continue
        rows += found
        at_10 = next(row for row in found if float(row["q"]) == INDUCTOR_Q)
        lowest = lowest_met(found)
        records.progress(TARGET, f"{corner}: at Q = 10 loss {at_10['insertion_loss_db']} dB, match "
                         f"{at_10['match_db']} dB, both met from Q = {lowest if lowest else 'none of the grid'}")

    # Write the CSV and the plot
    runs = f"signoff sim {records.CONFIG} model at {', '.join(records.CORNERS)}, in {records.shown(args.runs)}."
    head = records.header(
        TARGET, "scripts/record_q.py", runs, args.runs,
        "every value is from the model, the corner's fitted lattice with its inductor Q replaced.",
        "none, the corner runs draw no mismatch.",
        ["Band 0.5 to 4 GHz at 36 points. Insertion loss is the worse state's, largest over the band "
         f"(limit {records.LOSS_LIMIT_DB:g} dB). Match is the worst of S11 and S22 over both states and the band "
         f"(limit {records.MATCH_LIMIT_DB:g} dB)."])
    args.out.mkdir(parents=True, exist_ok=True)
    records.write_csv(args.out / "loss_vs_q.csv", head, COLUMNS, rows)
    plot(rows, failed, args.out / "loss_vs_q.png")
    records.progress(TARGET, f"wrote {records.shown(args.out / 'loss_vs_q.csv')} and its plot "
                     f"in {time.monotonic() - start:.1f} s")

    if failed:
        records.progress(TARGET, f"failed at {', '.join(failed)}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
