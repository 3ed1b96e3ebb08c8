prism-tap infer, tester part: tap_ctrl selects dm, then det, and a -35 dBm tone comes on
.include benches/supplies.inc
.include benches/logicpins.inc

* d_cosim keeps Icarus for one analysis only (a second analysis after it stops or crashes), so
* every reading of this deck comes from one transient. S21 and the pin's time constant come
* from the small-signal deck (infer_ac.sp) run before it, which sets settle_ns, five time
* constants of the loaded pin.
.param settle = {settle_ns*1n}

* Reset is released at 5 ns and the clock's first rising edge is at 10 ns, so tap_ctrl makes dm
* on its sixth edge (110 ns). A change of sel is taken on the fourth edge after it, with the
* whole third clock all off (80 ns). The pin comes to dm from 0 V, a step of about 1.1 V, so
* dm is held for ten time constants (50 uV left) where the later steps of a few mV take five.
.param t_dm = 115n
.param t_det = {t_dm + 2*settle + 2n}
.param t_tone = {t_det + 81n + settle + 2n}
.param t_stop = {t_tone + settle + 0.5n}

* tester channels: 50 MHz clock, reset, test enable, and sel from 2 (dm) to 1 (det) at t_det
vclk clk_d 0 pulse(0 {vdd_dig} 10n 0.5n 0.5n 9.5n 20n)
vrst rst_d 0 pwl(0 0 5n 0 5.5n {vdd_dig})
vten ten_d 0 {vdd_dig}
vsel0 sel0_d 0 pwl(0 0 {t_det} 0 {t_det+0.5n} {vdd_dig})
vsel1 sel1_d 0 pwl(0 {vdd_dig} {t_det} {vdd_dig} {t_det+0.5n} 0)
xpclk clk_d clk logic_pin
xprst rst_d rst_n logic_pin
xpten ten_d test_en logic_pin
xpsel0 sel0_d sel0 logic_pin
xpsel1 sel1_d sel1 logic_pin
.model tap_ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/tap_ctrl_cosim.vvp"]
+ delay=10p

* test pin with its pad, ESD diodes and the tester
.include benches/testpin.inc

* -35 dBm available from 50 ohm, from t_tone
.param pin_dbm = -35
.param tone_v = {sqrt(8*50*10**((pin_dbm-30)/10))}
vrf src 0 dc 0 sin(0 {tone_v} 60e9 {t_tone})
rsrc src rf_in 50
xdut rf_in rf_out vcc vdd_dig 0 gnd_o 0 iref clk rst_n test_en sel0 sel1 test prism_tap
rload rf_out gnd_o 50

* times for the control section
.csparam t_det = {t_det}
.csparam t_tone = {t_tone}
.csparam t_stop = {t_stop}
.csparam t_on = {t_tone+settle}

.options method=gear xtrtol=2
.control
save v(test) v(rf_out) v(gnd_o) v(src) v(vcc) v(xdut.xrf.xamp.xcore.dm) v(xdut.xrf.xamp.xcore.x5_gn_sense)
+ v(xdut.xrf.xamp.xcore.x5_gn_det) v(xdut.xrf.xamp.xcore.x5_gn_dm)

* The steps are left to the truncation-error control (tmax 20 ps) so the RF-off part runs
* coarse. XSPICE lowers trtol to 1 for its A devices; xtrtol=2 gave det within 20 uV of a
* fixed 0.4 ps step at tt, for 15% fewer points than trtol=1.
tran 20p $&t_stop
let t_det_read = t_det - 2n
let t_tone_read = t_tone - 2n
set t_det_s = "$&t_det"
set t_det_read_s = "$&t_det_read"
set t_tone_s = "$&t_tone"
set t_tone_read_s = "$&t_tone_read"
set t_on_s = "$&t_on"
set t_stop_s = "$&t_stop"

* RF off: dm, then det, each read over the last 2 ns of its selection
meas tran dm_off_v avg v(test) from=$t_det_read_s to=$t_det_s
meas tran det_off_v avg v(test) from=$t_tone_read_s to=$t_tone_s
meas tran dm_idle_v avg v(xdut.xrf.xamp.xcore.dm) from=$t_tone_read_s to=$t_tone_s

* RF on, det selected: five time constants, then 0.5 ns (30 periods of the tone) averaged
meas tran det_on_v avg v(test) from=$t_on_s to=$t_stop_s
meas tran dm_tone_v avg v(xdut.xrf.xamp.xcore.dm) from=$t_on_s to=$t_stop_s
let vout = v(rf_out) - v(gnd_o)
meas tran out_pp pp vout from=$t_on_s to=$t_stop_s
meas tran in_pp pp v(src) from=$t_on_s to=$t_stop_s

* transmission-gate gates over each reading: the selected one at vcc, the others at 0
meas tran dm_gate_v min v(xdut.xrf.xamp.xcore.x5_gn_dm) from=$t_det_read_s to=$t_det_s
meas tran dm_det_v max v(xdut.xrf.xamp.xcore.x5_gn_det) from=$t_det_read_s to=$t_det_s
meas tran dm_sense_v max v(xdut.xrf.xamp.xcore.x5_gn_sense) from=$t_det_read_s to=$t_det_s
meas tran det_gate_v min v(xdut.xrf.xamp.xcore.x5_gn_det) from=$t_tone_read_s to=$t_stop_s
meas tran det_dm_v max v(xdut.xrf.xamp.xcore.x5_gn_dm) from=$t_tone_read_s to=$t_stop_s
meas tran det_sense_v max v(xdut.xrf.xamp.xcore.x5_gn_sense) from=$t_tone_read_s to=$t_stop_s
meas tran gate_vcc_v avg v(vcc) from=$t_tone_read_s to=$t_tone_s
let dm_other_v = dm_det_v gt dm_sense_v ? dm_det_v : dm_sense_v
let det_other_v = det_dm_v gt det_sense_v ? det_dm_v : det_sense_v
print dm_other_v det_other_v

* The tone leaves dm alone, so dm_on_v is the RF-off reading; the post bounds what the tone
* moved the deselected dm node by.
let dm_on_v = dm_off_v
let dm_tone_shift_v = dm_tone_v - dm_idle_v
print dm_on_v dm_tone_shift_v

* into a matched load, gain = 2 v(rf_out, gnd_o) / v(src), as for S21
let tran_gain_db = 20*log10(2*out_pp/in_pp)
print tran_gain_db
.endc
.end
