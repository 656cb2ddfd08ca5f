* KAPSI pulse bench: whole channel and sequencer, code 63, cathodic first
* ----------------------------------------------------------------------------
* pulse.sp   whole channel and sequencer through three pulses
* ----------------------------------------------------------------------------
.include ../cells/kapsi_stage.spice
.include ../cells/kapsi_channel.spice

* One reset and three pulses at code 63: a short full-range pulse (50 us phases, 20 us gap,
* 10 us discharge), the pulse of 200 us phases, 50 us gap and 1 ms discharge, and a short
* low-range pulse. The short pulse takes the 300 us settle from code 0, so the long one needs
* none. The range change before the low-range pulse moves no reference level, only the range
* switches' charge, so its settle is 50 us: a hand-run deck read the same low-range peaks
* (within 0.02 %) and phase charges after 50 and 300 us at ff_hot. Its discharge is not run.
* The sequencer is its bench build (Makefile), whose discharge out of reset is 30 cycles: the
* double layer starts discharged, and the 30 ms reset discharge is the sequencer's own bench's
* case. The long pulse's 1 ms discharge is the residual row's case. The short gaps and
* discharge leave the 10 us after each phase that its charge is integrated over.

* supplies and return
VDD    vdd_s   0      {vdd}
RDD    vdd_s   vdd    1
VCORE  vcore_s 0      {vcore}
RCORE  vcore_s vcore  10
VRET   ret_s   0      {vdd/2}
RRET   ret_s   ret    100
IBIAS  0       ibias  5u
RBIAS  0       ibias  1g

* electrode, pad and lead
* The analog pad's padres pin holds 12 to 15 pF (sg13g2_IOPadAnalog in the kit's IO library,
* sg13g2_io_typ_1p2V_3p3V_25C.lib). The low end is taken and no lead is added, an assumption:
* more capacitance on el slows the phase edges and lowers their peak, but kapsi_ctl holds the
* discharge gate off for 0.3 us after a phase, two time constants of 10 kOhm and 15 pF, so a
* lead's charge would partly go to ret instead of through the electrode.
REL    el      dl     10k
CDL    dl      ret    1u
CPAD   el      0      12p
* the double layer starts discharged; without this the operating point leaves it at whatever the floating el settles to
.ic v(dl)={vdd/2}

* clock (vcore domain, 1 MHz) through a driver's 1 kOhm: a sine about the bridge threshold, so
* that the sequencer sees one edge per half period and the solver takes no breakpoint there.
* A pulse source's corners cost about 30 time points per clock period, and a purely digital
* clock (d_osc or a gated d_nand) stopped the solver at the first sequencer edge (see the
* failure notes). The 0.4 us step limit keeps every edge (half period 0.5 us), each seen at
* the first time point past it. At 0.4 us the solver once stopped at discharge gate edges,
* before the guides below; with them every corner reads as at 0.2 us (within 0.01 pC of
* overcharge and 0.0003 % of charge, hand runs at the five corners), in 18 % less time.
VCLK   clk_s   0      sin({vcore/2} {vcore/2} 1meg 0.25u)
RCLK   clk_s   clk_a  1k
ACLK   [clk_a] [clk] ain_bridge

* phase edge marks
* Breakpoints 10 ns either side of each clock edge that starts or ends a phase, so that the
* sequencer sees those edges within a few ns and each phase lasts its count. Without them an
* edge is seen up to one step late, and the short phases came out 49.85 to 50.15 us long.
VMARK  mark    0      pwl(0 0
+                         381.24u 0 381.26u 1m 431.24u 1m 431.26u 0
+                         451.24u 0 451.26u 1m 501.24u 1m 501.26u 0
+                         516.24u 0 516.26u 1m 716.24u 1m 716.26u 0
+                         766.24u 0 766.26u 1m 966.24u 1m 966.26u 0
+                         2021.24u 0 2021.26u 1m 2071.24u 1m 2071.26u 0
+                         2091.24u 0 2091.26u 1m 2141.24u 1m 2141.26u 0)
RMARK  mark    0      1meg

