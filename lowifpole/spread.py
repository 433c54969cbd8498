# ----------------------------------------------------------------------------
# spread.py : image rejection of the model over mismatch draws
# ----------------------------------------------------------------------------
"""python3 -m lowifpole.spread --corner tt --draws 30

Characterises the blocks once at the corner, then trims and sweeps the model
at each draw of its mismatch (seeds 1 to N). Prints each draw's figures and
the mean and sigma of irr, bw and f0. Exits non-zero on any failure."""

import argparse
import sys

import numpy as np

from lowifpole import bench, characterise, measure, model, netlist, rawfile, runner

FIGURES = ("irr_db", "bw_mhz", "f0_mhz")


def spread(work, draws):
    folder, files = bench.prepare_model(work)
    parameters = files[0]
    sigmas = model.read_sigmas()
    results = []
    for seed in range(1, draws + 1):
        netlist_path = folder / f"lowifpole_model_draw{seed}.sp"
        netlist_path.write_text(model.netlist_text(model.draw_mismatch(sigmas, seed)))
        draw_files = [parameters, netlist_path]
        code = bench.trimmed_code(folder, draw_files)[0]
        figures, _ = bench.response_figures(folder, code, f"draw{seed}", draw_files)
        figures["code"] = code
        results.append(figures)
        print(f"draw {seed}: " + ", ".join(f"{name} = {figures[name]:.4g}"
                                          for name in ("code",) + FIGURES))

    summary = {"draws": draws}
    for name in FIGURES:
        values = np.array([figures[name] for figures in results])
        summary[f"{name}_mean"] = float(values.mean())
        summary[f"{name}_sigma"] = float(values.std(ddof=1))
        summary[f"{name}_least"] = float(values.min())
    return summary


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", help="a corner of the locked limits")
    parser.add_argument("--draws", type=int, default=30)
    args = parser.parse_args(argv)
    if args.draws < 2:
        parser.error("--draws needs at least 2 for a sigma")
    try:
        work = runner.work_dir(f"spread_{args.corner}")
        with runner.corner_environment(args.corner, runner.corner_header(args.corner), work):
            summary = spread(work, args.draws)
    except (runner.SimulationError, rawfile.RawError, measure.MeasureError,
            characterise.CharacterisationError, model.ModelError, netlist.NetlistError,
            ValueError, OSError) as err:
        print(f"error: {err}", file=sys.stderr)
        return 1
    runner.print_figures(summary)
    return 0


if __name__ == "__main__":
    sys.exit(main())
