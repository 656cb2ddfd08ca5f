# KAPSI design failures

Each entry gives what failed, its cause and its fix, in the order met. Figures of a failure come
from the run that showed it: a bench named in the entry, or a hand-run copy of a bench deck
(not kept, and not part of CI) where the entry says so.

## 1. Sequencer counted 300 settle cycles in 183 us under d_cosim

- What: in a whole-channel deck the sequencer's phases came out 123 us long instead of 200 us.
- Cause: the clock's adc_bridge had a band between in_low and in_high. A time point inside the
  5 ns edge gave the state unknown, and Verilog takes 0 to x and x to 1 as two rising edges.
- Fix: one threshold (in_low = in_high = vcore/2) on every bridge into the sequencer.

## 2. Interlock let a phase start one gate delay before the discharge gate was off

- What: in a hand-run transient deck of kapsi_ctl alone (en raised again while cath was high)
  son rose to 2.2 V while tg was still high.
- Cause: each driver was gated by the other drivers' inputs (tg_b), which switch one inverter
  earlier than the outputs and their 100 fF loads.
- Fix: each driver now senses the other outputs through an inverter with a low threshold, so it
  starts only once they are near vss. No bench of the project prints the overlap today.

## 3. Discharge gate above 1 kOhm at ss_hot

- What: the first-cut gate (NMOS 4 um, PMOS 10 um) measured 1.14 kOhm at ss_hot with the
  electrode 0.2 V above the return (tg bench).
- Cause: hand analysis took typical mobility and 3.3 V.
- Fix: both devices doubled in width; 0.62 kOhm at ss_hot (tg bench).

## 4. Sequencer bench passed a sequencer that reads its settings live

- What: the planted fault seq_live_order did not fail the sequencer bench.
- Cause: the bench's pulse record was built by string concatenation inside an automatic
  function, which Icarus returned empty; expected and recorded pulses were both empty and
  always equal.
- Fix: the record is formatted with $sformatf. The planted fault now fails the bench.

## 5. Reference cascode of the DAC bias leaves saturation at 79 nA, hot corners

- What: in a hand-run DC deck of kapsi_bias at ss_hot and ff_hot the reference cascode's drain-source
  voltage fell below its saturation voltage at the one-unit current.
- Cause: the cascode bias is fixed while its Vgs falls with temperature.
- Fix: closed by note 15. The fixed cascode bias branches left kapsi_bias with the self-cascode
  references; the DAC's reference is now the 63-unit diode alone, with no cascode.

## 6. Mismatch seed ignored in hand-written cell decks

- What: two seeds gave identical mismatch draws in the DAC's own decks.
- Cause: ngspice keeps the first `.option seed`; the line stood after the kit's include, which
  had already set one.
- Fix: the seed line goes before the model include.

## 7. One wide copy of the DAC unit gave 27 % too much current

- What: a W 6.3 um, L 40 um copy meant as 13 units gave 1.27 uA instead of 1.03 uA (hand-run DC
  deck of kapsi_bias at tt).
- Cause: narrow-width effect: the unit is W 0.5 um; a wide device has a lower threshold.
- Fix: copies are 13 units of the unit's own width (m = 13 on the kit device).

## 8. OpenROAD flow stopped in hold repair

- What: the sequencer flow ended with RSZ-0060 during hold repair.
- Cause: a hold clock uncertainty in the constraints asked for more hold margin than the
  resizer could buy at the fast corner.
- Fix: setup uncertainty only; hold slack is judged by the flow script's own STA with a 5 %
  derate (0.47 ns slow, 0.20 ns fast, flow bench).

## 9. Slack read as zero

- What: the flow script printed 0 ns setup slack at both corners.
- Cause: the first STA call used for the figure returned 0 instead of the path slack.
- Fix: `sta::worst_slack -max` and `-min`; slow setup slack then 796.6 ns (flow bench).

## 10. Whole-channel transient stopped at the discharge edge

- What: the fs bench stopped with "timestep too small" at 95 us, when dis fell.
- Cause: gear integration with reltol 1e-4 and the default 1 pA current tolerance could not
  settle the branch current of the return source with the 1 uF double layer on that node.
- Fix: abstol 100 pA in the transient benches.

## 11. Operating point went to NaN at code 0

- What: the pulse bench, which starts at code 0, had no operating point (every node NaN).
- Cause: at code 0 the DAC, both mirrors and their loops carry no current; several nodes have
  no DC path but subthreshold leakage.
- Fix: `rshunt=1e12` in every channel bench (1.65 pA at mid-rail).

## 12. Loop values lost in the control scripts

- What: tg, bal and stab printed nothing or the first case only.
- Cause: a control-language vector belongs to the plot of the last analysis; after a new op or
  ac it is gone, and `v(vdd_s)` does not exist before the first analysis.
- Fix: running results kept in variables (`set`), parameters read as `@vdd[dc]`, and stab
  writes one file per case for its post script; dnl is one DC sweep per polarity.

## 13. The electrode started charged and the pulse hit the rail

- What: the first whole-channel pulse sank only 80 uA; el sat at 0.15 V (pulse bench at tt).
- Cause: with the TG off at the operating point the floating el and the 1 uF double layer took
  0.89 V instead of the return's 1.65 V.
- Fix: `.ic v(dl)={vdd/2}`, a discharged double layer as the specification's bench has it.

## 14. Pulse bench too slow with a pulse-source clock; a digital clock stopped the solver

- What: the 2.8 ms pulse run took about 40 time points per microsecond (8.5 min for 1.58 ms);
  a d_osc clock or a gated d_nand oscillator stopped the solver at the first sequencer edge.
- Cause: every corner of the pulse source is a breakpoint after which the step starts small
  again; events that start in the digital domain reached the analog bridges between analog time
  points.
- Fix: the clock is a 1 MHz sine about the bridge threshold through 1 kOhm, and the step is
  limited to 0.2 us, so every edge is seen once and within 0.2 us.

## 15. Low codes lost the output loop near the rail

- What: in the stab bench, code 1 with the electrode 0.45 V from the rail gave a loop gain of
  -136 dB in the active sink and source loops: the op-amp sat at the rail.
