prism-tap op: supply power and the largest HBT collector-emitter voltage, idle and under a -22 dBm tone
.include benches/supplies.inc

* enables stand for tap_ctrl's registered outputs at vdd_dig, through 1 kohm
ves es 0 0
vet et 0 0
vem em 0 0
ren1 es en_sense 1k
ren2 et en_det 1k
ren3 em en_dm 1k

* test pin with its pad, ESD diodes and tester, forced to 1.0 V for the current reading
.include benches/testpin.inc
rforce test force 1g
vforce force 0 1.0

* 60 GHz tone of -22 dBm available power, on after 0.1 ns
.param tone_v = {sqrt(8*50*10**(-2.2-3))}
vrf src 0 dc 0 sin(0 {tone_v} 60e9 0.1n)
rsrc src rf_in 50
xdut rf_in rf_out vcc vdd_dig 0 gnd_o 0 iref en_sense en_det en_dm test prism_tap_rf
rload rf_out gnd_o 50

.options method=gear
.control
* results go through shell variables because each tran starts a new plot
op
let vdd_v = v(sup)
let vdig_v = v(dig)
set vdd_s = "$&vdd_v"
set vdig_s = "$&vdig_v"
set vce_s = 0

foreach sel 3 1 2 0
  * start each state from a fresh operating point, not from the last transient
  reset
  alter ves dc=0
  alter vet dc=0
  alter vem dc=0
  alter rforce=1g
  if $sel = 0
    alter ves dc=$vdig_s
    alter rforce=100
  end
  if $sel = 1
    alter vet dc=$vdig_s
  end
  if $sel = 2
    alter vem dc=$vdig_s
  end
  tran 0.4p 0.6n 0 0.4p

  * Q1 Q2 Q5 of stage 1, Q3 Q4 Q5 of stage 2, bias Q1 to Q8, then the detector diode Qb, Qd and Qdm
  * Inner nets go by their names in the extracted core (x1_e2 for x1.e2), which every
  * sign-off run simulates; signoff does not rename probes below the nested xcore.
  let vq = 0
  let each = vecmax(v(xdut.xamp.xcore.x1_e2) - v(xdut.xamp.e1_c))
  let vq = each gt vq ? each : vq
  let each = vecmax(v(xdut.xamp.c1_c) - v(xdut.xamp.xcore.x1_e2))
  let vq = each gt vq ? each : vq
  let each = vecmax(v(xdut.xamp.xcore.sense1) - v(xdut.xamp.e1_c))
  let vq = each gt vq ? each : vq
  let each = vecmax(v(xdut.xamp.xcore.x2_e4) - v(xdut.xamp.gnd_s2_c))
  let vq = each gt vq ? each : vq
  let each = vecmax(v(xdut.xamp.c2_c) - v(xdut.xamp.xcore.x2_e4))
  let vq = each gt vq ? each : vq
  let each = vecmax(v(xdut.xamp.xcore.sense2) - v(xdut.xamp.gnd_s2_c))
  let vq = each gt vq ? each : vq
  let each = vecmax(v(xdut.xamp.core_iref) - v(xdut.xamp.core_gnd_dc))
  let vq = each gt vq ? each : vq
  let each = vecmax(v(xdut.xamp.xcore.x3_pd) - v(xdut.xamp.xcore.x3_e2))
  let vq = each gt vq ? each : vq
  let each = vecmax(v(xdut.xamp.xcore.x3_n4) - v(xdut.xamp.core_gnd_dc))
  let vq = each gt vq ? each : vq
  let each = vecmax(v(xdut.xamp.xcore.x3_n5) - v(xdut.xamp.core_gnd_dc))
  let vq = each gt vq ? each : vq
  let each = vecmax(v(xdut.xamp.xcore.x3_n1) - v(xdut.xamp.core_gnd_dc))
  let vq = each gt vq ? each : vq
  let each = vecmax(v(xdut.xamp.xcore.x3_n3) - v(xdut.xamp.core_gnd_dc))
  let vq = each gt vq ? each : vq
  let each = vecmax(v(xdut.xamp.xcore.x3_pd2) - v(xdut.xamp.core_gnd_dc))
  let vq = each gt vq ? each : vq
  let each = vecmax(v(xdut.xamp.xcore.x4_vbdet) - v(xdut.xamp.core_gnd_dc))
  let vq = each gt vq ? each : vq
  let each = vecmax(v(xdut.xamp.xcore.det) - v(xdut.xamp.core_gnd_dc))
  let vq = each gt vq ? each : vq
  let each = vecmax(v(xdut.xamp.xcore.dm) - v(xdut.xamp.core_gnd_dc))
  let vq = each gt vq ? each : vq
  echo "vce_sel$sel = $&vq"
  let before = $vce_s
  let larger = vq gt before ? vq : before
  set vce_s = "$&larger"

  * sense reading against (Ic1 + Ic3)/100, the stage currents taken in their supply straps
  if $sel = 0
    meas tran isense avg i(vforce) from=0.02n to=0.1n
    meas tran istage1 avg i(l.xdut.xamp.xs_feed1_out.l1) from=0.02n to=0.1n
    meas tran istage2 avg i(l.xdut.xamp.xs_vfeed2.l1) from=0.02n to=0.1n
    let sense_ua = isense*1e6
    let stage1_ma = istage1*1e3
    let stage2_ma = istage2*1e3
    let sense_error_pct = 100*abs(sense_ua/(10*(stage1_ma + stage2_ma)) - 1)
    print sense_ua stage1_ma stage2_ma sense_error_pct
  end
  if $sel = 3
    meas tran isup avg i(vsup) from=0.02n to=0.1n
    meas tran idig avg i(vdig) from=0.02n to=0.1n
    let power_mw = -(isup*$vdd_s + idig*$vdig_s)*1000
    print power_mw
  end
end

let vce_max_v = $vce_s
print vce_max_v
.endc
.end
