* prism-tap test pin as every bench loads it: pad, ESD diodes and the tester
* The kit's bondpad model is an empty placeholder, so cpad carries the pad's own 72 fF
* (the default 80 um octagon, Metal3 to TopMetal2, from the kit's extraction table).
xpad test bondpad
cpad test 0 72f
xesd_vdd vcc test 0 diodevdd_2kv
xesd_vss vcc test 0 diodevss_2kv

* The tester reads the pin with a DC voltmeter channel of 10 Mohm through its probe needle.
* The needle and the probe-card trace up to the channel relay are about 0.3 pF. The cable
* and channel behind the relay add tens of pF, but they only slow a settling that the tester
* waits out for milliseconds and leave the settled reading unchanged, so they are left out.
rtester test 0 10meg
ctester test 0 0.3p
