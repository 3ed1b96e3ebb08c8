v {xschem version=3.4.6 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -90 -100 90 -100 {}
L 4 -90 100 90 100 {}
L 4 -90 -100 -90 100 {}
L 4 90 -100 90 100 {}
L 4 -110 -80 -90 -80 {}
B 5 -112.5 -82.5 -107.5 -77.5 {name=vcc dir=inout}
T {vcc} -85 -86 0 0 0.2 0.2 {}
L 4 -110 -60 -90 -60 {}
B 5 -112.5 -62.5 -107.5 -57.5 {name=vdd_dig dir=inout}
T {vdd_dig} -85 -66 0 0 0.2 0.2 {}
L 4 -110 -40 -90 -40 {}
B 5 -112.5 -42.5 -107.5 -37.5 {name=sense1 dir=in}
T {sense1} -85 -46 0 0 0.2 0.2 {}
L 4 -110 -20 -90 -20 {}
B 5 -112.5 -22.5 -107.5 -17.5 {name=sense2 dir=in}
T {sense2} -85 -26 0 0 0.2 0.2 {}
L 4 -110 0 -90 0 {}
B 5 -112.5 -2.5 -107.5 2.5 {name=det dir=in}
T {det} -85 -6 0 0 0.2 0.2 {}
L 4 -110 20 -90 20 {}
B 5 -112.5 17.5 -107.5 22.5 {name=dm dir=in}
T {dm} -85 14 0 0 0.2 0.2 {}
L 4 -110 40 -90 40 {}
B 5 -112.5 37.5 -107.5 42.5 {name=en_sense dir=in}
T {en_sense} -85 34 0 0 0.2 0.2 {}
L 4 -110 60 -90 60 {}
B 5 -112.5 57.5 -107.5 62.5 {name=en_det dir=in}
T {en_det} -85 54 0 0 0.2 0.2 {}
L 4 -110 80 -90 80 {}
B 5 -112.5 77.5 -107.5 82.5 {name=en_dm dir=in}
T {en_dm} -85 74 0 0 0.2 0.2 {}
L 4 110 -80 90 -80 {}
B 5 107.5 -82.5 112.5 -77.5 {name=test dir=inout}
T {test} 85 -86 0 1 0.2 0.2 {}
L 4 110 -60 90 -60 {}
B 5 107.5 -62.5 112.5 -57.5 {name=gnd_dc dir=inout}
T {gnd_dc} 85 -66 0 1 0.2 0.2 {}
L 4 110 -40 90 -40 {}
B 5 107.5 -42.5 112.5 -37.5 {name=sub dir=inout}
T {sub} 85 -46 0 1 0.2 0.2 {}
T {@symname} 0 -120 0 0 0.25 0.25 {hcenter=true}
T {@name} 95 -120 0 0 0.2 0.2 {}
