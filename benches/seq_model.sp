* KAPSI sequencer bench on the channel model: orders, ranges, codes, aborts, reset, busy writes
* ----------------------------------------------------------------------------
* seq_model.sp   sequencer under d_cosim driving the Verilog-A channel
* ----------------------------------------------------------------------------

* supplies and return
VDD    vdd_s   0      {vdd}
RDD    vdd_s   vdd    1
VCORE  vcore_s 0      {vcore}
RCORE  vcore_s vcore  10
VRET   ret_s   0      {vdd/2}
RRET   ret_s   ret    100

* The model's vss pin returns through VSNK, so that its current is the sink phase alone. The
* bias current returns to that pin inside the loop and stays out of it.
VSNK   vss     0      0
IBIAS  vss     ibias  5u
RBIAS  vss     ibias  1g

* electrode, double layer discharged at the start
REL    el      dl     10k
CDL    dl      ret    1u
.ic v(dl)={vdd/2}

* clock (vcore domain, 1 MHz) through a driver's 1 kOhm, rising at 0.25 us + k us
* A pulse source, not the sine of the transistor benches: its corners are breakpoints, so every
* edge is seen where it falls and each phase lasts its count, and the model costs little per
* time point.
VCLK   clk_s   0      pulse(0 {vcore} 0.25u 5n 5n 0.495u 1u)
RCLK   clk_s   clk_a  1k
ACLK   [clk_a] [clk] ain_bridge

* ---------------------------------------------------------------------------
* host lines (vcore domain) through a driver's 1 kOhm
* ---------------------------------------------------------------------------
* Host edges fall at whole microseconds, between clock edges. code = 42 codea + 21 codeb, and
* long and short select the count sets (settle / phase / gap / discharge in us: short 20 / 50 /
* 10 / 100, default 300 / 200 / 50 / 1000) and are driven as a pair. The post script reads every
* setting from these lines at each clock edge, so a change here needs none there. The reset and
* each abort discharge for three passes of t_dis (3 ms after reset).
*   trig    code  range  first   hold  counts   case
*   3010    63    full   cath    0     short    settle from reset
*   3250    63    full   anod    1     short    no settle, TG held in idle, trig at 3400 ignored
*   3470    21    low    cath    0     short
*   3710    42    low    anod    0     short
*   3950    21    full   cath    0     short    abort at 3960 in SETTLE
*   4270    21    full   cath    0     short    abort at 4295 in FIRST
*   4600    21    full   anod    0     short    abort at 4655 in GAP
*   4960    21    full   cath    0     short    abort at 5045 in SECOND
*   5350    21    full   anod    0     short    abort at 5500 in DISCH (no effect)
*   5570    42    full   cath    0     short    reset from 5610 to 5615 in FIRST
*   8620    63    full   cath    0     short    code 42, anodic first, default counts written at 8660
*   8860    42    full   anod    0     default  the settings written at 8660
* The aborted pulses leave 0.83, -1.67 and 0.83 nC on the double layer, which cancel. The reset
* leaves 1.25 nC, which the last two pulses' residuals carry.
VRST   rst_s   0      pwl(0 0 5u 0 5.005u {vcore} 5610u {vcore} 5610.005u 0 5615u 0 5615.005u {vcore})
VTRIG  trig_s  0      pwl(0 0
+                         3010u 0 3010.005u {vcore} 3020u {vcore} 3020.005u 0
+                         3250u 0 3250.005u {vcore} 3260u {vcore} 3260.005u 0
+                         3400u 0 3400.005u {vcore} 3410u {vcore} 3410.005u 0
+                         3470u 0 3470.005u {vcore} 3480u {vcore} 3480.005u 0
+                         3710u 0 3710.005u {vcore} 3720u {vcore} 3720.005u 0
+                         3950u 0 3950.005u {vcore} 3960u {vcore} 3960.005u 0
+                         4270u 0 4270.005u {vcore} 4280u {vcore} 4280.005u 0
+                         4600u 0 4600.005u {vcore} 4610u {vcore} 4610.005u 0
+                         4960u 0 4960.005u {vcore} 4970u {vcore} 4970.005u 0
+                         5350u 0 5350.005u {vcore} 5360u {vcore} 5360.005u 0
+                         5570u 0 5570.005u {vcore} 5580u {vcore} 5580.005u 0
+                         8620u 0 8620.005u {vcore} 8630u {vcore} 8630.005u 0
+                         8860u 0 8860.005u {vcore} 8870u {vcore} 8870.005u 0)
VABORT abort_s 0      pwl(0 0
+                         3960u 0 3960.005u {vcore} 3961u {vcore} 3961.005u 0
+                         4295u 0 4295.005u {vcore} 4296u {vcore} 4296.005u 0
+                         4655u 0 4655.005u {vcore} 4656u {vcore} 4656.005u 0
+                         5045u 0 5045.005u {vcore} 5046u {vcore} 5046.005u 0
+                         5500u 0 5500.005u {vcore} 5501u {vcore} 5501.005u 0)
VCODEA codea_s 0      pwl(0 {vcore} 3465u {vcore} 3465.005u 0 3705u 0 3705.005u {vcore}
+                         3945u {vcore} 3945.005u 0 5565u 0 5565.005u {vcore})
VCODEB codeb_s 0      pwl(0 {vcore} 3705u {vcore} 3705.005u 0 3945u 0 3945.005u {vcore}
+                         5565u {vcore} 5565.005u 0 8617u 0 8617.005u {vcore}
+                         8660u {vcore} 8660.005u 0)
VLOW   low_s   0      pwl(0 0 3465u 0 3465.005u {vcore} 3945u {vcore} 3945.005u 0)
VANOD1 anod1_s 0      pwl(0 0 3245u 0 3245.005u {vcore} 3465u {vcore} 3465.005u 0
+                         3705u 0 3705.005u {vcore} 3945u {vcore} 3945.005u 0
+                         4598u 0 4598.005u {vcore} 4958u {vcore} 4958.005u 0
+                         5348u 0 5348.005u {vcore} 5565u {vcore} 5565.005u 0
+                         8660u 0 8660.005u {vcore})
VHOLD  hold_s  0      pwl(0 0 3245u 0 3245.005u {vcore} 3465u {vcore} 3465.005u 0)
VLONG  long_s  0      pwl(0 0 8660u 0 8660.005u {vcore})
VSHORT short_s 0      pwl(0 {vcore} 8660u {vcore} 8660.005u 0)
RRST   rst_s   rst_a   1k
RTRIG  trig_s  trig_a  1k
RABORT abort_s abort_a 1k
RCODEA codea_s codea_a 1k
RCODEB codeb_s codeb_a 1k
RLOW   low_s   low_a   1k
RANOD1 anod1_s anod1_a 1k
RHOLD  hold_s  hold_a  1k
RLONG  long_s  long_a  1k
RSHORT short_s short_a 1k
AIN    [rst_a trig_a abort_a codea_a codeb_a low_a anod1_a hold_a long_a short_a]
+      [rst_n trig abort codea codeb low anod1 hold long short] ain_bridge
.model ain_bridge adc_bridge in_low={vcore/2} in_high={vcore/2}

