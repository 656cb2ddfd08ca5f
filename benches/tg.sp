* KAPSI tg bench: discharge gate resistance in the whole channel
* ----------------------------------------------------------------------------
* tg.sp   electrode forced about the return with dis asserted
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

* electrode forced
VEL    el      0      {vdd/2}

* code 63 held, both phases off, dis asserted
VLO    lo_s    0      0
VHI    hi_s    0      {vcore}
RC0    hi_s    c0     2k
RC1    hi_s    c1     2k
RC2    hi_s    c2     2k
RC3    hi_s    c3     2k
RC4    hi_s    c4     2k
RC5    hi_s    c5     2k
RCATH  lo_s    cath   2k
RANOD  lo_s    anod   2k
RDIS   hi_s    dis    2k
RRNG   lo_s    rng    2k
VEN    en_s    0      {vdd}
REN    en_s    en     1k

XDUT   vdd 0 vcore ibias ret_pin el en c0 c1 c2 c3 c4 c5 rng cath anod dis fault  kapsi_channel
* return current sensed between the channel's ret pin and the return
VSENSE ret     ret_pin 0

.option reltol=1e-5 rshunt=1e12
* rshunt 1 TOhm at each node: the code-0 operating point went to NaN without it (see the pulse bench)
.control
* control-language vectors belong to the plot of the last analysis, so the running worst is
* kept in a variable
set ron_max = 0
foreach dv -0.2 -0.02 0.02 0.2
  let vel = @vret[dc] + $dv
  alter vel dc = $&vel
  op
  let ron = (v(el) - v(ret_pin)) / (-i(vsense))
  echo "# el - ret = $dv V: $&ron Ohm"
  if ron < 0
    let ron = 1e12
  end
  if ron > $ron_max
    set ron_max = "$&ron"
  end
end
echo "ron_max_ohm = $ron_max"
.endc
.end
