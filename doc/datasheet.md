# KAPSI biphasic current-stimulator channel

## 1. Description

KAPSI is one biphasic current-stimulator channel for an implantable neurostimulator on IHP
SG13G2, built on the kit's 3.3 V `sg13_hv` devices. A 6-bit current DAC (LSB 79.4 nA, 5 uA at
code 63) feeds regulated output mirrors of ratio 20, or 5 in the low range. The channel sinks
(cathodic phase) or sources (anodic phase) 0 to 100 uA, or 0 to 25 uA, in 64 steps into an
electrode returned at VDD/2. It runs from one 3.0 to 3.6 V supply over 0 to 85 C, with no trim.

Both mirror devices of each output run at about 0.2 V of drain voltage, and an op-amp holds the
output drain equal to the reference's (active-feedback mirror). The output therefore keeps its
current to within 1 % down to about 0.27 V from its rail at 3.0 V, where a wide-swing cascode
would need two overdrives and two saturation margins. A SystemVerilog sequencer sets the
settle time, the phase order, the phase and gap lengths and the discharge. An interlock in the
VDD domain keeps the phases exclusive and turns the discharge gate on whenever the channel is
disabled or the logic supply is lost, and a safe-state latch holds it so after any cut of a
pulse (en, vcore, a phase or a gap left on by a stopped clock) until the sequencer has run its
30 ms discharge (section 6.5).

The main figures are listed in the table below. Section 4 gives every figure with its limit.

| figure | value |
|---|---|
| full scale, full range | 100 uA (ratio 20), LSB 1.59 uA |
| full scale, low range | 25 uA (ratio 5), LSB 0.40 uA |
| resolution | 6 bits, monotonic in both polarities over the mismatch run |
| compliance (1 % point, 3.0 V, worst corner; section 5.2) | 0.27 V from the rail |
| supply | VDD 3.0 to 3.6 V, vcore 1.08 to 1.32 V |
| supply current beyond the load, code 63, tt | 43 uA |
| temperature | 0 to 85 C |
| bias | 5.00 uA into ibias |

## 2. Block diagram

The channel's blocks and signal flow are shown below. kapsi_stage is drawn with the kit's
PCells and simulated as its C-only extraction; the other blocks are transistor schematics.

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
 kapsi_guard (VDD): a phase request on for about 1.5 ms ─► en to kapsi_ctl low (phases off, TG on)
 kapsi_seq (SystemVerilog, vcore): trig → latch settings → settle → phase → gap → phase → discharge
