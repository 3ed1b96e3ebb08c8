v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 -80 60 80 60 {}
L 4 -80 -60 -80 60 {}
L 4 80 -60 80 60 {}
L 4 -80 -40 -100 -40 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=iref dir=inout}
T {iref} -75 -46 0 0 0.15 0.15 {}
L 4 -80 -20 -100 -20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=vcc dir=inout}
T {vcc} -75 -26 0 0 0.15 0.15 {}
L 4 -80 0 -100 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vb1 dir=inout}
T {vb1} -75 -6 0 0 0.15 0.15 {}
L 4 -80 20 -100 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=vb3 dir=inout}
T {vb3} -75 14 0 0 0.15 0.15 {}
L 4 -80 40 -100 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=vcas1 dir=inout}
T {vcas1} -75 34 0 0 0.15 0.15 {}
L 4 80 -40 100 -40 {}
B 5 97.5 -42.5 102.5 -37.5 {name=vcas2 dir=inout}
T {vcas2} 75 -46 0 1 0.15 0.15 {}
L 4 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=gnd_dc dir=inout}
T {gnd_dc} 75 -6 0 1 0.15 0.15 {}
L 4 80 20 100 20 {}
B 5 97.5 17.5 102.5 22.5 {name=sub dir=inout}
T {sub} 75 14 0 1 0.15 0.15 {}
T {@symname} 0 -80 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 65 0 0 0.2 0.2 {hcenter=true}
