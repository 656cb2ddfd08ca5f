# ----------------------------------------------------------------------------
# model_bench.py   model parameters from block runs, model against transistors
# ----------------------------------------------------------------------------
"""Command bench `model`, run by signoff once a corner in $SIGNOFF_DIR.

The block runs on transistors give the parameters, OpenVAF compiles the model, and one
transient deck holds the transistor channel and the model side by side under the same inputs.
Prints err63_pct and the fitted parameters as `name = value` lines. Exits non-zero when a
simulation, a fit or a reading fails."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from kapsi.measure import MeasureError, mean_over, read_wrdata, solver_trouble  # noqa: E402
from kapsi.model_fit import fit_compliance, drop_at_share  # noqa: E402

PDK_INIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"

# nominal full scale at code 63 with the bench's 5 uA: ibias / 63 * 63 * ratio
FULL_UA = {"full": 100.0, "low": 25.0}

# compliance fit: from the knee down to this share of the low-drop current
FIT_LOW = 0.5


def fail(message):
    print(f"model bench: {message}", file=sys.stderr)
    sys.exit(1)


# ----------------------------------------------------------------------------
# decks
# ----------------------------------------------------------------------------

def common(header, netlist):
    return f"""\
.include {header}
.include {netlist}
.include {ROOT}/cells/kapsi_channel.spice

* supplies and return
VDD    vdd_s   0      {{vdd}}
RDD    vdd_s   vdd    1
VCORE  vcore_s 0      {{vcore}}
RCORE  vcore_s vcore  10
VRET   ret_s   0      {{vdd/2}}
RRET   ret_s   ret    100
IBIAS  0       ibias  5u
RBIAS  0       ibias  1g
VEN    en_s    0      {{vdd}}
REN    en_s    en     1k

* code 63 through the drivers' resistance
VHI    hi_s    0      {{vcore}}
RC0    hi_s    c0     2k
RC1    hi_s    c1     2k
RC2    hi_s    c2     2k
RC3    hi_s    c3     2k
RC4    hi_s    c4     2k
RC5    hi_s    c5     2k
"""


BLOCKS = """\
* KAPSI model bench: block runs for the model's parameters
* ----------------------------------------------------------------------------
* model_blocks.sp   code-63 currents, drop sweeps and TG resistance
* ----------------------------------------------------------------------------
{common}
* electrode held by a source at the return
VEL    el      0      {{vdd/2}}

* phases and range, static, through their drivers' resistance
VLO    lo_s    0      0
VCATH  cath_s  0      {{vcore}}
RCATH  cath_s  cath   2k
VANOD  anod_s  0      0
RANOD  anod_s  anod   2k
VDIS   dis_s   0      0
RDIS   dis_s   dis    2k
VRNG   rng_s   0      0
RRNG   rng_s   rng    2k

XDUT   vdd 0 vcore ibias ret el en c0 c1 c2 c3 c4 c5 rng cath anod dis fault  kapsi_channel

* phase watchdog held
* A phase held at DC trips the phase watchdog at once, since its timer has no other DC level.
* These points stand for a phase inside the watchdog's limit, as in the bal bench.
VGHOLD ghold_s 0      {{vdd}}
RGHOLD ghold_s xdut.xgrd.xtph.timer 1meg

* safe-state latch held clear
* With a phase held and no discharge request neither its set nor its clear acts, so the
* operating point could take either state, and a nodeset still let some mismatch draws come up
* set, with no phase current (failure note 64). 1 kOhm to vss holds its output low; the latch
* then settles clear, and the resistor carries no current.
RSHOLD xdut.xgrd.safe 0 1k
.nodeset v(xdut.xgrd.safe)=0 v(xdut.xgrd.safeb)={{vdd}}

.option reltol=1e-5 rshunt=1e12
* rshunt 1 TOhm at each node: the code-0 operating point went to NaN without it (pulse bench)
.control
* Scalars are kept in variables: each analysis starts a new plot.
* full range, cathodic: at the return, then the drop swept from 0.6 V to the rail
op
let vcore_dc = v(vcore_s)
set vhigh = "$&vcore_dc"
let vdd_dc = v(vdd_s)
set vdd_dc = "$&vdd_dc"
let vret_dc = v(vdd_s) / 2
set vret = "$&vret_dc"
let vstart = v(vdd_s) - 0.6
set vstart = "$&vstart"
let vlow = v(vdd_s) / 2 - 0.02
set vlow = "$&vlow"
let vhigh_el = v(vdd_s) / 2 + 0.02
set vhigh_el = "$&vhigh_el"
let i_c = -i(vel)
echo "i_c_full = $&i_c" > blocks.txt
echo "vdd = $vdd_dc" >> blocks.txt
dc vel 0.6 0 -0.01
let i_el = -i(vel)
wrdata drop_sink.txt i_el

