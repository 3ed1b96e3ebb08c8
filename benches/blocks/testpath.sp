testpath: tap_det and tap_mux with sense devices and the tester at the test pin

.param rf_amp = 60m
.param rf_on = 0
.param t_rf = 0.3n
.param sense_sel = 1
.param pair_sel = 0
.param t_switch = 1.5n
.param r_force = 100
.param r_meter = 1e12

* supplies
Vvcc vcc 0 {vdd}
Vdig vdd_dig 0 {vdd_dig}

* sense devices near 0.75 mA, set unequal so that a swapped mirror weight shows
Is1 vcc bs1 0.7m
Xrs1 bs1 bs1 0 0 npn13G2 Nx=1
Is2 vcc bs2 0.8m
Xrs2 bs2 bs2 0 0 npn13G2 Nx=1
Vs1 sense1 cs1 0
Xsense1 cs1 bs1 0 0 npn13G2 Nx=1
Vs2 sense2 cs2 0
Xsense2 cs2 bs2 0 0 npn13G2 Nx=1

* rf_out: 60 GHz source and the 50 ohm load of the next stage
Vrf rf_src 0 sin(0 {2*rf_amp*rf_on} 60G {t_rf} 0)
Rrf rf_src det_in 50
Rload det_in 0 50

Xdet det_in vcc det dm 0 0 tap_det
Xmux vcc vdd_dig sense1 sense2 det dm en_sense en_det en_dm test 0 0 tap_mux

* enables at vdd_dig through 1 kohm with 50 ps edges
* dm is read first because it needs no settling after the tone starts
Vsel_sense sel_sense 0 pwl(0 0 0.2n 0 0.25n {vdd_dig*sense_sel})
Vsel_dm sel_dm 0 pwl(0 {vdd_dig*pair_sel} {t_switch} {vdd_dig*pair_sel} {t_switch+50p} 0)
Vsel_det sel_det 0 pwl(0 0 {t_switch+200p} 0 {t_switch+250p} {vdd_dig*pair_sel})
Rsel_sense sel_sense en_sense 1k
Rsel_dm sel_dm en_dm 1k
Rsel_det sel_det en_det 1k

* tester: voltmeter, or 1.0 V forced through r_force for the current reading
Rmeter test 0 {r_meter}
Cmeter test 0 100f
Rforce test force {r_force}
Vforce force 0 1.0

* thermal voltage at the run temperature
.csparam tone_start = {t_rf}
Bvt vt 0 v=8.617333e-5*(temper+273.15)
Rvt vt 0 1k

* gear avoids the 'timestep too small' stops of the kit's MOS models
.option method=gear reltol=1e-4

.control
set num_threads=1
let failed = 0

* collector-current sense, test forced to 1.0 V
save i(vforce) i(vs1) i(vs2) v(xmux.gn_sense) v(xmux.gp_sense) v(xmux.gn_det) v(xmux.gp_det) v(xmux.gn_dm) v(xmux.gp_dm)
tran 5p 6n
let i_out = -1e9
let i_s1 = -1e9
let i_s2 = -1e9
meas tran i_out avg i(vforce) from=5n to=6n
meas tran i_s1 avg i(vs1) from=5n to=6n
meas tran i_s2 avg i(vs2) from=5n to=6n
if i_out = -1e9 | i_s1 = -1e9 | i_s2 = -1e9
  let failed = failed + 1
  echo "sense reading failed"
else
  let expected = (6*i_s1 + 12*i_s2)/100
  let error_pct = 100*(i_out - expected)/expected
  set sense_ratio = "$&error_pct"
  let out_ua = 1e6*i_out
  set sense_out = "$&out_ua"
end
let g1 = -1e9
let g2 = -1e9
let g3 = -1e9
let g4 = -1e9
let g5 = -1e9
let g6 = -1e9
meas tran g1 find v(xmux.gn_sense) at=6n
meas tran g2 find v(xmux.gp_sense) at=6n
meas tran g3 find v(xmux.gn_det) at=6n
meas tran g4 find v(xmux.gp_det) at=6n
meas tran g5 find v(xmux.gn_dm) at=6n
meas tran g6 find v(xmux.gp_dm) at=6n
if g1 = -1e9 | g2 = -1e9 | g3 = -1e9 | g4 = -1e9 | g5 = -1e9 | g6 = -1e9
  let failed = failed + 1
  echo "gate readings failed"
