v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -50 80 -50 {}
L 4 80 -50 80 50 {}
L 4 80 50 -80 50 {}
L 4 -80 50 -80 -50 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=G dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=A dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=B dir=inout}
B 5 -2.5 47.5 2.5 52.5 {name=VSS dir=inout}
T {@symname} 0 -10 0 0 0.25 0.25 {hcenter=true}
T {@name} 85 -65 0 0 0.2 0.2 {}
