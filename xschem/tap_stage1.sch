v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -480 90 0 1 {name=p0 lab=rf_in}
C {iopin.sym} -480 260 0 1 {name=p1 lab=b1}
C {iopin.sym} -480 0 0 1 {name=p2 lab=vcas1}
C {iopin.sym} 1760 -100 0 0 {name=p3 lab=c1}
C {iopin.sym} -480 -260 0 1 {name=p4 lab=vcc_s1}
C {iopin.sym} -480 40 0 1 {name=p5 lab=sense1}
C {iopin.sym} -480 380 0 1 {name=p6 lab=e1}
C {iopin.sym} -480 460 0 1 {name=p7 lab=sub}
C {sg13g2_pr/cap_cmim.sym} -300 120 0 0 {name=C1 model=cap_cmim w=6.20u l=6.20u m=1 spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 200 200 0 0 {name=Q1a model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 400 200 0 0 {name=Q1b model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 600 200 0 0 {name=Q1c model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 800 200 0 0 {name=Q1d model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1000 200 0 0 {name=Q1e model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1200 200 0 0 {name=Q1f model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 0 200 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 700 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=6}
C {sg13g2_pr/rppd.sym} 720 -160 2 0 {name=R1 model=rppd w=6e-6 l=20.64u m=1 b=0 body=sub spiceprefix=X}
N -480 90 -300 90 {}
N -200 150 -200 260 {}
N -200 260 -480 260 {}
N -20 200 -20 150 {}
N 20 230 20 380 {}
C {lab_pin.sym} 20 200 0 1 {name=l1 lab=sub}
N 180 200 180 150 {}
N 220 230 220 380 {}
C {lab_pin.sym} 220 200 0 1 {name=l2 lab=sub}
N 380 200 380 150 {}
N 420 230 420 380 {}
C {lab_pin.sym} 420 200 0 1 {name=l3 lab=sub}
N 580 200 580 150 {}
N 620 230 620 380 {}
C {lab_pin.sym} 620 200 0 1 {name=l4 lab=sub}
N 780 200 780 150 {}
N 820 230 820 380 {}
C {lab_pin.sym} 820 200 0 1 {name=l5 lab=sub}
N 980 200 980 150 {}
N 1020 230 1020 380 {}
C {lab_pin.sym} 1020 200 0 1 {name=l6 lab=sub}
N 1180 200 1180 150 {}
N 1220 230 1220 380 {}
C {lab_pin.sym} 1220 200 0 1 {name=l7 lab=sub}
N 220 170 220 100 {}
N 420 170 420 100 {}
N 620 170 620 100 {}
N 820 170 820 100 {}
N 1020 170 1020 100 {}
N 1220 170 1220 100 {}
N -300 150 -200 150 {}
N -200 150 -140 150 {}
N -140 150 -20 150 {}
N -20 150 180 150 {}
N 180 150 380 150 {}
N 380 150 580 150 {}
N 580 150 780 150 {}
N 780 150 980 150 {}
N 980 150 1180 150 {}
N 20 170 20 40 {}
N 20 40 -480 40 {}
N 160 100 220 100 {}
N 220 100 420 100 {}
N 420 100 620 100 {}
N 620 100 720 100 {}
N 720 100 820 100 {}
N 820 100 1020 100 {}
N 1020 100 1220 100 {}
C {lab_pin.sym} 160 100 0 0 {name=l8 lab=e2}
C {lab_pin.sym} 720 0 0 1 {name=l9 lab=sub}
N 720 30 720 100 {}
N 680 0 -480 0 {}
N 720 -30 720 -100 {}
N 720 -100 720 -130 {}
N 720 -190 720 -260 {}
N 720 -260 -480 -260 {}
N 720 -100 1600 -100 {}
N 1600 -100 1760 -100 {}
N -480 380 -140 380 {}
N -140 380 20 380 {}
N 20 380 220 380 {}
N 220 380 420 380 {}
N 420 380 620 380 {}
N 620 380 820 380 {}
N 820 380 1020 380 {}
N 1020 380 1220 380 {}
T {input cascode} -480 -360 0 0 0.3 0.3 {}
T {series half of the input match;
sized by tools/size_network.py} -460 180 0 0 0.2 0.2 {}
T {Q1: six one-emitter units at 0.75 mA,
so the two-unit replica matches by area} 220 400 0 0 0.2 0.2 {}
T {current sense, a seventh unit, Ic1/6;
its collector sits on a pmos diode} -180 400 0 0 0.2 0.2 {}
T {cascode, 6 emitters} 790 -10 0 0 0.2 0.2 {}
T {damps the interstage primary;
sized by tools/size_network.py} 750 -175 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 -100 0 0 {name=Cb2 model=cap_cmim w=9e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -130 0 1 {name=l300 lab=vcas1}
C {lab_pin.sym} 1000 -70 0 1 {name=l301 lab=vcc_s1}
T {local bypass of the cascode base} 1040 -110 0 0 0.2 0.2 {}
