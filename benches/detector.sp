* KAPSI detector bench: vcore detector trips on both edges, for mismatch
* ----------------------------------------------------------------------------
* detector.sp   kapsi_ctl's vcore detector alone, DC sweeps of vcore down and up
* ----------------------------------------------------------------------------
* kapsi_ctl with its bias cell (vb carries the bias cell's own mismatch) and no load: vcore
* is swept down from the corner's vcore to 0.6 V and back up to 50 mV above the corner's vcore,
* 2 mV a step (the measure interpolates between steps: at most 1 mV off, against a spread of
* about 6 mV). ok falls with vcore falling
* (phases forced off) and rises with vcore rising (released); each sweep starts where the
* detector's state is unique, and the sweep keeps the state between its points, so the two
* sweeps give the two branches of the hysteresis. A few seconds a draw: the row on it runs
* over the mismatch draws, the trip bench at the corners.
VDD    vdd_s   0      {vdd}
RDD    vdd_s   vdd    1
VCC    vcc_s   0      {vcore}
RCC    vcc_s   vcc    10
IBIAS  0       ibias  5u
RBIAS  0       ibias  1g
XBIAS  vdd 0 ibias vn_dac vb_amp_n vb_amp_p  kapsi_bias
REN    vdd_s   en     1k
VLO    lo_s    0      0
RCATH  lo_s    cath   2k
RANOD  lo_s    anod   2k
RDIS   lo_s    dis    2k
XCTL   vdd 0 vcc vb_amp_n en cath anod dis son son_b aon aon_b tg tg_b present  kapsi_ctl

.option reltol=1e-3 abstol=1e-9 vntol=1e-5 rshunt=1e12
.control
* Vectors belong to the plot of the last analysis, so results are kept in variables. The
* sources' values are read before any analysis: an operating point would cost as much again
* as a sweep's start.
let vdd_nom = @vdd[dc]
let vcore_nom = @vcc[dc]
let vcc_top = vcore_nom + 0.05
set vdd_nom = "$&vdd_nom"
set vcore_nom = "$&vcore_nom"
set vcc_top = "$&vcc_top"

dc vcc $vcore_nom 0.6 -2m
let ok_half = $vdd_nom / 2
meas dc fall when v(xctl.ok)=$&ok_half fall=1
set trip_fall = "$&fall"
dc vcc 0.6 $vcc_top 2m
let ok_half = $vdd_nom / 2
meas dc rise when v(xctl.ok)=$&ok_half rise=1
set trip_rise = "$&rise"

let trip_fall_v = $trip_fall
let trip_rise_v = $trip_rise
let vcore_nom = $vcore_nom
let trip_high = trip_fall_v
if trip_rise_v > trip_high
  let trip_high = trip_rise_v
end
let hyst_mv = 1000 * (trip_rise_v - trip_fall_v)
let margin_vcore_mv = 1000 * (vcore_nom - trip_high)
echo "trip_fall_v = $&trip_fall_v"
echo "trip_rise_v = $&trip_rise_v"
echo "hyst_mv = $&hyst_mv"
echo "margin_vcore_mv = $&margin_vcore_mv"
.endc
.end
