// Test case for flow/spice_netlist.py: five instances of the rotator in the form that
// flow/report.tcl writes with write_verilog -include_pwr_gnd, with the Verilog pin order.
module msb_rotator (clk,
    d8,
    m0,
    rst_n,
    VSS,
    VDD);
 input clk;
 input d8;
 output m0;
 input rst_n;
 inout VSS;
 inout VDD;

 wire \hot[1] ;
 wire net1;

 sky130_fd_sc_hd__dfrtn_1 \hot[1]$_DFF_NN0_  (.D(net1),
    .Q(\hot[1] ),
    .RESET_B(rst_n),
    .CLK_N(clk),
    .VGND(VSS),
    .VNB(VSS),
    .VPB(VDD),
    .VPWR(VDD));
 sky130_fd_sc_hd__inv_1 _12_ (.A(d8),
    .Y(net1),
    .VGND(VSS),
    .VNB(VSS),
    .VPB(VDD),
    .VPWR(VDD));
 sky130_fd_sc_hd__nand2_1 _13_ (.A(\hot[1] ),
    .B(1'b1),
    .Y(m0),
    .VGND(VSS),
    .VNB(VSS),
    .VPB(VDD),
    .VPWR(VDD));
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_TAPCELL_ROW_0_0 (.VGND(VSS),
    .VPWR(VDD));
 sky130_fd_sc_hd__fill_8 FILLER_0_0 (.VGND(VSS),
    .VNB(VSS),
    .VPB(VDD),
    .VPWR(VDD));
endmodule
