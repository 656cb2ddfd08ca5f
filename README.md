# KAPSI

KAPSI is one biphasic current-stimulator channel for an implantable neurostimulator on IHP
SG13G2, built on the kit's 3.3 V `sg13_hv` devices. A 6-bit current DAC (LSB 79.4 nA, 5 uA at
code 63) feeds regulated output mirrors of ratio 20, or 5 in the low range: 0 to 100 uA (or
0 to 25 uA) in 64 steps into an electrode of 10 kOhm in series with 1 uF, returned at VDD/2,
from one 3.0 to 3.6 V supply over 0 to 85 C, with no trim. Both mirror devices of each output
run at about 0.2 V of drain voltage and an op-amp holds the output drain equal to the
reference's (active-feedback mirror), so the output needs about 0.45 V from its rail. A
SystemVerilog sequencer sets settle, cathodic-first phases, gap and discharge.

The output stage (kapsi_stage: both mirrors, the 1:1 copy, their three op-amps and the
discharge gate) is drawn with the kit's PCells (`layout/kapsi_stage.py`, `doc/layout.md`), and
every bench simulates its extraction; the bias, the DAC, the level shifters and the interlock
are transistor schematics. The Verilog-A model, the phase watchdog and the circuit fault that
moves a figure of the model are not built yet (see "What is not built yet").

## Block diagram

```
 ibias 5.00 uA ──► kapsi_bias ──► vn_dac, vb_amp_n, vb_amp_p
                                                                      VDD
 code[5:0], rng (vcore) ─► 7× kapsi_ls ─► kapsi_dac ── sinks I_DAC ─┐   │
                                          (0..5 uA)                 ▼   │
 ┌ kapsi_stage ──────────────────────────────────────────────────────────────────┐
 │ kapsi_source: P_ref + self-cascode (VSD ~0.2 V) ─── vgp, vdref_p              │
 │               P_out 5 + 15 units (15 off at their gates in the low range)     │
 │               ─ vdout_p ─ P_casc ─────────────────────────────────────────────► el
 │               kapsi_opamp_p #1: inp = vdref_p, inn = vdout_p (or its replica)  │
 │ kapsi_mirror11: P_11 (1 unit on vgp) ─ vd11 ─ P_11c                           │
 │               kapsi_opamp_p #2 holds vd11 = vdref_p; P_11c sources I_DAC ─┐   │
 │ kapsi_sink:   N_ref + self-cascode (VDS ~0.2 V) ◄─────────────────────────┘   │
 │               N_out 5 + 15 units ─ vdout_n ─ N_casc ──────────────────────────► el
 │               kapsi_opamp_n: inp = vdref_n, inn = vdout_n (or its replica)     │
 │ charge return: 7 unit gates on each gate line, stepped at each phase edge    │
 │ kapsi_dischg: transmission gate el ↔ ret                                      │
 │ each loop's op-amp output and the gate line it drives: two pins, joined above │
 └───────────────────────────────────────────────────────────────────────────────┘
 cath, anod, dis (vcore) ─► 3× kapsi_ls ─► kapsi_ctl ─► cascode-gate switches, TG, charge return
 en (VDD) ──────────────────────────────────┘ (phases off and TG on with en low or vcore below its trip)
 kapsi_seq (SystemVerilog, vcore): trig → latch settings → settle → phase → gap → phase → discharge
```

kapsi_stage holds both mirrors, the 1:1 copy, their three op-amps and the discharge gate, with
the reference, copy, replica and output units on separate source straps that meet at one point;
kapsi_channel is the whole channel that every transient bench includes. kapsi_ctl keeps the
discharge gate off for 0.3 us after each phase, so that the charge of the pad's capacitance on
el returns through the electrode and not to the return. One block a file under `cells/`, each
device with the reason for its size beside it.

![kapsi_stage layout](doc/kapsi_stage_layout.png)

The drawn stage above is 354 um x 474 um: the N array at the bottom, the P array at the top, the
Miller capacitors beside the P rows and the spines on the right (`doc/layout.md`).

## Results

