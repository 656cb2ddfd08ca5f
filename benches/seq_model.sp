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
* 10 / 300, default 300 / 200 / 50 / 1000) and are driven as a pair. The post script reads every
* setting from these lines at each clock edge, so a change here needs none there.
*   trig    code  range  first   hold  counts   case
*   1010    63    full   cath    0     short    settle from reset
*   1450    63    full   anod    1     short    no settle, TG held in idle, trig at 1600 ignored
*   1870    21    low    cath    0     short
*   2310    42    low    anod    0     short
*   2750    21    full   cath    0     short    abort at 2760 in SETTLE
*   3070    21    full   cath    0     short    abort at 3095 in FIRST
*   3400    21    full   anod    0     short    abort at 3455 in GAP
*   3760    21    full   cath    0     short    abort at 3845 in SECOND
*   4150    21    full   anod    0     short    abort at 4400 in DISCH (no effect)
*   4570    42    full   cath    0     short    reset from 4610 to 4615 in FIRST
*   5620    63    full   cath    0     short    code 42, anodic first, default counts written at 5660
*   6060    42    full   anod    0     default  the settings written at 5660
* The aborted pulses leave 0.83, -1.67 and 0.83 nC on the double layer, which cancel. The reset
* leaves 1.25 nC, which the last two pulses' residuals carry.
VRST   rst_s   0      pwl(0 0 5u 0 5.005u {vcore} 4610u {vcore} 4610.005u 0 4615u 0 4615.005u {vcore})
VTRIG  trig_s  0      pwl(0 0
+                         1010u 0 1010.005u {vcore} 1020u {vcore} 1020.005u 0
+                         1450u 0 1450.005u {vcore} 1460u {vcore} 1460.005u 0
+                         1600u 0 1600.005u {vcore} 1610u {vcore} 1610.005u 0
+                         1870u 0 1870.005u {vcore} 1880u {vcore} 1880.005u 0
+                         2310u 0 2310.005u {vcore} 2320u {vcore} 2320.005u 0
+                         2750u 0 2750.005u {vcore} 2760u {vcore} 2760.005u 0
+                         3070u 0 3070.005u {vcore} 3080u {vcore} 3080.005u 0
+                         3400u 0 3400.005u {vcore} 3410u {vcore} 3410.005u 0
+                         3760u 0 3760.005u {vcore} 3770u {vcore} 3770.005u 0
+                         4150u 0 4150.005u {vcore} 4160u {vcore} 4160.005u 0
+                         4570u 0 4570.005u {vcore} 4580u {vcore} 4580.005u 0
+                         5620u 0 5620.005u {vcore} 5630u {vcore} 5630.005u 0
+                         6060u 0 6060.005u {vcore} 6070u {vcore} 6070.005u 0)
VABORT abort_s 0      pwl(0 0
+                         2760u 0 2760.005u {vcore} 2761u {vcore} 2761.005u 0
+                         3095u 0 3095.005u {vcore} 3096u {vcore} 3096.005u 0
+                         3455u 0 3455.005u {vcore} 3456u {vcore} 3456.005u 0
+                         3845u 0 3845.005u {vcore} 3846u {vcore} 3846.005u 0
+                         4400u 0 4400.005u {vcore} 4401u {vcore} 4401.005u 0)
VCODEA codea_s 0      pwl(0 {vcore} 1865u {vcore} 1865.005u 0 2305u 0 2305.005u {vcore}
+                         2745u {vcore} 2745.005u 0 4565u 0 4565.005u {vcore})
VCODEB codeb_s 0      pwl(0 {vcore} 2305u {vcore} 2305.005u 0 2745u 0 2745.005u {vcore}
+                         4565u {vcore} 4565.005u 0 5617u 0 5617.005u {vcore}
+                         5660u {vcore} 5660.005u 0)
VLOW   low_s   0      pwl(0 0 1865u 0 1865.005u {vcore} 2745u {vcore} 2745.005u 0)
VANOD1 anod1_s 0      pwl(0 0 1445u 0 1445.005u {vcore} 1865u {vcore} 1865.005u 0
+                         2305u 0 2305.005u {vcore} 2745u {vcore} 2745.005u 0
+                         3398u 0 3398.005u {vcore} 3758u {vcore} 3758.005u 0
+                         4148u 0 4148.005u {vcore} 4565u {vcore} 4565.005u 0
+                         5660u 0 5660.005u {vcore})
VHOLD  hold_s  0      pwl(0 0 1445u 0 1445.005u {vcore} 1865u {vcore} 1865.005u 0)
VLONG  long_s  0      pwl(0 0 5660u 0 5660.005u {vcore})
VSHORT short_s 0      pwl(0 {vcore} 5660u {vcore} 5660.005u 0)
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
* t_dis                 1000          300
ALO    lo  tie0
AHI    hi  tie1
.model tie0 d_pulldown
.model tie1 d_pullup
ASEQ   [clk rst_n trig abort anod1 hold
+       codea codeb codea codeb codea codeb low
+       lo lo long lo lo long short long hi lo lo
+       lo lo lo long long short short long lo short lo
+       lo lo lo lo lo long long short lo hi lo
+       lo long hi long long hi lo hi short lo lo]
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
tran 0.2u 7815u 0 0.2u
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
