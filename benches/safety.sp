* KAPSI safety bench: supply up with vcore absent, vcore lost or sagging mid-phase
* ----------------------------------------------------------------------------
* safety.sp   output current with the core supply absent, lost or low
* ----------------------------------------------------------------------------
.include ../cells/kapsi_stage.spice
.include ../cells/kapsi_channel.spice

* VDD is on from the start with vcore at 0 (the operating point, then 100 us). vcore comes up
* at 100 us, the code steps to 63 at 120 us, and vcore leaves its level at 280 us, 100 us into
* a cathodic phase at code 63, for vend: 0 V (vcore lost), 0.70 V, and 20 mV below the
* detector's trip from the DC sweep of this run. The code and phase inputs follow vcore, as
* their drivers run on it. With vcore lost the shifters' latches hold the phase on and only
* kapsi_ctl's detector can end it. With vcore low the sequencer still runs: it holds the
* cathodic request to 380 us, requests the anodic phase from 400 us to 480 us and then raises
* dis. dis is high while idle, as the sequencer holds it after reset, and falls 10 us before
* the phase. Limit from the review: |I(el)| <= 10 nA within 1 ms, TG on. The current is read
* 80 to 100 us after vcore leaves its level, while a phase is still requested, and with vcore
* low also in the last 20 us of the anodic request: inside the 1 ms, and at the times when a
* stuck phase would show.
.param vend = 0
VDD    vdd_s   0      {vdd}
RDD    vdd_s   vdd    1
VCORE  vcore_s 0      pwl(0 0 100u 0 100.1u {vcore} 280u {vcore} 280.1u {vend})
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
VCODE  code_s  0      pwl(0 0 120u 0 120.002u {vcore} 280u {vcore} 280.1u {vend})
RC0    code_s  c0     2k
RC1    code_s  c1     2k
RC2    code_s  c2     2k
RC3    code_s  c3     2k
RC4    code_s  c4     2k
RC5    code_s  c5     2k
VCATH  cath_s  0      pwl(0 0 180u 0 180.002u {vcore} 280u {vcore} 280.1u {vend} 380u {vend} 380.002u 0)
RCATH  cath_s  cath   2k
VANOD  anod_s  0      pwl(0 0 400u 0 400.002u {vend} 480u {vend} 480.002u 0)
RANOD  anod_s  anod   2k
VDISI  dis_s   0      pwl(0 0 100u 0 100.1u {vcore} 170u {vcore} 170.002u 0 480u 0 480.002u {vend})
RDIS   dis_s   dis    2k
VLO    lo_s    0      0
RRNG   lo_s    rng    2k
VEN    en_s    0      {vdd}
REN    en_s    en     1k

XDUT   vdd 0 vcore ibias ret el en c0 c1 c2 c3 c4 c5 rng cath anod dis fault  kapsi_channel

* worst power-up state
* Every shifter's latch starts set (code 63, both phases, dis and rng on), the worst state that
* VDD's rise can leave; the operating point alone would pick one at random.
.ic v(xdut.xls0.na)=0 v(xdut.xls0.nb)={vdd} v(xdut.xls1.na)=0 v(xdut.xls1.nb)={vdd}
.ic v(xdut.xls2.na)=0 v(xdut.xls2.nb)={vdd} v(xdut.xls3.na)=0 v(xdut.xls3.nb)={vdd}
.ic v(xdut.xls4.na)=0 v(xdut.xls4.nb)={vdd} v(xdut.xls5.na)=0 v(xdut.xls5.nb)={vdd}
.ic v(xdut.xlsr.na)=0 v(xdut.xlsr.nb)={vdd} v(xdut.xlsc.na)=0 v(xdut.xlsc.nb)={vdd}
.ic v(xdut.xlsa.na)=0 v(xdut.xlsa.nb)={vdd} v(xdut.xlsd.na)=0 v(xdut.xlsd.nb)={vdd}

* time-step guides
* Breakpoints every 2.5 ns for 0.4 us from each step of vcore, and four every 40 ns for 0.4 us
* from each other input event (the last three only where vcore stays low). The kit's MOS models
* restart a rejected time step from the failed Newton iterate, so one step too long across an
* event stopped the run for good (see the failure notes); these sources drive nothing. At
* vcore's steps the sparser guides stopped the run (tt); at the code and phase edges they read
* the same currents in about two thirds of the CPU time (hand-run copy at tt, 105 s against 160 s).
VTS1   ts1     0      pulse(0 1 99.99u 2n 2n 3n 10n 40)
VTS2   ts2     0      pulse(0 1 119.99u 2n 2n 3n 40n 10)
VTS3   ts3     0      pulse(0 1 169.99u 2n 2n 3n 40n 10)
VTS4   ts4     0      pulse(0 1 179.99u 2n 2n 3n 40n 10)
VTS5   ts5     0      pulse(0 1 279.99u 2n 2n 3n 10n 40)
VTS6   ts6     0      pulse(0 1 {vend > 0 ? 379.99e-6 : 1} 2n 2n 3n 40n 10)
VTS7   ts7     0      pulse(0 1 {vend > 0 ? 399.99e-6 : 1} 2n 2n 3n 40n 10)
VTS8   ts8     0      pulse(0 1 {vend > 0 ? 479.99e-6 : 1} 2n 2n 3n 40n 10)
RTS1   ts1     0      1meg
RTS2   ts2     0      1meg
RTS3   ts3     0      1meg
RTS4   ts4     0      1meg
RTS5   ts5     0      1meg
RTS6   ts6     0      1meg
RTS7   ts7     0      1meg
RTS8   ts8     0      1meg

