v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -40 -10 40 50 {}
L 4 -60 0 -40 0 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=A dir=in}
T {A} -35 -6 0 0 0.2 0.2 {}
L 4 40 20 60 20 {}
B 5 57.5 17.5 62.5 22.5 {name=Y dir=out}
T {Y} 35 14 0 1 0.2 0.2 {}
L 4 -60 20 -40 20 {}
B 5 -62.5 17.5 -57.5 22.5 {name=VDD dir=inout}
T {VDD} -35 14 0 0 0.2 0.2 {}
L 4 -60 40 -40 40 {}
B 5 -62.5 37.5 -57.5 42.5 {name=VSS dir=inout}
T {VSS} -35 34 0 0 0.2 0.2 {}
T {@symname} -40 53 0 0 0.2 0.2 {}
T {@name} -40 -26 0 0 0.2 0.2 {}
