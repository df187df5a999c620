v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dac10 leg switch: LEG follows D, at VREF when D is high and at VSS when low} -200 -220 0 0 0.4 0.4 {}
T {gate driver on VDD} -60 -120 0 0 0.3 0.3 {}
T {switch, PMOS n-well on VREF} 240 -120 0 0 0.3 0.3 {}
C {ipin.sym} -200 -160 0 0 {name=p1 lab=D}
C {opin.sym} -120 -160 0 0 {name=p2 lab=LEG}
C {iopin.sym} -200 -130 0 0 {name=p3 lab=VREF}
C {iopin.sym} -200 -110 0 0 {name=p4 lab=VDD}
C {iopin.sym} -200 -90 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MDP L="tcleval($driver_l)" W="tcleval([expr $driver_pmos_nf*$driver_pmos_wf])" nf="tcleval($driver_pmos_nf)" mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 120 0 0 {name=MDN L="tcleval($driver_l)" W="tcleval([expr $driver_nmos_nf*$driver_nmos_wf])" nf="tcleval($driver_nmos_nf)" mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MSP L="tcleval($switch_pmos_l)" W="tcleval([expr $switch_pmos_nf*$switch_pmos_wf])" nf="tcleval($switch_pmos_nf)" mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 120 0 0 {name=MSN L="tcleval($switch_nmos_l)" W="tcleval([expr $switch_nmos_nf*$switch_nmos_wf])" nf="tcleval($switch_nmos_nf)" mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=DB}
C {lab_pin.sym} -20 0 0 0 {name=l4 sig_type=std_logic lab=D}
C {lab_pin.sym} 20 90 0 1 {name=l5 sig_type=std_logic lab=DB}
C {lab_pin.sym} 20 120 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 150 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 120 0 0 {name=l8 sig_type=std_logic lab=D}
C {lab_pin.sym} 320 -30 0 1 {name=l9 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 320 0 0 1 {name=l10 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 320 30 0 1 {name=l11 sig_type=std_logic lab=LEG}
C {lab_pin.sym} 280 0 0 0 {name=l12 sig_type=std_logic lab=DB}
C {lab_pin.sym} 320 90 0 1 {name=l13 sig_type=std_logic lab=LEG}
C {lab_pin.sym} 320 120 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 150 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 120 0 0 {name=l16 sig_type=std_logic lab=DB}
