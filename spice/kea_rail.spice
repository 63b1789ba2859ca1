* kea-rail macro
.include receiver.spice
* logic top as routed by the stock flow, written by make logic-macro
.include ../build/macro/kea_logic.spice

.subckt kea_rail vdd vccd vss iref clk enable rst_n listen wake_ack
+ addr[7] addr[6] addr[5] addr[4] addr[3] addr[2] addr[1] addr[0]
+ rx_data ready idle wake_cpu cmd_valid cmd[7] cmd[6] cmd[5] cmd[4] cmd[3] cmd[2] cmd[1] cmd[0]

xreceiver vdd vccd vss iref clk enable bias_en precharge track clk_en rx_data clk_seq receiver

xlogic clk_seq rst_n enable listen wake_ack rx_data
+ addr[7] addr[6] addr[5] addr[4] addr[3] addr[2] addr[1] addr[0]
+ bias_en precharge track clk_en ready idle wake_cpu cmd_valid
+ cmd[7] cmd[6] cmd[5] cmd[4] cmd[3] cmd[2] cmd[1] cmd[0] vccd vss kea_logic
.ends
