# KAPSI crossings

## 1. Purpose and set-up

The five corners that CI runs pair slow process with the low supply and fast process with the
high one. The crossings below pair them the other way, and set the passives (MIM capacitors and
resistors) against the transistors. Each block's shortest bench ran once at each crossing,
outside CI, on the schematic, with no mismatch, by `make crossings`
(`crossings/kapsi_crossings.toml`, which adds these corners to the channel's configuration).
vcore is at the low end of its range (1.08 V) at every crossing.

The figures below come from the benches as they stood at that run, with the output stage on
its schematic. Since then the dnl bench reads a settled transient staircase through the whole
channel in place of a DC sweep, the safety, powerup and stab benches read shorter windows, the
pulse and sequence benches carry the pad's 12 pF on el, kapsi_ctl holds the discharge gate
off for 0.3 us after a phase, and the vcore detector has hysteresis and a load fed from the
bias (finding 7). The crossings have not been run again with these changes.

The crossings are listed in the table below.

| crossing | process | VDD | temperature | passives | vcore |
|---|---|---|---|---|---|
| `x_ss_cold_bcs` | ss | 3.0 V | 0 C | bcs | 1.08 V |
| `x_ff_hot_3v0` | ff | 3.0 V | 85 C | bcs | 1.08 V |
| `x_ff_cold_3v0` | ff | 3.0 V | 0 C | bcs | 1.08 V |
| `x_ss_hot_3v6` | ss | 3.6 V | 85 C | wcs | 1.08 V |
| `x_ff_hot_wcs` | ff | 3.6 V | 85 C | wcs | 1.08 V |

A sixth crossing, `x_ss_cold_3v6` (ss, 3.6 V, 0 C, wcs, vcore 1.08 V), is the vcore
detector's (design review, finding R20): `make crossings` runs only the detector bench there,
over 30 mismatch draws, and writes their table as section 3.7.

The benches and the blocks that they cover are listed in the table below.

| bench | blocks |
|---|---|
| fs | the whole channel at code 63, both phases, both ranges, and each op-amp's parked level |
| comp | sink and source mirrors with 0.45 V across the output |
| step | the output loops after a 0.5 V step of the electrode |
| tg | kapsi_dischg in the channel |
| stab | the three op-amps in their loops, both ranges, active and parked |
| dnl | kapsi_dac, kapsi_bias and the stage over 64 codes (no mismatch; a DC sweep at that run) |
| bal | the balance path at code 32 (no mismatch: the systematic part) |
| trip, safety, powerup | kapsi_ls and kapsi_ctl: detector trip, shifter floor, vcore lost or sagging, VDD and vcore ramps |
| pulse, sequence | the whole channel with the sequencer |

## 2. Findings

The runs behind this section are the two steps of `make crossings` on the schematic, with no
mismatch, on 2026-12-23: `stab dnl` (the log `crossings_ac_dc.log`) and `fs comp tg bal step
safety trip powerup pulse sequence` (`crossings_channel.log`), each at the five crossings. Their
figures are in section 3. The findings are listed below.

1. Every row of the channel's configuration is met at every crossing (section 3.6). No case
   was added as a row and none went to the pending list.
2. The first run of the dnl bench read 0 uA at one code at `x_ff_hot_3v0` (sink code 14, DNL
   14.0 LSB) and at `x_ff_hot_wcs` (source code 8, DNL 10.5 LSB). The circuit was not at fault:
   the DC solver had accepted a point that had not converged (failure note 23). With the bench
   mended (vntol 1 nV, the code swept in steps of 0.1 with the bits moving between codes) the
   rerun reads at most 0.0019 LSB at every crossing; section 3 holds the rerun.
3. The least phase margin is 64.06 deg, sink loop, at `x_ff_cold_3v0` (stab bench, both
   ranges, codes 1, 32 and 63, active and parked).
4. The phase-start overshoot (design review R14) settles more slowly at three crossings than at
   typical. Cathodic settling to 1 % takes 3.6 us at `x_ss_cold_bcs`, 4.7 us at `x_ff_hot_3v0`
   and 5.5 us at `x_ff_hot_wcs`, with 0.35, 13.1 and 18.1 pC over the settled current (at most
   0.09 % of the 20 nC phase); the peak is 16 to 36 %. It binds no row, and the worse phase
   charge error stays at or under 0.41 % (pulse bench).
5. The vcore detector trips at 0.9485 V at `x_ss_hot_3v6`, 131 mV below the lowest vcore of
   1.08 V and 228 mV above the level shifters' floor there; the trip rises with VDD. The least
   margin above the floor is 147 mV, at `x_ss_cold_bcs` (trip bench).
6. The code-1 phase after a change from code 63 is within 1.29 % of its charge at every
   crossing, worst at `x_ff_hot_wcs` (sequence bench); the abort leaves 9.08 to 9.12 mV.
7. Since that run the vcore detector has hysteresis and a load copied from the bias (design
   review, finding R20). Its crossing `x_ss_cold_3v6` ran alone, by the Makefile's detector
   step on 181235b (detector bench, 30 mismatch draws): the falling trip's mean is 0.916 V,
   sigma 3.5 mV; the rising trip's mean 0.946 V, sigma 3.6 mV, mean + 3 sigma 0.956 V, 124 mV
   below vcore (the detector before read 1.000 V there, design review). Section 3 still holds
   the run of 2026-12-23; section 3.7 comes with the next whole `make crossings`.

## 3. Figures

<!-- generated by tools/crossings_doc.py: begin -->

Figures as printed in `crossings_ac_dc.log` and `crossings_channel.log` by `make crossings`; this section is written
by tools/crossings_doc.py and is not edited by hand.

### 3.1 ss, 3.0 V, 0 C, passives bcs (`x_ss_cold_bcs`)

The benches below ran at this crossing.

| bench | figures |
|---|---|
| bal | i32_sink_ua = 50.871, i32_source_ua = 50.885, i32_low_sink_ua = 12.72, i32_low_source_ua = 12.723, bal_pct = 0.026534, bal_low_pct = 0.024399 |
| comp | i_sink_mid = 0.0001001, i_sink_low = 0.0001001, i_src_mid = -0.00010012, i_src_low = -0.00010012, droop_sink_pct = 0, droop_source_pct = 0 |
| dnl | i63_sink_dc_ua = 100.1, i63_source_dc_ua = 100.12, dnl_max_lsb = 0.00153, step_min_lsb = 0.99891 |
| fs | i_sink = 0.00010009, i_source = -0.00010011, i_sink_low = 2.503e-05, i_source_low = -2.5035e-05, i63_sink_ua = 100.09, i63_source_ua = 100.11, i63_low_sink_ua = 25.03, i63_low_source_ua = 25.035, amp_n_park = 1.142, amp_n_on = 1.1809, amp_p_park = 1.7131, amp_p_on = 1.7041, amp_n_park_low = 1.0352, amp_n_on_low = 1.0437, amp_p_park_low = 1.8674, amp_p_on_low = 1.8735, park_sink_mv = -38.942, park_source_mv = 8.992, park_low_sink_mv = -8.439, park_low_source_mv = -6.106 |
| powerup | i_ramp = 3.9e-12, i_phase = 0.00010009, i_fall = 2.9919e-12, tg_ramp = 3, tg_fall = 3, i_off_ramp_na = 0.0039, i_phase_ua = 100.09, i_off_fall_na = 0.0029919, tg_on = 1 |
| pulse | q_cath_nc = 20.009, q_anod_nc = -20.02, q_err_pct = 0.0973, vres_mv = 0.0092, isup_ua = 42.511, isup_idle_code0_ua = 22.357, isup_idle_code63_ua = 42.208, rise_us = 0.0136, overshoot_pct = 15.846, overshoot_cath_pct = 15.846, overshoot_anod_pct = 5.348, settle_cath_us = 3.629, settle_anod_us = 0.055, q_over_cath_pc = 0.347, q_over_anod_pc = 0.886 |
| safety | trip_v = 0.93138, i_phase = 0.00010009, i_powerup = 4.2744e-12, i_lost = 2.9867e-12, tg_powerup = 3, tg_lost = 3, i_sag = 2.9866e-12, tg_sag = 3, i_trip = 2.988e-12, tg_trip = 3, i_phase_ua = 100.09, i_off_powerup_na = 0.0042744, i_off_vcore_na = 0.0029866, tg_on = 1, i_off_sag_na = 0.0029866, tg_sag_on = 1, i_off_below_trip_na = 0.002988, tg_below_trip_on = 1 |
| sequence | q_abort_nc = 9.997, vres_abort_mv = 9.0834, q_cath_pc = 318.09, q_anod_pc = -320.26, q_err_cath_pct = 0.1974, q_err_anod_pct = 0.8819, q_err_pct = 0.8819, overshoot_cath_pct = 61.237, overshoot_anod_pct = 106.46, settle_cath_us = 23.211, settle_anod_us = 11.469 |
| stab | pm_sink_deg = 64.49, pm_source_deg = 69.91, pm_copy_deg = 75.86 |
| step | i_final_sink_ua = 100.1, step_settle_sink_us = 6.07, i_final_source_ua = 100.12, step_settle_source_us = 9.99, step_settle_us = 9.99 |
| tg | ron_max_ohm = 492.53 |
| trip | trip_v = 0.9315, out_powerup = 5.0995e-06, t_rise = 1.034e-09, t_fall = 4.1556e-09, floor_v = 0.7841, margin_mv = 147.4, ctl_idd_ua = 0.46132, ls_powerup_mv = 0.0050995, ls_delay_ns = 4.1556, floor_missed = 1 |

### 3.2 ff, 3.0 V, 85 C, passives bcs (`x_ff_hot_3v0`)

The benches below ran at this crossing.

| bench | figures |
|---|---|
| bal | i32_sink_ua = 50.907, i32_source_ua = 50.926, i32_low_sink_ua = 12.729, i32_low_source_ua = 12.733, bal_pct = 0.03653, bal_low_pct = 0.035234 |
| comp | i_sink_mid = 0.00010017, i_sink_low = 0.00010017, i_src_mid = -0.0001002, i_src_low = -0.0001002, droop_sink_pct = 9.9829e-05, droop_source_pct = 9.9802e-05 |
| dnl | i63_sink_dc_ua = 100.17, i63_source_dc_ua = 100.2, dnl_max_lsb = 0.00133, step_min_lsb = 0.99883 |
| fs | i_sink = 0.00010017, i_source = -0.00010019, i_sink_low = 2.5048e-05, i_source_low = -2.5054e-05, i63_sink_ua = 100.17, i63_source_ua = 100.19, i63_low_sink_ua = 25.048, i63_low_source_ua = 25.054, amp_n_park = 1.06, amp_n_on = 1.0523, amp_p_park = 1.8614, amp_p_on = 1.846, amp_n_park_low = 0.91915, amp_n_on_low = 0.89665, amp_p_park_low = 2.0303, amp_p_on_low = 2.0376, park_sink_mv = 7.746, park_source_mv = 15.447, park_low_sink_mv = 22.505, park_low_source_mv = -7.297 |
| powerup | i_ramp = 5.5503e-11, i_phase = 0.00010017, i_fall = 2.197e-10, tg_ramp = 3, tg_fall = 3, i_off_ramp_na = 0.055503, i_phase_ua = 100.17, i_off_fall_na = 0.2197, tg_on = 1 |
| pulse | q_cath_nc = 20.035, q_anod_nc = -20.037, q_err_pct = 0.1827, vres_mv = 0.0038, isup_ua = 42.376, isup_idle_code0_ua = 22.417, isup_idle_code63_ua = 42.272, rise_us = 0.0151, overshoot_pct = 21.296, overshoot_cath_pct = 21.296, overshoot_anod_pct = 4.629, settle_cath_us = 4.696, settle_anod_us = 0.051, q_over_cath_pc = 13.148, q_over_anod_pc = 0.14 |
| safety | trip_v = 0.75214..0.75214, i_phase = 0.00010017, i_powerup = 2.2127e-10, i_lost = 2.1969e-10, tg_powerup = 3, tg_lost = 3, i_sag = 2.1969e-10, tg_sag = 3, i_trip = 2.1969e-10, tg_trip = 2.9999, i_phase_ua = 100.17, i_off_powerup_na = 0.22127, i_off_vcore_na = 0.21969, tg_on = 1, i_off_sag_na = 0.21969, tg_sag_on = 1, i_off_below_trip_na = 0.21969, tg_below_trip_on = 1 |
| sequence | q_abort_nc = 10.029, vres_abort_mv = 9.1075, q_cath_pc = 319.7, q_anod_pc = -320.64, q_err_cath_pct = 0.7053, q_err_anod_pct = 1.0005, q_err_pct = 1.0005, overshoot_cath_pct = 148.47, overshoot_anod_pct = 95.794, settle_cath_us = 21.004, settle_anod_us = 13.56 |
| stab | pm_sink_deg = 67.1, pm_source_deg = 71.07, pm_copy_deg = 76.72 |
| step | i_final_sink_ua = 100.17, step_settle_sink_us = 8.91, i_final_source_ua = 100.2, step_settle_source_us = 14.67, step_settle_us = 14.67 |
| tg | ron_max_ohm = 413.09 |
| trip | trip_v = 0.7515..0.7515, out_powerup = 6.4423e-06, t_rise = 7.3186e-10, t_fall = 4.2729e-09, floor_v = 0.5681, margin_mv = 183.4, ctl_idd_ua = 0.42471, ls_powerup_mv = 0.0064423, ls_delay_ns = 4.2729, floor_missed = 1 |

### 3.3 ff, 3.0 V, 0 C, passives bcs (`x_ff_cold_3v0`)

The benches below ran at this crossing.

| bench | figures |
|---|---|
| bal | i32_sink_ua = 50.917, i32_source_ua = 50.931, i32_low_sink_ua = 12.732, i32_low_source_ua = 12.735, bal_pct = 0.027296, bal_low_pct = 0.024499 |
| comp | i_sink_mid = 0.00010019, i_sink_low = 0.00010019, i_src_mid = -0.00010021, i_src_low = -0.00010021, droop_sink_pct = 0, droop_source_pct = 0 |
| dnl | i63_sink_dc_ua = 100.19, i63_source_dc_ua = 100.21, dnl_max_lsb = 0.0015, step_min_lsb = 0.99899 |
| fs | i_sink = 0.00010019, i_source = -0.00010021, i_sink_low = 2.5054e-05, i_source_low = -2.5058e-05, i63_sink_ua = 100.19, i63_source_ua = 100.21, i63_low_sink_ua = 25.054, i63_low_source_ua = 25.058, amp_n_park = 1.0182, amp_n_on = 1.0324, amp_p_park = 1.8588, amp_p_on = 1.8501, amp_n_park_low = 0.91712, amp_n_on_low = 0.90086, amp_p_park_low = 2.0038, amp_p_on_low = 2.011, park_sink_mv = -14.131, park_source_mv = 8.669, park_low_sink_mv = 16.257, park_low_source_mv = -7.279 |
| powerup | i_ramp = 3.5392e-12, i_phase = 0.00010019, i_fall = 2.601e-12, tg_ramp = 3, tg_fall = 3, i_off_ramp_na = 0.0035392, i_phase_ua = 100.19, i_off_fall_na = 0.002601, tg_on = 1 |
| pulse | q_cath_nc = 20.037, q_anod_nc = -20.044, q_err_pct = 0.2201, vres_mv = 0.0061, isup_ua = 42.546, isup_idle_code0_ua = 22.551, isup_idle_code63_ua = 42.422, rise_us = 0.0134, overshoot_pct = 20.76, overshoot_cath_pct = 20.76, overshoot_anod_pct = 5.208, settle_cath_us = 0.045, settle_anod_us = 0.05, q_over_cath_pc = 1.193, q_over_anod_pc = 1.07 |
| safety | trip_v = 0.79123..0.79123, i_phase = 0.00010019, i_powerup = 2.6846e-12, i_lost = 2.5493e-12, tg_powerup = 3, tg_lost = 3, i_sag = 2.5492e-12, tg_sag = 3, i_trip = 2.5495e-12, tg_trip = 2.9999, i_phase_ua = 100.19, i_off_powerup_na = 0.0026846, i_off_vcore_na = 0.0025493, tg_on = 1, i_off_sag_na = 0.0025492, tg_sag_on = 1, i_off_below_trip_na = 0.0025495, tg_below_trip_on = 1 |
| sequence | q_abort_nc = 10.019, vres_abort_mv = 9.0919, q_cath_pc = 319.64, q_anod_pc = -320.52, q_err_cath_pct = 0.6854, q_err_anod_pct = 0.9629, q_err_pct = 0.9629, overshoot_cath_pct = 164.01, overshoot_anod_pct = 108.83, settle_cath_us = 19.074, settle_anod_us = 11.59 |
| stab | pm_sink_deg = 64.06, pm_source_deg = 68.89, pm_copy_deg = 74.92 |
| step | i_final_sink_ua = 100.19, step_settle_sink_us = 5.73, i_final_source_ua = 100.21, step_settle_source_us = 8.8, step_settle_us = 8.8 |
| tg | ron_max_ohm = 319.54 |
| trip | trip_v = 0.79055..0.79055, out_powerup = 4.7766e-06, t_rise = 6.3825e-10, t_fall = 3.3342e-09, floor_v = 0.6401, margin_mv = 150.45, ctl_idd_ua = 0.53957, ls_powerup_mv = 0.0047766, ls_delay_ns = 3.3342, floor_missed = 1 |

### 3.4 ss, 3.6 V, 85 C, passives wcs (`x_ss_hot_3v6`)

The benches below ran at this crossing.

| bench | figures |
|---|---|
| bal | i32_sink_ua = 50.931, i32_source_ua = 50.945, i32_low_sink_ua = 12.735, i32_low_source_ua = 12.738, bal_pct = 0.027484, bal_low_pct = 0.025748 |
| comp | i_sink_mid = 0.00010022, i_sink_low = 0.00010022, i_src_mid = -0.00010024, i_src_low = -0.00010024, droop_sink_pct = 9.9784e-05, droop_source_pct = 0.0015962 |
| dnl | i63_sink_dc_ua = 100.22, i63_source_dc_ua = 100.24, dnl_max_lsb = 0.0019, step_min_lsb = 0.9981 |
| fs | i_sink = 0.00010021, i_source = -0.00010024, i_sink_low = 2.506e-05, i_source_low = -2.5064e-05, i63_sink_ua = 100.22, i63_source_ua = 100.24, i63_low_sink_ua = 25.06, i63_low_source_ua = 25.064, amp_n_park = 1.1814, amp_n_on = 1.189, amp_p_park = 2.3168, amp_p_on = 2.315, amp_n_park_low = 1.0337, amp_n_on_low = 1.0356, amp_p_park_low = 2.4955, amp_p_on_low = 2.5009, park_sink_mv = -7.633, park_source_mv = 1.801, park_low_sink_mv = -1.9, park_low_source_mv = -5.409 |
| powerup | i_ramp = 2.0656e-11, i_phase = 0.00010021, i_fall = 3.5827e-11, tg_ramp = 3.6, tg_fall = 3.6, i_off_ramp_na = 0.020656, i_phase_ua = 100.22, i_off_fall_na = 0.035827, tg_on = 1 |
| pulse | q_cath_nc = 20.041, q_anod_nc = -20.054, q_err_pct = 0.2713, vres_mv = 0.0122, isup_ua = 42.578, isup_idle_code0_ua = 22.691, isup_idle_code63_ua = 42.523, rise_us = 0.0153, overshoot_pct = 29.518, overshoot_cath_pct = 29.518, overshoot_anod_pct = 7.776, settle_cath_us = 0.556, settle_anod_us = 0.91, q_over_cath_pc = 3.562, q_over_anod_pc = 4.682 |
| safety | trip_v = 0.94906..0.94906, i_phase = 0.00010021, i_powerup = 3.8159e-11, i_lost = 3.5757e-11, tg_powerup = 3.6, tg_lost = 3.6, i_sag = 3.5757e-11, tg_sag = 3.6, i_trip = 3.5757e-11, tg_trip = 3.5999, i_phase_ua = 100.22, i_off_powerup_na = 0.038159, i_off_vcore_na = 0.035757, tg_on = 1, i_off_sag_na = 0.035757, tg_sag_on = 1, i_off_below_trip_na = 0.035757, tg_below_trip_on = 1 |
| sequence | q_abort_nc = 10.024, vres_abort_mv = 9.1046, q_cath_pc = 318.46, q_anod_pc = -320.58, q_err_cath_pct = 0.3142, q_err_anod_pct = 0.9822, q_err_pct = 0.9822, overshoot_cath_pct = 66.745, overshoot_anod_pct = 93.997, settle_cath_us = 26.413, settle_anod_us = 13.649 |
| stab | pm_sink_deg = 70.06, pm_source_deg = 74.14, pm_copy_deg = 79.22 |
| step | i_final_sink_ua = 100.22, step_settle_sink_us = 12.94, i_final_source_ua = 100.24, step_settle_source_us = 20.97, step_settle_us = 20.97 |
| tg | ron_max_ohm = 407.97 |
| trip | trip_v = 0.9485, out_powerup = 7.4074e-06, t_rise = 1.2675e-09, t_fall = 4.4444e-09, floor_v = 0.7201, margin_mv = 228.4, ctl_idd_ua = 0.54882, ls_powerup_mv = 0.0074075, ls_delay_ns = 4.4444, floor_missed = 1 |

### 3.5 ff, 3.6 V, 85 C, passives wcs (`x_ff_hot_wcs`)

The benches below ran at this crossing.

| bench | figures |
|---|---|
| bal | i32_sink_ua = 50.983, i32_source_ua = 50.998, i32_low_sink_ua = 12.747, i32_low_source_ua = 12.751, bal_pct = 0.029025, bal_low_pct = 0.027906 |
| comp | i_sink_mid = 0.0001003, i_sink_low = 0.0001003, i_src_mid = -0.00010033, i_src_low = -0.00010033, droop_sink_pct = 0.00049849, droop_source_pct = 0.00069772 |
| dnl | i63_sink_dc_ua = 100.3, i63_source_dc_ua = 100.33, dnl_max_lsb = 0.00179, step_min_lsb = 0.99827 |
| fs | i_sink = 0.0001003, i_source = -0.00010033, i_sink_low = 2.5081e-05, i_source_low = -2.5086e-05, i63_sink_ua = 100.3, i63_source_ua = 100.33, i63_low_sink_ua = 25.081, i63_low_source_ua = 25.086, amp_n_park = 1.0538, amp_n_on = 1.039, amp_p_park = 2.4636, amp_p_on = 2.4608, amp_n_park_low = 0.91356, amp_n_on_low = 0.89106, amp_p_park_low = 2.6321, amp_p_on_low = 2.6387, park_sink_mv = 14.754, park_source_mv = 2.743, park_low_sink_mv = 22.501, park_low_source_mv = -6.536 |
| powerup | i_ramp = 7.972e-11, i_phase = 0.0001003, i_fall = 2.2447e-10, tg_ramp = 3.6, tg_fall = 3.6, i_off_ramp_na = 0.07972, i_phase_ua = 100.3, i_off_fall_na = 0.22447, tg_on = 1 |
| pulse | q_cath_nc = 20.082, q_anod_nc = -20.078, q_err_pct = 0.4105, vres_mv = 0.0014, isup_ua = 42.761, isup_idle_code0_ua = 22.907, isup_idle_code63_ua = 42.743, rise_us = 0.0152, overshoot_pct = 35.872, overshoot_cath_pct = 35.872, overshoot_anod_pct = 7.351, settle_cath_us = 5.453, settle_anod_us = 0.701, q_over_cath_pc = 18.092, q_over_anod_pc = 4.093 |
| safety | trip_v = 0.8086..0.8086, i_phase = 0.0001003, i_powerup = 2.2552e-10, i_lost = 2.2441e-10, tg_powerup = 3.6, tg_lost = 3.6, i_sag = 2.2441e-10, tg_sag = 3.6, i_trip = 2.2441e-10, tg_trip = 3.5999, i_phase_ua = 100.3, i_off_powerup_na = 0.22552, i_off_vcore_na = 0.22441, tg_on = 1, i_off_sag_na = 0.22441, tg_sag_on = 1, i_off_below_trip_na = 0.2244, tg_below_trip_on = 1 |
| sequence | q_abort_nc = 10.047, vres_abort_mv = 9.1157, q_cath_pc = 320.92, q_anod_pc = -321.57, q_err_cath_pct = 1.0904, q_err_anod_pct = 1.2936, q_err_pct = 1.2936, overshoot_cath_pct = 151.4, overshoot_anod_pct = 95.171, settle_cath_us = 21.604, settle_anod_us = 13.723 |
| stab | pm_sink_deg = 69.81, pm_source_deg = 73.47, pm_copy_deg = 78.59 |
| step | i_final_sink_ua = 100.3, step_settle_sink_us = 11.72, i_final_source_ua = 100.33, step_settle_source_us = 18.24, step_settle_us = 18.24 |
| tg | ron_max_ohm = 299.84 |
| trip | trip_v = 0.8085, out_powerup = 6.9404e-06, t_rise = 7.8502e-10, t_fall = 3.6388e-09, floor_v = 0.5721, margin_mv = 236.4, ctl_idd_ua = 0.63011, ls_powerup_mv = 0.0069404, ls_delay_ns = 3.6388, floor_missed = 1 |

### 3.6 Rows over the five crossings

Each row of the configuration, judged over the crossings only.

| row | verdict |
|---|---|
| stability_sink | met on the schematic: 64.06 deg (at least 45) at x_ff_cold_3v0; 5 values from 64.06 to 70.06 |
| stability_source | met on the schematic: 68.89 deg (at least 45) at x_ff_cold_3v0; 5 values from 68.89 to 74.14 |
| stability_copy | met on the schematic: 74.92 deg (at least 45) at x_ff_cold_3v0; 5 values from 74.92 to 79.22 |
| function_tt | met on the schematic: 0.4105 % (at most 5) at x_ff_hot_wcs; 5 values from 0.0973 to 0.4105 |
| function | met on the schematic: 0.4105 % (at most 5) at x_ff_hot_wcs; 5 values from 0.0973 to 0.4105 |
| residual | met on the schematic: 0.0122 mV (at most 20) at x_ss_hot_3v6; 5 values from 0.0014 to 0.0122 |
| supply | met on the schematic: 42.761 uA (at most 80) at x_ff_hot_wcs; 5 values from 42.376 to 42.761 |
| rise | met on the schematic: 0.0153 us (at most 5) at x_ss_hot_3v6; 5 values from 0.0134 to 0.0153 |
| fullscale_sink | met on the schematic: 100.302 uA (at least 95, at most 105) at x_ff_hot_wcs; 5 values from 100.09 to 100.3 |
| fullscale_source | met on the schematic: 100.325 uA (at least 95, at most 105) at x_ff_hot_wcs; 5 values from 100.11 to 100.33 |
| compliance_sink | met on the schematic: 0.000498485 % (at most 1) at x_ff_hot_wcs; 5 values from 0 to 0.00049849 |
| compliance_source | met on the schematic: 0.0015962 % (at most 1) at x_ss_hot_3v6; 5 values from 0 to 0.0015962 |
| discharge_ron | met on the schematic: 492.528 Ohm (at most 1000) at x_ss_cold_bcs; 5 values from 299.84 to 492.53 |
| fullscale_low_sink | met on the schematic: 25.0814 uA (at least 23.75, at most 26.25) at x_ff_hot_wcs; 5 values from 25.03 to 25.081 |
| fullscale_low_source | met on the schematic: 25.0863 uA (at least 23.75, at most 26.25) at x_ff_hot_wcs; 5 values from 25.035 to 25.086 |
| step_settling | met on the schematic: 20.97 us (at most 50) at x_ss_hot_3v6; 5 values from 8.8 to 20.97 |
| abort_residual | met on the schematic: 9.1157 mV (at most 20) at x_ff_hot_wcs; 5 values from 9.0834 to 9.1157 |
| low_code_charge | met on the schematic: 1.2936 % (at most 5) at x_ff_hot_wcs; 5 values from 0.8819 to 1.2936 |
| safety_phase_runs | met on the schematic: 100.093 uA (at least 95) at x_ss_cold_bcs; 5 values from 100.09 to 100.3 |
| safety_powerup | met on the schematic: 0.225517 nA (at most 10) at x_ff_hot_wcs; 5 values from 0.0026846 to 0.22552 |
| safety_vcore_lost | met on the schematic: 0.224407 nA (at most 10) at x_ff_hot_wcs; 5 values from 0.0025493 to 0.22441 |
| safety_tg_on | met on the schematic: 1 (at least 1) at x_ss_cold_bcs; 5 values from 1 to 1 |
| powerup_vdd_ramp | met on the schematic: 0.0797196 nA (at most 10) at x_ff_hot_wcs; 5 values from 0.0035392 to 0.07972 |
| powerup_phase_runs | met on the schematic: 100.093 uA (at least 95) at x_ss_cold_bcs; 5 values from 100.09 to 100.3 |
| powerup_vcore_fall | met on the schematic: 0.224466 nA (at most 10) at x_ff_hot_wcs; 5 values from 0.002601 to 0.22447 |
| powerup_tg_on | met on the schematic: 1 (at least 1) at x_ss_cold_bcs; 5 values from 1 to 1 |
| safety_sag | met on the schematic: 0.224407 nA (at most 10) at x_ff_hot_wcs; 5 values from 0.0025492 to 0.22441 |
| safety_sag_tg | met on the schematic: 1 (at least 1) at x_ss_cold_bcs; 5 values from 1 to 1 |
| safety_below_trip | met on the schematic: 0.224405 nA (at most 10) at x_ff_hot_wcs; 5 values from 0.0025495 to 0.2244 |
| safety_below_trip_tg | met on the schematic: 1 (at least 1) at x_ss_cold_bcs; 5 values from 1 to 1 |
| trip_margin | met on the schematic: 147.4 mV (at least 100) at x_ss_cold_bcs; 5 values from 147.4 to 236.4 |
| trip_level | met on the schematic: 0.9485 V (at most 1) at x_ss_hot_3v6; 7 values from 0.7515 to 0.9485 |
| trip_detector_current | met on the schematic: 0.630105 uA (at most 1) at x_ff_hot_wcs; 5 values from 0.42471 to 0.63011 |
| shifter_powerup | met on the schematic: 0.00740745 mV (at most 100) at x_ss_hot_3v6; 5 values from 0.0047766 to 0.0074075 |
| shifter_delay | met on the schematic: 4.44443 ns (at most 100) at x_ss_hot_3v6; 5 values from 3.3342 to 4.4444 |

<!-- generated by tools/crossings_doc.py: end -->