All figures below come from one run of `.ci/run` on a clean clone of commit 3fe97a6
(2026-12-24, empty HOME, 8 cores): `signoff run signoff/kapsi.toml` at the five corners tt
(3.3 V, 27 C), ss_cold and ss_hot (3.0 V, 0 and 85 C), ff_cold and ff_hot (3.6 V, 0 and 85 C),
with mismatch runs at tt with fixed seeds. In every figure of the tables the output stage is
its **extracted** layout (C only) and the bias, DAC, level shifters and interlock are
schematics; signoff's table calls such a run "schematic" because not every block is drawn. The
run ended SIGNOFF OPEN: every row is met but `model`, which stands in `signoff/pending` with the
rest of what is not built yet. Both planted faults were caught. kapsi_stage.toml ended SIGNOFF
PASS. `.ci/run` took 877 s (14.6 minutes) and 6,200 CPU seconds (6,166 s user + 34 s sys);
`signoff run signoff/kapsi.toml` took 855 s and 6,144 CPU seconds of it, kapsi_stage.toml 11 s
and 44 CPU seconds.

The specification's rows are listed in the table below.

| row (limit) | bench | result, worst over the corners run | status |
|---|---|---|---|
| function_tt: worse phase charge vs 20 nC, code 63 (≤ 5 %) | pulse, tt | 0.26 % | met |
| function: the same at every corner (≤ 5 %) | pulse, 5 corners | 0.42 % at ff_hot (0.11 to 0.42 %) | met |
| residual: electrode from return 10 us after the TG opens (≤ 20 mV) | pulse, 5 corners | 0.023 mV at ss_cold | met |
| supply: supply current beyond the load, code 63 (≤ 80 uA) | pulse, tt | 42.6 uA | met |
| rise (stretch): 10 to 90 % (≤ 5 us) | pulse, 5 corners | 0.30 us at ss_cold | met |
| fullscale_sink / fullscale_source (95 to 105 uA) | fs, 5 corners | 100.10 to 100.37 uA / 100.12 to 100.38 uA | met |
| compliance_sink / compliance_source: change at 0.45 V across the output (≤ 1 %) | comp, ss_cold and ss_hot | 0.0002 % / 0.0015 % | met |
| dnl: largest \|DNL\| (≤ 0.5 LSB) | dnl, tt, 20 mismatch samples | 0.153 LSB (sample 4); 0.040 to 0.153 LSB | met |
| monotonic: least step (≥ 0) | dnl, tt, 20 mismatch samples | 0.896 LSB (sample 11) | met |
| balance: anodic minus cathodic at code 32, 3 sigma (±2 %; stretch ±1 %) | bal, tt, 30 mismatch samples | −1.52 % to +1.52 % (mean +0.002 %, sigma 0.51 %) | met; stretch missed |
| stability_sink / _source / _copy: least phase margin, both ranges, codes 1, 32, 63, active and parked (≥ 45 deg) | stab, 5 corners | 60.2 / 66.3 / 73.0 deg, all at ff_cold | met |
| model: Verilog-A model vs transistors at code 63 (≤ 2 %) | none | not built | pending |
| sequencer_bench / sequencer_reset (0) | seq (Icarus) | 0 failures, 0 unknown outputs | met |
| flow_drc (0) and slack at slow / fast, 5 % derate (≥ 0) | flow (OpenROAD, sequencer) | 0 violations; setup 797.0 / 798.2 ns, hold 0.46 / 0.19 ns | met |

The project's own rows, from the design review and the second range, are listed in the table
below; each holds at every corner unless it names one.

