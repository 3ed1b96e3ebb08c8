prism-tap infer: gain inferred from the loaded test pin at -35 dBm, against S21 at 60 GHz
.include benches/supplies.inc

* static enables at vdd_dig through 1 kohm, as tap_ctrl's registered outputs
ves es 0 0
vet et 0 0
vem em 0 0
ren1 es en_sense 1k
ren2 et en_det 1k
ren3 em en_dm 1k

* test pin with its pad, ESD diodes and the tester
.include benches/testpin.inc

* ac current into the pin, used only to measure its time constant
iprobe 0 test dc 0 ac 0

* -35 dBm available from 50 ohm; the ac 1 also gives S21 = 2 v(rf_out)
.param pin_dbm = -35
.param tone_v = {sqrt(8*50*10**((pin_dbm-30)/10))}
vrf src 0 dc 0 ac 1 sin(0 {tone_v} 60e9 0)
rsrc src rf_in 50
xdut rf_in rf_out vcc vdd_dig 0 0 iref en_sense en_det en_dm test prism_tap_rf
rload rf_out 0 50

* die temperature and input power as node voltages, for the tester's record
btemp tdie 0 v=temper
rtemp tdie 0 1meg
vpin pin 0 {pin_dbm}
rpin pin 0 1meg

.options method=gear
.control
save v(test) v(rf_out) v(src) v(xdut.xamp.xcore.dm) v(sup) v(tdie) v(pin) v(dig)

* conditions
op
let vdig_v = v(dig)
set vdig_s = "$&vdig_v"
let infer_vcc_v = v(sup)
let infer_temp_c = v(tdie)
let infer_pin_dbm = v(pin)
print infer_vcc_v infer_temp_c infer_pin_dbm

ac lin 1 60e9 60e9
let s21_60g_db = db(2*v(rf_out))
print s21_60g_db

* RF off, dm selected
alter vem dc=$vdig_s
op
let dm_off_v = v(test)
set dm_plot = $curplot
print dm_off_v

* RF off, det selected
alter vem dc=0
alter vet dc=$vdig_s
op
let det_off_v = v(test)
let dm_idle_v = v(xdut.xamp.xcore.dm)
set det_plot = $curplot
print det_off_v

* The tone leaves dm alone: dm_on_v is the RF-off reading, and the transient below watches
* the deselected dm node (its own 500 MHz pole, no pin) so that the post script can bound
* what the tone would have moved it by.
let dm_on_v = {$dm_plot}.dm_off_v
print dm_on_v

* pin time constant with det selected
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
if pin_tau_ns gt 10
  echo "Error: the test pin settles with more than 10 ns, too slow for the RF-on run"
end
let t_settle = 1e-9*settle_ns
let t_stop = t_settle + 0.5e-9
set t_settle_s = "$&t_settle"
set t_stop_s = "$&t_stop"

* RF on, det selected: five time constants, then 0.5 ns (30 periods of the tone) averaged
if pin_tau_ns le 10
  tran 0.4p $t_stop_s 0 0.4p
  meas tran det_on_v avg v(test) from=$t_settle_s to=$t_stop_s
  meas tran dm_tone_v avg v(xdut.xamp.xcore.dm) from=$t_settle_s to=$t_stop_s
  meas tran out_pp pp v(rf_out) from=$t_settle_s to=$t_stop_s
  meas tran in_pp pp v(src) from=$t_settle_s to=$t_stop_s
  let dm_tone_shift_v = dm_tone_v - {$det_plot}.dm_idle_v
  print dm_tone_shift_v

  * into a matched load, gain = 2 v(rf_out) / v(src), as for S21
  let tran_gain_db = 20*log10(2*out_pp/in_pp)
  print tran_gain_db
end
.endc
.end
