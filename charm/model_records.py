"""Start-up margins at 6 sigma and the VREF spread, by the model, from model bench runs."""

import argparse
import random
import sys
from pathlib import Path

from charm import model
from charm.waveform import WaveformError

DRAWS = 10_000
DRAW_SEED = 1
SIGMAS = 6
PARAMETER_FILE = "model_parameters.json"
VREF_TEMPERATURES = (-40.0, 27.0, 125.0)


def spread(values):
    mean = sum(values) / len(values)
    return mean, model.sample_sigma(values)


def margin_figures(parameters, draws=DRAWS, seed=DRAW_SEED):
    """{end: (normal, fault)}, each (nominal, sigma, nominal less SIGMAS sigma) in V.

    The EA offset, the comparator offset and the threshold VCMP are drawn as three
    independent normal laws, centred on the nominal sample, with the sigma of the seeds.
    """
    generator = random.Random(seed)
    figures = {}
    for index, end in enumerate(parameters.ends):
        ea = parameters.ea_offset_seeds[parameters.index(end)]
        laws = [
            (parameters.ea_offset[parameters.index(end)], model.sample_sigma(ea)),
            (parameters.comparator_offset[index],
             model.sample_sigma(parameters.comparator_offset_seeds[index])),
            (parameters.vcmp(end), model.sample_sigma(parameters.vcmp_seeds[index])),
        ]
        normal, fault = [], []
        for _ in range(draws):
            offset, comparator, vcmp = (generator.gauss(mean, sigma) for mean, sigma in laws)
            margin = model.margins(parameters.core(end, offset), vcmp, comparator)
            normal.append(margin[0])
            fault.append(margin[1])
        nominal = model.margins(parameters.core(end), parameters.vcmp(end),
                                parameters.comparator_offset[index])
        figures[end] = tuple((centre, spread(values)[1], centre - SIGMAS * spread(values)[1])
                             for centre, values in zip(nominal, (normal, fault)))
    return figures


def vref_figures(parameters, draws=DRAWS, seed=DRAW_SEED):
    """{temperature: (nominal, mean, sigma)} of VREF in V under drawn EA offsets."""
    generator = random.Random(seed)
    figures = {}
    for temperature in VREF_TEMPERATURES:
        index = parameters.index(temperature)
        mean, sigma = parameters.ea_offset[index], model.sample_sigma(parameters.ea_offset_seeds[index])
        values = [parameters.core(temperature, generator.gauss(mean, sigma)).vref for _ in range(draws)]
        figures[temperature] = (parameters.core(temperature).vref, *spread(values))
    return figures


def tables(runs, draws=DRAWS):
    """Markdown tables of [(parameters)], one block of rows per run."""
    margin_lines = [
        "| corner | temperature (C) | normal, nominal (mV) | normal, sigma (mV) "
        f"| normal at {SIGMAS} sigma (mV) | fault, nominal (mV) | fault, sigma (mV) "
        f"| fault at {SIGMAS} sigma (mV) |",
        "|---|---|---|---|---|---|---|---|"]
    vref_lines = [
        "| corner | temperature (C) | VREF, nominal (V) | VREF, mean (V) | sigma (%) | 3 sigma (%) |",
        "|---|---|---|---|---|---|"]
    for parameters in runs:
        for end, (normal, fault) in margin_figures(parameters, draws).items():
            cells = " | ".join(f"{value * 1e3:.1f}" for value in normal + fault)
            margin_lines.append(f"| {parameters.corner} | {end:g} | {cells} |")
        for temperature, (nominal, mean, sigma) in vref_figures(parameters, draws).items():
            vref_lines.append(f"| {parameters.corner} | {temperature:g} | {nominal:.5f} | {mean:.5f} "
                              f"| {sigma / mean * 100:.3f} | {3 * sigma / mean * 100:.3f} |")
    seeds = sorted({len(parameters.seeds) for parameters in runs})
    note = (f"Model figures from {draws} draws (random seed {DRAW_SEED}). Each sigma of the "
            f"EA offset, the comparator offset and the threshold is an estimate from "
            f"{' or '.join(str(count) for count in seeds)} mismatch seeds of the block runs, "
            f"and the mean is the nominal sample. Margins are taken at the comparator's trip, "
            f"VCMP plus its offset. VREF holds the curvature lift (CURV high) at its nominal "
            f"value. The VREF spread is that of the EA offset alone, because the mirror, "
            f"resistor, pnp and lift mismatch are not drawn.")
    return "\n".join(["## Start-up margins", "", *margin_lines, "",
                      "## VREF spread from the EA offset", "", *vref_lines, "", note])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="+", metavar="RUN_FOLDER",
                        help=f"folder of one model bench run, holding {PARAMETER_FILE}")
    parser.add_argument("--draws", type=int, default=DRAWS)
    args = parser.parse_args(argv)
    if args.draws < 2:
        parser.error("--draws must be at least 2")
    try:
        runs = [model.Parameters.load(Path(folder) / PARAMETER_FILE) for folder in args.runs]
        print(tables(runs, args.draws))
    except WaveformError as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
