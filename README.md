# KAPSI

KAPSI is one biphasic current-stimulator channel for an implantable neurostimulator on IHP
SG13G2, built on the kit's 3.3 V `sg13_hv` devices. A 6-bit current DAC (LSB 79.4 nA, 5 uA at
code 63) feeds regulated output mirrors of ratio 20, or 5 in the low range: 0 to 100 uA (or
0 to 25 uA) in 64 steps into an electrode of 10 kOhm in series with 1 uF, returned at VDD/2,
from one 3.0 to 3.6 V supply over 0 to 85 C, with no trim. Both mirror devices of each output
run at about 0.2 V of drain voltage and an op-amp holds the output drain equal to the
reference's (active-feedback mirror), so the output needs about 0.45 V from its rail. A
SystemVerilog sequencer sets settle, cathodic-first phases, gap and discharge. A pulse cut by
en, a vcore sag or a stopped clock never resumes: a latch in the VDD domain holds both phases
off and the discharge gate on until the sequencer has run its 30 ms discharge.

The output stage (kapsi_stage: both mirrors, the 1:1 copy, their three op-amps and the
discharge gate) is drawn with the kit's PCells (`layout/kapsi_stage.py`, `doc/layout.md`), and
every bench simulates its extraction; the bias, the DAC, the level shifters, the interlock and
the watchdogs with the safe-state latch (kapsi_guard) are transistor schematics. A Verilog-A model of the channel
(`model/kapsi_channel.va`, compiled by OpenVAF) takes its gains, compliance and discharge
resistance from block runs at each corner, and the sequencer drives it under d_cosim in a
self-checking bench. The datasheet is `doc/datasheet.md`.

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
 kapsi_guard (VDD): safe-state latch, set by a phase or a gap left on for about 1.5 ms (two timers),
             or by en low or vcore absent during a phase ─► en to kapsi_ctl low (phases off,
             TG on) until the sequencer's discharge; fault (vcore) ─► kapsi_seq
 kapsi_seq (SystemVerilog, vcore): trig → latch settings → settle → phase → gap → phase → discharge;
             abort, fault or reset → 30 ms discharge, gate held on to the next trig
