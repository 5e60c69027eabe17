// Reset testbench of msb_rotator from an unknown power-up state, rand_en low and high
`timescale 1ns / 1ps

module tb_msb_rotator_reset;

    localparam int HELD = 4;
    localparam int CYCLES = 200;

    logic clk = 1'b1;
    logic rst_n = 1'b1;
    logic d9 = 1'b1;
    logic d8 = 1'b0;
    logic m_low [3];
    logic m_high [3];

    integer seed = 7;
    integer unknown = 0;
    integer checked = 0;

    msb_rotator dut_low (
        .clk(clk), .rst_n(rst_n), .rand_en(1'b0), .d9(d9), .d8(d8),
        .m2(m_low[2]), .m1(m_low[1]), .m0(m_low[0])
    );

    msb_rotator dut_high (
        .clk(clk), .rst_n(rst_n), .rand_en(1'b1), .d9(d9), .d8(d8),
        .m2(m_high[2]), .m1(m_high[1]), .m0(m_high[0])
    );

    always #5 clk = ~clk;

    always @(negedge clk) {d9, d8} <= 2'($random(seed));

    function automatic logic known(input logic [2:0] m, input logic [14:0] lfsr, input logic [1:0] pointer);
        return !$isunknown({m, lfsr, pointer});
    endfunction

    task automatic check(input string phase, input int cycle);
        logic low_known, high_known;
        low_known = known({m_low[2], m_low[1], m_low[0]}, dut_low.lfsr, dut_low.pointer);
        high_known = known({m_high[2], m_high[1], m_high[0]}, dut_high.lfsr, dut_high.pointer);
        checked++;
        if (!(low_known && high_known)) begin
            unknown++;
            if (unknown <= 10)
                $display("FAIL %s cycle %0d: state with rand_en low %s, with rand_en high %s", phase, cycle,
                         low_known ? "known" : "unknown", high_known ? "known" : "unknown");
        end
    endtask

    initial begin
        logic blind;

        // Both instances must start unknown. If they do not, the check below proves nothing,
        // so no reset_unknown figure is printed and the bench fails.
        repeat (3) @(posedge clk);
        #1;
        blind = known(3'b000, dut_low.lfsr, dut_low.pointer) || known(3'b000, dut_high.lfsr, dut_high.pointer);
        if (blind)
            $display("FAIL: state is already known before reset, the X check cannot run");

        // assert mid-cycle, away from both clock edges
        #1;
        rst_n = 1'b0;
        #1;
        check("reset", 0);
        for (int cycle = 1; cycle < HELD; cycle++) begin
            @(posedge clk);
            #1;
            check("reset", cycle);
        end

        @(negedge clk);
        rst_n = 1'b1;
        for (int cycle = 0; cycle < CYCLES; cycle++) begin
            #1;
            check("run", cycle);
            @(posedge clk);
        end

        $display("reset_checked_cycles = %0d", checked);
        if (!blind)
            $display("reset_unknown = %0d", unknown);
        $finish;
    end

endmodule
