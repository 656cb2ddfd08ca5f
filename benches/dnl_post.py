#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# dnl_post.py   DNL and least step of both polarities
# ----------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from kapsi import measure  # noqa: E402


def main(folder):
    currents = {}
    for polarity in ("sink", "source"):
        name = f"dnl_{polarity}.txt"
        data = measure.read_wrdata(Path(folder) / name, [polarity])
        # the sweep steps by 0.05 code; the integer points are the codes
        codes = data["time"]
        on_code = np.abs(codes - np.round(codes)) < 1e-6
        if not np.count_nonzero(on_code) == 64:
            raise measure.MeasureError(f"{name} holds {np.count_nonzero(on_code)} integer points, "
                                       "expected codes 0 to 63")
        if not np.allclose(codes[on_code], np.arange(64), atol=1e-6):
            raise measure.MeasureError(f"{name}: the integer points are not codes 0 to 63")
        currents[polarity] = data[polarity][on_code]
    sink = measure.dnl(currents["sink"])
    source = measure.dnl(currents["source"])
    print(f"i63_sink_dc_ua = {currents['sink'][63] * 1e6:.4f}")
    print(f"i63_source_dc_ua = {currents['source'][63] * 1e6:.4f}")
    print(f"dnl_max_lsb = {measure.worst_of([sink[0], source[0]], 'max'):.5f}")
    print(f"step_min_lsb = {measure.worst_of([sink[1], source[1]], 'min'):.5f}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"])
