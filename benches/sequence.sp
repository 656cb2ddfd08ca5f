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

* clock as in the pulse bench: a 1 MHz sine about the bridge threshold, rising at 0.25 us + k us
* The 0.4 us step limit keeps one time point in every half period. Phase edges are marked and
* the discharge gate's turn-on after each phase is guided, as in the pulse bench.
VCLK   clk_s   0      sin({vcore/2} {vcore/2} 1meg 0.25u)
RCLK   clk_s   clk_a  1k
ACLK   [clk_a] [clk] ain_bridge

* ---------------------------------------------------------------------------
* cases
* ---------------------------------------------------------------------------
* Times are clock edges at which the outputs change. The sequencer leaves reset through three
* 10-cycle passes of discharge (the bench build) and idles with the gate on. After each abort
* the discharge runs three passes of 1000 cycles.
*   trig    case                                  phase           abort    gate opens
*   40      settle, abort 100 us into the phase   341.25-441.25   440.25   3441.25
*   3476    abort at the phase's last edge        3477.25-3677.25 3676.25  6677.25
*   6712    abort 25 us into the gap              6713.25-6913.25 6937.25  9938.25
*   9973    code 1 after 63: settle, both phases  10274.25-10474.25, 10524.25-10724.25
* The residual is read 10 us after the gate opens. Then the double layer is emptied, so that
* each case starts discharged as the first does from .ic, and the run stops once the anodic
* phase's current has fallen.

* phase edge marks
* Breakpoints 10 ns either side of each clock edge at which a phase or the gate switches, so
* that the sequencer sees those edges within a few ns and each phase lasts its count.
VMARK  mark    0      pwl(0 0
+                         41.24u 0 41.26u 1m 341.24u 1m 341.26u 0
+                         441.24u 0 441.26u 1m 3441.24u 1m 3441.26u 0
+                         3477.24u 0 3477.26u 1m 3677.24u 1m 3677.26u 0
+                         6677.24u 0 6677.26u 1m 6713.24u 1m 6713.26u 0
+                         6913.24u 0 6913.26u 1m 6938.24u 1m 6938.26u 0
+                         9938.24u 0 9938.26u 1m 10274.24u 1m 10274.26u 0
+                         10474.24u 0 10474.26u 1m 10524.24u 1m 10524.26u 0
+                         10724.24u 0 10724.26u 1m)
RMARK  mark    0      1meg

* discharge-gate guides
* Breakpoints about every 2.5 ns from 0.15 to 0.45 us after each phase's end, where kapsi_ctl's
* delay turns the discharge gate on. These sources drive nothing.
VTG1   tg1     0      pulse(0 1 441.40u 2n 2n 3n 10n 30)
RTG1   tg1     0      1meg
VTG2   tg2     0      pulse(0 1 3677.40u 2n 2n 3n 10n 30)
RTG2   tg2     0      1meg
VTG3   tg3     0      pulse(0 1 6913.40u 2n 2n 3n 10n 30)
RTG3   tg3     0      1meg
VTG4   tg4     0      pulse(0 1 10474.40u 2n 2n 3n 10n 30)
RTG4   tg4     0      1meg
VTG5   tg5     0      pulse(0 1 10724.40u 2n 2n 3n 10n 30)
RTG5   tg5     0      1meg

* double layer emptied after each residual is read
* 1 S across it for 19 us (time constant 1 us); off, the source carries no current.
VERASE erase   0      pwl(0 0 3453u 0 3454u 1 3473u 1 3474u 0 6689u 0 6690u 1 6709u 1 6710u 0
+                         9950u 0 9951u 1 9970u 1 9971u 0)
BERASE dl      ret    i = v(erase) * (v(dl) - v(ret))

* host lines (vcore domain) through a driver's 1 kOhm
VRST   rst_s   0      pwl(0 0 5u 0 5.005u {vcore})
RRST   rst_s   rst_a  1k
VTRIG  trig_s  0      pwl(0 0 40u 0 40.005u {vcore} 50u {vcore} 50.005u 0
+                         3476u 0 3476.005u {vcore} 3486u {vcore} 3486.005u 0
+                         6712u 0 6712.005u {vcore} 6722u {vcore} 6722.005u 0
+                         9973u 0 9973.005u {vcore} 9983u {vcore} 9983.005u 0)
RTRIG  trig_s  trig_a 1k
VABORT abort_s 0      pwl(0 0 439.8u 0 439.805u {vcore} 440.8u {vcore} 440.805u 0
+                         3675.8u 0 3675.805u {vcore} 3676.8u {vcore} 3676.805u 0
+                         6936.8u 0 6936.805u {vcore} 6937.8u {vcore} 6937.805u 0)
RABORT abort_s abort_a 1k
VCODE  code_s  0      pwl(0 {vcore} 9000u {vcore} 9000.005u 0)
RCODE  code_s  code_a 1k
AIN    [rst_a trig_a abort_a code_a] [rst_n trig abort code_hi] ain_bridge
.model ain_bridge adc_bridge in_low={vcore/2} in_high={vcore/2}

* sequencer: code bits 5..1 from code_hi, bit 0 high, full range, cathodic first, TG open in
* idle, default counts
ALO    lo  tie0
AHI    hi  tie1
.model tie0 d_pulldown
.model tie1 d_pullup
ASEQ   [clk rst_n trig abort lo lo
+       code_hi code_hi code_hi code_hi code_hi hi lo
+       lo lo hi lo lo hi lo hi hi lo lo
+       lo lo lo hi hi lo lo hi lo lo lo
+       lo lo lo lo lo hi hi lo lo hi lo
+       lo hi hi hi hi hi lo hi lo lo lo]
+      [q5 q4 q3 q2 q1 q0 qrng qcath qanod qdis qbusy] kapsi_seq
.model kapsi_seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/kapsi_seq_bench.vvp"]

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
.control
save v(el) v(dl) v(ret) v(cath) v(anod) v(dis) v(erase)
tran 0.4u 10728u 0 0.4u
* current into the channel: positive while it sinks (cathodic)
let i_el = (v(dl) - v(el)) / 10k
wrdata sequence.txt i_el v(el) v(ret) v(cath) v(anod) v(dis) v(erase)
.endc
.end
