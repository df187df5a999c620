v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dac10 nor3: Y is high only when A, B and C are all low} -200 -220 0 0 0.4 0.4 {}
T {W and L as layout/gates.tcl draws them, one finger each} -200 -190 0 0 0.3 0.3 {}
C {ipin.sym} -200 -160 0 0 {name=p1 lab=A}
C {ipin.sym} -200 -140 0 0 {name=p2 lab=B}
C {ipin.sym} -200 -120 0 0 {name=p3 lab=C}
C {opin.sym} -120 -100 0 0 {name=p4 lab=Y}
C {iopin.sym} -200 -80 0 0 {name=p5 lab=VDD}
C {iopin.sym} -200 -60 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPA L=0.175 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=p1}
C {lab_pin.sym} -20 0 0 0 {name=l4 sig_type=std_logic lab=A}
C {sky130_fd_pr/pfet_01v8.sym} 160 0 0 0 {name=MPB L=0.175 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -30 0 1 {name=l5 sig_type=std_logic lab=p1}
C {lab_pin.sym} 180 0 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 30 0 1 {name=l7 sig_type=std_logic lab=p2}
C {lab_pin.sym} 140 0 0 0 {name=l8 sig_type=std_logic lab=B}
C {sky130_fd_pr/pfet_01v8.sym} 320 0 0 0 {name=MPC L=0.175 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -30 0 1 {name=l9 sig_type=std_logic lab=p2}
C {lab_pin.sym} 340 0 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 30 0 1 {name=l11 sig_type=std_logic lab=Y}
C {lab_pin.sym} 300 0 0 0 {name=l12 sig_type=std_logic lab=C}
C {sky130_fd_pr/nfet_01v8.sym} 0 120 0 0 {name=MNA L=0.175 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 90 0 1 {name=l13 sig_type=std_logic lab=Y}
C {lab_pin.sym} 20 120 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 150 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 120 0 0 {name=l16 sig_type=std_logic lab=A}
C {sky130_fd_pr/nfet_01v8.sym} 160 120 0 0 {name=MNB L=0.175 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 90 0 1 {name=l17 sig_type=std_logic lab=Y}
C {lab_pin.sym} 180 120 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 150 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 140 120 0 0 {name=l20 sig_type=std_logic lab=B}
C {sky130_fd_pr/nfet_01v8.sym} 320 120 0 0 {name=MNC L=0.175 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 90 0 1 {name=l21 sig_type=std_logic lab=Y}
C {lab_pin.sym} 340 120 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 150 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 300 120 0 0 {name=l24 sig_type=std_logic lab=C}
