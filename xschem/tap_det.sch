v {xschem version=3.4.6 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {RF detector and matched dummy} 0 -560 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 100 -300 0 0 {name=Ccd
model=cap_cmim
w=2.26u
l=2.26u
m=1
spiceprefix=X}
N 100 -330 100 -350 {lab=det_in}
C {devices/lab_pin.sym} 100 -350 3 0 {name=l1 sig_type=std_logic lab=det_in}
N 100 -270 100 -250 {lab=bd}
C {devices/lab_pin.sym} 100 -250 1 0 {name=l2 sig_type=std_logic lab=bd}
T {Cc, 8 fF: sets the coupling ratio
and keeps the load on rf_out near 6 fF} 170 -260 0 0 0.2 0.2 {}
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
T {Cp, 20 fF: twice the 10 fF base input of Qd,
so the ratio moves little over the HBT corners} 170 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 -300 0 0 {name=Rbd
w=0.5e-6
l=2.08u
model=rppd
body=sub
spiceprefix=X
b=0
m=1}
N 400 -330 400 -350 {lab=vbdet}
C {devices/lab_pin.sym} 400 -350 3 0 {name=l5 sig_type=std_logic lab=vbdet}
N 400 -270 400 -250 {lab=bd}
C {devices/lab_pin.sym} 400 -250 1 0 {name=l6 sig_type=std_logic lab=bd}
T {1.2 kohm: 15x the base node impedance at 60 GHz,
and little Miller load on det} 470 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 -100 0 0 {name=Qd
model=npn13G2
spiceprefix=X
Nx=2
}
N 420 -130 420 -150 {lab=det}
C {devices/lab_pin.sym} 420 -150 3 0 {name=l7 sig_type=std_logic lab=det}
N 380 -100 360 -100 {lab=bd}
C {devices/lab_pin.sym} 360 -100 0 0 {name=l8 sig_type=std_logic lab=bd}
N 420 -70 420 -50 {lab=gnd_dc}
C {devices/lab_pin.sym} 420 -50 1 0 {name=l9 sig_type=std_logic lab=gnd_dc}
N 420 -100 440 -100 {lab=sub}
C {devices/lab_pin.sym} 440 -100 0 1 {name=l10 sig_type=std_logic lab=sub}
T {two emitters at 200 uA, twice the one-emitter vbdet diode} 470 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 -300 0 0 {name=Rld
w=0.5e-6
l=8.6u
model=rppd
body=sub
spiceprefix=X
b=0
m=1}
N 700 -330 700 -350 {lab=vcc}
C {devices/lab_pin.sym} 700 -350 3 0 {name=l11 sig_type=std_logic lab=vcc}
N 700 -270 700 -250 {lab=det}
C {devices/lab_pin.sym} 700 -250 1 0 {name=l12 sig_type=std_logic lab=det}
T {4.5 kohm: 0.9 V drop keeps Vce under 1.4 V at 2.1 V,
and shortens the settling of the test pin} 770 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 -100 0 0 {name=Cfd
model=cap_cmim
w=1.15u
l=1.15u
m=1
spiceprefix=X}
N 700 -130 700 -150 {lab=det}
C {devices/lab_pin.sym} 700 -150 3 0 {name=l13 sig_type=std_logic lab=det}
N 700 -70 700 -50 {lab=gnd_dc}
C {devices/lab_pin.sym} 700 -50 1 0 {name=l14 sig_type=std_logic lab=gnd_dc}
T {minimum MIM: the TG, wire and Qd load
already put the det pole near 500 MHz} 770 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 200 0 0 {name=Ccm
model=cap_cmim
w=2.26u
l=2.26u
m=1
spiceprefix=X}
N 100 170 100 150 {lab=gnd_dc}
C {devices/lab_pin.sym} 100 150 3 0 {name=l15 sig_type=std_logic lab=gnd_dc}
N 100 230 100 250 {lab=bdm}
C {devices/lab_pin.sym} 100 250 1 0 {name=l16 sig_type=std_logic lab=bdm}
T {as Ccd, top plate to gnd_dc} 170 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 400 0 0 {name=Cpm
model=cap_cmim
w=3.6u
l=3.6u
m=1
spiceprefix=X}
N 100 370 100 350 {lab=bdm}
C {devices/lab_pin.sym} 100 350 3 0 {name=l17 sig_type=std_logic lab=bdm}
N 100 430 100 450 {lab=gnd_dc}
C {devices/lab_pin.sym} 100 450 1 0 {name=l18 sig_type=std_logic lab=gnd_dc}
T {as Cpd} 170 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 200 0 0 {name=Rbm
w=0.5e-6
l=2.08u
model=rppd
body=sub
spiceprefix=X
b=0
m=1}
N 400 170 400 150 {lab=vbdet}
C {devices/lab_pin.sym} 400 150 3 0 {name=l19 sig_type=std_logic lab=vbdet}
N 400 230 400 250 {lab=bdm}
C {devices/lab_pin.sym} 400 250 1 0 {name=l20 sig_type=std_logic lab=bdm}
T {as Rbd} 470 240 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 400 0 0 {name=Qdm
model=npn13G2
spiceprefix=X
Nx=2
}
N 420 370 420 350 {lab=dm}
C {devices/lab_pin.sym} 420 350 3 0 {name=l21 sig_type=std_logic lab=dm}
N 380 400 360 400 {lab=bdm}
C {devices/lab_pin.sym} 360 400 0 0 {name=l22 sig_type=std_logic lab=bdm}
N 420 430 420 450 {lab=gnd_dc}
C {devices/lab_pin.sym} 420 450 1 0 {name=l23 sig_type=std_logic lab=gnd_dc}
N 420 400 440 400 {lab=sub}
C {devices/lab_pin.sym} 440 400 0 1 {name=l24 sig_type=std_logic lab=sub}
T {as Qd, placed beside it} 470 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 200 0 0 {name=Rlm
w=0.5e-6
l=8.6u
model=rppd
body=sub
spiceprefix=X
b=0
m=1}
N 700 170 700 150 {lab=vcc}
C {devices/lab_pin.sym} 700 150 3 0 {name=l25 sig_type=std_logic lab=vcc}
N 700 230 700 250 {lab=dm}
C {devices/lab_pin.sym} 700 250 1 0 {name=l26 sig_type=std_logic lab=dm}
T {as Rld} 770 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 400 0 0 {name=Cfm
model=cap_cmim
w=1.15u
l=1.15u
m=1
spiceprefix=X}
N 700 370 700 350 {lab=dm}
C {devices/lab_pin.sym} 700 350 3 0 {name=l27 sig_type=std_logic lab=dm}
N 700 430 700 450 {lab=gnd_dc}
C {devices/lab_pin.sym} 700 450 1 0 {name=l28 sig_type=std_logic lab=gnd_dc}
T {as Cfd} 770 440 0 0 0.2 0.2 {}
C {devices/ipin.sym} -200 -460 0 1 {name=p0 lab=det_in}
C {devices/ipin.sym} -200 -430 0 1 {name=p1 lab=vbdet}
C {devices/iopin.sym} -200 -400 0 1 {name=p2 lab=vcc}
C {devices/opin.sym} -200 -370 0 0 {name=p3 lab=det}
C {devices/opin.sym} -200 -340 0 0 {name=p4 lab=dm}
C {devices/iopin.sym} -200 -310 0 1 {name=p5 lab=gnd_dc}
C {devices/iopin.sym} -200 -280 0 1 {name=p6 lab=sub}
