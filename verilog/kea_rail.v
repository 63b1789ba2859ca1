// kea-rail hard macro

(* blackbox *)
module kea_rail (
`ifdef USE_POWER_PINS
    inout        vdd,
    inout        vccd,
    inout        vss,
`endif
    input        iref,
    input        clk,
    input        enable,
    input        rst_n,
    input        listen,
    input        wake_ack,
    input  [7:0] addr,
    output       rx_data,
    output       ready,
    output       idle,
    output       wake_cpu,
    output       cmd_valid,
    output [7:0] cmd
);
endmodule
