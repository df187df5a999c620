v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dac10 inv: Y is the inverse of A} -200 -220 0 0 0.4 0.4 {}
T {W and L as layout/gates.tcl draws them, one finger each} -200 -190 0 0 0.3 0.3 {}
C {ipin.sym} -200 -160 0 0 {name=p1 lab=A}
C {opin.sym} -120 -140 0 0 {name=p2 lab=Y}
C {iopin.sym} -200 -120 0 0 {name=p3 lab=VDD}
C {iopin.sym} -200 -100 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPA L=0.175 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=Y}
C {lab_pin.sym} -20 0 0 0 {name=l4 sig_type=std_logic lab=A}
C {sky130_fd_pr/nfet_01v8.sym} 0 120 0 0 {name=MNA L=0.175 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 90 0 1 {name=l5 sig_type=std_logic lab=Y}
C {lab_pin.sym} 20 120 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 150 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 120 0 0 {name=l8 sig_type=std_logic lab=A}
