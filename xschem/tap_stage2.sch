v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -600 0 0 {name=p0 lab=b3}
C {iopin.sym} -200 -580 0 0 {name=p1 lab=vcas2}
C {iopin.sym} -200 -560 0 0 {name=p2 lab=c2}
C {iopin.sym} -200 -540 0 0 {name=p3 lab=vcc_s2}
C {iopin.sym} -200 -520 0 0 {name=p4 lab=vfeed2}
C {iopin.sym} -200 -500 0 0 {name=p5 lab=out}
C {iopin.sym} -200 -480 0 0 {name=p6 lab=sense2}
C {iopin.sym} -200 -460 0 0 {name=p7 lab=gnd_s2}
C {iopin.sym} -200 -440 0 0 {name=p8 lab=sub}
C {sg13g2_pr/npn13G2.sym} 200 100 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=12}
C {lab_pin.sym} 220 70 0 1 {name=l1 lab=e4}
C {lab_pin.sym} 180 100 0 0 {name=l2 lab=b3}
C {lab_pin.sym} 220 130 0 1 {name=l3 lab=gnd_s2}
C {lab_pin.sym} 220 100 0 1 {name=l4 lab=sub}
T {12 emitters at 9 mA for the output P1dB\nat fast_cold, 0.75 mA each as in Q1} 260 80 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 300 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 270 0 1 {name=l5 lab=sense2}
C {lab_pin.sym} 180 300 0 0 {name=l6 lab=b3}
C {lab_pin.sym} 220 330 0 1 {name=l7 lab=gnd_s2}
C {lab_pin.sym} 220 300 0 1 {name=l8 lab=sub}
T {one-emitter current sense, Ic3/12} 260 280 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 -100 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=12}
C {lab_pin.sym} 220 -130 0 1 {name=l9 lab=c2}
C {lab_pin.sym} 180 -100 0 0 {name=l10 lab=vcas2}
C {lab_pin.sym} 220 -70 0 1 {name=l11 lab=e4}
C {lab_pin.sym} 220 -100 0 1 {name=l12 lab=sub}
T {cascode, same size as Q3} 260 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 -100 0 0 {name=R1 model=rppd w=6e-6 l=0.55e-6 m=1 b=0 body=sub spiceprefix=X}
C {lab_pin.sym} 500 -130 0 0 {name=l13 lab=c2}
C {lab_pin.sym} 500 -70 0 0 {name=l14 lab=vcc_s2}
T {36 ohm across L_c2: holds the load line\nat c2 near 50 ohm, so Q4 stays under 1.5 V} 560 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 -100 0 0 {name=C1 model=cap_cmim w=11.45e-6 l=11.45e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 -130 0 0 {name=l15 lab=c2}
C {lab_pin.sym} 700 -70 0 0 {name=l16 lab=out}
T {series C_out, 11.5 x 11.5 um} 760 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 -300 0 0 {name=R2 model=rppd w=30e-6 l=1.60e-6 m=1 b=0 body=sub spiceprefix=X}
C {lab_pin.sym} 500 -330 0 0 {name=l17 lab=vfeed2}
C {lab_pin.sym} 500 -270 0 0 {name=l18 lab=vcc_s2}
T {16 ohm feed: drops 0.15 V at 9 mA, so Q4 sits\nnear 0.8 V and its swing at fast_cold stays\nunder 1.5 V; 30 um wide for the current} 560 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 700 100 0 0 {name=C2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 700 70 0 0 {name=l19 lab=b3}
C {lab_pin.sym} 700 130 0 0 {name=l20 lab=gnd_s2}
T {wire to the secondary pin} 760 80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 100 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 800 70 0 0 {name=l21 lab=c2}
C {lab_pin.sym} 800 130 0 0 {name=l22 lab=gnd_s2}
T {strap to the L_c2 pin} 860 80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 100 0 0 {name=C4 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 900 70 0 0 {name=l23 lab=e4}
C {lab_pin.sym} 900 130 0 0 {name=l24 lab=gnd_s2}
T {short cascode strap} 960 80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 100 0 0 {name=C5 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1000 70 0 0 {name=l25 lab=out}
C {lab_pin.sym} 1000 130 0 0 {name=l26 lab=gnd_s2}
T {wire to the L_out pin} 1060 80 0 0 0.2 0.2 {}
T {output cascode} -200 -700 0 0 0.3 0.3 {}
