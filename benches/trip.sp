* KAPSI trip bench: vcore detector trip against the level shifters' floor
* ----------------------------------------------------------------------------
* trip.sp   detector trip, shifter floor, power-up and speed
* ----------------------------------------------------------------------------
* The detector's trips come from DC sweeps of vcore, down from the corner's vcore and back up
* (two branches: the detector has hysteresis), at the corner's VDD and again at the other end
* of the supply range (3.6 V for a corner at or below 3.3 V, 3.0 V above it), so that the slow
* cold corner's run also gives the slow, cold, 3.6 V case. The shifter's floor is read in a
* transient at the corner's VDD, from the falling trip down.

.param vstart = {vcore}
.param tfloor = {42e-6 + (vstart - 0.4) * 1e-3}

* ---- shifter under test ----------------------------------------------------
* VDD rises with vcore at 0 (power-up), then vcore comes up and the input toggles at 1 MHz
* (speed). At 41 us vcore steps in 1 us to vstart (20 mV above the detector's falling trip,
* set from the DC sweep), then falls at 1 mV/us to 0.4 V while the input changes every 2 us;
* the floor is the lowest vcore at which the output still followed each change. Above the trip
* the floor does not matter: a shifter that misses the first change leaves the floor at vcore
* and the margin negative. The ramp ends at 0.4 V, below every floor met (0.57 V, ff_hot); a
* floor below it would read as 0.4 V, a smaller margin than the true one.
VDDL   vddl_s  0      pwl(0 0 10u {vdd})
RDDL   vddl_s  vddl   1
VCL    vcl_s   0      pwl(0 0 20u 0 21u {vcore} 41u {vcore} 42u {vstart} {tfloor} 0.4)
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
XCTL   vddc 0 vcc vb_amp_n en cath anod dis son son_b aon aon_b tg tg_b present  kapsi_ctl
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
let vdd_alt = 3.6 - 0.6 * (vdd_nom gt 3.45)
let vcc_top = vcore_nom + 0.2
set vdd_nom = "$&vdd_nom"
set vcore_nom = "$&vcore_nom"
set vdd_alt = "$&vdd_alt"
set vcc_top = "$&vcc_top"

* trips at the corner's VDD: ok falls with vcore falling (phases forced off) and rises with
* vcore rising (released); each sweep starts where the detector's state is unique
dc vcc $vcore_nom 0.5 -1m
let ok_half = $vdd_nom / 2
meas dc fall_nom when v(xctl.ok)=$&ok_half fall=1
set trip = "$&fall_nom"
dc vcc 0.5 $vcc_top 1m
let ok_half = $vdd_nom / 2
meas dc rise_nom when v(xctl.ok)=$&ok_half rise=1
set trip_rise = "$&rise_nom"

* the same at the other end of the supply range (interlock and bias together)
alter vddc dc = $vdd_alt
alter vddb dc = $vdd_alt
dc vcc $vcore_nom 0.5 -1m
let ok_half = $vdd_alt / 2
meas dc fall_alt when v(xctl.ok)=$&ok_half fall=1
set trip_alt = "$&fall_alt"
dc vcc 0.5 $vcc_top 1m
let ok_half = $vdd_alt / 2
meas dc rise_alt when v(xctl.ok)=$&ok_half rise=1
set trip_rise_alt = "$&rise_alt"
alter vddc dc = $vdd_nom
alter vddb dc = $vdd_nom

* power-up, speed and floor of the shifter, the ramp from 20 mV above the falling trip
let vstart = $trip + 0.02
set vstart = "$&vstart"
alterparam vstart = $vstart
reset
let t_end = 42e-6 + ($vstart - 0.4) * 1e-3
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

* margins: the lower trip above the floor, the highest trip below the corner's vcore
let trip_v = $trip
let trip_rise_v = $trip_rise
let trip_alt_v = $trip_alt
let trip_rise_alt_v = $trip_rise_alt
let trip_low = trip_v
if trip_rise_v < trip_low
  let trip_low = trip_rise_v
end
let trip_high = trip_v
if trip_rise_v > trip_high
  let trip_high = trip_rise_v
end
if trip_alt_v > trip_high
  let trip_high = trip_alt_v
end
if trip_rise_alt_v > trip_high
  let trip_high = trip_rise_alt_v
end
let margin_mv = 1000 * (trip_low - floor_v)
let margin_vcore_mv = 1000 * (vcore_nom - trip_high)
let hyst_mv = 1000 * (trip_rise_v - trip_v)
let hyst_alt_mv = 1000 * (trip_rise_alt_v - trip_alt_v)
echo "trip_v = $&trip_v"
echo "trip_rise_v = $&trip_rise_v"
echo "hyst_mv = $&hyst_mv"
echo "vdd_alt = $vdd_alt"
echo "trip_alt_v = $&trip_alt_v"
echo "trip_rise_alt_v = $&trip_rise_alt_v"
echo "hyst_alt_mv = $&hyst_alt_mv"
echo "floor_v = $&floor_v"
echo "margin_mv = $&margin_mv"
echo "margin_vcore_mv = $&margin_vcore_mv"
echo "ctl_idd_ua = $ctl_idd"
echo "ls_powerup_mv = $powerup"
echo "ls_delay_ns = $delay"
echo "floor_missed = $&missed"
.endc
.end