* full range, anodic
alter vcath dc = 0
alter vanod dc = $vhigh
alter vel dc = $vret
op
let i_a = i(vel)
echo "i_a_full = $&i_a" >> blocks.txt
dc vel $vstart $vdd_dc 0.01
let i_el = i(vel)
wrdata drop_source.txt i_el

* low range, both phases at the return
alter vel dc = $vret
alter vrng dc = $vhigh
op
let i_a = i(vel)
echo "i_a_low = $&i_a" >> blocks.txt
alter vanod dc = 0
alter vcath dc = $vhigh
op
let i_c = -i(vel)
echo "i_c_low = $&i_c" >> blocks.txt

* discharge gate: both phases off, dis asserted, el 20 mV either side of the return
alter vcath dc = 0
alter vrng dc = 0
alter vdis dc = $vhigh
alter vel dc = $vhigh_el
op
let i_hi = i(vel)
let v_hi = v(el) - v(ret)
set i_hi = "$&i_hi"
set v_hi = "$&v_hi"
alter vel dc = $vlow
op
let r_on = (v(el) - v(ret) - $v_hi) / ($i_hi - i(vel))
echo "r_on = $&r_on" >> blocks.txt
.endc
.end
"""


COMPARE = """\
* KAPSI model bench: the model beside the transistors at code 63
* ----------------------------------------------------------------------------
* model_compare.sp   one transient, the same inputs, two loads
* ----------------------------------------------------------------------------
{common}
* the model's own supply, return and bias, so that neither side loads the other
RDDM   vdd_s   vdd_m  1
RRETM  ret_s   ret_m  100
IBIASM 0       ibias_m 5u

* electrodes, each 10 kOhm + 1 uF to its return
REL    el      dl     10k
CDL    dl      ret    1u
RELM   el_m    dl_m   10k
CDLM   dl_m    ret_m  1u

* code 63, full range: cathodic 20-220 us, anodic 270-470 us; then the low range from 500 us,
* with 50 us of settle as in the fs bench: cathodic 550-650 us, anodic 700-800 us
VCATH  cath_s  0      pwl(0 0 20u 0 20.002u {{vcore}} 220u {{vcore}} 220.002u 0
+                         550u 0 550.002u {{vcore}} 650u {{vcore}} 650.002u 0)
RCATH  cath_s  cath   2k
VANOD  anod_s  0      pwl(0 0 270u 0 270.002u {{vcore}} 470u {{vcore}} 470.002u 0
+                         700u 0 700.002u {{vcore}} 800u {{vcore}} 800.002u 0)
RANOD  anod_s  anod   2k
VDIS   dis_s   0      pwl(0 {{vcore}} 15u {{vcore}} 15.002u 0)
RDIS   dis_s   dis    2k
VRNG   rng_s   0      pwl(0 0 500u 0 500.002u {{vcore}})
RRNG   rng_s   rng    2k

XDUT   vdd 0 vcore ibias ret el en c0 c1 c2 c3 c4 c5 rng cath anod dis fault  kapsi_channel
NMOD   vdd_m 0 vcore ibias_m ret_m el_m en c0 c1 c2 c3 c4 c5 rng cath anod dis  kapsi_fit
.model kapsi_fit kapsi_channel {params}

