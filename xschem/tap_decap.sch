v {xschem version=3.4.6 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {four parallel MIM units, each with its own access strap} 40 -420 0 0 0.3 0.3 {}
N 120 -330 120 -300 {lab=top}
N 120 -240 120 -220 {}
N 120 -160 120 -140 {}
N 120 -80 120 -50 {lab=bot}
C {devices/lab_pin.sym} 120 -330 3 0 {name=p2 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 120 -50 1 0 {name=p3 sig_type=std_logic lab=bot}
C {devices/ind.sym} 120 -270 0 0 {name=L1 m=1 value=27p footprint=1206 device=inductor}
C {devices/res.sym} 120 -190 0 0 {name=R1 value=0.4 footprint=1206 device=resistor m=1}
C {sg13g2_pr/cap_cmim.sym} 120 -110 0 0 {name=C1 model=cap_cmim w=13e-6 l=13e-6 m=1 spiceprefix=X}
T {27 pH: strap and via stack of one unit;
four in parallel resonate 1.02 pF at 60 GHz} 190 -300 0 0 0.2 0.2 {}
T {0.4 ohm: strap and via resistance of one unit} 190 -205 0 0 0.2 0.2 {}
T {13 x 13 um: 256 fF, four make about 1 pF;
small enough for a short strap} 190 -135 0 0 0.2 0.2 {}
N 380 -330 380 -300 {lab=top}
N 380 -240 380 -220 {}
N 380 -160 380 -140 {}
N 380 -80 380 -50 {lab=bot}
C {devices/lab_pin.sym} 380 -330 3 0 {name=p4 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 380 -50 1 0 {name=p5 sig_type=std_logic lab=bot}
C {devices/ind.sym} 380 -270 0 0 {name=L2 m=1 value=27p footprint=1206 device=inductor}
C {devices/res.sym} 380 -190 0 0 {name=R2 value=0.4 footprint=1206 device=resistor m=1}
C {sg13g2_pr/cap_cmim.sym} 380 -110 0 0 {name=C2 model=cap_cmim w=13e-6 l=13e-6 m=1 spiceprefix=X}
T {as L1} 450 -290 0 0 0.2 0.2 {}
T {as R1} 450 -200 0 0 0.2 0.2 {}
T {as C1} 450 -110 0 0 0.2 0.2 {}
N 640 -330 640 -300 {lab=top}
N 640 -240 640 -220 {}
N 640 -160 640 -140 {}
N 640 -80 640 -50 {lab=bot}
C {devices/lab_pin.sym} 640 -330 3 0 {name=p6 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 640 -50 1 0 {name=p7 sig_type=std_logic lab=bot}
C {devices/ind.sym} 640 -270 0 0 {name=L3 m=1 value=27p footprint=1206 device=inductor}
C {devices/res.sym} 640 -190 0 0 {name=R3 value=0.4 footprint=1206 device=resistor m=1}
C {sg13g2_pr/cap_cmim.sym} 640 -110 0 0 {name=C3 model=cap_cmim w=13e-6 l=13e-6 m=1 spiceprefix=X}
T {as L1} 710 -290 0 0 0.2 0.2 {}
T {as R1} 710 -200 0 0 0.2 0.2 {}
T {as C1} 710 -110 0 0 0.2 0.2 {}
N 900 -330 900 -300 {lab=top}
N 900 -240 900 -220 {}
N 900 -160 900 -140 {}
N 900 -80 900 -50 {lab=bot}
C {devices/lab_pin.sym} 900 -330 3 0 {name=p8 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 900 -50 1 0 {name=p9 sig_type=std_logic lab=bot}
C {devices/ind.sym} 900 -270 0 0 {name=L4 m=1 value=27p footprint=1206 device=inductor}
C {devices/res.sym} 900 -190 0 0 {name=R4 value=0.4 footprint=1206 device=resistor m=1}
C {sg13g2_pr/cap_cmim.sym} 900 -110 0 0 {name=C4 model=cap_cmim w=13e-6 l=13e-6 m=1 spiceprefix=X}
T {as L1} 970 -290 0 0 0.2 0.2 {}
T {as R1} 970 -200 0 0 0.2 0.2 {}
T {as C1} 970 -110 0 0 0.2 0.2 {}
C {devices/iopin.sym} 40 -480 0 1 {name=p0 lab=top}
C {devices/iopin.sym} 40 -460 0 1 {name=p1 lab=bot}
