* KAPSI stage_fs bench: code 63 full-scale current of kapsi_stage alone
* ----------------------------------------------------------------------------
* stage_fs.sp   full-scale sink and source current, both ranges, stage alone
* ----------------------------------------------------------------------------
.include ../cells/kapsi_stage.spice

* kapsi_stage without the rest of the channel: the DAC's code-63 current through its output
* impedance, the op-amp bias gates from diodes of kapsi_bias's size on its currents, and the
* interlock's outputs as VDD-domain drives. Each loop is joined at its break pins.

* supplies and return
VDD    vdd_s   0      {vdd}
RDD    vdd_s   vdd    1
VRET   ret_s   0      {vdd/2}
RRET   ret_s   ret    100

* dac at code 63: 5 uA drawn from vgp, with the DAC's output resistance and capacitance
* From a hand-run of kapsi_bias and kapsi_dac at code 63, the output held at the stage's vgp
* (AC and DC sweep): 91 MOhm and 52 fF at tt (74 MOhm, 53 fF at ss_cold; 88 MOhm, 50 fF at
* ff_hot). RDAC draws 17 to 26 nA beside IDAC (vgp 1.5 to 2.3 V), where the real DAC gives
* 5.008 to 5.018 uA, so the figures read about 0.2 % above the channel's (fs bench).
IDAC   vgp     0      5u
RDAC   vgp     0      91meg
CDAC   vgp     0      52f
CWVG   vgp     0      30f                $ kapsi_channel's wire load on vgp

* op-amp bias gates: the diodes of kapsi_bias on the currents its 13-unit copy gives them
* 1.035 and 1.039 uA in the same hand-run at tt (1.034 to 1.041 uA over the corners).
IBN    vb_amp_n  0         1.035u
XPD    vb_amp_n  vb_amp_n  vdd    vdd  sg13_hv_pmos  w=2u  l=4u   $ as kapsi_bias XPD: diode of the kapsi_opamp_n bias unit
IBP    vdd       vb_amp_p  1.039u
XND    vb_amp_p  vb_amp_p  0      0    sg13_hv_nmos  w=1u  l=4u   $ as kapsi_bias XND: diode of the kapsi_opamp_p bias unit

* electrode
REL    el      dl     10k
CDL    dl      ret    1u

* interlock outputs, each through a driver's 1 kOhm: TG on to 15 us; full range, sink
* 20..100 us, gap, source 110..190 us; low range from 195 us, sink 210..290 us, source
* 300..380 us
VSON   son_s   0      pwl(0 0 20u 0 20.002u {vdd} 100u {vdd} 100.002u 0
+                         210u 0 210.002u {vdd} 290u {vdd} 290.002u 0)
VSONB  sonb_s  0      pwl(0 {vdd} 20u {vdd} 20.002u 0 100u 0 100.002u {vdd}
+                         210u {vdd} 210.002u 0 290u 0 290.002u {vdd})
VAON   aon_s   0      pwl(0 0 110u 0 110.002u {vdd} 190u {vdd} 190.002u 0
+                         300u 0 300.002u {vdd} 380u {vdd} 380.002u 0)
VAONB  aonb_s  0      pwl(0 {vdd} 110u {vdd} 110.002u 0 190u 0 190.002u {vdd}
+                         300u {vdd} 300.002u 0 380u 0 380.002u {vdd})
VTG    tg_s    0      pwl(0 {vdd} 15u {vdd} 15.002u 0)
VTGB   tgb_s   0      pwl(0 0 15u 0 15.002u {vdd})
VRNG   rng_s   0      pwl(0 0 195u 0 195.002u {vdd})
VRNGB  rngb_s  0      pwl(0 {vdd} 195u {vdd} 195.002u 0)
RSON   son_s   son    1k
RSONB  sonb_s  son_b  1k
RAON   aon_s   aon    1k
RAONB  aonb_s  aon_b  1k
RTG    tg_s    tg     1k
RTGB   tgb_s   tg_b   1k
RRNG   rng_s   rng    1k
RRNGB  rngb_s  rng_b  1k

* the stage, each loop joined at its break pins
XSTG   vdd 0 vgp el ret vb_amp_n vb_amp_p son son_b aon aon_b tg tg_b
+      rng rng_b loop_n loop_n loop_p loop_p loop_c loop_c  kapsi_stage

.option method=gear reltol=1e-4 abstol=1e-10 rshunt=1e12
* as in the fs bench: abstol 100 pA for gear at the discharge edge, rshunt for the operating point
.control
save v(el) v(dl)
tran 0.5u 385u 0 1u
let i_el = (v(dl) - v(el)) / 10k

* currents over the last 20 us of each phase
meas tran i_sink avg i_el from=80u to=99u
meas tran i_source avg i_el from=170u to=189u
meas tran i_sink_low avg i_el from=270u to=289u
meas tran i_source_low avg i_el from=360u to=379u
let i63_sink_ua = i_sink * 1e6
let i63_source_ua = -i_source * 1e6
let i63_low_sink_ua = i_sink_low * 1e6
let i63_low_source_ua = -i_source_low * 1e6
echo "i63_sink_ua = $&i63_sink_ua"
echo "i63_source_ua = $&i63_source_ua"
echo "i63_low_sink_ua = $&i63_low_sink_ua"
echo "i63_low_source_ua = $&i63_low_source_ua"
.endc
.end