* ---------------------------------------------------------------------------
* sequencer
* ---------------------------------------------------------------------------
* counts, msb first     default       short
* t_settle              300           20
* t_phase               200           50
* t_gap                 50            10
* t_dis                 1000          100
ALO    lo  tie0
AHI    hi  tie1
.model tie0 d_pulldown
.model tie1 d_pullup
ASEQ   [clk rst_n trig abort anod1 hold
+       codea codeb codea codeb codea codeb low
+       lo lo long lo lo long short long hi lo lo
+       lo lo lo long long short short long lo short lo
+       lo lo lo lo lo long long short lo hi lo
+       lo long long long hi hi lo long short lo lo]
+      [q5 q4 q3 q2 q1 q0 qrng qcath qanod qdis qbusy] kapsi_seq
.model kapsi_seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/kapsi_seq.vvp"]

* sequencer outputs, with a standard cell's edges and drive; busy only to the record
AOUT   [q0 q1 q2 q3 q4 q5 qrng qcath qanod qdis qbusy]
+      [d0 d1 d2 d3 d4 d5 drng dcath danod ddis busy] out_bridge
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

* ---------------------------------------------------------------------------
* channel model, default parameters (the ideal channel)
* ---------------------------------------------------------------------------
NDUT   vdd vss vcore ibias ret el en c0 c1 c2 c3 c4 c5 rng cath anod dis  kapsi_ideal
.model kapsi_ideal kapsi_channel

* gear as in the channel benches; the model alone needs no looser abstol than 100 pA
.option method=gear reltol=1e-4 abstol=1e-10 rshunt=1e12
.control
save v(el) v(dl) v(ret) i(vdd) i(vsnk) v(cath) v(anod) v(dis) v(busy) v(clk_a) v(rst_a)
+    v(trig_a) v(abort_a) v(codea_a) v(codeb_a) v(low_a) v(anod1_a) v(hold_a) v(long_a)
+    v(short_a)
tran 0.2u 10615u 0 0.2u
* current into the channel, positive while it sinks (cathodic); phase current from the pins
let i_el = (v(dl) - v(el)) / 10k
let i_phase = i(vsnk) - i(vdd)
let v_dl = v(dl) - v(ret)
set wr_singlescale
wrdata seq_model.txt i_el i_phase v_dl v(cath) v(anod) v(dis) v(busy) v(clk_a) v(rst_a)
+      v(trig_a) v(abort_a) v(codea_a) v(codeb_a) v(low_a) v(anod1_a) v(hold_a) v(long_a)
+      v(short_a)
.endc
.end
