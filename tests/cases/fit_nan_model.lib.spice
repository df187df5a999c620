* res_high_po stand-in for the fit's tests: its body resistance is not a number
.lib tt_mm
.subckt sky130_fd_pr__res_high_po r0 r1 b w=1 l=1
.param zero = 0
rhead r0 rb {345.8312 / (w - 0.001 + 0.1558)}
rbody rb r1 {325 * (l + 0.247) / (w - 0.001) * sqrt(zero - 1)}
.ends
.endl tt_mm

.lib tt
.subckt sky130_fd_pr__res_high_po r0 r1 b w=1 l=1
.param zero = 0
rhead r0 rb {345.8312 / (w - 0.001 + 0.1558)}
rbody rb r1 {325 * (l + 0.247) / (w - 0.001) * sqrt(zero - 1)}
.ends
.endl tt