| row (limit) | bench | result, worst over the corners run | status |
|---|---|---|---|
| fullscale_low_sink / _source: low range, code 63 (23.75 to 26.25 uA) | fs, 5 corners | 25.03 to 25.09 uA / 25.03 to 25.10 uA | met |
| balance_low: low range at code 32, 3 sigma (±2 %) | bal, tt, 30 mismatch samples | −1.60 % to +1.54 % | met |
| dnl_settled: settling residue of each dnl reading (≤ 0.01 LSB) | dnl, tt, 20 mismatch samples | 1.8e-6 LSB | met |
| peak_cath / peak_anod: code 63, full range, peak over the settled current, 12 pF on el (≤ 10 %) | pulse, 5 corners | 4.99 % / 1.49 %, both at ff_hot | met |
| peak_low_cath / peak_low_anod: the same in the low range (≤ 10 %) | pulse, 5 corners | 4.76 % at ff_hot / 2.22 % at ff_cold | met |
| short_phase_balance: 50 us phases, code 63, cathodic minus anodic charge vs the coded 5 nC (±0.5 %) | pulse, 5 corners | +0.289 % at ff_hot (−0.213 to +0.289 %) | met |
| short_phase_charge: the same pulse, worse phase vs 5 nC (≤ 1 %) | pulse, 5 corners | 0.71 % at ff_hot | met |
| discharge_ron: TG in the channel, el ±20 and ±200 mV about ret (≤ 1 kOhm) | tg, 5 corners | 618 Ohm at ss_hot | met |
| step_settling: to 0.1 % after a 0.5 V electrode step to 0.45 V from the rail (≤ 50 us) | step, 5 corners | 20.8 us at ss_hot | met |
| abort_residual: abort 100 us into a code-63 phase, electrode after the discharge (≤ 20 mV) | sequence, tt | 9.10 mV | met |
| low_code_charge: code 1 right after code 63, worse phase charge error (≤ 5 %) | sequence, tt | 1.00 % | met |
| safety_powerup / _vcore_lost / _sag / _below_trip: output with vcore absent (latches set), 80 to 100 us after vcore is lost, after it sags to 0.70 V and to 20 mV below the trip (≤ 10 nA), TG on | safety, 5 corners | 0.225 nA at ff_hot; TG on in every case | met |
| powerup_vdd_ramp / _vcore_fall: VDD ramp from 0 V, 80 to 100 us after vcore falls in 10 us mid-phase (≤ 10 nA), TG on | powerup, 5 corners | 0.23 nA at ff_cold; TG on in every case | met |
| trip_margin: detector trip above the level shifters' floor (≥ 100 mV) | trip, 5 corners | 147 mV at ss_cold (trip 0.93 V) | met |
| trip_level (≤ 1.0 V) / trip_detector_current (≤ 1 uA) | trip, 5 corners | 0.93 V at ss_cold / 0.80 uA at ff_cold | met |
| shifter_powerup (≤ 100 mV) / shifter_delay (≤ 100 ns) | trip, 5 corners | 0.007 mV / 5.2 ns at ss_hot | met |

The drawn stage alone (`signoff run signoff/kapsi_stage.toml`: DRC, LVS, C-only extraction and
four full-scale rows, at 98 to 102 uA and 24.5 to 25.5 uA, fed 5 uA through the DAC's output
impedance) ends SIGNOFF PASS; its figures and the strap drops are in `doc/layout.md`.

Figures that bind no row, from the same run unless named:

