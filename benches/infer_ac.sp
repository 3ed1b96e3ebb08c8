prism-tap infer, small-signal part: S21 at 60 GHz and the time constant of the loaded test pin
.include benches/supplies.inc

* det held selected at vdd_dig through 1 kohm, as tap_ctrl's registered output selects it
vet et 0 {vdd_dig}
ren1 0 en_sense 1k
ren2 et en_det 1k
ren3 0 en_dm 1k

* test pin with its pad, ESD diodes and the tester
.include benches/testpin.inc

* ac current into the pin, used only to measure its time constant
iprobe 0 test dc 0 ac 0

* the ac 1 gives S21 = 2 v(rf_out, gnd_o)
vrf src 0 dc 0 ac 1
rsrc src rf_in 50
xdut rf_in rf_out vcc vdd_dig 0 gnd_o 0 iref en_sense en_det en_dm test prism_tap_rf
rload rf_out gnd_o 50

* die temperature and input power as node voltages, for the tester's record
.param pin_dbm = -35
btemp tdie 0 v=temper
rtemp tdie 0 1meg
vpin pin 0 {pin_dbm}
rpin pin 0 1meg

.control
save v(test) v(rf_out) v(gnd_o) v(sup) v(tdie) v(pin)

* conditions
op
let infer_vcc_v = v(sup)
let infer_temp_c = v(tdie)
let infer_pin_dbm = v(pin)
print infer_vcc_v infer_temp_c infer_pin_dbm

ac lin 1 60e9 60e9
let s21_60g_db = db(2*(v(rf_out) - v(gnd_o)))
print s21_60g_db

* The pin sees the detector load and the gate's on-resistance into its whole capacitance.
* On the drawn core that is about 4 ns at tt and slow_hot, 3 ns at fast_cold and 7 ns at
* slow_cold, where the gate's resistance is highest.
alter @vrf[acmag] = 0
alter @iprobe[acmag] = 1
ac lin 1 100e3 100e3
let pin_res_ohm = real(v(test))
let pin_cap_f = imag(1/v(test))/(2*pi*100e3)
let pin_tau_ns = 1e9*pin_res_ohm*pin_cap_f
let settle_ns = 5*pin_tau_ns
print pin_res_ohm pin_cap_f pin_tau_ns settle_ns
.endc
.end