```

kapsi_stage holds both mirrors, the 1:1 copy, their three op-amps and the discharge gate, with
the reference, copy, replica and output units on separate source straps that meet at one point;
kapsi_channel is the whole channel that every transient bench includes. kapsi_ctl keeps the
discharge gate off for 0.3 us after each phase, so that the charge of the pad's capacitance on
el returns through the electrode and not to the return. One block a file under `cells/`, each
device with the reason for its size beside it.

![kapsi_stage layout](doc/kapsi_stage_layout.png)

The drawn stage above is 377 um x 491 um: the N array at the bottom, the P array at the top, the
Miller capacitors beside the P rows and the spines on the right (`doc/layout.md`).

## Results

The latest clean-clone `.ci/run` is of commit f51f213 (2026-12-24, empty HOME, 8 cores, other
simulations running beside it): 1,655 s wall, inside the 30-minute aim, and 10,213 CPU seconds
(10,113 s user + 100 s sys), over the 7,200 CPU-second aim; it ended SIGNOFF OPEN for the channel (only the pending model row at ss_cold failed) and SIGNOFF PASS for the stage. Since the run of dae2194 whose tables follow, the
channel has a safe-state latch and a gap timer (kapsi_guard), the sequencer a fixed 30 ms
discharge after an abort, a fault or a reset, and the sign-off a cut bench at five corners
(datasheet sections 6.2 to 6.5, design review R21 to R23); the tables below were not
regenerated from the new run. Open items are in `signoff/pending`: the bias-present check
(R24), the plain deck (R25) and the model bench at ss_cold.

All figures below come from one run of `.ci/run` on a clean clone of commit dae2194
(2026-12-24, empty HOME, 8 cores): `signoff run signoff/kapsi.toml` at the five corners tt
(3.3 V, 27 C), ss_cold and ss_hot (3.0 V, 0 and 85 C), ff_cold and ff_hot (3.6 V, 0 and 85 C),
with mismatch runs at tt with fixed seeds. In every transistor figure of the tables the output
stage is its **extracted** layout (C only) and the bias, DAC, level shifters, interlock and
watchdog are schematics; signoff's own table calls such a run "schematic" because not every
block is drawn, and the tables below say "kapsi_stage extracted". The `model` row is the
Verilog-A model against those transistors, and `model_sequencer` the sequencer on the model.
The run ended **SIGNOFF PASS** for both configurations: every row is met but the stretch row
balance_1pct, which gates nothing, and the pending list is empty. All four planted faults were
caught: the sequencer's live order and the sink's output cascode drawn a tenth as wide (which
moves the model's fitted compliance) in the channel's configuration, and the layout's dummy gate
and a low-range sink unit on the wrong gate line in the stage's. `.ci/run` took 1,163 s (19.4
minutes) and 6,441 CPU seconds (6,352 s user + 89 s sys); `signoff run signoff/kapsi.toml` took
1,108 s and 6,327 CPU seconds of it, kapsi_stage.toml 21 s and 80 CPU seconds. The clean-clone
run of 4e00c0c, whose cells and benches differ only in the guard bench's longer run, read the
same figures in 1,016 s and 5,760 CPU seconds. The simulations
run on ngspice's KLU solver, but the step bench on Sparse 1.3 (failure notes 53 and 54).

The rows of both configurations are listed below, as `make datasheet` writes them from that
run; the datasheet (`doc/datasheet.md`) holds the same tables.

<!-- generated by tools/datasheet_tables.py: begin -->

This section is generated by `tools/datasheet_tables.py` from spec/values.csv and spec/table.md
of the clean-clone .ci/run of dae2194, and is not edited by hand.

The channel's rows are listed in the table below. Least and greatest are taken over the corners,
or over the mismatch samples, with the corner or sample in parentheses. Typical is the tt value,
or the mean of the samples. A netlist that names a block (kapsi_stage extracted) means that this
block was simulated as its extraction and the others as schematics; logic marks the sequencer's
own bench and flow.

| row | what it is | limit | least | typical | greatest | unit | netlist | status |
|---|---|---|---|---|---|---|---|---|
| function_tt | Whole channel and sequencer: worse phase charge against the coded 20 nC, code 63 | at most 5 | 0.2621 (tt) | 0.2621 | 0.2621 (tt) | % | kapsi_stage extracted | met |
| function | Whole channel and sequencer: worse phase charge against the coded 20 nC, code 63, every corner | at most 5 | 0.106 (ss_hot) | 0.2621 | 0.4206 (ff_hot) | % | kapsi_stage extracted | met |
| residual | Electrode voltage from the return after the 1 ms discharge | at most 20 | 0.0019 (tt) | 0.0019 | 0.0227 (ss_cold) | mV | kapsi_stage extracted | met |
| supply | Supply current beyond the load, code 63, worse phase | at most 80 | 42.451 (tt) | 42.451 | 42.451 (tt) | uA | kapsi_stage extracted | met |
| rise | Output current rising from 10% to 90% of its final value, worse phase | at most 5 | 0.2463 (ff_cold) | 0.2474 | 0.2993 (ss_cold) | us | kapsi_stage extracted | stretch, met |
| fullscale_sink | Code 63 cathodic current into the electrode | 95 to 105 | 100.1 (ss_hot) | 100.23 | 100.36 (ff_cold) | uA | kapsi_stage extracted | met |
| fullscale_source | Code 63 anodic current into the electrode | 95 to 105 | 100.12 (ss_hot) | 100.25 | 100.38 (ff_cold) | uA | kapsi_stage extracted | met |
| compliance_sink | Code 63 sink current with 0.45 V across the output device, change from its low-drop value | at most 1 | 9.9877e-05 (ss_cold) | - | 0.00019978 (ss_hot) | % | kapsi_stage extracted | met |
| compliance_source | Code 63 source current with 0.45 V across the output device, change from its low-drop value | at most 1 | 0 (ss_cold) | - | 0.001498 (ss_hot) | % | kapsi_stage extracted | met |
| dnl | Largest \|DNL\| over 64 codes, both polarities, every mismatch sample | at most 0.5 | 0.04001 (sample 8) | 0.078604 (mean of 20) | 0.15327 (sample 4) | LSB | kapsi_stage extracted | met |
| monotonic | Smallest code-to-code step over 64 codes, both polarities, every mismatch sample | at least 0 | 0.89593 (sample 11) | 0.94421 (mean of 20) | 0.98868 (sample 9) | LSB | kapsi_stage extracted | met |
| balance | Anodic minus cathodic current at code 32, share of their mean, 3 sigma, no trim | -2 to 2 at 3 sigma | -1.0424 (mean - 3 sigma) | 0.010289 (mean) | 1.063 (mean + 3 sigma) | % | kapsi_stage extracted | met |
| balance_1pct | Phase balance at code 32 within 1% at 3 sigma | -1 to 1 at 3 sigma | -1.0424 (mean - 3 sigma) | 0.010289 (mean) | 1.063 (mean + 3 sigma) | % | kapsi_stage extracted | stretch, missed |
| stability_sink | Phase margin of the sink mirror's regulation loop, least over codes 1, 32, 63 and output levels | at least 45 | 60.14 (ff_cold) | 63.36 | 67.06 (ss_hot) | deg | kapsi_stage extracted | met |
| stability_source | Phase margin of the source mirror's regulation loop, least over codes 1, 32, 63 and output levels | at least 45 | 66.25 (ff_cold) | 69.22 | 72.16 (ss_hot) | deg | kapsi_stage extracted | met |
| stability_copy | Phase margin of the 1:1 copy's drain regulation loop, least over codes 1, 32, 63 | at least 45 | 72.93 (ff_cold) | 75.33 | 77.71 (ss_hot) | deg | kapsi_stage extracted | met |
| model | Verilog-A model's code-63 current against the transistors, worse polarity | at most 2 | 0.0045 (ff_cold) | 0.0101 | 0.1996 (ss_hot) | % | model against kapsi_stage extracted | met |
| sequencer_bench | Failures of the sequencer's self-checking bench | at most 0 | 0 (tt) | 0 | 0 (tt) |  | logic | met |
| sequencer_reset | Unknown outputs after reset in Icarus | at most 0 | 0 (tt) | 0 | 0 (tt) |  | logic | met |
| flow_drc | Routed sequencer: DRC violations | at most 0 | 0 (tt) | 0 | 0 (tt) |  | logic | met |
| slack_setup_slow | Worst setup slack, slow corner, 5% derate | at least 0 | 797.16 (tt) | 797.16 | 797.16 (tt) | ns | logic | met |
| slack_hold_slow | Worst hold slack, slow corner, 5% derate | at least 0 | 0.4222 (tt) | 0.4222 | 0.4222 (tt) | ns | logic | met |
| slack_setup_fast | Worst setup slack, fast corner, 5% derate | at least 0 | 798.22 (tt) | 798.22 | 798.22 (tt) | ns | logic | met |
| slack_hold_fast | Worst hold slack, fast corner, 5% derate | at least 0 | 0.1757 (tt) | 0.1757 | 0.1757 (tt) | ns | logic | met |
| discharge_ron | Discharge gate resistance in the whole channel, dis asserted, electrode 20 mV and 200 mV either side of the return | at most 1000 | 227.91 (ff_cold) | 344.65 | 617.51 (ss_hot) | Ohm | kapsi_stage extracted | met |
| peak_cath | Code 63, full range: peak of the cathodic current over its settled value, 12 pF on el (the analog pad) | at most 10 | 0.02 (ss_hot) | 0.319 | 4.992 (ff_hot) | % | kapsi_stage extracted | met |
| peak_anod | Code 63, full range: peak of the anodic current over its settled value, 12 pF on el | at most 10 | 0.001 (ss_hot) | 1.15 | 1.503 (ff_hot) | % | kapsi_stage extracted | met |
| peak_low_cath | Code 63, low range: peak of the cathodic current over its settled value, 12 pF on el | at most 10 | 0.01 (ss_cold) | 2.289 | 4.729 (ff_hot) | % | kapsi_stage extracted | met |
| peak_low_anod | Code 63, low range: peak of the anodic current over its settled value, 12 pF on el | at most 10 | 1.715 (ss_hot) | 1.96 | 2.219 (ff_cold) | % | kapsi_stage extracted | met |
| short_phase_balance | Code 63, full range, 50 us phases: cathodic minus anodic charge, share of the coded 5 nC | -0.5 to 0.5 | -0.2126 (ss_cold) | 0.0127 | 0.2872 (ff_hot) | % | kapsi_stage extracted | met |
| short_phase_charge | Code 63, full range, 50 us phases: worse phase charge against the coded 5 nC | at most 1 | 0.1074 (ss_cold) | 0.307 | 0.7081 (ff_hot) | % | kapsi_stage extracted | met |
| fullscale_low_sink | Low range (ratio 5): code 63 cathodic current into the electrode | 23.75 to 26.25 | 25.027 (ss_hot) | 25.059 | 25.091 (ff_cold) | uA | kapsi_stage extracted | met |
| fullscale_low_source | Low range (ratio 5): code 63 anodic current into the electrode | 23.75 to 26.25 | 25.033 (ss_hot) | 25.063 | 25.095 (ff_cold) | uA | kapsi_stage extracted | met |
| step_settling | Code 63, full range: output within 0.1 % of its final current after a 0.5 V step of the electrode to 0.45 V from the active rail, worse phase | at most 50 | 8.43 (ff_cold) | 12.03 | 20.8 (ss_hot) | us | kapsi_stage extracted | met |
| abort_residual | Electrode voltage from the return when the TG opens after the discharge (three passes of 1 ms) that follows an abort 100 us into a code-63 cathodic phase | at most 20 | 7.4969 (tt) | 7.4969 | 7.4969 (tt) | mV | kapsi_stage extracted | met |
| abort_residual_phase_end | Electrode voltage from the return when the TG opens after the discharge (three passes of 1 ms) that follows an abort at the last clock edge of a code-63, 200 us cathodic phase | at most 20 | 14.992 (tt) | 14.992 | 14.992 (tt) | mV | kapsi_stage extracted | met |
| abort_residual_gap | Electrode voltage from the return when the TG opens after the discharge (three passes of 1 ms) that follows an abort 25 us into the gap after a code-63, 200 us cathodic phase | at most 20 | 14.992 (tt) | 14.992 | 14.992 (tt) | mV | kapsi_stage extracted | met |
| low_code_charge | Code 1 right after a change from code 63, full range: worse phase charge against the coded 0.317 nC | at most 5 | 0.7588 (tt) | 0.7588 | 0.7588 (tt) | % | kapsi_stage extracted | met |
| model_sequencer | Sequencer under d_cosim on the channel model (default parameters), twelve pulses: order, lengths, charge of each whole phase within 1 % of its code, nothing delivered after an abort or reset, settings written while busy kept to the next pulse, residual within 20 mV; failed checks | at most 0 | 0 (tt) | 0 | 0 (tt) |  | model | met |
| dnl_settled | dnl bench: largest settling residue over the 128 readings of both staircases (change over each hold's last quarter, single-pole bound), every mismatch sample | at most 0.01 | 9.97e-07 (sample 7) | 1.3888e-06 (mean of 20) | 2.03e-06 (sample 17) | LSB | kapsi_stage extracted | met |
| balance_low | Low range: anodic minus cathodic current at code 32, share of their mean, 3 sigma, no trim | -2 to 2 at 3 sigma | -1.1667 (mean - 3 sigma) | 0.0035993 (mean) | 1.1739 (mean + 3 sigma) | % | kapsi_stage extracted | met |
| safety_phase_runs | Safety bench: the cathodic phase at code 63 runs before vcore is lost, so the cases below act on a live phase | at least 95 | 100.1 (ss_hot) | 100.23 | 100.36 (ff_cold) | uA | kapsi_stage extracted | met |
| safety_powerup | Output current with VDD on and vcore at 0, from 50 to 100 us, every level shifter's latch set by .ic (VDD on from the operating point; the ramp from 0 V is the powerup bench's) | at most 10 | 0.0022174 (tt) | 0.0022174 | 0.22488 (ff_hot) | nA | kapsi_stage extracted | met |
| safety_vcore_lost | Output current from 80 to 100 us after vcore is lost 100 us into a code-63 cathodic phase, the phase still requested | at most 10 | 0.0021575 (tt) | 0.0021575 | 0.22485 (ff_hot) | nA | kapsi_stage extracted | met |
| safety_tg_on | Discharge gate on with vcore absent at power-up and 100 us after vcore is lost (1 when its gate is above 90 % of VDD in both) | at least 1 | 1 (tt) | 1 | 1 (tt) |  | kapsi_stage extracted | met |
| powerup_vdd_ramp | Output current from 50 to 100 us after VDD ramps from 0 V in 10 us with vcore at 0, the level shifters' latches left as the ramp sets them | at most 10 | 0.071241 (ss_cold) | 0.17134 | 0.23581 (ff_cold) | nA | kapsi_stage extracted | met |
| powerup_phase_runs | Power-up bench: the code-63 cathodic phase runs after vcore's 10 us rise (mean from 50 to 90 us into the phase) | at least 95 | 100.12 (ss_hot) | 100.23 | 100.36 (ff_cold) | uA | kapsi_stage extracted | met |
| powerup_vcore_fall | Output current 80 to 100 us after vcore has fallen to 0 in 10 us, 100 us into a code-63 cathodic phase | at most 10 | 0.0021636 (tt) | 0.0021636 | 0.22487 (ff_hot) | nA | kapsi_stage extracted | met |
| powerup_tg_on | Discharge gate on with vcore absent after the ramp and 100 us after its fall (1 when its gate is above 90 % of VDD in both) | at least 1 | 1 (tt) | 1 | 1 (tt) |  | kapsi_stage extracted | met |
| guard_phase_runs | Guard bench: the code-63 cathodic phase runs before the clock stops (mean from 50 to 90 us into the phase), so the case acts on a live phase | at least 95 | 100.1 (ss_hot) | 100.23 | 100.36 (ff_cold) | uA | kapsi_stage extracted | met |
| guard_limit | Phase watchdog's limit: time from the start of a cathodic phase left on (clock stopped) to the watchdog's trip, above the sequencer's longest phase of 1000 us | 1100 to 2000 | 1501.8 (ss_cold) | 1549.5 | 1579.9 (ff_hot) | us | kapsi_stage extracted | met |
| guard_off | Output current from 80 to 100 us after the watchdog's trip, the cathodic phase still requested | at most 10 | 0.0022062 (tt) | 0.0022062 | 0.22505 (ff_hot) | nA | kapsi_stage extracted | met |
| guard_tg_on | Discharge gate on 100 us after the watchdog's trip (1 when its gate is above 90 % of VDD) | at least 1 | 1 (tt) | 1 | 1 (tt) |  | kapsi_stage extracted | met |
| guard_idle_current | Phase watchdog's supply current with no phase requested (a second instance on its own sensed supply) | at most 10 | 5.3017 (ss_hot) | 5.3838 | 5.5887 (ff_hot) | nA | kapsi_stage extracted | met |
| guard_quiet | Pulse bench: the watchdog never trips on the three pulses (1 if its output ever fell below half of VDD) | at most 0 | 0 (tt) | 0 | 0 (tt) |  | kapsi_stage extracted | met |
| safety_sag | Output current after vcore falls to 0.70 V 100 us into a code-63 cathodic phase, the sequencer still running: the larger of 80 to 100 us after the fall (cathodic phase still requested) and the last 20 us of the anodic phase requested after it | at most 10 | 0.0022248 (tt) | 0.0022248 | 0.2249 (ff_hot) | nA | kapsi_stage extracted | met |
| safety_sag_tg | Discharge gate on 100 us after vcore falls to 0.70 V and at the end of the anodic request (1 when its gate is above 90 % of VDD at both) | at least 1 | 1 (tt) | 1 | 1 (tt) |  | kapsi_stage extracted | met |
| safety_below_trip | Output current after vcore falls to 20 mV below the detector's trip (from the same run) 100 us into a code-63 cathodic phase: the larger of 80 to 100 us after the fall and the last 20 us of the anodic request after it | at most 10 | 0.0022242 (tt) | 0.0022242 | 0.2249 (ff_hot) | nA | kapsi_stage extracted | met |
| safety_below_trip_tg | Discharge gate on 100 us after vcore falls to 20 mV below the trip and at the end of the anodic request (1 when its gate is above 90 % of VDD at both) | at least 1 | 1 (tt) | 1 | 1 (tt) |  | kapsi_stage extracted | met |
| trip_margin | vcore detector's lower trip (vcore falling or rising, the corner's VDD) above the level shifters' floor (the lowest vcore at which a shifter still follows each 2 us input change) | at least 100 | 122.9 (ff_cold) | 142.9 | 198.9 (ss_hot) | mV | kapsi_stage extracted | met |
| trip_level | vcore at which the detector forces the phases off, vcore falling | at most 1 | 0.7615 (ff_hot) | 0.8405 | 0.9155 (ss_hot) | V | kapsi_stage extracted | met |
| trip_rise_level | vcore at which the detector releases the phases, vcore rising | at most 1 | 0.7915 (ff_cold) | 0.8725 | 0.9525 (ss_hot) | V | kapsi_stage extracted | met |
| trip_margin_vcore | Corner's vcore above the detector's highest trip: either edge, at the corner's VDD and at the other end of the supply range (3.6 V at and below 3.3 V, 3.0 V above) | at least 100 | 127.5 (ss_hot) | 327.5 | 528.5 (ff_cold) | mV | kapsi_stage extracted | met |
| trip_hysteresis | Detector's rising trip above its falling trip, the corner's VDD | at least 20 | 29 (ff_cold) | 32 | 37 (ss_hot) | mV | kapsi_stage extracted | met |
| detector_margin_vcore | Detector bench: vcore above the detector's higher trip (falling or rising), 3 sigma over the mismatch draws | at least 100 at 3 sigma | 315 (mean - 3 sigma) | 326.47 (mean) | 337.93 (mean + 3 sigma) | mV | kapsi_stage extracted | met |
| trip_detector_current | Interlock static supply current at nominal vcore, the detector's draw | at most 1 | 0.44619 (ss_cold) | 0.44698 | 0.45001 (ff_hot) | uA | kapsi_stage extracted | met |
| shifter_powerup | Level shifter output with VDD up and vcore at 0, after a VDD ramp from 0 V | at most 100 | 0.0050995 (ss_cold) | 0.0056956 | 0.0069404 (ff_hot) | mV | kapsi_stage extracted | met |
| shifter_delay | Level shifter delay, worse edge, 1 MHz input with 1 ns edges through 2 kOhm at nominal vcore | at most 100 | 2.657 (ff_cold) | 3.4647 | 5.182 (ss_hot) | ns | kapsi_stage extracted | met |

The drawn output stage alone is judged by its own configuration in the same run, whose rows are
listed in the table below.

| row | what it is | limit | least | typical | greatest | unit | netlist | status |
|---|---|---|---|---|---|---|---|---|
| stage_fullscale_sink | kapsi_stage alone, 5 uA reference: code-63 sink current, full range | 98 to 102 | 100.31 (ss_hot) | 100.41 | 100.49 (ff_cold) | uA | extracted | met |
| stage_fullscale_source | kapsi_stage alone, 5 uA reference: code-63 source current, full range | 98 to 102 | 100.33 (ss_hot) | 100.42 | 100.51 (ff_cold) | uA | extracted | met |
| stage_fullscale_low_sink | kapsi_stage alone, 5 uA reference: code-63 sink current, low range | 24.5 to 25.5 | 25.079 (ss_hot) | 25.102 | 25.123 (ff_cold) | uA | extracted | met |
| stage_fullscale_low_source | kapsi_stage alone, 5 uA reference: code-63 source current, low range | 24.5 to 25.5 | 25.085 (ss_hot) | 25.106 | 25.126 (ff_cold) | uA | extracted | met |

<!-- generated by tools/datasheet_tables.py: end -->

The drawn stage alone (`signoff run signoff/kapsi_stage.toml`: DRC, LVS, C-only extraction and
four full-scale rows, at 98 to 102 uA and 24.5 to 25.5 uA, fed 5 uA through the DAC's output
impedance) ends SIGNOFF PASS; its rows are the last table above, and the strap drops are in
`doc/layout.md`.

Figures that bind no row, from the same run unless named:

- Phase start (pulse bench, code 63, 12 pF on el): the pulse bench carries the analog pad's
  capacitance on el (12 pF, the low end of the kit's analog pad), and with it the phase start
  peaks at 0.3 % (cathodic) and 1.1 % (anodic) at tt and at most 5.0 % (ff_hot). Settling to
  1 % takes 0.46 us cathodic and 1.23 us anodic at tt, but 4.5 us (ss_cold) and 5.4 us (ff_hot)
  cathodic, with 0.19 and 15.4 pC over the settled current: the tail of the reference's kick
  and of the step between the parked and the active op-amp level, on the cathodic side.
- Code 1 right after code 63 (sequence bench, tt, 12 pF on el): peaks of 2.9 % and 5.4 %,
  settling to 1 % in 24 and 15 us. The three aborts of the same run delivered 10.03, 20.05 and
  20.05 nC before they stopped the phase.
- Supply current without a phase (pulse bench): 22.5 uA at code 0 and 42.4 uA with code 63
  held at tt: the DAC, the 1:1 copy and both parking replicas carry I_DAC all the time.
- Parked against active op-amp output (fs bench): within −34 to +25 mV in both ranges at every
  corner.
- The dnl bench reads every code of both polarities at the end of a hold on a transient
  staircase; no point of the 20 draws came from a fallback of ngspice.
- The 30 balance draws of this run are other draws than those of earlier runs: kapsi_ctl
  gained devices (the detector's stack and load), and the extracted stage's instances come in
  another order, so every later device draws another value from the same seed. They read
  -1.04 to +1.06 % at 3 sigma, against -1.52 to +1.52 % for the 30 draws of the clean-clone
  run of 8413eed.
- Balance over 200 fixed-seed draws (`make balance-long`, tt, on e83d5e2, whose bal bench and
  cells are those of dae2194, **extracted** stage as now drawn): mean +0.010 %, sigma 0.398 %
  (95 % interval 0.359 to 0.437 %), 3-sigma bounds -1.18 % and +1.20 %; low range sigma
  0.414 %, -1.22 % and +1.26 %. Its first 30 draws are those of CI. The 200 draws on the
  earlier drawing (6132d15) read sigma 0.373 %: the two are other draws (the instances come in
  another order), and the mismatch model has no gradient, so neither shows the placement.
- Model over 1000 code-63 pulses at 50 Hz (`make residual` on e83d5e2, the model fitted at tt,
  the balance term at the mean and 3 sigma either side of the 200 draws): the double layer
  ends within 0.04 mV of the return with the discharge gate held on in idle, and within
  2.37 mV when the gate opens after each 1 ms discharge (datasheet, section 5.5).
- The planted cascode fault moves the model's fitted compliance: at ss_hot the sink's v0 and
  vk went from 67.0 and 62.2 mV to 103.2 and 91.8 mV and the model's 1 % drop from 353 to
  526 mV (model bench on a patched copy of 616f1b1, signoff sim at ss_hot).
- Crossings (`make crossings` on e83d5e2, five more corners and the detector's ss, 0 C, 3.6 V
  with 30 draws, outside CI, **extracted** stage): every row that was measured is met. Five
  runs gave no value (dnl and bal at the slow, hot, 3.6 V crossing, bal at fast, hot, 3.6 V
  with slow passives: no operating point; safety and guard: solver stops, which hand-run
  copies on the Sparse solver ran through with every row met); they are listed, not mended,
  in `doc/crossings.md`. The guard bench's run was lengthened there, as the watchdog trips at
  up to 1922 us at 3.6 V and 85 C, inside its 2000 us bound.

## Commands

On a fresh machine with the tools of this one (ngspice 45 with the kit's OSDI models, OpenVAF,
Icarus Verilog, KLayout, Magic and netgen, the kit under `$PDK_ROOT`, OpenROAD's flow for the
sequencer, and `signoff`):

    make demo     # the pulse at typical through the whole channel, and doc/pulse_tt.png
    make test     # what CI runs: pytest, then signoff run on each configuration (wall and CPU time), then the pending list

`.ci/run` installs what it uses (make, numpy, pytest, matplotlib), builds from source (the
sequencer, the model and the stage's layout), runs `make test` and prints its own wall and CPU
time.
`make layout` draws the stage and prints its strap drops and each matched pair's centroid
offset, and writes no GDS when a strap or a pair misses its bound; `make layout-png` redraws
`doc/kapsi_stage_layout.png`. Outside CI: `make crossings` (the crossings, every figure into
`doc/crossings.md`, and 30 mismatch draws of the detector at ss, 0 C, 3.6 V), `make balance-long` (200 balance samples) and `make curves` (code 63
current against the drop across the output at four corners, `doc/drop_curves.png`).
`make datasheet RUN=build/signoff/kapsi RUN_NAME="..."` writes the results tables into this
file and `doc/datasheet.md` and redraws the datasheet's pulse, DNL and balance plots from a
sign-off run (RUN_NAME names it and its commit); it fails on any missing input.
`make residual` fits the model at tt and runs it over 1000 pulses with the balance term of the
200-sample run (`doc/residual_1000.png` and its table in the datasheet), and
`python3 tools/model_table.py RUN RUN_NAME doc/datasheet.md` writes the fitted parameters of a
sign-off run into the datasheet.

![pulse at typical](doc/pulse_tt.png)

The plot above shows the pulse bench's three pulses at tt (a 50 us full-range pulse, the 200 us
pulse and a 50 us low-range pulse, code 63, 12 pF on el) and the first 12 us of each phase,
drawn by `tools/plot_pulse.py` from that bench's output in the clean-clone run of dae2194.

## Sign-off

The project needs the `signoff` command (version 1.6c here). It judges the channel against the
specification's rows in `signoff/kapsi.limits.toml`, an unchanged copy of the locked limits,
through the project's configuration `signoff/kapsi.toml` (kind models: benches, cells, the
project's own rows and the planted faults; kapsi_stage there has its layout key, so every bench
simulates the extracted stage). A second configuration, `signoff/kapsi_stage.toml` (kind
analog), judges the drawn stage alone: the kit's DRC deck, LVS, C-only extraction, the stage_fs
rows and two planted faults (the layout's dummy gate, and a low-range sink unit on the wrong
gate line, which the stage alone reads in seconds). The last line of `signoff run` is its verdict, and only
**SIGNOFF PASS** is signed off. In the run of the results above both configurations ended
SIGNOFF PASS. Whatever is not met stands in `signoff/pending`, a row each, with its reason, and
CI prints that list; it holds three rows today, listed under What is not built yet. The model bench (`benches/model_bench.py`) is a command
bench: at each corner it runs the block decks, fits the model, compiles it with OpenVAF and
runs it beside the transistors.

## Layout of the project

| path | what |
|---|---|
| `cells/` | one block a file: kapsi_dac, kapsi_bias, kapsi_ls, kapsi_ctl, kapsi_dischg, kapsi_opamp_n, kapsi_opamp_p, kapsi_sink, kapsi_source, kapsi_mirror11, kapsi_guard; levels kapsi_stage, kapsi_channel |
| `layout/kapsi_stage.py` | the output stage's layout (KLayout with the kit's PCells); `make layout` writes `build/layout/kapsi_stage.gds`, never committed |
| `rtl/kapsi_seq.sv` | the sequencer (vcore domain), run inside the channel decks under ngspice's d_cosim with Icarus |
| `model/kapsi_channel.va` | the channel's Verilog-A model (OpenVAF), with kapsi_channel's pins |
| `benches/` | ngspice decks pulse, sequence, fs, comp, step, dnl, bal, stab, tg, safety, powerup, trip, detector (kapsi_ctl alone, for mismatch), guard, seq_model (the sequencer on the model), stage_fs (the stage alone) and drop (the datasheet's current against drop); their post scripts; `model_bench.py`, the model's command bench; `seq/` the sequencer's self-checking bench |
| `crossings/` | the crossings' configuration for `make crossings` |
| `curves/` | the datasheet curves' configuration for `make curves` (the drop bench), outside CI |
| `flow/` | the stock OpenROAD flow for the sequencer and its STA script |
| `kapsi/` | `measure.py`: measurements (phase charge and balance, DNL, the dnl staircase and its settling residue, ngspice's log notes, balance, phase margin, peak, settling, logic edges and pulses, worst-of, the compliance knee of a drop sweep); `model_fit.py`: the model's compliance fit; `sequencer.py`: the pulses a sequencer run must give; all tested in `tests/` |
| `tools/` | the pulse, drop, DNL and balance plots, the layout picture, the crossings section of `doc/crossings.md`, the balance statistics, the datasheet's results tables, the model's parameter table and its 1000-pulse run |
| `tests/faults/` | planted faults, each a patch applied to a copy |
| `tests/cases/` | test inputs written for the project (the datasheet tables' small run, a model bench's output at five corners) |
| `doc/` | `datasheet.md`, `design_review.rst` (every review finding), `failures.md` (design failures), `layout.md` (the drawn stage and its strap drops), `crossings.md`, plots |

## What is not built yet

`signoff/pending` holds three rows: the model row at ss_cold, whose bench finds no operating
point there; the bias-present check (design review R24); and a plain ngspice deck, which stops
at input edges (R25).
The phase watchdog's limit has no mismatch run. Cases that no row covers (repeated aborts, a
short t_dis, no bias current) are in the datasheet, section 7.2.
