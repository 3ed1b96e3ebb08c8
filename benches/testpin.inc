* prism-tap test pin as every bench loads it: the kit's ESD diodes and the tester
* The pad itself is drawn in tap_frame, so its capacitance comes from the extraction.
xesd_vdd vcc test 0 diodevdd_2kv
xesd_vss vcc test 0 diodevss_2kv

* The tester reads the pin with a DC voltmeter channel of 10 Mohm through its probe needle.
* The needle and the probe-card trace up to the channel relay are about 0.3 pF. The cable
* and channel behind the relay add tens of pF, but they only slow a settling that the tester
* waits out for milliseconds and leave the settled reading unchanged, so they are left out.
rtester test 0 10meg
ctester test 0 0.3p
