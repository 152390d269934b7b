* one positive symbol at 20 ns and one negative symbol at 70 ns, timed as the control logic times them
vfire fire_source 0 pwl(0 0 20n 0 20.1n {vdd} 30n {vdd} 30.1n 0 70n 0 70.1n {vdd} 80n {vdd} 80.1n 0)
vbias bias_source 0 pwl(0 0 20n 0 20.1n {vdd} 40n {vdd} 40.1n 0 70n 0 70.1n {vdd} 90n {vdd} 90.1n 0)
vhold hold_source 0 pwl(0 {vdd} 20n {vdd} 20.1n 0 40n 0 40.1n {vdd} 70n {vdd} 70.1n 0 90n 0 90.1n {vdd})
vpol pol_source 0 pwl(0 0 20n 0 20.1n {vdd} 70n {vdd} 70.1n 0)
