* KAPSI guard bench: clock stopped 100 us into a cathodic phase at code 63
* ----------------------------------------------------------------------------
* guard.sp   phase watchdog ends a phase left on
* ----------------------------------------------------------------------------
.include ../cells/kapsi_stage.spice
.include ../cells/kapsi_channel.spice

* The sequencer's outputs are registered, so a clock that stops 100 us into the cathodic phase
* leaves cath high and nothing else moves: cath rises at the phase start (20 us) and never
* falls. Only the watchdog can end the phase. Limit from the review: |I(el)| <= 10 nA within
* 1 ms after the watchdog's limit, TG on. The current is read 80 to 100 us after the trip.
.param tphase = 20u

* supplies, decoupled, and return
* Without CDD the trip stopped the run at tt (timestep too small, node vdd), as the dnl bench
* did at a major carry (see the failure notes).
VDD    vdd_s   0      {vdd}
RDD    vdd_s   vdd    1
CDD    vdd     0      100n
VCORE  vcore_s 0      {vcore}
RCORE  vcore_s vcore  10
CCORE  vcore   0      100n
VRET   ret_s   0      {vdd/2}
RRET   ret_s   ret_m  100
IBIAS  0       ibias  5u
RBIAS  0       ibias  1g

* electrode, with both pin currents sensed: their sum is the output current
* The pad's 12 pF (as in the pulse bench) sits on the electrode side of the sense source, so
* the reading is the channel's own pin current.
VSEL   el_m    el     0
VSRT   ret_m   ret    0
REL    el_m    dl     10k
CDL    dl      ret_m  1u
CPAD   el_m    0      12p

* inputs: code 63, full range, dis falling 10 us before the phase
VHI    hi_s    0      {vcore}
VLO    lo_s    0      0
RC0    hi_s    c0     2k
RC1    hi_s    c1     2k
RC2    hi_s    c2     2k
RC3    hi_s    c3     2k
RC4    hi_s    c4     2k
RC5    hi_s    c5     2k
RRNG   lo_s    rng    2k
RANOD  lo_s    anod   2k
VCATH  cath_s  0      pwl(0 0 {tphase} 0 {tphase + 2n} {vcore})
RCATH  cath_s  cath   2k
VDISI  dis_s   0      pwl(0 {vcore} {tphase - 10u} {vcore} {tphase - 10u + 2n} 0)
RDIS   dis_s   dis    2k
VEN    en_s    0      {vdd}
REN    en_s    en     1k

XDUT   vdd 0 vcore ibias ret el en c0 c1 c2 c3 c4 c5 rng cath anod dis fault  kapsi_channel

* watchdog alone, for its supply current
* A second kapsi_guard on its own sensed supply and its own bias, so that its trip leaves the
* channel's DAC reference alone. Its cathodic request (a shifter's complement, VDD level) falls
* with the channel's phase, so both trip within a few ns under the same step guides. The idle
* current is read before the request, the tripped current 80 to 100 us after its own trip.
IGB    0       gibias 5u
RGB    0       gibias 1g
XGB    vdd 0 gibias gvn gvb_n gvb_p  kapsi_bias
VGSUP  vdd     vdd_g  0
VGREQ  greq_s  0      pwl(0 {vdd} {tphase} {vdd} {tphase + 2n} 0)
RGREQ  greq_s  greq   1k
RGIDL  en_s    gidle  1k
VGDIS  gdis_s  0      pwl(0 {vdd} {tphase - 10u} {vdd} {tphase - 10u + 2n} 0)
RGDIS  gdis_s  gdis   1k
XGRD   vdd_g 0 vcore gvn en gidle greq gdis en geng gflt  kapsi_guard
CGEN   geng    0      20f

* time-step guides
* Four breakpoints every 40 ns for 0.4 us from each input edge; these sources drive nothing.
VTS1   ts1     0      pulse(0 1 {tphase - 10u - 10n} 2n 2n 3n 40n 10)
VTS2   ts2     0      pulse(0 1 {tphase - 10n} 2n 2n 3n 40n 10)
RTS1   ts1     0      1meg
RTS2   ts2     0      1meg

