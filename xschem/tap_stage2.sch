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
C {sg13g2_pr/npn13G2.sym} 200 200 0 0 {name=Q3_1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 170 0 1 {name=l1 lab=e4}
C {lab_pin.sym} 180 200 0 0 {name=l2 lab=b3}
C {lab_pin.sym} 220 230 0 1 {name=l3 lab=e3_1}
C {lab_pin.sym} 220 200 0 1 {name=l4 lab=sub}
T {Q3: twelve one-emitter units at 0.75 mA,\neach on its own 82 ohm emitter resistor} 260 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 220 330 0 0 {name=Re1 model=rppd w=4e-6 l=1e-6 m=1 b=0 body=sub spiceprefix=X}
C {lab_pin.sym} 220 300 0 0 {name=l5 lab=e3_1}
C {lab_pin.sym} 220 360 0 0 {name=l6 lab=gnd_s2}
T {6.9 ohm for the stage: halves the gm\nsensitivity and linearises Q3} 280 310 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 200 0 0 {name=Q3_2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 170 0 1 {name=l7 lab=e4}
C {lab_pin.sym} 380 200 0 0 {name=l8 lab=b3}
C {lab_pin.sym} 420 230 0 1 {name=l9 lab=e3_2}
C {lab_pin.sym} 420 200 0 1 {name=l10 lab=sub}
C {sg13g2_pr/rppd.sym} 420 330 0 0 {name=Re2 model=rppd w=4e-6 l=1e-6 m=1 b=0 body=sub spiceprefix=X}
C {lab_pin.sym} 420 300 0 0 {name=l11 lab=e3_2}
C {lab_pin.sym} 420 360 0 0 {name=l12 lab=gnd_s2}
C {sg13g2_pr/npn13G2.sym} 600 200 0 0 {name=Q3_3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 170 0 1 {name=l13 lab=e4}
C {lab_pin.sym} 580 200 0 0 {name=l14 lab=b3}
C {lab_pin.sym} 620 230 0 1 {name=l15 lab=e3_3}
C {lab_pin.sym} 620 200 0 1 {name=l16 lab=sub}
C {sg13g2_pr/rppd.sym} 620 330 0 0 {name=Re3 model=rppd w=4e-6 l=1e-6 m=1 b=0 body=sub spiceprefix=X}
C {lab_pin.sym} 620 300 0 0 {name=l17 lab=e3_3}
C {lab_pin.sym} 620 360 0 0 {name=l18 lab=gnd_s2}
C {sg13g2_pr/npn13G2.sym} 800 200 0 0 {name=Q3_4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 170 0 1 {name=l19 lab=e4}
C {lab_pin.sym} 780 200 0 0 {name=l20 lab=b3}
C {lab_pin.sym} 820 230 0 1 {name=l21 lab=e3_4}
C {lab_pin.sym} 820 200 0 1 {name=l22 lab=sub}
C {sg13g2_pr/rppd.sym} 820 330 0 0 {name=Re4 model=rppd w=4e-6 l=1e-6 m=1 b=0 body=sub spiceprefix=X}
C {lab_pin.sym} 820 300 0 0 {name=l23 lab=e3_4}
C {lab_pin.sym} 820 360 0 0 {name=l24 lab=gnd_s2}
C {sg13g2_pr/npn13G2.sym} 1000 200 0 0 {name=Q3_5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 170 0 1 {name=l25 lab=e4}
C {lab_pin.sym} 980 200 0 0 {name=l26 lab=b3}
C {lab_pin.sym} 1020 230 0 1 {name=l27 lab=e3_5}
C {lab_pin.sym} 1020 200 0 1 {name=l28 lab=sub}
C {sg13g2_pr/rppd.sym} 1020 330 0 0 {name=Re5 model=rppd w=4e-6 l=1e-6 m=1 b=0 body=sub spiceprefix=X}
C {lab_pin.sym} 1020 300 0 0 {name=l29 lab=e3_5}
C {lab_pin.sym} 1020 360 0 0 {name=l30 lab=gnd_s2}
C {sg13g2_pr/npn13G2.sym} 1200 200 0 0 {name=Q3_6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 170 0 1 {name=l31 lab=e4}
C {lab_pin.sym} 1180 200 0 0 {name=l32 lab=b3}
C {lab_pin.sym} 1220 230 0 1 {name=l33 lab=e3_6}
C {lab_pin.sym} 1220 200 0 1 {name=l34 lab=sub}
C {sg13g2_pr/rppd.sym} 1220 330 0 0 {name=Re6 model=rppd w=4e-6 l=1e-6 m=1 b=0 body=sub spiceprefix=X}
C {lab_pin.sym} 1220 300 0 0 {name=l35 lab=e3_6}
C {lab_pin.sym} 1220 360 0 0 {name=l36 lab=gnd_s2}
C {sg13g2_pr/npn13G2.sym} 1400 200 0 0 {name=Q3_7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1420 170 0 1 {name=l37 lab=e4}
C {lab_pin.sym} 1380 200 0 0 {name=l38 lab=b3}
C {lab_pin.sym} 1420 230 0 1 {name=l39 lab=e3_7}
C {lab_pin.sym} 1420 200 0 1 {name=l40 lab=sub}
C {sg13g2_pr/rppd.sym} 1420 330 0 0 {name=Re7 model=rppd w=4e-6 l=1e-6 m=1 b=0 body=sub spiceprefix=X}
C {lab_pin.sym} 1420 300 0 0 {name=l41 lab=e3_7}
C {lab_pin.sym} 1420 360 0 0 {name=l42 lab=gnd_s2}
C {sg13g2_pr/npn13G2.sym} 1600 200 0 0 {name=Q3_8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 170 0 1 {name=l43 lab=e4}
C {lab_pin.sym} 1580 200 0 0 {name=l44 lab=b3}
C {lab_pin.sym} 1620 230 0 1 {name=l45 lab=e3_8}
C {lab_pin.sym} 1620 200 0 1 {name=l46 lab=sub}
C {sg13g2_pr/rppd.sym} 1620 330 0 0 {name=Re8 model=rppd w=4e-6 l=1e-6 m=1 b=0 body=sub spiceprefix=X}
C {lab_pin.sym} 1620 300 0 0 {name=l47 lab=e3_8}
C {lab_pin.sym} 1620 360 0 0 {name=l48 lab=gnd_s2}
C {sg13g2_pr/npn13G2.sym} 1800 200 0 0 {name=Q3_9 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1820 170 0 1 {name=l49 lab=e4}
C {lab_pin.sym} 1780 200 0 0 {name=l50 lab=b3}
C {lab_pin.sym} 1820 230 0 1 {name=l51 lab=e3_9}
C {lab_pin.sym} 1820 200 0 1 {name=l52 lab=sub}
C {sg13g2_pr/rppd.sym} 1820 330 0 0 {name=Re9 model=rppd w=4e-6 l=1e-6 m=1 b=0 body=sub spiceprefix=X}
C {lab_pin.sym} 1820 300 0 0 {name=l53 lab=e3_9}
C {lab_pin.sym} 1820 360 0 0 {name=l54 lab=gnd_s2}
C {sg13g2_pr/npn13G2.sym} 2000 200 0 0 {name=Q3_10 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2020 170 0 1 {name=l55 lab=e4}
C {lab_pin.sym} 1980 200 0 0 {name=l56 lab=b3}
C {lab_pin.sym} 2020 230 0 1 {name=l57 lab=e3_10}
C {lab_pin.sym} 2020 200 0 1 {name=l58 lab=sub}
C {sg13g2_pr/rppd.sym} 2020 330 0 0 {name=Re10 model=rppd w=4e-6 l=1e-6 m=1 b=0 body=sub spiceprefix=X}
C {lab_pin.sym} 2020 300 0 0 {name=l59 lab=e3_10}
C {lab_pin.sym} 2020 360 0 0 {name=l60 lab=gnd_s2}
C {sg13g2_pr/npn13G2.sym} 2200 200 0 0 {name=Q3_11 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2220 170 0 1 {name=l61 lab=e4}
C {lab_pin.sym} 2180 200 0 0 {name=l62 lab=b3}
C {lab_pin.sym} 2220 230 0 1 {name=l63 lab=e3_11}
C {lab_pin.sym} 2220 200 0 1 {name=l64 lab=sub}
C {sg13g2_pr/rppd.sym} 2220 330 0 0 {name=Re11 model=rppd w=4e-6 l=1e-6 m=1 b=0 body=sub spiceprefix=X}
C {lab_pin.sym} 2220 300 0 0 {name=l65 lab=e3_11}
C {lab_pin.sym} 2220 360 0 0 {name=l66 lab=gnd_s2}
C {sg13g2_pr/npn13G2.sym} 2400 200 0 0 {name=Q3_12 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2420 170 0 1 {name=l67 lab=e4}
C {lab_pin.sym} 2380 200 0 0 {name=l68 lab=b3}
C {lab_pin.sym} 2420 230 0 1 {name=l69 lab=e3_12}
C {lab_pin.sym} 2420 200 0 1 {name=l70 lab=sub}
C {sg13g2_pr/rppd.sym} 2420 330 0 0 {name=Re12 model=rppd w=4e-6 l=1e-6 m=1 b=0 body=sub spiceprefix=X}
C {lab_pin.sym} 2420 300 0 0 {name=l71 lab=e3_12}
C {lab_pin.sym} 2420 360 0 0 {name=l72 lab=gnd_s2}
C {sg13g2_pr/npn13G2.sym} 200 500 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 470 0 1 {name=l73 lab=sense2}
C {lab_pin.sym} 180 500 0 0 {name=l74 lab=b3}
C {lab_pin.sym} 220 530 0 1 {name=l75 lab=e5}
C {lab_pin.sym} 220 500 0 1 {name=l76 lab=sub}
T {current sense, a thirteenth unit, Ic3/12} 260 480 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 220 630 0 0 {name=Re13 model=rppd w=4e-6 l=1e-6 m=1 b=0 body=sub spiceprefix=X}
C {lab_pin.sym} 220 600 0 0 {name=l77 lab=e5}
C {lab_pin.sym} 220 660 0 0 {name=l78 lab=gnd_s2}
C {sg13g2_pr/npn13G2.sym} 200 0 0 0 {name=Q4a model=npn13G2 spiceprefix=X Nx=6}
C {lab_pin.sym} 220 -30 0 1 {name=l79 lab=c2}
C {lab_pin.sym} 180 0 0 0 {name=l80 lab=vcas2}
C {lab_pin.sym} 220 30 0 1 {name=l81 lab=e4}
C {lab_pin.sym} 220 0 0 1 {name=l82 lab=sub}
T {cascode, two devices of 6 emitters} 260 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 0 0 0 {name=Q4b model=npn13G2 spiceprefix=X Nx=6}
C {lab_pin.sym} 420 -30 0 1 {name=l83 lab=c2}
C {lab_pin.sym} 380 0 0 0 {name=l84 lab=vcas2}
C {lab_pin.sym} 420 30 0 1 {name=l85 lab=e4}
C {lab_pin.sym} 420 0 0 1 {name=l86 lab=sub}
C {sg13g2_pr/cap_cmim.sym} 700 -150 0 0 {name=C1 model=cap_cmim w=11.45e-6 l=11.45e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 -180 0 0 {name=l87 lab=c2}
C {lab_pin.sym} 700 -120 0 0 {name=l88 lab=out}
T {series C_out; sized by tools/size_network.py} 760 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 -300 0 0 {name=R2 model=rppd w=30e-6 l=1.60e-6 m=1 b=0 body=sub spiceprefix=X}
C {lab_pin.sym} 500 -330 0 0 {name=l89 lab=vfeed2}
C {lab_pin.sym} 500 -270 0 0 {name=l90 lab=vcc_s2}
T {16 ohm feed: drops 0.15 V at 9 mA, so Q4 rests\nnear 0.8 V; 30 um wide for the current} 560 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2800 0 0 0 {name=C2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2800 -30 0 0 {name=l91 lab=b3}
C {lab_pin.sym} 2800 30 0 0 {name=l92 lab=gnd_s2}
T {wire to the secondary pin} 2860 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2900 0 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2900 -30 0 0 {name=l93 lab=c2}
C {lab_pin.sym} 2900 30 0 0 {name=l94 lab=gnd_s2}
T {strap to the L_c2 pin} 2960 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3000 0 0 0 {name=C4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 3000 -30 0 0 {name=l95 lab=e4}
C {lab_pin.sym} 3000 30 0 0 {name=l96 lab=gnd_s2}
T {cascode strap over twelve units} 3060 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3100 0 0 0 {name=C5 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 3100 -30 0 0 {name=l97 lab=out}
C {lab_pin.sym} 3100 30 0 0 {name=l98 lab=gnd_s2}
T {wire to the L_out pin} 3160 -20 0 0 0.2 0.2 {}
T {output cascode} -200 -700 0 0 0.3 0.3 {}
