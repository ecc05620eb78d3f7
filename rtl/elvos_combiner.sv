// Elvos noise-cancellation combiner

`timescale 1ns / 1ps

module elvos_combiner (
    input  logic              clk,
    input  logic              rst,
    input  logic              y1,
    input  logic              y2,
    output logic signed [2:0] y
);

    logic              release_first, running;
    logic signed [1:0] y1_now, y2_now;
    logic signed [1:0] y1_last, y2_last;
    logic signed [2:0] sum;

    // synchronise the release of RST
    // RST asserts asynchronously because it also shorts the integrators and can
    // come while the clock is stopped. Its release reaches the registers below
    // through two flops, so Y stays 0 for two more edges after RST falls.
    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            release_first <= 1'b0;
            running       <= 1'b0;
        end else begin
            release_first <= 1'b1;
            running       <= release_first;
        end
    end

    // map decisions to +1 and -1
    assign y1_now = y1 ? 2'sd1 : -2'sd1;
    assign y2_now = y2 ? 2'sd1 : -2'sd1;

    // z^-1*Y1 + (1 - z^-1)*Y2
    assign sum = y1_last + y2_now - y2_last;

    // The held values clear to 0, so the first output after reset is Y2 alone.
    always_ff @(posedge clk or negedge running) begin
        if (!running) begin
            y1_last <= '0;
            y2_last <= '0;
            y       <= '0;
        end else begin
            y1_last <= y1_now;
            y2_last <= y2_now;
            y       <= sum;
        end
    end

endmodule
