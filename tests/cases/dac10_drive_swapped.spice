* Deliberate test case: the dac10_drive schematic netlist with the decoder's leg2 and leg4
* outputs swapped at their second-level gates. The truth-table test must fail on it.
.subckt dac10_drive D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 VREF VDD VSS leg0 leg1 leg2 leg3 leg4 leg5 leg6 bit0 bit1 bit2 bit3 bit4 bit5
+ bit6 term
*.PININFO D9:I D8:I D7:I D6:I D5:I D4:I D3:I D2:I D1:I D0:I VREF:B VDD:B VSS:B leg0:O leg1:O leg2:O leg3:O leg4:O leg5:O leg6:O
*+ bit0:O bit1:O bit2:O bit3:O bit4:O bit5:O bit6:O term:O
xl0g1 D9 D8 D7 leg0_n VDD VSS dac10_nor3
xl0h1 leg0_n leg0_d VDD VSS dac10_inv
xl0h2 leg0_n leg0_d VDD VSS dac10_inv
xl0h3 leg0_n leg0_d VDD VSS dac10_inv
xsl0_1 leg0_d leg0 VREF VDD VSS dac10_switch
xsl0_2 leg0_d leg0 VREF VDD VSS dac10_switch
xsl0_3 leg0_d leg0 VREF VDD VSS dac10_switch
xl1g1 D9 D8 leg1_n VDD VSS dac10_nor2
xl1h1 leg1_n leg1_d VDD VSS dac10_inv
xl1h2 leg1_n leg1_d VDD VSS dac10_inv
xl1h3 leg1_n leg1_d VDD VSS dac10_inv
xsl1_1 leg1_d leg1 VREF VDD VSS dac10_switch
xsl1_2 leg1_d leg1 VREF VDD VSS dac10_switch
xsl1_3 leg1_d leg1 VREF VDD VSS dac10_switch
xl2g1 D9 leg2_a VDD VSS dac10_inv
xl2g2 D8 D7 leg2_b VDD VSS dac10_nand2
xl2h1 leg2_a leg2_b leg4_d VDD VSS dac10_nand2
xl2h2 leg2_a leg2_b leg4_d VDD VSS dac10_nand2
xl2h3 leg2_a leg2_b leg4_d VDD VSS dac10_nand2
xsl2_1 leg2_d leg2 VREF VDD VSS dac10_switch
xsl2_2 leg2_d leg2 VREF VDD VSS dac10_switch
xsl2_3 leg2_d leg2 VREF VDD VSS dac10_switch
xl3g1 D9 leg3_n VDD VSS dac10_inv
xl3h1 leg3_n leg3_d VDD VSS dac10_inv
xl3h2 leg3_n leg3_d VDD VSS dac10_inv
xl3h3 leg3_n leg3_d VDD VSS dac10_inv
xsl3_1 leg3_d leg3 VREF VDD VSS dac10_switch
xsl3_2 leg3_d leg3 VREF VDD VSS dac10_switch
xsl3_3 leg3_d leg3 VREF VDD VSS dac10_switch
xl4g1 D9 leg4_a VDD VSS dac10_inv
xl4g2 D8 D7 leg4_b VDD VSS dac10_nor2
xl4h1 leg4_a leg4_b leg2_d VDD VSS dac10_nor2
xl4h2 leg4_a leg4_b leg2_d VDD VSS dac10_nor2
xl4h3 leg4_a leg4_b leg2_d VDD VSS dac10_nor2
xsl4_1 leg4_d leg4 VREF VDD VSS dac10_switch
xsl4_2 leg4_d leg4 VREF VDD VSS dac10_switch
xsl4_3 leg4_d leg4 VREF VDD VSS dac10_switch
xl5g1 D9 D8 leg5_n VDD VSS dac10_nand2
xl5h1 leg5_n leg5_d VDD VSS dac10_inv
xl5h2 leg5_n leg5_d VDD VSS dac10_inv
xl5h3 leg5_n leg5_d VDD VSS dac10_inv
xsl5_1 leg5_d leg5 VREF VDD VSS dac10_switch
xsl5_2 leg5_d leg5 VREF VDD VSS dac10_switch
xsl5_3 leg5_d leg5 VREF VDD VSS dac10_switch
xl6g1 D9 D8 D7 leg6_n VDD VSS dac10_nand3
xl6h1 leg6_n leg6_d VDD VSS dac10_inv
xl6h2 leg6_n leg6_d VDD VSS dac10_inv
xl6h3 leg6_n leg6_d VDD VSS dac10_inv
xsl6_1 leg6_d leg6 VREF VDD VSS dac10_switch
xsl6_2 leg6_d leg6 VREF VDD VSS dac10_switch
xsl6_3 leg6_d leg6 VREF VDD VSS dac10_switch
xb0g1 D0 bit0_n VDD VSS dac10_inv
xb0h1 bit0_n bit0_d VDD VSS dac10_inv
xb0h2 bit0_n bit0_open2 VDD VSS dac10_inv
xb0h3 bit0_n bit0_open3 VDD VSS dac10_inv
xsb0 bit0_d bit0 VREF VDD VSS dac10_switch
xb1g1 D1 bit1_n VDD VSS dac10_inv
xb1h1 bit1_n bit1_d VDD VSS dac10_inv
xb1h2 bit1_n bit1_open2 VDD VSS dac10_inv
xb1h3 bit1_n bit1_open3 VDD VSS dac10_inv
xsb1 bit1_d bit1 VREF VDD VSS dac10_switch
xb2g1 D2 bit2_n VDD VSS dac10_inv
xb2h1 bit2_n bit2_d VDD VSS dac10_inv
xb2h2 bit2_n bit2_open2 VDD VSS dac10_inv
xb2h3 bit2_n bit2_open3 VDD VSS dac10_inv
xsb2 bit2_d bit2 VREF VDD VSS dac10_switch
xb3g1 D3 bit3_n VDD VSS dac10_inv
xb3h1 bit3_n bit3_d VDD VSS dac10_inv
xb3h2 bit3_n bit3_open2 VDD VSS dac10_inv
xb3h3 bit3_n bit3_open3 VDD VSS dac10_inv
xsb3 bit3_d bit3 VREF VDD VSS dac10_switch
xb4g1 D4 bit4_n VDD VSS dac10_inv
xb4h1 bit4_n bit4_d VDD VSS dac10_inv
xb4h2 bit4_n bit4_open2 VDD VSS dac10_inv
xb4h3 bit4_n bit4_open3 VDD VSS dac10_inv
xsb4 bit4_d bit4 VREF VDD VSS dac10_switch
xb5g1 D5 bit5_n VDD VSS dac10_inv
xb5h1 bit5_n bit5_d VDD VSS dac10_inv
xb5h2 bit5_n bit5_open2 VDD VSS dac10_inv
xb5h3 bit5_n bit5_open3 VDD VSS dac10_inv
xsb5 bit5_d bit5 VREF VDD VSS dac10_switch
xb6g1 D6 bit6_n VDD VSS dac10_inv
xb6h1 bit6_n bit6_d VDD VSS dac10_inv
xb6h2 bit6_n bit6_open2 VDD VSS dac10_inv
xb6h3 bit6_n bit6_open3 VDD VSS dac10_inv
xsb6 bit6_d bit6 VREF VDD VSS dac10_switch
xst VSS term VREF VDD VSS dac10_switch
.ends

