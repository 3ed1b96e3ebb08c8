prism-tap kick: ringing after a kick on every port with the RF off
.include benches/supplies.inc

* 5 mA, 4 ps current kick on the supply at 50 ps
ikick_vcc vcc 0 pulse(0 5m 50p 1p 1p 2p 1)
ikick_ref sup iref pulse(0 20u 50p 1p 1p 2p 1)

ven en 0 0
ren1 en en_sense 1k
ren2 en en_det 1k
ren3 en en_dm 1k

* test pin with its pad, ESD diodes and the tester
.include benches/testpin.inc

* substrate tie kicked by 50 mV, reaching every collector through its junction
vsub subk 0 pulse(0 50m 50p 1p 1p 2p 1)
rsub subk sub 10

* both RF ports terminated in 50 ohm and kicked by 20 mV
vin src 0 pulse(0 20m 50p 1p 1p 2p 1)
rsrc src rf_in 50
vout srco gnd_o pulse(0 20m 50p 1p 1p 2p 1)
rload srco rf_out 50

xdut rf_in rf_out vcc vdd_dig 0 gnd_o sub iref en_sense en_det en_dm test prism_tap_rf

.options method=gear
.control
save v(rf_out) v(gnd_o) v(rf_in) v(xdut.xamp.core_c1) v(xdut.b3) v(xdut.xamp.xcore.x2_e4) v(xdut.xamp.core_vcas2)

* a step of 1 ps still gives eight points a period at 120 GHz
tran 1p 1.5n 0 1p

* early and late swing at the ports and behind the cascodes
* The drawn core is extracted flat, so the stage-2 emitter e4 is x2_e4 there (x2.e4 in the
* schematic view, which this probe does not reach).
let vout = v(rf_out) - v(gnd_o)
meas tran early_out pp vout from=0.1n to=0.3n
meas tran late_out pp vout from=1.3n to=1.5n
meas tran early_in pp v(rf_in) from=0.1n to=0.3n
meas tran late_in pp v(rf_in) from=1.3n to=1.5n
meas tran early_c1 pp v(xdut.xamp.core_c1) from=0.1n to=0.3n
meas tran late_c1 pp v(xdut.xamp.core_c1) from=1.3n to=1.5n
meas tran early_b3 pp v(xdut.b3) from=0.1n to=0.3n
meas tran late_b3 pp v(xdut.b3) from=1.3n to=1.5n
meas tran early_e4 pp v(xdut.xamp.xcore.x2_e4) from=0.1n to=0.3n
meas tran late_e4 pp v(xdut.xamp.xcore.x2_e4) from=1.3n to=1.5n
meas tran early_vcas2 pp v(xdut.xamp.core_vcas2) from=0.1n to=0.3n
meas tran late_vcas2 pp v(xdut.xamp.core_vcas2) from=1.3n to=1.5n

let ring_out = 20*log10(late_out/early_out)
let ring_in = 20*log10(late_in/early_in)
let ring_c1 = 20*log10(late_c1/early_c1)
let ring_b3 = 20*log10(late_b3/early_b3)
let ring_e4 = 20*log10(late_e4/early_e4)
let ring_vcas2 = 20*log10(late_vcas2/early_vcas2)
print ring_out ring_in ring_c1 ring_b3 ring_e4 ring_vcas2

let ring_db = ring_out
let ring_db = ring_in gt ring_db ? ring_in : ring_db
let ring_db = ring_c1 gt ring_db ? ring_c1 : ring_db
let ring_db = ring_b3 gt ring_db ? ring_b3 : ring_db
let ring_db = ring_e4 gt ring_db ? ring_e4 : ring_db
let ring_db = ring_vcas2 gt ring_db ? ring_vcas2 : ring_db
print ring_db
.endc
.end