* The trip's time is the circuit's own, so no breakpoint can be placed at it, and the kit's MOS
* models stop for good where one step too long crosses it (see the failure notes). A ripple on
* a bench-only RC shortens the step while a watchdog trips: 0.25 MHz (steps of about 0.3 us)
* once its sense output passes 0.25 V, 2 MHz (about 40 ns) past 0.6 V and 25 MHz (about 3 ns)
* past 0.9 V, until 0.5 us after its output has fallen. Each ripple starts within a fraction of
* a microsecond and comes as a sine and a cosine: a ripple that grew over a few steps of 10 us,
* or a lone sine sampled near its zeros, went unseen by the step control. The sources read the
* nodes and load none.
BPD    pd      0      V = v(xdut.en_g)
RPD    pd      pdd    1k
CPD    pdd     0      0.5n
BPG    pg      0      V = v(geng)
RPG    pg      pgd    1k
CPG    pgd     0      0.5n
BW1    w1      0      V = 0.25 * ((1 + tanh((v(xdut.xgrd.xtph.trip) - 0.25) / 0.001)) * (1 + tanh((v(pdd) - {vdd/2}) / 0.05))
+                           + (1 + tanh((v(xgrd.xtph.trip) - 0.25) / 0.001)) * (1 + tanh((v(pgd) - {vdd/2}) / 0.05)))
BW2    w2      0      V = 0.25 * ((1 + tanh((v(xdut.xgrd.xtph.trip) - 0.6) / 0.001)) * (1 + tanh((v(pdd) - {vdd/2}) / 0.05))
+                           + (1 + tanh((v(xgrd.xtph.trip) - 0.6) / 0.001)) * (1 + tanh((v(pgd) - {vdd/2}) / 0.05)))
BW3    w3      0      V = 0.25 * ((1 + tanh((v(xdut.xgrd.xtph.trip) - 0.9) / 0.001)) * (1 + tanh((v(pdd) - {vdd/2}) / 0.05))
+                           + (1 + tanh((v(xgrd.xtph.trip) - 0.9) / 0.001)) * (1 + tanh((v(pgd) - {vdd/2}) / 0.05)))
BR1    r1      0      V = v(w1) * sin(1.5707963268e6 * time)
BQ1    q1      0      V = v(w1) * cos(1.5707963268e6 * time)
BR2    r2      0      V = v(w2) * sin(1.2566370614e7 * time)
BQ2    q2      0      V = v(w2) * cos(1.2566370614e7 * time)
BR3    r3      0      V = v(w3) * sin(1.5707963268e8 * time)
BQ3    q3      0      V = v(w3) * cos(1.5707963268e8 * time)
RR1    r1      r1c    1k
CR1    r1c     0      1p
RQ1    q1      q1c    1k
CQ1    q1c     0      1p
RR2    r2      r2c    1k
CR2    r2c     0      1p
RQ2    q2      q2c    1k
CQ2    q2c     0      1p
RR3    r3      r3c    1k
CR3    r3c     0      1p
RQ3    q3      q3c    1k
CQ3    q3c     0      1p

.option method=gear reltol=1e-4 abstol=1e-9 vntol=1e-5 rshunt=1e12
* Currents are good to about 1 nA with these tolerances, a tenth of the 10 nA limit (as in the
* safety bench).
.control
let vdd_nom = @vdd[dc]
* phase start, tphase
let t0 = 20u
save v(el) v(ret) i(vsel) i(vsrt) v(xdut.tg) v(xdut.en_g) i(vgsup) v(geng)
* The run covers a trip anywhere up to the limit's 2000 us after the phase start, with its
* 100 us reading window: it ended at 1740 us before, and at ss, 85 C, 3.6 V (a crossing) the
* trip came after it (failure notes).
tran 1u 2130u 0 10u
let t_end = time[length(time) - 1]
let i_out = i(vsel) + i(vsrt)
let i_abs = abs(i_out)
let half = vdd_nom / 2
let tg_min = 0.9 * vdd_nom

* live phase (mean from 50 to 90 us into it), then the trip
* tg_off is read at the end of the reading window, so a trip too late for the run fails it.
meas tran i_phase avg i_out from=70u to=110u
meas tran t_trip when v(xdut.en_g)=$&half fall=1
let t_from = t_trip + 80u
let t_to = t_trip + 100u
meas tran tg_off find v(xdut.tg) at=$&t_to
meas tran i_off max i_abs from=$&t_from to=$&t_to

* watchdog alone: idle before its request, and tripped
meas tran g_idle avg i(vgsup) from=2u to=18u
meas tran g_trip when v(geng)=$&half fall=1
let g_from = g_trip + 80u
let g_to = g_trip + 100u
meas tran g_held avg i(vgsup) from=$&g_from to=$&g_to
* largest draw while timing, up to 20 us before its trip
let g_before = g_trip - 20u
meas tran g_timing max i(vgsup) from=30u to=$&g_before

let i_phase_ua = abs(i_phase) * 1e6
let t_trip_us = (t_trip - t0) * 1e6
let i_off_na = i_off * 1e9
let tg_on = tg_off gt tg_min
let i_idle_na = g_idle * 1e9
let i_tripped_na = g_held * 1e9
let i_timing_max_na = g_timing * 1e9
echo "i_phase_ua = $&i_phase_ua"
echo "t_trip_us = $&t_trip_us"
echo "i_off_na = $&i_off_na"
echo "tg_on = $&tg_on"
echo "i_idle_na = $&i_idle_na"
echo "i_timing_max_na = $&i_timing_max_na"
if g_to le t_end
  echo "i_tripped_na = $&i_tripped_na"
else
  echo "the watchdog alone tripped too late for its reading window"
end
.endc
.end