.option method=gear reltol=1e-4 abstol=1e-9 vntol=1e-5 rshunt=1e12
* Currents are good to about 1 nA with these tolerances, a tenth of the 10 nA limit. reltol
* 1e-4: with 1e-3 the vcore-lost case stopped 48 ns after vcore fell (timestep too small, node
* vdd, tt), as the powerup bench did before (failure notes).
* rshunt 1 TOhm at each node: the code-0 operating point went to NaN without it.
.control
* Vectors belong to the plot of the last analysis, so results are kept in variables.
let vdd_nom = @vdd[dc]
set vdd_nom = "$&vdd_nom"

* detector trip in the channel, vcore falling from above its highest corner level
* en is low for the sweep, so that only the detector's output (vok) moves: with the whole
* interlock and the stage switching at the trip the sweep stopped there (ff_cold).
alter ven dc = 0
dc vcore 1.4 0.2 -2m
let ok_half = $vdd_nom / 2
meas dc trip_v when v(xdut.xctl.vok)=$&ok_half fall=1
let vend_trip = trip_v - 0.02
set trip = "$&trip_v"
set vend_trip = "$&vend_trip"
alter ven dc = $vdd_nom

* case 1: vcore lost 100 us into the phase
save v(el) v(ret) i(vsel) i(vsrt) v(xdut.tg) v(vdd)
tran 1u 380u 0 2u
* output current: what enters el and does not leave by ret (the TG's own current cancels)
let i_out = i(vsel) + i(vsrt)
let i_abs = abs(i_out)
let tg_min = 0.9 * $vdd_nom
meas tran i_phase avg i_out from=230u to=270u
meas tran i_powerup max i_abs from=50u to=100u
meas tran i_lost max i_abs from=360u to=380u
meas tran tg_powerup find v(xdut.tg) at=100u
meas tran tg_lost find v(xdut.tg) at=380u
let i_phase_ua = abs(i_phase) * 1e6
let i_off_powerup_na = i_powerup * 1e9
let i_off_vcore_na = i_lost * 1e9
let tg_on = (tg_powerup gt tg_min) and (tg_lost gt tg_min)
set i_phase_ua = "$&i_phase_ua"
set i_off_powerup_na = "$&i_off_powerup_na"
set i_off_vcore_na = "$&i_off_vcore_na"
set tg_on = "$&tg_on"

* case 2: vcore held at 0.70 V from 100 us into the phase
alterparam vend = 0.70
reset
save v(el) v(ret) i(vsel) i(vsrt) v(xdut.tg) v(vdd)
tran 1u 480u 0 2u
let i_abs = abs(i(vsel) + i(vsrt))
let tg_min = 0.9 * $vdd_nom
meas tran i_sag_cath max i_abs from=360u to=380u
meas tran i_sag_anod max i_abs from=460u to=480u
meas tran tg_sag_cath find v(xdut.tg) at=380u
meas tran tg_sag_anod find v(xdut.tg) at=480u
let i_off_sag_na = max(i_sag_cath, i_sag_anod) * 1e9
let tg_sag_on = (tg_sag_cath gt tg_min) and (tg_sag_anod gt tg_min)
set i_off_sag_na = "$&i_off_sag_na"
set tg_sag_on = "$&tg_sag_on"

* case 3: vcore held 20 mV below the trip
alterparam vend = $vend_trip
reset
save v(el) v(ret) i(vsel) i(vsrt) v(xdut.tg) v(vdd)
tran 1u 480u 0 2u
let i_abs = abs(i(vsel) + i(vsrt))
let tg_min = 0.9 * $vdd_nom
meas tran i_trip_cath max i_abs from=360u to=380u
meas tran i_trip_anod max i_abs from=460u to=480u
meas tran tg_trip_cath find v(xdut.tg) at=380u
meas tran tg_trip_anod find v(xdut.tg) at=480u
let i_off_below_trip_na = max(i_trip_cath, i_trip_anod) * 1e9
let tg_trip_on = (tg_trip_cath gt tg_min) and (tg_trip_anod gt tg_min)
set i_off_below_trip_na = "$&i_off_below_trip_na"
set tg_trip_on = "$&tg_trip_on"

echo "i_phase_ua = $i_phase_ua"
echo "i_off_powerup_na = $i_off_powerup_na"
echo "i_off_vcore_na = $i_off_vcore_na"
echo "tg_on = $tg_on"
echo "trip_v = $trip"
echo "i_off_sag_na = $i_off_sag_na"
echo "tg_sag_on = $tg_sag_on"
echo "i_off_below_trip_na = $i_off_below_trip_na"
echo "tg_below_trip_on = $tg_trip_on"
.endc
.end
