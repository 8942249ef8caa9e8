"""Command bench model: block decks at the run's corner and sample, then the model's records."""

import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from model import figures, parameters, records  # noqa: E402
from measure import print_figures  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--common-mode", type=float, default=0.6, help="input common mode in V")
    arguments = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    model, table = parameters.simulate(folder, jobs=len(parameters.RUNS))
    print("parameters (model, from the block decks; comparator noise is a .noise estimate):")
    print("  half weights P: " + " ".join(f"{value:.4f}" for value in model.weights_p))
    print("  half weights N: " + " ".join(f"{value:.4f}" for value in model.weights_n))
    print("  held signal a0, a1, a3, b1, b3 (a0 + a1 v + a3 v^3 + b1 s + b3 v^2 s): " + " ".join(f"{value:.5g}" for value in model.distortion))
    print_figures(table)
    print_figures(records.all_figures(model, arguments.common_mode))


if __name__ == "__main__":
    try:
        main()
    except (parameters.ParameterError, figures.FigureError, ValueError, OSError) as error:
        sys.exit(f"model: {error}")