end
let g1 = floor(1000*g1 + 0.5)/1000
let g2 = floor(1000*g2 + 0.5)/1000
let g3 = floor(1000*g3 + 0.5)/1000
let g4 = floor(1000*g4 + 0.5)/1000
let g5 = floor(1000*g5 + 0.5)/1000
let g6 = floor(1000*g6 + 0.5)/1000
set sense_gates = ( "$&g1" "$&g2" "$&g3" "$&g4" "$&g5" "$&g6" )

* RF off: dm then det at the voltmeter
alterparam sense_sel = 0
alterparam pair_sel = 1
alterparam r_force = 1e12
alterparam r_meter = 1Meg
reset
save v(test) v(det) v(dm) v(xmux.gn_sense) v(xmux.gp_sense) v(xmux.gn_det) v(xmux.gp_det) v(xmux.gn_dm) v(xmux.gp_dm)
tran 10p 30n 0 10p
let dm_off = -1e9
let det_off = -1e9
let vce_off = -1e9
meas tran dm_off avg v(test) from=1.0n to=1.5n
meas tran det_off avg v(test) from=29n to=30n
let vce_all = max(v(det), v(dm))
meas tran vce_off max vce_all from=0 to=30n
if dm_off = -1e9 | det_off = -1e9 | vce_off = -1e9
  let failed = failed + 1
  echo "RF-off readings failed"
else
  set v_dm_off = "$&dm_off"
  set v_det_off = "$&det_off"
  set v_vce_off = "$&vce_off"
end
let g1 = -1e9
let g2 = -1e9
let g3 = -1e9
let g4 = -1e9
let g5 = -1e9
let g6 = -1e9
meas tran g1 find v(xmux.gn_sense) at=1.4n
meas tran g2 find v(xmux.gp_sense) at=1.4n
meas tran g3 find v(xmux.gn_det) at=1.4n
meas tran g4 find v(xmux.gp_det) at=1.4n
meas tran g5 find v(xmux.gn_dm) at=1.4n
meas tran g6 find v(xmux.gp_dm) at=1.4n
if g1 = -1e9 | g2 = -1e9 | g3 = -1e9 | g4 = -1e9 | g5 = -1e9 | g6 = -1e9
  let failed = failed + 1
  echo "gate readings failed"
end
let g1 = floor(1000*g1 + 0.5)/1000
let g2 = floor(1000*g2 + 0.5)/1000
let g3 = floor(1000*g3 + 0.5)/1000
let g4 = floor(1000*g4 + 0.5)/1000
let g5 = floor(1000*g5 + 0.5)/1000
let g6 = floor(1000*g6 + 0.5)/1000
set dm_gates = ( "$&g1" "$&g2" "$&g3" "$&g4" "$&g5" "$&g6" )
let g1 = -1e9
let g2 = -1e9
let g3 = -1e9
let g4 = -1e9
let g5 = -1e9
let g6 = -1e9
meas tran g1 find v(xmux.gn_sense) at=30n
meas tran g2 find v(xmux.gp_sense) at=30n
meas tran g3 find v(xmux.gn_det) at=30n
meas tran g4 find v(xmux.gp_det) at=30n
meas tran g5 find v(xmux.gn_dm) at=30n
meas tran g6 find v(xmux.gp_dm) at=30n
if g1 = -1e9 | g2 = -1e9 | g3 = -1e9 | g4 = -1e9 | g5 = -1e9 | g6 = -1e9
  let failed = failed + 1
  echo "gate readings failed"
end
let g1 = floor(1000*g1 + 0.5)/1000
let g2 = floor(1000*g2 + 0.5)/1000
let g3 = floor(1000*g3 + 0.5)/1000
let g4 = floor(1000*g4 + 0.5)/1000
let g5 = floor(1000*g5 + 0.5)/1000
let g6 = floor(1000*g6 + 0.5)/1000
set det_gates = ( "$&g1" "$&g2" "$&g3" "$&g4" "$&g5" "$&g6" )

* RF on: the 60 GHz run, 15 ns at 0.4 ps
alterparam rf_on = 1
reset
save v(test) v(det) v(dm) v(det_in) v(xdet.bd) v(vt) v(vcc)
tran 0.4p 15n 0 0.4p
let dm_on = -1e9
let det_on = -1e9
let vce_on = -1e9
let vt_run = -1e9
meas tran dm_on avg v(test) from=1.0n to=1.5n
meas tran det_on avg v(test) from=14.5n to=15n
meas tran vt_run avg v(vt) from=14n to=15n
let vce_all = max(v(det), v(dm))
meas tran vce_on max vce_all from=0 to=15n

