# KAPSI

KAPSI is one biphasic current-stimulator channel for an implantable neurostimulator on IHP
SG13G2, built on the kit's 3.3 V `sg13_hv` devices. A 6-bit current DAC (LSB 79.4 nA, 5 uA at
code 63) feeds regulated output mirrors of ratio 20: 0 to 100 uA in 64 steps into an electrode
of 10 kOhm in series with 1 uF, returned at VDD/2, from one 3.0 to 3.6 V supply over 0 to 85 C,
with no trim. Both mirror devices of each output run at about 0.2 V of drain voltage and an
op-amp holds the output drain equal to the reference's (active-feedback mirror), so the output
needs about 0.45 V from its rail. A SystemVerilog sequencer sets settle, cathodic-first phases,
gap and discharge.

This is the first whole-channel build: every analog block is a first-cut transistor schematic;
no block is drawn yet, and the Verilog-A model, the phase watchdog and three of the four planted
faults are not built yet (see "What is not built yet").

## Block diagram

```
 ibias 5.00 uA ──► kapsi_bias ──► vn_dac, vb_amp_n, vb_amp_p
                                                                    VDD
 code[5:0] (vcore) ─► 6× kapsi_ls ─► kapsi_dac ── sinks I_DAC ──┐    │
                                      (0..5 uA)                 ▼    │
   kapsi_source: P_ref + self-cascode (VSD ~0.2 V) ──── vgp, vdref_p
                 P_out 20 units ─ vdout_p ─ P_casc ─────────────────────────► el
                 kapsi_opamp_p #1: inp = vdref_p, inn = vdout_p (or its parking replica)
   kapsi_mirror11: P_11 (1 unit on vgp) ─ vd11 ─ P_11c; kapsi_opamp_p #2 holds vd11 = vdref_p
                                                       P_11c sources I_DAC ─┐
   kapsi_sink:   N_ref + self-cascode (VDS ~0.2 V) ◄───────────────────────┘ vgn, vdref_n
                 N_out 20 units ─ vdout_n ─ N_casc ─────────────────────────► el
                 kapsi_opamp_n: inp = vdref_n, inn = vdout_n (or its parking replica)
   kapsi_dischg: transmission gate el ↔ ret
 en (VDD), cath, anod, dis (vcore) ─► 3× kapsi_ls ─► kapsi_ctl ─► cascode-gate switches, TG
 kapsi_seq (SystemVerilog, vcore): trig → latch settings → settle → phase → gap → phase → discharge
```

kapsi_stage holds both mirrors, their op-amps and the discharge gate; kapsi_channel is the whole
channel that every bench includes. One block a file under `cells/`, each device with the reason
for its size beside it.

## Results

All figures below come from one run of `.ci/run` on a clean clone of commit 8ad4c2e
(2026-12-23): `signoff run signoff/kapsi.toml`, every analog block on its **schematic** (no
block is drawn or extracted yet), at the five corners tt (3.3 V, 27 C), ss_cold and ss_hot
(3.0 V, 0 and 85 C), ff_cold and ff_hot (3.6 V, 0 and 85 C); mismatch runs at tt with fixed
seeds. Verdict: **SIGNOFF OPEN** (not signed off); `.ci/run` took 23 min, the signoff run
1379 s on 8 cores. A second clean-clone run on ceed775 (cell comments and docs changed since)
gave the same figures, every one, with the signoff run at 1271 s.