* expanding   symbol:  dac10_nor3.sym # of pins=6
** sym_path: /work/main/xschem/dac10_nor3.sym
.subckt dac10_nor3 A B C Y VDD VSS
*.PININFO A:I B:I C:I Y:O VDD:B VSS:B
XMPA p1 A VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMPB p2 B p1 VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMPC Y C p2 VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMNA Y A VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMNB Y B VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMNC Y C VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
.ends


* expanding   symbol:  dac10_inv.sym # of pins=4
** sym_path: /work/main/xschem/dac10_inv.sym
.subckt dac10_inv A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
XMPA Y A VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMNA Y A VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
.ends


* expanding   symbol:  dac10_switch.sym # of pins=5
** sym_path: /work/main/xschem/dac10_switch.sym
.subckt dac10_switch D LEG VREF VDD VSS
*.PININFO D:I LEG:O VREF:B VDD:B VSS:B
XMDP DB D VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMDN DB D VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMSP LEG DB VREF VREF sky130_fd_pr__pfet_01v8 L=0.15 W=90 nf=15 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMSN LEG DB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=26 nf=13 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
.ends


* expanding   symbol:  dac10_nor2.sym # of pins=5
** sym_path: /work/main/xschem/dac10_nor2.sym
.subckt dac10_nor2 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
XMPA p1 A VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMPB Y B p1 VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMNA Y A VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMNB Y B VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
.ends


* expanding   symbol:  dac10_nand2.sym # of pins=5
** sym_path: /work/main/xschem/dac10_nand2.sym
.subckt dac10_nand2 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
XMPA Y A VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMPB Y B VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMNA n1 A VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMNB Y B n1 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
.ends


* expanding   symbol:  dac10_nand3.sym # of pins=6
** sym_path: /work/main/xschem/dac10_nand3.sym
.subckt dac10_nand3 A B C Y VDD VSS
*.PININFO A:I B:I C:I Y:O VDD:B VSS:B
XMPA Y A VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMPB Y B VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMPC Y C VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMNA n1 A VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMNB n2 B n1 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMNC Y C n2 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
.ends

