#!/usr/bin/env python3
# Mismatch population of the model

import argparse
import sys
import time
from dataclasses import replace
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from scipy.optimize import nnls  # noqa: E402

import records  # noqa: E402
from bit180meas import sparams  # noqa: E402
from bit180meas.angles import wrap_360  # noqa: E402
from bit180model.errors import ModelError  # noqa: E402
from bit180model.fit import ARM_ELEMENTS  # noqa: E402
from bit180model.lattice import Arm, Lattice, differential_s  # noqa: E402

TARGET = "record-population"
SEED = 180
DRAWS = 10000
INDUCTANCE_SIGMA = 0.01
PERCENTILES = (0.135, 99.865)
UNITS = {"ron": "ohm", "coff": "F", "c_mim": "F", "c_a": "F", "c_b": "F", "inductance": "H"}
FIGURES = {"phase_diff_lowest_deg": "deg", "phase_diff_highest_deg": "deg", "imbalance_db": "dB"}
CHECK_HZ = (0.5e9, 1.5e9, 2.5e9, 3.5e9, 4e9)
COLUMNS = ("section", "name", "statistic", "source", "value", "unit", "status", "reason")


def pooled_means(samples):
    """Pooled mean of every arm element over all arms of all samples."""
    if len(samples) < 2:
        raise records.Failure(f"{len(samples)} usable samples, at least 2 are needed to fit a spread")
    return {name: float(np.mean([getattr(arm, name) for lattice in samples for arm in lattice.arms]))
            for name in ARM_ELEMENTS}


def band_figures(s21_by_state):
    """Phase difference and signed imbalance of S21 at each frequency."""
    phase = wrap_360(np.degrees(np.angle(s21_by_state[1]) - np.angle(s21_by_state[0])))
    return phase, sparams.db(s21_by_state[1]) - sparams.db(s21_by_state[0])


def model_figures(lattice, frequency):
    return band_figures([differential_s(lattice, frequency, state)[:, 1, 0] for state in (0, 1)])


def sensitivities(nominal, frequency, step=1e-3):
    """Variance of each figure for 1 (relative) of each element, every arm drawn on its own."""
    phase = np.zeros((len(ARM_ELEMENTS), len(frequency)))
    imbalance = np.zeros_like(phase)
    for row, name in enumerate(ARM_ELEMENTS):
        for index, arm in enumerate(nominal.arms):
            moved = []
            for sign in (1, -1):
                arms = list(nominal.arms)
                arms[index] = replace(arm, **{name: getattr(arm, name) * (1 + sign * step)})
                moved.append(model_figures(replace(nominal, arms=tuple(arms)), frequency))
            phase[row] += ((moved[0][0] - moved[1][0]) / (2 * step)) ** 2
            imbalance[row] += ((moved[0][1] - moved[1][1]) / (2 * step)) ** 2
    return phase, imbalance


def sample_variances(samples):
    """Variance over the transistor samples of the phase difference and the imbalance at each frequency."""
    if len(samples) < 2:
        raise records.Failure(f"{len(samples)} usable samples, at least 2 are needed to fit a spread")
    frequency = samples[0]["frequency"]
    figures = []
    for sample in samples:
        if not np.allclose(sample["frequency"], frequency, rtol=1e-9, atol=0):
            raise records.Failure("the samples' block sweeps have different frequencies")
        figures.append(band_figures(sample["block_s21"]))
    phase = np.array([figure[0] for figure in figures])
    imbalance = np.array([figure[1] for figure in figures])
    return frequency, phase.var(axis=0, ddof=1), imbalance.var(axis=0, ddof=1)


