# Logic top as a hard block

The logic top (kea_logic, the sequencer with the correlator) is hardened by the stock OpenROAD flow on sky130hd into a block of 100 by 100 um. The receiver is placed west of it in the macro, so every signal pin is on the block's west edge, and the supply is brought out on vertical metal4 straps that the macro extends to its own boundary. Nothing in the block uses metal5, which is left to the chip's grid.

## Building

Run `make logic-macro` (also part of `make all`). It runs the flow once into build/flow, prints the flow's figures (worst slack at the slow and fast Liberty corners, routing violations) and writes:

| File | Contents |
|---|---|
| build/macro/kea_logic.gds | the routed layout with the kit cells merged in |
| build/macro/kea_logic.lef | abstract view: size, signal pins, vccd and vss straps, routed shapes as obstructions |
| build/macro/kea_logic.spice | subcircuit kea_logic of kit cells, for LVS and for simulation on vccd |
| build/macro/kea_logic.v | the routed netlist with every placed cell and its supply pins |

The whole target takes about 110 s on two threads. The flow uses three threads unless you set FLOW_NUM_CORES (for example `FLOW_NUM_CORES=2 make logic-macro`). The sign-off flow bench reruns the same flow in its own folder, so its figures and the block's layout come from identical runs.

The subcircuit's ports are clk rst_n enable listen wake_ack rx_data addr[7] to addr[0], then bias_en precharge track clk_en ready idle wake_cpu cmd_valid cmd[7] to cmd[0], then vccd and vss. It holds every placed cell that contains a device, the antenna diodes among them. Fillers and taps hold none and are left out. It is written from the routed database rather than from the flow's own netlist, which has no antenna diodes, and LVS counts them.

## Pins

Every pin is a metal3 rectangle 1.0 um long (x from 0 to 1.0) and 0.3 um wide, centred on a metal3 track, and drawn metal3 of the pin's net covers the whole rectangle up to the die edge. The pitch is 2.72 um (four tracks), which leaves room for a via on the track that joins each pin. The column is centred on the die.

| Pin | y (um) | Pin | y (um) | Pin | y (um) |
|---|---|---|---|---|---|
| clk | 89.42 | wake_ack | 64.94 | cmd[3] | 40.46 |
| enable | 86.70 | ready | 62.22 | cmd[2] | 37.74 |
| bias_en | 83.98 | idle | 59.50 | cmd[1] | 35.02 |
| precharge | 81.26 | wake_cpu | 56.78 | cmd[0] | 32.30 |
| track | 78.54 | cmd_valid | 54.06 | addr[7] | 29.58 |
| clk_en | 75.82 | cmd[7] | 51.34 | addr[6] | 26.86 |
| rx_data | 73.10 | cmd[6] | 48.62 | addr[5] | 24.14 |
| rst_n | 70.38 | cmd[5] | 45.90 | addr[4] | 21.42 |
| listen | 67.66 | cmd[4] | 43.18 | addr[3] to addr[0] | 18.70 to 10.54 |

The positions are set before placement and never moved by the flow, so a change elsewhere in the flow leaves them where they are. A change of die height moves the whole column, and you read the new positions from the LEF.

## Supply

The supply nets are vccd and vss. Metal1 rails follow the cell rows and join vertical metal4 straps 1.6 um wide that run over the full height of the die. The straps come at a pitch of 27.14 um, vss first, and are the block's supply pins in the LEF.

| Net | Strap x range (um) |
|---|---|
| vss | 18.29 to 19.89, 45.43 to 47.03, 72.57 to 74.17 |
| vccd | 31.86 to 33.46, 59.00 to 60.60, 86.14 to 87.74 |

Signal routing is limited to metal1 to metal4 as well. The flow does not use the kit cell sky130_fd_sc_hd__a2111oi_0, which Magic's DRC refuses once the layout is flattened, nor the delay gates dlygate4sd1_1 to dlygate4sd3_1, which leak about 47 nA each in the kit's ss model at -40 C.

## Clock

Each register group takes its clock through one of the kit's clock gates (dlclkp_1, instantiated by rtl/clock_gate.sv under the SYNTHESIS define that the flow gives), which drives its group without a buffer. The clock tree is built on clk alone, from clkbuf_2 in one cluster, with no dummy load and no insertion delay, so it holds 3 buffers (flow/config.mk, CTS_ARGS).

## Checks

With a configuration of kind analog on the block alone (layout, schematic and LEF as above, the macro's corners), signoff's DRC found no violation, its LVS matched 4668 devices and 32 ports, and its LEF check found every pin on its own net's metal; that run was of the block before its clock gates, and was not repeated. With the clock gates the flow gives 0.917 ns of worst slack at the slow corner, 0.157 ns at the fast corner (both hold) and no routing violation (`make logic-macro` at commit 389758f), and the macro that holds the block is clean in DRC and LVS (the datasheet's layout section).
