v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -50 80 -50 {}
L 4 -80 50 80 50 {}
L 4 -80 -50 -80 50 {}
L 4 80 -50 80 50 {}
L 4 -80 -30 -100 -30 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=rf_in dir=inout}
T {rf_in} -75 -36 0 0 0.15 0.15 {}
L 4 -80 -10 -100 -10 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=b1 dir=inout}
T {b1} -75 -16 0 0 0.15 0.15 {}
L 4 -80 10 -100 10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=vcas1 dir=inout}
T {vcas1} -75 4 0 0 0.15 0.15 {}
L 4 -80 30 -100 30 {}
B 5 -102.5 27.5 -97.5 32.5 {name=c1 dir=inout}
T {c1} -75 24 0 0 0.15 0.15 {}
L 4 80 -30 100 -30 {}
B 5 97.5 -32.5 102.5 -27.5 {name=vcc_s1 dir=inout}
T {vcc_s1} 75 -36 0 1 0.15 0.15 {}
L 4 80 -10 100 -10 {}
B 5 97.5 -12.5 102.5 -7.5 {name=sense1 dir=inout}
T {sense1} 75 -16 0 1 0.15 0.15 {}
L 4 80 10 100 10 {}
B 5 97.5 7.5 102.5 12.5 {name=e1 dir=inout}
T {e1} 75 4 0 1 0.15 0.15 {}
L 4 80 30 100 30 {}
B 5 97.5 27.5 102.5 32.5 {name=sub dir=inout}
T {sub} 75 24 0 1 0.15 0.15 {}
T {@symname} 0 -70 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 55 0 0 0.2 0.2 {hcenter=true}