- Phase start (pulse bench, code 63, 12 pF on el): the pulse bench carries the analog pad's
  capacitance on el (12 pF, the low end of the kit's analog pad), and with it the phase start
  peaks at 0.3 % (cathodic) and 1.1 % (anodic) at tt and at most 5.0 % (ff_hot). Settling to
  1 % takes 0.46 us cathodic and 1.20 us anodic at tt, but 4.5 us (ss_cold) and 5.4 us (ff_hot)
  cathodic, with 0.18 and 15.4 pC over the settled current: the tail of the reference's kick
  and of the step between the parked and the active op-amp level, on the cathodic side.
- Code 1 right after code 63 (sequence bench, tt, 12 pF on el): peaks of 2.8 % and 5.1 %,
  settling to 1 % in 24 and 15 us.
- Supply current without a phase (pulse bench): 22.6 uA at code 0 and 42.5 uA with code 63
  held at tt: the DAC, the 1:1 copy and both parking replicas carry I_DAC all the time.
- Parked against active op-amp output (fs bench): within −34 to +25 mV in both ranges at every
  corner.
- The dnl bench reads every code of both polarities at the end of a hold on a transient
  staircase; no point of the 20 draws came from a fallback of ngspice.
- The 30 balance draws of this run are other draws than those of earlier runs: kapsi_ctl
  gained devices (the discharge gate's wait), and every device after them in the netlist draws
  another value from the same seed. Their sigma is 0.51 %, against 0.40 % for the 30 draws of
  the clean-clone run of 7124077.
- Balance over 200 fixed-seed draws (`make balance-long`, tt, commit f164dc7, **extracted**
  stage, whose bal bench differs from 3fe97a6's in a solver option only): mean +0.015 %, sigma
  0.373 % (95 % interval 0.336 to 0.410 %), 3-sigma bounds -1.10 % and +1.13 %; low range
  sigma 0.382 %, -1.14 % and +1.15 %. Its first 30 draws are those of CI, so the 0.51 % of
  CI's 30 is their scatter.
- Crossings (`make crossings`, five more corners, outside CI, **schematic** stage, benches as
  they stood before the changes above): every row met; see `doc/crossings.md`. They were not
  run on the extracted stage.

## Commands

On a fresh machine with the tools of this one (ngspice 45 with the kit's OSDI models, Icarus
Verilog, KLayout, Magic and netgen, the kit under `$PDK_ROOT`, OpenROAD's flow for the
sequencer, and `signoff`):

    make demo     # the pulse at typical through the whole channel, and doc/pulse_tt.png
    make test     # what CI runs: pytest, then signoff run on each configuration (wall and CPU time), then the pending list

`.ci/run` installs what it uses (make, numpy, pytest, matplotlib), builds from source (the
sequencer and the stage's layout), runs `make test` and prints its own wall and CPU time.
`make layout` draws the stage and prints its strap drops; `make layout-png` redraws
`doc/kapsi_stage_layout.png`. Outside CI: `make crossings` (the crossings, every figure into
`doc/crossings.md`) and `make balance-long` (200 balance samples).

![pulse at typical](doc/pulse_tt.png)

The plot above shows the pulse bench's three pulses at tt (a 50 us full-range pulse, the 200 us
pulse and a 50 us low-range pulse, code 63, 12 pF on el) and the first 12 us of each phase,
drawn by `tools/plot_pulse.py` from that bench's output in the clean-clone run of 3fe97a6.

## Sign-off

The project needs the `signoff` command (version 1.6c here). It judges the channel against the
specification's rows in `signoff/kapsi.limits.toml`, an unchanged copy of the locked limits,
through the project's configuration `signoff/kapsi.toml` (kind models: benches, cells, the
project's own rows and the planted faults; kapsi_stage there has its layout key, so every bench
simulates the extracted stage). A second configuration, `signoff/kapsi_stage.toml` (kind
analog), judges the drawn stage alone: the kit's DRC deck, LVS, C-only extraction, the stage_fs
rows and the planted layout fault. The last line of `signoff run` is its verdict, and only
**SIGNOFF PASS** is signed off. Today kapsi_stage.toml ends SIGNOFF PASS and kapsi.toml ends
SIGNOFF OPEN: everything that fails stands in `signoff/pending`, a row each, with its reason,
and CI prints that list.

## Layout of the project

| path | what |
|---|---|
| `cells/` | one block a file: kapsi_dac, kapsi_bias, kapsi_ls, kapsi_ctl, kapsi_dischg, kapsi_opamp_n, kapsi_opamp_p, kapsi_sink, kapsi_source, kapsi_mirror11; levels kapsi_stage, kapsi_channel |
| `layout/kapsi_stage.py` | the output stage's layout (KLayout with the kit's PCells); `make layout` writes `build/layout/kapsi_stage.gds`, never committed |
| `rtl/kapsi_seq.sv` | the sequencer (vcore domain), run inside the channel decks under ngspice's d_cosim with Icarus |
| `benches/` | ngspice decks pulse, sequence, fs, comp, step, dnl, bal, stab, tg, safety, powerup, trip, and stage_fs (the stage alone); their post scripts; `seq/` the sequencer's self-checking bench |
| `crossings/` | the crossings' configuration for `make crossings` |
| `flow/` | the stock OpenROAD flow for the sequencer and its STA script |
| `kapsi/measure.py` | measurements (phase charge and balance, DNL, the dnl staircase and its settling residue, ngspice's log notes, balance, phase margin, peak, settling, logic edges and pulses, worst-of), tested in `tests/` |
| `tools/` | the pulse plot, the layout picture, the crossings section of `doc/crossings.md`, the balance statistics |
| `tests/faults/` | planted faults, each a patch applied to a copy |
| `doc/` | `design_review.rst` (every review finding), `failures.md` (design failures), `layout.md` (the drawn stage and its strap drops), `crossings.md`, plots |

## What is not built yet

See `signoff/pending`; in short: the Verilog-A model and its row, kapsi_guard (the VDD-domain
phase watchdog) with the clock-stopped case, and the planted circuit fault that moves a figure
of the model. Three findings of the review of the drawn stage are open as well
(`doc/design_review.rst`, R18 to R20): a placement that is common-centroid for the ratios that
set the balance, the residual after an abort at the end of the first phase or in the gap, and
hysteresis for the vcore detector. The datasheet comes with the model.
