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
L 4 -60 -20 60 -20 {}
L 4 -60 20 60 20 {}
L 4 -60 -20 -60 20 {}
L 4 60 -20 60 20 {}
L 4 0 -40 0 -20 {}
L 4 0 20 0 40 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=top dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=bot dir=inout}
T {top} 5 -35 0 0 0.2 0.2 {}
T {bot} 5 25 0 0 0.2 0.2 {}
T {@symname} 0 -6 0 0 0.2 0.2 {hcenter=true}
T {@name} 65 -35 0 0 0.2 0.2 {}
