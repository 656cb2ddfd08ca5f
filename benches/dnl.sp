* KAPSI dnl bench: DC transfer of both polarities over 64 codes
* ----------------------------------------------------------------------------
* dnl.sp   DC sweep over the 64 codes, sink then source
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

* electrode with its double layer discharged
REL    el      ret    10k

* code bits as DC drivers: VCODE is swept over 0..63 and each bit follows it
VCODE  code    0      0
BC0    c0_s    0      v = {vcore} * (floor((v(code) + 0.25) / 1)  - 2 * floor((v(code) + 0.25) / 2))
BC1    c1_s    0      v = {vcore} * (floor((v(code) + 0.25) / 2)  - 2 * floor((v(code) + 0.25) / 4))
BC2    c2_s    0      v = {vcore} * (floor((v(code) + 0.25) / 4)  - 2 * floor((v(code) + 0.25) / 8))
BC3    c3_s    0      v = {vcore} * (floor((v(code) + 0.25) / 8)  - 2 * floor((v(code) + 0.25) / 16))
BC4    c4_s    0      v = {vcore} * (floor((v(code) + 0.25) / 16) - 2 * floor((v(code) + 0.25) / 32))
BC5    c5_s    0      v = {vcore} * (floor((v(code) + 0.25) / 32) - 2 * floor((v(code) + 0.25) / 64))
RC0    c0_s    c0     2k
RC1    c1_s    c1     2k
RC2    c2_s    c2     2k
RC3    c3_s    c3     2k
RC4    c4_s    c4     2k
RC5    c5_s    c5     2k
VCATH  cath_s  0      {vcore}
RCATH  cath_s  cath   2k
VANOD  anod_s  0      0
RANOD  anod_s  anod   2k
VDIS   dis_s   0      0
RDIS   dis_s   dis    2k
VRNG   rng_s   0      0
RRNG   rng_s   rng    2k
VEN    en_s    0      {vdd}
REN    en_s    en     1k

XDUT   vdd 0 vcore ibias ret el en c0 c1 c2 c3 c4 c5 rng cath anod dis  kapsi_channel

.option reltol=1e-5 rshunt=1e12
* rshunt 1 TOhm at each node: the code-0 operating point went to NaN without it (see the pulse bench)
.control
* one DC sweep per polarity; each file holds the current into the electrode against the code
dc vcode 0 63 1
let sink = (v(ret) - v(el)) / 10k
wrdata dnl_sink.txt sink
alter vcath dc = 0
let vcv = v(vcore_s)[0]
alter vanod dc = $&vcv
dc vcode 0 63 1
let source = (v(el) - v(ret)) / 10k
wrdata dnl_source.txt source
.endc
.end
