prism-tap mode: tap_ctrl steps sel through 0, 1, 2, 3 and back to 0, then test_en falls, RF off
.include benches/supplies.inc
.include benches/logicpins.inc

* Each state lasts 160 ns, eight clocks: a change of sel is taken on the fourth clock edge
* after it (80 ns), which leaves 80 ns, more than five time constants of the loaded pin, for
* the reading over the state's last 5 ns. The first state also waits out the reset, released at
* 5 ns, since tap_ctrl makes its first selection on the sixth edge (110 ns).
*   state   0 to 180 ns   180 to 340   340 to 500   500 to 660   660 to 820   820 to 980
*   sel     0             1            2            3            0            0, test_en low
*   pin     forced 1 V    voltmeter    voltmeter    forced 1 V   forced 1 V   forced 1 V
.param vd = {vdd_dig}
vclk clk_d 0 pulse(0 {vd} 10n 0.5n 0.5n 9.5n 20n)
vrst rst_d 0 pwl(0 0 5n 0 5.5n {vd})
vten ten_d 0 pwl(0 {vd} 820n {vd} 820.5n 0)
vsel0 sel0_d 0 pwl(0 0 180n 0 180.5n {vd} 340n {vd} 340.5n 0 500n 0 500.5n {vd} 660n {vd} 660.5n 0)
vsel1 sel1_d 0 pwl(0 0 340n 0 340.5n {vd} 660n {vd} 660.5n 0)
xpclk clk_d clk logic_pin
xprst rst_d rst_n logic_pin
xpten ten_d test_en logic_pin
xpsel0 sel0_d sel0 logic_pin
xpsel1 sel1_d sel1 logic_pin
.model tap_ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/tap_ctrl_cosim.vvp"]
+ delay=10p

* test pin with its pad, ESD diodes and the tester, whose relay puts the force channel (1.0 V
* through 100 ohm) on the pin for the current readings
.include benches/testpin.inc
vforce force 0 1.0
vrelay relay 0 pwl(0 1 180n 1 180.5n 0 500n 0 500.5n 1)
sforce test force relay 0 tester_relay
.model tester_relay sw vt=0.5 vh=0.1 ron=100 roff=1e12

rsrc rf_in 0 50
xdut rf_in rf_out vcc vdd_dig 0 gnd_o 0 iref clk rst_n test_en sel0 sel1 test prism_tap
rload rf_out gnd_o 50

.options method=gear
.control
save v(test) v(vcc) i(vforce) i(l.xdut.xrf.xamp.xs_feed1_out.l1) i(l.xdut.xrf.xamp.xs_vfeed2.l1)
+ v(xdut.xrf.xamp.xcore.det) v(xdut.xrf.xamp.xcore.dm) v(xdut.xrf.xamp.xcore.x5_gn_sense)
+ v(xdut.xrf.xamp.xcore.x5_gn_det) v(xdut.xrf.xamp.xcore.x5_gn_dm)

* d_cosim keeps Icarus for one analysis only, so this transient is the whole bench. RF off, so
* the truncation-error control is left free.
tran 0.1n 980n

* Currents are those into the pin, the tester's own 10 Mohm taken out of the force channel's.
* The sense current is held against (Ic1 + Ic3)/100, the stage currents taken in their straps.
let ipin = i(vforce) + v(test)/10meg
meas tran isense_a avg ipin from=175n to=180n
meas tran istage1_a avg i(l.xdut.xrf.xamp.xs_feed1_out.l1) from=175n to=180n
meas tran istage2_a avg i(l.xdut.xrf.xamp.xs_vfeed2.l1) from=175n to=180n
meas tran isense_b avg ipin from=815n to=820n
meas tran istage1_b avg i(l.xdut.xrf.xamp.xs_feed1_out.l1) from=815n to=820n
meas tran istage2_b avg i(l.xdut.xrf.xamp.xs_vfeed2.l1) from=815n to=820n
let sense_ua = isense_a*1e6
let error_a = 100*abs(isense_a/((istage1_a + istage2_a)/100) - 1)
let error_b = 100*abs(isense_b/((istage1_b + istage2_b)/100) - 1)
let sense_error_pct = error_a gt error_b ? error_a : error_b
print sense_ua error_a error_b sense_error_pct

* det and dm at the pin against their own nodes
meas tran det_pin_v avg v(test) from=335n to=340n
meas tran det_node_v avg v(xdut.xrf.xamp.xcore.det) from=335n to=340n
meas tran dm_pin_v avg v(test) from=495n to=500n
meas tran dm_node_v avg v(xdut.xrf.xamp.xcore.dm) from=495n to=500n
let det_pin_error_mv = 1000*abs(det_pin_v - det_node_v)
let dm_pin_error_mv = 1000*abs(dm_pin_v - dm_node_v)
print det_pin_error_mv dm_pin_error_mv

* pin current at 1.0 V with nothing selected, and with test_en low
meas tran iidle avg ipin from=655n to=660n
meas tran ioff avg ipin from=975n to=980n
let idle_pin_na = 1e9*abs(iidle)
let off_pin_na = 1e9*abs(ioff)
print idle_pin_na off_pin_na

* gates at vcc/2: time with any two on together, and the least gap between two selections
meas tran vcc_v avg v(vcc) from=0 to=980n
let half = vcc_v/2
set half_s = "$&half"
let on_sense = v(xdut.xrf.xamp.xcore.x5_gn_sense) gt half
let on_det = v(xdut.xrf.xamp.xcore.x5_gn_det) gt half
let on_dm = v(xdut.xrf.xamp.xcore.x5_gn_dm) gt half
let pairs = on_sense*on_det + on_sense*on_dm + on_det*on_dm
meas tran overlap_s integ pairs from=0 to=980n
let overlap_ns = 1e9*overlap_s
meas tran sense_off when v(xdut.xrf.xamp.xcore.x5_gn_sense)=$half_s fall=1
meas tran det_on when v(xdut.xrf.xamp.xcore.x5_gn_det)=$half_s rise=1
meas tran det_off when v(xdut.xrf.xamp.xcore.x5_gn_det)=$half_s fall=1
meas tran dm_on when v(xdut.xrf.xamp.xcore.x5_gn_dm)=$half_s rise=1
meas tran dm_off when v(xdut.xrf.xamp.xcore.x5_gn_dm)=$half_s fall=1
meas tran sense_on when v(xdut.xrf.xamp.xcore.x5_gn_sense)=$half_s rise=2
let gap_a = det_on - sense_off
let gap_b = dm_on - det_off
let gap_c = sense_on - dm_off
let gap_ab = gap_a lt gap_b ? gap_a : gap_b
let gap_ns = 1e9*(gap_ab lt gap_c ? gap_ab : gap_c)
print overlap_ns gap_ns
.endc
.end
