v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dac10 thermometer leg: four series groups of two parallel res_high_po units, two dummies at each end} -60 -160 0 0 0.4 0.4 {}
T {TOP is the switch side, BOT the output side} -60 -120 0 0 0.3 0.3 {}
C {iopin.sym} -160 -60 0 0 {name=p1 lab=TOP}
C {iopin.sym} -160 -30 0 0 {name=p2 lab=BOT}
C {iopin.sym} -160 0 0 0 {name=p3 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 0 0 0 {name=RD1 L="tcleval($unit_l)" model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 1 0 {name=l1 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 0 30 3 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 100 0 0 0 {name=RD2 L="tcleval($unit_l)" model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 100 -30 1 0 {name=l4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 100 30 3 0 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 80 0 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 0 0 0 {name=R1 L="tcleval($unit_l)" model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 200 -30 1 0 {name=l7 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 200 30 3 0 {name=l8 sig_type=std_logic lab=N1}
C {lab_pin.sym} 180 0 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 300 0 0 0 {name=R2 L="tcleval($unit_l)" model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 300 -30 1 0 {name=l10 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 300 30 3 0 {name=l11 sig_type=std_logic lab=N1}
C {lab_pin.sym} 280 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 0 0 0 {name=R3 L="tcleval($unit_l)" model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 400 -30 1 0 {name=l13 sig_type=std_logic lab=N2}
C {lab_pin.sym} 400 30 3 0 {name=l14 sig_type=std_logic lab=N1}
C {lab_pin.sym} 380 0 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 500 0 0 0 {name=R4 L="tcleval($unit_l)" model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 500 -30 1 0 {name=l16 sig_type=std_logic lab=N2}
C {lab_pin.sym} 500 30 3 0 {name=l17 sig_type=std_logic lab=N1}
C {lab_pin.sym} 480 0 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 0 0 0 {name=R5 L="tcleval($unit_l)" model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 600 -30 1 0 {name=l19 sig_type=std_logic lab=N2}
C {lab_pin.sym} 600 30 3 0 {name=l20 sig_type=std_logic lab=N3}
C {lab_pin.sym} 580 0 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 700 0 0 0 {name=R6 L="tcleval($unit_l)" model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 700 -30 1 0 {name=l22 sig_type=std_logic lab=N2}
C {lab_pin.sym} 700 30 3 0 {name=l23 sig_type=std_logic lab=N3}
C {lab_pin.sym} 680 0 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 800 0 0 0 {name=R7 L="tcleval($unit_l)" model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 800 -30 1 0 {name=l25 sig_type=std_logic lab=BOT}
C {lab_pin.sym} 800 30 3 0 {name=l26 sig_type=std_logic lab=N3}
C {lab_pin.sym} 780 0 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 900 0 0 0 {name=R8 L="tcleval($unit_l)" model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 900 -30 1 0 {name=l28 sig_type=std_logic lab=BOT}
C {lab_pin.sym} 900 30 3 0 {name=l29 sig_type=std_logic lab=N3}
C {lab_pin.sym} 880 0 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1000 0 0 0 {name=RD3 L="tcleval($unit_l)" model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1000 -30 1 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1000 30 3 0 {name=l32 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 0 0 0 {name=l33 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1100 0 0 0 {name=RD4 L="tcleval($unit_l)" model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1100 -30 1 0 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1100 30 3 0 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1080 0 0 0 {name=l36 sig_type=std_logic lab=VSS}
