// Self-checking testbench of msb_rotator against its own LFSR and rotation model
`timescale 1ns / 1ps

module tb_msb_rotator;

    localparam int PERIOD = 32767;
    localparam int CYCLES = 2 * PERIOD + 66;
    localparam int TRACE = 200;
    localparam int MESSAGES = 20;

    logic clk = 1'b1;
    logic rst_n = 1'b0;
    logic rand_en = 1'b0;
    logic d9 = 1'b0;
    logic d8 = 1'b0;
    logic m2, m1, m0;

    integer seed = 20231;
    integer failures = 0;
    integer lfsr_period = 0;
    integer counts [3];

    msb_rotator dut (.*);

    always #5 clk = ~clk;

    // data changes at the falling edge, as the DAC input does
    always @(negedge clk) {d9, d8} <= 2'($random(seed));

    function automatic logic [2:0] rotate(input logic [1:0] v, input logic [1:0] p);
        for (int i = 0; i < 3; i++)
            rotate[i] = ((i - p + 3) % 3) < v;
    endfunction

    function automatic int ones(input logic [2:0] m);
        return m[0] + m[1] + m[2];
    endfunction

    task automatic fail(input string message);
        failures++;
        if (failures <= MESSAGES)
            $display("FAIL at %0t: %s", $time, message);
    endtask

    task automatic run(input logic enable);
        logic [14:0] model_lfsr;
        logic [1:0]  model_pointer;
        logic [1:0]  v;
        logic [2:0]  m;
        logic [14:0] start;
        int          returns;
        int          first_return;

        rand_en = enable;
        rst_n = 1'b0;
        repeat (3) @(posedge clk);

        // release at a falling edge, half a period clear of the rising edge
        @(negedge clk);
        rst_n = 1'b1;
        model_lfsr = 15'h0001;
        model_pointer = 2'd0;
        returns = 0;
        first_return = 0;

        // each cycle is checked just before the rising edge, where the register samples
        for (int cycle = 0; cycle < CYCLES; cycle++) begin
            #4;
            v = {d9, d8};
            m = {m2, m1, m0};

            if (ones(m) != v)
                fail($sformatf("cycle %0d: %0d segments on for v = %0d", cycle, ones(m), v));
            if (m !== rotate(v, model_pointer))
                fail($sformatf("cycle %0d: m = %b, expected %b for v = %0d, p = %0d",
                               cycle, m, rotate(v, model_pointer), v, model_pointer));
            if (dut.pointer !== model_pointer)
                fail($sformatf("cycle %0d: p = %0d, expected %0d", cycle, dut.pointer, model_pointer));
            if (!enable && dut.pointer !== 2'd0)
                fail($sformatf("cycle %0d: p = %0d with rand_en low", cycle, dut.pointer));
            if (dut.lfsr !== model_lfsr)
                fail($sformatf("cycle %0d: lfsr = %h, expected %h", cycle, dut.lfsr, model_lfsr));
            if (dut.lfsr === 15'h0000)
                fail($sformatf("cycle %0d: lfsr is all zero", cycle));

            // period from the device's own state, independent of the model
            if (cycle == 0)
                start = dut.lfsr;
            else if (dut.lfsr === start) begin
                returns++;
                if (returns == 1)
                    first_return = cycle;
                else if (returns == 2 && cycle != 2 * first_return)
                    fail($sformatf("lfsr returned to its first state at %0d and %0d", first_return, cycle));
            end

            if (enable) begin
                if (dut.pointer < 3)
                    counts[dut.pointer]++;
                if (cycle < TRACE)
                    $display("trace %0d %0d %b%b%b %0d", cycle, dut.pointer, m2, m1, m0, v);
            end

            model_pointer = enable ? 2'((model_pointer + 1 + model_lfsr[14]) % 3) : 2'd0;
            model_lfsr = {model_lfsr[13:0], model_lfsr[14] ^ model_lfsr[13]};
            @(negedge clk);
        end

        if (returns < 2)
            fail($sformatf("rand_en = %0d: lfsr returned to its first state %0d times in %0d cycles",
                           enable, returns, CYCLES));
        if (enable)
            lfsr_period = first_return;
        else if (first_return != lfsr_period)
            fail($sformatf("lfsr period %0d with rand_en low, %0d with it high", first_return, lfsr_period));
    endtask

    initial begin
        real fraction [3];
        real low, high, bound;

        counts = '{0, 0, 0};
        run(1'b1);
        run(1'b0);

        if (lfsr_period != PERIOD)
            fail($sformatf("lfsr period %0d, expected %0d", lfsr_period, PERIOD));

        // The pointer is a Markov chain driven by the LFSR, not independent draws, so the
        // 5 sigma binomial bound for CYCLES trials only catches a gross imbalance.
        bound = 5.0 * $sqrt((1.0 / 3.0) * (2.0 / 3.0) / CYCLES);
        low = 1.0;
        high = 0.0;
        for (int p = 0; p < 3; p++) begin
            fraction[p] = real'(counts[p]) / CYCLES;
            if (fraction[p] < low)
                low = fraction[p];
            if (fraction[p] > high)
                high = fraction[p];
            if (fraction[p] < 1.0 / 3.0 - bound || fraction[p] > 1.0 / 3.0 + bound)
                fail($sformatf("p = %0d for a fraction %f of the cycles, bound 1/3 +- %f", p, fraction[p], bound));
        end

        $display("cycles = %0d", CYCLES);
        $display("lfsr_period = %0d", lfsr_period);
        for (int p = 0; p < 3; p++)
            $display("pointer_fraction_%0d = %.6f", p, fraction[p]);
        $display("pointer_fraction_min = %.6f", low);
        $display("pointer_fraction_max = %.6f", high);
        $display("pointer_fraction_bound = %.6f", bound);
        $display("logic_failures = %0d", failures);
        $finish;
    end

endmodule
