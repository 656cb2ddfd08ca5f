* KAPSI guard bench: kapsi_guard alone, idle, then a phase request held past its limit
* ----------------------------------------------------------------------------
* guard.sp   the watchdogs' idle current and the safe-state latch set by the phase timer
* ----------------------------------------------------------------------------
.include ../cells/kapsi_channel.spice

* kapsi_guard with its own kapsi_bias (5 uA into ibias) on its own sensed supply; en and
* present high. Idle: no phase requested (the shifters' complements high) and the discharge
* requested; the supply current is read from 2 to 9 us, before any input moves. The discharge
* request falls at 10 us and the anodic request rises at 20 us (its complement falls) and is
* held, as a stopped clock would leave it: the phase timer must trip, set the safe-state latch
* (en_g low) and tell the sequencer (fault high). The channel's own trip, with the sequencer
* and the electrode, is the cut bench's.
.param tphase = 20u
VDD    vdd_s   0      {vdd}
RDD    vdd_s   vdd    1
CDD    vdd     0      100n
VCORE  vcore_s 0      {vcore}
RCORE  vcore_s vcore  10
CCORE  vcore   0      100n
IGB    0       gibias 5u
RGB    0       gibias 1g
XGB    vdd 0 gibias gvn gvb_n gvb_p  kapsi_bias
VGI    gi_s    0      {vdd}
RGI    gi_s    gi     1k
VGREQ  greq_s  0      pwl(0 {vdd} {tphase} {vdd} {tphase + 2n} 0)
RGREQ  greq_s  greq   1k
VGDIS  gdis_s  0      pwl(0 {vdd} {tphase - 10u} {vdd} {tphase - 10u + 2n} 0)
RGDIS  gdis_s  gdis   1k
VGSUP  vdd     vdd_g  0
XGRD   vdd_g 0 vcore gvn gi gi greq gdis gi geng gflt  kapsi_guard
CGEN   geng    0      20f

* time-step guides
* Four breakpoints every 40 ns for 0.4 us from each input edge, and ripples on a bench-only RC
* while the phase timer's sense output passes, as in the cut bench (failure note 60): 25 kHz
* past 0.25 V and 1 MHz past 0.6 V, until 0.5 us after en_g has fallen. These sources drive
* nothing.
VTS1   ts1     0      pulse(0 1 {tphase - 10u - 10n} 2n 2n 3n 40n 10)
VTS2   ts2     0      pulse(0 1 {tphase - 10n} 2n 2n 3n 40n 10)
RTS1   ts1     0      1meg
RTS2   ts2     0      1meg
BPG    pg      0      V = v(geng)
RPG    pg      pgd    1k
CPG    pgd     0      0.5n
BW1    w1      0      V = 0.5 * (1 + tanh((v(xgrd.trip_ph) - 0.25) / 0.001)) * (1 + tanh((v(pgd) - {vdd/2}) / 0.05))
BW2    w2      0      V = 0.5 * (1 + tanh((v(xgrd.trip_ph) - 0.6) / 0.001)) * (1 + tanh((v(pgd) - {vdd/2}) / 0.05))
BGS1   gs1     0      V = v(w1) * sin(1.5707963268e5 * time)
BGC1   gc1     0      V = v(w1) * cos(1.5707963268e5 * time)
BGS2   gs2     0      V = v(w2) * sin(6.283185307e6 * time)
BGC2   gc2     0      V = v(w2) * cos(6.283185307e6 * time)
RGS1   gs1     gs1c   1k
CGS1   gs1c    0      1p
RGC1   gc1     gc1c   1k
CGC1   gc1c    0      1p
RGS2   gs2     gs2c   1k
CGS2   gs2c    0      1p
RGC2   gc2     gc2c   1k
CGC2   gc2c    0      1p

.option method=gear reltol=1e-4 abstol=1e-9 vntol=1e-5 rshunt=1e12
.control
let vdd_nom = @vdd[dc]
save v(geng) v(gflt) v(vcore) i(vgsup)
* The run covers a trip anywhere up to the channel's 2000 us limit after the request, and 110 us
* more.
tran 1u 2130u 0 10u
meas tran g_idle avg i(vgsup) from=2u to=9u
* latched by the end of the run, 2110 us after the request: en_g low and fault high
meas tran eng_end find v(geng) at=2130u
meas tran flt_end find v(gflt) at=2130u
meas tran vc_end find v(vcore) at=2130u
let i_idle_na = g_idle * 1e9
let latched = (eng_end lt 0.1 * vdd_nom) and (flt_end gt 0.5 * vc_end)
echo "i_idle_na = $&i_idle_na"
echo "latched = $&latched"
.endc
.end
