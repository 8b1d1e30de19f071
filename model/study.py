# ----------------------------------------------------------------------------
# study.py  Loop, range and unit selection study of the modulator
# ----------------------------------------------------------------------------

import argparse
import json
import math
import multiprocessing
import sys
import time
from pathlib import Path

import numpy as np

from model import dac as dacs
from model import modulator

SCHEMES  = ("fixed", "dwa", "shaping", "weighted", "calibration")
SIGMAS   = {"measured": 5.1e-4, "limit": 3.0e-3}
SPANS    = (0.8, 0.7)
SPAN     = 0.7
GAIN_DB  = 70.0
DRAWS    = 1000
REPEATS  = 64
NETLIST  = "build/signoff/integrator/netlists/dac_array.spice"

# scheme the study chose, which the dac_modulator bench runs
CHOSEN   = "weighted"

# one capacitor of one half drawn larger, from 0.05 % to 40 %
RESIZES  = np.geomspace(5e-4, 0.4, 56)

# Loop of Design Techniques for Low Power ADCs, Section 4.1. Its c are the
# integrator gains and a the feed-forward gains, and its b = c1 feeds the first
# integrator, with 1 into the quantizer for an STF of 1. The printed a3 = 0.8
# misses the section's NTF poles, which a3 = 0.9 places within 0.005, so both
# loops are run.
THESIS   = {"gains":       (0.9, 0.6, 0.2),
            "feedforward": (1.15, 0.9, 0.8),
            "feedin":      (0.9, 0.0, 0.0, 1.0)}
LOOPS    = {"planning":        {"order": 3},
            "thesis":          THESIS,
            "thesis a3 = 0.9": {**THESIS, "feedforward": (1.15, 0.9, 0.9)},
            "second order":    {"order": 2}}


# ---- Runs -------------------------------------------------------------------

def settings(scheme, span=SPAN, previous=0):
    return modulator.Settings(scheme=scheme, span=span, previous=previous, repeats=REPEATS)


def chosen():
    """Loop and run settings of the chosen configuration, with the coupling
    charge of the first cycle from the worst previous code."""
    return modulator.Loop(gain_db=GAIN_DB), settings(CHOSEN, SPAN, "worst")


def ratio(job):
    """error_ratio of one run, for the worker pool."""
    loop_options, scheme, span, dac, previous = job
    loop = modulator.Loop(**loop_options)
    return modulator.evaluate(loop, dac, settings(scheme, span, previous))["error_ratio"]


def loop_table():
    rows = []
    for name, options in LOOPS.items():
        for gain_db in (math.inf, GAIN_DB):
            for residue in (False, True):
                for span in SPANS:
                    loop = modulator.Loop(**options, gain_db=gain_db, residue=residue)
                    found = modulator.evaluate(loop, dacs.ideal(), settings("fixed", span))
                    rows.append({"loop": name, "order": loop.order, "gain_db": gain_db,
                                 "residue": residue, "span": span,
                                 **{figure: found[figure] for figure in (
                                     "error_ratio", "worst_input_vref", "largest_step",
                                     "integrator_output", "quantizer_input", "residue_input")}})
    return rows


def first_gain_table():
    """First-integrator output for k1 = 0.5 and 0.8 with the products held."""
    rows = []
    products = (1.5, 0.75, 0.1875)
    for k1 in (0.5, 0.8):
        gains = (k1, 1.0, 0.5)
        feedforward = (products[0] / k1, products[1] / k1, products[2] / (k1 * 0.5))
        loop = modulator.Loop(gains=gains, feedforward=feedforward, gain_db=GAIN_DB)
        found = modulator.evaluate(loop, dacs.ideal(), settings("fixed"))
        output = found["integrator_output"]
        rows.append({"k1": k1, "units": round(4 / k1), "error_ratio": found["error_ratio"],
                     "integrator_output": output,
                     "side_v": output * modulator.VREF / 2})
    return rows


def monte_carlo(pool, draws):
    loop = {"gain_db": GAIN_DB}
    table = {}
    for name, sigma in SIGMAS.items():
        for scheme in SCHEMES:
            jobs = [(loop, scheme, SPAN, dacs.draw(sigma, seed), 0) for seed in range(1, draws + 1)]
            begun = time.perf_counter()
            found = np.array(pool.map(ratio, jobs, chunksize=4))
            table[f"{scheme} {name}"] = {
                "sigma": sigma, "draws": draws,
                "median": float(np.median(found)), "p99": float(np.percentile(found, 99)),
                "worst": float(found.max()), "yield": float(np.mean(found <= 1.0)),
                "seconds": time.perf_counter() - begun}
            print(f"monte carlo {scheme:12s} {name:9s} median {table[f'{scheme} {name}']['median']:.3f}",
                  flush=True)
    return table


def extracted(path):
    """Every scheme on the extracted weights and coupling, both starts."""
    dac = dacs.read(path)
    loop = modulator.Loop(gain_db=GAIN_DB)
    rows = {}
    for scheme in SCHEMES:
        worst = modulator.evaluate(loop, dac, modulator.Settings(
            scheme=scheme, span=SPAN, previous="worst", repeats=REPEATS))
        reset = modulator.evaluate(loop, dac, modulator.Settings(
            scheme=scheme, span=SPAN, previous=0, start="input", repeats=REPEATS))
        rows[scheme] = {"previous_worst": worst["error_ratio"], "reset_through_ph1": reset["error_ratio"],
                        "selection_bits": worst["selection_bits"]}
    coupling = (dac.coupling_positive + dac.coupling_negative) * 1e3
    return {"schemes": rows, "pair_weights": list(dac.pair()), "pair_coupling_af": list(coupling)}


