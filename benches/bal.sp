* KAPSI bal bench: anodic against cathodic current at code 32
* ----------------------------------------------------------------------------
* bal.sp   phase balance at code 32, DC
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

* code 32, full range first
VLO    lo_s    0      0
VHI    hi_s    0      {vcore}
RC0    lo_s    c0     2k
RC1    lo_s    c1     2k
RC2    lo_s    c2     2k
RC3    lo_s    c3     2k
RC4    lo_s    c4     2k
RC5    hi_s    c5     2k
VCATH  cath_s  0      {vcore}
RCATH  cath_s  cath   2k
VANOD  anod_s  0      0
RANOD  anod_s  anod   2k
RDIS   lo_s    dis    2k
VRNG   rng_s   0      0
RRNG   rng_s   rng    2k
VEN    en_s    0      {vdd}
REN    en_s    en     1k

XDUT   vdd 0 vcore ibias ret el en c0 c1 c2 c3 c4 c5 rng cath anod dis fault  kapsi_channel

* phase watchdog held
* A phase held at DC trips the phase watchdog at once, since its timer has no other DC level.
* These readings stand for a phase inside the watchdog's limit, so its timer is held at VDD
* through 1 MOhm (5 mV below VDD at its 5 nA).
VGHOLD ghold_s 0      {vdd}
RGHOLD ghold_s xdut.xgrd.xtph.timer 1meg

* safe-state latch held clear
* With a phase held and no discharge request neither its set nor its clear acts, so the
* operating point could take either state, and a nodeset still let some mismatch draws come up
* set, with no phase current (failure note 64). 1 kOhm to vss holds its output low; the latch
* then settles clear, and the resistor carries no current.
RSHOLD xdut.xgrd.safe 0 1k

.option reltol=1e-5 rshunt=1e12
* rshunt 1 TOhm at each node: the code-0 operating point went to NaN without it (see the pulse bench)
* The direct Newton attempt stays before gmin stepping: without it one draw of 200 found no
* operating point (see the failure notes).
.control
* Figures are kept in variables: each op starts a new plot. Full range, then the low range.
op
let i_cath = (v(ret) - v(el)) / 10k
set i_cath = "$&i_cath"
let vcore_dc = v(vcore_s)
set vhigh = "$&vcore_dc"
alter vcath dc = 0
alter vanod dc = $vhigh
op
let i_anod = (v(el) - v(ret)) / 10k
set i_anod = "$&i_anod"
alter vrng dc = $vhigh
op
let i_anod_low = (v(el) - v(ret)) / 10k
set i_anod_low = "$&i_anod_low"
alter vanod dc = 0
alter vcath dc = $vhigh
op
let i_cath_low = (v(ret) - v(el)) / 10k

let bal_pct = 100 * ($i_anod - $i_cath) / (0.5 * ($i_anod + $i_cath))
let bal_low_pct = 100 * ($i_anod_low - i_cath_low) / (0.5 * ($i_anod_low + i_cath_low))
let i32_sink_ua = $i_cath * 1e6
let i32_source_ua = $i_anod * 1e6
let i32_low_sink_ua = i_cath_low * 1e6
let i32_low_source_ua = $i_anod_low * 1e6
echo "i32_sink_ua = $&i32_sink_ua"
echo "i32_source_ua = $&i32_source_ua"
echo "i32_low_sink_ua = $&i32_low_sink_ua"
echo "i32_low_source_ua = $&i32_low_source_ua"
echo "bal_pct = $&bal_pct"
echo "bal_low_pct = $&bal_low_pct"
.endc
.end
