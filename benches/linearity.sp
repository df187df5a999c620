* dac10 linearity: every code in one dc sweep, judged by benches/linearity.py

* KLU for the extracted cell's thousands of resistors, 1 Tohm shunts so its substrate converges.
* Every code is a fresh operating point under the kit's ngbehavior=hsa, and KLU keeps the pivots of
* its first iterations; a tiny pivrel keeps them on the diagonal, which stays sound as devices turn off.
.option klu rshunt=1e12 pivrel=1e-12
.param vref = {vdd}
vvdd vdd 0 {vdd}
vvref vref 0 {vref}

* code bits at VDD levels, taken at the half code so that float rounding cannot flip one
vcode code 0 0
bd9 d9 0 v = {vdd} * (floor((v(code) + 0.5) / 512) - 2 * floor((v(code) + 0.5) / 1024))
bd8 d8 0 v = {vdd} * (floor((v(code) + 0.5) / 256) - 2 * floor((v(code) + 0.5) / 512))
bd7 d7 0 v = {vdd} * (floor((v(code) + 0.5) / 128) - 2 * floor((v(code) + 0.5) / 256))
bd6 d6 0 v = {vdd} * (floor((v(code) + 0.5) / 64) - 2 * floor((v(code) + 0.5) / 128))
bd5 d5 0 v = {vdd} * (floor((v(code) + 0.5) / 32) - 2 * floor((v(code) + 0.5) / 64))
bd4 d4 0 v = {vdd} * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
bd3 d3 0 v = {vdd} * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
bd2 d2 0 v = {vdd} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
bd1 d1 0 v = {vdd} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
bd0 d0 0 v = {vdd} * (floor(v(code) + 0.5) - 2 * floor((v(code) + 0.5) / 2))

* OUT unloaded
xdut d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 vref vdd 0 out dac10

.control
set filetype=ascii
set wr_singlescale
set wr_vecnames
option numdgt=12
dc vcode 0 1023 1
wrdata linearity.data v(out) v(vref) i(vvref)
.endc
.end
