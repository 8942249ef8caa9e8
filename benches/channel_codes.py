import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import channel_dc  # noqa: E402
import measure  # noqa: E402
from model import test_codes  # noqa: E402


def added_codes():
    """The production codes beyond the single-bit and mirror codes, which channel_dc and channel_mirror test."""
    codes, added = test_codes.production_codes()
    if test_codes.unseen(codes):
        raise measure.MeasureError("the production codes leave error cases unseen")
    return added


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--common-mode", type=float, default=0.6, help="input common mode in V")
    arguments = parser.parse_args(argv)
    if not 0.3 <= arguments.common_mode <= 0.9:
        parser.error(f"input common mode {arguments.common_mode} V is outside 0.3 to 0.9 V")

    codes = added_codes()
    print("added codes: " + " ".join(map(str, codes)))
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdda, vddd = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDDD"])

    # offset from 8 DC inputs, as channel_mirror takes it
    figures, margin = channel_dc.dc_run(folder, 8, vdda, vddd, arguments.common_mode)
    errors, test_margin = channel_dc.test_run(folder, "codes", codes, figures["offset_lsb"], vdda, vddd,
                                              arguments.common_mode)
    measure.print_figures({"codes_errors": errors, "codes_offset_lsb": figures["offset_lsb"],
                           "decision_margin_ns": min(margin, test_margin)})


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, test_codes.CodeError, KeyError, OSError) as error:
        sys.exit(f"channel_codes: {error}")
