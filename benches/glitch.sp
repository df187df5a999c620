* dac10 major-carry glitch: steps 511 to 512 and back into 1 pF, judged by benches/glitch.py

* KLU and Gear integration for the extracted cell, 1 Tohm shunts so that its substrate converges
* and a tiny pivrel so that KLU keeps its pivots on the diagonal
.option klu method=gear rshunt=1e12 pivrel=1e-12
.param vref = {vdd}
vvdd vdd 0 {vdd}
vvref vref 0 {vref}

* sel 0 is code 511 and sel 1 code 512; every bit moves in the same 100 ps, as from a register
vsel sel 0 pwl(0 0 5n 0 5.1n 1 155n 1 155.1n 0 305n 0)
bd9 d9 0 v = {vdd} * pwl(v(sel), 0, 0, 1, 1)
bd8 d8 0 v = {vdd} * pwl(v(sel), 0, 1, 1, 0)
bd7 d7 0 v = {vdd} * pwl(v(sel), 0, 1, 1, 0)
bd6 d6 0 v = {vdd} * pwl(v(sel), 0, 1, 1, 0)
bd5 d5 0 v = {vdd} * pwl(v(sel), 0, 1, 1, 0)
bd4 d4 0 v = {vdd} * pwl(v(sel), 0, 1, 1, 0)
bd3 d3 0 v = {vdd} * pwl(v(sel), 0, 1, 1, 0)
bd2 d2 0 v = {vdd} * pwl(v(sel), 0, 1, 1, 0)
bd1 d1 0 v = {vdd} * pwl(v(sel), 0, 1, 1, 0)
bd0 d0 0 v = {vdd} * pwl(v(sel), 0, 1, 1, 0)

xdut d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 vref vdd 0 out dac10
* the load, a bench element
cload out 0 1p

.control
set filetype=ascii
set wr_singlescale
set wr_vecnames
option numdgt=12
tran 1n 305n
wrdata glitch.data v(out) v(d9) v(vref) v(xdut.leg3) v(xdut.bit6) v(xdut.bit5) v(xdut.bit4) v(xdut.bit3) v(xdut.bit2) v(xdut.bit1) v(xdut.bit0) v(xdut.leg0) v(xdut.leg1) v(xdut.leg2) v(xdut.leg4) v(xdut.leg5) v(xdut.leg6)
.endc
.end
