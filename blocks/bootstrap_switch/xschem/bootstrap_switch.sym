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
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 80 0 100 0 {}
L 4 0 -70 0 -50 {}
L 4 0 50 0 70 {}
B 5 -2.5 -72.5 2.5 -67.5 {name=VDD dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=VSS dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=CLK dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=VIN dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=VOUT dir=out}
T {@symname} 0 -10 0 0 0.25 0.25 {hcenter=true}
T {@name} 85 -65 0 0 0.2 0.2 {}
T {VDD} 5 -48 0 0 0.15 0.15 {}
T {VSS} 5 35 0 0 0.15 0.15 {}
T {CLK} -76 -27 0 0 0.15 0.15 {}
T {VIN} -76 13 0 0 0.15 0.15 {}
T {VOUT} 50 -7 0 0 0.15 0.15 {}
