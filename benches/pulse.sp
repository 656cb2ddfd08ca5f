* KAPSI pulse bench: whole channel and sequencer, code 63, cathodic first
* ----------------------------------------------------------------------------
* pulse.sp   whole channel and sequencer through one pulse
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

* electrode
REL    el      dl     10k
CDL    dl      ret    1u
* the double layer starts discharged; without this the operating point leaves it at whatever the floating el settles to
.ic v(dl)={vdd/2}

* clock (vcore domain, 1 MHz) through a driver's 1 kOhm: a sine about the bridge threshold, so
* that the sequencer sees one edge per half period and the solver takes no breakpoint there.
* A pulse source's corners cost about 30 time points per clock period, and a purely digital
* clock (d_osc or a gated d_nand) stopped the solver at the first sequencer edge (see the
* failure notes). The 0.2 us step limit keeps every edge (half period 0.5 us) and puts it
* within 0.2 us of the ideal, 0.1 % of a 200 us phase.
VCLK   clk_s   0      sin({vcore/2} {vcore/2} 1meg 0.25u)
RCLK   clk_s   clk_a  1k
ACLK   [clk_a] [clk] ain_bridge

* reset and trigger (vcore domain) through real source impedance. The sequencer leaves reset
* through its 1 ms discharge, so trig comes after it.
VRST   rst_s   0      pwl(0 0 20u 0 20.005u {vcore})
RRST   rst_s   rst_a  1k
VTRIG  trig_s  0      pwl(0 0 1030u 0 1030.005u {vcore} 1040u {vcore} 1040.005u 0)
RTRIG  trig_s  trig_a 1k
AIN    [rst_a trig_a] [rst_n trig] ain_bridge
.model ain_bridge adc_bridge in_low={vcore/2} in_high={vcore/2}

* sequencer settings: code 63, full range, cathodic first, TG open in idle, default counts
ALO    lo  tie0
AHI    hi  tie1
.model tie0 d_pulldown
.model tie1 d_pullup
ASEQ   [clk rst_n trig lo lo lo
+       hi hi hi hi hi hi lo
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

.option method=gear reltol=1e-4 abstol=1e-10 rshunt=1e12
* abstol 100 pA: gear with the default 1 pA stalled at the discharge edge with the 1 uF load.
* rshunt 1 TOhm at each node (1.65 pA at mid-rail): at code 0 the DAC, the mirrors and their loops carry no current and the operating point went to NaN without it.
.control
save v(el) v(dl) v(ret) i(vdd) v(cath) v(anod) v(dis)
tran 0.2u 2800u 0 0.2u
* current into the channel: positive while it sinks (cathodic)
let i_el = (v(dl) - v(el)) / 10k
let i_dd = -i(vdd)
wrdata pulse.txt i_el v(el) v(ret) i_dd v(cath) v(anod) v(dis)
.endc
.end
