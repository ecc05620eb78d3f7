// Combiner reset test

`timescale 1ns / 1ps

module reset_tb;

    localparam real PERIOD = 390.625;
    localparam int LATENCY = 2;
    localparam int CHECK_CYCLES = 24;

    logic              clk = 1'b0;
    logic              clock_on = 1'b0;
    logic              rst = 1'bx;
    logic              y1 = 1'bx, y2 = 1'bx;
    logic              inputs_known = 1'b0;
    logic signed [2:0] y;

    integer seed = 7;
    integer checks = 0;
    integer unknown = 0;
    integer wrong = 0;
    integer reset_seen = 0;
    integer edges_released = 0;
    logic signed [2:0] held1 = '0, held2 = '0, expected = '0;

    elvos_combiner dut (.clk(clk), .rst(rst), .y1(y1), .y2(y2), .y(y));

    always #(PERIOD / 2) if (clock_on) clk = ~clk;

    // new decisions 1 ns after each edge, as from the comparators
    always @(posedge clk) begin
        #1;
        if (inputs_known) begin
            y1 = $random(seed);
            y2 = $random(seed);
        end
    end

    // reference combiner with the synchroniser's latency
    always @(posedge clk or posedge rst) begin
        if (rst) begin
            edges_released = 0;
            expected = '0;
        end else begin
            edges_released = edges_released + 1;
            if (edges_released <= LATENCY) begin
                expected = '0;
            end else begin
                if (edges_released == LATENCY + 1) begin
                    held1 = '0;
                    held2 = '0;
                end
                expected = held1 + (y2 ? 3'sd1 : -3'sd1) - held2;
                held1 = y1 ? 3'sd1 : -3'sd1;
                held2 = y2 ? 3'sd1 : -3'sd1;
            end
        end
    end

    // check every bit of Y against the reset value or the reference
    task automatic check(input string where);
        integer bit_index;
        logic signed [2:0] wanted;
        wanted = rst ? 3'sd0 : expected;
        checks = checks + 1;
        for (bit_index = 0; bit_index < 3; bit_index = bit_index + 1)
            if (y[bit_index] === 1'bx || y[bit_index] === 1'bz) unknown = unknown + 1;
        if (!$isunknown(y) && y !== wanted) wrong = wrong + 1;
        if ($isunknown(y) || y !== wanted)
            if (unknown + wrong <= 20)
                $display("%s at %0.3f ns: Y %b, expected %b", where, $realtime, y, wanted);
    endtask

    always @(negedge clk) if (reset_seen) check("mid-cycle");

    // check the cycles after a release
    task automatic after_release;
        repeat (CHECK_CYCLES) @(posedge clk);
    endtask

    initial begin
        // power-up: supply ramp with RST unknown, clock stopped, inputs unknown
        #10 rst = 1'b1;
        reset_seen = 1;
        #1 check("power-up, clock stopped");
        #100 check("power-up, clock stopped");

        // clock starts with the inputs still unknown
        $display("power-up with inputs unknown");
        clock_on = 1'b1;
        repeat (4) @(posedge clk);
        inputs_known = 1'b1;
        repeat (2) @(posedge clk);
        @(negedge clk);
        #(PERIOD / 4) rst = 1'b0;
        #1 check("release");
        after_release;

        // asserted and released with the clock running
        $display("reset with the clock running");
        repeat (3) begin
            @(negedge clk);
            #(PERIOD / 5) rst = 1'b1;
            #1 check("assert, clock running");
            repeat (3) @(posedge clk);
            #(PERIOD / 3) rst = 1'b0;
            #1 check("release, clock running");
            after_release;
        end

        // pulse between two edges
        $display("reset pulse of 40 ns");
        @(negedge clk);
        #50 rst = 1'b1;
        #1 check("pulse");
        #39 rst = 1'b0;
        after_release;

        // asserted and released with the clock stopped, low then high
        $display("reset with the clock stopped");
        @(negedge clk);
        #1 clock_on = 1'b0;
        #PERIOD rst = 1'b1;
        #1 check("assert, clock stopped low");
        #PERIOD rst = 1'b0;
        #1 check("release, clock stopped low");
        #PERIOD clock_on = 1'b1;
        after_release;
        @(posedge clk);
        #1 clock_on = 1'b0;
        #PERIOD rst = 1'b1;
        #1 check("assert, clock stopped high");
        #PERIOD rst = 1'b0;
        #1 check("release, clock stopped high");
        #PERIOD clock_on = 1'b1;
        after_release;

        // inputs unknown throughout a reset
        $display("reset with the inputs unknown");
        @(negedge clk);
        inputs_known = 1'b0;
        y1 = 1'bx;
        y2 = 1'bx;
        #(PERIOD / 5) rst = 1'b1;
        repeat (3) @(posedge clk);
        #2 inputs_known = 1'b1;
        y1 = 1'b0;
        y2 = 1'b1;
        repeat (2) @(posedge clk);
        #(PERIOD / 3) rst = 1'b0;
        after_release;

        @(negedge clk);
        #1;
        $display("checks = %0d", checks);
        $display("reset_wrong = %0d", wrong);
        $display("reset_unknown = %0d", unknown);
        $finish;
    end

endmodule
