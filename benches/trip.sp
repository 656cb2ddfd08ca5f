* KAPSI trip bench: vcore detector trip against the level shifters' floor
* ----------------------------------------------------------------------------
* trip.sp   detector trip, shifter floor, power-up and speed
* ----------------------------------------------------------------------------

.param tfloor = {41e-6 + (vcore - 0.3) * 1e-3}

* ---- shifter under test ----------------------------------------------------
* VDD rises with vcore at 0 (power-up), then vcore comes up and the input toggles at 1 MHz
* (speed). From 41 us vcore falls at 1 mV/us to 0.3 V while the input changes every 2 us; the
* floor is the lowest vcore at which the output still followed each change.
VDDL   vddl_s  0      pwl(0 0 10u {vdd})
RDDL   vddl_s  vddl   1
VCL    vcl_s   0      pwl(0 0 20u 0 21u {vcore} 41u {vcore} {tfloor} 0.3)
RCL    vcl_s   vcl    10

* input: a core inverter on vcore with 1 ns input edges, through 2 kOhm
* The 1 MHz clock runs 18 periods; the 250 kHz one is stacked on it from 41 us.
VCKA   ck_a    0      pulse(0 {vcore} 22u 1n 1n 0.5u 1u 18)
VCKB   ck      ck_a   pulse(0 {vcore} 41u 1n 1n 2u 4u)
XDRN   drv     ck     0      0      sg13_lv_nmos  w=1u  l=0.13u
XDRP   drv     ck     vcl    vcl    sg13_lv_pmos  w=2u  l=0.13u
RIN    drv     in     2k

XLS    vcl vddl 0 in out out_b  kapsi_ls
XLDN   load    out    0      0      sg13_hv_nmos  w=1u  l=0.45u
XLDP   load    out    vddl   vddl   sg13_hv_pmos  w=2u  l=0.45u
CLD    out     0      20f

* ---- interlock with its detector --------------------------------------------
VDDC   vddc_s  0      {vdd}
RDDC   vddc_s  vddc   1
VDDB   vddb_s  0      {vdd}
RDDB   vddb_s  vddb   1
VCC    vcc_s   0      {vcore}
RCC    vcc_s   vcc    10
IBIAS  0       ibias  5u
RBIAS  0       ibias  1g
XBIAS  vddb 0 ibias vn_dac vb_amp_n vb_amp_p  kapsi_bias
REN    vddc_s  en     1k
VLO    lo_s    0      0
RCATH  lo_s    cath   2k
RANOD  lo_s    anod   2k
RDIS   lo_s    dis    2k
XCTL   vddc 0 vcc vb_amp_n en cath anod dis son son_b aon aon_b tg tg_b  kapsi_ctl
CSON   son     0      60f
CAON   aon     0      60f
CTG    tg      0      300f
CTGB   tg_b    0      600f

.option method=gear reltol=1e-3 abstol=1e-9 vntol=1e-5 rshunt=1e12
.control
* detector current at nominal vcore: the interlock's whole static supply current
op
* Vectors belong to the plot of the last analysis, so results are kept in variables.
let idd = -i(vddc) * 1e6
set ctl_idd = "$&idd"
let vdd_nom = @vddc[dc]
let vcore_nom = @vcc[dc]
set vdd_nom = "$&vdd_nom"
set vcore_nom = "$&vcore_nom"

* trip with vcore falling
dc vcc $vcore_nom 0.2 -1m
let ok_half = $vdd_nom / 2
meas dc trip_v when v(xctl.ok)=$&ok_half fall=1
set trip = "$&trip_v"

* power-up, speed and floor of the shifter
let t_end = 41e-6 + ($vcore_nom - 0.3) * 1e-3
save v(vcl) v(vddl) v(in) v(out)
tran 0.1u $&t_end 0 100n
let vdd_nom = $vdd_nom
let vcore_nom = $vcore_nom
let vdd_half = vdd_nom / 2
let vcore_half = vcore_nom / 2
meas tran out_powerup max v(out) from=10u to=20u
meas tran t_rise trig v(in) val=$&vcore_half rise=6 targ v(out) val=$&vdd_half rise=6
meas tran t_fall trig v(in) val=$&vcore_half fall=6 targ v(out) val=$&vdd_half fall=6
let ls_delay_ns = 1e9 * ((t_rise gt t_fall) * t_rise + (t_rise le t_fall) * t_fall)
let powerup_mv = 1000 * out_powerup
set powerup = "$&powerup_mv"
set delay = "$&ls_delay_ns"

* floor: each 2 us half period must end with out at the input's level
* Samples sit 0.1 us before each change, on a 0.1 us grid.
linearize v(vcl) v(out)
let vout = v(out)
let vcl_lin = v(vcl)
let vdd_nom = $vdd_nom
let vcore_nom = $vcore_nom
let last = length(vout) - 1
let floor_v = vcore_nom
let missed = 0
let k = 0
let idx_hi = 0
while missed = 0
  let idx_lo = floor((41e-6 + k * 4e-6 + 1.9e-6) / 0.1e-6 + 0.5)
  let idx_hi = floor((41e-6 + k * 4e-6 + 3.9e-6) / 0.1e-6 + 0.5)
  if idx_hi > last
    break
  end
  if (vout[idx_lo] < 0.1 * vdd_nom) and (vout[idx_hi] > 0.9 * vdd_nom)
    let floor_v = vcl_lin[idx_hi]
  else
    let missed = 1
  end
  let k = k + 1
end
let trip_v = $trip
let margin_mv = 1000 * (trip_v - floor_v)
echo "trip_v = $&trip_v"
echo "floor_v = $&floor_v"
echo "margin_mv = $&margin_mv"
echo "ctl_idd_ua = $ctl_idd"
echo "ls_powerup_mv = $powerup"
echo "ls_delay_ns = $delay"
echo "floor_missed = $&missed"
.endc
.end
