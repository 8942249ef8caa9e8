"""Each block's shortest bench at the corner crossings, and the channel at the ends of its input common mode."""

import argparse
import subprocess
import sys
from pathlib import Path

CONFIG = "benches/crossings.toml"
BLOCK_BENCHES = ["comparator", "bootstrap", "cdac"]
CROSSINGS = ["ff_hot_low", "ss_cold_high", "ff_passives_wcs", "ss_passives_bcs"]
CHANNEL_RUNS = [(f"channel_dc_cm{level}", corner) for corner in ("ss_cold", "ss_hot") for level in ("055", "065")]


def run(bench, corner, log_folder):
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", "2"]
    result = subprocess.run(command, capture_output=True, text=True)
    log = log_folder / f"{bench}.{corner}.log"
    log.write_text(result.stdout + result.stderr)
    rows = [line for line in result.stdout.splitlines() if line.startswith("row ")]
    print(f"$ {' '.join(command)}")
    for line in rows or [f"no row printed (exit {result.returncode}), see {log}"]:
        print(f"  {line}")
    return result.returncode == 0 and rows and all(", met " in line for line in rows)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--blocks-only", action="store_true", help="leave out the four channel runs")
    arguments = parser.parse_args(argv)
    log_folder = Path("build/crossings")
    log_folder.mkdir(parents=True, exist_ok=True)
    runs = [(bench, corner) for corner in CROSSINGS for bench in BLOCK_BENCHES]
    if not arguments.blocks_only:
        runs += CHANNEL_RUNS
    missed = [f"{bench} at {corner}" for bench, corner in runs if not run(bench, corner, log_folder)]
    print("every row met" if not missed else "missed or not measured: " + ", ".join(missed))
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
