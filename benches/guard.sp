* KAPSI guard bench: the watchdogs' supply current in idle
* ----------------------------------------------------------------------------
* guard.sp   kapsi_guard alone, idle, on its own sensed supply
* ----------------------------------------------------------------------------
.include ../cells/kapsi_channel.spice

* kapsi_guard with its own kapsi_bias (5 uA into ibias), no phase requested (the shifters'
* complements high), discharge requested, en and present high. Its supply current is the unit
* stack's timing copy and leakage. The mean is read from 10 to 20 us, after the inputs and the
* latches have settled from the operating point; the timers' behaviour is the cut bench's.
VDD    vdd     0      {vdd}
VCORE  vcore   0      {vcore}
IGB    0       gibias 5u
RGB    0       gibias 1g
XGB    vdd 0 gibias gvn gvb_n gvb_p  kapsi_bias
VGI    gi      0      {vdd}
VGSUP  vdd     vdd_g  0
XGRD   vdd_g 0 vcore gvn gi gi gi gi gi geng gflt  kapsi_guard
CGEN   geng    0      20f

.option method=gear reltol=1e-4 abstol=1e-9 vntol=1e-5 rshunt=1e12
.control
tran 0.1u 20u
meas tran g_idle avg i(vgsup) from=10u to=20u
let i_idle_na = g_idle * 1e9
echo "i_idle_na = $&i_idle_na"
.endc
.end
