* ----------------------------------------------------------------------------
* kapsi_source.spice   regulated PMOS output mirror, ratio 20 or 5
* ----------------------------------------------------------------------------

.subckt kapsi_source vdd vss vgp vdref vdout cg el sense ampout aon aon_b rng rng_b sp_ref sp_out sp_rep

* reference
XPR    vdref   vgp    sp_ref vdd    sg13_hv_pmos w=10u  l=10u   $ 100 um2 unit: sigma(20:1) ~0.16 % at code 32, VSD 0.2 V in triode (first cut, hand analysis)
XPRC   vgp     vgp    vdref  vdd    sg13_hv_pmos w=4u   l=2u    $ self-cascode top: VDD - vdref 0.22 V at 5 uA, 0.16 V at 2.5 uA, 0.05 V at 79 nA (tt, by simulation); tracks the code as on the sink side

* output units, low-range group
XPO01  vdout   vgp    sp_out vdd    sg13_hv_pmos w=10u  l=10u   $ same unit as XPR; drain held at vdref by the op-amp
XPO02  vdout   vgp    sp_out vdd    sg13_hv_pmos w=10u  l=10u
XPO03  vdout   vgp    sp_out vdd    sg13_hv_pmos w=10u  l=10u
XPO04  vdout   vgp    sp_out vdd    sg13_hv_pmos w=10u  l=10u
XPO05  vdout   vgp    sp_out vdd    sg13_hv_pmos w=10u  l=10u

* output units, full-range group
XPO06  vdout   vgp_hi sp_out vdd    sg13_hv_pmos w=10u  l=10u   $ gate switched: on vgp in the full range, at vdd in the low range
XPO07  vdout   vgp_hi sp_out vdd    sg13_hv_pmos w=10u  l=10u
XPO08  vdout   vgp_hi sp_out vdd    sg13_hv_pmos w=10u  l=10u
XPO09  vdout   vgp_hi sp_out vdd    sg13_hv_pmos w=10u  l=10u
XPO10  vdout   vgp_hi sp_out vdd    sg13_hv_pmos w=10u  l=10u
XPO11  vdout   vgp_hi sp_out vdd    sg13_hv_pmos w=10u  l=10u
XPO12  vdout   vgp_hi sp_out vdd    sg13_hv_pmos w=10u  l=10u
XPO13  vdout   vgp_hi sp_out vdd    sg13_hv_pmos w=10u  l=10u
XPO14  vdout   vgp_hi sp_out vdd    sg13_hv_pmos w=10u  l=10u
XPO15  vdout   vgp_hi sp_out vdd    sg13_hv_pmos w=10u  l=10u
XPO16  vdout   vgp_hi sp_out vdd    sg13_hv_pmos w=10u  l=10u
XPO17  vdout   vgp_hi sp_out vdd    sg13_hv_pmos w=10u  l=10u
XPO18  vdout   vgp_hi sp_out vdd    sg13_hv_pmos w=10u  l=10u
XPO19  vdout   vgp_hi sp_out vdd    sg13_hv_pmos w=10u  l=10u
XPO20  vdout   vgp_hi sp_out vdd    sg13_hv_pmos w=10u  l=10u

* range gate switch
* The 15-unit group is turned off at its gates, as on the sink side.
XGN    vgp_hi  rng_b  vgp    vss    sg13_hv_nmos w=2u   l=0.45u
XGP    vgp_hi  rng    vgp    vdd    sg13_hv_pmos w=2u   l=0.45u $ vgp 1.0 to 1.3 V below VDD: on by itself; carries only the gates' charge
XGU    vgp_hi  rng_b  vdd    vdd    sg13_hv_pmos w=1u   l=0.45u $ holds the 15 units off in the low range

* output cascode
XPC    el      cg     vdout  vdd    sg13_hv_pmos w=40u  l=0.5u  $ 100 uA at Vsd 0.25 V in triode (first cut, hand analysis)

* parking replica
XPP    vdrep   vgp    sp_rep vdd    sg13_hv_pmos w=10u  l=10u   $ one unit: I_DAC, the 1/20 or 1/5 copy of the output
XPPC   vss     ampout vdrep  vdd    sg13_hv_pmos w=2u   l=0.55u $ XPC/20 at longer L: Vsd 3 V here vs ~0.4-1 V there, so ampout parks at the operating gate level (first cut, by simulation)
XPPL   ppl     ampout vdrep  vdd    sg13_hv_pmos w=6u   l=0.55u $ joins XPPC in the low range: together XPC/5, as the output runs 5 units
XPPS   ppl     rng    vss    vss    sg13_hv_nmos w=1u   l=0.45u $ on in the low range; in the replica's ground side, outside the regulated path

* phase-start charge return
* As on the sink side: gates on vgp whose source and drain step from vdrep (VDD - vdref) to
* VDD as the phase starts take back the charge that the units give up. Tuned by simulation;
* two of them also serve the low range.
XPK1   pk      vgp    pk     vdd    sg13_hv_pmos w=10u  l=10u   $ unit size, so the charge tracks the units' over corners
XPK2   pk      vgp    pk     vdd    sg13_hv_pmos w=10u  l=10u
XPK3   pkh     vgp    pkh    vdd    sg13_hv_pmos w=10u  l=10u   $ full range only
XPK4   pkh     vgp    pkh    vdd    sg13_hv_pmos w=10u  l=10u
XPK5   pkh     vgp    pkh    vdd    sg13_hv_pmos w=10u  l=10u
XPK6   pkh     vgp    pkh    vdd    sg13_hv_pmos w=10u  l=10u
XPK7   pkh     vgp    pkh    vdd    sg13_hv_pmos w=10u  l=10u
XKP    pk      aon    vdrep  vdd    sg13_hv_pmos w=2u   l=0.4u  $ parked: at VDD - vdref
XKA    pk      aon_b  vdd    vdd    sg13_hv_pmos w=2u   l=0.4u  $ active: at VDD
XKPH   pkh     aon    pkr    vdd    sg13_hv_pmos w=2u   l=0.4u
XKRH   pkr     rng    vdrep  vdd    sg13_hv_pmos w=2u   l=0.4u
XKAH   pkh     aon_b  vdd    vdd    sg13_hv_pmos w=2u   l=0.4u
XKLH   pkh     rng_b  vdd    vdd    sg13_hv_pmos w=2u   l=0.4u  $ low range: held at VDD, no step

* sense select
XSO    sense   aon_b  vdout  vdd    sg13_hv_pmos w=2u   l=0.4u  $ Vsg ~2.8 V at VDD-0.2 V: PMOS alone; only gate current flows
XSR    sense   aon    vdrep  vdd    sg13_hv_pmos w=2u   l=0.4u

* cascode gate switch
XTN    cg      aon    ampout vss    sg13_hv_nmos w=2u   l=0.45u $ transmission gate for cg 1.70 V (ss_cold, 3.0 V) to 2.46 V (ff_hot, 3.6 V) at code 63, by simulation
XTP    cg      aon_b  ampout vdd    sg13_hv_pmos w=4u   l=0.4u
XPU    cg      aon    vdd    vdd    sg13_hv_pmos w=2u   l=0.4u  $ holds XPC off while parked

.ends kapsi_source
