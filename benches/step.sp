* KAPSI step bench: output settling after a 0.5 V step of the electrode near the knee
* ----------------------------------------------------------------------------
* step.sp   code 63, electrode stepped 0.5 V toward the active rail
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

* electrode forced through 100 Ohm: 0.95 V from the active rail, then a 0.5 V step in 0.1 us
* to 0.45 V from it, held 500 us; sink first, then source
VEL    el_s    0      pwl(0 0.95 200u 0.95 200.1u 0.45 700u 0.45 710u {vdd/2}
+                         740u {vdd-0.95} 850u {vdd-0.95} 850.1u {vdd-0.45} 1350u {vdd-0.45})
REL    el_s    el     100

* code 63, full range, sink 100..700 us, source 750..1350 us
VC     code_s  0      {vcore}
RC0    code_s  c0     2k
RC1    code_s  c1     2k
RC2    code_s  c2     2k
RC3    code_s  c3     2k
RC4    code_s  c4     2k
RC5    code_s  c5     2k
VCATH  cath_s  0      pwl(0 0 100u 0 100.002u {vcore} 700u {vcore} 700.002u 0)
RCATH  cath_s  cath   2k
VANOD  anod_s  0      pwl(0 0 750u 0 750.002u {vcore} 1350u {vcore} 1350.002u 0)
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
* rshunt 1 TOhm at each node: the code-0 operating point went to NaN without it.
* Sparse 1.3, not the configuration's KLU: with KLU the operating point at ss_cold found a
* singular matrix at a gate node of the extracted stage and failed (failure note 54).
.option sparse
.control
save v(el) v(el_s)
tran 0.5u 1350u 0 0.5u
let i_el = (v(el_s) - v(el)) / 100
wrdata step.txt i_el
.endc
.end