def fit_spreads(samples, nominal):
    """Relative sigma of each arm element whose spread best gives the samples' own.

    The model's variance of the phase difference and of the imbalance at each
    frequency is linear in the elements' relative variances, so they follow from
    a non-negative least-squares fit to the transistor samples' variances. The
    two figures weigh the same, each scaled by its mean variance.
    """
    frequency, phase_variance, imbalance_variance = sample_variances(samples)
    phase_sensitivity, imbalance_sensitivity = sensitivities(nominal, frequency)
    phase_scale = max(phase_variance.mean(), 1e-30)
    imbalance_scale = max(imbalance_variance.mean(), 1e-30)
    matrix = np.vstack([phase_sensitivity.T / phase_scale, imbalance_sensitivity.T / imbalance_scale])
    target = np.concatenate([phase_variance / phase_scale, imbalance_variance / imbalance_scale])
    variance, _ = nnls(matrix, target)
    spreads = dict(zip(ARM_ELEMENTS, np.sqrt(variance).tolist()))
    check = {"frequency": frequency,
             "transistors": np.sqrt(phase_variance), "model": np.sqrt(phase_sensitivity.T @ variance)}
    return spreads, check


def nominal_lattice(samples, means):
    """Symmetric lattice on the pooled means, with the samples' mean port shunts."""
    first = samples[0]
    arm = Arm(**means, inductance=first.arms[0].inductance)
    return Lattice.symmetric(arm, c_p_in=float(np.mean([lattice.c_p_in for lattice in samples])),
                             c_p_out=float(np.mean([lattice.c_p_out for lattice in samples])),
                             lead=first.lead, q=first.q)


