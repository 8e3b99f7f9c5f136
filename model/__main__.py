"""Model figures from a parameter file"""
import argparse
import math
import sys
import time

from . import figures
from .parameters import ModelError, load_parameters
from .sndr import SndrError


def progress(message):
    print(message, file=sys.stderr, flush=True)


def report(name, value):
    if not math.isfinite(value):
        raise ModelError(f"{name} is not finite")
    print(f"{name} = {value:.6g}", flush=True)


def main(argv):
    parser = argparse.ArgumentParser(prog="python -m model", description="Figures of the behavioural model")
    parser.add_argument("parameters", help="JSON file of model parameters")
    parser.add_argument("--sweep", action="store_true", help="also run the fine DC sweep and the SNDR spread")
    parser.add_argument("--dc", type=float, action="append", default=[],
                        help="DC input (V) for the loop-equation estimate, repeatable")
    arguments = parser.parse_args(argv)
    started = time.monotonic()
    try:
        parameters = load_parameters(arguments.parameters)
        progress(f"read {arguments.parameters}")

        # sine runs at -6 dBFS
        run = figures.sine_run(parameters)
        report("sndr_db", run.sndr_db)
        report("snr_db", run.snr_db)
        report("signal_v2", run.signal_power)
        report("noise_v2", run.noise_power)
        for order, power in run.harmonic_powers.items():
            report(f"hd{order}_dbc", 10 * math.log10(power / run.signal_power) if power > 0 else -999.0)
        report("sndr_ripple_db", figures.sndr_ripple_db(parameters))
        progress(f"sine runs done in {time.monotonic() - started:.1f} s")

        # overload sweep
        report("overload_free_dbfs", figures.overload_free_dbfs(parameters, progress=progress))
        progress(f"overload sweep done in {time.monotonic() - started:.1f} s")

        # one term at a time
        ideal, powers = figures.term_powers(parameters)
        report("ideal_noise_v2", ideal)
        for term, power in powers.items():
            report(f"term_{term}_v2", power)
        progress(f"term powers done in {time.monotonic() - started:.1f} s")

        for level in arguments.dc:
            report(f"dc_estimate_v[{level:g}]", figures.dc_estimate(parameters, level))

        if arguments.sweep:
            sweep = figures.dc_sweep(parameters, progress=progress)
            for name, value in sweep.items():
                report(name, value)
            mean, sigma, lowest = figures.snr_variation(parameters, progress=progress)
            report("sndr_mismatch_mean_db", mean)
            report("sndr_mismatch_sigma_db", sigma)
            report("sndr_mismatch_lowest_db", lowest)
            progress(f"sweeps done in {time.monotonic() - started:.1f} s")
    except (ModelError, SndrError) as error:
        print(f"error: {error}", flush=True)
        return 1
    report("run_s", time.monotonic() - started)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
