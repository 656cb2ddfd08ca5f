* KAPSI sequence bench: abort mid-phase at code 63, then a code-1 pulse after the code change
* ----------------------------------------------------------------------------
* sequence.sp   whole channel and sequencer: abort, discharge, low-code pulse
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
VCLK   clk_s   0      sin({vcore/2} {vcore/2} 1meg 0.25u)
RCLK   clk_s   clk_a  1k
ACLK   [clk_a] [clk] ain_bridge

* host lines (vcore domain) through a driver's 1 kOhm
* Times are the clock edges'; the solver shows each up to one 0.2 us step late. The reset
* discharge ends at 1004.25 us. Trig at 1005 us gives the settle, then the cathodic phase from
* 1306.25 us; abort is sampled at 1405.25 us alone, so the phase ends at 1406.25 us, 100 us in,
* and the 1 ms discharge ends with the TG opening at 2406.25 us. The code falls from 63 to 1 in
* that discharge; trig at 2417 us gives the settle, then phases from 2718.25 us and 2968.25 us,
* each 200 us, and the run stops once the anodic phase's current has fallen.
VRST   rst_s   0      pwl(0 0 5u 0 5.005u {vcore})
RRST   rst_s   rst_a  1k
VTRIG  trig_s  0      pwl(0 0 1005u 0 1005.005u {vcore} 1015u {vcore} 1015.005u 0
+                         2417u 0 2417.005u {vcore} 2427u {vcore} 2427.005u 0)
RTRIG  trig_s  trig_a 1k
VABORT abort_s 0      pwl(0 0 1404.8u 0 1404.805u {vcore} 1405.8u {vcore} 1405.805u 0)
RABORT abort_s abort_a 1k
VCODE  code_s  0      pwl(0 {vcore} 2000u {vcore} 2000.005u 0)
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
.model kapsi_seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/kapsi_seq.vvp"]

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

XDUT   vdd 0 vcore ibias ret el en c0 c1 c2 c3 c4 c5 rng cath anod dis  kapsi_channel

* solver settings of the pulse bench (abstol and rshunt: failure notes 10 and 11)
.option method=gear reltol=1e-4 abstol=1e-9 vntol=1e-5 rshunt=1e12
.control
save v(el) v(dl) v(ret) v(cath) v(anod) v(dis)
tran 0.2u 3172u 0 0.2u
* current into the channel: positive while it sinks (cathodic)
let i_el = (v(dl) - v(el)) / 10k
wrdata sequence.txt i_el v(el) v(ret) v(cath) v(anod) v(dis)
.endc
.end
