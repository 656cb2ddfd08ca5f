# KAPSI review table

For each finding R1 to R8 of the design review of the plan (KAPSI design review of the plan,
table of findings), the fix as built, the test or run that shows it, and its result today. Runs
are `signoff sim signoff/kapsi.toml BENCH --corner tt` on the schematic unless named otherwise;
whole-run figures at every corner are in the README's table of results.

| # | finding | fix as built | test or run | result today |
|---|---|---|---|---|
| R1 | Regulation loops could not be closed with the ports as listed | kapsi_sink and kapsi_source export the output drain (vdout); in all three loops inp = vdref and inn = the sensed drain (kapsi_stage, kapsi_channel) | stab bench: loop gain at 0.01 Hz and phase margin of each loop; fs bench at code 63 | loop gain 106 to 118 dB in every case, least margin at tt 74.3 deg (sink), 77.1 deg (source), 77.3 deg (copy), and 72.3 / 74.9 / 75.1 deg at ff_cold (whole CI run); full scale 100.24 uA sink, 100.25 uA source at tt |
| R2 | First phase after a code load starts before the references settle | rtl/kapsi_seq.sv latches the code at trig, holds it after the pulse and counts 300 us of settle on a code change before the first phase | pulse bench at code 63 right after a code change from 0 | 20.055 nC cathodic, 20.069 nC anodic, worse phase 0.34 % from 20 nC (0.53 % worst, ff_hot, whole CI run). **Not built yet:** the low-code pulse (code 1 or 4) right after a code change |
| R3 | Balance budget at code 32 without systematic terms | P_11's drain regulated to vdref_p by a second kapsi_opamp_p (XA11 in kapsi_channel); mirror units 200 um² (N) and 100 um² (P) | bal bench, 30 fixed-seed mismatch samples at tt | sigma 0.31 %, 3 sigma figure 0.97 % against 2 % (stretch 1 %: met). **Not run yet:** the balance without mismatch alone, and the sensitivity at codes 32 and 63 |
| R4 | DAC units in weak inversion | units W 0.5 um L 40 um, each its own instance (kapsi_dac) | dnl bench, one DC sweep per polarity, 20 fixed-seed mismatch samples at tt | largest \|DNL\| 0.139 LSB, least step 0.861 LSB. **Not printed by a bench yet:** gm/I of a unit |
| R5 | Neither op-amp off-state worked | each op-amp parked on a private one-unit replica (XNP/XNPC, XPP/XPPC) with its loop closed; kapsi_ctl hands over break-before-make | pulse bench: rise and overshoot of each phase's current; fs bench: op-amp output parked and active | parked op-amp outputs within 14 mV (sink) and 4 mV (source) of their active level; rise 0.013 us (10 to 90 %); overshoot 19 % at the cathodic start, above 1 % for 4.9 us, 20 pC (0.1 % of the phase; anodic 9.8 %, 15 pC); 27 % and 40 pC at ff_hot (whole CI run). **Still open:** the overshoot is the kick on vgn through the output units' gate-drain capacitance as their drain rises from 0 to vdref at the phase start: +71 mV on vgn, back within about 5 us (hand run of the fs deck at tt with vgn saved, not part of CI). Holding the drain at vdref while parked would cost the full-scale current in idle. vdref across the hand-over is not printed yet |
| R6 | A phase can stay on with no end | kapsi_ls powers up with its output low; kapsi_ctl forces both phases off and the TG on when vcore is below its detector's threshold or en = 0 | safety bench: vcore lost 100 us into a code-63 cathodic phase; VDD on with vcore at 0 | see the README's table (safety rows). **Not built yet:** kapsi_guard (the VDD-domain phase watchdog) and the clock-stopped case; the VDD ramp from 0 V is not simulated (the solver stops, failure note 16). A hand run of the safety deck with the level shifters' latches forced on at power-up (code 63 and cath, vcore at 0; not part of CI) held the output at 0.22 nA with the TG on at ff_hot, and stopped in the solver at the other four corners, so it is not in the bench |
| R7 | Aborts leave an unbalanced half pulse | reset and abort go to the 1 ms discharge and never deliver the rest; TG closed in idle by default | sequencer bench: abort and reset in each state; pulse bench: electrode after the discharge | sequencer bench 0 failures, 0 unknown outputs after reset; electrode 0.012 mV from the return after a full pulse (0.023 mV worst, ss_hot, whole CI run). **Not built yet:** a whole-channel run with an abort mid-phase |
| R8 | Sign-off time over the 30-minute aim | dnl and bal are DC benches, stab an AC bench, fs and comp short transients; the pulse bench's clock costs no breakpoints (failure note 14) | CI log: time of each signoff run | recorded in the README |
