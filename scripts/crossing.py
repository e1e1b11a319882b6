#!/usr/bin/env python3
"""Rerun a sign-off bench at a crossing corner"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="run folder of a signoff sim (holds run.sp)")
    parser.add_argument("out", help="new folder for the crossing run")
    parser.add_argument("--process", choices=["tt", "ss", "ff", "sf", "fs"], required=True)
    parser.add_argument("--res", choices=["typ", "bcs", "wcs"], required=True)
    parser.add_argument("--cap", choices=["typ", "bcs", "wcs"], required=True)
    parser.add_argument("--temp", type=float, required=True)
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--post", help="command run in the new folder after ngspice")
    arguments = parser.parse_args()

    # copy the run and its simulator set-up
    source, target = Path(arguments.run), Path(arguments.out)
    shutil.rmtree(target, ignore_errors=True)
    shutil.copytree(source, target)
    inits = [parent / "spice" / ".spiceinit" for parent in source.resolve().parents]
    inits = [init for init in inits if init.exists()]
    if not inits:
        sys.exit(f"crossing: no spice/.spiceinit above {source}")
    shutil.copy(inits[0], target / ".spiceinit")

    # move the deck to the crossing
    deck = (target / "run.sp").read_text()
    replacements = [
        (r"(cornerMOSlv\.lib) mos_\w+", rf"\1 mos_{arguments.process}"),
        (r"(cornerMOShv\.lib) mos_\w+", rf"\1 mos_{arguments.process}"),
        (r"(cornerRES\.lib) res_\w+", rf"\1 res_{arguments.res}"),
        (r"(cornerCAP\.lib) cap_\w+", rf"\1 cap_{arguments.cap}"),
        (r"^\.temp .*$", f".temp {arguments.temp:g}"),
        (r"^\.param vdd=\S+", f".param vdd={arguments.vdd:g}"),
    ]
    for pattern, text in replacements:
        deck, count = re.subn(pattern, text, deck, flags=re.M)
        if count == 0:
            sys.exit(f"crossing: '{pattern}' not found in {source / 'run.sp'}")
    deck = re.sub(r"^\* run at .*$", f"* crossing {arguments.process} {arguments.vdd:g} V "
                  f"{arguments.temp:g} C res {arguments.res} cap {arguments.cap}", deck, count=1, flags=re.M)
    (target / "run.sp").write_text(deck)

    # run and print the figures
    print(f"crossing {arguments.process}, {arguments.vdd:g} V, {arguments.temp:g} C, "
          f"res {arguments.res}, cap {arguments.cap}: {target}", flush=True)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=target, capture_output=True, text=True)
    (target / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^Error", result.stdout, re.M):
        sys.exit(f"crossing: ngspice failed, see {target / 'run.log'}")
    lines = [line for line in result.stdout.splitlines() if re.match(r"^\w+ = \S+$", line.strip())]
    if arguments.post:
        environment = dict(os.environ, SIGNOFF_DIR=str(target.resolve()))
        post = subprocess.run(arguments.post, shell=True, capture_output=True, text=True, env=environment)
        if post.returncode != 0:
            sys.exit(f"crossing: post failed: {post.stderr.strip()}")
        lines += post.stdout.splitlines()
    for line in lines:
        print(line.strip())


if __name__ == "__main__":
    main()
