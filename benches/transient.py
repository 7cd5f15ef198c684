#!/usr/bin/env python3
"""Transient bench of the macro against the settled reference of its own netlist."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from dash_steer.decks import bench_environment, command_deck, run_deck, settled_reference, write_spiceinit  # noqa: E402

BENCHES = ROOT / "benches"
TIMEOUT_S = 3600

# The front end acts at transistor level wherever its own edges can set the figure,
# and through d_cosim with kit buffers elsewhere.
# A figure that the deck prints itself is passed on from its log.
# The wake-up bench writes trims away from code 32 through the trim port and judges the
# lines from shortly after the writes, against a reference with the same trims. The
# function bench converts with the trims at the code 32 that the engine holds from reset.
DECKS = {
    "wakeup": {"deck": "wakeup.sp", "relay": ["bus_current_ua", "comparator_current_ua"],
               "reference": "reference_written.sp", "trims": ["--start", "120e-9"]},
    "function": {"deck": "function.sp", "cosim_deck": "function_cosim.sp", "cosim_corners": ("slow", "fast"),
                 "reference": "reference.sp", "trims": ["--start", "120e-9", "--nominal"],
                 "cosim_trims": ["--start", "1120e-9", "--nominal"]},
}


def main():
    parser = argparse.ArgumentParser(description="Run a transient bench with its reference operating point.")
    parser.add_argument("bench", choices=sorted(DECKS))
    parser.add_argument("post", nargs=argparse.REMAINDER, help="arguments of the bench's post script")
    arguments = parser.parse_args()
    setting = DECKS[arguments.bench]
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed")

    try:
        header, netlist, folder = bench_environment(arguments.bench)
        init_folder = write_spiceinit(folder / "spiceinit")

        # take the settled full scale from an operating point of the same core
        settled_reference(header, netlist, folder, init_folder, BENCHES / setting["reference"])

        # pick the front end's view for this corner
        cosim = corner in setting.get("cosim_corners", ())
        source = BENCHES / setting["cosim_deck" if cosim else "deck"]
        print(f"{arguments.bench} bench at corner {corner} with the front end "
              f"{'through d_cosim' if cosim else 'at transistor level'} ({source.name})", flush=True)
        deck = folder / f"{arguments.bench}.sp"
        deck.write_text(command_deck(source, header, netlist, folder))
    except (OSError, ValueError) as error:
        print(f"{arguments.bench} bench fails: {error}")
        return 1

    faults = run_deck(deck, folder, init_folder, timeout=TIMEOUT_S)
    for fault in faults:
        print(f"FAILED {fault}")
    if faults:
        return 1

    # pass on the figures that the deck prints
    log = deck.with_suffix(".log").read_text(errors="replace")
    for name in setting.get("relay", []):
        values = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", log, re.MULTILINE)
        if len(values) != 1:
            print(f"{arguments.bench} bench fails: the deck printed {len(values)} values of {name}, expected 1")
            return 1
        print(f"{name} = {values[0]}")

    # judge the trim lines against the codes written through the trim port
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    trims = [sys.executable, str(BENCHES / "trims_post.py"), *setting["cosim_trims" if cosim else "trims"]]
    print("running " + " ".join(trims[1:]), flush=True)
    if subprocess.run(trims, cwd=ROOT, env=environment).returncode != 0:
        print(f"{arguments.bench} bench fails: the trim check did not finish")
        return 1

    # read the figures with the bench's own script
    post = [sys.executable, str(BENCHES / f"{arguments.bench}_post.py"), *arguments.post]
    if cosim:
        post.append("--cosim")
    print("running " + " ".join(post[1:]), flush=True)
    result = subprocess.run(post, cwd=ROOT, env=environment)
    return result.returncode


if __name__ == "__main__":
    sys.exit(main())
