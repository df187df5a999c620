* dac10 settling: steps 256 to 768 and back into 1 pF, judged by benches/settling.py

* KLU and Gear integration for the extracted cell, 1 Tohm shunts so that its substrate converges
* and a tiny pivrel so that KLU keeps its pivots on the diagonal. The transient's largest step
* is 1 ns, because Gear's damping at 2 ns moves the band crossing by 1.5 % at ff (design notes,
* Settling).
.option klu method=gear rshunt=1e12 pivrel=1e-12
.param vref = {vdd}
vvdd vdd 0 {vdd}
vvref vref 0 {vref}

* sel 0 is code 0, 1 is 1023, 2 is 256 and 3 is 768; D9 steps in 100 ps, as from a register,
* and each code is held 250 ns
vsel sel 0 dc 0 pwl(0 2 5n 2 5.1n 3 255n 3 255.1n 2 505n 2)
bd9 d9 0 v = {vdd} * pwl(v(sel), 0, 0, 1, 1, 2, 0, 3, 1)
bd8 d8 0 v = {vdd} * pwl(v(sel), 0, 0, 1, 1, 2, 1, 3, 1)
bd7 d7 0 v = {vdd} * pwl(v(sel), 0, 0, 1, 1, 2, 0, 3, 0)
bd6 d6 0 v = {vdd} * pwl(v(sel), 0, 0, 1, 1, 2, 0, 3, 0)
bd5 d5 0 v = {vdd} * pwl(v(sel), 0, 0, 1, 1, 2, 0, 3, 0)
bd4 d4 0 v = {vdd} * pwl(v(sel), 0, 0, 1, 1, 2, 0, 3, 0)
bd3 d3 0 v = {vdd} * pwl(v(sel), 0, 0, 1, 1, 2, 0, 3, 0)
bd2 d2 0 v = {vdd} * pwl(v(sel), 0, 0, 1, 1, 2, 0, 3, 0)
bd1 d1 0 v = {vdd} * pwl(v(sel), 0, 0, 1, 1, 2, 0, 3, 0)
bd0 d0 0 v = {vdd} * pwl(v(sel), 0, 0, 1, 1, 2, 0, 3, 0)

xdut d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 vref vdd 0 out dac10
* the load, a bench element
cload out 0 1p

.control
set filetype=ascii
set wr_singlescale
set wr_vecnames
option numdgt=12
* codes 0 and 1023 for the LSB, then the steps
dc vsel 0 1 1
wrdata settling_ends.data v(out)
tran 1n 505n
wrdata settling.data v(out) v(d9)
.endc
.end
