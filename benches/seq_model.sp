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

* clock (vcore domain, 1 MHz), rising at 0.25 us + k us
* A digital oscillator, not an analog source through a bridge: the analog solver then takes no
* time point at its edges, and the run with its six 30 ms discharges over 183 515 clock periods
* takes 27 737 points at tt, where the four corners of a pulse source would be breakpoints in
* every period.
* Its events go to seq_model_clk.txt, from which the post script takes the edges. VFCLK is its
* control input, on which it runs at 1 MHz at any level from 0 to 2 V.
VFCLK  fclk    0      1
ACLK   fclk    clk    clock_1mhz
.model clock_1mhz d_osc cntl_array=[0 2] freq_array=[1e6 1e6] duty_cycle=0.5 init_phase=90
+      rise_delay=1n fall_delay=1n

* ---------------------------------------------------------------------------
* host lines (vcore domain) through a driver's 1 kOhm
* ---------------------------------------------------------------------------
* Host edges fall at whole microseconds, between clock edges. code = 42 codea + 21 codeb, and
* long and short select the count sets (settle / phase / gap / discharge in us: short 20 / 50 /
* 10 / 100, default 300 / 200 / 50 / 1000) and are driven as a pair. The post script reads every
* setting from these lines at each clock edge, so a change here needs none there. The reset and
* each abort discharge for a fixed 30 ms (30000 cycles, whatever t_dis), and the gate stays on
* after it until the next trig, which comes about 10 us after that discharge ends; the pulse
* after an abort or the reset settles, whatever its code.
*   trig     code  range  first   hold  counts   case
*   30010    63    full   cath    0     short    settle from reset
*   30250    63    full   anod    1     short    no settle, TG held in idle, trig at 30400 ignored
*   30470    21    low    cath    0     short
*   30710    42    low    anod    0     short
*   30950    21    full   cath    0     short    abort at 30960 in SETTLE
*   60970    21    full   cath    0     short    abort at 61015 in FIRST
*   91025    21    full   anod    0     short    abort at 91100 in GAP
*   121110   21    full   cath    0     short    abort at 121215 in SECOND
*   151225   21    full   anod    0     short    abort at 151395 in DISCH (no effect)
*   151465   42    full   cath    0     short    reset from 151505 to 151510 in FIRST
*   181520   63    full   cath    0     short    code 42, anodic first, default counts at 181560
*   181760   42    full   anod    0     default  the settings written at 181560
* The aborts in FIRST, GAP and SECOND leave 0.83, -1.67 and 0.83 nC (cathodic positive) on the
* double layer and the reset 1.25 nC; the record at tt shows each discharged to 5.7 % in its
* 30 ms (tau 10.6 ms with the model's 500 Ohm gate).
VRST   rst_s   0      pwl(0 0 5u 0 5.005u {vcore} 151505u {vcore} 151505.005u 0 151510u 0
+                         151510.005u {vcore})
VTRIG  trig_s  0      pwl(0 0
+                         30010u 0 30010.005u {vcore} 30020u {vcore} 30020.005u 0
+                         30250u 0 30250.005u {vcore} 30260u {vcore} 30260.005u 0
+                         30400u 0 30400.005u {vcore} 30410u {vcore} 30410.005u 0
+                         30470u 0 30470.005u {vcore} 30480u {vcore} 30480.005u 0
+                         30710u 0 30710.005u {vcore} 30720u {vcore} 30720.005u 0
+                         30950u 0 30950.005u {vcore} 30960u {vcore} 30960.005u 0
+                         60970u 0 60970.005u {vcore} 60980u {vcore} 60980.005u 0
+                         91025u 0 91025.005u {vcore} 91035u {vcore} 91035.005u 0
+                         121110u 0 121110.005u {vcore} 121120u {vcore} 121120.005u 0
+                         151225u 0 151225.005u {vcore} 151235u {vcore} 151235.005u 0
+                         151465u 0 151465.005u {vcore} 151475u {vcore} 151475.005u 0
+                         181520u 0 181520.005u {vcore} 181530u {vcore} 181530.005u 0
+                         181760u 0 181760.005u {vcore} 181770u {vcore} 181770.005u 0)
VABORT abort_s 0      pwl(0 0
+                         30960u 0 30960.005u {vcore} 30961u {vcore} 30961.005u 0
+                         61015u 0 61015.005u {vcore} 61016u {vcore} 61016.005u 0
+                         91100u 0 91100.005u {vcore} 91101u {vcore} 91101.005u 0
+                         121215u 0 121215.005u {vcore} 121216u {vcore} 121216.005u 0
+                         151395u 0 151395.005u {vcore} 151396u {vcore} 151396.005u 0)
VCODEA codea_s 0      pwl(0 {vcore} 30465u {vcore} 30465.005u 0 30705u 0 30705.005u {vcore}
+                         30945u {vcore} 30945.005u 0 151460u 0 151460.005u {vcore})
VCODEB codeb_s 0      pwl(0 {vcore} 30705u {vcore} 30705.005u 0 30945u 0 30945.005u {vcore}
+                         151460u {vcore} 151460.005u 0 181517u 0 181517.005u {vcore}
+                         181560u {vcore} 181560.005u 0)
VLOW   low_s   0      pwl(0 0 30465u 0 30465.005u {vcore} 30945u {vcore} 30945.005u 0)
VANOD1 anod1_s 0      pwl(0 0 30245u 0 30245.005u {vcore} 30465u {vcore} 30465.005u 0
+                         30705u 0 30705.005u {vcore} 30945u {vcore} 30945.005u 0
+                         91023u 0 91023.005u {vcore} 121108u {vcore} 121108.005u 0
+                         151223u 0 151223.005u {vcore} 151460u {vcore} 151460.005u 0
+                         181560u 0 181560.005u {vcore})
VHOLD  hold_s  0      pwl(0 0 30245u 0 30245.005u {vcore} 30465u {vcore} 30465.005u 0)
VLONG  long_s  0      pwl(0 0 181560u 0 181560.005u {vcore})
VSHORT short_s 0      pwl(0 {vcore} 181560u {vcore} 181560.005u 0)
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
* inputs: clk rst_n trig abort anodic_first dis_hold, code_in and rng_in, the four counts msb
* first, then fault, tied low (the channel model has no safe-state latch)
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
+       lo long long long hi hi lo long short lo lo
+       lo]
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
save v(el) v(dl) v(ret) i(vdd) i(vsnk) v(cath) v(anod) v(dis) v(busy) v(rst_a)
+    v(trig_a) v(abort_a) v(codea_a) v(codeb_a) v(low_a) v(anod1_a) v(hold_a) v(long_a)
+    v(short_a)
* every edge of a line is a breakpoint, so the 10 us ceiling only bounds the steps in between
* (a 2 us ceiling read the same figures at tt, 100 908 points, in 30 to 40 % more CPU time)
tran 0.2u 183515u 0 10u
* current into the channel, positive while it sinks (cathodic); phase current from the pins
let i_el = (v(dl) - v(el)) / 10k
let i_phase = i(vsnk) - i(vdd)
let v_dl = v(dl) - v(ret)
eprint clk > seq_model_clk.txt
set wr_singlescale
wrdata seq_model.txt i_el i_phase v_dl v(cath) v(anod) v(dis) v(busy) v(rst_a) v(trig_a)
+      v(abort_a) v(codea_a) v(codeb_a) v(low_a) v(anod1_a) v(hold_a) v(long_a)
+      v(short_a)
.endc
.end
