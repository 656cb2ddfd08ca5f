#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# stab_post.py   phase margins of the three regulation loops
# ----------------------------------------------------------------------------
"""Reads the stab bench's loop-gain files (stab_LOOP_RANGE_CODE_PHASE_PLACE.txt) from
$SIGNOFF_DIR (or the folder given) and prints the least phase margin of each loop over both
ranges, codes 1, 32 and 63, both phases (so each output loop active and parked) and both
electrode levels. Near the rail the bench measures the active output loop alone."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from kapsi import measure  # noqa: E402

LOOPS = {1: "sink", 2: "source", 3: "copy"}
RANGES = {1: "full range", 2: "low range"}
CODES = (1, 32, 63)
PHASES = {1: "sink", 2: "source"}
PLACES = {1: "at the return", 2: "0.45 V from the rail"}


def main(folder):
    folder = Path(folder)
    least = {}
    for loop, loop_name in LOOPS.items():
        margins = []
        for rng, range_name in RANGES.items():
            for code in CODES:
                for phase, phase_name in PHASES.items():
                    for place, place_name in PLACES.items():
                        if place == 2 and loop != phase:
                            continue
                        name = f"stab_{loop}_{rng}_{code}_{phase}_{place}.txt"
                        data = measure.read_wrdata(folder / name, ["tdb", "tph"])
                        fu, pm = measure.phase_margin(data["time"], data["tdb"], data["tph"])
                        state = "active" if loop in (phase, 3) else "parked"
                        print(f"# {loop_name} loop, {range_name}, code {code}, {phase_name} phase "
                              f"({state}), el {place_name}: T0 {data['tdb'][0]:.1f} dB, "
                              f"fu {fu / 1e3:.1f} kHz, pm {pm:.1f} deg")
                        margins.append(pm)
        least[loop_name] = measure.worst_of(margins, "min")
    print(f"pm_sink_deg = {least['sink']:.2f}")
    print(f"pm_source_deg = {least['source']:.2f}")
    print(f"pm_copy_deg = {least['copy']:.2f}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"])
