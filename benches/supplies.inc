* prism_tap_rf with its models, and the supplies and reference every bench shares
.include spice/ind4t.spice
.include spice/xfmr4t.spice
.include spice/tap_amp.spice
.include spice/prism_tap_rf.spice
.include spice/prism_tap.spice

* supplies through their pad and wire resistance; iref is a 100 uA source of 10 Mohm
vsup sup 0 {vdd}
rsup sup vcc 0.2
vdig dig 0 {vdd_dig}
rdig dig vdd_dig 1
iref sup iref 100u
riref sup iref 10meg
