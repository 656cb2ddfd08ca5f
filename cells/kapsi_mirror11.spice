* ----------------------------------------------------------------------------
* kapsi_mirror11.spice   1:1 PMOS copy of I_DAC into the sink
* ----------------------------------------------------------------------------

.subckt kapsi_mirror11 vdd vgp vd11 cg iout sp_copy

* copy unit
XP11   vd11    vgp    sp_copy vdd  sg13_hv_pmos  w=10u  l=10u   $ same unit as the source's XPR, in the P array beside it; drain held at vdref_p by its own op-amp

* cascode
XP11C  iout    cg     vd11    vdd  sg13_hv_pmos  w=4u   l=2u    $ as XPRC: 5 uA at a gate well inside the op-amp's swing

.ends kapsi_mirror11
