v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -480 150 0 1 {name=p0 lab=b3}
C {iopin.sym} -480 -50 0 1 {name=p1 lab=vcas2}
C {iopin.sym} 3380 -150 0 0 {name=p2 lab=c2}
C {iopin.sym} -480 -310 0 1 {name=p3 lab=vcc_s2}
C {iopin.sym} 3380 -200 0 0 {name=p4 lab=vfeed2}
C {iopin.sym} 3380 40 0 0 {name=p5 lab=out}
C {iopin.sym} -480 60 0 1 {name=p6 lab=sense2}
C {iopin.sym} -480 420 0 1 {name=p7 lab=gnd_s2}
C {iopin.sym} -480 500 0 1 {name=p8 lab=sub}
C {sg13g2_pr/npn13G2.sym} 200 200 0 0 {name=Q3_1 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 220 310 0 0 {name=Re1 model=rppd w=4e-6 l=1e-6 m=1 b=0 body=sub spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 400 200 0 0 {name=Q3_2 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 420 310 0 0 {name=Re2 model=rppd w=4e-6 l=1e-6 m=1 b=0 body=sub spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 600 200 0 0 {name=Q3_3 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 620 310 0 0 {name=Re3 model=rppd w=4e-6 l=1e-6 m=1 b=0 body=sub spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 800 200 0 0 {name=Q3_4 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 820 310 0 0 {name=Re4 model=rppd w=4e-6 l=1e-6 m=1 b=0 body=sub spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 1000 200 0 0 {name=Q3_5 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 1020 310 0 0 {name=Re5 model=rppd w=4e-6 l=1e-6 m=1 b=0 body=sub spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 1200 200 0 0 {name=Q3_6 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 1220 310 0 0 {name=Re6 model=rppd w=4e-6 l=1e-6 m=1 b=0 body=sub spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 1400 200 0 0 {name=Q3_7 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 1420 310 0 0 {name=Re7 model=rppd w=4e-6 l=1e-6 m=1 b=0 body=sub spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 1600 200 0 0 {name=Q3_8 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 1620 310 0 0 {name=Re8 model=rppd w=4e-6 l=1e-6 m=1 b=0 body=sub spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 1800 200 0 0 {name=Q3_9 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 1820 310 0 0 {name=Re9 model=rppd w=4e-6 l=1e-6 m=1 b=0 body=sub spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 2000 200 0 0 {name=Q3_10 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 2020 310 0 0 {name=Re10 model=rppd w=4e-6 l=1e-6 m=1 b=0 body=sub spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 2200 200 0 0 {name=Q3_11 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 2220 310 0 0 {name=Re11 model=rppd w=4e-6 l=1e-6 m=1 b=0 body=sub spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 2400 200 0 0 {name=Q3_12 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 2420 310 0 0 {name=Re12 model=rppd w=4e-6 l=1e-6 m=1 b=0 body=sub spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 0 200 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 20 310 0 0 {name=Re13 model=rppd w=4e-6 l=1e-6 m=1 b=0 body=sub spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 1100 0 0 0 {name=Q4a model=npn13G2 spiceprefix=X Nx=6}
C {sg13g2_pr/npn13G2.sym} 1300 0 0 0 {name=Q4b model=npn13G2 spiceprefix=X Nx=6}
C {sg13g2_pr/cap_cmim.sym} 3100 -50 0 1 {name=C1 model=cap_cmim w=6.00u l=6.00u m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 3200 -250 2 0 {name=R2 model=rppd w=30e-6 l=1.60e-6 m=1 b=0 body=sub spiceprefix=X}
N 20 230 20 255 {}
N 20 255 20 280 {}
C {lab_pin.sym} 20 255 0 1 {name=l1 lab=e5}
N 20 340 20 420 {}
N -20 200 -20 150 {}
C {lab_pin.sym} 20 200 0 1 {name=l2 lab=sub}
N 220 230 220 255 {}
N 220 255 220 280 {}
C {lab_pin.sym} 220 255 0 1 {name=l3 lab=e3_1}
N 220 340 220 420 {}
N 180 200 180 150 {}
C {lab_pin.sym} 220 200 0 1 {name=l4 lab=sub}
N 420 230 420 255 {}
N 420 255 420 280 {}
C {lab_pin.sym} 420 255 0 1 {name=l5 lab=e3_2}
N 420 340 420 420 {}
N 380 200 380 150 {}
C {lab_pin.sym} 420 200 0 1 {name=l6 lab=sub}
N 620 230 620 255 {}
N 620 255 620 280 {}
C {lab_pin.sym} 620 255 0 1 {name=l7 lab=e3_3}
N 620 340 620 420 {}
N 580 200 580 150 {}
C {lab_pin.sym} 620 200 0 1 {name=l8 lab=sub}
N 820 230 820 255 {}
N 820 255 820 280 {}
C {lab_pin.sym} 820 255 0 1 {name=l9 lab=e3_4}
N 820 340 820 420 {}
N 780 200 780 150 {}
C {lab_pin.sym} 820 200 0 1 {name=l10 lab=sub}
N 1020 230 1020 255 {}
N 1020 255 1020 280 {}
C {lab_pin.sym} 1020 255 0 1 {name=l11 lab=e3_5}
N 1020 340 1020 420 {}
N 980 200 980 150 {}
C {lab_pin.sym} 1020 200 0 1 {name=l12 lab=sub}
N 1220 230 1220 255 {}
N 1220 255 1220 280 {}
C {lab_pin.sym} 1220 255 0 1 {name=l13 lab=e3_6}
N 1220 340 1220 420 {}
N 1180 200 1180 150 {}
C {lab_pin.sym} 1220 200 0 1 {name=l14 lab=sub}
N 1420 230 1420 255 {}
N 1420 255 1420 280 {}
C {lab_pin.sym} 1420 255 0 1 {name=l15 lab=e3_7}
N 1420 340 1420 420 {}
N 1380 200 1380 150 {}
C {lab_pin.sym} 1420 200 0 1 {name=l16 lab=sub}
N 1620 230 1620 255 {}
N 1620 255 1620 280 {}
C {lab_pin.sym} 1620 255 0 1 {name=l17 lab=e3_8}
N 1620 340 1620 420 {}
N 1580 200 1580 150 {}
C {lab_pin.sym} 1620 200 0 1 {name=l18 lab=sub}
N 1820 230 1820 255 {}
N 1820 255 1820 280 {}
C {lab_pin.sym} 1820 255 0 1 {name=l19 lab=e3_9}
N 1820 340 1820 420 {}
N 1780 200 1780 150 {}
C {lab_pin.sym} 1820 200 0 1 {name=l20 lab=sub}
N 2020 230 2020 255 {}
N 2020 255 2020 280 {}
C {lab_pin.sym} 2020 255 0 1 {name=l21 lab=e3_10}
N 2020 340 2020 420 {}
N 1980 200 1980 150 {}
C {lab_pin.sym} 2020 200 0 1 {name=l22 lab=sub}
N 2220 230 2220 255 {}
N 2220 255 2220 280 {}
C {lab_pin.sym} 2220 255 0 1 {name=l23 lab=e3_11}
N 2220 340 2220 420 {}
N 2180 200 2180 150 {}
C {lab_pin.sym} 2220 200 0 1 {name=l24 lab=sub}
N 2420 230 2420 255 {}
N 2420 255 2420 280 {}
C {lab_pin.sym} 2420 255 0 1 {name=l25 lab=e3_12}
N 2420 340 2420 420 {}
N 2380 200 2380 150 {}
C {lab_pin.sym} 2420 200 0 1 {name=l26 lab=sub}
N 220 170 220 100 {}
N 420 170 420 100 {}
N 620 170 620 100 {}
N 820 170 820 100 {}
N 1020 170 1020 100 {}
N 1220 170 1220 100 {}
N 1420 170 1420 100 {}
N 1620 170 1620 100 {}
N 1820 170 1820 100 {}
N 2020 170 2020 100 {}
N 2220 170 2220 100 {}
N 2420 170 2420 100 {}
N -480 150 -240 150 {}
N -240 150 -20 150 {}
N -20 150 180 150 {}
N 180 150 380 150 {}
N 380 150 580 150 {}
N 580 150 780 150 {}
N 780 150 980 150 {}
N 980 150 1180 150 {}
N 1180 150 1380 150 {}
N 1380 150 1580 150 {}
N 1580 150 1780 150 {}
N 1780 150 1980 150 {}
N 1980 150 2180 150 {}
N 2180 150 2380 150 {}
N 20 170 20 60 {}
N 20 60 -480 60 {}
N 160 100 220 100 {}
N 220 100 420 100 {}
N 420 100 620 100 {}
N 620 100 820 100 {}
N 820 100 1020 100 {}
N 1020 100 1120 100 {}
N 1120 100 1220 100 {}
N 1220 100 1320 100 {}
N 1320 100 1420 100 {}
N 1420 100 1620 100 {}
N 1620 100 1820 100 {}
N 1820 100 2020 100 {}
N 2020 100 2220 100 {}
N 2220 100 2420 100 {}
C {lab_pin.sym} 160 100 0 0 {name=l27 lab=e4}
C {lab_pin.sym} 1120 0 0 1 {name=l28 lab=sub}
N 1120 30 1120 100 {}
N 1120 -30 1120 -80 {}
N 1080 0 1080 -50 {}
C {lab_pin.sym} 1320 0 0 1 {name=l29 lab=sub}
N 1320 30 1320 100 {}
N 1320 -30 1320 -80 {}
N 1280 0 1280 -50 {}
N -480 -50 500 -50 {}
N 560 -50 800 -50 {}
N 800 -50 1080 -50 {}
C {lab_pin.sym} 800 -50 0 1 {name=l201 lab=vb4}
C {sg13g2_pr/rppd.sym} 530 -50 1 0 {name=Rb4 model=rppd w=20e-6 l=0.5e-6 m=1 b=0 body=sub spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 800 -20 0 0 {name=Cb4 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 10 0 0 {name=l200 lab=gnd_s2}
T {10 ohm base stopper and a local 150 fF bypass:\nthe route to the vcas2 pin and its decaps\nmade Q4 unstable without them} 420 -150 0 0 0.2 0.2 {}
N 1080 -50 1280 -50 {}
N 1120 -80 1320 -80 {}
N 1320 -80 2660 -80 {}
N 2660 -80 2780 -80 {}
N 2780 -80 3100 -80 {}
N 2660 -80 2660 -150 {}
N 2660 -150 3380 -150 {}
N 3100 -20 3100 40 {}
N 3100 40 3240 40 {}
N 3240 40 3380 40 {}
N 3200 -220 3200 -200 {}
N 3200 -200 3380 -200 {}
N 3200 -280 3200 -310 {}
N 3200 -310 -480 -310 {}
N -480 420 -240 420 {}
N -240 420 20 420 {}
N 20 420 220 420 {}
N 220 420 420 420 {}
N 420 420 620 420 {}
N 620 420 820 420 {}
N 820 420 1020 420 {}
N 1020 420 1220 420 {}
N 1220 420 1420 420 {}
N 1420 420 1620 420 {}
N 1620 420 1820 420 {}
N 1820 420 2020 420 {}
N 2020 420 2220 420 {}
N 2220 420 2420 420 {}
T {output cascode} -480 -410 0 0 0.3 0.3 {}
T {Q3: twelve one-emitter units at 0.75 mA,
each on its own 82 ohm emitter resistor} 220 440 0 0 0.2 0.2 {}
T {6.9 ohm for the stage: halves the gm
sensitivity and linearises Q3} 620 440 0 0 0.2 0.2 {}
T {current sense, a thirteenth unit, Ic3/12} -180 440 0 0 0.2 0.2 {}
T {cascode, two devices of 6 emitters} 1390 -10 0 0 0.2 0.2 {}
T {series C_out; sized by tools/size_network.py} 3115 0 0 0 0.2 0.2 {}
T {16 ohm feed: drops 0.15 V at 9 mA, so Q4 rests
near 0.8 V; 30 um wide for the current} 3230 -275 0 0 0.2 0.2 {}
