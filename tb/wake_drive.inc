* Wake-up drive: enable at its slowest phase, droop from enable

* Enable rises just after a falling clock edge, the slowest phase that a
* simulation shows: the sequencer's clock is clk AND enable, so a rise while clk
* is high gives an edge at once, and a rise just after clk falls waits half a
* period for the first edge and a whole one more for the second. The sequence's
* last boundary then falls in the middle of a bit, so ready waits a further
* half-symbol for a whole bit. The droop ramp starts at the same instant.
vdroop txdc vss pwl(0 {vdd} 275.5n {vdd} 10.2755u {vdd-0.22})
ven enable vss pwl(0 0 275.5n 0 276.5n {vdd})
von on vss 1
vtraffic traffic vss 1
vlisten listen vss 0
