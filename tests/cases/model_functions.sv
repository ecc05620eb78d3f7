// Known answers of the model's settling and gain functions

`timescale 1ns / 1ps

module model_functions;

    logic clk = 1'b0, rst = 1'b1, y1, y2;
    logic [63:0] vin = '0;
    logic signed [2:0] y;

    elvos_model dut (.clk(clk), .rst(rst), .vin(vin), .y1(y1), .y2(y2), .y(y));

    // print each result in mV or dB, one a line
    initial begin
        #1;
        $display("%.9g", 1e3 * dut.unsettled(0.4, 14.0, 0.0073, 185.0));
        $display("%.9g", 1e3 * dut.unsettled(0.4, 14.0, 0.001, 185.0));
        $display("%.9g", 1e3 * dut.unsettled(-0.4, 14.0, 0.001, 185.0));
        $display("%.9g", 1e3 * dut.unsettled(0.05, 14.0, 0.0073, 185.0));
        $display("%.9g", 1e3 * dut.unsettled(0.05, 0.0, 1e9, 185.0));
        $display("%.9g", 20.0 * $log10(dut.open_loop_gain(0.0, 70.0, 66.0, 0.3)));
        $display("%.9g", 20.0 * $log10(dut.open_loop_gain(-0.3, 70.0, 66.0, 0.3)));
        $display("%.9g", 20.0 * $log10(dut.open_loop_gain(0.15, 70.0, 66.0, 0.3)));
        $display("%.9g", 1e3 * dut.integrate(0.0, 0.1, 0.25, 60.0, 60.0, 0.3));
        $display("%.9g", 1e3 * dut.integrate(0.1, 0.0, 0.25, 60.0, 60.0, 0.3));
        $finish;
    end

endmodule
