* KAPSI dnl bench: DC transfer of both polarities over 64 codes
* ----------------------------------------------------------------------------
* dnl.sp   DC sweep over the 64 codes, sink then source
* ----------------------------------------------------------------------------
.include ../cells/kapsi_stage.spice

* The channel's analog path (bias, DAC with its decode, stage) is driven here with the code bits
* and phase drives as VDD-domain levels, as in the stab bench. Through kapsi_ls every code step
* flips level-shifter latches, which a DC sweep solved only by gmin stepping at each code
* (several minutes a sweep, and it stopped at a major carry; see the failure notes).

* supplies and return
VDD    vdd_s   0      {vdd}
RDD    vdd_s   vdd    1
VRET   ret_s   0      {vdd/2}
RRET   ret_s   ret    100
IBIAS  0       ibias  5u
RBIAS  0       ibias  1g

* electrode with its double layer discharged
REL    el      ret    10k

* code bits in the VDD domain: VCODE is swept over 0..63 in steps of 0.05; at an integer it is
* the code, and between codes n and n+1 each changed bit moves linearly over 0.3 to 0.7. The
* sweep then reaches each code from a nearby solution: with bits that jumped, a point at a
* major carry needed gmin stepping and fell back to a transient operating point that read a
* wrong current (see the failure notes). On the extracted stage, steps of 0.1 still left one
* mismatch sample's sweep stopped at a point that gmin stepping, source stepping and the
* transient fallback all failed; at 0.05 its 64 codes read within 11 pA of a run with more
* Newton iterations, and fewer points needed gmin stepping (54 against 80).
* Only the integer points are read.
.func cbit(x, k) {floor(x / 2**k) - 2 * floor(x / 2**(k + 1))}
.func ramp(x) {max(0, min(1, (x - floor(x) - 0.3) / 0.4))}
VCODE  code    0      0
BB0    b0_s    0      v = {vdd} * (cbit(floor(v(code)), 0) + (cbit(floor(v(code)) + 1, 0) - cbit(floor(v(code)), 0)) * ramp(v(code)))
BB1    b1_s    0      v = {vdd} * (cbit(floor(v(code)), 1) + (cbit(floor(v(code)) + 1, 1) - cbit(floor(v(code)), 1)) * ramp(v(code)))
BB2    b2_s    0      v = {vdd} * (cbit(floor(v(code)), 2) + (cbit(floor(v(code)) + 1, 2) - cbit(floor(v(code)), 2)) * ramp(v(code)))
BB3    b3_s    0      v = {vdd} * (cbit(floor(v(code)), 3) + (cbit(floor(v(code)) + 1, 3) - cbit(floor(v(code)), 3)) * ramp(v(code)))
BB4    b4_s    0      v = {vdd} * (cbit(floor(v(code)), 4) + (cbit(floor(v(code)) + 1, 4) - cbit(floor(v(code)), 4)) * ramp(v(code)))
BB5    b5_s    0      v = {vdd} * (cbit(floor(v(code)), 5) + (cbit(floor(v(code)) + 1, 5) - cbit(floor(v(code)), 5)) * ramp(v(code)))
RB0    b0_s    b0     1k
RB1    b1_s    b1     1k
RB2    b2_s    b2     1k
RB3    b3_s    b3     1k
RB4    b4_s    b4     1k
RB5    b5_s    b5     1k

* full range, sink on: interlock outputs as levels, each through a driver's 1 kOhm
VHI    hi_s    0      {vdd}
VLO    lo_s    0      0
VSON   son_s   0      {vdd}
VSONB  sonb_s  0      0
VAON   aon_s   0      0
VAONB  aonb_s  0      {vdd}
RRNG   lo_s    rng    1k
RRNGB  hi_s    rng_b  1k
RSON   son_s   son    1k
RSONB  sonb_s  son_b  1k
RAON   aon_s   aon    1k
RAONB  aonb_s  aon_b  1k
RTG    lo_s    tg     1k
RTGB   hi_s    tg_b   1k

* bias, dac and the stage with its loops joined, as in kapsi_channel
XBIAS  vdd 0 ibias vn_dac vb_amp_n vb_amp_p  kapsi_bias
XDAC   vdd 0 vn_dac b0 b1 b2 b3 b4 b5 vgp  kapsi_dac
XSTG   vdd 0 vgp el ret vb_amp_n vb_amp_p son son_b aon aon_b tg tg_b
+      rng rng_b loop_n loop_n loop_p loop_p loop_c loop_c  kapsi_stage

* wire loads of kapsi_channel on the stage's inputs
CWVG   vgp     0      30f

.option reltol=1e-5 rshunt=1e12 gmin=1e-11
* vntol stays at its default. It was 1 nV while the schematic held source straps of 0.5 to 2 Ohm
* (a point at code 14, ff, 3.0 V, 85 C, was accepted with 0.7 uA unbalanced at vgn). On the
* extracted stage, which has no resistors, 1 nV sent one mismatch sample's sweep through 144
* transient operating points (over 20 minutes). The default gave the same currents within
* 1 pA in 4 minutes (see the failure notes).
* gmin 10 pS (the default is 1 pS): at the default, one mismatch sample still took 70 points
* from the transient fallback (over 20 minutes); at 10 pS that draw took one. 10 pS at a
* junction's 1 to 3 V is 10 to 30 pA, smooth in the code, against an LSB of 79 nA. It is not a
* cure: in the clean-clone runs of 7124077 and effeba1, sample 7 still did not finish in 20
* minutes and sample 10 read a wrong point from the fallback (dnl and monotonic are pending).
* rshunt 1 TOhm at each node: the code-0 operating point went to NaN without it (see the pulse bench)
.control
* one DC sweep per polarity; each file holds the current into the electrode against the code
dc vcode 0 63.02 0.05
let sink = (v(ret) - v(el)) / 10k
wrdata dnl_sink.txt sink
alter vson dc = 0
alter vsonb dc = @vdd[dc]
alter vaon dc = @vdd[dc]
alter vaonb dc = 0
dc vcode 0 63.02 0.05
let source = (v(el) - v(ret)) / 10k
wrdata dnl_source.txt source
.endc
.end
