KAPSI design review
===================

The channel was reviewed six times: the plan before any circuit existed (findings R1 to R8),
the plan again while the first build went in (three cases, C1 to C3), the as-built netlists
after the first build (R9 to R14), a sweep of a copy of the comp bench after that (R15), and
the as-built design after the stage was drawn, with short single-block decks (R16 to R20); the
finished channel's interruptions, bias and plain-deck use (R21 to R25). The table below holds every finding with its failing case, its severity, the fix or the
reason for none, the test or run that covers it and the result of that run today.

Unless the row says otherwise, a result comes from the clean-clone ``.ci/run`` of commit 3fe97a6
on 2026-12-24 (``signoff run signoff/kapsi.toml``, five corners, mismatch at tt with fixed
seeds), with the output stage extracted from its layout (C only) and the other blocks on their
schematics. The README's and the datasheet's tables come from a later run, the clean-clone
``.ci/run`` of dae2194, made after the phase watchdog, the model, the common-centroid placement,
the detector with hysteresis and the three-pass abort discharge were added; the results of R18
to R20 name their runs. Figures marked 08d7bcb come from the earlier clean-clone run with every block on its
schematic, and the crossings are the schematic run of ``make crossings`` recorded in the
crossings document.

1. Findings
-----------

Every finding of the six rounds is listed once, in the order raised.

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 24 20 20

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
     - Result today
   * - R1
     - The regulation loops could not be closed with the ports as listed: each op-amp's
       second input had nothing to sense, and a mirrored op-amp_p would have given positive
       feedback.
     - High: no regulated output.
     - kapsi_sink and kapsi_source export the output drain; in all three loops the reference
       drain goes to the non-inverting input and the sensed drain to the inverting one.
     - stab bench (loop gain at 0.01 Hz and phase margin of each loop); fs bench.
     - All three loops closed at every corner: least phase margin 60.2 deg (sink,
       ff_cold); full scale 100.10 to 100.38 uA.
   * - R2
     - The first phase after a code load started before the references settled: about 50 %
       short at code 1, one-sided.
     - High: imbalance and a missed rise.
     - The sequencer latches the code at trig, keeps it after the pulse and counts a settle
       (300 us by default) before the first phase after a code or range change.
     - pulse bench (a 50 us pulse at code 63 right after a change from 0, row
       ``short_phase_charge``); sequence bench, row ``low_code_charge`` (code 1 right after a
       change from 63, each phase's charge, tt).
     - Code 63 after a change from 0 (50 us phases): worse phase 0.31 % at tt, at most 0.71 %
       (ff_hot). Code 1 right after 63: 1.00 % (tt); 0.88 to 1.29 % at the crossings
       (schematic, before the pad's capacitance was on el).
   * - R3
     - The balance budget was worked at code 32 without systematic terms; P_11's cascode sat
       far from P_ref's, 1 to 3 % cathodic-high.
     - High: the balance row.
     - P_11's drain is held at vdref_p by its own op-amp; mirror units of 200 um² (N) and
       100 um² (P) sized at code 32.
     - bal bench: 30 fixed-seed samples (rows ``balance``, ``balance_low``), with no mismatch
       (systematic part), and ``make balance-long`` (200 samples, outside CI).
     - 30 samples: 3-sigma bounds -1.52 % and +1.52 % (mean +0.002 %, sigma 0.51 %). 200
       samples (make balance-long, f164dc7, extracted stage): sigma 0.373 %, -1.10 % and
       +1.13 %; 08d7bcb (schematic): sigma 0.390 %.
       No mismatch: 0.027 to 0.037 % at the crossings (schematic).
   * - R4
     - DAC units at 79 nA in weak inversion: sigma(DNL) about 0.45 LSB at a major carry.
     - High: the DNL row.
     - Units W 0.5 um, L 40 um, each its own instance.
     - dnl bench, 20 fixed-seed samples, both polarities. No bench prints a unit's gm/I.
     - 20 of 20 samples (tt, extracted stage): largest DNL 0.153 LSB, least step 0.896 LSB,
       every reading settled within 1.8e-6 LSB and none from a fallback (design review R16).
       08d7bcb (schematic, DC sweep): 0.173 LSB and 0.856 LSB.
   * - R5
     - Neither op-amp off-state worked: parked on a shared bias it dragged vdref, unparked it
       slammed the cascode on.
     - High: overshoot and a disturbed reference.
     - Each op-amp parks with its loop closed on a private one-unit replica; the replica's
       cascode is 1/20 of the output's in the full range and 1/5 in the low range;
       break-before-make hand-over in kapsi_ctl.
     - fs bench prints each op-amp's output parked and active, both ranges; pulse bench prints
       overshoot and settling of each phase.
     - Parked minus active op-amp output within -34 to +25 mV in both ranges at every
       corner; phase-start overshoot under R14.
   * - R6
     - A phase could stay on with no end: vcore or the clock lost mid-phase, or VDD up before
       vcore.
     - High: one-sided charge until the electrode hits the rail.
     - kapsi_ls powers up with its output low; kapsi_ctl forces both phases off and the TG on
       with vcore below its detector's trip or en low. kapsi_guard (VDD domain) pulls the
       interlock's enable low when a phase request stays on past about 1.5 ms, and the
       sequencer caps a phase at 1000 us.
     - safety bench (rows ``safety_*``), powerup bench (rows ``powerup_*``), guard bench
       (clock stopped 100 us into a code-63 phase, rows ``guard_*``), pulse bench (row
       ``guard_quiet``), sequencer bench (the cap).
     - Output at most 0.23 nA with vcore absent, lost, sagging or ramped, TG on, at every
       corner (safety and powerup benches). Clock stopped: the guard trips 1502 to 1580 us
       after the phase start, and 80 to 100 us later the output is at most 0.23 nA with the
       TG on, at every corner; it draws 5.3 to 5.6 nA in idle and never trips in the pulse
       bench (clean-clone run of 8413eed).
   * - R7
     - An abort left an unbalanced half pulse, and the 1 ms discharge removes about 9 % of it.
     - High: residue on the electrode.
     - Reset and abort go to the discharge and never deliver the rest of the pulse; the TG is
       held closed in idle by default.
     - sequencer bench (abort and reset in each state); sequence bench, row
       ``abort_residual`` (abort 100 us into a code-63 phase, tt).
     - 9.10 mV after the 1 ms discharge (tt); 9.08 to 9.12 mV at the crossings (schematic);
       sequencer bench 0 failures. Since R19 the discharge after an abort is three passes: 7.50
       mV (tt, clean-clone run of dae2194); since R21 a fixed 30 ms: 0.54 mV (signoff sim,
       sequence, tt, d96178a). The en case of this finding is R22's.
   * - R8
     - The sign-off time was over the 30-minute aim with transient DNL and balance.
     - Medium: CI time.
     - dnl, bal and stab are DC and AC benches; fs and comp are short transients; the planted
       circuit fault aims at fs.
     - CI log: the time of each configuration's run.
     - ``.ci/run`` 14.6 min and 6,200 CPU s (user + sys) on 8 cores; the channel's signoff run
       855 s and 6,144 CPU s. With the guard, the model and the abort cases since added, the
       clean-clone run of dae2194 took 19.4 min and 6,441 CPU s (the KLU solver, failure notes
       53 and 54). With the cut bench (R22, R23) at five corners, a whole
       ``signoff run signoff/kapsi.toml`` on 5bd0588, beside other simulations on the same
       machine, took 35.0 min and 11,660 CPU s: over the aim of 30 min and 7,200 CPU s. The
       cut bench reads 16,148 to 17,001 time points a corner. The clean-clone ``.ci/run`` of
       f51f213 took 27.6 min and 10,213 CPU s, again with other simulations beside it: the
       CPU aim is missed.
   * - C1
     - Only the code was latched at trig: a setting written for the next pulse during the gap
       changed the running pulse (the electrode left about 37 mV or 10 nC off).
     - High: imbalance on every pulse after such a write.
     - The sequencer latches ``anodic_first``, ``dis_hold``, ``rng_in`` and all four counts
       with the code at an accepted trig; a trig while busy is ignored.
     - sequencer bench, settings (range included) written during each state of a running
       pulse; planted fault ``seq_live_order`` fails it.
     - Sequencer bench 0 failures; the planted fault reads 1 failure and is caught.
   * - C2
     - The residual row passed with a discharge gate that never conducts, since two nearly
       equal phases leave only 0.4 nC.
     - High: the only guard of long-term drift untested.
     - Project row ``discharge_ron``: dis asserted, electrode 20 mV and 200 mV either side of
       the return, at most 1 kOhm at every corner.
     - tg bench.
     - 618 Ohm at worst (ss_hot); 300 to 493 Ohm at the crossings (schematic).
   * - C3
     - The stability bench left out the parked loops, where the code-1 replica puts a slow
       pole in the loop.
     - Medium: ringing in idle would start each phase from an arbitrary gate level.
     - stab measures each loop active and parked, at codes 1, 32 and 63, in both ranges, and
       reports the least margin.
     - stab bench.
     - Least margins 60.2 / 66.3 / 73.0 deg (sink / source / copy), all at ff_cold, through
       the extracted stage's loop-break pins; 64.06 deg at the crossings (schematic).
   * - R9
     - The vcore detector tripped below the level where the level shifters stop following
       their inputs: at ss, 0 C, 3.0 V with vcore sagging to 0.70 V during a code-63 phase the
       phase stayed on and the TG could not close.
     - High: 100 uA one-sided until the electrode hits the rail.
     - kapsi_ctl's detector is nine hv NMOS at the level shifters' pull-down length in
       series against a long PMOS load, so that its trip follows the shifters' floor over
       the corners (failure note 21). The shifters are unchanged: an attempt to lower
       their floor broke the operating point (failure note 22).
     - trip bench (rows ``trip_margin``, ``trip_level``, ``trip_detector_current``,
       ``shifter_powerup``, ``shifter_delay``); safety bench with vcore held at 0.70 V
       and at 20 mV below the trip through a code-63 phase (rows ``safety_sag``,
       ``safety_below_trip`` and their TG rows); powerup bench; every corner.
     - Trip 0.81 to 0.93 V, at least 147 mV above the floor (ss_cold); output at most
       0.23 nA and the TG on in both cases at every corner. At the crossings: at least
       147 mV, trip at most 0.95 V (ss, 3.6 V, 85 C).
   * - R10
     - The 1:1 copy sat outside the drawn stage, and C-only extraction cannot see source-rail
       drops (1 mV on P_11's gate gives 0.25 % of balance, 5 Ohm in a unit strap about 0.2 %).
     - High for the drawn stage: balance.
     - kapsi_mirror11 and its op-amp are inside kapsi_stage, and P_11 sits in the P array with
       P_ref and the replica. Reference, copy, replica and output units each have their own
       source strap. The straps of each rail meet at one point, a Metal4 bar, with the rail's
       spine between them. The unit straps are 14 um of Metal2 (layout note, section 3).
     - ``make layout`` prints each strap's worst drop at full scale from the drawn metal (wcs
       sheet and via resistance), and writes no GDS above 0.1 mV (tested in
       ``tests/test_layout.py``); bal on the extracted stage, 30 samples.
     - Worst drops 0.083 mV (N units) and 0.072 mV (P units); the references' 0.046 and
       0.035 mV. Balance on the extracted stage: -1.52 % to +1.52 % (3 sigma of 30 samples).
   * - R11
     - The stability bench wired the leaf cells itself, so the drawn stage would never reach
       the stability rows.
     - Medium: margins stay schematic.
     - kapsi_stage brings each loop out as two pins (op-amp output and the gate line it
       drives), joined in kapsi_channel; stab instantiates kapsi_stage and injects between
       them.
     - stab bench.
     - stab runs through the pins of the extracted stage, both ranges: margins as in C3.
   * - R12
     - Figures in the docs that no bench printed (parked levels, son and tg overlap,
       overshoot duration and charge, idle supply).
     - Low: unsupported claims.
     - Each figure in the README and in doc/ names the run that printed it, or is gone; fs
       prints the parked and active op-amp levels, pulse the overshoot, its charge and the
       settling of each phase.
     - This document, the README and the failure notes.
     - Figures tied to their runs; the son and tg overlap and a unit's gm/I are not printed by
       any bench and are no longer quoted.
   * - R13
     - The 1 % balance stretch was called met on 30 samples at 0.97 %, while a 30-sample sigma
       scatters about 13 %.
     - Low: an unsupported claim.
     - The 30-sample figure is given with its uncertainty, and a 200-sample run outside CI
       gives the figure.
     - ``make balance-long`` (200 fixed-seed samples at tt, schematic).
     - 30 samples: sigma 0.51 %, bounds -1.52 % and +1.52 %. 200 samples (make balance-long, f164dc7,
       extracted stage): sigma 0.373 % (0.336 to 0.410 %), bounds -1.10 % and +1.13 %. The 1 % stretch is
       missed; the 2 % row holds.
   * - R14
     - Each phase started with a current overshoot: 19 % at tt and 27 % at ff_hot (code 63),
       82 % at code 1 after a code change, over 1 % for 28 us there. Cause: the units' drain
       steps from 0 to vdref at the phase start and their channel charge kicks the gate line.
     - Medium: 0.1 to 0.8 % of the phase charge, and a current spike into tissue.
     - Charge return in kapsi_sink and kapsi_source: seven unit gates on each gate line whose
       source and drain step from the parked replica's drain to the rail at the phase edge
       take the charge back at every code (failure note 20).
     - pulse bench (peak, its charge and settling to 1 %, each phase, every corner, 12 pF on
       el; rows ``peak_cath`` and ``peak_anod``); sequence bench (code 1, tt).
     - Settling to 1 % at tt 0.46 us cathodic and 1.20 us anodic, 1.6 and 4.0 pC. At
       ss_cold and ff_hot the cathodic settling is still 4.5 and 5.4 us, with 0.2 and
       15.4 pC. Peaks at most 5.0 % (ff_hot) with the pad's 12 pF on el (R17). Code 1 after
       63: peaks 2.8 % and 5.1 %, 24 and 15 us, charge error 1.00 %.
   * - R15
     - Near the knee the output loops settle slowly after a step of the electrode voltage: a
       staircase with 15 us holds read -0.34 % at 0.45 V at ss_hot (source).
     - Medium: a fast change of the load reads low for hundreds of microseconds.
     - None needed in the circuit at 0.45 V: the step bench shows the loops settled well
       inside a phase. The comp bench holds each level 40 us before it reads.
     - step bench, project row ``step_settling`` (code 63, electrode stepped 0.5 V to 0.45 V
       from the active rail, settling to 0.1 %, worse phase, at most 50 us, every corner).
     - 20.8 us at worst (ss_hot), 8.43 to 20.8 us over the corners; at most 21.0 us at
       the crossings (schematic).
   * - R16
     - The dnl and monotonic rows gave no value for every mismatch draw on the extracted
       stage: a DC sweep through fractional bit levels sent some draws to ngspice's transient
       fallback (tt, 20 draws: one draw ran into the 20-minute limit, one read 62 LSB).
     - High: two binding rows without a figure.
     - The dnl bench is a transient staircase through the channel's own code pins (2 ns
       edges through 2 kOhm), each code held 400 us + 1.6 ms / n and read at the end of its
       hold; code 0 is each transient's own operating point. The post script fails the run
       on any fallback or failure note of ngspice and on any reading whose settling residue
       exceeds 0.05 LSB (failure notes 30 and 31).
     - dnl bench, 20 fixed-seed draws at tt, rows ``dnl``, ``monotonic`` and ``dnl_settled``.
     - 20 of 20 draws read (tt, extracted stage): largest DNL 0.153 LSB (sample 4), least
       step 0.896 LSB (sample 11), worst settling residue 1.8e-6 LSB, no fallback note in any
       run; about 1,100 CPU s for the 20 draws (signoff sim, 8 cores shared), against 4,584
       for the DC sweeps in the clean-clone run of b8888f3. The bench's time is a solver's
       path to each code's DC solution (backward Euler, truncation-error control relaxed), not
       the circuit's own settling.
   * - R17
     - Each phase start pulled the electrode pin down to the parked output drain: the cathodic
       current peaked 56 % over its settled value at ff_hot (code 63, extracted), about four
       times that share in the low range, and the loop's tail (15 to 19 pC) lands on the
       cathodic phase alone, about 1 % of a 20 us phase.
     - High: a current spike into tissue and a charge error on short pulses.
     - No change to the phase start. With the analog pad's 12 pF (the kit's IO library) on el
       the pin no longer falls to the parked drain: the spike was the bare pin's. A ramped
       cascode-gate drive was tried and made the short pulse's balance worse (failure note
       35). The pad's charge then showed a real imbalance at the discharge, so kapsi_ctl holds
       the discharge gate off for 0.3 us after each phase (failure notes 36 and 37). The tail
       of the phase start (the reference kick and the step between the parked and the active
       op-amp level) remains.
     - pulse bench with the pad and lead's capacitance on el, rows ``peak_cath``,
       ``peak_anod``; short-pulse bench, rows ``peak_low_cath``, ``peak_low_anod``,
       ``short_phase_balance`` and ``short_phase_charge``; every corner.
     - Peaks at most 4.99 % cathodic and 1.49 % anodic (ff_hot), 4.76 % and 2.22 % in the low
       range; the 50 us pulse's balance -0.213 to +0.289 % and its worse phase at most 0.71 %
       (ff_hot), every corner. The stretch rise now reads 0.25 to 0.30 us, on the edge that
       the pad slows. The cathodic tail is still 15.4 pC at ff_hot (0.3 % of a 50 us phase).
   * - R18
     - The arrays are not common-centroid for the ratios that set the balance: in the middle
       row (K H K H R P L D H K) the reference sits half a pitch from the array's centre, the
       low-range group 0.8 pitch off, and P_11 three pitches from P_ref.
     - Medium: a linear gradient moves the balance (about 0.01 to 0.015 % per mV/mm, computed),
       which no simulation shows.
     - Each array is 3 rows of 11 places, with N_ref and P_11 at the centres. The low-range 5
       and the full-range 20 of each output group centre on them in both axes, and P_ref and
       the replicas sit one pitch away. ``make layout`` prints each pair's offset, read from
       the placed instances, and writes no GDS beyond 0.1 pitch (balance pairs) or 1 pitch
       (full-scale and replica pairs). The stage grew from 354 x 474 um to 377 x 491 um.
     - ``make layout`` (layout note, section 2); ``tests/test_layout.py`` (a swapped place is
       refused); ``signoff run signoff/kapsi_stage.toml``; fs and bal benches at tt.
     - Hand runs on 83bcc4f: every balance pair is 0.000 pitch off in both axes, P_ref 1.000
       pitch and the replicas at most 1.000 pitch in either axis. The stage's sign-off ended
       SIGNOFF PASS, with its planted fault caught. fs (tt) reads 100.23 / 100.25 uA and
       25.059 / 25.063 uA, as before. bal (tt, 30 samples) reads -1.245 to +1.381 % at 3 sigma
       (low range -1.211 to +1.369 %). The clean-clone ``.ci/run`` of dae2194 (the stage as
       drawn here, the new detector) reads -1.042 to +1.063 % over its 30 draws (low range
       -1.167 to +1.174 %), and ``make balance-long`` is in the README. Mismatch has no
       gradient, so no simulation shows the gain.
   * - R19
     - An abort in the gap (or at the end of the first phase) leaves almost the whole first
       phase on the double layer: 20.1 nC on 1 uF with tau about 10.6 ms leaves 18.3 mV after
       the 1 ms discharge (computed), 19.1 mV at +5 % full scale.
     - Medium: the residual margin is thin for one abort point.
     - After an abort or a reset the sequencer runs its discharge three times (ABORT_PASSES):
       3 x t_dis, 3 ms at the default, which leaves 15.1 mV from 20.1 nC and 15.9 mV at +5 %
       full scale (computed). A pulse that ends normally still discharges once. The sequence
       bench aborts at three points in one run: 100 us into the phase, at the phase's last
       clock edge and 25 us into the gap, each with its row at tt.
     - Sequence bench rows ``abort_residual``, ``abort_residual_phase_end`` and
       ``abort_residual_gap`` (tt); the sequencer's bench and reset test (an abort and a reset
       at eight points, the discharge's exact length); ``seq_model`` on the model.
     - 7.50 mV, 14.99 mV and 14.99 mV against 20 mV; the sequencer's bench and reset test,
       ``model_sequencer`` and the flow pass. Clean-clone ``.ci/run`` of dae2194. Since R21
       the three passes are replaced by a fixed 30 ms discharge: 0.54, 1.11 and 1.15 mV
       (signoff sim, sequence, tt, d96178a).
   * - R20
     - The vcore detector's trip rises with VDD and has no hysteresis: at ss, 0 C, 3.6 V its
       mean plus 3 sigma over 30 draws is 1.000 V, 80 mV below vcore (1.08 V).
     - Medium: a small vcore dip ends a phase at that crossing.
     - The stack is 18 hv NMOS of the level shifters' pull-down length against a load copied
       from the bias, whose current does not rise with VDD; once vcore is taken absent a
       switch adds a second load current, so vcore must rise 29 to 37 mV above the falling
       trip to be present again. The trip bench sweeps vcore down and up at the corner's VDD
       and at the other end of the supply, so its ss_cold run is also ss, 0 C, 3.6 V; the
       detector bench (kapsi_ctl alone) runs 30 draws at tt in CI and at ss, 0 C, 3.6 V in
       ``make crossings``.
     - Trip bench rows ``trip_level``, ``trip_rise_level``, ``trip_margin`` (above the
       shifters' floor), ``trip_margin_vcore`` (below the corner's vcore, both edges and both
       supply ends) and ``trip_hysteresis`` at the five corners; ``detector_margin_vcore``
       (tt, 30 draws, 3 sigma); the safety and powerup rows.
     - Falling trip 0.762 to 0.916 V, rising 0.792 to 0.953 V; at least 122.9 mV above the
       shifters' floor (ff_cold) and 127.5 mV below vcore (ss_hot); at ss, 0 C, 3.6 V 0.915
       and 0.945 V. Over 30 draws at tt the margin below vcore is 315 mV at mean - 3 sigma;
       every safety row is met. Clean-clone ``.ci/run`` of dae2194. At ss, 0 C, 3.6 V over 30
       draws: see the crossings document.
   * - R21
     - The discharge after an abort covered phases up to about 265 us only: it was
       ABORT_PASSES x t_dis, while the phase cap allows 1000 us. A code-63 phase of 1000 us
       aborted in the gap leaves 100 mV, and three 1 ms passes 75 mV (79 mV at +5 % full
       scale); t_dis = 100 with a 200 us phase leaves 19.5 mV (computed).
     - High: a legal setting leaves several times the residual limit.
     - After an abort, a fault or a reset the sequencer discharges for a fixed 30 000 cycles
       (ABORT_DIS, RESET_DIS), whatever t_dis is: sized for a phase stopped by the watchdog at
       its 2000 us upper limit (210 nC at +5 %), which 30 ms with tau 10.7 ms take to 12.8 mV
       (computed). The gate then stays on in idle until the next accepted trig, whose pulse
       settles first.
     - Sequencer bench and reset test (aborts in every state and at the last edge of each, with
       t_dis = 1 and 2047: the discharge's exact length, the gate held to the next trig); the
       sequence bench's row ``abort_residual_long`` (tt): abort 25 us into the gap after a
       1000 us phase with t_dis = 1, read where the gate next opens.
     - Sequencer bench 0 failures, the reset test and the flow pass (signoff sim, seq and flow,
       9e0b3cd). ``abort_residual_long`` 5.50 mV; the three shorter aborts 0.54, 1.11 and
       1.15 mV (signoff sim, sequence, tt, d96178a).
   * - R22
     - The safe state was not latched, so an interrupted pulse resumed (R7's en case): en low
       through the first phase and high before the second delivered the whole anodic phase;
       vcore below the trip for 100 us mid-phase resumed the phase; a clock stopped 100 us
       into a phase ran to the watchdog, and its return ran the gap, the second phase and one
       discharge pass (about 110 mV, computed).
     - High: charge left on the electrode after any such cut.
     - A safe-state latch in kapsi_guard (VDD domain): set by a watchdog's trip, or by en low
       or present low while a phase is requested; cleared only by a discharge request with no
       phase requested; set wins. While set, both phases are off, the gate is on, and the pin
       fault tells the sequencer, which takes it through two flip-flops as an abort in every
       state (30 ms discharge, gate held). Planted fault ``latch_set_watchdog`` (the set left
       off the phase timer's path) aims at the guard bench.
     - Cut bench (whole channel and sequencer, code 63, five corners): en, vcore sag and clock
       cases, each with ``cut_*_second`` (anodic charge after the cut, under 1 % of a phase)
       and ``cut_*_residual`` (double layer where the gate next opens, at most 20 mV); guard
       bench row ``guard_latch``.
     - At the five corners: anodic charge after each cut at most 0.034 % of a phase (ff_hot), the
       double layer 0.41 to 0.46 mV (en), 0.55 to 0.60 mV (sag) and 7.66 to 8.54 mV (clock) where
       the gate next opens, 30.02 ms after the abort; the phase watchdog's latch set 1502.8 to
       1583.8 us after the phase start (signoff sim, cut, five corners, 5bd0588). ``guard_latch``
       met at tt, and the planted fault reads 0 there (signoff sim, guard, tt, on a patched
       copy).
   * - R23
     - A clock stopped in the gap held the first phase on the electrode with the gate open:
       dis is low in the gap, t_gap had no cap and the watchdog timed phases only (20.1 mV
       after a 200 us phase, 100 mV after 1000 us, held for as long as the clock stays).
     - High: as R22.
     - t_gap is capped at 1000 (MAX_GAP); kapsi_guard times the gap (a pulse open, no phase,
       no discharge) with a second timer on the same unit stack, whose trip sets the latch.
     - Cut bench, clock stopped 25 us into the gap: ``cut_gap_second``, ``cut_gap_residual``
       and ``cut_gap_limit`` (1100 to 2000 us), five corners.
     - Anodic charge after the cut at most 0.036 % (ff_hot), the double layer 1.37 to 1.56 mV where
       the gate next opens; the gap watchdog's latch set 1502.8 to 1583.8 us after the phase end
       (signoff sim, cut, five corners, 5bd0588).
   * - R24
     - The vcore detector's loads and the gate's hold-off take their bias from ibias, the
       level shifters' floor does not: at half of ibias the trip falls by about 85 mV against
       a 123 mV margin (estimate), and with ibias absent the gate never closes after a phase.
     - High: the detector can miss a lost vcore with a low bias.
     - Not built yet: a bias-present check into ok (and so into the safe-state latch).
     - None yet; listed in the pending list (r24_bias_present).
     - Not yet.
   * - R25
     - The channel does not simulate in a plain deck (gear, no pad capacitor, no step guides):
       no operating point at ss_cold, and a stop at the trigger edge at ff_hot with abstol
       1e-10.
     - Medium: an integrator's deck fails.
     - Not built yet: the circuit causes are not fixed, and the datasheet's application
       section does not yet say what a deck needs beyond the benches' own settings.
     - None yet; listed in the pending list (r25_plain_deck).
     - Not yet.
