v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p0 lab=rf_in}
C {iopin.sym} -400 -580 0 0 {name=p1 lab=b1}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=vb1}
C {iopin.sym} -400 -540 0 0 {name=p3 lab=c1}
C {iopin.sym} -400 -520 0 0 {name=p4 lab=vcc_s1}
C {iopin.sym} -400 -500 0 0 {name=p5 lab=b3}
C {iopin.sym} -400 -480 0 0 {name=p6 lab=vb3}
C {iopin.sym} -400 -460 0 0 {name=p7 lab=vcas1}
C {iopin.sym} -400 -440 0 0 {name=p8 lab=vcas2}
C {iopin.sym} -400 -420 0 0 {name=p9 lab=c2}
C {iopin.sym} -400 -400 0 0 {name=p10 lab=vcc_s2}
C {iopin.sym} -400 -380 0 0 {name=p11 lab=vfeed2}
C {iopin.sym} -400 -360 0 0 {name=p12 lab=out}
C {iopin.sym} -400 -340 0 0 {name=p13 lab=det_in}
C {iopin.sym} -400 -320 0 0 {name=p14 lab=vcc}
C {iopin.sym} -400 -300 0 0 {name=p15 lab=vdd_dig}
C {iopin.sym} -400 -280 0 0 {name=p16 lab=iref}
C {iopin.sym} -400 -260 0 0 {name=p17 lab=en_sense}
C {iopin.sym} -400 -240 0 0 {name=p18 lab=en_det}
C {iopin.sym} -400 -220 0 0 {name=p19 lab=en_dm}
C {iopin.sym} -400 -200 0 0 {name=p20 lab=test}
C {iopin.sym} -400 -180 0 0 {name=p21 lab=e1}
C {iopin.sym} -400 -160 0 0 {name=p22 lab=gnd_s2}
C {iopin.sym} -400 -140 0 0 {name=p23 lab=gnd_dc}
C {iopin.sym} -400 -120 0 0 {name=p24 lab=sub}
C {tap_stage1.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -100 -30 0 0 {name=l1 lab=rf_in}
C {lab_pin.sym} -100 -10 0 0 {name=l2 lab=b1}
C {lab_pin.sym} -100 10 0 0 {name=l3 lab=vcas1}
C {lab_pin.sym} -100 30 0 0 {name=l4 lab=c1}
C {lab_pin.sym} 100 -30 0 1 {name=l5 lab=vcc_s1}
C {lab_pin.sym} 100 -10 0 1 {name=l6 lab=sense1}
C {lab_pin.sym} 100 10 0 1 {name=l7 lab=e1}
C {lab_pin.sym} 100 30 0 1 {name=l8 lab=sub}
C {tap_stage2.sym} 500 0 0 0 {name=x2}
C {lab_pin.sym} 400 -40 0 0 {name=l9 lab=b3}
C {lab_pin.sym} 400 -20 0 0 {name=l10 lab=vcas2}
C {lab_pin.sym} 400 0 0 0 {name=l11 lab=c2}
C {lab_pin.sym} 400 20 0 0 {name=l12 lab=vcc_s2}
C {lab_pin.sym} 400 40 0 0 {name=l13 lab=vfeed2}
C {lab_pin.sym} 600 -40 0 1 {name=l14 lab=out}
C {lab_pin.sym} 600 -20 0 1 {name=l15 lab=sense2}
C {lab_pin.sym} 600 0 0 1 {name=l16 lab=gnd_s2}
C {lab_pin.sym} 600 20 0 1 {name=l17 lab=sub}
C {tap_bias.sym} 0 400 0 0 {name=x3}
C {lab_pin.sym} -100 360 0 0 {name=l18 lab=iref}
C {lab_pin.sym} -100 380 0 0 {name=l19 lab=vcc}
C {lab_pin.sym} -100 400 0 0 {name=l20 lab=vb1}
C {lab_pin.sym} -100 420 0 0 {name=l21 lab=vb3}
C {lab_pin.sym} -100 440 0 0 {name=l22 lab=vcas1}
C {lab_pin.sym} 100 360 0 1 {name=l23 lab=vcas2}
C {lab_pin.sym} 100 400 0 1 {name=l25 lab=gnd_dc}
C {lab_pin.sym} 100 420 0 1 {name=l26 lab=sub}
C {tap_det.sym} 500 400 0 0 {name=x4}
C {lab_pin.sym} 400 370 0 0 {name=l27 lab=det_in}
C {lab_pin.sym} 400 410 0 0 {name=l29 lab=vcc}
C {lab_pin.sym} 600 370 0 1 {name=l30 lab=det}
C {lab_pin.sym} 600 390 0 1 {name=l31 lab=dm}
C {lab_pin.sym} 600 410 0 1 {name=l32 lab=gnd_dc}
C {lab_pin.sym} 600 430 0 1 {name=l33 lab=sub}
C {tap_mux.sym} 1000 400 0 0 {name=x5}
C {lab_pin.sym} 890 320 0 0 {name=l34 lab=vcc}
C {lab_pin.sym} 890 340 0 0 {name=l35 lab=vdd_dig}
C {lab_pin.sym} 890 360 0 0 {name=l36 lab=sense1}
C {lab_pin.sym} 890 380 0 0 {name=l37 lab=sense2}
C {lab_pin.sym} 890 400 0 0 {name=l38 lab=det}
C {lab_pin.sym} 890 420 0 0 {name=l39 lab=dm}
C {lab_pin.sym} 890 440 0 0 {name=l40 lab=en_sense}
C {lab_pin.sym} 890 460 0 0 {name=l41 lab=en_det}
C {lab_pin.sym} 890 480 0 0 {name=l42 lab=en_dm}
C {lab_pin.sym} 1110 320 0 1 {name=l43 lab=test}
C {lab_pin.sym} 1110 340 0 1 {name=l44 lab=gnd_dc}
C {lab_pin.sym} 1110 360 0 1 {name=l45 lab=sub}
T {prism-tap core: both cascodes, bias, detector and test mux} -400 -700 0 0 0.3 0.3 {}
