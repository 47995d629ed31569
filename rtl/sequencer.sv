// Wake-up sequencer: synchronises PD, counts the wake-up steps and retimes the bitstream.
module sequencer #(
    parameter int BIAS_CLOCK  = 2,   // bias on, at the earliest when PD is synchronised
    parameter int CLOCK_CLOCK = 4,   // phases run, boosters charge, integrators held in reset
    parameter int READY_CLOCK = 56   // integrators released, READY raised, once both CMFB loops have settled
) (
    input  logic clk,
    input  logic pd,            // high is off, asynchronous
    input  logic d,             // comparator decision
    output logic ready,
    output logic bs,
    output logic analog_pd,     // bias and OTAs off
    output logic analog_pd_b,
    output logic clock_enable,
    output logic reset,         // integrators shorted
    output logic reset_b
);

    localparam int WIDTH = $clog2(READY_CLOCK);
    localparam logic [WIDTH-1:0] LAST = WIDTH'(READY_CLOCK - 3);

    logic awake_meta, awake;
    logic gated_clk;
    logic [WIDTH-1:0] count;
    logic bias_on, clocks_on, released, bit_q;

    // PD SYNCHRONISER
    // PD resets every flop at once, so power-down takes effect with the clock stopped.
    // Only the release is synchronised.
    always_ff @(posedge clk or posedge pd) begin
        if (pd) begin
            awake_meta <= 1'b0;
            awake      <= 1'b0;
        end else begin
            awake_meta <= 1'b1;
            awake      <= awake_meta;
        end
    end

    // CLOCK GATE
    sg13g2_lgcp_1 clock_gate (.CLK(clk), .GATE(awake), .GCLK(gated_clk));

    // STEP COUNTER
    // The gated clock first ticks at clock 3, so count holds the clock number less 3 at each edge.
    always_ff @(posedge gated_clk or posedge pd) begin
        if (pd) begin
            count     <= '0;
            clocks_on <= 1'b0;
            released  <= 1'b0;
            bit_q     <= 1'b0;
        end else begin
            if (count != LAST)
                count <= count + 1'b1;
            clocks_on <= clocks_on | (count >= WIDTH'(CLOCK_CLOCK - 3));
            released  <= released | (count == LAST);
            bit_q     <= d & released;
        end
    end

    generate
        if (BIAS_CLOCK <= 2) begin : bias_at_sync
            assign bias_on = awake;
        end else begin : bias_counted
            logic bias_q;
            always_ff @(posedge gated_clk or posedge pd) begin
                if (pd)
                    bias_q <= 1'b0;
                else
                    bias_q <= bias_q | (count >= WIDTH'(BIAS_CLOCK - 3));
            end
            assign bias_on = bias_q;
        end
    endgenerate

    // OUTPUTS
    assign analog_pd    = ~bias_on;
    assign analog_pd_b  = bias_on;
    assign clock_enable = clocks_on;
    assign reset        = ~released;
    assign reset_b      = released;
    assign ready        = released;
    assign bs           = bit_q;

endmodule
