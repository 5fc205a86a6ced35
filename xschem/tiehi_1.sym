v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -40 40 -40 {}
L 4 40 -40 40 40 {}
L 4 -40 40 40 40 {}
L 4 -40 -40 -40 40 {}
L 4 40 0 60 0 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
B 5 57.5 -2.5 62.5 2.5 {name=H dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {H} 35 -6 0 1 0.15 0.15 {}
T {VDD} 5 -60 0 0 0.15 0.15 {}
T {VSS} 5 45 0 0 0.15 0.15 {}
T {@symname} -40 -65 0 0 0.2 0.2 {}
T {@name} -40 45 0 0 0.2 0.2 {}
