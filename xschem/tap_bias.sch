v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -600 0 0 {name=p0 lab=iref}
C {iopin.sym} -200 -580 0 0 {name=p1 lab=vcc}
C {iopin.sym} -200 -560 0 0 {name=p2 lab=vb1}
C {iopin.sym} -200 -540 0 0 {name=p3 lab=vb3}
C {iopin.sym} -200 -520 0 0 {name=p4 lab=vcas1}
C {iopin.sym} -200 -500 0 0 {name=p5 lab=vcas2}
C {iopin.sym} -200 -460 0 0 {name=p7 lab=gnd_dc}
C {iopin.sym} -200 -440 0 0 {name=p8 lab=sub}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=iref}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=iref}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=gnd_dc}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=sub}
T {reference diode for the 100 uA input} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=pd}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=iref}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=e2}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=sub}
T {Widlar output of 8 emitters: its current\nrises with temperature, so the stage gm\nfalls less when hot and rises less when cold} 360 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 150 0 0 {name=R2 model=rppd w=1e-6 l=2.01e-6 m=1 b=0 body=sub spiceprefix=X}
C {lab_pin.sym} 300 120 0 0 {name=l9 lab=e2}
C {lab_pin.sym} 300 180 0 0 {name=l10 lab=gnd_dc}
T {590 ohm: 100 uA at 27 C from\nVT ln(8 x 100 uA / I) = I R} 360 130 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 -30 0 1 {name=l11 lab=n4}
C {lab_pin.sym} 580 0 0 0 {name=l12 lab=iref}
C {lab_pin.sym} 620 30 0 1 {name=l13 lab=gnd_dc}
C {lab_pin.sym} 620 0 0 1 {name=l14 lab=sub}
T {100 uA sink that sets vcas1} 660 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 900 0 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 920 -30 0 1 {name=l15 lab=n5}
C {lab_pin.sym} 880 0 0 0 {name=l16 lab=iref}
C {lab_pin.sym} 920 30 0 1 {name=l17 lab=gnd_dc}
C {lab_pin.sym} 920 0 0 1 {name=l18 lab=sub}
T {100 uA sink that sets vcas2} 960 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 -300 0 0 {name=R5 model=rppd w=1e-6 l=5.15e-6 m=1 b=0 body=sub spiceprefix=X}
C {lab_pin.sym} 600 -330 0 0 {name=l19 lab=vcc}
C {lab_pin.sym} 600 -270 0 0 {name=l20 lab=vcas1}
T {1400 ohm: vcas1 = vcc - 0.15 V, so Q2 holds\nabout 1.05 V and keeps its swing under 1.5 V} 660 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 -150 0 0 {name=R6 model=rppd w=1e-6 l=26.81e-6 m=1 b=0 body=sub spiceprefix=X}
C {lab_pin.sym} 600 -180 0 0 {name=l21 lab=vcas1}
C {lab_pin.sym} 600 -120 0 0 {name=l22 lab=n4}
T {0.7 V drop keeps this sink under 1.5 V} 660 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 -300 0 0 {name=R7 model=rppd w=1e-6 l=1.39e-6 m=1 b=0 body=sub spiceprefix=X}
C {lab_pin.sym} 900 -330 0 0 {name=l23 lab=vcc}
C {lab_pin.sym} 900 -270 0 0 {name=l24 lab=vcas2}
T {430 ohm: vcas2 = vcc - 50 mV, so Q4 sits\nat one Vbe and keeps 0.5 V of swing under 1.5 V} 960 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 -150 0 0 {name=R8 model=rppd w=1e-6 l=30.68e-6 m=1 b=0 body=sub spiceprefix=X}
C {lab_pin.sym} 900 -180 0 0 {name=l25 lab=vcas2}
C {lab_pin.sym} 900 -120 0 0 {name=l26 lab=n5}
T {0.8 V drop keeps this sink under 1.5 V\nwith vcas2 this close to vcc} 960 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -300 0 0 {name=M1 model=sg13_hv_pmos w=40u l=0.5u ng=4 m=1 spiceprefix=X}
C {lab_pin.sym} 320 -270 0 1 {name=l27 lab=pd}
C {lab_pin.sym} 280 -300 0 0 {name=l28 lab=pd}
C {lab_pin.sym} 320 -330 0 1 {name=l29 lab=vcc}
C {lab_pin.sym} 320 -300 0 1 {name=l30 lab=vcc}
T {diode at the Widlar current, wide for a low\nVsg (under 1.0 V at ss and -40 C)} 360 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -300 0 0 {name=M2 model=sg13_hv_pmos w=600u l=0.5u ng=60 m=1 spiceprefix=X}
C {lab_pin.sym} 1220 -270 0 1 {name=l31 lab=n1}
C {lab_pin.sym} 1180 -300 0 0 {name=l32 lab=pd}
C {lab_pin.sym} 1220 -330 0 1 {name=l33 lab=vcc}
C {lab_pin.sym} 1220 -300 0 1 {name=l34 lab=vcc}
T {15 x M1: stage-1 replica current\nIc1/3 at equal current density} 1260 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -300 0 0 {name=M3 model=sg13_hv_pmos w=600u l=0.5u ng=60 m=1 spiceprefix=X}
C {lab_pin.sym} 1520 -270 0 1 {name=l35 lab=n3}
C {lab_pin.sym} 1480 -300 0 0 {name=l36 lab=pd2}
C {lab_pin.sym} 1520 -330 0 1 {name=l37 lab=vcc}
C {lab_pin.sym} 1520 -300 0 1 {name=l38 lab=vcc}
T {15 x M5: stage-2 replica current Ic3/6} 1560 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 0 0 0 {name=Q5a model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 -30 0 1 {name=l43 lab=n1}
C {lab_pin.sym} 1180 0 0 0 {name=l44 lab=nb1}
C {lab_pin.sym} 1220 30 0 1 {name=l45 lab=gnd_dc}
C {lab_pin.sym} 1220 0 0 1 {name=l46 lab=sub}
C {sg13g2_pr/npn13G2.sym} 1350 0 0 0 {name=Q5b model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1370 -30 0 1 {name=l143 lab=n1}
C {lab_pin.sym} 1330 0 0 0 {name=l144 lab=nb1}
C {lab_pin.sym} 1370 30 0 1 {name=l145 lab=gnd_dc}
C {lab_pin.sym} 1370 0 0 1 {name=l146 lab=sub}
T {stage-1 replica, two units of Q1} 1260 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 -150 0 0 {name=R9 model=rppd w=1e-6 l=13.19e-6 m=1 b=0 body=sub spiceprefix=X}
C {lab_pin.sym} 1100 -180 0 0 {name=l47 lab=n1}
C {lab_pin.sym} 1100 -120 0 0 {name=l48 lab=nb1}
T {3.5 x R10: Q1 and its sense device draw\n3.5 times the replica base current} 1160 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 150 0 0 {name=R10 model=rppd w=1e-6 l=3.60e-6 m=1 b=0 body=sub spiceprefix=X}
C {lab_pin.sym} 1300 120 0 0 {name=l49 lab=n1}
C {lab_pin.sym} 1300 180 0 0 {name=l50 lab=vb1}
T {1000 ohm ballast to vb1, keeps the\nmirror off the RF path} 1360 130 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1500 0 0 0 {name=Q6a model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1520 -30 0 1 {name=l51 lab=n3}
C {lab_pin.sym} 1480 0 0 0 {name=l52 lab=nb3}
C {lab_pin.sym} 1520 30 0 1 {name=l53 lab=e6a}
C {lab_pin.sym} 1520 0 0 1 {name=l54 lab=sub}
C {sg13g2_pr/rppd.sym} 1520 90 0 0 {name=Re6a model=rppd w=4e-6 l=1e-6 m=1 b=0 body=sub spiceprefix=X}
C {lab_pin.sym} 1520 60 0 0 {name=l151 lab=e6a}
C {lab_pin.sym} 1520 120 0 0 {name=l152 lab=gnd_dc}
C {sg13g2_pr/npn13G2.sym} 1700 0 0 0 {name=Q6b model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1720 -30 0 1 {name=l153 lab=n3}
C {lab_pin.sym} 1680 0 0 0 {name=l154 lab=nb3}
C {lab_pin.sym} 1720 30 0 1 {name=l155 lab=e6b}
C {lab_pin.sym} 1720 0 0 1 {name=l156 lab=sub}
C {sg13g2_pr/rppd.sym} 1720 90 0 0 {name=Re6b model=rppd w=4e-6 l=1e-6 m=1 b=0 body=sub spiceprefix=X}
C {lab_pin.sym} 1720 60 0 0 {name=l157 lab=e6b}
C {lab_pin.sym} 1720 120 0 0 {name=l158 lab=gnd_dc}
T {stage-2 replica, two units of Q3,
each with its emitter resistor} 1560 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 -150 0 0 {name=R11 model=rppd w=1e-6 l=12.28e-6 m=1 b=0 body=sub spiceprefix=X}
C {lab_pin.sym} 1400 -180 0 0 {name=l55 lab=n3}
C {lab_pin.sym} 1400 -120 0 0 {name=l56 lab=nb3}
T {6.5 x R12, as R9 for Q3 and its sense device} 1460 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 150 0 0 {name=R12 model=rppd w=1e-6 l=1.66e-6 m=1 b=0 body=sub spiceprefix=X}
C {lab_pin.sym} 1600 120 0 0 {name=l57 lab=n3}
C {lab_pin.sym} 1600 180 0 0 {name=l58 lab=vb3}
T {500 ohm ballast to vb3} 1660 130 0 0 0.2 0.2 {}
T {bias: Widlar npn mirror, pmos mirror, ballasted replicas} -200 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 2100 0 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2120 -30 0 1 {name=l210 lab=pd2}
C {lab_pin.sym} 2080 0 0 0 {name=l211 lab=iref}
C {lab_pin.sym} 2120 30 0 1 {name=l212 lab=gnd_dc}
C {lab_pin.sym} 2120 0 0 1 {name=l213 lab=sub}
T {plain copy of the 100 uA reference for stage 2:\nits current follows neither temperature nor the\nrppd corner, which holds the output stage's\ncurrent at cold for the compression point;\nthe emitter resistors make its gain follow\nthe current little} 2160 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 -300 0 0 {name=M5 model=sg13_hv_pmos w=40u l=0.5u ng=4 m=1 spiceprefix=X}
C {lab_pin.sym} 2120 -270 0 1 {name=l214 lab=pd2}
C {lab_pin.sym} 2080 -300 0 0 {name=l215 lab=pd2}
C {lab_pin.sym} 2120 -330 0 1 {name=l216 lab=vcc}
C {lab_pin.sym} 2120 -300 0 1 {name=l217 lab=vcc}
T {diode of the stage-2 branch} 2160 -320 0 0 0.2 0.2 {}
