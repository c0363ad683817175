// Alignment, code sum and data-valid counter of the SELPA pipeline.
`timescale 1ns / 1ps

module selpa_dig (
    input  logic       clk,
    input  logic       pd,           // high for power-down, clears everything at once
    input  logic [1:0] s1, s2, s3, s4,  // stage decisions as (h, l)
    input  logic [2:0] flash,        // thermometer t2 t1 t0
    output logic [5:0] d,
    output logic       valid
);

    localparam int WAKE_CYCLES = 20;

    // Decision in -1..+1: (0,0) is -1, (0,1) and (1,0) are 0, (1,1) is +1.
    function automatic logic signed [2:0] decision(input logic [1:0] hl);
        return $signed({2'b00, hl[1]}) + $signed({2'b00, hl[0]}) - 3'sd1;
    endfunction

    // RELEASE SYNCHRONISER
    // The clock is stopped in power-down, so pd clears asynchronously and its release is
    // taken on two clock edges.
    logic [1:0] release_sync;
    always_ff @(posedge clk or posedge pd)
        if (pd) release_sync <= '0;
        else    release_sync <= {release_sync[0], 1'b1};
    wire running = release_sync[1];

    // ALIGNMENT
    // Stages 1 and 3 and the flash strobe as clk falls and are taken at the next rise. Stages
    // 2 and 4 strobe as clk rises and are taken at the next fall.
    logic signed [2:0] d1_early, d1_late, d3_early;
    logic signed [2:0] d2_early, d2_late, d4_early;

    always_ff @(posedge clk or posedge pd)
        if (pd) begin
            d1_early <= '0;
            d1_late  <= '0;
            d3_early <= '0;
        end else begin
            d1_early <= decision(s1);
            d1_late  <= d1_early;
            d3_early <= decision(s3);
        end

    always_ff @(negedge clk or posedge pd)
        if (pd) begin
            d2_early <= '0;
            d2_late  <= '0;
            d4_early <= '0;
        end else begin
            d2_early <= decision(s2);
            d2_late  <= d2_early;
            d4_early <= decision(s4);
        end

    // CODE
    wire [1:0] flash_code = {1'b0, flash[2]} + {1'b0, flash[1]} + {1'b0, flash[0]};
    wire signed [7:0] sum = 8'sd30 + 8'sd16 * d1_late + 8'sd8 * d2_late + 8'sd4 * d3_early
                          + 8'sd2 * d4_early + $signed({6'b0, flash_code});

    always_ff @(posedge clk or posedge pd)
        if (pd)             d <= '0;
        else if (sum < 0)   d <= '0;
        else if (sum > 63)  d <= 6'd63;
        else                d <= sum[5:0];

    // DATA VALID
    logic [4:0] wake_count;
    always_ff @(posedge clk or posedge pd)
        if (pd) begin
            wake_count <= '0;
            valid      <= 1'b0;
        end else if (running && !valid) begin
            wake_count <= wake_count + 5'd1;
            valid      <= wake_count == WAKE_CYCLES - 3;  // two edges of synchroniser, one of this register
        end

endmodule
