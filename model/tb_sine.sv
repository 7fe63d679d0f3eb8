// Sine, DC level or DC step into the model: writes one character a cycle, dout after each phase 2
`timescale 1ns / 1ps
module tb_sine;

    localparam real PERIOD_NS = 78125.0;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    real inp = 0.9, inn = 0.9;
    logic dout;

    addsepd_model dut (.clk(clk), .rst_n(rst_n), .inp(inp), .inn(inn), .dout(dout));

    real differential = 0.0;   // peak, V
    real offset = 0.0;         // differential DC, V
    real step = 0.0;           // differential DC in place of offset during the step, V
    integer start = 0;         // first cycle of the step, counted from the first after reset
    integer length = 0;
    real common = 0.0;         // peak of a common-mode sine, V
    real frequency = 30.0;     // Hz
    real vcm = 0.9;
    integer settle = 1024;
    integer cycles = 262144;
    string path = "bits.txt";

    // Each seed starts the sine at its own phase, so seeds differ even without circuit noise.
    real start_phase = 0.0;

    function automatic real sine_at(input real seconds);
        return $sin(6.283185307179586 * frequency * seconds + start_phase);
    endfunction

    initial begin : run
        integer file, cycle, seed;
        real now, golden, level;
        void'($value$plusargs("differential=%f", differential));
        void'($value$plusargs("offset=%f", offset));
        void'($value$plusargs("step=%f", step));
        void'($value$plusargs("start=%d", start));
        void'($value$plusargs("length=%d", length));
        void'($value$plusargs("common=%f", common));
        void'($value$plusargs("frequency=%f", frequency));
        void'($value$plusargs("settle=%d", settle));
        void'($value$plusargs("cycles=%d", cycles));
        void'($value$plusargs("out=%s", path));
        if ($value$plusargs("seed=%d", seed)) begin
            golden = 0.6180339887498949 * seed;
            start_phase = 6.283185307179586 * (golden - $floor(golden));
        end
        file = $fopen(path, "w");
        if (file == 0) $fatal(1, "tb_sine: can't open %s", path);

        // two clocked reset cycles, released a quarter cycle before the first, as on the transistors
        for (cycle = 0; cycle < 2; cycle++) begin
            clk = 1'b1;
            #(PERIOD_NS / 2);
            clk = 1'b0;
            #(PERIOD_NS / 4);
            if (cycle == 1) rst_n = 1'b1;
            #(PERIOD_NS / 4);
        end

        for (cycle = 0; cycle < settle + cycles; cycle++) begin
            // each branch is read at its own edge, half a cycle apart
            now = cycle * PERIOD_NS * 1.0e-9;
            level = (cycle >= start && cycle < start + length) ? step : offset;
            inp = vcm + 0.5 * (level + differential * sine_at(now)) + common * sine_at(now);
            clk = 1'b1;
            #(PERIOD_NS / 2);
            now = now + 0.5 * PERIOD_NS * 1.0e-9;
            inn = vcm - 0.5 * (level + differential * sine_at(now)) + common * sine_at(now);
            clk = 1'b0;
            #(PERIOD_NS / 2);
            if (cycle >= settle) $fwrite(file, "%0d", dout);
        end
        $fwrite(file, "\n");
        $fclose(file);
        $finish;
    end

endmodule
