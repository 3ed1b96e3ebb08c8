v {xschem version=3.4.6 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {RF detector, matched dummy and their bias} 0 -560 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 100 -300 0 0 {name=Ccd
model=cap_cmim
w=2.63u
l=2.63u
m=1
spiceprefix=X}
N 100 -330 100 -350 {lab=det_in}
C {devices/lab_pin.sym} 100 -350 3 0 {name=l1 sig_type=std_logic lab=det_in}
N 100 -270 100 -250 {lab=bd}
C {devices/lab_pin.sym} 100 -250 1 0 {name=l2 sig_type=std_logic lab=bd}
T {Cc, 11 fF: a coupling near 0.15 against the four units' base
input and the base wiring, with 9 fF of load on rf_out} 170 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 -100 0 0 {name=Cpd
model=cap_cmim
w=3.6u
l=3.6u
m=1
spiceprefix=X}
N 100 -130 100 -150 {lab=bd}
C {devices/lab_pin.sym} 100 -150 3 0 {name=l3 sig_type=std_logic lab=bd}
N 100 -70 100 -50 {lab=gnd_dc}
C {devices/lab_pin.sym} 100 -50 1 0 {name=l4 sig_type=std_logic lab=gnd_dc}
T {Cp, 20 fF: the larger part of the divider,
so the ratio follows the HBT corners less} 170 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 -300 0 0 {name=Rbd
w=1e-6
l=1u
model=rppd
body=sub
spiceprefix=X
b=0
m=1}
N 400 -330 400 -350 {lab=vbdet}
C {devices/lab_pin.sym} 400 -350 3 0 {name=l5 sig_type=std_logic lab=vbdet}
N 400 -270 400 -250 {lab=bd}
C {devices/lab_pin.sym} 400 -250 1 0 {name=l6 sig_type=std_logic lab=bd}
T {330 ohm: 6x the base node impedance at 60 GHz; more would
add Miller load on det through the four units' Cbc} 470 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 -300 0 0 {name=Rld
w=0.5e-6
l=9.05u
model=rppd
body=sub
spiceprefix=X
b=0
m=1}
N 700 -330 700 -350 {lab=vcc}
C {devices/lab_pin.sym} 700 -350 3 0 {name=l7 sig_type=std_logic lab=vcc}
N 700 -270 700 -250 {lab=det}
C {devices/lab_pin.sym} 700 -250 1 0 {name=l8 sig_type=std_logic lab=det}
T {4.8 kohm: with the det node's own load (TG, wire and Qd, no filter
cap) a pole near 410 MHz on the drawn core, and a short settling
of the test pin; its 150 uA holds the power} 770 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1000 -100 0 0 {name=Qd1
model=npn13G2
spiceprefix=X
Nx=1
}
N 1020 -130 1020 -150 {lab=det}
C {devices/lab_pin.sym} 1020 -150 3 0 {name=l9 sig_type=std_logic lab=det}
N 980 -100 960 -100 {lab=bd}
C {devices/lab_pin.sym} 960 -100 0 0 {name=l10 sig_type=std_logic lab=bd}
N 1020 -70 1020 -50 {lab=gnd_dc}
C {devices/lab_pin.sym} 1020 -50 1 0 {name=l11 sig_type=std_logic lab=gnd_dc}
N 1020 -100 1040 -100 {lab=sub}
C {devices/lab_pin.sym} 1040 -100 0 1 {name=l12 sig_type=std_logic lab=sub}
C {sg13g2_pr/npn13G2.sym} 1150 -100 0 0 {name=Qd2
model=npn13G2
spiceprefix=X
Nx=1
}
N 1170 -130 1170 -150 {lab=det}
C {devices/lab_pin.sym} 1170 -150 3 0 {name=l13 sig_type=std_logic lab=det}
N 1130 -100 1110 -100 {lab=bd}
C {devices/lab_pin.sym} 1110 -100 0 0 {name=l14 sig_type=std_logic lab=bd}
N 1170 -70 1170 -50 {lab=gnd_dc}
C {devices/lab_pin.sym} 1170 -50 1 0 {name=l15 sig_type=std_logic lab=gnd_dc}
N 1170 -100 1190 -100 {lab=sub}
C {devices/lab_pin.sym} 1190 -100 0 1 {name=l16 sig_type=std_logic lab=sub}
C {sg13g2_pr/npn13G2.sym} 1300 -100 0 0 {name=Qd3
model=npn13G2
spiceprefix=X
Nx=1
}
N 1320 -130 1320 -150 {lab=det}
C {devices/lab_pin.sym} 1320 -150 3 0 {name=l17 sig_type=std_logic lab=det}
N 1280 -100 1260 -100 {lab=bd}
C {devices/lab_pin.sym} 1260 -100 0 0 {name=l18 sig_type=std_logic lab=bd}
N 1320 -70 1320 -50 {lab=gnd_dc}
C {devices/lab_pin.sym} 1320 -50 1 0 {name=l19 sig_type=std_logic lab=gnd_dc}
N 1320 -100 1340 -100 {lab=sub}
C {devices/lab_pin.sym} 1340 -100 0 1 {name=l20 sig_type=std_logic lab=sub}
C {sg13g2_pr/npn13G2.sym} 1450 -100 0 0 {name=Qd4
model=npn13G2
spiceprefix=X
Nx=1
}
N 1470 -130 1470 -150 {lab=det}
C {devices/lab_pin.sym} 1470 -150 3 0 {name=l21 sig_type=std_logic lab=det}
N 1430 -100 1410 -100 {lab=bd}
C {devices/lab_pin.sym} 1410 -100 0 0 {name=l22 sig_type=std_logic lab=bd}
N 1470 -70 1470 -50 {lab=gnd_dc}
C {devices/lab_pin.sym} 1470 -50 1 0 {name=l23 sig_type=std_logic lab=gnd_dc}
N 1470 -100 1490 -100 {lab=sub}
C {devices/lab_pin.sym} 1490 -100 0 1 {name=l24 sig_type=std_logic lab=sub}
T {Qd: four one-emitter units, as Qb, at about 150 uA} 1000 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 200 0 0 {name=Ccm
model=cap_cmim
w=2.63u
l=2.63u
m=1
spiceprefix=X}
N 100 170 100 150 {lab=gnd_dc}
C {devices/lab_pin.sym} 100 150 3 0 {name=l25 sig_type=std_logic lab=gnd_dc}
N 100 230 100 250 {lab=bdm}
C {devices/lab_pin.sym} 100 250 1 0 {name=l26 sig_type=std_logic lab=bdm}
T {as Ccd, top plate to gnd_dc} 170 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 400 0 0 {name=Cpm
model=cap_cmim
w=3.6u
l=3.6u
m=1
spiceprefix=X}
N 100 370 100 350 {lab=bdm}
C {devices/lab_pin.sym} 100 350 3 0 {name=l27 sig_type=std_logic lab=bdm}
N 100 430 100 450 {lab=gnd_dc}
C {devices/lab_pin.sym} 100 450 1 0 {name=l28 sig_type=std_logic lab=gnd_dc}
T {as Cpd} 170 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 200 0 0 {name=Rbm
w=1e-6
l=1u
model=rppd
body=sub
spiceprefix=X
b=0
m=1}
N 400 170 400 150 {lab=vbdet}
C {devices/lab_pin.sym} 400 150 3 0 {name=l29 sig_type=std_logic lab=vbdet}
N 400 230 400 250 {lab=bdm}
C {devices/lab_pin.sym} 400 250 1 0 {name=l30 sig_type=std_logic lab=bdm}
T {as Rbd} 470 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 200 0 0 {name=Rlm
w=0.5e-6
l=9.05u
model=rppd
body=sub
spiceprefix=X
b=0
m=1}
N 700 170 700 150 {lab=vcc}
C {devices/lab_pin.sym} 700 150 3 0 {name=l31 sig_type=std_logic lab=vcc}
N 700 230 700 250 {lab=dm}
C {devices/lab_pin.sym} 700 250 1 0 {name=l32 sig_type=std_logic lab=dm}
T {as Rld} 770 240 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1000 400 0 0 {name=Qdm1
model=npn13G2
spiceprefix=X
Nx=1
}
N 1020 370 1020 350 {lab=dm}
C {devices/lab_pin.sym} 1020 350 3 0 {name=l33 sig_type=std_logic lab=dm}
N 980 400 960 400 {lab=bdm}
C {devices/lab_pin.sym} 960 400 0 0 {name=l34 sig_type=std_logic lab=bdm}
N 1020 430 1020 450 {lab=gnd_dc}
C {devices/lab_pin.sym} 1020 450 1 0 {name=l35 sig_type=std_logic lab=gnd_dc}
N 1020 400 1040 400 {lab=sub}
C {devices/lab_pin.sym} 1040 400 0 1 {name=l36 sig_type=std_logic lab=sub}
C {sg13g2_pr/npn13G2.sym} 1150 400 0 0 {name=Qdm2
model=npn13G2
spiceprefix=X
Nx=1
}
N 1170 370 1170 350 {lab=dm}
C {devices/lab_pin.sym} 1170 350 3 0 {name=l37 sig_type=std_logic lab=dm}
N 1130 400 1110 400 {lab=bdm}
C {devices/lab_pin.sym} 1110 400 0 0 {name=l38 sig_type=std_logic lab=bdm}
N 1170 430 1170 450 {lab=gnd_dc}
C {devices/lab_pin.sym} 1170 450 1 0 {name=l39 sig_type=std_logic lab=gnd_dc}
N 1170 400 1190 400 {lab=sub}
C {devices/lab_pin.sym} 1190 400 0 1 {name=l40 sig_type=std_logic lab=sub}
C {sg13g2_pr/npn13G2.sym} 1300 400 0 0 {name=Qdm3
model=npn13G2
spiceprefix=X
Nx=1
}
N 1320 370 1320 350 {lab=dm}
C {devices/lab_pin.sym} 1320 350 3 0 {name=l41 sig_type=std_logic lab=dm}
N 1280 400 1260 400 {lab=bdm}
C {devices/lab_pin.sym} 1260 400 0 0 {name=l42 sig_type=std_logic lab=bdm}
N 1320 430 1320 450 {lab=gnd_dc}
C {devices/lab_pin.sym} 1320 450 1 0 {name=l43 sig_type=std_logic lab=gnd_dc}
N 1320 400 1340 400 {lab=sub}
C {devices/lab_pin.sym} 1340 400 0 1 {name=l44 sig_type=std_logic lab=sub}
C {sg13g2_pr/npn13G2.sym} 1450 400 0 0 {name=Qdm4
model=npn13G2
spiceprefix=X
Nx=1
}
N 1470 370 1470 350 {lab=dm}
C {devices/lab_pin.sym} 1470 350 3 0 {name=l45 sig_type=std_logic lab=dm}
N 1430 400 1410 400 {lab=bdm}
C {devices/lab_pin.sym} 1410 400 0 0 {name=l46 sig_type=std_logic lab=bdm}
N 1470 430 1470 450 {lab=gnd_dc}
C {devices/lab_pin.sym} 1470 450 1 0 {name=l47 sig_type=std_logic lab=gnd_dc}
N 1470 400 1490 400 {lab=sub}
C {devices/lab_pin.sym} 1490 400 0 1 {name=l48 sig_type=std_logic lab=sub}
T {Qdm: as Qd, interdigitated with it} 1000 320 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 800 0 0 {name=Rfeed
w=0.5e-6
l=12.24u
model=rppd
body=sub
spiceprefix=X
b=0
m=1}
N 400 770 400 750 {lab=vcc}
C {devices/lab_pin.sym} 400 750 3 0 {name=l49 sig_type=std_logic lab=vcc}
N 400 830 400 850 {lab=vbdet}
C {devices/lab_pin.sym} 400 850 1 0 {name=l50 sig_type=std_logic lab=vbdet}
T {RL / 0.745, same width and orientation as the loads: with Rshunt
the load drop is 0.745 vcc - Vbe, so det rests 0.255 vcc above
the base (0.51 V at 2.0 V), which centres the 12 mismatch samples
between saturation and the 1.5 V Vce limit at every corner} 470 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 1100 0 0 {name=Rshunt
w=0.5e-6
l=36.29u
model=rppd
body=sub
spiceprefix=X
b=0
m=1}
N 400 1070 400 1050 {lab=vbdet}
C {devices/lab_pin.sym} 400 1050 3 0 {name=l51 sig_type=std_logic lab=vbdet}
N 400 1130 400 1150 {lab=gnd_dc}
C {devices/lab_pin.sym} 400 1150 1 0 {name=l52 sig_type=std_logic lab=gnd_dc}
T {RL / 0.255: takes Vbe / Rshunt from the feed, which
cancels Vbe in the rest point of det} 470 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 1100 0 0 {name=Cvb
model=cap_cmim
w=21.7u
l=4.6u
m=1
spiceprefix=X}
N 700 1070 700 1050 {lab=vbdet}
C {devices/lab_pin.sym} 700 1050 3 0 {name=l53 sig_type=std_logic lab=vbdet}
N 700 1130 700 1150 {lab=gnd_dc}
C {devices/lab_pin.sym} 700 1150 1 0 {name=l54 sig_type=std_logic lab=gnd_dc}
T {150 fF: holds vbdet at 60 GHz, so the tone that leaks through Rbd
is not rectified in Qb, which would move dm} 770 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1000 900 0 0 {name=Qb1
model=npn13G2
spiceprefix=X
Nx=1
}
N 1020 870 1020 850 {lab=vbdet}
C {devices/lab_pin.sym} 1020 850 3 0 {name=l55 sig_type=std_logic lab=vbdet}
N 980 900 960 900 {lab=vbdet}
C {devices/lab_pin.sym} 960 900 0 0 {name=l56 sig_type=std_logic lab=vbdet}
N 1020 930 1020 950 {lab=gnd_dc}
C {devices/lab_pin.sym} 1020 950 1 0 {name=l57 sig_type=std_logic lab=gnd_dc}
N 1020 900 1040 900 {lab=sub}
C {devices/lab_pin.sym} 1040 900 0 1 {name=l58 sig_type=std_logic lab=sub}
C {sg13g2_pr/npn13G2.sym} 1150 900 0 0 {name=Qb2
model=npn13G2
spiceprefix=X
Nx=1
}
N 1170 870 1170 850 {lab=vbdet}
C {devices/lab_pin.sym} 1170 850 3 0 {name=l59 sig_type=std_logic lab=vbdet}
N 1130 900 1110 900 {lab=vbdet}
C {devices/lab_pin.sym} 1110 900 0 0 {name=l60 sig_type=std_logic lab=vbdet}
N 1170 930 1170 950 {lab=gnd_dc}
C {devices/lab_pin.sym} 1170 950 1 0 {name=l61 sig_type=std_logic lab=gnd_dc}
N 1170 900 1190 900 {lab=sub}
C {devices/lab_pin.sym} 1190 900 0 1 {name=l62 sig_type=std_logic lab=sub}
C {sg13g2_pr/npn13G2.sym} 1300 900 0 0 {name=Qb3
model=npn13G2
spiceprefix=X
Nx=1
}
N 1320 870 1320 850 {lab=vbdet}
C {devices/lab_pin.sym} 1320 850 3 0 {name=l63 sig_type=std_logic lab=vbdet}
N 1280 900 1260 900 {lab=vbdet}
C {devices/lab_pin.sym} 1260 900 0 0 {name=l64 sig_type=std_logic lab=vbdet}
N 1320 930 1320 950 {lab=gnd_dc}
C {devices/lab_pin.sym} 1320 950 1 0 {name=l65 sig_type=std_logic lab=gnd_dc}
N 1320 900 1340 900 {lab=sub}
C {devices/lab_pin.sym} 1340 900 0 1 {name=l66 sig_type=std_logic lab=sub}
C {sg13g2_pr/npn13G2.sym} 1450 900 0 0 {name=Qb4
model=npn13G2
spiceprefix=X
Nx=1
}
N 1470 870 1470 850 {lab=vbdet}
C {devices/lab_pin.sym} 1470 850 3 0 {name=l67 sig_type=std_logic lab=vbdet}
N 1430 900 1410 900 {lab=vbdet}
C {devices/lab_pin.sym} 1410 900 0 0 {name=l68 sig_type=std_logic lab=vbdet}
N 1470 930 1470 950 {lab=gnd_dc}
C {devices/lab_pin.sym} 1470 950 1 0 {name=l69 sig_type=std_logic lab=gnd_dc}
N 1470 900 1490 900 {lab=sub}
C {devices/lab_pin.sym} 1490 900 0 1 {name=l70 sig_type=std_logic lab=sub}
T {Qb: four diode units against the four of Qd and of Qdm, each
instance its own mismatch draw (7% sigma for the ratio)} 1000 820 0 0 0.2 0.2 {}
C {devices/ipin.sym} -200 -460 0 1 {name=p0 lab=det_in}
C {devices/iopin.sym} -200 -430 0 1 {name=p1 lab=vcc}
C {devices/opin.sym} -200 -400 0 0 {name=p2 lab=det}
C {devices/opin.sym} -200 -370 0 0 {name=p3 lab=dm}
C {devices/iopin.sym} -200 -340 0 1 {name=p4 lab=gnd_dc}
C {devices/iopin.sym} -200 -310 0 1 {name=p5 lab=sub}
