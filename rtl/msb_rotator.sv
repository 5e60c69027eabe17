// Rotating decode of d9 and d8 onto the three MSB segments, in which segment i (m0, m1, m2) is on when (i - p) mod 3 < {d9, d8}.
// On every rising clock edge the pointer p advances by 1 + b (mod 3) while rand_en is high, and it is held at 0 while rand_en is low.
// The bit b is lfsr[14] of a Fibonacci LFSR for x^15 + x^14 + 1 that shifts left on every rising edge, lfsr <= {lfsr[13:0], lfsr[14] ^ lfsr[13]}.
// The active-low rst_n is asynchronous and loads lfsr = 15'h0001 and p = 0.
module msb_rotator (
    input  logic clk,
    input  logic rst_n,
    input  logic rand_en,
    input  logic d9,
    input  logic d8,
    output logic m2,
    output logic m1,
    output logic m0
);

    localparam logic [14:0] SEED = 15'h0001;

    logic [14:0] lfsr;
    logic [2:0]  hot;
    logic [2:0]  next_hot;
    logic        hot_1;
    logic        hot_2;
    logic        not_hot_0;
    logic [1:0]  pointer;
    logic        b;
    logic        at_least_1;
    logic        at_least_2;
    logic        at_least_3;

    assign b = lfsr[14];

    // The pointer is kept one-hot (hot[k] set for p = k), so that each output is one
    // AND-OR of the thermometer bits, which keeps the half-period path from d9 and d8
    // short. hot[0] is stored inverted, because the kit's set flip-flops are slower.
    assign hot = {hot_2, hot_1, ~not_hot_0};
    assign next_hot = b ? {hot[0], hot[2], hot[1]} : {hot[1], hot[0], hot[2]};
    assign pointer = {hot[2], hot[1]};

    // p changes just after the rising edge, while the register's masters hold, and has a
    // whole period to reach m2..m0. d9 and d8 change at the falling edge.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            lfsr      <= SEED;
            hot_1     <= 1'b0;
            hot_2     <= 1'b0;
            not_hot_0 <= 1'b0;
        end else begin
            lfsr      <= {lfsr[13:0], lfsr[14] ^ lfsr[13]};
            hot_1     <= rand_en & next_hot[1];
            hot_2     <= rand_en & next_hot[2];
            not_hot_0 <= rand_en & ~next_hot[0];
        end
    end

    // thermometer decode of v = {d9, d8}
    assign at_least_1 = d9 | d8;
    assign at_least_2 = d9;
    assign at_least_3 = d9 & d8;

    // rotation by p
    assign m0 = (hot[0] & at_least_1) | (hot[1] & at_least_3) | (hot[2] & at_least_2);
    assign m1 = (hot[0] & at_least_2) | (hot[1] & at_least_1) | (hot[2] & at_least_3);
    assign m2 = (hot[0] & at_least_3) | (hot[1] & at_least_2) | (hot[2] & at_least_1);

endmodule
