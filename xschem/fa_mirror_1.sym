v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 -80 80 80 80 {}
L 4 -80 -80 -80 80 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 80 -60 100 -60 {}
L 4 80 -40 100 -40 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=A dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=B dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=C dir=in}
B 5 97.5 -62.5 102.5 -57.5 {name=S dir=out}
B 5 97.5 -42.5 102.5 -37.5 {name=CO dir=out}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
T {A} -75 -66 0 0 0.15 0.15 {}
T {B} -75 -46 0 0 0.15 0.15 {}
T {C} -75 -26 0 0 0.15 0.15 {}
T {S} 75 -66 0 1 0.15 0.15 {}
T {CO} 75 -46 0 1 0.15 0.15 {}
T {VDD} 5 -100 0 0 0.15 0.15 {}
T {VSS} 5 85 0 0 0.15 0.15 {}
T {@symname} -80 -105 0 0 0.2 0.2 {}
T {@name} -80 85 0 0 0.2 0.2 {}
