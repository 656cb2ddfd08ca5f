* ----------------------------------------------------------------------------
* kapsi_stage.spice   output stage: mirrors, copy, op-amps, discharge
* ----------------------------------------------------------------------------
* Each loop's op-amp output and the gate line it drives are two pins, joined in kapsi_channel,
* so that the stab bench can break every loop of this cell, drawn or not.

.subckt kapsi_stage vdd vss vgp el ret vb_amp_n vb_amp_p son son_b aon aon_b tg tg_b
+                   rng rng_b amp_n drv_n amp_p drv_p amp_c drv_c

* sink
XSNK   vdd vss vgn vdref_n vdout_n cg_n el sense_n drv_n son son_b rng rng_b
+      sn_ref sn_out sn_rep                                                  kapsi_sink
XOPN   vdd vss vdref_n sense_n amp_n vb_amp_n                                kapsi_opamp_n

* source
XSRC   vdd vss vgp vdref_p vdout_p cg_p el sense_p drv_p aon aon_b rng rng_b
+      sp_ref sp_out sp_rep                                                  kapsi_source
XOPP   vdd vss vdref_p sense_p amp_p vb_amp_p                                kapsi_opamp_p

* 1:1 copy toward the sink reference
XM11   vdd vgp vd11 drv_c vgn sp_copy                                        kapsi_mirror11
XA11   vdd vss vdref_p vd11 amp_c vb_amp_p                                   kapsi_opamp_p

* discharge
XDIS   el ret tg tg_b vdd vss                                                kapsi_dischg

* source straps
* Reference, copy, replica and output units each have their own strap to one joining point
* at the stage's supply pin. Estimates, removed once drawn: 20 squares of Metal2 at
* 0.1 Ohm/sq for each low-current strap, 5 squares for the 100 uA strap of the units.
RSNR   sn_ref  vss    2
RSNO   sn_out  vss    0.5
RSNP   sn_rep  vss    2
RSPR   sp_ref  vdd    2
RSPO   sp_out  vdd    0.5
RSPP   sp_rep  vdd    2
RSPC   sp_copy vdd    2

* wire loads (estimates, removed once drawn)
CWEL   el      vss    50f   $ electrode net to the pad side of the stage
CWVGN  vgn     vss    80f   $ 22-unit gate line across the N array and the copy's drain
CWVGP  vgp     vss    80f   $ 23-unit gate line across the P array and the DAC's output
CWCGN  cg_n    vss    20f   $ op-amp to cascode gate
CWCGP  cg_p    vss    20f
CWDRP  vdref_p vss    20f   $ reference drain to two op-amp inputs

.ends kapsi_stage