* discharge-gate guides
* Breakpoints about every 2.5 ns from 0.15 to 0.45 us after each phase's end, where kapsi_ctl's
* delay turns the discharge gate on (0.26 to 0.36 us over the corners): with the step control
* alone the run stopped there at ff_cold (failure notes). These sources drive nothing.
VTG1   tg1     0      pulse(0 1 431.4u 2n 2n 3n 10n 30)
RTG1   tg1     0      1meg
VTG2   tg2     0      pulse(0 1 501.4u 2n 2n 3n 10n 30)
RTG2   tg2     0      1meg
VTG3   tg3     0      pulse(0 1 716.4u 2n 2n 3n 10n 30)
RTG3   tg3     0      1meg
VTG4   tg4     0      pulse(0 1 966.4u 2n 2n 3n 10n 30)
RTG4   tg4     0      1meg
VTG5   tg5     0      pulse(0 1 2071.4u 2n 2n 3n 10n 30)
RTG5   tg5     0      1meg
VTG6   tg6     0      pulse(0 1 2141.4u 2n 2n 3n 10n 30)
RTG6   tg6     0      1meg

* reset, triggers and settings (vcore domain) through real source impedance. The sequencer
* leaves reset through its 30-cycle discharge by 51 us; the first trig comes at 80 us, which
* leaves the supply at code 0 (TG on) a window before the settle, and each later
* trig comes after the pulse before it has ended its discharge. long selects the long pulse's
* counts and short the short pulses', both latched at each trig; low selects the low range
* and its short settle, full the first settle.
VRST   rst_s   0      pwl(0 0 20u 0 20.005u {vcore})
RRST   rst_s   rst_a  1k
VTRIG  trig_s  0      pwl(0 0 80u 0 80.005u {vcore} 90u {vcore} 90.005u 0
+                         515u 0 515.005u {vcore} 525u {vcore} 525.005u 0
+                         1970u 0 1970.005u {vcore} 1980u {vcore} 1980.005u 0)
RTRIG  trig_s  trig_a 1k
VLONG  long_s  0      pwl(0 0 500u 0 500.005u {vcore} 1960u {vcore} 1960.005u 0)
RLONG  long_s  long_a 1k
VSHORT shrt_s  0      pwl(0 {vcore} 500u {vcore} 500.005u 0 1960u 0 1960.005u {vcore})
RSHORT shrt_s  shrt_a 1k
VLOW   low_s   0      pwl(0 0 1960u 0 1960.005u {vcore})
RLOW   low_s   low_a  1k
VFULL  full_s  0      pwl(0 {vcore} 1960u {vcore} 1960.005u 0)
RFULL  full_s  full_a 1k
AIN    [rst_a trig_a long_a shrt_a low_a full_a] [rst_n trig long short low full] ain_bridge
.model ain_bridge adc_bridge in_low={vcore/2} in_high={vcore/2}

* sequencer settings: code 63, cathodic first, TG open in idle; the last input is the channel's
* fault, read as the other vcore lines are
* counts, msb first     long          short
* t_phase               200           50
* t_gap                 50            20
* t_dis                 1000          10
* t_settle              300 (full)    50 (low)
ALO    lo  tie0
AHI    hi  tie1
.model tie0 d_pulldown
.model tie1 d_pullup
ASEQ   [clk rst_n trig lo lo lo
+       hi hi hi hi hi hi low
+       lo lo full lo lo hi low full full low lo
+       lo lo lo long long short short long lo short lo
+       lo lo lo lo lo long hi lo short long lo
+       lo long long long long long lo hi lo short lo
+       fault_d]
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

* the channel's safe-state output (vcore level) into the sequencer's fault input, as in the
* product
AFLT   [fault] [fault_d] ain_bridge

.option method=gear reltol=1e-4 abstol=1e-9 vntol=1e-5 rshunt=1e12
* abstol 1 nA and vntol 10 uV: gear with the default 1 pA stalled at the discharge edge with the
* 1 uF load, and with 100 pA the channel with its phase watchdog stopped at single edges (failure
* notes). Currents read here are microamperes.
* rshunt 1 TOhm at each node (1.65 pA at mid-rail): at code 0 the DAC, the mirrors and their loops carry no current and the operating point went to NaN without it.
.control
let vdd_nom = @vdd[dc]
set vdd_nom = "$&vdd_nom"
save v(el) v(dl) v(ret) i(vdd) v(cath) v(anod) v(dis) v(xdut.en_g)
tran 0.4u 2154u 0 0.4u
* the watchdog never trips on a pulse: 1 if its output ever fell below half of VDD from the first
* trig on (the safe-state latch may come up set from the operating point, the safe state at
* power-up, and the reset's discharge clears it by 51 us)
meas tran en_g_min min v(xdut.en_g) from=80u to=2154u
let guard_trips = en_g_min lt ($vdd_nom / 2)
echo "guard_trips = $&guard_trips"
* current into the channel: positive while it sinks (cathodic)
let i_el = (v(dl) - v(el)) / 10k
let i_dd = -i(vdd)
wrdata pulse.txt i_el v(el) v(ret) i_dd v(cath) v(anod) v(dis)
.endc
.end
