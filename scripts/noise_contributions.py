#!/usr/bin/env python3
"""Noise contributions by device group"""

import argparse
import collections
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from lento_peak.measure import MeasureError, integrated_noise, read_table  # noqa: E402

LIST_CONTROL = """.control
noise v(vout) vsupply dec 20 10 1e6 1
setplot noise1
display > vectors.txt
.endc
"""

WRITE_CONTROL = """.control
noise v(vout) vsupply dec 20 10 1e6 1
setplot noise1
set wr_singlescale
set wr_vecnames
{writes}
.endc
"""

CHUNK = 40
GENERATOR = re.compile(r"_(flicker|thermal|ib[ds]|id\w*|ig\w*|r[a-z]+)$")


def run_deck(folder, deck, control, name):
    start, end = deck.index(".control"), deck.index(".endc") + len(".endc")
    (folder / name).write_text(deck[:start] + control + deck[end:])
    result = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True)
    if result.returncode != 0:
        sys.exit(f"noise_contributions: ngspice failed on {folder / name}")


def group_name(vector):
    # onoise_n.xdut.xref.xcore.xm2_3_1.nsg13_lv_pmos -> xref.xcore.xm2
    path = vector[len("onoise_n."):].split(".")
    instances = [part for part in path if part.startswith("x") and part != "xdut"]
    if not instances:
        return None
    instances[-1] = re.sub(r"(_\d+)+$", "", instances[-1])
    # repeated units: xm1a to xm1j in the buffer, xrf1 to xrf8 in the filter
    if "xbuf" in path:
        instances[-1] = re.sub(r"[a-z]$", "", instances[-1])
    if "xfilter" in path:
        instances[-1] = re.sub(r"\d+$", "", instances[-1])
    return ".".join(instances)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="run folder of a signoff noise bench (holds run.sp)")
    parser.add_argument("--low", type=float, default=10.0)
    parser.add_argument("--high", type=float, default=1e6)
    arguments = parser.parse_args()

    # take the deck and simulator set-up of one sign-off run
    folder = Path(arguments.run)
    deck = (folder / "run.sp").read_text()
    inits = [parent / "spice" / ".spiceinit" for parent in folder.resolve().parents]
    inits = [init for init in inits if init.exists()]
    if not inits:
        sys.exit(f"noise_contributions: no spice/.spiceinit above {folder}")
    (folder / ".spiceinit").write_text(inits[0].read_text())

    # list the device totals, then write them out in chunks
    print(f"listing noise generators in {folder}", flush=True)
    run_deck(folder, deck, LIST_CONTROL, "contributions_list.sp")
    listing = (folder / "vectors.txt").read_text()
    names = [match.group(1) for match in re.finditer(r"^\s*(onoise_n\.\S+?)\s*:", listing, re.M)]
    names = sorted({name for name in names if not GENERATOR.search(name)})
    chunks = [names[index:index + CHUNK] for index in range(0, len(names), CHUNK)]
    writes = [f"wrdata contributions_{number}.dat onoise_spectrum " + " ".join(chunk)
              for number, chunk in enumerate(chunks)]
    print(f"writing {len(names)} device totals", flush=True)
    run_deck(folder, deck, WRITE_CONTROL.format(writes="\n".join(writes)), "contributions.sp")

    # integrate each device total and add them by group
    try:
        groups = collections.defaultdict(float)
        for number in range(len(chunks)):
            table = read_table(str(folder / f"contributions_{number}.dat"))
            frequency = table.scale
            for name in table.names[1:]:
                group = group_name(name) if name.startswith("onoise_n.") else None
                if group:
                    density = table.column(name)
                    groups[group] += integrated_noise(frequency, density, arguments.low, arguments.high) ** 2
        total = integrated_noise(frequency, table.column("onoise_spectrum"), arguments.low, arguments.high)
    except MeasureError as error:
        sys.exit(f"noise_contributions: {error}")

    # print the table, largest first
    print(f"| Device group | uVrms, {arguments.low:g} Hz to {arguments.high:g} Hz |")
    print("|---|---|")
    for group, power in sorted(groups.items(), key=lambda item: -item[1]):
        if power ** 0.5 >= 0.05e-6:
            print(f"| {group} | {power ** 0.5 * 1e6:.2f} |")
    print(f"| sum of groups | {sum(groups.values()) ** 0.5 * 1e6:.2f} |")
    print(f"| total at vout | {total * 1e6:.2f} |")


if __name__ == "__main__":
    main()
