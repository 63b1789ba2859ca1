// kea-rail logic

`timescale 1ns / 1ps

module kea_logic #(
    parameter int N_PRE    = 4,
    parameter int N_TRACK  = 9,
    parameter int N_SETTLE = 1,
    parameter int N_LISTEN = 128
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       listen,
    input  logic       wake_ack,
    input  logic       rx_data,
    input  logic [7:0] addr,
    output logic       bias_en,
    output logic       precharge,
    output logic       track,
    output logic       clk_en,
    output logic       ready,
    output logic       idle,
    output logic       wake_cpu,
    output logic       cmd_valid,
    output logic [7:0] cmd
);

    logic sync_found;

    sequencer #(
        .N_PRE(N_PRE), .N_TRACK(N_TRACK), .N_SETTLE(N_SETTLE), .N_LISTEN(N_LISTEN)
    ) sequencer (
        .clk(clk), .rst_n(rst_n), .enable(enable), .listen(listen), .sync_found(sync_found),
        .bias_en(bias_en), .precharge(precharge), .track(track), .clk_en(clk_en),
        .ready(ready), .idle(idle)
    );

    correlator correlator (
        .clk(clk), .rst_n(rst_n), .enable(enable), .ready(ready), .wake_ack(wake_ack),
        .rx_data(rx_data), .addr(addr), .sync_found(sync_found), .wake_cpu(wake_cpu),
        .cmd(cmd), .cmd_valid(cmd_valid)
    );

endmodule
