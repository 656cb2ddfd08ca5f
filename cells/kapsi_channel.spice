* ----------------------------------------------------------------------------
* kapsi_channel.spice   one biphasic stimulator channel, top level
* ----------------------------------------------------------------------------

.subckt kapsi_channel vdd vss vcore ibias ret el en c0 c1 c2 c3 c4 c5 rng cath anod dis fault

* bias
XBIAS  vdd vss ibias vn_dac vb_amp_n vb_amp_p  kapsi_bias

* code level shifters
XLS0   vcore vdd vss c0 b0 b0_b  kapsi_ls
XLS1   vcore vdd vss c1 b1 b1_b  kapsi_ls
XLS2   vcore vdd vss c2 b2 b2_b  kapsi_ls
XLS3   vcore vdd vss c3 b3 b3_b  kapsi_ls
XLS4   vcore vdd vss c4 b4 b4_b  kapsi_ls
XLS5   vcore vdd vss c5 b5 b5_b  kapsi_ls

* range level shifter
XLSR   vcore vdd vss rng rng_h rng_hb  kapsi_ls

* phase level shifters
XLSC   vcore vdd vss cath cath_h cath_hb  kapsi_ls
XLSA   vcore vdd vss anod anod_h anod_hb  kapsi_ls
XLSD   vcore vdd vss dis  dis_h  dis_hb   kapsi_ls

* dac
XDAC   vdd vss vn_dac b0 b1 b2 b3 b4 b5 vgp  kapsi_dac

* interlock
XCTL   vdd vss vcore vb_amp_n en_g cath_h anod_h dis_h son son_b aon aon_b tg tg_b present  kapsi_ctl

* output stage, each loop joined at its break pins
XSTG   vdd vss vgp el ret vb_amp_n vb_amp_p son son_b aon aon_b tg tg_b
+      rng_h rng_hb loop_n loop_n loop_p loop_p loop_c loop_c  kapsi_stage

* estimated wire loads
* Routing estimates for a channel of about 300 um x 200 um, 0.1 fF/um on metal 2..3.
CW0    b0     vss  20f
CW1    b1     vss  20f
CW2    b2     vss  20f
CW3    b3     vss  20f
CW4    b4     vss  20f
CW5    b5     vss  20f
CWVG   vgp    vss  30f
CWRG   rng_h  vss  30f
CWRB   rng_hb vss  30f
CWNB   vn_dac vss  20f
CWSO   son    vss  30f
CWAO   aon    vss  30f
CWTG   tg     vss  30f
CWTB   tg_b   vss  30f
CWEG   en_g   vss  20f

* phase and gap watchdog, safe-state latch
* Placed last: ngspice draws mismatch in instance order, so the blocks above keep their draws.
XGRD   vdd vss vcore vn_dac en cath_hb anod_hb dis_h present en_g fault  kapsi_guard

.ends kapsi_channel
