#!/usr/bin/env python3
"""Whole circuit at typical"""

import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/lento_peak.toml"
LIMITS = ROOT / "signoff" / "lento_peak.limits.toml"
RANGES = {"0.0": "low-noise", "1.0": "low-power"}
LINE = re.compile(r"^settle typical low_power=(\S+): (.*)$")


def window():
    rows = tomllib.loads(LIMITS.read_text())["spec"]
    row = next(row for row in rows if row["name"] == "function_typical")
    return row["min"], row["max"]


def main():
    low, high = window()

    # Run the settle bench in both ranges
    command = ["signoff", "sim", CONFIG, "settle", "--corner", "typical", "--at", "low_power=0,1",
               "--samples", "0", "--out", "build/typical"]
    print("typical: " + " ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (ROOT / "build").mkdir(exist_ok=True)
    (ROOT / "build" / "typical.log").write_text(result.stdout + result.stderr)

    # signoff sim judges every row in both ranges, so only a status above 1 is a failed run
    if result.returncode > 1:
        print(result.stdout + result.stderr)
        print(f"typical: signoff sim exited with {result.returncode}")
        return 1

    # Read the figures of each range
    figures = {}
    for line in result.stdout.splitlines():
        match = LINE.match(line)
        if match:
            pairs = dict(item.split("=") for item in match.group(2).split(", "))
            figures[match.group(1)] = {name: float(value) for name, value in pairs.items()}
    missing = [name for pin, name in RANGES.items()
               if not {"vout_v", "idd_ua", "settle_ms"} <= set(figures.get(pin, {}))]
    if missing:
        print(result.stdout + result.stderr)
        print(f"typical: no figures for the {' and '.join(missing)} range; see build/typical.log")
        return 1

    # Print the table
    print()
    print(f"{'Range':<12}{'vout (V)':>10}{'Supply (uA)':>14}{'Settling (ms)':>16}")
    for pin, name in RANGES.items():
        row = figures[pin]
        print(f"{name:<12}{row['vout_v']:>10.4f}{row['idd_ua']:>14.1f}{row['settle_ms']:>16.3f}")
    print()

    outside = [name for pin, name in RANGES.items() if not low <= figures[pin]["vout_v"] <= high]
    if outside:
        print(f"typical: vout of the {' and '.join(outside)} range is outside {low:g} to {high:g} V")
        return 1
    print(f"typical: vout within {low:g} to {high:g} V in both ranges; signoff run judges every row")
    return 0


if __name__ == "__main__":
    sys.exit(main())
