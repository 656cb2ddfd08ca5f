* ----------------------------------------------------------------------------
* kapsi_stage.spice   output stage: mirrors, copy, op-amps, discharge
* ----------------------------------------------------------------------------
* Each loop's op-amp output and the gate line it drives are two pins, joined in kapsi_channel,
* so that the stab bench can break every loop of this cell, drawn or not.

.subckt kapsi_stage vdd vss vgp el ret vb_amp_n vb_amp_p son son_b aon aon_b tg tg_b
+                   rng rng_b amp_n drv_n amp_p drv_p amp_c drv_c

* sink
XSNK   vdd vss vgn vdref_n vdout_n cg_n el sense_n drv_n son son_b rng rng_b
+      vss vss vss                                                           kapsi_sink
XOPN   vdd vss vdref_n sense_n amp_n vb_amp_n                                kapsi_opamp_n

* source
XSRC   vdd vss vgp vdref_p vdout_p cg_p el sense_p drv_p aon aon_b rng rng_b
+      vdd vdd vdd                                                           kapsi_source
XOPP   vdd vss vdref_p sense_p amp_p vb_amp_p                                kapsi_opamp_p

* 1:1 copy toward the sink reference
XM11   vdd vgp vd11 drv_c vgn vdd                                            kapsi_mirror11
XA11   vdd vss vdref_p vd11 amp_c vb_amp_p                                   kapsi_opamp_p

* discharge
XDIS   el ret tg tg_b vdd vss                                                kapsi_dischg

* source straps
* Reference, copy, replica and output units each have their own source strap, drawn in the
* layout and joined to the rail at one point; here they are the rail. The straps' drops and
* the wiring's capacitance come from the drawn stage (layout/kapsi_stage.py), which the
* sign-off simulates extracted.

.ends kapsi_stage
