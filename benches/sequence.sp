* KAPSI sequence bench: aborts at code 63 and their residuals, then code 1 after the code change
* ----------------------------------------------------------------------------
* sequence.sp   whole channel and sequencer: aborts, discharge, low-code pulse
* ----------------------------------------------------------------------------
.include ../cells/kapsi_stage.spice
.include ../cells/kapsi_channel.spice

* supplies and return
VDD    vdd_s   0      {vdd}
RDD    vdd_s   vdd    1
VCORE  vcore_s 0      {vcore}
RCORE  vcore_s vcore  10
VRET   ret_s   0      {vdd/2}
RRET   ret_s   ret    100
IBIAS  0       ibias  5u
RBIAS  0       ibias  1g

* electrode, double layer discharged at the start, and the analog pad's 12 pF as in the pulse
* bench
REL    el      dl     10k
CDL    dl      ret    1u
CPAD   el      0      12p
.ic v(dl)={vdd/2}

* clock: 1 MHz with 0.25 us edges, rising from k + 0.5 us (the sequencer acts at k + 0.75 us),
* falling from k + 1.0 us; it runs while run is high. The oscillator marks each edge's corners
* as time points, so every phase lasts its count without a step ceiling, and a stopped clock
* costs none. run changes only at k + 0.3 us, in the clock's low half, so the edges keep their
* times.
VRUN   run     0      pwl(0 1
+                         446.3u 1 446.301u 0 30420.3u 0 30420.301u 1
+                         30661.3u 1 30661.301u 0 60635.3u 0 60635.301u 1
+                         60902.3u 1 60902.301u 0 90876.3u 0 90876.301u 1
+                         91942.3u 1 91942.301u 0 121916.3u 0 121916.301u 1)
RRUN   run     0      1meg
ACLK   run     clk_a  clock
.model clock square(cntl_array=[0 1] freq_array=[1e-3 1e6] out_low=0 out_high={vcore}
+                   duty_cycle=0.5 rise_time=0.25u fall_time=0.25u)

* ---------------------------------------------------------------------------
* cases
* ---------------------------------------------------------------------------
* Host lines change at whole microseconds and are seen at the next clock edge. The sequencer
* leaves reset through its 30-cycle discharge (the bench build) and idles with the gate on. An
* abort ends each of the first four pulses; the sequencer discharges and then holds the gate on
* until the next trig, which comes 30 ms after the abort (the product's abort discharge,
* whatever t_dis is), settles and starts the next pulse, so each residual is read where the
* gate next opens.
*   trig     case                                           phase              abort seen
*   40       settle 300 from code 0, abort 100 us into the  341.75-441.75      440.75
*            phase
*   30445    settle 10, abort at the phase's last clock     30456.75-30656.75  30655.75
*            edge
*   60660    settle 10, abort 25 us into the gap            60671.75-60871.75  60896.75
*   90900    settle 10, 1000 us phase and t_dis = 1, abort  90911.75-91911.75  91936.75
*            25 us into the gap (the largest charge an
*            abort leaves)
*   121940   code 1 after 63: settle 300, both phases       122241.75-122441.75, 122491.75-122691.75
* The sequencer is the bench build with a 20-cycle discharge after an abort
* (build/kapsi_seq_short.vvp). Its clock stops 6 cycles after each abort and restarts 29.98 ms
* after it, so that the gate is on for the product's 30 ms before the next trig can open it:
* the stopped sequencer holds dis high as it does while counting. The count of 30000 is the
* sequencer bench's check. The double layer is never emptied between cases, so what one case
* leaves adds to the next case's residual.

* discharge-gate guides
* Breakpoints about every 2.5 ns from 0.15 to 0.45 us after each phase's end, where kapsi_ctl's
* delay turns the discharge gate on. These sources drive nothing.
VTG1   tg1     0      pulse(0 1 441.90u 2n 2n 3n 10n 30)
RTG1   tg1     0      1meg
VTG2   tg2     0      pulse(0 1 30656.90u 2n 2n 3n 10n 30)
RTG2   tg2     0      1meg
VTG3   tg3     0      pulse(0 1 60871.90u 2n 2n 3n 10n 30)
RTG3   tg3     0      1meg
VTG4   tg4     0      pulse(0 1 91911.90u 2n 2n 3n 10n 30)
RTG4   tg4     0      1meg
VTG5   tg5     0      pulse(0 1 122441.90u 2n 2n 3n 10n 30)
RTG5   tg5     0      1meg
VTG6   tg6     0      pulse(0 1 122691.90u 2n 2n 3n 10n 30)
RTG6   tg6     0      1meg