def resize(pool):
    """Error ratio with one capacitor of one half drawn larger, for each."""
    loop = {"gain_db": GAIN_DB}
    found = {}
    for scheme in SCHEMES:
        jobs, keys = [], []
        for half in ("positive", "negative"):
            for unit in range(4):
                for step in RESIZES:
                    dac = dacs.ideal()
                    getattr(dac, half)[unit] *= 1 + step
                    jobs.append((loop, scheme, SPAN, dac, 0))
                    keys.append((half, unit))
        ratios = pool.map(ratio, jobs, chunksize=4)
        per_unit = {}
        for (half, unit), value in zip(keys, ratios):
            per_unit.setdefault(f"{half} {unit}", []).append(value)
        found[scheme] = {name: thresholds(values, RESIZES) for name, values in per_unit.items()}
        print(f"resize {scheme} done", flush=True)
    return found


def thresholds(ratios, steps):
    """Largest step below which every step holds the bound, and the smallest
    step that gives twice the bound (None where none does)."""
    ratios = np.asarray(ratios, dtype=float)
    if len(ratios) != len(steps) or not np.all(np.isfinite(ratios)):
        raise ValueError("one finite error ratio is needed for each step")
    failing = np.nonzero(ratios > 1.0)[0]
    if not len(failing):
        tolerated = float(steps[-1])
    else:
        tolerated = float(steps[failing[0] - 1]) if failing[0] else 0.0
    breaking = np.nonzero(ratios >= 2.0)[0]
    return {"tolerated": tolerated,
            "breaks_twice": float(steps[breaking[0]]) if len(breaking) else None}


def error_curve(scheme, path, points=2001):
    """Conversion error against the input with the extracted weights."""
    loop = modulator.Loop(gain_db=GAIN_DB)
    dac = dacs.read(path)
    inputs = np.linspace(-SPAN, SPAN, points)
    run = modulator.convert(loop, dac, inputs, scheme, 0, "previous")
    return inputs, (inputs - run.output) / loop.bound()


def svg(inputs, ratios, path):
    """Plain SVG plot of the error ratio against the input."""
    width, height, margin = 720, 320, 50
    top = max(1.2, float(np.abs(ratios).max()) * 1.1)

    def x(value):
        return margin + (value + SPAN) / (2 * SPAN) * (width - 2 * margin)

    def y(value):
        return height / 2 - value / top * (height / 2 - margin / 2)

    points = " ".join(f"{x(u):.1f},{y(r):.1f}" for u, r in zip(inputs, ratios))
    lines = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{width}" height="{height}" '
             f'font-family="sans-serif" font-size="12">',
             f"<!-- {Path(path).name}  generated by make study (model/study.py) -->",
             f'<rect width="{width}" height="{height}" fill="white"/>',
             f'<line x1="{margin}" y1="{y(0):.1f}" x2="{width - margin}" y2="{y(0):.1f}" stroke="#999"/>']
    for level in (1.0, -1.0):
        lines.append(f'<line x1="{margin}" y1="{y(level):.1f}" x2="{width - margin}" '
                     f'y2="{y(level):.1f}" stroke="#c33" stroke-dasharray="4 3"/>')
        lines.append(f'<text x="{width - margin + 4}" y="{y(level) + 4:.1f}">{level:+.0f}</text>')
    for value in (-SPAN, 0.0, SPAN):
        lines.append(f'<text x="{x(value) - 12:.1f}" y="{height - 8}">{value:+.1f}</text>')
    lines += [f'<polyline fill="none" stroke="#036" stroke-width="0.8" points="{points}"/>',
              f'<text x="{margin}" y="16">error over the bound against the input (Vref)</text>',
              "</svg>"]
    Path(path).write_text("\n".join(lines) + "\n")


# ---- Study ------------------------------------------------------------------

def choose(table):
    """Highest yield at the sigma limit, then the lowest p99."""
    return min(SCHEMES, key=lambda s: (-table[f"{s} limit"]["yield"], table[f"{s} limit"]["p99"]))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.study",
                                     description="Loop, range and unit selection study.")
    parser.add_argument("--draws", type=int, default=DRAWS, help="Monte Carlo draws a scheme and sigma")
    parser.add_argument("--jobs", type=int, default=6, help="worker processes")
    parser.add_argument("--netlist", default=NETLIST, help="extracted dac_array netlist")
    parser.add_argument("--out", default="build/study", help="folder of the report")
    parser.add_argument("--figure", default="doc/figures/model_error.svg",
                        help="plot of the error against the input")
    args = parser.parse_args(argv)
    if not Path(args.netlist).is_file():
        print(f"error: extracted netlist {args.netlist} not found, run the sign-off first",
              file=sys.stderr)
        return 2

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    begun = time.perf_counter()
    report = {}
    with multiprocessing.Pool(args.jobs) as pool:
        report["loops"] = loop_table()
        report["first_gain"] = first_gain_table()
        report["extracted"] = extracted(args.netlist)
        report["monte_carlo"] = monte_carlo(pool, args.draws)
        report["chosen"] = choose(report["monte_carlo"])
        report["resize"] = resize(pool)
    chosen = report["chosen"]
    loop = modulator.Loop(gain_db=GAIN_DB)
    dac = dacs.read(args.netlist)
    report["sndr_db"] = modulator.sine(loop, dac, modulator.Settings(scheme=chosen, span=SPAN,
                                                                     previous=0))
    inputs, ratios = error_curve(chosen, args.netlist)
    svg(inputs, ratios, args.figure)
    report["seconds"] = time.perf_counter() - begun
    (out / "study.json").write_text(json.dumps(report, indent=1, default=float) + "\n")
    print(f"chosen = {chosen}")
    print(f"study_seconds = {report['seconds']:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
