#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model_residual.py   1000 pulses on the fitted model, residual voltage
# ----------------------------------------------------------------------------
"""usage: model_residual.py MODEL_RUN BALANCE_RUN OUT PNG

MODEL_RUN is a `model` bench run folder at tt (its command.log holds the fitted parameters and
its folder the compiled model), BALANCE_RUN a mismatch run of the bal bench (its samples give
the balance term's mean and sigma). Runs 1000 code-63 pulses at 50 Hz for the balance term at
its mean and at 3 sigma either side, with the TG held on in idle and with the TG opened after
each discharge, and writes OUT/residual.txt and the plot PNG."""

import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))

from balance_stats import read_samples, summary  # noqa: E402
from kapsi.measure import MeasureError, read_wrdata  # noqa: E402

PULSES = 1000
PERIOD = 20e-3
# pulse as the sequencer's defaults: cathodic 100-300 us, gap, anodic 350-550 us, discharge to
# 1550 us
CATH_AT, ANOD_AT, PHASE, DIS_AT, DIS = 100e-6, 350e-6, 200e-6, 550e-6, 1000e-6
VDD, VCORE = 3.3, 1.2

FITTED = ("g_c", "g_a", "g_c_low", "g_a_low", "r_on", "v0_c", "vk_c", "v0_a", "vk_a")

DECK = """\
* KAPSI model: 1000 pulses at 50 Hz
* ----------------------------------------------------------------------------
* residual_{case}.sp   fitted model, balance term {k:+d} sigma, TG {tg}
* ----------------------------------------------------------------------------
VDD    vdd     0      {vdd}
VCORE  vcore   0      {vcore}
VRET   ret_s   0      {ret}
RRET   ret_s   ret    100
IBIAS  0       ibias  5u
VEN    en      0      {vdd}
VHI    hi      0      {vcore}
VLO    lo      0      0
VCATH  cath_s  0      pulse(0 {vcore} {cath_at} 2n 2n {phase} {period})
RCATH  cath_s  cath   2k
VANOD  anod_s  0      pulse(0 {vcore} {anod_at} 2n 2n {phase} {period})
RANOD  anod_s  anod   2k
VDIS   dis_s   0      {dis}
RDIS   dis_s   dis    2k

* electrode, double layer discharged at the start
REL    el      dl     10k
CDL    dl      ret    1u

NMOD   vdd 0 vcore ibias ret el en hi hi hi hi hi hi lo cath anod dis  kapsi_fit
.model kapsi_fit kapsi_channel {params}

.control
pre_osdi {osdi}
save v(dl) v(ret)
tran 1u {stop} 0 50u
let v_res = v(dl) - v(ret)
wrdata residual_{case}.txt v_res
.endc
.end
"""


def fitted_parameters(run):
    logs = list(Path(run).glob("spec/model/tt/command.log"))
    if len(logs) != 1:
        raise SystemExit(f"{run}: no model run at tt (spec/model/tt/command.log)")
    text = logs[0].read_text()
    params = {}
    for name in FITTED:
        found = re.findall(rf"^{name} = (\S+)$", text, re.M)
        if len(found) != 1:
            raise SystemExit(f"{logs[0]}: {name} printed {len(found)} times")
        params[name] = float(found[0])
    osdi = logs[0].parent / "kapsi_channel.osdi"
    if not osdi.is_file():
        raise SystemExit(f"{osdi}: missing")
    return params, osdi


