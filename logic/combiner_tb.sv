// Combiner against the Elvos model

`timescale 1ns / 1ps

module combiner_tb;

    localparam real PERIOD = 390.625;
    localparam real GAP = 5.0;
    localparam int LATENCY = 2;
    localparam int DC_CYCLES = 1536;
    localparam int DC_AVERAGE = 1024;
    localparam real DC_TOLERANCE = 0.01;

    logic              clk = 1'b0;
    logic              phase2;
    logic              clock_on = 1'b0;
    logic              rst = 1'bx;
    logic [63:0]       vin;
    logic              y1, y2;
    logic signed [2:0] y_model, y_rtl;

    real    full_scale = 0.0;
    real    level = 0.0;
    integer edges_released = 0;
    integer compared = 0;
    integer failures = 0;
    integer dc_misses = 0;
    integer codes_seen [-3:3];
    logic signed [2:0] y2_alone = '0;

    assign vin = $realtobits(level * full_scale);

    // model on CLK, RTL on phase 2
    // In the modulator the combiner is clocked by phase 2 (p2), which rises a
    // non-overlap gap after CLK falls and so registers the decisions of the same
    // cycle. The model's y already holds that cycle's sum at the rising edge of CLK.
    elvos_model model (.clk(clk), .rst(rst), .vin(vin), .y1(y1), .y2(y2), .y(y_model));

    assign #GAP phase2 = ~clk;

    elvos_combiner dut (.clk(phase2), .rst(rst), .y1(y1), .y2(y2), .y(y_rtl));

    always #(PERIOD / 2) if (clock_on) clk = ~clk;

    // count RTL edges since the release of RST
    always @(posedge phase2 or posedge rst) begin
        if (rst) begin
            edges_released <= 0;
        end else begin
            if (edges_released < 1000) edges_released <= edges_released + 1;
            y2_alone <= (y2 === 1'b1) ? 3'sd1 : -3'sd1;
        end
    end

    // compare a quarter period after each RTL edge, before the next model edge
    always @(posedge phase2) begin
        logic signed [2:0] expected;
        #(PERIOD / 4);
        if (rst || edges_released <= LATENCY) begin
            expected = '0;
        end else if (edges_released == LATENCY + 1) begin
            expected = y2_alone;
        end else begin
            expected = y_model;
        end
        compared = compared + 1;
        if ($isunknown(y_model) || $isunknown(y2) || y_rtl !== expected) begin
            failures = failures + 1;
            if (failures <= 20)
                $display("mismatch at %0.3f ns: rtl %b, expected %b, model %b, %0d edges after release",
                         $realtime, y_rtl, expected, y_model, edges_released);
        end else begin
            codes_seen[y_rtl] = codes_seen[y_rtl] + 1;
        end
    end

    // read the full scale from the model's parameters
    task automatic read_full_scale(input string path);
        integer file;
        string line, name;
        real value;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "cannot open %s", path);
        while (!$feof(file)) begin
            line = "";
            if ($fgets(line, file) > 0 && $sscanf(line, "%s %f", name, value) == 2 && name == "fs_v")
                full_scale = value;
        end
        $fclose(file);
        if (full_scale <= 0.0) $fatal(1, "no positive fs_v in %s", path);
    endtask

    task automatic run_cycles(input integer cycles);
        repeat (cycles) @(posedge clk);
    endtask

    // reset with the clock running, released in phase 2
    task automatic reset_running(input integer cycles);
        @(negedge clk);
        #(PERIOD / 5) rst = 1'b1;
        run_cycles(cycles);
        @(negedge clk);
        #(PERIOD / 3) rst = 1'b0;
    endtask

    // reset with the clock stopped at the given level
    task automatic reset_stopped(input logic stop_level);
        if (stop_level) @(posedge clk); else @(negedge clk);
        #1 clock_on = 1'b0;
        #(3 * PERIOD) rst = 1'b1;
        #(2 * PERIOD) rst = 1'b0;
        #(3 * PERIOD) clock_on = 1'b1;
    endtask

    // hold a DC level and check the mean of Y
    task automatic dc_level(input real x);
        real total;
        level = x;
        reset_running(3);
        run_cycles(DC_CYCLES - DC_AVERAGE);
        total = 0.0;
        repeat (DC_AVERAGE) begin
            @(negedge clk);
            total = total + y_rtl;
        end
        $display("dc %8.5f FS: mean of Y %8.5f", x, total / DC_AVERAGE);
        if (total / DC_AVERAGE - x > DC_TOLERANCE || x - total / DC_AVERAGE > DC_TOLERANCE)
            dc_misses = dc_misses + 1;
    endtask

    // run a sine from the present phase
    task automatic sine(input real amplitude, input integer period_cycles, input integer cycles);
        integer step;
        for (step = 0; step < cycles; step = step + 1) begin
            @(negedge clk);
            level = amplitude * $sin(6.283185307179586 * step / period_cycles);
        end
    endtask

    initial begin
        string params;
        integer code;
        for (code = -3; code <= 3; code = code + 1) codes_seen[code] = 0;
        if (!$value$plusargs("params=%s", params)) $fatal(1, "no +params=FILE");
        read_full_scale(params);

        // power-up in reset
        $display("power-up, reset released after 4.5 cycles");
        #1 rst = 1'b1;
        clock_on = 1'b1;
        #(4.5 * PERIOD) rst = 1'b0;

        // sine at -6 dBFS, then near full scale
        $display("sine at -6 dBFS, 4096 cycles");
        sine(0.501187, 512, 4096);
        $display("sine at -1 dBFS, 2048 cycles");
        sine(0.891251, 256, 2048);

        // reset in mid-run
        $display("reset for 3 cycles with the clock running");
        reset_running(3);
        sine(0.501187, 512, 1024);
        $display("reset pulse of 40 ns between edges");
        @(negedge clk);
        #50 rst = 1'b1;
        #40 rst = 1'b0;
        sine(0.501187, 512, 512);
        $display("reset with the clock stopped low");
        reset_stopped(1'b0);
        sine(0.501187, 512, 512);
        $display("reset with the clock stopped high");
        reset_stopped(1'b1);
        sine(0.501187, 512, 512);

        // DC levels, each from a reset
        $display("DC levels, %0d cycles each", DC_CYCLES);
        dc_level(0.0);
        dc_level(0.501187);
        dc_level(-0.501187);
        dc_level(0.123457);
        dc_level(-0.9);
        dc_level(0.95);

        @(negedge clk);
        #1;
        $display("codes compared: -3 %0d, -1 %0d, +1 %0d, +3 %0d",
                 codes_seen[-3], codes_seen[-1], codes_seen[1], codes_seen[3]);
        if (codes_seen[-3] == 0 || codes_seen[-1] == 0 || codes_seen[1] == 0 || codes_seen[3] == 0)
            $display("error: some code of Y was never compared");
        $display("dc_misses = %0d", dc_misses);
        $display("compared = %0d", compared);
        $display("failures = %0d", failures + dc_misses);
        $finish;
    end

endmodule
