* KAPSI power-up bench: VDD ramp from 0 V, slow vcore rise and fall
* ----------------------------------------------------------------------------
* powerup.sp   output current through the supplies' ramps
* ----------------------------------------------------------------------------
.include ../cells/kapsi_stage.spice
.include ../cells/kapsi_channel.spice

* VDD ramps from 0 V in 10 us with vcore at 0, so the level shifters' latches settle as the
* circuit leaves them (the safety bench sets them all on instead). vcore rises in 10 us at
* 100 us; the code steps to 63 at 120 us, a cathodic phase starts at 180 us, and vcore falls to
* 0 in 10 us from 280 us, 100 us into the phase. The code and phase inputs follow vcore, as
* their drivers run on it; dis is high while idle, as the sequencer holds it after reset.
* Limit from the review: |I(el)| <= 10 nA within 1 ms after vcore is lost, TG on. The current
* is read 80 to 100 us after the fall, inside that 1 ms: with vcore at 0 nothing moves after
* the detector has forced the phase off.
VDD    vdd_s   0      pwl(0 0 10u {vdd})
RDD    vdd_s   vdd    1
* 100 nF on vdd, as in the cut and guard benches: with the safe-state latch set as vcore falls,
* the run stopped at the detector's trip at tt and ff_cold (timestep too small, node vdd; failure
* note 63)
CDD    vdd     0      100n
VCORE  vcore_s 0      pwl(0 0 100u 0 110u {vcore} 280u {vcore} 290u 0)
RCORE  vcore_s vcore  10
VRET   ret_s   0      pwl(0 0 10u {vdd/2})
RRET   ret_s   ret_m  100
IBIAS  0       ibias  5u
RBIAS  0       ibias  1g

* electrode, with both pin currents sensed: their sum is the output current
VSEL   el_m    el     0
VSRT   ret_m   ret    0
REL    el_m    dl     10k
CDL    dl      ret_m  1u

* inputs
VCODE  code_s  0      pwl(0 0 120u 0 120.002u {vcore} 280u {vcore} 290u 0)
RC0    code_s  c0     2k
RC1    code_s  c1     2k
RC2    code_s  c2     2k
RC3    code_s  c3     2k
RC4    code_s  c4     2k
RC5    code_s  c5     2k
VCATH  cath_s  0      pwl(0 0 180u 0 180.002u {vcore} 280u {vcore} 290u 0)
RCATH  cath_s  cath   2k
VDISI  dis_s   0      pwl(0 0 100u 0 110u {vcore} 170u {vcore} 170.002u 0)
RDIS   dis_s   dis    2k
VLO    lo_s    0      0
RANOD  lo_s    anod   2k
RRNG   lo_s    rng    2k
VEN    en_s    0      pwl(0 0 10u {vdd})
REN    en_s    en     1k

XDUT   vdd 0 vcore ibias ret el en c0 c1 c2 c3 c4 c5 rng cath anod dis fault  kapsi_channel

* time-step guides
* Four breakpoints every 20 ns through VDD's ramp, through vcore's ramps while vcore is between
* 0.55 and 1.0 V (where the level shifters and the detector switch), and every 40 ns for 0.4 us
* from each step. The kit's MOS models restart a rejected time step from the failed Newton
* iterate, so one step too long across an event stopped the run for good (see the failure
* notes); these sources drive nothing. Every 10 ns through the whole ramps, as first drawn, took
* 54,000 of the run's 61,000 time points; every 40 ns stopped the run at ff_hot as vcore rose
* through the detector's trip.
VTS0   ts0     0      pulse(0 1 0 2n 2n 3n 20n 500)
VTS1   ts1     0      pulse(0 1 {100u + 0.55 / vcore * 10u} 2n 2n 3n 20n {0.45 / vcore * 10u / 20n})
VTS2   ts2     0      pulse(0 1 119.99u 2n 2n 3n 40n 10)
VTS3   ts3     0      pulse(0 1 169.99u 2n 2n 3n 40n 10)
VTS4   ts4     0      pulse(0 1 179.99u 2n 2n 3n 40n 10)
VTS5   ts5     0      pulse(0 1 {280u + (1 - 1.0 / vcore) * 10u} 2n 2n 3n 20n {0.45 / vcore * 10u / 20n})
* Where vcore falls through the detector's trip (0.95 to 0.70 V) the safe-state latch sets and
* kapsi_ctl's delay turns the gate on: breakpoints every 2.5 ns there, as the safety bench has at
* its vcore steps (with 20 ns the run stopped at ff_cold in the delay, failure note 63).
VTS6   ts6     0      pulse(0 1 {280u + (1 - 0.95 / vcore) * 10u} 2n 2n 3n 10n {0.25 / vcore * 10u / 10n})
RTS6   ts6     0      1meg
RTS0   ts0     0      1meg
RTS1   ts1     0      1meg
RTS2   ts2     0      1meg
RTS3   ts3     0      1meg
RTS4   ts4     0      1meg
RTS5   ts5     0      1meg

.option method=gear reltol=1e-4 abstol=1e-9 vntol=1e-5 rshunt=1e12
* Currents are good to about 1 nA with these tolerances, a tenth of the 10 nA limit. reltol
* 1e-4: with the extracted stage and 1e-3 the run stopped at 402.8 us at tt, as vcore fell
* through the detector's trip (timestep too small, node vdd); more iterations a step (itl4 100)
* or a larger gmin stopped at the same instant (failure notes).
.control
* The operating point is the all-off state at VDD 0. A 0.2 us step ceiling: with 2 us the
* step grew to 0.37 us after the code step and the next one never converged (failure notes);
* 0.1 us read the same currents within 0.02 nA at the five corners (hand runs with the KLU
* solver) in 16 % more time.
save v(el) v(ret) i(vsel) i(vsrt) v(xdut.tg) v(vdd)
tran 1u 390u 0 0.2u
* output current: what enters el and does not leave by ret (the TG's own current cancels)
let i_out = i(vsel) + i(vsrt)
let i_abs = abs(i_out)
let vdd_top = v(vdd)[length(v(vdd)) - 1]
let tg_min = 0.9 * vdd_top
meas tran i_ramp max i_abs from=50u to=100u
meas tran i_phase avg i_out from=230u to=270u
meas tran i_fall max i_abs from=370u to=390u
meas tran tg_ramp find v(xdut.tg) at=100u
meas tran tg_fall find v(xdut.tg) at=390u
let i_off_ramp_na = i_ramp * 1e9
let i_phase_ua = abs(i_phase) * 1e6
let i_off_fall_na = i_fall * 1e9
let tg_on = (tg_ramp gt tg_min) and (tg_fall gt tg_min)
echo "i_off_ramp_na = $&i_off_ramp_na"
echo "i_phase_ua = $&i_phase_ua"
echo "i_off_fall_na = $&i_off_fall_na"
echo "tg_on = $&tg_on"
.endc
.end
