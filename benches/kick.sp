prism-tap kick: ringing after a kick on every port with the RF off
.include benches/supplies.inc

* 5 mA, 4 ps current kick on the supply at 50 ps
ikick_vcc vcc 0 pulse(0 5m 50p 1p 1p 2p 1)
ikick_ref sup iref pulse(0 20u 50p 1p 1p 2p 1)

ven en 0 0
ren1 en en_sense 1k
ren2 en en_det 1k
ren3 en en_dm 1k
rtest test 0 1meg
ctest test 0 100f

* substrate tie kicked by 50 mV, reaching every collector through its junction
vsub subk 0 pulse(0 50m 50p 1p 1p 2p 1)
rsub subk sub 10

* both RF ports terminated in 50 ohm and kicked by 20 mV
vin src 0 pulse(0 20m 50p 1p 1p 2p 1)
rsrc src rf_in 50
vout srco 0 pulse(0 20m 50p 1p 1p 2p 1)
rload srco rf_out 50

xdut rf_in rf_out vcc vdd_dig 0 sub iref en_sense en_det en_dm test prism_tap

.options method=gear
.control
* a step of 0.5 ps resolves ringing up to well above 120 GHz
tran 0.5p 1.5n 0 0.5p
meas tran early_out pp v(rf_out) from=0.1n to=0.3n
meas tran late_out pp v(rf_out) from=1.3n to=1.5n
meas tran early_in pp v(rf_in) from=0.1n to=0.3n
meas tran late_in pp v(rf_in) from=1.3n to=1.5n
let ring_out = 20*log10(late_out/early_out)
let ring_in = 20*log10(late_in/early_in)
let ring_db = ring_out gt ring_in ? ring_out : ring_in
print ring_out ring_in ring_db
.endc
.end