- Cause: the reference cascodes had a fixed gate bias, so vdref was 0.21 V at 5 uA but 0.47 V
  at 79 nA, above the 0.45 V the output has.
- Fix: self-cascode references (cascode gate on the mirror gate): vdref 0.21 / 0.16 / 0.04 V at
  codes 63 / 32 / 1 (tt, hand-run DC decks of the stage, not part of CI). The fixed cascode
  bias branches left kapsi_bias.

## 16. Supply steps stopped the solver

- What: the safety bench stopped ("timestep too small") while VDD ramped from 0 V (near
  0.25 V), and at vcore steps: at the fall at tt and ff_cold, at the rise at other settings.
- Cause: the kit's MOS models restart a rejected time step from the failed Newton iterate, so
  one step too long across an event, or across a quiet stretch, never recovers. Changes tried
  before the cause was seen (tolerances, trap integration, decoupling on vdd and vcore, ideal
  supplies, 1 Ohm in series with the double layer, a Schmitt trigger in the vcore detector)
  each moved the stop and none is kept. Inputs held at 1.2 V while vcore fell also
  forward-biased the level shifters' input junctions.
- Fix: reltol 1e-3, abstol 1 nA, vntol 10 uV; vcore steps in 0.1 us; code and phase inputs
  fall with vcore as their drivers would; dis high in idle as the sequencer holds it. Then, in
  the safety bench: no operating point before the transient (its own op had left a state
  from which ff_cold stopped), the level shifters' latches set on by `.ic` (the worst state that
  VDD's rise can leave), and breakpoint sources every 10 ns for 0.4 us from each input event.
  The bench then runs at all five corners, ff_cold too (safety bench, signoff sim, five
  corners).
- VDD ramp: a power-up bench ramps VDD from 0 V in 10 us, and vcore up and down in 10 us, with
  breakpoints through each ramp. Its first run stopped at 151.2 us at every corner (trouble with
  node vdd). A run of that deck to 152 us with every node saved showed no node moving: the
  steps had grown to 0.05, 0.09, 0.20 and 0.37 us after the code step's breakpoints ended, and
  the next step never converged. With a 0.1 us step ceiling the bench runs at all five
  corners, 5.9 minutes at tt (powerup bench, signoff sim, five corners).

## 17. Pulse bench stopped at the trigger at the fast corners

- What: in the first whole signoff run the pulse bench stopped at 1031.3 us (the code and dis
  edges after trig) at ff_cold and ff_hot ("timestep too small", node cath).
- Cause: the sequencer's bridges gave 0.2 ns edges into 2 kOhm and the level shifters; at the
  fast corners the solver could not follow seven inputs switching at once.
- Fix: 1 ns edges on the sequencer's output bridges, still a standard cell's edge under load;
  the ff_cold run then completes.

## 18. DNL sweep stopped at a major carry

- What: after the stage took in the 1:1 copy and the range switches, the dnl bench's sink sweep
  stopped at code 32 ("timestep too small" in the transient operating point, node vdd), and at
  code 40 with the source straps shorted.
- Cause: every code step flipped level-shifter latches, and each DC point was reached only by
  gmin stepping (72 of 128 points before the change, 4.4 minutes a sweep pair); a small change
  of the netlist was enough to make one point fail.
- Fix: the dnl bench drives the DAC's bits as VDD-domain levels through 1 kOhm into bias, DAC
  and stage, as the stab bench does; the level shifters are exercised by the transient benches.
  The sweep pair then ran in 2.2 minutes at tt. Points still need gmin stepping: a code step
  also switches the DAC's decode.

## 19. Low-code anodic charge read high after an abort

- What: the first run of the sequence bench read the code-1 anodic charge 3.9 % high.
- Cause: the 10 us tail after the anodic phase also counted the discharge gate returning the
  abort's 9 mV residue (about 0.9 uA), which flows from the end of the phase on.
- Fix: the sequence bench integrates 1 us past each phase; the pulse bench keeps its 10 us tail,
  as its residue is 0.01 mV.

## 20. Each phase started with a current overshoot that took 5 us to settle

- What: at code 63, tt, the cathodic current peaked 18 % over its settled value and stayed more
  than 1 % over it for 5.1 us (20.5 pC); the anodic 9.8 %, 4.5 us, 15.1 pC (pulse bench). At
  code 1 right after a change from code 63: 64 % and 81 %, 28 us and 19 us (sequence bench).
- Cause: as the phase starts, the output units' drain steps from 0 to vdref, and the channel
  charge that they give up kicks their gate line up by 71 mV (sink, code 63); the reference,
  driven by I_DAC alone, pulls it back in about 5 us.
- Fix: a charge return in kapsi_sink and kapsi_source. Seven unit-size gates on each gate line
  have their source and drain stepped from vdrep (vdref, held by the parked loop) to the rail at
  the same edge, which takes back the charge at every code and corner; two of them also serve
  the low range. After it (tt): settling to 1 % in 0.05 us (cathodic) and 0.33 us (anodic), 0.8
  and 3.1 pC over the settled current (pulse bench); 22 us and 12 us at code 1 (sequence bench),
  where the loop's own settling at 79 nA now sets the time. The peak that remains is the 30 ns charging of the units' drains through
  the cascode: 25 % cathodic and 6.7 % anodic at code 63; 110 % and 103 % at code 1, higher
  than before the change, though its charge is small (code-1 worse phase error 1.04 %, from
  1.37 %).

## 21. vcore detector tripped below the level shifters' floor

- What: at ss, 0 C the vcore detector tripped at 0.638 V, while kapsi_ls stopped following its
  input at 0.72 V: with vcore sagging to 0.70 V during a phase, the phase stayed on and the
  discharge gate stayed off (design review R9).
- Cause: the detector was one hv NMOS (w 2u, l 1u) against a 0.1 uA pull-up, a much easier
  contest than the shifter's; its trip fell with the threshold faster than the shifters' floor.
- Fix: nine hv NMOS at the shifters' pull-down length in series against a long PMOS load with
  its gate at vss. The trip follows the shifters' floor over the corners: 0.81 to 0.93 V, 147 to
  236 mV above the floor, with 0.36 to 0.80 uA drawn (trip bench, five corners). With vcore
  held at 0.70 V and at 20 mV below the trip through a code-63 phase the output falls below
  1 nA and the discharge gate is on at every corner (safety bench, five corners).

