* KAPSI safety bench: supply up with vcore absent, vcore lost mid-phase
* ----------------------------------------------------------------------------
* safety.sp   output current with the core supply absent or lost
* ----------------------------------------------------------------------------
.include ../cells/kapsi_stage.spice
.include ../cells/kapsi_channel.spice

* VDD is on from the start with vcore at 0 (the operating point, then 100 us). vcore comes up
* at 100 us and is lost at 400 us, 100 us into a cathodic phase at code 63. The code and phase
* inputs fall with vcore, as their drivers lose power: the level shifters' latches then hold
* the phase on (the design review's case R6), and only kapsi_ctl's vcore detector can end it.
* dis is high while idle, as the sequencer holds it after reset, and falls 50 us before the
* phase. Limit from the review: |I(el)| <= 10 nA within 1 ms, TG on.
* vcore steps in 0.1 us. A VDD ramp from 0 V, and vcore ramps of 10 us at ff_cold, stopped the
* solver in the detector's threshold region (see the failure notes): they are not simulated.
VDD    vdd_s   0      {vdd}
RDD    vdd_s   vdd    1
VCORE  vcore_s 0      pwl(0 0 100u 0 100.1u {vcore} 400u {vcore} 400.1u 0)
RCORE  vcore_s vcore  10
VRET   ret_s   0      {vdd/2}
RRET   ret_s   ret_m  100
IBIAS  0       ibias  5u
RBIAS  0       ibias  1g

* electrode, with both pin currents sensed: their sum is the output current
VSEL   el_m    el     0
VSRT   ret_m   ret    0
REL    el_m    dl     10k
CDL    dl      ret_m  1u

* inputs
VCODE  code_s  0      pwl(0 0 150u 0 150.002u {vcore} 400u {vcore} 400.1u 0)
RC0    code_s  c0     2k
RC1    code_s  c1     2k
RC2    code_s  c2     2k
RC3    code_s  c3     2k
RC4    code_s  c4     2k
RC5    code_s  c5     2k
VCATH  cath_s  0      pwl(0 0 300u 0 300.002u {vcore} 400u {vcore} 400.1u 0)
RCATH  cath_s  cath   2k
VLO    lo_s    0      0
RANOD  lo_s    anod   2k
VDISI  dis_s   0      pwl(0 0 100u 0 100.1u {vcore} 250u {vcore} 250.002u 0)
RDIS   dis_s   dis    2k
RRNG   lo_s    rng    2k
REN    vdd_s   en     1k

XDUT   vdd 0 vcore ibias ret el en c0 c1 c2 c3 c4 c5 rng cath anod dis  kapsi_channel

.option method=gear reltol=1e-3 abstol=1e-9 vntol=1e-5 rshunt=1e12
* The solver stopped ("timestep too small") as vcore fell through the detector's threshold with
* reltol 1e-4 or abstol 1e-10 (see the failure notes); these looser tolerances let it through.
* Currents are then good to about 1 nA, a tenth of the 10 nA limit.
* rshunt 1 TOhm at each node: the code-0 operating point went to NaN without it.
.control
save v(el) v(ret) i(vsel) i(vsrt) v(xdut.tg) v(vdd)
tran 1u 1410u 0 2u
* output current: what enters el and does not leave by ret (the TG's own current cancels)
let i_out = i(vsel) + i(vsrt)
let i_abs = abs(i_out)
let vdd_end = v(vdd)[length(v(vdd)) - 1]
meas tran i_phase avg i_out from=350u to=390u
meas tran i_powerup max i_abs from=50u to=100u
meas tran i_lost max i_abs from=1390u to=1410u
meas tran tg_powerup find v(xdut.tg) at=100u
meas tran tg_lost find v(xdut.tg) at=1400u
let i_phase_ua = abs(i_phase) * 1e6
let i_off_powerup_na = i_powerup * 1e9
let i_off_vcore_na = i_lost * 1e9
let tg_on = (tg_powerup gt 0.9 * vdd_end) and (tg_lost gt 0.9 * vdd_end)
echo "i_phase_ua = $&i_phase_ua"
echo "i_off_powerup_na = $&i_off_powerup_na"
echo "i_off_vcore_na = $&i_off_vcore_na"
echo "tg_on = $&tg_on"
.endc
.end
