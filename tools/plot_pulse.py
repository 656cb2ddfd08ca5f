#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_pulse.py   electrode current and voltage of the pulse bench
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from kapsi import measure  # noqa: E402

START = 12e-6     # phase starts: the first 12 us


def main(source, target, corner="tt"):
    data = measure.read_wrdata(source, ["i_el", "v_el", "v_ret", "i_dd", "cath", "anod", "dis"])
    time = data["time"]
    logic = 0.5 * float(np.max(data["cath"]))
    cathodic = measure.pulses(time, data["cath"], logic, 3)
    anodic = measure.pulses(time, data["anod"], logic, 3)

    figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=(7, 6.5), dpi=100,
                                                 gridspec_kw={"height_ratios": [1, 1, 1.2]})
    top.plot(time * 1e3, data["i_el"] * 1e6, color="tab:blue")
    top.set_ylabel("I into el (uA)")
    top.grid(alpha=0.3)
    middle.plot(time * 1e3, data["v_el"], color="tab:red", label="el")
    middle.plot(time * 1e3, data["v_ret"], color="gray", linestyle="--", label="ret")
    middle.set_ylabel("V (V)")
    middle.set_xlabel("time (ms): short full-range, long and short low-range pulse")
    middle.legend(loc="upper right")
    middle.grid(alpha=0.3)
    middle.sharex(top)

    # phase starts of the long pulse and of the low-range pulse, sign made positive
    cases = [(cathodic[1][0], 1.0, "full, cathodic", "tab:blue"),
             (anodic[1][0], -1.0, "full, anodic", "tab:orange"),
             (cathodic[2][0], 4.0, "low x4, cathodic", "tab:green"),
             (anodic[2][0], -4.0, "low x4, anodic", "tab:red")]
    for start, sign, label, color in cases:
        inside = (time >= start) & (time <= start + START)
        bottom.plot((time[inside] - start) * 1e6, sign * data["i_el"][inside] * 1e6,
                    color=color, label=label)
    bottom.set_ylabel("I into el (uA)")
    bottom.set_xlabel("time from the phase start (us)")
    bottom.set_ylim(80, 115)
    bottom.legend(loc="lower right", ncol=2)
    bottom.grid(alpha=0.3)

    figure.suptitle(f"KAPSI pulses, code 63, {corner}, extracted stage, 12 pF on el (pulse bench)")
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    main(*sys.argv[1:4])