## 22. A current-limited level shifter broke the channel's operating point

- What: a first attempt at R9 lowered the level shifters' floor instead: pull-downs of 16
  detector units (w 8u, ng 16) and a gate-at-vss PMOS (w 0.5u, l 10u) in series with each
  cross-coupled load. With it the channel's operating point failed at every corner.
- Cause: not found; the attempt was stopped before its cause was looked for.
- Fix: the shifters are unchanged, and the detector moved up to their floor instead (note 21).

## 23. DNL sweep read a wrong current at one code

- What: at the crossings ff, 3.0 V, 85 C and ff, 3.6 V, 85 C with the passives slow, the dnl
  bench's sweep read 0 uA at one code (sink code 14, source code 8), a DNL of 14 and 10.5 LSB; a
  fresh operating point at sink code 14 read 22.28 uA. With that mended, the whole run of
  `.ci/run` read source code 48 of mismatch sample 2 at tt as 45.7 uA (DNL 19.3 LSB).
- Cause: DC points that had not converged. In the first, N_ref and its self-cascode were both
  off while the 1:1 copy fed 0.7 uA into vgn, which has no other path (a hand-run copy of the
  deck that wrote both solutions, x_ff_hot_3v0); the source straps (0.5 to 2 Ohm) carry the
  currents as a few microvolts, and the default vntol of 1 uV let the point pass. In the
  second, gmin and source stepping failed at the major carry and ngspice's transient fallback
  gave the point.
- Fix: vntol 1 nV, and the code swept in steps of 0.1 with each changed bit moving linearly
  between codes, so that each point starts from a nearby solution; only the integer points are
  read. Then 20 of 20 mismatch samples at tt read DNL 0.04 to 0.17 LSB, 8 minutes on 8 cores
  (signoff sim, dnl, tt, 20 samples); one point of sample 1 still came from the transient
  fallback, and its 64 codes still rise with a least step of 0.86 LSB.

## 24. DNL sweep took over 20 minutes on the extracted stage

- What: with the stage extracted, mismatch sample 6 of the dnl bench at tt took over 20 minutes
  (`signoff sim`, dnl, tt, 20 samples), past the bench's time limit. 144 of its points fell
  back to a transient operating point. The other samples took about 5 minutes each.
- Cause: vntol 1 nV (note 23). It was chosen for the schematic's source-strap resistors, which
  carried the currents as a few microvolts. The extracted stage has no resistors (C only), and
  at 1 nV Newton stalled at many points of that sample.
- Fix: vntol back at its default. A hand-run copy of sample 6's deck read the same 64 sink
  currents within 1 pA in 4 minutes, with no transient fallback.

## 25. First layout: source straps dropped up to 0.26 mV

- What: in the first drawing of kapsi_stage, the units' strap (4 um of Metal2 along rows about
  270 um long) dropped 0.26 mV from the far unit to the joining point, and the P units' strap
  0.33 mV. The limit is 0.1 mV (design review R10).
- Cause: the spine field sits at the rows' right end, so each row's 40 uA ran the row's whole
  length. The P rows, narrower than the N rows, started at the left edge and so ran a further
  130 um to the spines. The joining bar and its vias carried the full 100 uA through 0.4 Ohm.
- Fix: unit straps 14 um wide with 10 um spines, every row ending at the spine field, and a
  joining bar 8 um high with its rail's spine between the straps. The worst drop is now 0.083 mV.
  `make layout` refuses to write a layout whose strap drops exceed 0.1 mV.

## 26. Layout: n-well ties too far from the first PMOS row

- What: the kit's DRC deck reported LU.a (p+ active in n-well more than 20 um from a well tie)
  on the first PMOS row.
- Cause: that row's lower channel holds about 20 source and drain tracks, so its tie below was
  more than 20 um from the devices' lower edge.
- Fix: well ties inside the row, between devices, each on the vdd track of the row's channel.

## 27. Layout: a capacitor line shorted vdd to amp_p

- What: after the Miller capacitors moved beside the P rows, LVS found the ports vdd and amp_p
  shorted.
- Cause: one capacitor's Metal4 line crossed the P straps' Metal4 joining bar at the same height.
- Fix: each capacitor moves up until its lines clear the joining bars by 4 um.

## 28. DNL sweep stopped at one point of one mismatch sample

- What: with vntol at its default (note 24), sample 16 of the dnl bench at tt (`signoff sim`,
  dnl, tt, 20 samples, extracted stage) stopped at code 45.4 of the sink sweep. Gmin stepping,
  source stepping and the transient fallback all failed there ("trouble with node vdd"), so
  the row had no value. Samples 3 and 19 took 24 and 28 points from the transient fallback.
- Cause: the sweep's points, 0.1 code apart, were still too far apart for Newton to start
  from the last solution at a point where the bits move.
- Fix: steps of 0.05. On a hand-run copy of sample 16 the sweep finished with 54 gmin steps
  and no fallback, in 3 minutes against 4.5, and its 64 codes read within 11 pA of a run with
  200 Newton iterations a point (itl2), which also finished.
- Then: in the next clean-clone run, sample 6 (another draw, as the layout had changed) took
  70 points from the fallback at steps of 0.05 and passed the 20-minute limit. Hand-run copies
  of its deck: steps of 0.1 finished in 5 minutes, steps of 0.1 with itl2 200 took fallbacks
  again, and steps of 0.05 with gmin 10 pS (the default is 1 pS) finished in 4 minutes with
  one fallback. The bench now runs at 0.05 with gmin 10 pS: at a junction's 1 to 3 V that is
  10 to 30 pA, smooth in the code, against 79 nA a reference LSB. Whether a draw converges
  well still varies from sample to sample; the bench notes each fallback.

## 29. Power-up bench stopped as vcore fell, on the extracted stage

- What: in the first clean-clone run with the stage extracted, the powerup bench stopped at
  402.8 us at tt (timestep too small, node vdd), as vcore fell through the detector's trip.
  The four other corners ran.