def population(nominal, spreads, draws, rng, inductance_sigma=INDUCTANCE_SIGMA, frequency=records.FREQUENCY_HZ):
    """Phase difference extremes and imbalance of model samples, every arm element drawn on its own."""
    names = list(ARM_ELEMENTS) + ["inductance"]
    sigma = np.array([spreads[name] for name in ARM_ELEMENTS] + [inductance_sigma])
    base = np.array([[getattr(arm, name) for name in names] for arm in nominal.arms])
    values = base * (1 + sigma * rng.standard_normal((draws, len(nominal.arms), len(names))))

    lowest, highest, imbalance = np.empty(draws), np.empty(draws), np.empty(draws)
    step = max(draws // 5, 1)
    for index in range(draws):
        arms = tuple(Arm(**dict(zip(names, row))) for row in values[index])
        lattice = replace(nominal, arms=arms)
        s21 = [differential_s(lattice, frequency, state)[:, 1, 0] for state in (0, 1)]
        phase = wrap_360(np.degrees(np.angle(s21[1]) - np.angle(s21[0])))
        lowest[index], highest[index] = phase.min(), phase.max()
        imbalance[index] = np.max(np.abs(sparams.db(s21[1]) - sparams.db(s21[0])))
        if (index + 1) % step == 0:
            records.progress(TARGET, f"{index + 1} of {draws} model samples")
    return lowest, highest, imbalance


def shares(lowest, highest, imbalance):
    low, high = records.PHASE_LIMITS_DEG
    return (float(np.mean((lowest >= low) & (highest <= high))),
            float(np.mean(imbalance <= records.IMBALANCE_LIMIT_DB)))


def statistics(values):
    low, high = np.percentile(values, PERCENTILES)
    return {"mean": values.mean(), "sigma": values.std(ddof=1) if len(values) > 1 else 0.0,
            "p0.135": low, "p99.865": high, "least": values.min(), "greatest": values.max()}


def limit_status(name, statistic, value):
    """met or unmet where the statistic is one that a limit bears on, ok otherwise."""
    low, high = records.PHASE_LIMITS_DEG
    if statistic not in ("least", "greatest"):
        return "ok"
    if name.startswith("phase"):
        return "met" if low <= value <= high else "unmet"
    return "met" if value <= records.IMBALANCE_LIMIT_DB else "unmet"


def load_samples(paths):
    good, rows, failed = [], [], []
    for path in paths:
        try:
            good.append(records.load_arms(path))
        except records.Failure as error:
            sample = path.parent.name
            records.progress(TARGET, f"{sample} failed: {error}")
            rows.append({"section": "sample", "name": sample, "status": "failed", "reason": str(error)})
            failed.append(sample)
    return good, rows, failed


def plot(lowest, highest, imbalance, transistors, failed, path):
    figure, (phase_axis, imbalance_axis) = plt.subplots(1, 2, figsize=(6, 4))
    if lowest is not None:
        bins = np.linspace(175, 185, 201)
        phase_axis.hist(lowest, bins=bins, alpha=0.7, label="model, lowest")
        phase_axis.hist(highest, bins=bins, alpha=0.7, label="model, highest")
        imbalance_axis.hist(imbalance, bins=np.linspace(0, max(0.6, imbalance.max() * 1.05), 241), color="0.4")
    # Mark the transistor samples above the histograms, where they stay visible
    if transistors:
        marks = phase_axis.get_xaxis_transform()
        for position, height, color in ((0, 0.94, "navy"), (1, 0.88, "saddlebrown")):
            phase_axis.plot([sample["block_phase_diff_deg"][position] for sample in transistors],
                            [height] * len(transistors), linestyle="none", marker="|", markersize=8, color=color,
                            transform=marks, label=f"transistors, {('lowest', 'highest')[position]}")
    for limit in records.PHASE_LIMITS_DEG:
        phase_axis.axvline(limit, color="k", linestyle="--", linewidth=0.8)
    imbalance_axis.axvline(records.IMBALANCE_LIMIT_DB, color="k", linestyle="--", linewidth=0.8)
    phase_axis.set_xlim(175, 185)
    phase_axis.set_xlabel("phase difference, 0.5 to 4 GHz (deg)")
    imbalance_axis.set_xlabel("amplitude imbalance (dB)")
    phase_axis.set_ylabel("model samples")
    phase_axis.set_ylim(top=phase_axis.get_ylim()[1] * 1.2)
    if phase_axis.get_legend_handles_labels()[0]:
        phase_axis.legend(fontsize=5.5, loc="upper left", handlelength=1)
    for axis in (phase_axis, imbalance_axis):
        axis.grid(True, linewidth=0.3)
    figure.suptitle(f"Model mismatch population at tt, {len(lowest) if lowest is not None else 0:,} samples, "
                    f"with the {len(transistors)} transistor samples", fontsize=9)
    records.save_figure(figure, path, TARGET, failed)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Model mismatch population with spreads fitted to the arm fits.")
    parser.add_argument("--runs", type=Path, default=records.ARMS_RUNS, help="arm fit runs of the mismatch samples")
    parser.add_argument("--out", type=Path, default=records.DOC, help="folder for the CSV and the plot")
    parser.add_argument("--draws", type=int, default=DRAWS, help="model samples to draw")
    args = parser.parse_args(argv)
    start = time.monotonic()

    # Read the transistor samples
    samples, rows, failed = load_samples(records.arms_paths(args.runs))
    records.progress(TARGET, f"{len(samples)} of {records.SAMPLES} arm fits read")
    lowest = highest = imbalance = None

    # Fit the spreads and draw the model population
    try:
        lattices = [sample["lattice"] for sample in samples]
        means = pooled_means(lattices)
        nominal = nominal_lattice(lattices, means)
        spreads, check = fit_spreads(samples, nominal)
        for name in ARM_ELEMENTS:
            rows.append({"section": "spread", "name": name, "statistic": "relative_sigma", "source": "transistors",
                         "value": f"{spreads[name]:.5f}", "status": "ok"})
            records.progress(TARGET, f"{name}: mean {means[name]:.4g} {UNITS[name]}, "
                             f"relative sigma {100 * spreads[name]:.3f} %")
        rows.append({"section": "spread", "name": "inductance", "statistic": "relative_sigma", "source": "tolerance",
                     "value": f"{INDUCTANCE_SIGMA:.5f}", "status": "ok"})
        for name in ARM_ELEMENTS:
            rows.append({"section": "spread", "name": name, "statistic": "pooled_mean", "source": "transistors",
                         "value": f"{means[name]:.6g}", "unit": UNITS[name], "status": "ok"})

        # Show how closely the fitted spreads give the samples' own phase spread
        for spot in CHECK_HZ:
            index = int(np.argmin(np.abs(check["frequency"] - spot)))
            for source in ("transistors", "model"):
                rows.append({"section": "check", "name": "phase_diff_sigma_deg",
                             "statistic": f"at_{check['frequency'][index] / 1e9:g}_ghz", "source": source,
                             "value": f"{check[source][index]:.4f}", "unit": "deg", "status": "ok"})
            records.progress(TARGET, f"phase difference sigma at {check['frequency'][index] / 1e9:g} GHz: "
                             f"transistors {check['transistors'][index]:.4f}, model {check['model'][index]:.4f} deg")

        draw_start = time.monotonic()
        lowest, highest, imbalance = population(nominal, spreads, args.draws, np.random.default_rng(SEED))
        records.progress(TARGET, f"{args.draws} model samples in {time.monotonic() - draw_start:.1f} s")
    except (records.Failure, ModelError) as error:
        records.progress(TARGET, f"population failed: {error}")
        rows.append({"section": "population", "name": "model samples", "status": "failed", "reason": str(error)})
        failed.append("population")

    # Statistics of the model and of the transistor samples
    if lowest is not None:
        for name, values in zip(FIGURES, (lowest, highest, imbalance)):
            for statistic, value in statistics(values).items():
                rows.append({"section": "population", "name": name, "statistic": statistic, "source": "model",
                             "value": f"{value:.4f}", "unit": FIGURES[name],
                             "status": limit_status(name, statistic, value)})
        phase_share, imbalance_share = shares(lowest, highest, imbalance)
        low, high = records.PHASE_LIMITS_DEG
        for name, share in ((f"phase_diff_within_{low:g}_{high:g}_deg", phase_share),
                            (f"imbalance_within_{records.IMBALANCE_LIMIT_DB:g}_db", imbalance_share)):
            rows.append({"section": "share", "name": name, "statistic": "share", "source": "model",
                         "value": f"{share:.5f}", "status": "met" if share == 1.0 else "unmet"})
            records.progress(TARGET, f"{name}: {share:.5f}")
    for source, key in (("transistors", "block_phase_diff_deg"), ("arm fits", "model_phase_diff_deg")):
        if not samples:
            break
        for position, name in enumerate(("phase_diff_lowest_deg", "phase_diff_highest_deg")):
            values = np.array([sample[key][position] for sample in samples])
            for statistic in ("mean", "sigma", "least", "greatest"):
                value = statistics(values)[statistic]
                rows.append({"section": "samples", "name": name, "statistic": statistic, "source": source,
                             "value": f"{value:.4f}", "unit": "deg", "status": limit_status(name, statistic, value)})

    # Write the CSV and the plot
    runs = (f"signoff sim {records.shown(records.ARMS_CONFIG)} arms --corner tt --samples {records.SAMPLES} "
            f"(python3 -m bit180model arms, one arm fit a sample), in {records.shown(args.runs)}.")
    head = records.header(
        TARGET, "scripts/record_population.py", runs, args.runs,
        "each arm element's relative sigma is fitted so that the model's variance of the phase difference and "
        "of the imbalance at each frequency best matches that of the 30 transistor samples (non-negative least "
        "squares, section check compares the two), about the pooled mean of the samples' per-arm fits. Sections "
        "population and share are model samples. Section samples is the transistor samples' own phase difference "
        "(source transistors) beside that of their per-arm fits (source arm fits).",
        f"numpy default_rng({SEED}) for the {args.draws} model samples. The transistor samples carry "
        f"signoff's mismatch seeds {records.sample_seeds({sample['seed'] for sample in samples})}.",
        [f"Every arm element is drawn on its own, normal about the pooled mean with its relative sigma, "
         f"with {100 * INDUCTANCE_SIGMA:g} % (one sigma) on each inductance, so the record holds for inductors "
         f"matched to {100 * INDUCTANCE_SIGMA:g} % (one sigma) with equal leads. Band 0.5 to 4 GHz at 36 points, "
         "phase difference of S21 modulo 360 into [0, 360). "
         f"Limits {records.PHASE_LIMITS_DEG[0]:g} to {records.PHASE_LIMITS_DEG[1]:g} deg and "
         f"{records.IMBALANCE_LIMIT_DB:g} dB."])
    args.out.mkdir(parents=True, exist_ok=True)
    records.write_csv(args.out / "population.csv", head, COLUMNS, rows)
    plot(lowest, highest, imbalance, samples, failed, args.out / "population.png")
    records.progress(TARGET, f"wrote {records.shown(args.out / 'population.csv')} and its plot "
                     f"in {time.monotonic() - start:.1f} s")

    if failed:
        records.progress(TARGET, f"failed: {', '.join(failed)}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
