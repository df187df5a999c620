* dac10_leg characterisation: resistance of one thermometer leg at half of VREF across it

vdd vdd 0 {vdd}
vtop top 0 {vdd / 2}
.csparam half = {vdd / 2}
xleg top 0 0 dac10_leg

.control
op
let r_leg = half / abs(i(vtop))
let r_leg_kohm = r_leg / 1000
echo "r_leg_kohm = $&r_leg_kohm"
.endc
.end
