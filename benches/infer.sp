prism-tap infer: gain inferred from the test pin at -35 dBm, against S21 at 60 GHz
.include benches/supplies.inc

* dm is selected from the operating point, so it reads at once; det follows after a
* break-before-make gap and has the rest of the 15 ns to settle through the test pin
ves es 0 0
vem em 0 pwl(0 {vdd_dig} 1.45n {vdd_dig} 1.5n 0)
vet et 0 pwl(0 0 1.6n 0 1.65n {vdd_dig})
ren1 es en_sense 1k
ren2 et en_det 1k
ren3 em en_dm 1k
rtest test 0 1meg
ctest test 0 100f

* -35 dBm available from 50 ohm; the ac 1 also gives S21 = 2 v(rf_out)
.param pin_dbm = -35
.param tone_v = {sqrt(8*50*10**((pin_dbm-30)/10))}
vrf src 0 dc 0 ac 1 sin(0 {tone_v} 60e9 0)
rsrc src rf_in 50
xdut rf_in rf_out vcc vdd_dig 0 0 iref en_sense en_det en_dm test prism_tap
rload rf_out 0 50

* die temperature and input power as node voltages, for the tester's record
btemp tdie 0 v=temper
rtemp tdie 0 1meg
vpin pin 0 {pin_dbm}
rpin pin 0 1meg

.options method=gear
.control
op
let infer_vcc_v = v(sup)
let infer_temp_c = v(tdie)
let infer_pin_dbm = v(pin)
print infer_vcc_v infer_temp_c infer_pin_dbm

ac lin 1 60e9 60e9
let s21_60g_db = db(2*v(rf_out))
print s21_60g_db

* RF off: no tone, so a coarse step will do
alter @vrf[sin] = [ 0 0 60e9 0 ]
tran 5p 15n 0 5p
meas tran dm_off_v avg v(test) from=0.9n to=1.4n
meas tran det_off_v avg v(test) from=14.4n to=14.9n

* RF on, with the step short enough for the 60 GHz tone at the output
reset
tran 0.4p 15n 0 0.4p
meas tran dm_on_v avg v(test) from=0.9n to=1.4n
meas tran det_on_v avg v(test) from=14.4n to=14.9n
meas tran out_pp pp v(rf_out) from=14.0n to=14.9n
meas tran in_pp pp v(src) from=14.0n to=14.9n

* into a matched load, gain = 2 v(rf_out) / v(src), as for S21
let tran_gain_db = 20*log10(2*out_pp/in_pp)
print tran_gain_db
.endc
.end
