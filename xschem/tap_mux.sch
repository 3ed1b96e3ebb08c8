v {xschem version=3.4.6 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Sense mirror, test-pin gates and level shifters} 0 -760 0 0 0.4 0.4 {}
T {sense mirror} 0 -640 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -520 0 0 {name=Mds1
l=0.6u
w=500u
ng=50
m=1
model=sg13_hv_pmos
spiceprefix=X}
N 120 -550 120 -570 {lab=vcc}
C {devices/lab_pin.sym} 120 -570 3 0 {name=l1 sig_type=std_logic lab=vcc}
N 80 -520 60 -520 {lab=sense1}
C {devices/lab_pin.sym} 60 -520 0 0 {name=l2 sig_type=std_logic lab=sense1}
N 120 -490 120 -470 {lab=sense1}
C {devices/lab_pin.sym} 120 -470 1 0 {name=l3 sig_type=std_logic lab=sense1}
N 120 -520 140 -520 {lab=vcc}
C {devices/lab_pin.sym} 140 -520 0 1 {name=l4 sig_type=std_logic lab=vcc}
T {50 units of 10/0.6 um: Vsg near 0.95 V at 15 uA a unit,
so the sense collector sits near 1.05 V} 170 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -520 0 0 {name=Mos1
l=0.6u
w=30u
ng=3
m=1
model=sg13_hv_pmos
spiceprefix=X}
N 520 -550 520 -570 {lab=vcc}
C {devices/lab_pin.sym} 520 -570 3 0 {name=l5 sig_type=std_logic lab=vcc}
N 480 -520 460 -520 {lab=sense1}
C {devices/lab_pin.sym} 460 -520 0 0 {name=l6 sig_type=std_logic lab=sense1}
N 520 -490 520 -470 {lab=mout}
C {devices/lab_pin.sym} 520 -470 1 0 {name=l7 sig_type=std_logic lab=mout}
N 520 -520 540 -520 {lab=vcc}
C {devices/lab_pin.sym} 540 -520 0 1 {name=l8 sig_type=std_logic lab=vcc}
T {3 units: 6/100 of Ic1/6} 570 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -520 0 0 {name=Mds2
l=0.6u
w=500u
ng=50
m=1
model=sg13_hv_pmos
spiceprefix=X}
N 920 -550 920 -570 {lab=vcc}
C {devices/lab_pin.sym} 920 -570 3 0 {name=l9 sig_type=std_logic lab=vcc}
N 880 -520 860 -520 {lab=sense2}
C {devices/lab_pin.sym} 860 -520 0 0 {name=l10 sig_type=std_logic lab=sense2}
N 920 -490 920 -470 {lab=sense2}
C {devices/lab_pin.sym} 920 -470 1 0 {name=l11 sig_type=std_logic lab=sense2}
N 920 -520 940 -520 {lab=vcc}
C {devices/lab_pin.sym} 940 -520 0 1 {name=l12 sig_type=std_logic lab=vcc}
T {as Mds1} 970 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -520 0 0 {name=Mos2
l=0.6u
w=60u
ng=6
m=1
model=sg13_hv_pmos
spiceprefix=X}
N 1320 -550 1320 -570 {lab=vcc}
C {devices/lab_pin.sym} 1320 -570 3 0 {name=l13 sig_type=std_logic lab=vcc}
N 1280 -520 1260 -520 {lab=sense2}
C {devices/lab_pin.sym} 1260 -520 0 0 {name=l14 sig_type=std_logic lab=sense2}
N 1320 -490 1320 -470 {lab=mout}
C {devices/lab_pin.sym} 1320 -470 1 0 {name=l15 sig_type=std_logic lab=mout}
N 1320 -520 1340 -520 {lab=vcc}
C {devices/lab_pin.sym} 1340 -520 0 1 {name=l16 sig_type=std_logic lab=vcc}
T {6 units: 12/100 of Ic3/12} 1370 -480 0 0 0.2 0.2 {}
T {test-pin gates} 0 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -220 0 0 {name=Mtn_sense
l=0.45u
w=24u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 120 -250 120 -270 {lab=mout}
C {devices/lab_pin.sym} 120 -270 3 0 {name=l17 sig_type=std_logic lab=mout}
N 80 -220 60 -220 {lab=gn_sense}
C {devices/lab_pin.sym} 60 -220 0 0 {name=l18 sig_type=std_logic lab=gn_sense}
N 120 -190 120 -170 {lab=test}
C {devices/lab_pin.sym} 120 -170 1 0 {name=l19 sig_type=std_logic lab=test}
N 120 -220 140 -220 {lab=sub}
C {devices/lab_pin.sym} 140 -220 0 1 {name=l20 sig_type=std_logic lab=sub}
T {24u: passes 140 uA into the forced 1.0 V
with the mirror still in saturation} 170 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 450 -220 0 0 {name=Mtp_sense
l=0.4u
w=24u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X}
N 470 -250 470 -270 {lab=mout}
C {devices/lab_pin.sym} 470 -270 3 0 {name=l21 sig_type=std_logic lab=mout}
N 430 -220 410 -220 {lab=gp_sense}
C {devices/lab_pin.sym} 410 -220 0 0 {name=l22 sig_type=std_logic lab=gp_sense}
N 470 -190 470 -170 {lab=test}
C {devices/lab_pin.sym} 470 -170 1 0 {name=l23 sig_type=std_logic lab=test}
N 470 -220 490 -220 {lab=vcc}
C {devices/lab_pin.sym} 490 -220 0 1 {name=l24 sig_type=std_logic lab=vcc}
T {as wide as Mtn_sense} 520 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -220 0 0 {name=Mtn_det
l=0.45u
w=8u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 720 -250 720 -270 {lab=det}
C {devices/lab_pin.sym} 720 -270 3 0 {name=l25 sig_type=std_logic lab=det}
N 680 -220 660 -220 {lab=gn_det}
C {devices/lab_pin.sym} 660 -220 0 0 {name=l26 sig_type=std_logic lab=gn_det}
N 720 -190 720 -170 {lab=test}
C {devices/lab_pin.sym} 720 -170 1 0 {name=l27 sig_type=std_logic lab=test}
N 720 -220 740 -220 {lab=sub}
C {devices/lab_pin.sym} 740 -220 0 1 {name=l28 sig_type=std_logic lab=sub}
T {8u: little charge and load on det,
only the voltmeter current flows} 770 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1050 -220 0 0 {name=Mtp_det
l=0.4u
w=8u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X}
N 1070 -250 1070 -270 {lab=det}
C {devices/lab_pin.sym} 1070 -270 3 0 {name=l29 sig_type=std_logic lab=det}
N 1030 -220 1010 -220 {lab=gp_det}
C {devices/lab_pin.sym} 1010 -220 0 0 {name=l30 sig_type=std_logic lab=gp_det}
N 1070 -190 1070 -170 {lab=test}
C {devices/lab_pin.sym} 1070 -170 1 0 {name=l31 sig_type=std_logic lab=test}
N 1070 -220 1090 -220 {lab=vcc}
C {devices/lab_pin.sym} 1090 -220 0 1 {name=l32 sig_type=std_logic lab=vcc}
T {as wide as Mtn_det, so
their gate charges nearly cancel} 1120 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -220 0 0 {name=Mtn_dm
l=0.45u
w=8u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 1320 -250 1320 -270 {lab=dm}
C {devices/lab_pin.sym} 1320 -270 3 0 {name=l33 sig_type=std_logic lab=dm}
N 1280 -220 1260 -220 {lab=gn_dm}
C {devices/lab_pin.sym} 1260 -220 0 0 {name=l34 sig_type=std_logic lab=gn_dm}
N 1320 -190 1320 -170 {lab=test}
C {devices/lab_pin.sym} 1320 -170 1 0 {name=l35 sig_type=std_logic lab=test}
N 1320 -220 1340 -220 {lab=sub}
C {devices/lab_pin.sym} 1340 -220 0 1 {name=l36 sig_type=std_logic lab=sub}
T {as Mtn_det} 1370 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1650 -220 0 0 {name=Mtp_dm
l=0.4u
w=8u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X}
N 1670 -250 1670 -270 {lab=dm}
C {devices/lab_pin.sym} 1670 -270 3 0 {name=l37 sig_type=std_logic lab=dm}
N 1630 -220 1610 -220 {lab=gp_dm}
C {devices/lab_pin.sym} 1610 -220 0 0 {name=l38 sig_type=std_logic lab=gp_dm}
N 1670 -190 1670 -170 {lab=test}
C {devices/lab_pin.sym} 1670 -170 1 0 {name=l39 sig_type=std_logic lab=test}
N 1670 -220 1690 -220 {lab=vcc}
C {devices/lab_pin.sym} 1690 -220 0 1 {name=l40 sig_type=std_logic lab=vcc}
T {as Mtp_det} 1720 -180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2000 -570 3 0 {name=l41 sig_type=std_logic lab=mout}
C {devices/lab_pin.sym} 2000 -470 1 0 {name=l42 sig_type=std_logic lab=gnd_dc}
C {devices/lab_pin.sym} 2000 -370 3 0 {name=l43 sig_type=std_logic lab=det}
C {devices/lab_pin.sym} 2000 -270 1 0 {name=l44 sig_type=std_logic lab=gnd_dc}
C {devices/lab_pin.sym} 2200 -370 3 0 {name=l45 sig_type=std_logic lab=dm}
C {devices/lab_pin.sym} 2200 -270 1 0 {name=l46 sig_type=std_logic lab=gnd_dc}
C {devices/lab_pin.sym} 2000 -170 3 0 {name=l47 sig_type=std_logic lab=test}
C {devices/lab_pin.sym} 2000 -70 1 0 {name=l48 sig_type=std_logic lab=gnd_dc}
T {level shifter, sense} 100 40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 140 0 0 {name=Mip_sense
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 120 110 120 90 {lab=vdd_dig}
C {devices/lab_pin.sym} 120 90 3 0 {name=l49 sig_type=std_logic lab=vdd_dig}
N 80 140 60 140 {lab=en_sense}
C {devices/lab_pin.sym} 60 140 0 0 {name=l50 sig_type=std_logic lab=en_sense}
N 120 170 120 190 {lab=enb_sense}
C {devices/lab_pin.sym} 120 190 1 0 {name=l51 sig_type=std_logic lab=enb_sense}
N 120 140 140 140 {lab=vdd_dig}
C {devices/lab_pin.sym} 140 140 0 1 {name=l52 sig_type=std_logic lab=vdd_dig}
T {complement at vdd_dig} 170 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 260 0 0 {name=Min_sense
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 120 230 120 210 {lab=enb_sense}
C {devices/lab_pin.sym} 120 210 3 0 {name=l53 sig_type=std_logic lab=enb_sense}
N 80 260 60 260 {lab=en_sense}
C {devices/lab_pin.sym} 60 260 0 0 {name=l54 sig_type=std_logic lab=en_sense}
N 120 290 120 310 {lab=gnd_dc}
C {devices/lab_pin.sym} 120 310 1 0 {name=l55 sig_type=std_logic lab=gnd_dc}
N 120 260 140 260 {lab=sub}
C {devices/lab_pin.sym} 140 260 0 1 {name=l56 sig_type=std_logic lab=sub}
T {half the pmos width} 170 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 140 0 0 {name=Mxa_sense
l=0.5u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
N 420 110 420 90 {lab=vcc}
C {devices/lab_pin.sym} 420 90 3 0 {name=l57 sig_type=std_logic lab=vcc}
N 380 140 360 140 {lab=lsb_sense}
C {devices/lab_pin.sym} 360 140 0 0 {name=l58 sig_type=std_logic lab=lsb_sense}
N 420 170 420 190 {lab=lsa_sense}
C {devices/lab_pin.sym} 420 190 1 0 {name=l59 sig_type=std_logic lab=lsa_sense}
N 420 140 440 140 {lab=vcc}
C {devices/lab_pin.sym} 440 140 0 1 {name=l60 sig_type=std_logic lab=vcc}
T {0.6/0.5: still loses to the pull-down
at 1.08 V, ss, -40 C} 470 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 260 0 0 {name=Mpa_sense
l=0.45u
w=6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 420 230 420 210 {lab=lsa_sense}
C {devices/lab_pin.sym} 420 210 3 0 {name=l61 sig_type=std_logic lab=lsa_sense}
N 380 260 360 260 {lab=en_sense}
C {devices/lab_pin.sym} 360 260 0 0 {name=l62 sig_type=std_logic lab=en_sense}
N 420 290 420 310 {lab=gnd_dc}
C {devices/lab_pin.sym} 420 310 1 0 {name=l63 sig_type=std_logic lab=gnd_dc}
N 420 260 440 260 {lab=sub}
C {devices/lab_pin.sym} 440 260 0 1 {name=l64 sig_type=std_logic lab=sub}
T {wide: only vdd_dig on its gate} 470 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 140 0 0 {name=Mxb_sense
l=0.5u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
N 720 110 720 90 {lab=vcc}
C {devices/lab_pin.sym} 720 90 3 0 {name=l65 sig_type=std_logic lab=vcc}
N 680 140 660 140 {lab=lsa_sense}
C {devices/lab_pin.sym} 660 140 0 0 {name=l66 sig_type=std_logic lab=lsa_sense}
N 720 170 720 190 {lab=lsb_sense}
C {devices/lab_pin.sym} 720 190 1 0 {name=l67 sig_type=std_logic lab=lsb_sense}
N 720 140 740 140 {lab=vcc}
C {devices/lab_pin.sym} 740 140 0 1 {name=l68 sig_type=std_logic lab=vcc}
T {as Mxa_sense} 770 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 260 0 0 {name=Mpb_sense
l=0.45u
w=6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 720 230 720 210 {lab=lsb_sense}
C {devices/lab_pin.sym} 720 210 3 0 {name=l69 sig_type=std_logic lab=lsb_sense}
N 680 260 660 260 {lab=enb_sense}
C {devices/lab_pin.sym} 660 260 0 0 {name=l70 sig_type=std_logic lab=enb_sense}
N 720 290 720 310 {lab=gnd_dc}
C {devices/lab_pin.sym} 720 310 1 0 {name=l71 sig_type=std_logic lab=gnd_dc}
N 720 260 740 260 {lab=sub}
C {devices/lab_pin.sym} 740 260 0 1 {name=l72 sig_type=std_logic lab=sub}
T {as Mpa_sense} 770 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 140 0 0 {name=Mgpp_sense
l=0.4u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
N 1020 110 1020 90 {lab=vcc}
C {devices/lab_pin.sym} 1020 90 3 0 {name=l73 sig_type=std_logic lab=vcc}
N 980 140 960 140 {lab=lsb_sense}
C {devices/lab_pin.sym} 960 140 0 0 {name=l74 sig_type=std_logic lab=lsb_sense}
N 1020 170 1020 190 {lab=gp_sense}
C {devices/lab_pin.sym} 1020 190 1 0 {name=l75 sig_type=std_logic lab=gp_sense}
N 1020 140 1040 140 {lab=vcc}
C {devices/lab_pin.sym} 1040 140 0 1 {name=l76 sig_type=std_logic lab=vcc}
T {buffers drive up to 60 fF of TG gate and wire} 1070 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 260 0 0 {name=Mgpn_sense
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 1020 230 1020 210 {lab=gp_sense}
C {devices/lab_pin.sym} 1020 210 3 0 {name=l77 sig_type=std_logic lab=gp_sense}
N 980 260 960 260 {lab=lsb_sense}
C {devices/lab_pin.sym} 960 260 0 0 {name=l78 sig_type=std_logic lab=lsb_sense}
N 1020 290 1020 310 {lab=gnd_dc}
C {devices/lab_pin.sym} 1020 310 1 0 {name=l79 sig_type=std_logic lab=gnd_dc}
N 1020 260 1040 260 {lab=sub}
C {devices/lab_pin.sym} 1040 260 0 1 {name=l80 sig_type=std_logic lab=sub}
T {half the pmos width} 1070 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 140 0 0 {name=Mgnp_sense
l=0.4u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
N 1320 110 1320 90 {lab=vcc}
C {devices/lab_pin.sym} 1320 90 3 0 {name=l81 sig_type=std_logic lab=vcc}
N 1280 140 1260 140 {lab=gp_sense}
C {devices/lab_pin.sym} 1260 140 0 0 {name=l82 sig_type=std_logic lab=gp_sense}
N 1320 170 1320 190 {lab=gn_sense}
C {devices/lab_pin.sym} 1320 190 1 0 {name=l83 sig_type=std_logic lab=gn_sense}
N 1320 140 1340 140 {lab=vcc}
C {devices/lab_pin.sym} 1340 140 0 1 {name=l84 sig_type=std_logic lab=vcc}
T {as Mgpp_sense} 1370 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 260 0 0 {name=Mgnn_sense
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 1320 230 1320 210 {lab=gn_sense}
C {devices/lab_pin.sym} 1320 210 3 0 {name=l85 sig_type=std_logic lab=gn_sense}
N 1280 260 1260 260 {lab=gp_sense}
C {devices/lab_pin.sym} 1260 260 0 0 {name=l86 sig_type=std_logic lab=gp_sense}
N 1320 290 1320 310 {lab=gnd_dc}
C {devices/lab_pin.sym} 1320 310 1 0 {name=l87 sig_type=std_logic lab=gnd_dc}
N 1320 260 1340 260 {lab=sub}
C {devices/lab_pin.sym} 1340 260 0 1 {name=l88 sig_type=std_logic lab=sub}
T {as Mgpn_sense} 1370 300 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1600 90 3 0 {name=l89 sig_type=std_logic lab=gp_sense}
C {devices/lab_pin.sym} 1600 190 1 0 {name=l90 sig_type=std_logic lab=gnd_dc}
C {devices/lab_pin.sym} 1600 250 3 0 {name=l91 sig_type=std_logic lab=gn_sense}
C {devices/lab_pin.sym} 1600 350 1 0 {name=l92 sig_type=std_logic lab=gnd_dc}
T {level shifter, det} 100 420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 520 0 0 {name=Mip_det
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 120 490 120 470 {lab=vdd_dig}
C {devices/lab_pin.sym} 120 470 3 0 {name=l93 sig_type=std_logic lab=vdd_dig}
N 80 520 60 520 {lab=en_det}
C {devices/lab_pin.sym} 60 520 0 0 {name=l94 sig_type=std_logic lab=en_det}
N 120 550 120 570 {lab=enb_det}
C {devices/lab_pin.sym} 120 570 1 0 {name=l95 sig_type=std_logic lab=enb_det}
N 120 520 140 520 {lab=vdd_dig}
C {devices/lab_pin.sym} 140 520 0 1 {name=l96 sig_type=std_logic lab=vdd_dig}
T {as Mip_sense} 170 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 640 0 0 {name=Min_det
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 120 610 120 590 {lab=enb_det}
C {devices/lab_pin.sym} 120 590 3 0 {name=l97 sig_type=std_logic lab=enb_det}
N 80 640 60 640 {lab=en_det}
C {devices/lab_pin.sym} 60 640 0 0 {name=l98 sig_type=std_logic lab=en_det}
N 120 670 120 690 {lab=gnd_dc}
C {devices/lab_pin.sym} 120 690 1 0 {name=l99 sig_type=std_logic lab=gnd_dc}
N 120 640 140 640 {lab=sub}
C {devices/lab_pin.sym} 140 640 0 1 {name=l100 sig_type=std_logic lab=sub}
T {as Min_sense} 170 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 520 0 0 {name=Mxa_det
l=0.5u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
N 420 490 420 470 {lab=vcc}
C {devices/lab_pin.sym} 420 470 3 0 {name=l101 sig_type=std_logic lab=vcc}
N 380 520 360 520 {lab=lsb_det}
C {devices/lab_pin.sym} 360 520 0 0 {name=l102 sig_type=std_logic lab=lsb_det}
N 420 550 420 570 {lab=lsa_det}
C {devices/lab_pin.sym} 420 570 1 0 {name=l103 sig_type=std_logic lab=lsa_det}
N 420 520 440 520 {lab=vcc}
C {devices/lab_pin.sym} 440 520 0 1 {name=l104 sig_type=std_logic lab=vcc}
T {as Mxa_sense} 470 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 640 0 0 {name=Mpa_det
l=0.45u
w=6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 420 610 420 590 {lab=lsa_det}
C {devices/lab_pin.sym} 420 590 3 0 {name=l105 sig_type=std_logic lab=lsa_det}
N 380 640 360 640 {lab=en_det}
C {devices/lab_pin.sym} 360 640 0 0 {name=l106 sig_type=std_logic lab=en_det}
N 420 670 420 690 {lab=gnd_dc}
C {devices/lab_pin.sym} 420 690 1 0 {name=l107 sig_type=std_logic lab=gnd_dc}
N 420 640 440 640 {lab=sub}
C {devices/lab_pin.sym} 440 640 0 1 {name=l108 sig_type=std_logic lab=sub}
T {as Mpa_sense} 470 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 520 0 0 {name=Mxb_det
l=0.5u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
N 720 490 720 470 {lab=vcc}
C {devices/lab_pin.sym} 720 470 3 0 {name=l109 sig_type=std_logic lab=vcc}
N 680 520 660 520 {lab=lsa_det}
C {devices/lab_pin.sym} 660 520 0 0 {name=l110 sig_type=std_logic lab=lsa_det}
N 720 550 720 570 {lab=lsb_det}
C {devices/lab_pin.sym} 720 570 1 0 {name=l111 sig_type=std_logic lab=lsb_det}
N 720 520 740 520 {lab=vcc}
C {devices/lab_pin.sym} 740 520 0 1 {name=l112 sig_type=std_logic lab=vcc}
T {as Mxb_sense} 770 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 640 0 0 {name=Mpb_det
l=0.45u
w=6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 720 610 720 590 {lab=lsb_det}
C {devices/lab_pin.sym} 720 590 3 0 {name=l113 sig_type=std_logic lab=lsb_det}
N 680 640 660 640 {lab=enb_det}
C {devices/lab_pin.sym} 660 640 0 0 {name=l114 sig_type=std_logic lab=enb_det}
N 720 670 720 690 {lab=gnd_dc}
C {devices/lab_pin.sym} 720 690 1 0 {name=l115 sig_type=std_logic lab=gnd_dc}
N 720 640 740 640 {lab=sub}
C {devices/lab_pin.sym} 740 640 0 1 {name=l116 sig_type=std_logic lab=sub}
T {as Mpb_sense} 770 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 520 0 0 {name=Mgpp_det
l=0.4u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
N 1020 490 1020 470 {lab=vcc}
C {devices/lab_pin.sym} 1020 470 3 0 {name=l117 sig_type=std_logic lab=vcc}
N 980 520 960 520 {lab=lsb_det}
C {devices/lab_pin.sym} 960 520 0 0 {name=l118 sig_type=std_logic lab=lsb_det}
N 1020 550 1020 570 {lab=gp_det}
C {devices/lab_pin.sym} 1020 570 1 0 {name=l119 sig_type=std_logic lab=gp_det}
N 1020 520 1040 520 {lab=vcc}
C {devices/lab_pin.sym} 1040 520 0 1 {name=l120 sig_type=std_logic lab=vcc}
T {as Mgpp_sense} 1070 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 640 0 0 {name=Mgpn_det
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 1020 610 1020 590 {lab=gp_det}
C {devices/lab_pin.sym} 1020 590 3 0 {name=l121 sig_type=std_logic lab=gp_det}
N 980 640 960 640 {lab=lsb_det}
C {devices/lab_pin.sym} 960 640 0 0 {name=l122 sig_type=std_logic lab=lsb_det}
N 1020 670 1020 690 {lab=gnd_dc}
C {devices/lab_pin.sym} 1020 690 1 0 {name=l123 sig_type=std_logic lab=gnd_dc}
N 1020 640 1040 640 {lab=sub}
C {devices/lab_pin.sym} 1040 640 0 1 {name=l124 sig_type=std_logic lab=sub}
T {as Mgpn_sense} 1070 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 520 0 0 {name=Mgnp_det
l=0.4u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
N 1320 490 1320 470 {lab=vcc}
C {devices/lab_pin.sym} 1320 470 3 0 {name=l125 sig_type=std_logic lab=vcc}
N 1280 520 1260 520 {lab=gp_det}
C {devices/lab_pin.sym} 1260 520 0 0 {name=l126 sig_type=std_logic lab=gp_det}
N 1320 550 1320 570 {lab=gn_det}
C {devices/lab_pin.sym} 1320 570 1 0 {name=l127 sig_type=std_logic lab=gn_det}
N 1320 520 1340 520 {lab=vcc}
C {devices/lab_pin.sym} 1340 520 0 1 {name=l128 sig_type=std_logic lab=vcc}
T {as Mgnp_sense} 1370 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 640 0 0 {name=Mgnn_det
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 1320 610 1320 590 {lab=gn_det}
C {devices/lab_pin.sym} 1320 590 3 0 {name=l129 sig_type=std_logic lab=gn_det}
N 1280 640 1260 640 {lab=gp_det}
C {devices/lab_pin.sym} 1260 640 0 0 {name=l130 sig_type=std_logic lab=gp_det}
N 1320 670 1320 690 {lab=gnd_dc}
C {devices/lab_pin.sym} 1320 690 1 0 {name=l131 sig_type=std_logic lab=gnd_dc}
N 1320 640 1340 640 {lab=sub}
C {devices/lab_pin.sym} 1340 640 0 1 {name=l132 sig_type=std_logic lab=sub}
T {as Mgnn_sense} 1370 680 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1600 470 3 0 {name=l133 sig_type=std_logic lab=gp_det}
C {devices/lab_pin.sym} 1600 570 1 0 {name=l134 sig_type=std_logic lab=gnd_dc}
C {devices/lab_pin.sym} 1600 630 3 0 {name=l135 sig_type=std_logic lab=gn_det}
C {devices/lab_pin.sym} 1600 730 1 0 {name=l136 sig_type=std_logic lab=gnd_dc}
T {level shifter, dm} 100 800 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 900 0 0 {name=Mip_dm
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 120 870 120 850 {lab=vdd_dig}
C {devices/lab_pin.sym} 120 850 3 0 {name=l137 sig_type=std_logic lab=vdd_dig}
N 80 900 60 900 {lab=en_dm}
C {devices/lab_pin.sym} 60 900 0 0 {name=l138 sig_type=std_logic lab=en_dm}
N 120 930 120 950 {lab=enb_dm}
C {devices/lab_pin.sym} 120 950 1 0 {name=l139 sig_type=std_logic lab=enb_dm}
N 120 900 140 900 {lab=vdd_dig}
C {devices/lab_pin.sym} 140 900 0 1 {name=l140 sig_type=std_logic lab=vdd_dig}
T {as Mip_sense} 170 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1020 0 0 {name=Min_dm
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 120 990 120 970 {lab=enb_dm}
C {devices/lab_pin.sym} 120 970 3 0 {name=l141 sig_type=std_logic lab=enb_dm}
N 80 1020 60 1020 {lab=en_dm}
C {devices/lab_pin.sym} 60 1020 0 0 {name=l142 sig_type=std_logic lab=en_dm}
N 120 1050 120 1070 {lab=gnd_dc}
C {devices/lab_pin.sym} 120 1070 1 0 {name=l143 sig_type=std_logic lab=gnd_dc}
N 120 1020 140 1020 {lab=sub}
C {devices/lab_pin.sym} 140 1020 0 1 {name=l144 sig_type=std_logic lab=sub}
T {as Min_sense} 170 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 900 0 0 {name=Mxa_dm
l=0.5u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
N 420 870 420 850 {lab=vcc}
C {devices/lab_pin.sym} 420 850 3 0 {name=l145 sig_type=std_logic lab=vcc}
N 380 900 360 900 {lab=lsb_dm}
C {devices/lab_pin.sym} 360 900 0 0 {name=l146 sig_type=std_logic lab=lsb_dm}
N 420 930 420 950 {lab=lsa_dm}
C {devices/lab_pin.sym} 420 950 1 0 {name=l147 sig_type=std_logic lab=lsa_dm}
N 420 900 440 900 {lab=vcc}
C {devices/lab_pin.sym} 440 900 0 1 {name=l148 sig_type=std_logic lab=vcc}
T {as Mxa_sense} 470 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1020 0 0 {name=Mpa_dm
l=0.45u
w=6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 420 990 420 970 {lab=lsa_dm}
C {devices/lab_pin.sym} 420 970 3 0 {name=l149 sig_type=std_logic lab=lsa_dm}
N 380 1020 360 1020 {lab=en_dm}
C {devices/lab_pin.sym} 360 1020 0 0 {name=l150 sig_type=std_logic lab=en_dm}
N 420 1050 420 1070 {lab=gnd_dc}
C {devices/lab_pin.sym} 420 1070 1 0 {name=l151 sig_type=std_logic lab=gnd_dc}
N 420 1020 440 1020 {lab=sub}
C {devices/lab_pin.sym} 440 1020 0 1 {name=l152 sig_type=std_logic lab=sub}
T {as Mpa_sense} 470 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 900 0 0 {name=Mxb_dm
l=0.5u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
N 720 870 720 850 {lab=vcc}
C {devices/lab_pin.sym} 720 850 3 0 {name=l153 sig_type=std_logic lab=vcc}
N 680 900 660 900 {lab=lsa_dm}
C {devices/lab_pin.sym} 660 900 0 0 {name=l154 sig_type=std_logic lab=lsa_dm}
N 720 930 720 950 {lab=lsb_dm}
C {devices/lab_pin.sym} 720 950 1 0 {name=l155 sig_type=std_logic lab=lsb_dm}
N 720 900 740 900 {lab=vcc}
C {devices/lab_pin.sym} 740 900 0 1 {name=l156 sig_type=std_logic lab=vcc}
T {as Mxb_sense} 770 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 1020 0 0 {name=Mpb_dm
l=0.45u
w=6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 720 990 720 970 {lab=lsb_dm}
C {devices/lab_pin.sym} 720 970 3 0 {name=l157 sig_type=std_logic lab=lsb_dm}
N 680 1020 660 1020 {lab=enb_dm}
C {devices/lab_pin.sym} 660 1020 0 0 {name=l158 sig_type=std_logic lab=enb_dm}
N 720 1050 720 1070 {lab=gnd_dc}
C {devices/lab_pin.sym} 720 1070 1 0 {name=l159 sig_type=std_logic lab=gnd_dc}
N 720 1020 740 1020 {lab=sub}
C {devices/lab_pin.sym} 740 1020 0 1 {name=l160 sig_type=std_logic lab=sub}
T {as Mpb_sense} 770 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 900 0 0 {name=Mgpp_dm
l=0.4u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
N 1020 870 1020 850 {lab=vcc}
C {devices/lab_pin.sym} 1020 850 3 0 {name=l161 sig_type=std_logic lab=vcc}
N 980 900 960 900 {lab=lsb_dm}
C {devices/lab_pin.sym} 960 900 0 0 {name=l162 sig_type=std_logic lab=lsb_dm}
N 1020 930 1020 950 {lab=gp_dm}
C {devices/lab_pin.sym} 1020 950 1 0 {name=l163 sig_type=std_logic lab=gp_dm}
N 1020 900 1040 900 {lab=vcc}
C {devices/lab_pin.sym} 1040 900 0 1 {name=l164 sig_type=std_logic lab=vcc}
T {as Mgpp_sense} 1070 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 1020 0 0 {name=Mgpn_dm
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 1020 990 1020 970 {lab=gp_dm}
C {devices/lab_pin.sym} 1020 970 3 0 {name=l165 sig_type=std_logic lab=gp_dm}
N 980 1020 960 1020 {lab=lsb_dm}
C {devices/lab_pin.sym} 960 1020 0 0 {name=l166 sig_type=std_logic lab=lsb_dm}
N 1020 1050 1020 1070 {lab=gnd_dc}
C {devices/lab_pin.sym} 1020 1070 1 0 {name=l167 sig_type=std_logic lab=gnd_dc}
N 1020 1020 1040 1020 {lab=sub}
C {devices/lab_pin.sym} 1040 1020 0 1 {name=l168 sig_type=std_logic lab=sub}
T {as Mgpn_sense} 1070 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 900 0 0 {name=Mgnp_dm
l=0.4u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
N 1320 870 1320 850 {lab=vcc}
C {devices/lab_pin.sym} 1320 850 3 0 {name=l169 sig_type=std_logic lab=vcc}
N 1280 900 1260 900 {lab=gp_dm}
C {devices/lab_pin.sym} 1260 900 0 0 {name=l170 sig_type=std_logic lab=gp_dm}
N 1320 930 1320 950 {lab=gn_dm}
C {devices/lab_pin.sym} 1320 950 1 0 {name=l171 sig_type=std_logic lab=gn_dm}
N 1320 900 1340 900 {lab=vcc}
C {devices/lab_pin.sym} 1340 900 0 1 {name=l172 sig_type=std_logic lab=vcc}
T {as Mgnp_sense} 1370 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 1020 0 0 {name=Mgnn_dm
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
N 1320 990 1320 970 {lab=gn_dm}
C {devices/lab_pin.sym} 1320 970 3 0 {name=l173 sig_type=std_logic lab=gn_dm}
N 1280 1020 1260 1020 {lab=gp_dm}
C {devices/lab_pin.sym} 1260 1020 0 0 {name=l174 sig_type=std_logic lab=gp_dm}
N 1320 1050 1320 1070 {lab=gnd_dc}
C {devices/lab_pin.sym} 1320 1070 1 0 {name=l175 sig_type=std_logic lab=gnd_dc}
N 1320 1020 1340 1020 {lab=sub}
C {devices/lab_pin.sym} 1340 1020 0 1 {name=l176 sig_type=std_logic lab=sub}
T {as Mgnn_sense} 1370 1060 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1600 850 3 0 {name=l177 sig_type=std_logic lab=gp_dm}
C {devices/lab_pin.sym} 1600 950 1 0 {name=l178 sig_type=std_logic lab=gnd_dc}
C {devices/lab_pin.sym} 1600 1010 3 0 {name=l179 sig_type=std_logic lab=gn_dm}
C {devices/lab_pin.sym} 1600 1110 1 0 {name=l180 sig_type=std_logic lab=gnd_dc}
C {devices/iopin.sym} -300 -700 0 1 {name=p0 lab=vcc}
C {devices/iopin.sym} -300 -670 0 1 {name=p1 lab=vdd_dig}
C {devices/ipin.sym} -300 -640 0 1 {name=p2 lab=sense1}
C {devices/ipin.sym} -300 -610 0 1 {name=p3 lab=sense2}
C {devices/ipin.sym} -300 -580 0 1 {name=p4 lab=det}
C {devices/ipin.sym} -300 -550 0 1 {name=p5 lab=dm}
C {devices/ipin.sym} -300 -520 0 1 {name=p6 lab=en_sense}
C {devices/ipin.sym} -300 -490 0 1 {name=p7 lab=en_det}
C {devices/ipin.sym} -300 -460 0 1 {name=p8 lab=en_dm}
C {devices/iopin.sym} -300 -430 0 1 {name=p9 lab=test}
C {devices/iopin.sym} -300 -400 0 1 {name=p10 lab=gnd_dc}
C {devices/iopin.sym} -300 -370 0 1 {name=p11 lab=sub}