def run_case(out, case, params, osdi, k, sigma, mean, held):
    # The balance term carries the whole anodic-minus-cathodic share, so both phases take the
    # mean of the fitted gains.
    p = dict(params)
    p["g_c"] = p["g_a"] = 0.5 * (params["g_c"] + params["g_a"])
    p["g_c_low"] = p["g_a_low"] = 0.5 * (params["g_c_low"] + params["g_a_low"])
    p.update(bal_mean=mean, bal_sigma=sigma, bal_k=k)
    if held:
        # dis falls 1 us before the first phase and rises 1 us after the second
        dis = f"pulse({VCORE} 0 {CATH_AT - 1e-6} 2n 2n {DIS_AT - CATH_AT + 2e-6} {PERIOD})"
    else:
        dis = f"pulse(0 {VCORE} {DIS_AT + 1e-6} 2n 2n {DIS} {PERIOD})"
    deck = DECK.format(case=case, k=k, tg="held on in idle" if held else "opened after the discharge",
                       vdd=VDD, vcore=VCORE, ret=VDD / 2, cath_at=CATH_AT, anod_at=ANOD_AT,
                       phase=PHASE, period=PERIOD, dis=dis,
                       params=" ".join(f"{n}={v:.6g}" for n, v in p.items()),
                       osdi=osdi.resolve(), stop=PULSES * PERIOD + CATH_AT)
    (out / f"residual_{case}.sp").write_text(deck)
    log = out / f"residual_{case}.log"
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", f"residual_{case}.sp"], cwd=out,
                                stdout=handle, stderr=subprocess.STDOUT).returncode
    text = log.read_text()
    if status != 0 or "rror" in text or "too small" in text:
        raise SystemExit(f"{log}: ngspice failed")
    wave = read_wrdata(out / f"residual_{case}.txt", ["v_res"])
    # The double layer's voltage, which the electrode shows once the TG is open: when the TG
    # opens (held on: 1 us before the next pulse; opened: at the end of the discharge) and at
    # the end of each period
    pulse = np.arange(PULSES)
    if held:
        at_open = (pulse + 1) * PERIOD + CATH_AT - 1e-6
    else:
        at_open = pulse * PERIOD + DIS_AT + 1e-6 + DIS
    at_end = (pulse + 1) * PERIOD - 2e-6
    return (np.interp(at_open, wave["time"], wave["v_res"]),
            np.interp(at_end, wave["time"], wave["v_res"]))


def main(model_run, balance_run, out, png):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    (out / ".spiceinit").write_text("set num_threads=1\n")
    params, osdi = fitted_parameters(model_run)
    count, mean, sigma, _, _ = summary(read_samples(balance_run)["bal_pct"])

    lines = [f"# 1000 code-63 pulses at 50 Hz on the model fitted at tt ({model_run}); balance term",
             f"# from {count} samples of {balance_run}: mean {mean:+.4f} %, sigma {sigma:.4f} %",
             "# case              k  balance_pct  v_open_1000_mv  v_end_1000_mv  v_open_max_mv"]
    curves = {}
    for held in (True, False):
        for k in (-3, 0, 3):
            case = f"{'held' if held else 'open'}_{'m' if k < 0 else 'p' if k > 0 else ''}{abs(k)}s"
            try:
                v_open, v_end = run_case(out, case, params, osdi, k, sigma, mean, held)
            except MeasureError as error:
                raise SystemExit(f"{case}: {error}")
            curves[case] = (held, k, v_open)
            lines.append(f"{case:<18} {k:+d}  {mean + k * sigma:+11.4f}  {1e3 * v_open[-1]:+14.4f}"
                         f"  {1e3 * v_end[-1]:+13.4f}  {1e3 * np.max(np.abs(v_open)):13.4f}")
    (out / "residual.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2), sharey=True)
    pulse = np.arange(1, PULSES + 1)
    for case, (held, k, v_open) in curves.items():
        axis = axes[0 if held else 1]
        axis.plot(pulse, 1e3 * v_open, label=f"balance {mean + k * sigma:+.2f} % ({k:+d} sigma)")
    for axis, title in zip(axes, ("TG held on in idle", "TG opened after each discharge")):
        axis.set_title(title, fontsize=9)
        axis.set_xlabel("pulse")
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=7)
    axes[0].set_ylabel("double layer when the TG opens (mV)")
    figure.tight_layout()
    figure.savefig(png, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 5:
        raise SystemExit(__doc__)
    main(*sys.argv[1:])
