v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -40 -50 40 50 {}
T {@symname} -35 -75 0 0 0.2 0.2 {}
T {@name} -35 55 0 0 0.2 0.2 {}
L 4 -60 0 -40 0 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=D dir=in}
T {D} -35 -6 0 0 0.2 0.2 {}
L 4 40 0 60 0 {}
B 5 57.5 -2.5 62.5 2.5 {name=LEG dir=out}
T {LEG} 10 -6 0 0 0.2 0.2 {}
L 4 20 -70 20 -50 {}
B 5 17.5 -72.5 22.5 -67.5 {name=VREF dir=inout}
T {VREF} 10 -45 0 0 0.2 0.2 {}
L 4 -20 -70 -20 -50 {}
B 5 -22.5 -72.5 -17.5 -67.5 {name=VDD dir=inout}
T {VDD} -30 -45 0 0 0.2 0.2 {}
L 4 0 50 0 70 {}
B 5 -2.5 67.5 2.5 72.5 {name=VSS dir=inout}
T {VSS} -10 35 0 0 0.2 0.2 {}