- Cause: not found. The stop is at the same instant with reltol 1e-3 and with more Newton
  iterations per step (itl4 100), and also with gmin 10 pS and itl4 50 (hand-run copies of
  that run's deck).
- Fix: reltol 1e-4, as the kit's MOS models have needed elsewhere. The hand-run copy then ran
  to its end in 9.5 minutes, and read 0.17 nA after the ramp, 100.235 uA in the phase,
  0.0022 nA 1 ms after the fall, with the TG on.

## 30. DNL sweep gave no value for every mismatch draw

- What: in the clean-clone runs of 7124077 and effeba1 (dnl, tt, 20 samples, extracted stage),
  sample 7 ran into the bench's 20-minute limit and sample 10 read 62 LSB at a point from
  ngspice's transient fallback; the other draws passed through about 100 fallback notes each
  (design review R16).
- Cause: the DC sweep reached each code through fractional bit levels in the decode, and a
  point that Newton, gmin stepping and source stepping could not solve was taken from the
  transient fallback and read as if it were one. Whether that happened depended on the draw;
  the extraction matches the schematic (notes 24 and 28).
- Fix: the dnl bench is a transient staircase through the channel's own code pins (2 ns
  edges through 2 kOhm, cath held for the sink staircase, anod for the source one), each code
  held 400 us + 1.6 ms / n and read at the end of its hold; code 0 is each transient's
  operating point. The post script fails the run on any fallback or failure note in run.log,
  bounds each reading's settling residue from the change over the hold's last quarter, and
  reads no code whose residue exceeds 0.05 LSB; a new row holds the residue to 0.01 LSB.

## 31. DNL staircase stopped at a major carry for one mismatch draw

- What: in the first run of the staircase (dnl, tt, 20 samples, 5 ns edges, no decoupling),
  sample 3's sink staircase stopped 7.7 ns into the edge from code 31 to 32 ("timestep too
  small", node vdd); the other 19 samples read.
- Cause: at the carry all six level shifters switch at once, and their switching current
  moved vdd through the bench's 1 Ohm supply. After a 2 ns step across the switching, Newton
  did not converge again at any step size (hand-run copies from code 28 of that draw stopped
  at the same instant with itl4 100, with tmax 20 us, with the default abstol and with trtol
  3e3; edges of 1 to 3 ns, gear of order 2, reltol 1e-5 or trtol 1e3 ran through, the last two
  at 2.4 times the time).
- Fix: 100 nF across vdd and vcore at the supplies' resistors, as on a board; the readings are
  DC and do not change. The hand-run copy then ran through with 5 ns edges, and with tmax
  20 us, the default abstol or trtol 3e3. The bench's edges are 2 ns.

## 32. Shortened safety bench stopped as vcore was lost

- What: with the safety bench's run cut from 1.41 ms to 0.38 ms (vcore lost at 280 us, the
  current read 80 to 100 us later), the vcore-lost case stopped 48 ns after vcore fell
  ("timestep too small", node vdd, tt) at reltol 1e-3. With the guides at vcore's step thinned
  to four breakpoints every 40 ns, the sag cases stopped 57 to 167 ns after it, at reltol 1e-4
  and at 1e-3 (hand-run copies of the tt deck).
- Cause: the solver trap of note 16, met at another instant of another timeline.
- Fix: reltol 1e-4, and the dense guides (every 2.5 ns for 0.4 us) kept at vcore's steps; the
  code and phase edges take four breakpoints every 40 ns. The bench then runs at all five
  corners in 104 to 127 CPU s a corner (signoff sim, safety), against 872 CPU s for the five
  in the clean-clone run of b8888f3.

## 33. Power-up bench stopped at ff_hot with sparser ramp guides

- What: with four breakpoints every 40 ns through the 10 us ramps in place of every 10 ns, the
  powerup bench stopped at 106.37 us at ff_hot ("timestep too small", node vdd), as vcore rose
  through the detector's trip; tt, ss_cold, ss_hot and ff_cold ran (signoff sim, powerup).
- Cause: the solver trap of note 16. Every stop met on the supply benches so far falls where the
  detector or a level shifter switches on a slowly moving vcore (note 29, and this one).
- Fix: four breakpoints every 20 ns through VDD's ramp, and through vcore's ramps only while
  vcore is between 0.55 and 1.0 V, where the shifters and the detector switch. The ramps had
  taken 54,000 of the run's 61,000 time points; the bench now takes 22,000 and runs at all five
  corners in 136 to 172 CPU s a corner (signoff sim, powerup), against 2,217 CPU s for the five
  in the clean-clone run of b8888f3.

## 34. Short phases of the pulse bench lasted 49.85 to 50.15 us

- What: in the first run of the pulse bench with a 50 us pulse at each range (ff_hot,
  `signoff sim`, pulse), the short phases lasted 50.034, 50.088, 49.847 and 50.152 us, timed
  on the channel's cath and anod inputs. That is up to 0.3 % of a short phase's charge and
  0.11 % of its balance, none of it from the channel.
- Cause: the sequencer sees each clock edge at the first time point after it, up to one step
  (0.2 us) late, and how late differs from edge to edge.
- Fix: breakpoints 10 ns either side of each clock edge that starts or ends a phase, from a
  PWL source on a node of its own. Every phase then lasts its count within 1 ns (same bench).

## 35. Slow phase drives delayed the cathodic current

- What: to soften the phase start (design review R17), son's rising edge was limited to the
  1 uA bias unit charging a 55 to 300 fF capacitor, and aon_b's falling edge likewise after a
  fast aon (hand-run deck of the channel with 12 pF on el, code 63, 60 us phases, extracted
  stage). With 55 fF, the cathodic charge above the settled current fell from 19 to 3 pC at
  ff_hot, but the peak rose from 5.2 to 6.0 %; at ss_cold the cathodic phase lost 32 pC, and
  the balance that the phase starts give a 50 us pulse went to -0.63 % (from -0.24 %).
- Cause: the cascode conducts only once cg passes its threshold, so a ramp of son first adds
  dead time, on the sink side only (the source's cascode gate follows aon through XTN at once),
  and in that time the sense switch already shows the op-amp the unit drain at 0 V, which
  winds it up. With the pad's capacitance on el the hard start no longer pulls the pin down:
  the peak is 5.2 % at ff_hot with 12 pF and 6.1 % with 3 pF, against 56 % with nothing on el
  beyond the stage's own capacitance. What remains is the reference kick and the step between
  the parked and the active op-amp level, which a ramp does not change.
- Fix: the phase drives keep their edges, and the pulse bench has the pad's 12 pF on el.

## 36. The second phase's pad charge went to ret

- What: with 12 pF on el the 50 us pulse's balance read 0.495 % at ff_hot (pulse bench,
  `signoff sim`), where the phase starts of a hand-run deck gave about 0.26 %.
