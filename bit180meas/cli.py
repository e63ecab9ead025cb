# Bench post scripts

import argparse
import os
import sys
from pathlib import Path

from . import compression, demodulation, gateripple, loopgain, rejection, sparams, spectrum, startup, stress, toggle
from .errors import MeasurementError

CARRIER_HZ = 2.4e9


def positive(text):
    value = float(text)
    if not value > 0 or value == float("inf"):
        raise argparse.ArgumentTypeError(f"{text} is not a positive number")
    return value


def ratio(text):
    try:
        return startup.parse_ratio(text)
    except ValueError as error:
        raise argparse.ArgumentTypeError(str(error)) from error


def build_parser():
    parser = argparse.ArgumentParser(
        prog="python3 -m bit180meas",
        description="Measure a bit180 bench from the files its deck wrote and print its figures.",
    )
    common = argparse.ArgumentParser(add_help=False)
    common.add_argument("--dir", type=Path, help="run folder (default: $SIGNOFF_DIR)")
    benches = parser.add_subparsers(dest="bench", required=True, metavar="BENCH")

    # frequency domain
    benches.add_parser("sparam", parents=[common], help="phase difference, loss, imbalance and match")
    benches.add_parser("isolation", parents=[common], help="isolation with the enable low")
    benches.add_parser("loopgain", parents=[common], help="regulator phase margin")
    rejecting = benches.add_parser("rejection", parents=[common], help="supply rejection to the on-gates, both states")
    rejecting.add_argument("--ratio", type=ratio, default=7 / 6, help="on-gate target over vref (default 7/6)")
    rejecting.add_argument("--tolerance-pct", type=positive, default=2.0,
                           help="greatest on-gate error at the operating point in %% (default 2)")

    # transient
    gating = benches.add_parser("gate_ripple", parents=[common], help="large supply ripple on an on-gate")
    gating.add_argument("--ratio", type=ratio, default=7 / 6, help="on-gate target over vref (default 7/6)")
    gating.add_argument("--tolerance-pct", type=positive, default=2.0,
                        help="greatest on-gate error in %% (default 2)")

    ripple = benches.add_parser("ripple", parents=[common], help="supply ripple spur")
    ripple.add_argument("--window", type=positive, default=200e-9, help="FFT window in s (default 200e-9)")
    ripple.add_argument("--carrier", type=positive, default=CARRIER_HZ, help="carrier in Hz (default 2.4e9)")
    ripple.add_argument("--ripple", type=positive, default=20e6, help="ripple in Hz (default 20e6)")

    switching = benches.add_parser("switching", parents=[common], help="state change settling time")
    switching.add_argument("--carrier", type=positive, default=CARRIER_HZ, help="carrier in Hz (default 2.4e9)")
    switching.add_argument("--final", type=positive, default=5e-9, help="final window in s (default 5e-9)")
    switching.add_argument("--tolerance", type=positive, default=2.0, help="phase tolerance in deg (default 2)")

    function = benches.add_parser("function", parents=[common], help="carrier phase flip per state change")
    function.add_argument("--carrier", type=positive, default=CARRIER_HZ, help="carrier in Hz (default 2.4e9)")

    disabling = benches.add_parser("disable", parents=[common], help="carrier cut after the enable falls")
    disabling.add_argument("--carrier", type=positive, default=CARRIER_HZ, help="carrier in Hz (default 2.4e9)")
    disabling.add_argument("--drop-db", type=positive, default=30.0,
                           help="fall of the carrier that counts as cut, in dB (default 30)")

    start = benches.add_parser("startup", parents=[common], help="regulator start-up time and overshoot")
    start.add_argument("--ratio", type=ratio, default=7 / 6, help="target over final vref (default 7/6)")
    start.add_argument("--tolerance-pct", type=positive, default=2.0, help="settling band in %% (default 2)")

    waking = benches.add_parser("wake", parents=[common], help="regulator start-up from sleep as EN rises")
    waking.add_argument("--ratio", type=ratio, default=7 / 6, help="target over final vref (default 7/6)")
    waking.add_argument("--tolerance-pct", type=positive, default=2.0, help="settling band in %% (default 2)")

    toggling = benches.add_parser("toggle", parents=[common], help="on-gate droop after each state edge")
    toggling.add_argument("--ratio", type=ratio, default=7 / 6, help="target over vref (default 7/6)")
    toggling.add_argument("--delay", type=positive, default=50e-9, help="sample after each edge in s (default 50e-9)")

    p1db = benches.add_parser("p1db", parents=[common], help="input 1 dB compression point")
    p1db.add_argument("--window", type=positive, default=10e-9, help="DFT window in s (default 10e-9)")
    p1db.add_argument("--carrier", type=positive, default=CARRIER_HZ, help="carrier in Hz (default 2.4e9)")

    stressing = benches.add_parser("stress", parents=[common],
                                   help="switch junction and terminal stress against input power")
    stressing.add_argument("--window", type=positive, default=5e-9, help="measured window in s (default 5e-9)")
    stressing.add_argument("--carrier", type=positive, default=CARRIER_HZ, help="carrier in Hz (default 2.4e9)")
    return parser


def measure(args, folder):
    if args.bench == "sparam":
        return sparams.measure(folder)
    if args.bench == "gate_ripple":
        return gateripple.measure(folder, args.ratio, args.tolerance_pct)
    if args.bench == "isolation":
        return sparams.measure_isolation(folder)
    if args.bench == "ripple":
        return spectrum.measure(folder, args.window, args.carrier, args.ripple)
    if args.bench == "switching":
        return demodulation.measure_switching(folder, args.carrier, args.final, args.tolerance)
    if args.bench == "function":
        return demodulation.measure_function(folder, args.carrier)
    if args.bench == "disable":
        return demodulation.measure_disable(folder, args.carrier, args.drop_db)
    if args.bench == "startup":
        return startup.measure(folder, args.ratio, args.tolerance_pct)
    if args.bench == "wake":
        return startup.measure_wake(folder, args.ratio, args.tolerance_pct)
    if args.bench == "loopgain":
        return loopgain.measure(folder)
    if args.bench == "rejection":
        return rejection.measure(folder, args.ratio, args.tolerance_pct)
    if args.bench == "toggle":
        return toggle.measure(folder, args.ratio, args.delay)
    if args.bench == "p1db":
        return compression.measure(folder, args.carrier, args.window)
    if args.bench == "stress":
        return stress.measure(folder, args.carrier, args.window)
    raise MeasurementError(f"unknown bench {args.bench}")


def run_folder(args):
    if args.dir is not None:
        folder = args.dir
    elif os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"])
    else:
        raise MeasurementError("no run folder: give --dir or set SIGNOFF_DIR")
    if not folder.is_dir():
        raise MeasurementError(f"{folder}: run folder not found")
    return folder


def main(argv=None):
    args = build_parser().parse_args(argv)
    try:
        figures = measure(args, run_folder(args))
    except MeasurementError as error:
        print(f"bit180meas {args.bench}: {error}", file=sys.stderr)
        return 1

    # Print every figure with fixed decimals, because an exponent could be
    # read as a missing unit prefix.
    for name, value in figures:
        print(f"{name} = {float(value):.4f}")
    return 0
