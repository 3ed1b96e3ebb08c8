prism-tap compress: gain drop under a -22 dBm 60 GHz tone against the small-signal S21
.include benches/supplies.inc

ven en 0 0
ren1 en en_sense 1k
ren2 en en_det 1k
ren3 en en_dm 1k
.include benches/testpin.inc

* -22 dBm available from the 50 ohm source, full amplitude from t = 0
.param tone_v = {sqrt(8*50*10**(-2.2-3))}
vrf src 0 dc 0 ac 1 sin(0 {tone_v} 60e9 0)
rsrc src rf_in 50
xdut rf_in rf_out vcc vdd_dig 0 gnd_o 0 iref en_sense en_det en_dm test prism_tap_rf
rload rf_out gnd_o 50

.options method=gear
.control
ac lin 1 60e9 60e9
let s21_ac = 2*mag(v(rf_out) - v(gnd_o))
let s21_db = 20*log10(s21_ac)
set s21_s = "$&s21_db"
print s21_db

* The slowest nodes that the tone moves are vcas1 and vcas2 (about 1.2 ns each, decap
* behind the divider) and vb1 (1 pF behind its 1 kohm ballast, 1 ns). We hold the tone for
* 5 ns, four of those time constants, and take the fundamental over the last ten cycles.
* The same DFT ten cycles earlier than 2.5 ns shows what settling is left.
tran 0.4p 5.0n 0 0.4p
let wt = 2*3.14159265358979*60e9*time
let vout = v(rf_out) - v(gnd_o)
let vcos = vout*cos(wt)
let vsin = vout*sin(wt)
meas tran ca integ vcos from=4.83333333n to=5.0n
meas tran sa integ vsin from=4.83333333n to=5.0n
meas tran cb integ vcos from=2.33333333n to=2.5n
meas tran sb integ vsin from=2.33333333n to=2.5n
let amp_late = 2*sqrt(ca^2 + sa^2)/0.166666667e-9
let amp_early = 2*sqrt(cb^2 + sb^2)/0.166666667e-9

* large-signal transducer gain: output power over the available -22 dBm
let pout_dbm = 10*log10(amp_late^2/(2*50)/1e-3)
let large_db = pout_dbm + 22
let gain_drop_db = $s21_s - large_db
let settle_db = 20*log10(amp_late/amp_early)
print pout_dbm large_db gain_drop_db settle_db
.endc
.end
