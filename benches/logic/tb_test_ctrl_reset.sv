`timescale 1ns / 1ps
// Reset testbench of the test controller: every output must be known at every check after reset
module tb_test_ctrl_reset;

    localparam real PERIOD_NS = 78125.0;
    localparam int MAX_MESSAGES = 20;

    logic clk = 1'b0;
    logic rst_n;
    logic test_en, test_sel;
    real inp = 0.9, inn = 0.9;
    real vcm = 0.9, vrefp = 1.35, vrefn = 0.45;

    real vinp, vinn;
    logic dout, mod_rst_n, test_sdo, test_done;

    testmux_model mux (
        .test_en(test_en), .test_sel(test_sel), .inp(inp), .inn(inn), .vcm(vcm),
        .vrefp(vrefp), .vrefn(vrefn), .outp(vinp), .outn(vinn)
    );

    addsepd_model modulator (.clk(clk), .rst_n(mod_rst_n), .inp(vinp), .inn(vinn), .dout(dout));

    test_ctrl dut (
        .clk(clk), .rst_n(rst_n), .test_en(test_en), .test_sel(test_sel), .dout(dout),
        .mod_rst_n(mod_rst_n), .test_sdo(test_sdo), .test_done(test_done)
    );

    logic clock_on = 1'b0;

    always begin
        #(PERIOD_NS / 2);
        if (clock_on) clk = ~clk;
    end

    integer cycle = -1;
    always @(posedge clk) cycle = cycle + 1;

    logic reset_seen = 1'b0;
    integer unknowns = 0;
    integer checks = 0;

    // Each output is compared by itself, because Icarus 13 gives $isunknown of a
    // concatenation as 1 whatever its bits.
    function automatic logic unknown(input logic value);
        return value !== 1'b0 && value !== 1'b1;
    endfunction

    task automatic look(input string when);
        checks = checks + 1;
        if (unknown(mod_rst_n) || unknown(test_sdo) || unknown(test_done)) begin
            if (unknowns < MAX_MESSAGES)
                $display("UNKNOWN cycle %0d %s: mod_rst_n %b test_sdo %b test_done %b", cycle, when,
                         mod_rst_n, test_sdo, test_done);
            unknowns = unknowns + 1;
        end
    endtask

    // just after each edge and a quarter cycle into each phase
    always @(posedge clk) begin
        #1;
        if (reset_seen) look("after the rising edge");
        #(PERIOD_NS / 4 - 1);
        if (reset_seen) look("in phase 1");
    end

    always @(negedge clk) begin
        #1;
        if (reset_seen) look("after the falling edge");
        #(PERIOD_NS / 4 - 1);
        if (reset_seen) look("in phase 2");
    end

    task automatic wait_cycles(input integer cycles);
        repeat (cycles) @(posedge clk);
    endtask

    task automatic release_reset();
        @(negedge clk);
        #(PERIOD_NS / 4);
        rst_n = 1'b1;
    endtask

    // The first reset comes and goes with the clock stopped, so that a register without a
    // reset is still unknown when the clock starts. The pins stay unknown for a while, as from a
    // tester that has not driven them yet, and the test is enabled through the reset so that it
    // starts on release.
    initial begin : stimulus
        #1;
        rst_n = 1'b0;
        #1;
        reset_seen = 1'b1;
        look("in the reset");
        #(PERIOD_NS);
        test_en = 1'b1;
        test_sel = 1'b0;
        #(PERIOD_NS);
        look("in the reset");
        rst_n = 1'b1;
        #(PERIOD_NS / 4);
        look("after the reset");
        clock_on = 1'b1;

        // a whole test, then a restart by select and a chip reset in mid-count
        wait_cycles(1080);
        @(negedge clk);
        #(PERIOD_NS / 4);
        test_sel = 1'b1;
        wait_cycles(400);
        @(negedge clk);
        #(PERIOD_NS / 4);
        rst_n = 1'b0;
        wait_cycles(2);
        release_reset();
        wait_cycles(1080);

        // normal mode
        @(negedge clk);
        #(PERIOD_NS / 4);
        test_en = 1'b0;
        wait_cycles(20);

        $display("checks = %0d", checks);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
