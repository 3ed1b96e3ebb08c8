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
T {series half of the input match;\nsized by tools/size_network.py} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 200 0 0 {name=Q1a model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 170 0 1 {name=l3 lab=e2}
C {lab_pin.sym} 180 200 0 0 {name=l4 lab=b1}
C {lab_pin.sym} 220 230 0 1 {name=l5 lab=gnd_s1}
C {lab_pin.sym} 220 200 0 1 {name=l6 lab=sub}
T {Q1: six one-emitter units at 0.75 mA,\nso the two-unit replica matches by area} 260 180 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 200 0 0 {name=Q1b model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 170 0 1 {name=l7 lab=e2}
C {lab_pin.sym} 380 200 0 0 {name=l8 lab=b1}
C {lab_pin.sym} 420 230 0 1 {name=l9 lab=gnd_s1}
C {lab_pin.sym} 420 200 0 1 {name=l10 lab=sub}
C {sg13g2_pr/npn13G2.sym} 600 200 0 0 {name=Q1c model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 170 0 1 {name=l11 lab=e2}
C {lab_pin.sym} 580 200 0 0 {name=l12 lab=b1}
C {lab_pin.sym} 620 230 0 1 {name=l13 lab=gnd_s1}
C {lab_pin.sym} 620 200 0 1 {name=l14 lab=sub}
C {sg13g2_pr/npn13G2.sym} 800 200 0 0 {name=Q1d model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 170 0 1 {name=l15 lab=e2}
C {lab_pin.sym} 780 200 0 0 {name=l16 lab=b1}
C {lab_pin.sym} 820 230 0 1 {name=l17 lab=gnd_s1}
C {lab_pin.sym} 820 200 0 1 {name=l18 lab=sub}
C {sg13g2_pr/npn13G2.sym} 1000 200 0 0 {name=Q1e model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 170 0 1 {name=l19 lab=e2}
C {lab_pin.sym} 980 200 0 0 {name=l20 lab=b1}
C {lab_pin.sym} 1020 230 0 1 {name=l21 lab=gnd_s1}
C {lab_pin.sym} 1020 200 0 1 {name=l22 lab=sub}
C {sg13g2_pr/npn13G2.sym} 1200 200 0 0 {name=Q1f model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 170 0 1 {name=l23 lab=e2}
C {lab_pin.sym} 1180 200 0 0 {name=l24 lab=b1}
C {lab_pin.sym} 1220 230 0 1 {name=l25 lab=gnd_s1}
C {lab_pin.sym} 1220 200 0 1 {name=l26 lab=sub}
C {sg13g2_pr/npn13G2.sym} 200 400 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 370 0 1 {name=l27 lab=sense1}
C {lab_pin.sym} 180 400 0 0 {name=l28 lab=b1}
C {lab_pin.sym} 220 430 0 1 {name=l29 lab=gnd_s1}
C {lab_pin.sym} 220 400 0 1 {name=l30 lab=sub}
T {current sense, a seventh unit, Ic1/6;\nits collector sits on a pmos diode} 260 380 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=6}
C {lab_pin.sym} 220 -30 0 1 {name=l31 lab=c1}
C {lab_pin.sym} 180 0 0 0 {name=l32 lab=vcas1}
C {lab_pin.sym} 220 30 0 1 {name=l33 lab=e2}
C {lab_pin.sym} 220 0 0 1 {name=l34 lab=sub}
T {cascode, 6 emitters} 260 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 -200 0 0 {name=R1 model=rppd w=6e-6 l=5.21e-6 m=1 b=0 body=sub spiceprefix=X}
C {lab_pin.sym} 500 -230 0 0 {name=l35 lab=c1}
C {lab_pin.sym} 500 -170 0 0 {name=l36 lab=vcc_s1}
T {damps the interstage primary;\nsized by tools/size_network.py} 560 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 0 0 0 {name=C2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 0 {name=l37 lab=b1}
C {lab_pin.sym} 1500 30 0 0 {name=l38 lab=gnd_s1}
T {wire to the L_in pin} 1560 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 0 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 0 {name=l39 lab=c1}
C {lab_pin.sym} 1600 30 0 0 {name=l40 lab=gnd_s1}
T {strap to the primary pin} 1660 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1700 0 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 0 {name=l41 lab=e2}
C {lab_pin.sym} 1700 30 0 0 {name=l42 lab=gnd_s1}
T {cascode strap over six units} 1760 -20 0 0 0.2 0.2 {}
T {input cascode} -200 -700 0 0 0.3 0.3 {}