- Cause: the discharge gate closed as the second phase ended and emptied the pad (12 pF at
  about 1 V from ret) into ret. After the first phase the same charge returns through the
  electrode, so the second phase lost some 12 pC against the first at every corner.
- Fix: kapsi_ctl holds the discharge gate off for 0.28 to 0.30 us after a phase (1 uA into
  0.2 pF, five corners), by which time 8.3 to 9.1 uA still flowed (about 1 pC). The balance
  then read 0.289 % at ff_hot and -0.213 to 0.142 % at the four other corners (pulse bench).

## 37. A 1.5 us discharge-gate delay stopped ngspice

- What: the first delay of note 36 (0.25 uA into 0.3 pF, 1.43 to 1.51 us) stopped the pulse
  bench with "timestep too small" at tt (1452.66 us) and ff_hot (3022.65 us), and with a
  0.4 us step limit also at ff_hot (1917.53 us) and ss_cold (1461.28 us).
- Cause: each stop came as the delay's inverters switched in a step that also held a clock
  edge of the sequencer, which runs under d_cosim. A hand-run deck of the channel with the
  sequencer under d_cosim stopped the same way. With a d_dff on the same clock bridge it ran;
  with d_cosim's irreversible = 0 it also ran, but the sequencer then never advanced.
  Breakpoints around the clock edges of the delay let the tt run pass that point.
- Fix: a 0.3 us delay, whose edge comes well before the clock's next half period, and the
  0.2 us step limit. The pulse bench then ran at all five corners and the sequence bench at tt.

## 38. One balance draw of 200 found no operating point

- What: in `make balance-long` (200 draws at tt, extracted stage, commit 3fe97a6 with its
  documents), draw 175 found no operating point for the anodic phase in the low range: dynamic
  and true gmin stepping, source stepping and the transient fallback all failed, so the run
  gave no balance figure. The 30 draws of CI had all solved.
