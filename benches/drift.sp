* dac10 full-scale drift: code 1023 from -40 to 125 C, judged by benches/drift.py

* The full-scale change is below a microvolt, so vntol and reltol are a thousandth of their
* defaults. Halving them again moves no digit of the figure, and a hundred times tighter the ff
* corner falls back to gmin stepping (design notes, Full-scale drift). KLU with 1 Tohm shunts
* and a tiny pivrel as in the linearity bench.
.option klu rshunt=1e12 pivrel=1e-12 vntol=1e-9 reltol=1e-6
.param vref = {vdd}
vvdd vdd 0 {vdd}
vvref vref 0 {vref}

* code 1023
vd9 d9 0 {vdd}
vd8 d8 0 {vdd}
vd7 d7 0 {vdd}
vd6 d6 0 {vdd}
vd5 d5 0 {vdd}
vd4 d4 0 {vdd}
vd3 d3 0 {vdd}
vd2 d2 0 {vdd}
vd1 d1 0 {vdd}
vd0 d0 0 {vdd}

* OUT unloaded
xdut d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 vref vdd 0 out dac10

.control
set filetype=ascii
set wr_singlescale
set wr_vecnames
option numdgt=15
dc temp -40 125 165
wrdata drift.data v(out) v(vref) i(vvref)
dc temp 27 27 1
wrdata drift_27.data v(out) v(vref) i(vvref)
.endc
.end