```

The DAC always sinks I_DAC from the PMOS reference, and the 1:1 copy always feeds the NMOS
reference, so both reference gates stay settled while the code holds. A phase is switched at
its output cascode gate. Each op-amp parks with its loop closed on a one-unit replica while its
phase is off, so that its output already sits at the operating gate level when the phase
starts.

## 3. Pins

The ports of kapsi_channel are listed in the table below. Inputs of the vcore domain pass
through level shifters; the VDD domain is the output stage's own.

| pin | domain | direction | function |
|---|---|---|---|
| vdd | supply | | 3.0 to 3.6 V supply of the bias, DAC, interlock and output stage |
| vss | supply | | ground |
| vcore | supply | | 1.08 to 1.32 V logic supply of the level shifters' inputs; the interlock detects its loss |
| ibias | analog | in | 5.00 uA reference current into the pin; sets the DAC's LSB at ibias/63 |
| ret | analog | | return electrode, held at VDD/2 outside the channel; the discharge gate's other end |
| el | analog | out | electrode; sinks the coded current in the cathodic phase and sources it in the anodic phase |
| en | VDD | in | enable; low turns both phases off and the discharge gate on |
| c0 to c5 | vcore | in | code, c0 the LSB; code n gives n/63 of full scale |
| rng | vcore | in | range; low gives 100 uA full scale, high 25 uA |
| cath | vcore | in | cathodic phase request |
| anod | vcore | in | anodic phase request |
| dis | vcore | in | discharge request; el is joined to ret while no phase is on |
| fault | vcore | out | safe state latched (section 6.4); to the sequencer's fault input |

A phase starts only while its request is high, the other request is low, en is high, vcore is
present and the safe state is not latched (section 6.4), so with both requests high neither
phase runs. vcore counts as lost once it falls below the detector's trip (0.76 to 0.92
V over the corners) and as present again once it rises 29 to 37 mV higher, at 3.0 and 3.6 V
alike (trip bench, five corners, clean-clone run of dae2194); over 30 mismatch draws at tt
the rising trip's mean + 3 sigma is 0.885 V (detector bench, same run), and at ss, 0 C, 3.6 V
0.956 V, 124 mV below vcore (detector bench, `make crossings` on e83d5e2; the crossings
document). The
discharge gate turns on no sooner than 0.3 us after a phase ends, so that the charge of the
pad's capacitance on el returns through the electrode.

## 4. Electrical characteristics

### 4.1 Operating conditions

The rows of section 4.2 are judged at the corners listed in the table below, unless a row names
fewer, and the mismatch runs are made at tt with fixed seeds. The passives (MIM capacitors and
resistors) are slow (wcs) with the slow process and fast (bcs) with the fast one.

| corner | process | VDD | temperature | vcore | passives |
|---|---|---|---|---|---|
| tt | tt | 3.3 V | 27 C | 1.20 V | typical |
| ss_cold | ss | 3.0 V | 0 C | 1.08 V | wcs |
| ss_hot | ss | 3.0 V | 85 C | 1.08 V | wcs |
| ff_cold | ff | 3.6 V | 0 C | 1.32 V | bcs |
| ff_hot | ff | 3.6 V | 85 C | 1.32 V | bcs |

Each bench feeds the channel through real source impedance: the supplies through 1 Ohm (VDD)
and 10 Ohm (vcore), the return through 100 Ohm, the vcore inputs through 2 kOhm and en through
1 kOhm. Where a bench delivers pulses, the load is 10 kOhm in series with 1 uF to ret, and the
pulse and sequence benches add 12 pF on el for the analog pad.

### 4.2 Results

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

### 4.3 Behavioural model

A Verilog-A model of the channel (`model/kapsi_channel.va`, compiled by OpenVAF) has the pins of
kapsi_channel but fault, so either one drops into the same deck with fault left out of the
model's line. It has no watchdog and no safe-state latch (design review R26), so it does not
show section 6.5's cases. Its output current is

    I(el) = s_c g_c code LSB f_c(V(el) - V(vss)) - s_a g_a code LSB f_a(V(vdd) - V(el))
            + d (V(el) - V(ret)) / r_on
    f(v)  = 1 - exp(-(v - v0) / vk)

with LSB = I(ibias) x ratio / 63 (ratio 20, or 5 with rng high), s_c, s_a and d the interlock's
phase and discharge switches (tanh of the inputs, through a first-order lag of 0.15 us), and a
balance term that splits a share b = bal_mean + bal_k x bal_sigma between the phases
(anodic x (1 + b/2), cathodic x (1 - b/2)). f is floored at 0 below v0, so that the current
falls to zero at the rail.

The `model` bench of the sign-off fits the parameters at each corner from DC runs of the
whole channel: the code-63 current of each phase and range with the electrode at the return,
a sweep of the drop across each output from 0.6 V to the rail, and the discharge gate's
resistance 20 mV either side of the return. It then compiles the model and runs it beside the
transistors in one transient deck (code 63, 200 us phases in the full range and 100 us in the
low range, 10 kOhm + 1 uF), and compares each phase's mean current after its first 5 us. The
row `model` holds the worse polarity within 2 % at every corner.

The regulated output holds its current up to a sharp knee and then falls almost linearly to
the rail, which a single exponential does not follow. The fit takes the exponential with the
least worst error from the knee down to half the current (about 5 %), so the model puts the
1 % drop 90 to 125 mV farther from the rail than the transistors do (section 5.2) and is on
the safe side there. For electrodes that stay within the compliance of section 7.1 the model
follows the transistors within the figures below.

<!-- generated by tools/model_table.py: begin -->

This section is generated by `tools/model_table.py` from the model bench's output of the
clean-clone .ci/run of dae2194, and is not edited by hand.

The parameters that the model bench fitted at each corner are listed in the table below.

| parameter | what it is | unit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| g_c | gain, cathodic, full range |  | 1.00236 | 1.00123 | 1.00109 | 1.00367 | 1.00328 |
| g_a | gain, anodic, full range |  | 1.00253 | 1.00140 | 1.00131 | 1.00381 | 1.00347 |
| g_c_low | gain, cathodic, low range |  | 1.00236 | 1.00123 | 1.00109 | 1.00366 | 1.00327 |
| g_a_low | gain, anodic, low range |  | 1.00252 | 1.00139 | 1.00131 | 1.00380 | 1.00346 |
| v0_c | compliance v0, sink | mV | 55.5 | 54.9 | 67.0 | 48.0 | 62.2 |
| vk_c | compliance vk, sink | mV | 54.9 | 53.5 | 62.2 | 52.9 | 58.7 |
| v0_a | compliance v0, source | mV | 72.5 | 72.9 | 78.7 | 65.0 | 79.5 |
| vk_a | compliance vk, source | mV | 57.9 | 56.1 | 68.8 | 55.1 | 61.4 |
| knee_sink_mv | model's 1 % drop, sink | mV | 308.5 | 301.5 | 353.4 | 291.6 | 332.6 |
| knee_source_mv | model's 1 % drop, source | mV | 338.9 | 331.2 | 395.5 | 319.0 | 362.1 |
| fit_sink_err_pct | worst fit error from the knee to half current, sink | % | 4.88 | 4.59 | 4.55 | 4.68 | 4.84 |
| fit_source_err_pct | worst fit error from the knee to half current, source | % | 5.14 | 5.09 | 5.37 | 5.02 | 5.15 |
| r_on | discharge gate resistance | Ohm | 321 | 425 | 563 | 218 | 291 |

The model's code-63 current against the transistors' in the same transient deck is
listed in the table below, in uA (transistors / model, and the model's error in %).

| phase | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| cathodic, full range | 100.24 / 100.23 (-0.006) | 100.12 / 100.09 (-0.031) | 100.10 / 99.98 (-0.126) | 100.37 / 100.37 (-0.003) | 100.34 / 100.33 (-0.009) |
| anodic, full range | 100.26 / 100.25 (-0.008) | 100.14 / 100.09 (-0.048) | 100.11 / 99.91 (-0.200) | 100.38 / 100.38 (-0.003) | 100.35 / 100.35 (-0.007) |
| cathodic, low range | 25.06 / 25.06 (-0.002) | 25.03 / 25.03 (-0.000) | 25.03 / 25.03 (-0.004) | 25.09 / 25.09 (+0.004) | 25.08 / 25.08 (-0.005) |
| anodic, low range | 25.07 / 25.06 (-0.010) | 25.04 / 25.03 (-0.012) | 25.04 / 25.03 (-0.019) | 25.10 / 25.09 (-0.004) | 25.09 / 25.09 (-0.010) |
| err63_pct, worse polarity | 0.010 | 0.048 | 0.200 | 0.004 | 0.010 |

<!-- generated by tools/model_table.py: end -->

## 5. Typical curves

### 5.1 Pulse

![pulse at typical](pulse_tt.png)

The plot above shows the pulse bench's three pulses at tt (a 50 us full-range pulse, the
200 us pulse and a 50 us low-range pulse, code 63, 12 pF on el) and the first 12 us of each
phase. It was drawn by `tools/plot_pulse.py` from the clean-clone run of dae2194.

### 5.2 Current against drop

![code 63 current against drop](drop_curves.png)

The plot above shows the code-63 current against the voltage across the output, from the rail
outward, in both ranges. Each point is a DC operating point of the whole channel with the
electrode held by a voltage source (drop bench, `make curves` on e83d5e2, extracted stage).
The 1 % point is the least drop down to which the current stays within 1 % of its value with
1.0 V across the output; the 1 % points are listed in the table below, in mV.

| corner | sink | source | low range sink | low range source |
|---|---|---|---|---|
| ss_cold | 212.5 | 233.9 | 206.2 | 218.8 |
| ss_hot | 248.9 | 272.3 | 240.2 | 254.2 |
| tt | 216.7 | 237.8 | 210.6 | 225.6 |
| ff_hot | 234.3 | 256.7 | 227.8 | 245.9 |

From 20 mV above the 1 % point to 1.0 V the current stays within 0.001 % of its value at
1.0 V at every corner, so the specification's 0.45 V leaves at least 178 mV of margin (source,
ss_hot). Below the 1 % point the output cascode and then the output device enter triode, and
the current falls almost linearly to zero at the rail.

### 5.3 DNL

![DNL over 20 mismatch samples](dnl.png)

The plot above shows the DNL of every code step of both polarities for each of the 20 mismatch
samples at tt, read from the dnl bench's settled transient staircases through the whole
channel (DAC schematic, stage extracted). It was drawn by `tools/plot_dnl.py` from the
clean-clone run of dae2194. The largest steps are the major carries at codes 16, 32 and 48,
where a thermometer unit replaces the binary units.

### 5.4 Phase balance

![balance over 200 mismatch samples](balance_hist.png)

The plot above shows the histogram of the anodic minus the cathodic current at code 32 over 200
fixed-seed mismatch samples at tt in both ranges, with the mean, the 3-sigma bounds and the
limit (bal bench, extracted stage). It was drawn by `tools/plot_balance.py` from
`make balance-long` on e83d5e2, whose bal bench and cells are those of dae2194 and whose first
30 samples are those of that sign-off run: sigma 0.398 %, 3-sigma bounds -1.18 % and +1.20 %
(low range 0.414 %, -1.22 % and +1.26 %).

### 5.5 Residual over 1000 pulses

![residual over 1000 pulses](residual_1000.png)

The plot above shows the double layer's voltage from the return when the discharge gate opens,
over 1000 code-63 pulses at 50 Hz (cathodic first, 200 us phases, 50 us gap, 1 ms discharge)
into 10 kOhm + 1 uF, from the model fitted at tt. The balance term is set to the mean and to 3
sigma either side of the 200-sample balance run of section 5.4, and the gains of both phases
to their mean, so that the term carries the whole imbalance. With the gate held on in idle the
electrode is discharged for 19.4 ms of each 20 ms; with the gate opened after each 1 ms
discharge only that millisecond removes charge, about 9 % of it (tau = 10.4 ms), so the
residual settles where each discharge removes what a pulse leaves. The values after 1000
pulses are listed in the table below.

<!-- generated by tools/model_residual.py: begin -->

This table is generated by `tools/model_residual.py` from the run named below, and
is not edited by hand.

Run: make residual on e83d5e2, balance from build/balance_long.
Balance term: 200 samples, mean +0.010 %, sigma 0.398 %.

| discharge gate | balance term | balance (%) | after 1000 pulses (mV) | largest (mV) |
|---|---|---|---|---|
| held on in idle | -3 sigma | -1.18 | -0.042 | 0.042 |
| held on in idle | +0 sigma | +0.01 | +0.000 | 0.000 |
| held on in idle | +3 sigma | +1.20 | +0.043 | 0.043 |
| opened after each discharge | -3 sigma | -1.18 | -2.334 | 2.335 |
| opened after each discharge | +0 sigma | +0.01 | +0.015 | 0.015 |
| opened after each discharge | +3 sigma | +1.20 | +2.365 | 2.365 |

<!-- generated by tools/model_residual.py: end -->

### 5.6 Layout

![kapsi_stage layout](kapsi_stage_layout.png)

The picture above shows the drawn output stage, 377 um x 491 um: the N array at the bottom, the
P array at the top, the Miller capacitors beside the P rows and the spines on the right. It was
drawn by `make layout-png` on 83bcc4f, the common-centroid placement of design review R18.

## 6. Sequencer timing and settings

### 6.1 Ports

kapsi_seq runs in the vcore domain from a 1 MHz clock, so each count is 1 us. Its ports are
listed in the table below.

| port | direction | width | function |
|---|---|---|---|
| clk | in | 1 | 1 MHz clock |
| rst_n | in | 1 | asynchronous reset, active low |
| trig | in | 1 | starts a pulse on its rising edge while idle; ignored while busy |
| abort | in | 1 | ends a running pulse and starts the discharge |
| anodic_first | in | 1 | high: anodic phase first |
| dis_hold | in | 1 | high: the discharge gate stays on while idle |
| code_in | in | 6 | code of the next pulse |
| rng_in | in | 1 | range of the next pulse (high: low range) |
| t_settle | in | 11 | settle time in counts, taken on a code or range change |
| t_phase | in | 11 | length of each phase in counts |
| t_gap | in | 11 | gap between the phases in counts |
| t_dis | in | 11 | discharge time in counts |
| fault | in | 1 | the channel's safe-state latch (pin fault), asynchronous: a two-flop synchroniser; while it is high, phases off, discharge on and reloaded |
| code | out | 6 | code to the channel's c0 to c5 |
| rng | out | 1 | range to the channel's rng |
| cath | out | 1 | cathodic phase request |
| anod | out | 1 | anodic phase request |
| dis | out | 1 | discharge request |
| busy | out | 1 | high from an accepted trig to the end of the discharge |

Every setting is latched with the code at an accepted trig, so a value written for the next
pulse cannot change the running one. code and rng change at the accepted trig; cath, anod, dis
and busy are registered and follow the state one clock later. A count of n lasts n clock
periods, and a count of 0 lasts one. A t_phase above 1000 is taken as 1000, so no phase the
sequencer sets lasts longer than 1 ms, and a t_gap above 1000 as 1000, so no gap does either
(section 6.4).

### 6.2 Pulse sequence

A pulse runs through the states listed in the table below. The settle state is entered only
when the code or the range differs from the last pulse's, or on the first pulse after reset,
because the reference gates are charged by I_DAC alone.

| state | length | outputs high |
|---|---|---|
| settle | t_settle | none |
| first phase | t_phase | cath (anod with anodic_first) |
| gap | t_gap | none |
| second phase | t_phase | anod (cath with anodic_first) |
| discharge | t_dis | dis |
| idle | until the next trig | dis if dis_hold was set |

Reset, abort and fault all go to the discharge, and none of them ever delivers the rest of the
pulse. After an abort (in any state but idle and discharge) or a fault the discharge lasts
ABORT_DIS = 30 000 cycles, and after a reset RESET_DIS = 30 000 cycles, whatever t_dis is; a
fault that stays high reloads it, so it ends 30 ms after the fault was last seen. The largest
charge that any cut can leave is a phase stopped by the watchdog at its 2000 us upper limit,
210 nC at +5 % full scale; with tau = (10 kOhm + 0.62 kOhm + 0.1 kOhm) x 1 uF = 10.7 ms, 30 ms
take it to 12.8 mV (computed). The gate then stays on in idle until the next accepted trig,
whose pulse settles before its first phase. A pulse that ends normally discharges for t_dis,
and an abort in the discharge changes nothing. The residuals where the gate next opens, 30 ms
after the abort, are listed in the table below (sequence bench, tt, code 63, signoff sim on
f9cd7ca).

| abort | double layer where the gate next opens |
|---|---|
| 100 us into the cathodic phase (200 us) | 0.54 mV |
| at the last clock edge of the cathodic phase | 1.11 mV |
| 25 us into the gap | 1.15 mV |
| 25 us into the gap after a 1000 us phase, t_dis = 1 | 5.49 mV |

### 6.3 Settings

The settings held from reset until the first trig are set by parameters, which are listed in
the table below.

| parameter | value | setting |
|---|---|---|
| DEFAULT_SETTLE | 300 us | settle on a code or range change |
| DEFAULT_PHASE | 200 us | each phase |
| DEFAULT_GAP | 50 us | gap |
| DEFAULT_DIS | 1000 us | held until the first trig loads t_dis; not read |
| COUNT_BITS | 11 | counts of 1 to 2047 us |
| MAX_PHASE | 1000 us | the longest phase; a larger t_phase is taken as this |
| MAX_GAP | 1000 us | the longest gap; a larger t_gap is taken as this |
| ABORT_DIS | 30 000 us | discharge after an abort or a fault |
| RESET_DIS | 30 000 us | discharge after a reset |

### 6.4 Watchdogs and the safe state

kapsi_guard, in the VDD domain, holds the channel in a safe state once a pulse is cut: both
phases off and the discharge gate on, until the sequencer has run its abort discharge. Two
timers feed it. The phase timer runs while either phase request is high (the level shifters'
outputs), as a stopped clock or stuck logic would leave a phase. The gap timer runs while a
pulse is open (a phase seen, no discharge since) with no phase and no discharge requested, as a
clock stopped in the gap would leave the first phase's charge on the electrode with the gate
open. One copy of the DAC unit through 16 units in series (4.96 nA) is steered to the running
timer, or to VDD while neither runs, and discharges its 4.06 pF MIM capacitor from VDD; a
long-gate inverter senses it at about 0.41 of VDD, so each limit is about C x 0.59 VDD /
4.96 nA, and the slow corner's lower VDD meets its larger capacitance. The copy is never
switched off, because switching it kicked the DAC reference.

The safe-state latch is set by either timer's trip, or by en low or the supplies absent
(present low: vcore below the detector's trip) while a phase is requested. It is cleared only
by a discharge request with no phase requested, which the sequencer gives once it has aborted,
and a set wins over a clear. While it is set, en to kapsi_ctl is low, so both phases are off
and the discharge gate on, the tripped timer is held empty, and the pin fault (vcore level)
tells the sequencer, which aborts through its synchroniser and discharges for 30 ms (section
6.2). A pulse therefore never resumes after a cut: en or vcore restored, or the clock
restarted, finds the latch set until the sequencer has dropped its requests.

The sequencer caps each phase and each gap at 1000 us (section 6.1), and both limits must stay
above that at every corner. Their rows, from the cut bench (the clock stopped 100 us into a
code-63 cathodic phase, so that its request stays high, or 25 us into the gap) and the guard
bench (kapsi_guard alone), are in section 4.2 and summarised in the table below (signoff sim,
cut and guard, five corners, on 5bd0588).

| figure | limit | result |
|---|---|---|
| phase timer: trip after the phase start | 1100 to 2000 us | 1502.8 to 1583.8 us (ss_cold, ff_hot) |
| gap timer: trip after the phase end, gate open | 1100 to 2000 us | 1502.8 to 1583.8 us (ss_cold, ff_hot) |
| output current 80 to 100 us after the phase timer's trip | at most 10 nA | at most 0.23 nA (ff_hot) |
| discharge gate 100 us after the trip | on | on at every corner |
| supply current of the guard in idle | at most 10 nA | 5.90 nA (tt; section 4.2 for the five corners) |
| safe state latched by the phase timer, guard alone | latched | latched at every corner |
| trips during the pulse bench's pulses | none | none |

The limits were not run with mismatch. The timing copy is 16 DAC units in series and the
threshold an inverter of 10 um2 devices, so mismatch moves a limit by well under 1 % (estimate),
against margins of about 27 % (to 1100 us) and 21 % (to 2000 us).

### 6.5 Interrupted pulses

A pulse cut by any of the cases below leaves its first phase's charge on the double layer, and
the safe state (section 6.4) and the sequencer's 30 ms discharge (section 6.2) take it off
before the gate next opens; no second phase follows the cut. The cut bench runs each case on
the whole channel and the sequencer (code 63, 200 us phases, cathodic first, 1 uF and 10 kOhm)
at the five corners, and reads the anodic charge delivered from the cut to the gate's next
opening and the double layer's voltage there. Its figures are listed in the table below (signoff
sim, cut, five corners, on 5bd0588); the host's abort is in section
6.2.

| case | anodic charge after the cut, of a phase's 20 nC | double layer where the gate next opens |
|---|---|---|
| en low 100 us into the cathodic phase for 150 us | at most 0.034 % (ff_hot) | 0.41 to 0.46 mV |
| vcore at 0.70 V 100 us into the phase for 100 us, clock running | at most 0.034 % (ff_hot) | 0.55 to 0.60 mV |
| clock stopped 100 us into the phase, restarted 2150 us after its start | at most 0.035 % (ff_hot) | 7.66 to 8.54 mV (ss_hot) |
| clock stopped 25 us into the gap, restarted 2150 us later | at most 0.036 % (ff_hot) | 1.37 to 1.56 mV |

The limits are under 1 % and at most 20 mV. The clock case leaves the most, because the phase
runs to the watchdog (about 155 nC) before the latch sets; 30 ms of discharge take it below
8 mV. The double layer is not emptied between the cases, so each case's figure holds the little
that the one before it left.

## 7. Application information

### 7.1 Electrode compliance at 3.0 V

The output keeps its current to within 1 % as long as the voltage across it stays above the
1 % point of section 5.2. At the end of a phase of length T at current I, the electrode has
moved away from ret by the drop on the access resistance R, the charge on the double-layer
capacitance C and the drop on the return's source impedance (100 Ohm here). The phase stays
inside the compliance while

    VDD/2 - V1% - I * 100 Ohm  >=  I * R + I * T / C

The second phase starts from the charge that the first one left, so it needs only I * R; the
first phase needs the whole sum. Either phase can come first (anodic_first), so the worse 1 %
point of both polarities at 3.0 V is taken, which is the source's at ss_hot (section 5.2).

For the full range at 3.0 V, code 63 and a 200 us phase, the worked case is:

    headroom       1.500 V - 0.272 V - 100 uA * 100 Ohm          = 1.218 V
    phase charge   100 uA * 200 us                               = 20 nC
    C = 1 uF       R <= (1.218 V - 20 nC / 1 uF) / 100 uA        = 11.98 kOhm
    R = 10 kOhm    C >= 20 nC / (1.218 V - 100 uA * 10 kOhm)     = 92 nF

The electrodes that fit are listed in the table below for both ranges, from the same
arithmetic with the low range's 1 % point of 254 mV (source, ss_hot).

| range | I at code 63 | charge of a 200 us phase | headroom | largest R with 1 uF | smallest C with 10 kOhm |
|---|---|---|---|---|---|
| full | 100 uA | 20 nC | 1.218 V | 11.98 kOhm | 92 nF |
| low | 25 uA | 5 nC | 1.243 V | 49.5 kOhm | 5.0 nF |

At ss_cold the full range's worse 1 % point is 38 mV lower, which allows 0.38 kOhm more. At
3.6 V, VDD/2 is 0.30 V higher. The drops on R and C scale with the current, so a lower code fits
a larger electrode; the 1 % point was swept at code 63 only.

### 7.2 Limits of use

Cases that no row covers are listed below, with what the design does in them.

- Repeated aborts: each abort is followed by 30 ms of discharge with the gate held on to the
  next trig (section 6.2), which takes a 200 us phase's charge to about 1.2 mV before the next
  pulse can start, so a host that aborts every pulse runs at most one pulse every 30 ms. A run
  of many aborted pulses was not simulated.
- No bias current: the vcore detector's load is a copy of the bias (section 3), so with no
  current into ibias the detector cannot report vcore lost. The DAC and the mirrors carry no
  current then either, so the channel delivers none. What the discharge gate does with no
  bias current was not simulated.

### 7.3 Simulation

The project's channel benches (pulse, sequence, cut, safety and powerup) run their transients
with `.option method=gear reltol=1e-4 abstol=1e-9 vntol=1e-5 rshunt=1e12`. A plain deck with
ngspice's defaults but method=gear stops at input edges (design review R25, pending).
