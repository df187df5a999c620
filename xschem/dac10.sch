v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dac10: the resistor array over its drive} -400 -120 0 0 0.4 0.4 {}
C {ipin.sym} -400 -60 0 0 {name=p1 lab=D9}
C {ipin.sym} -400 -30 0 0 {name=p2 lab=D8}
C {ipin.sym} -400 0 0 0 {name=p3 lab=D7}
C {ipin.sym} -400 30 0 0 {name=p4 lab=D6}
C {ipin.sym} -400 60 0 0 {name=p5 lab=D5}
C {ipin.sym} -400 90 0 0 {name=p6 lab=D4}
C {ipin.sym} -400 120 0 0 {name=p7 lab=D3}
C {ipin.sym} -400 150 0 0 {name=p8 lab=D2}
C {ipin.sym} -400 180 0 0 {name=p9 lab=D1}
C {ipin.sym} -400 210 0 0 {name=p10 lab=D0}
C {iopin.sym} -400 240 0 0 {name=p11 lab=VREF}
C {iopin.sym} -400 270 0 0 {name=p12 lab=VDD}
C {iopin.sym} -400 300 0 0 {name=p13 lab=VSS}
C {opin.sym} -400 330 0 0 {name=p14 lab=OUT}
C {dac10_drive.sym} 0 0 0 0 {name=xdrive}
C {lab_pin.sym} -60 0 0 0 {name=l1 sig_type=std_logic lab=D9}
C {lab_pin.sym} -60 20 0 0 {name=l2 sig_type=std_logic lab=D8}
C {lab_pin.sym} -60 40 0 0 {name=l3 sig_type=std_logic lab=D7}
C {lab_pin.sym} -60 60 0 0 {name=l4 sig_type=std_logic lab=D6}
C {lab_pin.sym} -60 80 0 0 {name=l5 sig_type=std_logic lab=D5}
C {lab_pin.sym} -60 100 0 0 {name=l6 sig_type=std_logic lab=D4}
C {lab_pin.sym} -60 120 0 0 {name=l7 sig_type=std_logic lab=D3}
C {lab_pin.sym} -60 140 0 0 {name=l8 sig_type=std_logic lab=D2}
C {lab_pin.sym} -60 160 0 0 {name=l9 sig_type=std_logic lab=D1}
C {lab_pin.sym} -60 180 0 0 {name=l10 sig_type=std_logic lab=D0}
C {lab_pin.sym} -60 200 0 0 {name=l11 sig_type=std_logic lab=VREF}
C {lab_pin.sym} -60 220 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -60 240 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -60 260 0 0 {name=l14 sig_type=std_logic lab=leg0}
C {lab_pin.sym} -60 280 0 0 {name=l15 sig_type=std_logic lab=leg1}
C {lab_pin.sym} -60 300 0 0 {name=l16 sig_type=std_logic lab=leg2}
C {lab_pin.sym} -60 320 0 0 {name=l17 sig_type=std_logic lab=leg3}
C {lab_pin.sym} -60 340 0 0 {name=l18 sig_type=std_logic lab=leg4}
C {lab_pin.sym} -60 360 0 0 {name=l19 sig_type=std_logic lab=leg5}
C {lab_pin.sym} -60 380 0 0 {name=l20 sig_type=std_logic lab=leg6}
C {lab_pin.sym} -60 400 0 0 {name=l21 sig_type=std_logic lab=bit0}
C {lab_pin.sym} -60 420 0 0 {name=l22 sig_type=std_logic lab=bit1}
C {lab_pin.sym} -60 440 0 0 {name=l23 sig_type=std_logic lab=bit2}
C {lab_pin.sym} -60 460 0 0 {name=l24 sig_type=std_logic lab=bit3}
C {lab_pin.sym} -60 480 0 0 {name=l25 sig_type=std_logic lab=bit4}
C {lab_pin.sym} -60 500 0 0 {name=l26 sig_type=std_logic lab=bit5}
C {lab_pin.sym} -60 520 0 0 {name=l27 sig_type=std_logic lab=bit6}
C {lab_pin.sym} -60 540 0 0 {name=l28 sig_type=std_logic lab=term}
C {dac10_array.sym} 400 0 0 0 {name=xarray}
C {lab_pin.sym} 340 0 0 0 {name=l29 sig_type=std_logic lab=leg0}
C {lab_pin.sym} 340 20 0 0 {name=l30 sig_type=std_logic lab=leg1}
C {lab_pin.sym} 340 40 0 0 {name=l31 sig_type=std_logic lab=leg2}
C {lab_pin.sym} 340 60 0 0 {name=l32 sig_type=std_logic lab=leg3}
C {lab_pin.sym} 340 80 0 0 {name=l33 sig_type=std_logic lab=leg4}
C {lab_pin.sym} 340 100 0 0 {name=l34 sig_type=std_logic lab=leg5}
C {lab_pin.sym} 340 120 0 0 {name=l35 sig_type=std_logic lab=leg6}
C {lab_pin.sym} 340 140 0 0 {name=l36 sig_type=std_logic lab=bit0}
C {lab_pin.sym} 340 160 0 0 {name=l37 sig_type=std_logic lab=bit1}
C {lab_pin.sym} 340 180 0 0 {name=l38 sig_type=std_logic lab=bit2}
C {lab_pin.sym} 340 200 0 0 {name=l39 sig_type=std_logic lab=bit3}
C {lab_pin.sym} 340 220 0 0 {name=l40 sig_type=std_logic lab=bit4}
C {lab_pin.sym} 340 240 0 0 {name=l41 sig_type=std_logic lab=bit5}
C {lab_pin.sym} 340 260 0 0 {name=l42 sig_type=std_logic lab=bit6}
C {lab_pin.sym} 340 280 0 0 {name=l43 sig_type=std_logic lab=term}
C {lab_pin.sym} 340 300 0 0 {name=l44 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 340 320 0 0 {name=l45 sig_type=std_logic lab=VSS}
