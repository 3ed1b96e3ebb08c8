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
L 4 -80 -50 80 -50 {}
L 4 -80 50 80 50 {}
L 4 -80 -50 -80 50 {}
L 4 80 -50 80 50 {}
L 4 -100 -30 -80 -30 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=det_in dir=in}
T {det_in} -75 -36 0 0 0.2 0.2 {}
L 4 -100 10 -80 10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=vcc dir=inout}
T {vcc} -75 4 0 0 0.2 0.2 {}
L 4 100 -30 80 -30 {}
B 5 97.5 -32.5 102.5 -27.5 {name=det dir=out}
T {det} 75 -36 0 1 0.2 0.2 {}
L 4 100 -10 80 -10 {}
B 5 97.5 -12.5 102.5 -7.5 {name=dm dir=out}
T {dm} 75 -16 0 1 0.2 0.2 {}
L 4 100 10 80 10 {}
B 5 97.5 7.5 102.5 12.5 {name=gnd_dc dir=inout}
T {gnd_dc} 75 4 0 1 0.2 0.2 {}
L 4 100 30 80 30 {}
B 5 97.5 27.5 102.5 32.5 {name=sub dir=inout}
T {sub} 75 24 0 1 0.2 0.2 {}
T {@symname} 0 -70 0 0 0.25 0.25 {hcenter=true}
T {@name} 85 -70 0 0 0.2 0.2 {}
