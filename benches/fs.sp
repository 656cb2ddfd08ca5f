* KAPSI fs bench: code 63 full-scale current of each phase after settle
* ----------------------------------------------------------------------------
* fs.sp   full-scale sink and source current at code 63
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

* code 63 and phases from vcore-domain drivers: full range, settle 100 us, sink 100 us, gap,
* source 100 us; then the low range, settle 50 us, sink and source again
VC     code_s  0      {vcore}
RC0    code_s  c0     2k
RC1    code_s  c1     2k
RC2    code_s  c2     2k
RC3    code_s  c3     2k
RC4    code_s  c4     2k
RC5    code_s  c5     2k
VCATH  cath_s  0      pwl(0 0 100u 0 100.002u {vcore} 200u {vcore} 200.002u 0
+                         410u 0 410.002u {vcore} 510u {vcore} 510.002u 0)
RCATH  cath_s  cath   2k
VANOD  anod_s  0      pwl(0 0 250u 0 250.002u {vcore} 350u {vcore} 350.002u 0
+                         560u 0 560.002u {vcore} 660u {vcore} 660.002u 0)
RANOD  anod_s  anod   2k
VDIS   dis_s   0      pwl(0 {vcore} 95u {vcore} 95.002u 0)
RDIS   dis_s   dis    2k
VRNG   rng_s   0      pwl(0 0 360u 0 360.002u {vcore})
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
save v(el) v(dl) v(xdut.loop_n) v(xdut.loop_p)
tran 0.5u 670u 0 1u
let i_el = (v(dl) - v(el)) / 10k

* currents over the last 20 us of each phase
meas tran i_sink avg i_el from=180u to=199u
meas tran i_source avg i_el from=330u to=349u
meas tran i_sink_low avg i_el from=490u to=509u
meas tran i_source_low avg i_el from=640u to=659u
let i63_sink_ua = i_sink * 1e6
let i63_source_ua = -i_source * 1e6
let i63_low_sink_ua = i_sink_low * 1e6
let i63_low_source_ua = -i_source_low * 1e6
echo "i63_sink_ua = $&i63_sink_ua"
echo "i63_source_ua = $&i63_source_ua"
echo "i63_low_sink_ua = $&i63_low_sink_ua"
echo "i63_low_source_ua = $&i63_low_source_ua"

* op-amp outputs parked (just before the phase) against active (end of the phase)
meas tran amp_n_park find v(xdut.loop_n) at=99u
meas tran amp_n_on find v(xdut.loop_n) at=199u
meas tran amp_p_park find v(xdut.loop_p) at=249u
meas tran amp_p_on find v(xdut.loop_p) at=349u
meas tran amp_n_park_low find v(xdut.loop_n) at=409u
meas tran amp_n_on_low find v(xdut.loop_n) at=509u
meas tran amp_p_park_low find v(xdut.loop_p) at=559u
meas tran amp_p_on_low find v(xdut.loop_p) at=659u
let park_sink_mv = 1000 * (amp_n_park - amp_n_on)
let park_source_mv = 1000 * (amp_p_park - amp_p_on)
let park_low_sink_mv = 1000 * (amp_n_park_low - amp_n_on_low)
let park_low_source_mv = 1000 * (amp_p_park_low - amp_p_on_low)
echo "park_sink_mv = $&park_sink_mv"
echo "park_source_mv = $&park_source_mv"
echo "park_low_sink_mv = $&park_low_sink_mv"
echo "park_low_source_mv = $&park_low_source_mv"
.endc
.end
