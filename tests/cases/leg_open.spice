* a thermometer leg whose first pair is cut from TOP: the leg bench must give no resistance
.subckt dac10_leg TOP BOT VSS
XR1 N1 TOPX VSS sky130_fd_pr__res_high_po_1p41 L=124
XR2 N1 TOPX VSS sky130_fd_pr__res_high_po_1p41 L=124
XR3 N1 N2 VSS sky130_fd_pr__res_high_po_1p41 L=124
XR4 N1 N2 VSS sky130_fd_pr__res_high_po_1p41 L=124
XR5 N3 N2 VSS sky130_fd_pr__res_high_po_1p41 L=124
XR6 N3 N2 VSS sky130_fd_pr__res_high_po_1p41 L=124
XR7 N3 BOT VSS sky130_fd_pr__res_high_po_1p41 L=124
XR8 N3 BOT VSS sky130_fd_pr__res_high_po_1p41 L=124
.ends
