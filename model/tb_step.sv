// DC step into the model for the overload run: writes one character a cycle from the first cycle after reset
`timescale 1ns / 1ps
module tb_step;

    localparam real PERIOD_NS = 78125.0;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    real inp = 0.9, inn = 0.9;
    logic dout;

    addsepd_model dut (.clk(clk), .rst_n(rst_n), .inp(inp), .inn(inn), .dout(dout));

    real level = 0.45;       // differential before and after the step, V
    real step = 1.0;         // differential during the step, V
    real vcm = 0.9;
    integer start = 2048;    // first cycle of the step
    integer length = 16;
    integer cycles = 4096;
    string path = "bits.txt";

    initial begin : run
        integer file, cycle;
        real differential;
        void'($value$plusargs("level=%f", level));
        void'($value$plusargs("step=%f", step));
        void'($value$plusargs("start=%d", start));
        void'($value$plusargs("length=%d", length));
        void'($value$plusargs("cycles=%d", cycles));
        void'($value$plusargs("out=%s", path));
        file = $fopen(path, "w");
        if (file == 0) $fatal(1, "tb_step: can't open %s", path);

        // reset as in tb_sine
        for (cycle = 0; cycle < 2; cycle++) begin
            clk = 1'b1;
            #(PERIOD_NS / 2);
            clk = 1'b0;
            #(PERIOD_NS / 4);
            if (cycle == 1) rst_n = 1'b1;
            #(PERIOD_NS / 4);
        end

        for (cycle = 0; cycle < cycles; cycle++) begin
            differential = (cycle >= start && cycle < start + length) ? step : level;
            inp = vcm + 0.5 * differential;
            inn = vcm - 0.5 * differential;
            clk = 1'b1;
            #(PERIOD_NS / 2);
            clk = 1'b0;
            #(PERIOD_NS / 2);
            $fwrite(file, "%0d", dout);
        end
        $fwrite(file, "\n");
        $fclose(file);
        $finish;
    end

endmodule
