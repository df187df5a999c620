* Off-state leakage of one switch PMOS finger against its length, ff 125 C, VREF = vdd = 1.98 V
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ff
.temp 125
.param len=0.15

* the finger of a low switch: source and well on VREF, gate on VDD, drain at its on NMOS
vvref vref 0 1.98
vgate gate 0 1.98
vdrain drain 0 0
xp drain gate vref vref sky130_fd_pr__pfet_01v8 w=6 l={len} nf=1 mult=1

.control
foreach len 0.15 0.18 0.2 0.25
  alterparam len = $len
  reset
  op
  echo "leak_l$len = $&i(vdrain)"
end
.endc
.end
