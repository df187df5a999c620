# dac10 device sizes, um: a hand estimate for equal switch on-resistance at tt until jeslad size writes this file

# leg switch, one finger width each
set switch_l 0.15
set switch_nmos_nf 8
set switch_nmos_wf 2.0
set switch_pmos_nf 12
set switch_pmos_wf 6.0

# gate driver on vdd, the PMOS twice the NMOS width so that both edges into the switch gates take about as long
set driver_l 0.15
set driver_nmos_nf 1
set driver_nmos_wf 2.0
set driver_pmos_nf 2
set driver_pmos_wf 4.0

# resistor unit, res_high_po
set unit_w 1.41
set unit_l 124
