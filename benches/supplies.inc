* prism_tap_rf with its models, and the supplies and reference every bench shares
.include spice/ind4t.spice
.include spice/xfmr4t.spice
.include spice/tap_amp.spice
.include spice/prism_tap_rf.spice
.include spice/prism_tap.spice

* The supply reaches the vcc pad through 0.5 nH and 0.2 ohm of bondwire and pad, stated once
* here for every bench; the robust bench holds it from 0 to 1 nH. iref is a 100 uA source of
* 10 Mohm.
.param feed_l = 0.5n
vsup sup 0 {vdd}
rsup sup feed 0.2
lfeed feed vcc {feed_l}
vdig dig 0 {vdd_dig}
rdig dig vdd_dig 1
iref sup iref 100u
riref sup iref 10meg
