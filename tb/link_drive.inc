* Link drive: enable early, droop ramp over the counted pattern

* droop ramp from the start of the counted pattern at 2 us
vdroop txdc vss pwl(0 {vdd} 2u {vdd} 12u {vdd-0.22})
ven enable vss pwl(0 0 100n 0 101n {vdd})
von on vss 1
vtraffic traffic vss 1
vlisten listen vss 0
