v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -600 0 0 {name=p0 lab=rf_in}
C {iopin.sym} -200 -580 0 0 {name=p1 lab=b1}
C {iopin.sym} -200 -560 0 0 {name=p2 lab=vcas1}
C {iopin.sym} -200 -540 0 0 {name=p3 lab=c1}
C {iopin.sym} -200 -520 0 0 {name=p4 lab=vcc_s1}
C {iopin.sym} -200 -500 0 0 {name=p5 lab=sense1}
C {iopin.sym} -200 -480 0 0 {name=p6 lab=gnd_s1}
C {iopin.sym} -200 -460 0 0 {name=p7 lab=sub}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=7.00e-6 l=7.00e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=rf_in}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=b1}
T {series half of the input match;\n7.0 x 7.0 um, about 75 fF} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 100 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=6}
C {lab_pin.sym} 220 70 0 1 {name=l3 lab=e2}
C {lab_pin.sym} 180 100 0 0 {name=l4 lab=b1}
C {lab_pin.sym} 220 130 0 1 {name=l5 lab=gnd_s1}
C {lab_pin.sym} 220 100 0 1 {name=l6 lab=sub}
T {6 emitters at 4.5 mA: 0.75 mA each keeps\nthe sense and replica units cheap} 260 80 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 300 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 270 0 1 {name=l7 lab=sense1}
C {lab_pin.sym} 180 300 0 0 {name=l8 lab=b1}
C {lab_pin.sym} 220 330 0 1 {name=l9 lab=gnd_s1}
C {lab_pin.sym} 220 300 0 1 {name=l10 lab=sub}
T {one-emitter current sense, Ic1/6;\nits collector sits on a pmos diode} 260 280 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 -100 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=6}
C {lab_pin.sym} 220 -130 0 1 {name=l11 lab=c1}
C {lab_pin.sym} 180 -100 0 0 {name=l12 lab=vcas1}
C {lab_pin.sym} 220 -70 0 1 {name=l13 lab=e2}
C {lab_pin.sym} 220 -100 0 1 {name=l14 lab=sub}
T {cascode, same size as Q1} 260 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 -100 0 0 {name=R1 model=rppd w=6e-6 l=5.21e-6 m=1 b=0 body=sub spiceprefix=X}
C {lab_pin.sym} 500 -130 0 0 {name=l15 lab=c1}
C {lab_pin.sym} 500 -70 0 0 {name=l16 lab=vcc_s1}
T {237 ohm across the primary:\nsets the loaded Q for ripple and K} 560 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 700 100 0 0 {name=C2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 700 70 0 0 {name=l17 lab=b1}
C {lab_pin.sym} 700 130 0 0 {name=l18 lab=gnd_s1}
T {wire to the L_in pin} 760 80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 100 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 800 70 0 0 {name=l19 lab=c1}
C {lab_pin.sym} 800 130 0 0 {name=l20 lab=gnd_s1}
T {strap to the primary pin} 860 80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 100 0 0 {name=C4 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 900 70 0 0 {name=l21 lab=e2}
C {lab_pin.sym} 900 130 0 0 {name=l22 lab=gnd_s1}
T {short cascode strap} 960 80 0 0 0.2 0.2 {}
T {input cascode, series-C input match} -200 -700 0 0 0.3 0.3 {}