.option method=gear reltol=1e-4 abstol=1e-9 vntol=1e-5 rshunt=1e12
* abstol and rshunt as in the fs bench
.control
pre_osdi {osdi}
save v(el) v(dl) v(el_m) v(dl_m)
tran 0.5u 810u 0 1u
let i_el = (v(dl) - v(el)) / 10k
let i_el_m = (v(dl_m) - v(el_m)) / 10k
wrdata compare.txt i_el i_el_m
.endc
.end
"""

# phases of the compare deck: name, start, stop (s); the first 5 us of each are the edge
PHASES = [("sink", 20e-6, 220e-6, 1), ("source", 270e-6, 470e-6, -1),
          ("low_sink", 550e-6, 650e-6, 1), ("low_source", 700e-6, 800e-6, -1)]
EDGE = 5e-6


# ----------------------------------------------------------------------------
# runs
# ----------------------------------------------------------------------------

def ngspice(work, deck, name):
    (work / name).write_text(deck)
    log = work / (name[:-3] + ".log")
    with open(log, "w") as out:
        status = subprocess.run(["ngspice", "-b", name], cwd=work, stdout=out,
                                stderr=subprocess.STDOUT).returncode
    text = log.read_text()
    # a singular matrix is judged by solver_trouble below, which keeps KLU's warning only where
    # completed gmin stepping follows it
    for bad in ("Error", "error:", "Timestep too small", "doAnalyses"):
        if bad in text:
            fail(f"{name}: '{bad}' in {log.name}")
    if status != 0:
        fail(f"{name}: ngspice exit {status}")
    # a point that ngspice reached another way than directly or by completed gmin stepping
    # (a transient fallback above all) is never read
    try:
        trouble = solver_trouble(log)
    except MeasureError as error:
        fail(str(error))
    if trouble:
        fail("; ".join(trouble[:3]))
    return text


def read_values(path):
    if not path.is_file():
        fail(f"{path.name} missing")
    values = {}
    for line in path.read_text().splitlines():
        name, sep, value = line.partition("=")
        if not sep:
            fail(f"{path.name}: unparsed line '{line}'")
        try:
            values[name.strip()] = float(value)
        except ValueError:
            fail(f"{path.name}: unparsed line '{line}'")
    return values


def read_sweep(path):
    """wrdata of one vector against a .dc sweep: columns sweep, value."""
    if not path.is_file():
        fail(f"{path.name} missing")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    try:
        data = np.array([[float(r[0]), float(r[1])] for r in rows])
    except (ValueError, IndexError):
        fail(f"{path.name}: unparsed")
    if len(data) < 20:
        fail(f"{path.name}: {len(data)} points")
    return data[:, 0], data[:, 1]


def main():
    work = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    work.mkdir(parents=True, exist_ok=True)

    # the kit's init (its OSDI device models), one thread
    if not PDK_INIT.is_file():
        fail(f"{PDK_INIT} missing")
    (work / ".spiceinit").write_text(PDK_INIT.read_text() + "\nset num_threads=1\n")

    # ---- block runs ----
    base = common(header, netlist)
    ngspice(work, BLOCKS.format(common=base), "model_blocks.sp")
    blocks = read_values(work / "blocks.txt")
    for name in ("i_c_full", "i_a_full", "i_c_low", "i_a_low", "r_on", "vdd"):
        if name not in blocks:
            fail(f"blocks.txt: no {name}")
    vdd = blocks["vdd"]

    # ---- parameters ----
    params = {
        "g_c": blocks["i_c_full"] * 1e6 / FULL_UA["full"],
        "g_a": blocks["i_a_full"] * 1e6 / FULL_UA["full"],
        "g_c_low": blocks["i_c_low"] * 1e6 / FULL_UA["low"],
        "g_a_low": blocks["i_a_low"] * 1e6 / FULL_UA["low"],
        "r_on": blocks["r_on"],
    }
    level, current = read_sweep(work / "drop_sink.txt")
    sink = fit_compliance(level, current / blocks["i_c_full"], FIT_LOW)
    level, current = read_sweep(work / "drop_source.txt")
    source = fit_compliance(vdd - level, current / blocks["i_a_full"], FIT_LOW)
    params.update(v0_c=sink.v0, vk_c=sink.vk, v0_a=source.v0, vk_a=source.vk)
    for name, value in params.items():
        if not np.isfinite(value) or (name != "v0_c" and name != "v0_a" and value <= 0):
            fail(f"parameter {name} = {value}")

    # ---- compile ----
    osdi = work / "kapsi_channel.osdi"
    if shutil.which("openvaf") is None:
        fail("openvaf not found")
    status = subprocess.run(["openvaf", str(ROOT / "model" / "kapsi_channel.va"), "-o", str(osdi)],
                            cwd=work, capture_output=True, text=True)
    if status.returncode != 0 or not osdi.is_file():
        fail("openvaf: " + status.stdout + status.stderr)

    # ---- model beside the transistors ----
    text = " ".join(f"{name}={value:.6g}" for name, value in params.items())
    ngspice(work, COMPARE.format(common=base, params=text, osdi=osdi), "model_compare.sp")
    try:
        wave = read_wrdata(work / "compare.txt", ["i_el", "i_el_m"])
        errors = {}
        for name, start, stop, sign in PHASES:
            transistors = sign * mean_over(wave["time"], wave["i_el"], start + EDGE, stop)
            model = sign * mean_over(wave["time"], wave["i_el_m"], start + EDGE, stop)
            if transistors <= 0:
                raise MeasureError(f"{name}: no current on transistors")
            errors[name] = 100 * (model - transistors) / transistors
            print(f"i63_{name}_ua = {transistors * 1e6:.4f}")
            print(f"i63_{name}_model_ua = {model * 1e6:.4f}")
            print(f"err63_{name}_pct = {errors[name]:.4f}")
    except MeasureError as error:
        fail(str(error))

    # ---- figures ----
    for name, value in params.items():
        print(f"{name} = {value:.6g}")
    print(f"fit_sink_err_pct = {100 * sink.worst:.4f}")
    print(f"fit_source_err_pct = {100 * source.worst:.4f}")
    print(f"knee_sink_mv = {1000 * drop_at_share(sink, 0.99):.2f}")
    print(f"knee_source_mv = {1000 * drop_at_share(source, 0.99):.2f}")
    print("# err63_pct: the compiled Verilog-A model against the transistors, worse polarity")
    print(f"err63_pct = {max(abs(e) for e in errors.values()):.4f}")


if __name__ == "__main__":
    main()
