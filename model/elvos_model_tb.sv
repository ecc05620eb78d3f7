// Elvos model testbench

`timescale 1ns / 1ps

module elvos_model_tb;

    localparam real PERIOD_NS = 390.625;
    localparam real PI = 3.141592653589793;

    logic clk, rst;
    logic [63:0] vin;
    logic y1, y2;
    logic signed [2:0] y;

    elvos_model dut (.clk(clk), .rst(rst), .vin(vin), .y1(y1), .y2(y2), .y(y));

    initial begin
        string out_path;
        integer channel, samples, startup, bin;
        real amplitude_dbfs, amplitude, dc_fs, level_fs;
        bit sine, dc;

        // read the stimulus
        if (!$value$plusargs("out=%s", out_path)) $fatal(1, "elvos_model_tb: +out=FILE is missing");
        if (!$value$plusargs("samples=%d", samples) || samples <= 0)
            $fatal(1, "elvos_model_tb: +samples=N is missing or not positive");
        if (!$value$plusargs("startup=%d", startup)) startup = 0;
        if (startup < 0) $fatal(1, "elvos_model_tb: +startup=%0d is negative", startup);
        sine = $value$plusargs("amplitude_dbfs=%f", amplitude_dbfs);
        dc = $value$plusargs("dc_fs=%f", dc_fs);
        if (sine == dc) $fatal(1, "elvos_model_tb: give either +amplitude_dbfs= with +bin= or +dc_fs=");
        if (sine) begin
            if (!$value$plusargs("bin=%d", bin) || bin <= 0 || 2 * bin >= samples)
                $fatal(1, "elvos_model_tb: +bin= must lie between 0 and samples/2");
            amplitude = 10.0 ** (amplitude_dbfs / 20.0);
        end
        channel = $fopen(out_path, "w");
        if (channel == 0) $fatal(1, "elvos_model_tb: cannot write '%s'", out_path);

        // hold reset for two cycles
        clk = 1'b0;
        rst = 1'b1;
        vin = $realtobits(0.0);
        #(2 * PERIOD_NS);
        rst = 1'b0;
        #(PERIOD_NS / 2);

        // Count the sine's phase from the first cycle after reset, so any window
        // of samples cycles holds whole periods.
        for (int n = 0; n < startup + samples; n++) begin
            level_fs = sine ? amplitude * $sin(2.0 * PI * bin * n / samples) : dc_fs;
            vin = $realtobits(level_fs * dut.fs_v);
            #(PERIOD_NS / 2) clk = 1'b1;
            #(PERIOD_NS / 2) clk = 1'b0;
            if (n >= startup) $fdisplay(channel, "%0d %0d %0d", y1, y2, y);
        end
        $fclose(channel);
        $finish;
    end

endmodule
