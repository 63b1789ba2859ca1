module top (clk,
    ok,
    vccd,
    vss,
    d,
    q);
 input clk;
 output ok;
 inout vccd;
 inout vss;
 input [1:0] d;
 output [1:0] q;

 wire \core.sum[0] ;
 wire net1;

 sky130_fd_sc_hd__diode_2 ANTENNA_1 (.DIODE(clk),
    .VGND(vss),
    .VNB(vss),
    .VPB(vccd),
    .VPWR(vccd));
 sky130_fd_sc_hd__inv_1 _1_ (.A(d[1]),
    .VGND(vss),
    .VNB(vss),
    .VPB(vccd),
    .VPWR(vccd),
    .Y(q[1]));
 sky130_fd_sc_hd__inv_1 \core.flop$_DFF_  (.A(d[0]),
    .VGND(vss),
    .VNB(vss),
    .VPB(vccd),
    .VPWR(vccd),
    .Y(\core.sum[0] ));
 sky130_fd_sc_hd__inv_1 _2_ (.A(\core.sum[0] ),
    .VGND(vss),
    .VNB(vss),
    .VPB(vccd),
    .VPWR(vccd),
    .Y(q[0]));
 sky130_fd_sc_hd__conb_1 _3_ (.HI(net1),
    .VGND(vss),
    .VNB(vss),
    .VPB(vccd),
    .VPWR(vccd));
 sky130_fd_sc_hd__inv_1 _4_ (.A(net1),
    .VGND(vss),
    .VNB(vss),
    .VPB(vccd),
    .VPWR(vccd),
    .Y(ok));
 sky130_fd_sc_hd__inv_1 _5_ (.A(clk),
    .VGND(vss),
    .VNB(vss),
    .VPB(vccd),
    .VPWR(vccd),
    .Y());
 sky130_fd_sc_hd__fill_1 FILLER_0_0 (.VGND(vss),
    .VNB(vss),
    .VPB(vccd),
    .VPWR(vccd));
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_0 (.VGND(vss),
    .VPWR(vccd));
endmodule
