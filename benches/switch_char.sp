* dac10_switch characterisation: on-resistance through each device, and driver delay
* VREF follows vdd, as in every dac10 bench. A third instance holds VREF at its lowest rated value.

.param vref_low = 1.4
.param dv = 0.01
.csparam dv = {dv}
.csparam half = {vdd / 2}

vdd vdd 0 {vdd}
vref vref 0 {vdd}
vrefl vrefl 0 {vref_low}

* D high: LEG sits dv under VREF, the current runs through the PMOS
xhigh vdd leg_high vref vdd 0 dac10_switch
vph vref leg_high {dv}

* D low: LEG sits dv over VSS, through the NMOS
xlow 0 leg_low vref vdd 0 dac10_switch
vnl leg_low 0 {dv}

* D high at the lowest VREF
xhighl vdd leg_highl vrefl vdd 0 dac10_switch
vphl vrefl leg_highl {dv}

* driver delay: a code edge into a leg's top-end load
vd d 0 pulse(0 {vdd} 1n 50p 50p 4n 10n)
xstep d leg_step vref vdd 0 dac10_switch
cload leg_step 0 100f

.control
op
let ron_p = dv / abs(i(vph))
let ron_n = dv / abs(i(vnl))
let ron_p_low = dv / abs(i(vphl))
echo "ron_p_ohm = $&ron_p"
echo "ron_n_ohm = $&ron_n"
echo "ron_p_vref_low_ohm = $&ron_p_low"

tran 5p 12n
meas tran t_rise trig v(d) val=$&half rise=1 targ v(leg_step) val=$&half rise=1
meas tran t_fall trig v(d) val=$&half fall=1 targ v(leg_step) val=$&half fall=1
let t_rise_ps = t_rise * 1e12
let t_fall_ps = t_fall * 1e12
let t_worst_ps = max(t_rise_ps, t_fall_ps)
echo "delay_rise_ps = $&t_rise_ps"
echo "delay_fall_ps = $&t_fall_ps"
echo "delay_ps = $&t_worst_ps"
.endc
.end
