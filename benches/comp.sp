* KAPSI comp bench: code 63 current with 0.45 V across the output device
* ----------------------------------------------------------------------------
* comp.sp   compliance of each phase at code 63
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

* electrode forced: at the return, then 0.45 V from the rail that the phase works against
VEL    el_s    0      pwl(0 {vdd/2} 140u {vdd/2} 150u 0.45 200u 0.45 210u {vdd/2}
+                         290u {vdd/2} 300u {vdd-0.45} 350u {vdd-0.45})
REL    el_s    el     100

* code 63, sink 100..200 us, source 250..350 us
VC     code_s  0      {vcore}
RC0    code_s  c0     2k
RC1    code_s  c1     2k
RC2    code_s  c2     2k
RC3    code_s  c3     2k
RC4    code_s  c4     2k
RC5    code_s  c5     2k
VCATH  cath_s  0      pwl(0 0 100u 0 100.002u {vcore} 200u {vcore} 200.002u 0)
RCATH  cath_s  cath   2k
VANOD  anod_s  0      pwl(0 0 250u 0 250.002u {vcore} 350u {vcore} 350.002u 0)
RANOD  anod_s  anod   2k
VDIS   dis_s   0      pwl(0 {vcore} 95u {vcore} 95.002u 0)
RDIS   dis_s   dis    2k
VRNG   rng_s   0      0
RRNG   rng_s   rng    2k
VEN    en_s    0      {vdd}
REN    en_s    en     1k

XDUT   vdd 0 vcore ibias ret el en c0 c1 c2 c3 c4 c5 rng cath anod dis fault  kapsi_channel

.option method=gear reltol=1e-4 abstol=1e-9 vntol=1e-5 rshunt=1e12
* abstol 1 nA and vntol 10 uV: gear with the default 1 pA stalled at the discharge edge with the
* 1 uF load, and with 100 pA the channel with its phase watchdog stopped at single edges (failure
* notes). Currents read here are microamperes.
* rshunt 1 TOhm at each node (1.65 pA at mid-rail): at code 0 the DAC, the mirrors and their loops carry no current and the operating point went to NaN without it.
.control
save v(el) v(el_s)
tran 0.5u 350u 0 1u
let i_el = (v(el_s) - v(el)) / 100
meas tran i_sink_mid avg i_el from=130u to=139u
meas tran i_sink_low avg i_el from=190u to=199u
meas tran i_src_mid avg i_el from=280u to=289u
meas tran i_src_low avg i_el from=340u to=349u
let droop_sink_pct = 100 * abs(i_sink_low - i_sink_mid) / abs(i_sink_mid)
let droop_source_pct = 100 * abs(i_src_low - i_src_mid) / abs(i_src_mid)
echo "droop_sink_pct = $&droop_sink_pct"
echo "droop_source_pct = $&droop_source_pct"
.endc
.end
