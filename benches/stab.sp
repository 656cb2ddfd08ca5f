* KAPSI stab bench: loop gain of the sink, source and copy regulation loops
* ----------------------------------------------------------------------------
* stab.sp   three loops, active and parked, codes 1, 32, 63
* ----------------------------------------------------------------------------
.include ../cells/kapsi_stage.spice

* kapsi_stage is driven by the channel's bias and DAC, with a 0 V injection source between each
* loop's break pins (op-amp output, and the gate line it drives). That node is driven by the
* op-amp's low output impedance into a gate, so voltage injection gives the loop gain
* T = -v(amp)/v(drv).

* supplies and return
VDD    vdd_s   0      {vdd}
RDD    vdd_s   vdd    1
VRET   ret_s   0      {vdd/2}
RRET   ret_s   ret    100
IBIAS  0       ibias  5u
RBIAS  0       ibias  1g

* electrode: the double layer is a short at loop frequencies, so 10 kOhm to a level source
VEL    el_s    0      {vdd/2}
REL    el_s    el     10k

* code bits, range and phase drives as DC levels in the VDD domain
VB0    b0      0      0
VB1    b1      0      0
VB2    b2      0      0
VB3    b3      0      0
VB4    b4      0      0
VB5    b5      0      0
VRNG   rng     0      0
VRNGB  rng_b   0      {vdd}
VSON   son     0      0
VSONB  son_b   0      {vdd}
VAON   aon     0      0
VAONB  aon_b   0      {vdd}
VTG    tg      0      0
VTGB   tg_b    0      {vdd}

* bias, dac and the stage with its three loops broken
XBIAS  vdd 0 ibias vn_dac vb_amp_n vb_amp_p  kapsi_bias
XDAC   vdd 0 vn_dac b0 b1 b2 b3 b4 b5 vgp  kapsi_dac
XSTG   vdd 0 vgp el ret vb_amp_n vb_amp_p son son_b aon aon_b tg tg_b
+      rng rng_b amp_n drv_n amp_p drv_p amp_c drv_c  kapsi_stage
VIN    drv_n   amp_n  dc 0 ac 0
VIP    drv_p   amp_p  dc 0 ac 0
VIC    drv_c   amp_c  dc 0 ac 0

* wire loads of kapsi_channel on the stage's inputs
CWVG   vgp     0      30f

.option reltol=1e-5 rshunt=1e12 noopiter
* rshunt 1 TOhm at each node: the code-0 operating point went to NaN without it (see the pulse bench)
* noopiter: every operating point here needs gmin stepping (about 1800 iterations, and most of
* the bench's time); the direct Newton attempt before it always failed, so it is skipped.
.control
let vd = @vdd[dc]

* both ranges; codes 1, 32, 63; sink active then source active; electrode at the return, then
* 0.45 V from the active rail. The other output loop is parked in each case, so every loop is
* measured both active and parked. One file per case: stab_LOOP_RANGE_CODE_PHASE_PLACE.txt
* with |T| in dB and its phase (loop 1 sink, 2 source, 3 copy; range 1 full, 2 low; phase 1
* sink on, 2 source on; place 1 return, 2 near the rail); stab_post.py takes the margins and
* the least of each loop. Near the rail only the active output loop is measured: the parked
* loop closes through its replica and the copy through P_11, neither of which sees el (both
* read the same margin at either level within 0.1 deg, stab bench at ff_cold).
foreach range 1 2
  if $range = 1
    alter vrng dc = 0
    alter vrngb dc = $&vd
    set ratio = 20
  else
    alter vrng dc = $&vd
    alter vrngb dc = 0
    set ratio = 5
  end
  foreach code 1 32 63
    let rest = $code
    let l0 = vd * (rest - 2 * floor(rest / 2))
    let rest = floor(rest / 2)
    let l1 = vd * (rest - 2 * floor(rest / 2))
    let rest = floor(rest / 2)
    let l2 = vd * (rest - 2 * floor(rest / 2))
    let rest = floor(rest / 2)
    let l3 = vd * (rest - 2 * floor(rest / 2))
    let rest = floor(rest / 2)
    let l4 = vd * (rest - 2 * floor(rest / 2))
    let rest = floor(rest / 2)
    let l5 = vd * (rest - 2 * floor(rest / 2))
    alter vb0 dc = $&l0
    alter vb1 dc = $&l1
    alter vb2 dc = $&l2
    alter vb3 dc = $&l3
    alter vb4 dc = $&l4
    alter vb5 dc = $&l5
    let amps = $code * 5u / 63 * $ratio
    foreach phase 1 2
      if $phase = 1
        alter vson dc = $&vd
        alter vsonb dc = 0
        alter vaon dc = 0
        alter vaonb dc = $&vd
      else
        alter vson dc = 0
        alter vsonb dc = $&vd
        alter vaon dc = $&vd
        alter vaonb dc = 0
      end
      foreach place 1 2
        if $place = 1
          let vel = vd / 2
        else
          if $phase = 1
            let vel = 0.45 + amps * 10k
          else
            let vel = vd - 0.45 - amps * 10k
          end
        end
        alter vel dc = $&vel
        foreach loop 1 2 3
          set wanted = 0
          if $place = 1
            set wanted = 1
          end
          if $loop = $phase
            set wanted = 1
          end
          if $wanted = 1
            alter vin ac = 0
            alter vip ac = 0
            alter vic ac = 0
            if $loop = 1
              alter vin ac = 1
            end
            if $loop = 2
              alter vip ac = 1
            end
            if $loop = 3
              alter vic ac = 1
            end
            ac dec 20 0.01 10meg
            if $loop = 1
              let t = -v(amp_n) / v(drv_n)
            end
            if $loop = 2
              let t = -v(amp_p) / v(drv_p)
            end
            if $loop = 3
              let t = -v(amp_c) / v(drv_c)
            end
            let tdb = db(t)
            let tph = 180 / pi * cph(t)
            wrdata stab_{$loop}_{$range}_{$code}_{$phase}_{$place}.txt tdb tph
            destroy
          end
        end
      end
    end
  end
end
.endc
.end
