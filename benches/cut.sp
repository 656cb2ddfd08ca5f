* KAPSI cut bench: a pulse interrupted by en, vcore or the clock, and the safe state after it
* ----------------------------------------------------------------------------
* cut.sp   whole channel and sequencer: interruptions and the latched safe state
* ----------------------------------------------------------------------------
.include ../cells/kapsi_stage.spice
.include ../cells/kapsi_channel.spice

* Four code-63 pulses, cathodic first (200 us phases, 50 us gap), each cut once:
*   case    trig     phase start   cut
*   en      40       51.75         en low from 151.75 us for 150 us
*   sag     30170    30181.75      vcore at 0.70 V (below the detector's trip at every corner)
*                                  from 30281.75 us for 100 us, the clock running
*   clock   60300    60311.75      clock stopped at 60411.3 us, restarted 2150 us after the
*                                  phase start, past the phase watchdog's limit
*   gap     92480    92491.75      clock stopped at 92716.3 us, 25 us into the gap, restarted
*                                  2150 us later, past the gap watchdog's limit
* Each cut must set the safe-state latch: phases off, the discharge gate on, the sequencer told
* through fault, so that it aborts, runs its discharge and holds the gate on to the next trig.
* Each case's trig opens the gate after the case before it, whose residual is read there; the
* last is read at the trig at 124880 us.
* The sequencer is the bench build with a 20-cycle discharge after an abort or a fault
* (build/kapsi_seq_short.vvp). Its clock stops a few cycles after the abort and restarts 29.98 ms
* after it, so that the gate is on for the product's 30 ms before the next trig can open it:
* the stopped sequencer holds dis high as it does while counting. The count of 30000 is the
* sequencer bench's check. In the en and sag cases the clock also stops from 5 to 95 us into the
* phase, where the sequencer only counts.
* The double layer is never emptied between cases, so what one case leaves adds to the next.

* supplies and return; vdd decoupled as in the guard bench (failure note 42)
VDD    vdd_s   0      {vdd}
RDD    vdd_s   vdd    1
CDD    vdd     0      100n
VCORE  vcore_s 0      pwl(0 {vcore} 30281.75u {vcore} 30281.85u 0.70 30381.75u 0.70 30381.85u {vcore})
RCORE  vcore_s vcore  10
VRET   ret_s   0      {vdd/2}
RRET   ret_s   ret_m  100
IBIAS  0       ibias  5u
RBIAS  0       ibias  1g

* electrode, with both pin currents sensed (their sum is the output current), and the analog
* pad's 12 pF as in the pulse bench
VSEL   el_m    el     0
VSRT   ret_m   ret    0
REL    el_m    dl     10k
CDL    dl      ret_m  1u
CPAD   el_m    0      12p
.ic v(dl)={vdd/2}

* enable (VDD domain)
VEN    en_s    0      pwl(0 {vdd} 151.75u {vdd} 151.76u 0 301.75u 0 301.76u {vdd})
REN    en_s    en     1k

* clock: 1 MHz with 0.25 us edges, rising from k + 0.5 us (the sequencer acts at k + 0.75 us),
* falling from k + 1.0 us; it runs while run is high. The oscillator marks each edge's corners as time points, so no step
* ceiling is needed and a stopped clock costs none. run changes only at k + 0.3 us, in the
* clock's low half, so the edges keep their times.
VRUN   run     0      pwl(0 1
+                         57.3u 1 57.301u 0 146.3u 0 146.301u 1
+                         160.3u 1 160.301u 0 30134.3u 0 30134.301u 1
+                         30187.3u 1 30187.301u 0 30276.3u 0 30276.301u 1
+                         30390.3u 1 30390.301u 0 60264.3u 0 60264.301u 1
+                         60411.3u 1 60411.301u 0 62461.3u 0 62461.301u 1
+                         62470.3u 1 62470.301u 0 92443.3u 0 92443.301u 1
+                         92716.3u 1 92716.301u 0 94866.3u 0 94866.301u 1
+                         94875.3u 1 94875.301u 0 124848.3u 0 124848.301u 1)
RRUN   run     0      1meg
ACLK   run     clk_a  clock
.model clock square(cntl_array=[0 1] freq_array=[1e-3 1e6] out_low=0 out_high={vcore}
+                   duty_cycle=0.5 rise_time=0.25u fall_time=0.25u)

* time-step guides, as in the safety bench: breakpoints every 2.5 ns for 0.4 us from each of
* vcore's steps. These sources drive nothing.
VTS1   ts1     0      pulse(0 1 30281.74u 2n 2n 3n 10n 40)
RTS1   ts1     0      1meg
VTS2   ts2     0      pulse(0 1 30381.74u 2n 2n 3n 10n 40)
RTS2   ts2     0      1meg

* The watchdogs' trips are the circuit's own times, so no breakpoint can be placed at them, and
* the kit's MOS models stop for good where one step too long meets the trip's edge (failure
* notes 40, 41 and 60). While the clock is stopped with a timer running, breakpoints every 20 us
* from 1000 us after the timed state began keep the steps below 10 us; a ripple on a bench-only
* RC then shortens them while either timer's sense output passes: 25 kHz (steps of about 3 us)
* past 0.25 V, 1 MHz past 0.6 V and 5 MHz past 0.9 V (needed at ff_cold), until 0.5 us after
* en_g has fallen. Each ripple comes as a sine and a cosine, so that one of them is large at
* any step. The sources read the nodes and load none.
VPC1   pc1     0      pwl(61311.75u 0 61331.75u 1 61351.75u 0 61371.75u 1 61391.75u 0 61411.75u 1
+                         61431.75u 0 61451.75u 1 61471.75u 0 61491.75u 1 61511.75u 0 61531.75u 1
+                         61551.75u 0 61571.75u 1 61591.75u 0 61611.75u 1 61631.75u 0 61651.75u 1
+                         61671.75u 0 61691.75u 1 61711.75u 0 61731.75u 1 61751.75u 0 61771.75u 1
+                         61791.75u 0 61811.75u 1 61831.75u 0 61851.75u 1 61871.75u 0 61891.75u 1
+                         61911.75u 0 61931.75u 1 61951.75u 0 61971.75u 1 61991.75u 0 62011.75u 1
+                         62031.75u 0 62051.75u 1 62071.75u 0 62091.75u 1 62111.75u 0 62131.75u 1
+                         62151.75u 0 62171.75u 1 62191.75u 0 62211.75u 1 62231.75u 0 62251.75u 1
+                         62271.75u 0 62291.75u 1 62311.75u 0 62331.75u 1 62351.75u 0 62371.75u 1
+                         62391.75u 0 62411.75u 1 62431.75u 0 62451.75u 1 62471.75u 0)
RPC1   pc1     0      1meg
VPC2   pc2     0      pwl(93691.75u 0 93711.75u 1 93731.75u 0 93751.75u 1 93771.75u 0 93791.75u 1
+                         93811.75u 0 93831.75u 1 93851.75u 0 93871.75u 1 93891.75u 0 93911.75u 1
+                         93931.75u 0 93951.75u 1 93971.75u 0 93991.75u 1 94011.75u 0 94031.75u 1
+                         94051.75u 0 94071.75u 1 94091.75u 0 94111.75u 1 94131.75u 0 94151.75u 1
+                         94171.75u 0 94191.75u 1 94211.75u 0 94231.75u 1 94251.75u 0 94271.75u 1
+                         94291.75u 0 94311.75u 1 94331.75u 0 94351.75u 1 94371.75u 0 94391.75u 1
+                         94411.75u 0 94431.75u 1 94451.75u 0 94471.75u 1 94491.75u 0 94511.75u 1
+                         94531.75u 0 94551.75u 1 94571.75u 0 94591.75u 1 94611.75u 0 94631.75u 1
+                         94651.75u 0 94671.75u 1 94691.75u 0 94711.75u 1 94731.75u 0 94751.75u 1
+                         94771.75u 0 94791.75u 1 94811.75u 0 94831.75u 1 94851.75u 0 94871.75u 1)
RPC2   pc2     0      1meg
BPD    pd      0      V = v(xdut.en_g)
RPD    pd      pdd    1k
CPD    pdd     0      0.5n
BW1    w1      0      V = 0.25 * ((1 + tanh((v(xdut.xgrd.trip_ph) - 0.25) / 0.001)) + (1 + tanh((v(xdut.xgrd.trip_gp) - 0.25) / 0.001))) * (1 + tanh((v(pdd) - {vdd/2}) / 0.05))
BW3    w3      0      V = 0.25 * ((1 + tanh((v(xdut.xgrd.trip_ph) - 0.9) / 0.001)) + (1 + tanh((v(xdut.xgrd.trip_gp) - 0.9) / 0.001))) * (1 + tanh((v(pdd) - {vdd/2}) / 0.05))
BW2    w2      0      V = 0.25 * ((1 + tanh((v(xdut.xgrd.trip_ph) - 0.6) / 0.001)) + (1 + tanh((v(xdut.xgrd.trip_gp) - 0.6) / 0.001))) * (1 + tanh((v(pdd) - {vdd/2}) / 0.05))
BGS3   gs3     0      V = v(w3) * sin(3.1415926536e7 * time)
BGC3   gc3     0      V = v(w3) * cos(3.1415926536e7 * time)
RGS3   gs3     gs3c   1k
CGS3   gs3c    0      1p
RGC3   gc3     gc3c   1k
CGC3   gc3c    0      1p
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

* host lines (vcore domain) through a driver's 1 kOhm
VRST   rst_s   0      pwl(0 0 5u 0 5.005u {vcore})
RRST   rst_s   rst_a  1k
VTRIG  trig_s  0      pwl(0 0 40u 0 40.005u {vcore} 50u {vcore} 50.005u 0
+                         30170u 0 30170.005u {vcore} 30180u {vcore} 30180.005u 0
+                         60300u 0 60300.005u {vcore} 60310u {vcore} 60310.005u 0
+                         92480u 0 92480.005u {vcore} 92490u {vcore} 92490.005u 0
+                         124880u 0 124880.005u {vcore} 124890u {vcore} 124890.005u 0)
RTRIG  trig_s  trig_a  1k
AIN    [clk_a rst_a trig_a fault] [clk rst_n trig flt] ain_bridge
.model ain_bridge adc_bridge in_low={vcore/2} in_high={vcore/2}

* sequencer: code 63, full range, cathodic first, gate open in idle; counts settle 10, phase
* 200, gap 50, discharge 1000
ALO    lo  tie0
AHI    hi  tie1
.model tie0 d_pulldown
.model tie1 d_pullup
ASEQ   [clk rst_n trig lo lo lo
+       hi hi hi hi hi hi lo
+       lo lo lo lo lo lo lo hi lo hi lo
+       lo lo lo hi hi lo lo hi lo lo lo
+       lo lo lo lo lo hi hi lo lo hi lo
+       lo hi hi hi hi hi lo hi lo lo lo
+       flt]
+      [q5 q4 q3 q2 q1 q0 qrng qcath qanod qdis qbusy] kapsi_seq
.model kapsi_seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/kapsi_seq_short.vvp"]

* sequencer outputs, with a standard cell's edges and drive, on the sagging vcore
* Each line follows vcore as a core gate's output would.
AOUT   [q0 q1 q2 q3 q4 q5 qrng qcath qanod qdis] [d0 d1 d2 d3 d4 d5 drng dcath danod ddis]
+      out_bridge
.model out_bridge dac_bridge out_low=0 out_high=1 t_rise=1n t_fall=1n
BQ0    e0      0      V = v(d0) * v(vcore)
BQ1    e1      0      V = v(d1) * v(vcore)
BQ2    e2      0      V = v(d2) * v(vcore)
BQ3    e3      0      V = v(d3) * v(vcore)
BQ4    e4      0      V = v(d4) * v(vcore)
BQ5    e5      0      V = v(d5) * v(vcore)
BQR    erng    0      V = v(drng) * v(vcore)
BQC    ecath   0      V = v(dcath) * v(vcore)
BQA    eanod   0      V = v(danod) * v(vcore)
BQD    edis    0      V = v(ddis) * v(vcore)
RQ0    e0      c0     2k
RQ1    e1      c1     2k
RQ2    e2      c2     2k
RQ3    e3      c3     2k
RQ4    e4      c4     2k
RQ5    e5      c5     2k
RQR    erng    rng    2k
RQC    ecath   cath   2k
RQA    eanod   anod   2k
RQD    edis    dis    2k

XDUT   vdd 0 vcore ibias ret el en c0 c1 c2 c3 c4 c5 rng cath anod dis fault  kapsi_channel


* the solver settings of the pulse bench; steps up to 20 us where the clock is stopped
.option method=gear reltol=1e-4 abstol=1e-9 vntol=1e-5 rshunt=1e12
.control
save v(dl) v(ret_m) i(vsel) i(vsrt) v(xdut.tg) v(cath) v(anod) v(dis) v(fault) v(xdut.xgrd.safe) v(vdd)
tran 1u 124895u 0 1000u
let i_out = i(vsel) + i(vsrt)
let v_dl = v(dl) - v(ret_m)
wrdata cut.txt i_out v_dl v(xdut.tg) v(cath) v(anod) v(dis) v(fault) v(xdut.xgrd.safe) v(vdd)
.endc
.end
