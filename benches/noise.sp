prism-tap noise: noise figure at 60 GHz, 50 ohm source at 290 K
.include benches/supplies.inc

ven en 0 0
ren1 en en_sense 1k
ren2 en en_det 1k
ren3 en en_dm 1k
.include benches/testpin.inc

* source resistor at the standard 290 K, load kept noiseless so the figure is the amplifier's own
vsrc src 0 dc 0 ac 1
rsrc src rf_in 50 temp=16.85
xdut rf_in rf_out vcc vdd_dig 0 gnd_o 0 iref en_sense en_det en_dm test prism_tap_rf
rload rf_out gnd_o 50 noisy=0

.noise v(rf_out, gnd_o) vsrc lin 3 59e9 61e9

.control
run
setplot noise1
let nf = 10*log10(inoise_spectrum^2/(4*1.380649e-23*290*50))
* the sweep's middle point is 60 GHz
let nf_60g_db = nf[1]
print frequency[1] nf_60g_db
.endc
.end