* host lines (vcore domain) through a driver's 1 kOhm
VRST   rst_s   0      pwl(0 0 5u 0 5.005u {vcore})
RRST   rst_s   rst_a  1k
VTRIG  trig_s  0      pwl(0 0 40u 0 40.005u {vcore} 50u {vcore} 50.005u 0
+                         30445u 0 30445.005u {vcore} 30455u {vcore} 30455.005u 0
+                         60660u 0 60660.005u {vcore} 60670u {vcore} 60670.005u 0
+                         90900u 0 90900.005u {vcore} 90910u {vcore} 90910.005u 0
+                         121940u 0 121940.005u {vcore} 121950u {vcore} 121950.005u 0)
RTRIG  trig_s  trig_a 1k
VABORT abort_s 0      pwl(0 0 440u 0 440.005u {vcore} 441u {vcore} 441.005u 0
+                         30655u 0 30655.005u {vcore} 30656u {vcore} 30656.005u 0
+                         60896u 0 60896.005u {vcore} 60897u {vcore} 60897.005u 0
+                         91936u 0 91936.005u {vcore} 91937u {vcore} 91937.005u 0)
RABORT abort_s abort_a 1k
VCODE  code_s  0      pwl(0 {vcore} 100000u {vcore} 100000.005u 0)
RCODE  code_s  code_a 1k
VLONG  long_s  0      pwl(0 0 70000u 0 70000.005u {vcore} 100000u {vcore} 100000.005u 0)
RLONG  long_s  long_a 1k
VNLONG nlong_s 0      pwl(0 {vcore} 70000u {vcore} 70000.005u 0 100000u 0 100000.005u {vcore})
RNLONG nlong_s nlong_a 1k
VSET   set_s   0      pwl(0 {vcore} 20000u {vcore} 20000.005u 0 110000u 0 110000.005u {vcore})
RSET   set_s   set_a  1k
VNSET  nset_s  0      pwl(0 0 20000u 0 20000.005u {vcore} 110000u {vcore} 110000.005u 0)
RNSET  nset_s  nset_a 1k
AIN    [clk_a rst_a trig_a abort_a code_a long_a nlong_a set_a nset_a fault]
+      [clk rst_n trig abort code_hi long nlong set nset flt] ain_bridge
.model ain_bridge adc_bridge in_low={vcore/2} in_high={vcore/2}

* sequencer: code bits 5..1 from code_hi, bit 0 high, full range, cathodic first, gate open in
* idle, settle 300 (10 without set), phase 200 (1000 with long), gap 50, discharge 1000 (1 with
* long), fault from the channel
ALO    lo  tie0
AHI    hi  tie1
.model tie0 d_pulldown
.model tie1 d_pullup
ASEQ   [clk rst_n trig abort lo lo
+       code_hi code_hi code_hi code_hi code_hi hi lo
+       lo lo set lo lo set lo hi set nset lo
+       lo long long hi hi long lo hi lo lo lo
+       lo lo lo lo lo hi hi lo lo hi lo
+       lo nlong nlong nlong nlong nlong lo nlong lo lo long
+       flt]
+      [q5 q4 q3 q2 q1 q0 qrng qcath qanod qdis qbusy] kapsi_seq
.model kapsi_seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/kapsi_seq_short.vvp"]

* sequencer outputs, with a standard cell's edges and drive
AOUT   [q0 q1 q2 q3 q4 q5 qrng qcath qanod qdis] [d0 d1 d2 d3 d4 d5 drng dcath danod ddis]
+      out_bridge
.model out_bridge dac_bridge out_low=0 out_high={vcore} t_rise=1n t_fall=1n
RQ0    d0     c0     2k
RQ1    d1     c1     2k
RQ2    d2     c2     2k
RQ3    d3     c3     2k
RQ4    d4     c4     2k
RQ5    d5     c5     2k
RQR    drng   rng    2k
RQC    dcath  cath   2k
RQA    danod  anod   2k
RQD    ddis   dis    2k

* enable (VDD domain)
VEN    en_s   0      {vdd}
REN    en_s   en     1k

XDUT   vdd 0 vcore ibias ret el en c0 c1 c2 c3 c4 c5 rng cath anod dis fault  kapsi_channel

* solver settings of the pulse bench (abstol and rshunt: failure notes 10 and 11)
.option method=gear reltol=1e-4 abstol=1e-9 vntol=1e-5 rshunt=1e12
* steps up to 1 ms where the clock is stopped and only the double layer moves
.control
save v(el) v(dl) v(ret) v(cath) v(anod) v(dis)
tran 1u 122696u 0 1000u
* current into the channel: positive while it sinks (cathodic)
let i_el = (v(dl) - v(el)) / 10k
wrdata sequence.txt i_el v(el) v(dl) v(ret) v(cath) v(anod) v(dis)
.endc
.end