* amplitudes from the rms over 60 whole cycles
let base_mean = -1e9
let base_rms = -1e9
let in_rms = -1e9
meas tran base_mean avg v(xdet.bd) from=14n to=15n
let base_ac = v(xdet.bd) - base_mean
meas tran base_rms rms base_ac from=14n to=15n
meas tran in_rms rms v(det_in) from=14n to=15n

if dm_on = -1e9 | det_on = -1e9 | vce_on = -1e9 | vt_run = -1e9 | base_mean = -1e9 | base_rms = -1e9 | in_rms = -1e9
  let failed = failed + 1
  echo "RF-on readings failed"
else
  set v_dm_on = "$&dm_on"
  set v_det_on = "$&det_on"
  set v_vce_on = "$&vce_on"
  let coupling = base_rms/in_rms
  let u_base = sqrt(2)*base_rms/vt_run
  set v_coupling = "$&coupling"
  set v_u_base = "$&u_base"

* settling: last exit from a band of 0.1% of (vcc - det_on) about the final reading
  let supply = v(vcc)[0]
  set v_supply = "$&supply"
  let band = 1e-3*(supply - det_on)
  let upper = det_on + band
  let lower = det_on - band
  let t_up = -1e9
  let t_low = -1e9
  meas tran t_up when v(test)=upper cross=last
  meas tran t_low when v(test)=lower cross=last
  if t_up = -1e9 & t_low = -1e9
    let failed = failed + 1
    echo "settling failed"
  else
    let t_last = max(t_up, t_low)
    let settle = (t_last - tone_start)*1e9
    set v_settle = "$&settle"
  end
end

if failed = 0
  let supply = $v_supply
  let det_off = $v_det_off
  let dm_off = $v_dm_off
  let i0 = ((supply - det_on)/(supply - dm_on))/((supply - det_off)/(supply - dm_off))

* invert I0(u) by bisection over its power series
  let lo = 0
  let hi = 6
  repeat 50
    let mid = (lo + hi)/2
    let sum = 1
    let term = 1
    let k = 1
    repeat 30
      let term = term*mid*mid/(4*k*k)
      let sum = sum + term
      let k = k + 1
    end
    if sum > i0
      let hi = mid
    else
      let lo = mid
    end
  end
  let vce_off = $v_vce_off
  let vce_max = max(vce_off, vce_on)

  echo "sense_ratio_error_pct = $sense_ratio"
  echo "sense_out_ua = $sense_out"
  echo "det_off_v = $v_det_off"
  echo "dm_off_v = $v_dm_off"
  echo "det_on_v = $v_det_on"
  echo "dm_on_v = $v_dm_on"
  echo "i0_ratio = $&i0"
  echo "u_implied = $&mid"
  echo "u_base = $v_u_base"
  echo "coupling_ratio = $v_coupling"
  echo "det_settle_ns = $v_settle"
  echo "vce_det_max_v = $&vce_max"
  echo "sense_state_gn_sense_v = $sense_gates[1]"
  echo "sense_state_gp_sense_v = $sense_gates[2]"
  echo "sense_state_gn_det_v = $sense_gates[3]"
  echo "sense_state_gp_det_v = $sense_gates[4]"
  echo "sense_state_gn_dm_v = $sense_gates[5]"
  echo "sense_state_gp_dm_v = $sense_gates[6]"
  echo "det_state_gn_sense_v = $det_gates[1]"
  echo "det_state_gp_sense_v = $det_gates[2]"
  echo "det_state_gn_det_v = $det_gates[3]"
  echo "det_state_gp_det_v = $det_gates[4]"
  echo "det_state_gn_dm_v = $det_gates[5]"
  echo "det_state_gp_dm_v = $det_gates[6]"
  echo "dm_state_gn_sense_v = $dm_gates[1]"
  echo "dm_state_gp_sense_v = $dm_gates[2]"
  echo "dm_state_gn_det_v = $dm_gates[3]"
  echo "dm_state_gp_det_v = $dm_gates[4]"
  echo "dm_state_gn_dm_v = $dm_gates[5]"
  echo "dm_state_gp_dm_v = $dm_gates[6]"
else
  echo "testpath: $&failed reading(s) failed, no figures printed"
end
.endc

.end
