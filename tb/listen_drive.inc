* Listen drive: a still rail, listen high, enable at its slowest phase

* Enable rises just after a falling clock edge, the slowest phase, as in the
* wake bench, and stays high, so the listen window alone ends the wake-up.
vtx txdc vss {vdd}
vtraffic traffic vss 0
vlisten listen vss {vdd}
ven enable vss pwl(0 0 275.5n 0 276.5n {vdd})
von on vss 1
