* ----------------------------------------------------------------------------
* kapsi_sink.spice   regulated NMOS output mirror, ratio 20 or 5
* ----------------------------------------------------------------------------

.subckt kapsi_sink vdd vss vgn vdref vdout cg el sense ampout son son_b rng rng_b sn_ref sn_out sn_rep

* reference
XNR    vdref   vgn    sn_ref vss    sg13_hv_nmos w=10u  l=20u   $ 200 um2 unit: sigma(20:1) ~0.23 % at code 32, VDS 0.2 V in triode (first cut, hand analysis)
XNRC   vgn     vgn    vdref  vss    sg13_hv_nmos w=4u   l=2u    $ self-cascode top: vdref 0.21 V at 5 uA, 0.16 V at 2.5 uA, 0.04 V at 79 nA (tt, by simulation); tracks the code, so code 1 keeps the output's headroom (a fixed cascode bias left 0.47 V at code 1)

* output units, low-range group
XNO01  vdout   vgn    sn_out vss    sg13_hv_nmos w=10u  l=20u   $ same unit as XNR; drain held at vdref by the op-amp
XNO02  vdout   vgn    sn_out vss    sg13_hv_nmos w=10u  l=20u
XNO03  vdout   vgn    sn_out vss    sg13_hv_nmos w=10u  l=20u
XNO04  vdout   vgn    sn_out vss    sg13_hv_nmos w=10u  l=20u
XNO05  vdout   vgn    sn_out vss    sg13_hv_nmos w=10u  l=20u

* output units, full-range group
XNO06  vdout   vgn_hi sn_out vss    sg13_hv_nmos w=10u  l=20u   $ gate switched: on vgn in the full range, at vss in the low range
XNO07  vdout   vgn_hi sn_out vss    sg13_hv_nmos w=10u  l=20u
XNO08  vdout   vgn_hi sn_out vss    sg13_hv_nmos w=10u  l=20u
XNO09  vdout   vgn_hi sn_out vss    sg13_hv_nmos w=10u  l=20u
XNO10  vdout   vgn_hi sn_out vss    sg13_hv_nmos w=10u  l=20u
XNO11  vdout   vgn_hi sn_out vss    sg13_hv_nmos w=10u  l=20u
XNO12  vdout   vgn_hi sn_out vss    sg13_hv_nmos w=10u  l=20u
XNO13  vdout   vgn_hi sn_out vss    sg13_hv_nmos w=10u  l=20u
XNO14  vdout   vgn_hi sn_out vss    sg13_hv_nmos w=10u  l=20u
XNO15  vdout   vgn_hi sn_out vss    sg13_hv_nmos w=10u  l=20u
XNO16  vdout   vgn_hi sn_out vss    sg13_hv_nmos w=10u  l=20u
XNO17  vdout   vgn_hi sn_out vss    sg13_hv_nmos w=10u  l=20u
XNO18  vdout   vgn_hi sn_out vss    sg13_hv_nmos w=10u  l=20u
XNO19  vdout   vgn_hi sn_out vss    sg13_hv_nmos w=10u  l=20u
XNO20  vdout   vgn_hi sn_out vss    sg13_hv_nmos w=10u  l=20u

* range gate switch
* The 15-unit group is turned off at its gates, never in its drain or source path, so the
* regulated path is the same in both ranges.
XGN    vgn_hi  rng_b  vgn    vss    sg13_hv_nmos w=2u   l=0.45u $ vgn 0.9 to 1.2 V: Vgs over 1.8 V, on by itself; carries only the gates' charge
XGP    vgn_hi  rng    vgn    vdd    sg13_hv_pmos w=2u   l=0.45u
XGD    vgn_hi  rng    vss    vss    sg13_hv_nmos w=1u   l=0.45u $ holds the 15 units off in the low range

* output cascode
XNC    el      cg     vdout  vss    sg13_hv_nmos w=20u  l=0.5u  $ 100 uA at Vds 0.25 V in triode with cg < 2 V (first cut, hand analysis)

* parking replica
XNP    vdrep   vgn    sn_rep vss    sg13_hv_nmos w=10u  l=20u   $ one unit: I_DAC, the 1/20 or 1/5 copy of the output
XNPC   vdd     ampout vdrep  vss    sg13_hv_nmos w=1u   l=0.8u  $ XNC/20 at longer L: Vds 3 V here vs ~0.4 V there, so ampout parks at the operating gate level (first cut, by simulation)
XNPL   npl     ampout vdrep  vss    sg13_hv_nmos w=3u   l=0.8u  $ joins XNPC in the low range: together XNC/5, as the output runs 5 units
XNPS   npl     rng_b  vdd    vdd    sg13_hv_pmos w=2u   l=0.45u $ on in the low range; in the replica's supply side, outside the regulated path

* phase-start charge return
* As a phase starts, the units' drain steps from 0 to vdref and the channel charge that they
* give up kicks vgn up (71 mV at code 63, tt), which the reference needs about 5 us to pull
* back. These gates on vgn have their source and drain stepped the other way at the same edge,
* from vdrep (vdref, held by the parked loop) to vss, so they take that charge back at every
* code. Seven units cancel the 20 (tuned by simulation); two of them also serve the low range.
XNK1   nk      vgn    nk     vss    sg13_hv_nmos w=10u  l=20u   $ unit size, so the charge tracks the units' over corners
XNK2   nk      vgn    nk     vss    sg13_hv_nmos w=10u  l=20u
XNK3   nkh     vgn    nkh    vss    sg13_hv_nmos w=10u  l=20u   $ full range only
XNK4   nkh     vgn    nkh    vss    sg13_hv_nmos w=10u  l=20u
XNK5   nkh     vgn    nkh    vss    sg13_hv_nmos w=10u  l=20u
XNK6   nkh     vgn    nkh    vss    sg13_hv_nmos w=10u  l=20u
XNK7   nkh     vgn    nkh    vss    sg13_hv_nmos w=10u  l=20u
XKP    nk      son_b  vdrep  vss    sg13_hv_nmos w=1u   l=0.45u $ parked: at vdref
XKA    nk      son    vss    vss    sg13_hv_nmos w=1u   l=0.45u $ active: at vss
XKPH   nkh     son_b  nkr    vss    sg13_hv_nmos w=1u   l=0.45u
XKRH   nkr     rng_b  vdrep  vss    sg13_hv_nmos w=1u   l=0.45u
XKAH   nkh     son    vss    vss    sg13_hv_nmos w=1u   l=0.45u
XKLH   nkh     rng    vss    vss    sg13_hv_nmos w=1u   l=0.45u $ low range: held at vss, no step

* sense select
XSO    sense   son    vdout  vss    sg13_hv_nmos w=1u   l=0.45u $ Vgs ~2.8 V at 0.2 V: NMOS alone; only gate current flows
XSR    sense   son_b  vdrep  vss    sg13_hv_nmos w=1u   l=0.45u

* cascode gate switch
XTN    cg      son    ampout vss    sg13_hv_nmos w=2u   l=0.45u $ transmission gate for cg 1.04 V (ff_hot) to 1.18 V (ss_cold) at code 63, by simulation; ~10 kOhm, pole far above the loop's
XTP    cg      son_b  ampout vdd    sg13_hv_pmos w=4u   l=0.4u
XPD    cg      son_b  vss    vss    sg13_hv_nmos w=1u   l=0.45u $ holds XNC off while parked

.ends kapsi_sink