- Cause: the bal bench had been given `noopiter`, which skips ngspice's direct Newton attempt
  before gmin stepping, to save time (it saved about 3 % of the bench's CPU time, bal at tt).
  Gmin stepping then started from another point and did not converge for that draw.
- Fix: the direct Newton attempt is back. A hand-run copy of draw 175's deck then solved all
  four points by dynamic gmin stepping. The stab bench keeps `noopiter`, which cut its
  operating points by about a fifth, and ran at all five corners in CI.

## 39. The watchdog's refill stopped the solver

- What: in a hand-run deck of kapsi_guard alone with kapsi_bias (a 1000 us request, a 1 us gap,
  then a request held to the trip), the run stopped at the end of the first request or at the
  start of the second ("timestep too small", nodes ibias and timer) at ss_cold and ff_cold.
  With the timer's capacitor replaced by an ideal one it ran.
- Cause: the reset switch (PMOS 2 um / 1 um) refilled the 4 pF timer with up to 180 uA through
  the kit capacitor's 55 mOhm series resistor, within one step.
- Fix: a reset switch of 0.5 um / 1 um (50 to 140 uA peak); en_g is back within 0.25 us of
  the request's fall at every corner, and the deck ran at all five.

## 40. The watchdog's trip stopped the guard bench

- What: the guard bench stopped at the trip ("timestep too small", nodes vdd, ibias or gibias)
  at one to three of the five corners in each try (signoff sim, and hand-run copies of the
  deck): with breakpoints every 2 us across the corners' trips, with a slower or weaker
  hold-down, with an isolated unit stack, and with itl4 40. A copy with the timer held ran to
  its end, and so did one whose trip came with en low.
- Cause: the trip regenerated through the timer (hold-down driven by the sense output), so the
  step that the solver had grown over the slow timer ramp met a fast edge that ended the phase;
  the kit's MOS models restart a rejected step from the failed Newton iterate. Steps of 2 to
  3 us also failed where the sense output was passing through its high-gain range.
- Fix: the hold-down is driven after ok, so nothing regenerates before ok switches; the bench
  shortens its steps by a ripple on a bench-only RC, switched on by each watchdog's sense
  output (0.25 MHz past 0.25 V, 2 MHz past 0.6 V, 25 MHz past 0.9 V) until 0.5 us after its
  output falls, and decouples vdd and vcore with 100 nF. The bench then ran at all five corners
  in 37 to 57 CPU seconds.

## 41. The bench's step ripple went unseen

- What: with the ripple of note 40, the guard bench still stopped at ff_hot with 10 us steps
  while the sense output crossed 0.45 V.
- Cause: the 0.25 MHz sine grew over a few steps of 10 us, and then each step of 10 us (2.5 of
  its periods) sampled it near its zeros, so the step control saw almost nothing.
- Fix: each ripple starts within a fraction of a microsecond (1 mV wide on the sense output) and
  comes as a sine and a cosine on two RCs, so one of them is large at any step.

## 42. Without decoupling the trip stopped at node vdd

- What: with the ripple of note 40 and vdd fed through 1 Ohm alone, the guard bench stopped
  at tt as the trip's edge ran ("timestep too small", node vdd), with steps of 1 to 2 ns.
- Cause: as in the dnl bench, the switching currents moved vdd through the source's 1 Ohm.
- Fix: 100 nF on vdd and on vcore in the guard bench; the tt run then passed.

## 43. A switched unit stack moved the pulse figures

- What: with the timer's 16 DAC units opened by a switch between phases (no current in idle),
  the pulse bench at tt read a cathodic peak of 0.367 % (0.309 % before the watchdog), anodic
  1.342 % (1.132 %), overshoot charges 2.36 and 6.23 pC (1.57 and 3.98 pC), anodic settling
  1.84 us (1.20 us) and a short-pulse balance of 0.039 % (0.013 %).
- Cause: at each phase start the switch took the stack's top from 0 to VDD, and the units'
  channel charge kicked vn_dac, the DAC's reference, so the DAC current stepped with each phase.
- Fix: the stack is never switched; it holds its 4.96 nA copy through the reset switch in idle
  (5.3 to 5.6 nA idle supply with leakage, guard bench). The pulse figures then read as before
  within 0.02 percentage points (pulse bench, tt).

## 44. A phase held at DC tripped the watchdog

- What: with the watchdog in the channel, the bal bench gave no figure at tt ("argument out of
  range for divide", both draws): no phase current flowed.
- Cause: bal reads each phase from an operating point, and the dnl bench holds a phase through
  a staircase of about 35 ms. At DC the timer has no other level than 0 V with a request on, and
  after 1.5 ms the watchdog trips, so the phase is forced off.
- Fix: bal and dnl hold the watchdog's timer at VDD through 1 MOhm, as the readings stand for a
  phase inside the limit. bal at tt then read the two draws' balance within 0.0005 % of the
  run before the watchdog.

## 45. A 32-unit timer stack found no operating point

- What: with 32 DAC units in series (2.48 nA) on a 2 pF timer, always on, the guard bench at
  tt found no operating point (dynamic and true gmin stepping and source stepping failed), and
  the transient that followed stopped at 1.3 us.
- Cause: 31 nodes between the units carry 2.5 nA each, and in the whole channel gmin stepping
  did not converge on them.
- Fix: 16 units on 4.06 pF; the operating point then solved by dynamic gmin stepping.

## 46. Sequencer bench on the model: phases 49.83 to 50.03 us long

- What: in the first run of the seq_model bench (tt, `signoff sim`, sine clock as in the
  transistor benches) the short phases lasted 49.826 to 50.026 us, and the worst phase charge
  was 0.62 % from its coded value, most of the 1 % that the bench allows.
- Cause: as in note 34, the sequencer sees each clock edge at the first time point after it,
  up to one 0.2 us step late. The breakpoints of that note mark edges known in advance, and
  this bench has too many phases for a list.
- Fix: a pulse clock with 5 ns edges through the same 1 kOhm, whose corners are breakpoints,
  so every phase lasts its count. The worst phase charge is then 0.31 % (the gate taking the
  tail of a phase that ends in discharge). The run takes 238 000 time points instead of
  47 000 and 13 CPU seconds instead of 5, and writes its record with one time column
  (`wr_singlescale`), 81 MB instead of 154 MB.

## 47. Sequencer bench on the model: the first clock edge read late

- What: in the same first run the post script reported the reset's discharge gate and busy on
  from 0.26 us where it expected them from 1.27 us, four failures in a run without any.
- Cause: the sine clock with a delay sits at the bridge threshold until its first rise, so the
  record's first sample was taken as high and the rise at 0.25 us was not an edge.
- Fix: the pulse clock of note 46, which starts low. The same checks then read no failure at
  any of the five corners.

## 48. The model beside the transistors stopped at the end of a phase

- What: the first model bench's transient deck, with the transistor channel and the model side
  by side, stopped at tt 0.3 us after the cathodic phase's end (timestep too small, node vdd).
- Cause: the model switched its whole 100 uA within the 20 mV of its input threshold, which its
  2 ns input edge crosses in about 0.03 ns, so the step control chased an edge far faster than
  anything in the transistor channel.
- Fix: each of the model's phase and discharge switches reaches the output through a first-order
  lag of 0.15 us (10 to 90 % in 0.33 us, about the channel's own rise). The deck then ran at the
  five corners.

## 49. A planted fault's layout build lost a file of the kit's PCell library

- What: in the clean-clone run of 552b888 the planted fault sink_cascode_width gave no result:
  its copy's `make layout` stopped with FileNotFoundError on `/tmp/via_stack_code_pre.py`,
  while the other circuit fault's copy rebuilt its layout at the same time.
- Cause: the kit's PCell library writes each preprocessed module under the temporary folder by
  a fixed name and removes it after loading, so two KLayout runs at once remove each other's
  files.
- Fix: every KLayout run of the Makefile gets its own temporary folder under build/layout.

## 50. The channel with its phase watchdog stopped at single edges

- What: in the same run three transients stopped with "timestep too small": pulse at ff_hot
  40 ns after the code load (node vret#branch), dnl draw 13 at the major carry of the source
  staircase (node vdd), and fs at ff_cold in the copy of the low-range fault, 0.26 us after the
  last phase (node vdd). All had run before kapsi_guard was added.
- Cause: the solver trap of note 16. Hand-run copies showed how little moves it: the pulse
  deck ran through with the watchdog's output replaced by a resistor, or its vn_dac input by a
  buffer, but not with itl4 100, gmin 1e-10 or 100 nF on vdd.
- Fix: abstol 1 nA and vntol 10 uV, the settings of the supply benches, in the channel's
  transients (pulse, sequence, fs, comp, step, dnl and the model bench's deck). All three
  copies then ran through; draw 1 of dnl read the same DNL and steps to the last digit, and the
  fault's fs copy the same 25.095 uA.

## 51. Pulse at ff_cold stopped as the discharge gate turned on

- What: in the clean-clone run of 6132d15, with the tolerances of note 50, the pulse bench
  stopped at ff_cold 0.27 us after the end of the 200 us pulse's second phase ("timestep too
  small", node vdd); every other bench and draw ran.
- Cause: the solver trap of note 16, at the edge where kapsi_ctl's delay turns the discharge
  gate on, whose time the circuit sets (0.26 to 0.36 us after a phase over the corners).
- Fix: breakpoints about every 2.5 ns from 0.15 to 0.45 us after each phase's end, as the
  supply benches have at their events. The bench then ran at ff_cold, tt and ff_hot with the
  figures of the run before (signoff sim, pulse).

## 52. The safety bench stopped where the detector with hysteresis tripped

- What: with hysteresis added to the vcore detector (a PMOS switch, gate on vok, 0.5u/0.45u,
  that adds a second load current once vcore is taken absent), the safety bench stopped
  ("timestep too small", node vdd) as vok fell after vcore's step: at tt in the 0.70 V case
  (9 ns after the step) and in the case 20 mV below the trip, at ss_cold in one case; the case
  with vcore lost ran at tt.
- Cause: the solver trap of note 16, at the detector's regenerative edge. A hand-run copy of
  the 0.70 V case (tt) ran through with the switch removed, and with its gate 2 um or 4 um
  long, which turns the added current on more slowly.
- Fix: the switch's gate 2 um long; it carries only 0.13 uA, and the trips moved 1 mV at most.
  The safety bench then ran at all five corners (safety, signoff sim, five corners), and the
  powerup bench at tt and ss_cold.

## 53. Three solver stops on the merged drawing and detector

- What: the clean-clone run of ea43cd6 (the common-centroid stage, the detector with
  hysteresis and the three-pass abort discharge together) stopped three runs: the safety bench
  at tt ("timestep too small", node vdd, 61 ns after vcore was lost), the model bench's block
  deck at ss_cold (the low-range cathodic operating point: gmin and source stepping failed),
  and the comp bench at ss_cold on the planted cascode fault's copy (its operating point), so
  that fault was not judged. Every other run passed.
- Cause: the solver traps of notes 16 and 40 to 42, moved by the new netlists; the safety
  bench had run at all five corners with the detector on the earlier drawing.
- Fix: every simulation on ngspice's KLU matrix solver (`options = "klu"` in the channel's
  configuration). Hand-run copies of the three runs' folders all ran through with it, and the
  fs bench at tt read every figure to the last digit as with the default solver, in 12 % less
  CPU time.

## 54. The step bench's operating point failed with KLU at ss_cold

- What: in the clean-clone run of 6423013, the first on the KLU solver, the step bench's
  operating point at ss_cold failed (KLU: "singular matrix" at a gate node of the extracted
  stage, then gmin and source stepping and the transient fallback failed). In the same run the
  model bench refused its block deck at every corner for KLU's "singular matrix" warning, which
  completed gmin stepping followed each time.
- Cause: KLU's first factorization meets nodes that no device holds at the starting point (an
  op-amp's tail at code 0); the step bench's start at ss_cold did not recover from it.
- Fix: the step bench selects Sparse 1.3 in its deck (`.option sparse`), with which it ran at
  every corner before (hand-run copy of the ss_cold folder: it ran through). The model bench
  keeps KLU's warning only where completed gmin stepping follows it on the next two lines
  (`kapsi/measure.py`, with tests), as it keeps completed gmin stepping itself.

## 55. The guard bench ended before the watchdog tripped at ss, 85 C, 3.6 V

- What: in `make crossings` on e83d5e2 the guard bench gave no trip at `x_ss_hot_3v6`: its run
  ended at 1740 us, 1720 us after the phase start, and the watchdog had not tripped.
- Cause: the bench, not the watchdog. Its timer runs from VDD down to a fraction of VDD, so it
  takes longest at 3.6 V, and the run was sized for the corners' 1502 to 1580 us; the limit
  allows up to 2000 us.
- Fix: the run ends at 2130 us, which covers a trip up to the limit with its 100 us reading
  window. The crossing then read 1891 us, inside the limit, and tt read as before (1549.5 us)
  (signoff sim, guard, x_ss_hot_3v6 and tt).

## 56. The guard bench stopped at the watchdog's trip after the safe-state latch went in

- What: with the safe-state latch and the gap timer in kapsi_guard (commit 1d3de0e), the guard
  bench stopped at tt where the phase timer tripped ("timestep too small", node vdd, 1564 us).
- Cause: the bench, not the guard. Its step guides read `xtph.trip`, but in the new cell the
  trip is a port of the timer subcircuit, named `trip_ph` one level up. ngspice took the missing
  node in the B-source as a new, dangling one at 0 V, so no guide ever switched on, and the
  solver met the trip with 10 us steps.
- Fix: the guides read `xgrd.trip_ph` and `xgrd.trip_gp`; the tt run then passed (signoff sim,
  guard, tt). These guides now live in the cut bench (note 60).

## 57. The guard's idle current read 13 nA

- What: the same tt run read 13.0 nA of idle supply current for the guard alone (limit 10 nA),
  against 5.3 to 5.6 nA before the latch.
- Cause: the mean was taken from 2 to 18 us, and the guard now has the discharge request as an
  input, whose fall at 10 us draws about 0.2 pC in 2 ns; spread over 16 us that is 7 nA. The
  static current is 5.90 nA (hand-run deck of the guard alone at tt, 20 us).
- Fix: the idle current is read where no input moves (cut bench, note 60).

## 58. A digital clock that stops broke d_cosim

- What: a sequencer wrapper with its own stoppable clock inside Icarus, and a d_osc clock, each
  stopped a hand-run cut deck with "time reversal" in the Icarus VPI shim.
- Cause: ngspice rejects a time step near a clock edge after the co-simulator has already run
  past it, and the Icarus shim cannot step back. The sine clock of the other benches cannot
  stop, and its 0.4 us step ceiling would cost 75 000 time points for each 30 ms hold.
- Fix: the clock is XSPICE's square oscillator with 0.25 us edges, whose frequency a bench
  source sets to 1 MHz or to 1 mHz (stopped in its low half). Its edge corners are time points,
  so each edge is seen once without a step ceiling, and a stopped clock costs none. The
  sequence and cut benches hold the gate on for the product's 30 ms this way: 26 062 time
  points for the sequence bench's 123.6 ms at tt (signoff sim, sequence, tt).

## 59. The cut bench stopped at the vcore sag

- What: the first cut deck stopped 0.1 us into the vcore step at 30281.7 us ("timestep too
  small"), and a copy with 100 nF on vcore stopped 1.4 us after it (tt).
- Cause: as in the safety bench (note 16), the detector's edge met a long step; the 100 nF
  slowed vcore's fall past the step guides, and so did a 2 us ramp without guides.
- Fix: vcore steps in 0.1 us with the safety bench's breakpoints every 2.5 ns for 0.4 us, and
  no capacitor on vcore; the sag case then ran (signoff sim, cut, tt).

## 60. The cut bench stopped where a watchdog tripped with the clock stopped

- What: with the clock stopped 100 us into a phase, the cut deck stopped 1541 us into it, where
  the timer crossed 1.36 V ("timestep too small"), with and without the 20 us step ceiling.
- Cause: the guides of note 56 (ripples on the sense output past 0.25 V) read the dangling node
  and never switched on. Ripples of 0.4 and 2 kHz, and of 7.7 kHz, keyed to the timer voltage
  did not shorten steps of 100 us; with the right nodes, the sense-output ripples without the
  2 MHz one past 0.6 V, or with 0.25 MHz in its place, stopped the run; the 25 MHz one past
  0.9 V was not needed at tt (hand-run copies of the clock case, tt).
- Fix: breakpoints every 20 us from 1000 us after the timed state began, and ripples of 25 kHz
  past 0.25 V and 1 MHz past 0.6 V on either timer's sense output, until 0.5 us after en_g
  falls: 877 time points from 1500 to 1700 us in place of 4 860 with all three of the guard
  bench's ripples and a 25 kHz one keyed to the timer (hand-run copies, tt). At ff_cold the
  phase trip still stopped the run (61 850 us); a third ripple past 0.9 V, 5 MHz (the guard
  bench's was 25 MHz), let all five corners run, 16 148 to 17 001 time points each (signoff
  sim, cut, five corners, 5bd0588). Setting ngspice's trtol back to 7 (it lowers it to 1 with
  XSPICE devices) cut the time points by about a third, but the gap watchdog's trip, or with
  the third ripple the en case, then stopped the run at tt, so the bench keeps trtol at 1; the
  pulse bench with trtol 7 at tt moved its peaks by up to 0.8 percentage points for a tenth of
  its time, and keeps it at 1 too.

## 61. The sequence bench's code-1 pulse did not start

- What: in the first run of the sequence bench with the stoppable clock, the fifth trig had no
  pulse: four cathodic phases instead of five (tt).
- Cause: the clock restarted 29.98 ms after the fourth abort, and the trig 14 us later came
  while the sequencer still counted its 20-cycle bench discharge; a trig is taken in idle only.
- Fix: that trig comes 10 us later; the run then read all five cases (signoff sim, sequence,
  tt).

## 62. The sequencer turned the phases off 3 to 4 clock periods after a fault

- What: the sequencer bench failed ("1011 (cath anod dis busy) 3000 ns after the fault rose")
  on a copy whose outputs followed the fault only through the state.
- Cause: the synchronised fault changes the state one edge after it is synchronised, and the
  outputs are registered from the state, one edge later again.
- Fix: cath, anod, dis and busy take the synchronised fault directly, so the phases are off 2 to
  3 periods after the fault rises (sequencer bench, 0 failures).

## 63. The powerup bench stopped where vcore fell through the detector's trip

- What: in a whole sign-off run on 5bd0588 the powerup bench stopped at 283.2 us (tt) and
  284.4 us (ff_cold), as vcore fell through the detector's trip with a phase on ("timestep too
  small", node vdd).
- Cause: the detector's trip now also sets the safe-state latch, whose edge and kapsi_ctl's
  gate delay switch together; the bench fed vdd through 1 Ohm alone (as note 42 found for the
  guard bench) and guided that stretch with breakpoints every 20 ns only. With 100 nF on vdd
  the tt run passed and ff_cold stopped at the same point in the gate delay.
- Fix: 100 nF on vdd, and breakpoints every 2.5 ns while vcore falls from 0.95 to 0.70 V.

## 64. Some mismatch draws of the DC benches came up with the safe state latched

- What: in the same run 6 of the dnl bench's 20 draws read no more current at code 63 than at
  code 0, one of the bal bench's 30 draws gave no balance (no phase current), and the model
  bench's compliance fit found no point at tt and one other corner.
- Cause: these benches hold a phase at DC, where neither the latch's set nor its clear acts,
  so the operating point may take either state; the nodeset toward the clear state did not
  hold for every draw, and a latched channel delivers nothing.
- Fix: in those benches 1 kOhm from the latch's output to vss holds it clear (bench-only, as
  the phase timer is held at VDD there); with the latch clear it carries no current.

## 65. The pulse bench took the power-up safe state for a watchdog trip

- What: the same run read guard_quiet 1 (a trip) at ss_cold and ss_hot.
- Cause: the row took the least en_g over the whole run, operating point included, where the
  latch may come up set (the safe state at power-up) until the reset's discharge clears it.
- Fix: en_g is read from the first trig at 80 us on; ss_cold and ss_hot then read 0 (signoff
  sim, pulse).

## 66. A plain deck stops at input edges (not fixed yet)

- What: a code-63 pulse deck written with ngspice's defaults but gear (no rshunt, pad
  capacitor, step guides or .ic; inputs through 2 kOhm with 1 ns edges) stopped at the end of
  the cathodic phase at tt and ss_cold and at the code load at ss_hot (hand-run and signoff sim
  runs of a draft bench, not part of CI).
- Causes found so far: the level shifters' output inverters give 0.5 ns edges and 203 uA peaks
  each (ss_hot); kapsi_guard's any, NAND(reqb, gapb), dips low for a gate delay as a phase
  request falls, since gapb follows one gate later, which turns XSI on and kicks the timer
  stack's top node above VDD; kapsi_ctl's 0.3 us delay switches inside one long step; and with
  1 uF on the electrode the return's current is resolved to about 0.1 nA at sub-nanosecond
  steps, against the default abstol of 1 pA.
- Fix: none in the product yet. Output inverters with 2 um gates removed the first three stops
  (the draft then ran at tt, ss_cold, ss_hot and ff_hot, worse phase within 0.43 %), and an
  any taken from open and dis instead of gapb ran ff_cold in a hand-run copy, but not in the
  signoff run of the draft with both (ff_cold stopped at 770.26 us, node vdd). Design review
  R25 stays open.

## 67. The model bench's operating points with the latch held (not fixed yet)

- What: with the hold of note 64 the model bench's DC blocks at ss_cold found no operating
  point (dynamic gmin and source stepping failed) and the transient fallback ran past the
  bench's time (clean-clone .ci/run of 33bb024); with a nodeset beside the hold, ff_hot read
  0.0105 % and ss_cold again fell back to a transient (signoff sim, model).
- Cause: not found yet; the held latch output fights its NAND gate until Newton reaches the
  clear state, and at ss_cold the stepping does not get there.
- Fix: none yet; the row stands in the pending list.