| row (limit) | bench | result, worst over the corners run | status |
|---|---|---|---|
| function_tt: worse phase charge vs 20 nC, code 63 (≤ 5 %) | pulse, tt | 0.34 % (20.055 nC cathodic, 20.069 nC anodic) | met |
| function: the same at every corner (≤ 5 %) | pulse, 5 corners | 0.53 % at ff_hot (0.16 % to 0.53 %) | met |
| residual: electrode from return 10 us after the TG opens (≤ 20 mV) | pulse, 5 corners | 0.023 mV at ss_hot | met |
| supply: supply current beyond the load, code 63 (≤ 80 uA) | pulse, tt | 42.2 uA | met |
| rise (stretch): 10 to 90 % (≤ 5 us) | pulse, 5 corners | 0.014 us at ss_hot; see the overshoot below the table | met |
| fullscale_sink / fullscale_source (95 to 105 uA) | fs, 5 corners | 100.10 to 100.37 uA / 100.12 to 100.38 uA | met |
| compliance_sink / compliance_source: change at 0.45 V across the output (≤ 1 %) | comp, ss_cold and ss_hot | 0.0001 % / 0.0022 % | met |
| dnl: largest \|DNL\| (≤ 0.5 LSB) | dnl, tt, 20 mismatch samples | 0.139 LSB | met |
| monotonic: least step (≥ 0) | dnl, tt, 20 mismatch samples | 0.861 LSB | met |
| balance: anodic minus cathodic at code 32, 3 sigma (±2 %; stretch ±1 %) | bal, tt, 30 mismatch samples | -0.97 % (sigma 0.31 %) | met, stretch met |
| stability_sink / _source / _copy: least phase margin, codes 1, 32, 63, active and parked (≥ 45 deg) | stab, 5 corners | 72.3 / 74.9 / 75.1 deg, all at ff_cold | met |
| model: Verilog-A model vs transistors at code 63 (≤ 2 %) | none | not built | pending |
| sequencer_bench / sequencer_reset (0) | seq (Icarus) | 0 failures, 0 unknown outputs | met |
| flow_drc (0) and slack at slow / fast, 5 % derate (≥ 0) | flow (OpenROAD, sequencer) | 0 violations; setup 796.6 / 798.0 ns, hold 0.47 / 0.20 ns | met |
| discharge_ron (project row): TG in the channel, el ±20 and ±200 mV about ret (≤ 1 kOhm) | tg, 5 corners | 618 Ohm at ss_hot | met |
| safety rows (project rows): vcore lost 100 us into a code-63 phase, and VDD on with vcore at 0: output current (≤ 10 nA), TG on | safety, tt, ss_cold, ss_hot, ff_hot | 0.22 nA at ff_hot 1 ms after vcore is lost; TG on in every case | met at 4 corners; ff_cold not measured (pending) |

Known limits of this first cut, from the same run: each phase starts with a current overshoot,
worst at the cathodic start (19 % at tt, 27 % at ff_hot), above 1 % for 4.9 us at tt and 6.8 us
at ff_hot, 20 pC at tt and 40 pC at ff_hot (0.1 % and 0.2 % of the phase charge). Its cause,
seen in a hand run of the fs deck at tt with vgn saved (not part of CI): as the output drain
rises from 0 to vdref at the phase start, the output units' gate-drain capacitance kicks vgn up
by 71 mV, and the reference takes about 5 us to pull it back. Supply current
without a phase (pulse bench, tt) is 22.2 uA at code 0 and 42.0 uA with code 63 held: the
DAC, the 1:1 copy and both parking replicas carry I_DAC all the time.

## Commands

On a fresh machine with the tools of this one (ngspice 45 with the kit's OSDI models, Icarus
Verilog, the kit under `$PDK_ROOT`, OpenROAD's flow for the sequencer, and `signoff`):

    make demo     # the pulse at typical through the whole channel, and doc/pulse_tt.png
    make test     # what CI runs: pytest, then signoff run on each configuration, then the pending list

`.ci/run` installs what it uses (make, numpy, pytest, matplotlib), builds from source and runs
`make test`.

![pulse at typical](doc/pulse_tt.png)

## Sign-off

The project needs the `signoff` command (version 1.6c here). It judges the channel against the
specification's rows in `signoff/kapsi.limits.toml`, an unchanged copy of the locked limits,
through the project's configuration `signoff/kapsi.toml` (kind models: benches, cells and the
project's own rows). The last line of `signoff run` is its verdict, and only **SIGNOFF PASS** is
signed off. Today the verdict is SIGNOFF OPEN: everything that fails stands in `signoff/pending`,
a row each, with its reason, and CI prints that list.

## Layout of the project

| path | what |
|---|---|
| `cells/` | one block a file: kapsi_dac, kapsi_bias, kapsi_ls, kapsi_ctl, kapsi_dischg, kapsi_opamp_n, kapsi_opamp_p, kapsi_sink, kapsi_source, kapsi_mirror11; levels kapsi_stage, kapsi_channel |
| `rtl/kapsi_seq.sv` | the sequencer (vcore domain), run inside the channel decks under ngspice's d_cosim with Icarus |
| `benches/` | ngspice decks pulse, fs, comp, dnl, bal, stab, tg, safety; their post scripts; `seq/` the sequencer's self-checking bench |
| `flow/` | the stock OpenROAD flow for the sequencer and its STA script |
| `kapsi/measure.py` | measurements (phase charge, DNL, balance, phase margin, worst-of), tested in `tests/` |
| `tests/faults/` | planted faults, each a patch applied to a copy |
| `docs/` | review table, design failures, plots; `doc/design_review.rst` the cases of the second review |

## What is not built yet

See `signoff/pending`; in short: the Verilog-A model and its row, kapsi_stage's layout (every
figure above is on the schematic), kapsi_guard and the clock-stopped case, two planted circuit
faults and the planted layout fault, a low-code pulse after a code change, an abort mid-phase in
the whole channel, the VDD ramp from 0 V in the safety bench, and the safety rows at ff_cold,
where the solver stops at the vcore fall (docs/failures.md, note 16).
