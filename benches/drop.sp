* KAPSI drop bench: code 63 current against the voltage across the output, DC
* ----------------------------------------------------------------------------
* drop.sp   output current against drop, both phases and ranges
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

* electrode forced through 100 Ohm; the sweeps in .control move VEL
VEL    el_s    0      {vdd/2}
REL    el_s    el     100

* code 63, cathodic phase, full range; .control switches phase and range
VC     code_s  0      {vcore}
RC0    code_s  c0     2k
RC1    code_s  c1     2k
RC2    code_s  c2     2k
RC3    code_s  c3     2k
RC4    code_s  c4     2k
RC5    code_s  c5     2k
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

XDUT   vdd 0 vcore ibias ret el en c0 c1 c2 c3 c4 c5 rng cath anod dis fault  kapsi_channel

* phase watchdog held
* A phase held at DC trips the phase watchdog at once, since its timer has no other DC level.
* These points stand for a phase inside the watchdog's limit, as in the bal bench.
VGHOLD ghold_s 0      {vdd}
RGHOLD ghold_s xdut.xgrd.xtph.timer 1meg

* safe-state latch held clear
* With a phase held and no discharge request neither its set nor its clear acts, so the
* operating point could take either state, and a nodeset still let some mismatch draws come up
* set, with no phase current (failure note 64). 1 kOhm to vss holds its output low; the latch
* then settles clear, and the resistor carries no current.
RSHOLD xdut.xgrd.safe 0 1k

* rshunt 1 TOhm at each node, as in the other channel benches
.option reltol=1e-4 rshunt=1e12
.control
* Each sweep starts at the active rail (0 V for the sink, VDD for the source) and moves the
* electrode 1.0 V away from it in 5 mV steps, so each point starts from its neighbour's
* solution. Every file holds the current into the electrode pin for the sink (out of it for
* the source), the pin and supply levels, and the interlock's outputs, which must stay set.
let vc  = @vcore[dc]
let vs  = @vdd[dc]
let far = vs - 1.0
set vhigh = "$&vc"
set vsup  = "$&vs"
set vfar  = "$&far"
save v(el) v(el_s) v(vdd) v(xdut.son) v(xdut.aon) v(xdut.tg)

dc vel 0 1.0 5m
let i_out = (v(el_s) - v(el)) / 100
wrdata drop_sink.txt i_out v(el) v(vdd) v(xdut.son) v(xdut.aon) v(xdut.tg)

alter vcath dc = 0
alter vanod dc = $vhigh
dc vel $vsup $vfar -5m
let i_out = (v(el) - v(el_s)) / 100
wrdata drop_source.txt i_out v(el) v(vdd) v(xdut.son) v(xdut.aon) v(xdut.tg)

alter vrng dc = $vhigh
dc vel $vsup $vfar -5m
let i_out = (v(el) - v(el_s)) / 100
wrdata drop_low_source.txt i_out v(el) v(vdd) v(xdut.son) v(xdut.aon) v(xdut.tg)

alter vanod dc = 0
alter vcath dc = $vhigh
dc vel 0 1.0 5m
let i_out = (v(el_s) - v(el)) / 100
wrdata drop_low_sink.txt i_out v(el) v(vdd) v(xdut.son) v(xdut.aon) v(xdut.tg)
.endc
.end
