* tap_amp with its interstage open, as the model measures each stage

* test path off, enables low through 1 kohm
ven en 0 0
ren1 en en_sense 1k
ren2 en en_det 1k
ren3 en en_dm 1k
xdut rf_in rf_out vcc vdd_dig 0 gnd_o 0 iref en_sense en_det en_dm test b3_is b3 gnd_s2 tap_amp

* Measurement bias tee, which is not part of the design. The ideal 1 uH choke carries vb3
* through the secondary to the stage-2 base, and each interstage port couples through an
* ideal 10 nF block.
lchoke b3_is b3 1u
cblock_is b3_is is_port 10n
cblock_b3 b3 b3_port 10n

* The interstage ports and terminations return to the stage-2 ground tap (tap_amp's pin
* gnd_s2), because the secondary's loop closes there in the
* whole amplifier. Returned to the pad ground instead, each half takes in the 10 pH strap
* xg_s2 and the cascade of the two halves reads 1.7 dB below the whole amplifier at tt.
