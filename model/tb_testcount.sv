`timescale 1ns / 1ps
// One production test of the model through the test input and the controller, read as a tester reads it
module tb_testcount #(
    parameter real LOW_TAP = 3.0 / 8.0,
    parameter real HIGH_TAP = 5.0 / 8.0
);

    localparam real PERIOD_NS = 78125.0;
    localparam int FRAME_BITS = 11;
    localparam int LAST_CYCLE = 1200;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic test_en = 1'b0;
    logic test_sel = 1'b0;
    real inp = 0.9, inn = 0.9;
    real vcm = 0.9, vrefp = 1.35, vrefn = 0.45;
    real vinp, vinn;
    logic dout, mod_rst_n, test_sdo, test_done;

    testmux_model #(.LOW_TAP(LOW_TAP), .HIGH_TAP(HIGH_TAP)) mux (
        .test_en(test_en), .test_sel(test_sel), .inp(inp), .inn(inn), .vcm(vcm),
        .vrefp(vrefp), .vrefn(vrefn), .outp(vinp), .outn(vinn)
    );

    addsepd_model modulator (.clk(clk), .rst_n(mod_rst_n), .inp(vinp), .inn(vinn), .dout(dout));

    test_ctrl controller (
        .clk(clk), .rst_n(rst_n), .test_en(test_en), .test_sel(test_sel), .dout(dout),
        .mod_rst_n(mod_rst_n), .test_sdo(test_sdo), .test_done(test_done)
    );

    always #(PERIOD_NS / 2) clk = ~clk;

    initial begin : test
        integer select, frame, bits, cycle;
        select = 0;
        void'($value$plusargs("select=%d", select));

        // chip reset, then the tester selects the mode and enables the test mid-cycle
        repeat (2) @(posedge clk);
        @(negedge clk) rst_n = 1'b1;
        @(negedge clk);
        test_sel = select[0];
        test_en = 1'b1;

        // the frame is read in the middle of each cycle while test_done is high
        frame = 0;
        bits = 0;
        for (cycle = 0; cycle < LAST_CYCLE; cycle++) begin
            @(negedge clk);
            if (test_done === 1'b1) begin
                frame = 2 * frame + (test_sdo === 1'b1);
                bits++;
            end else if (bits > 0) begin
                break;
            end
        end
        if (bits != FRAME_BITS) $fatal(1, "tb_testcount: read %0d frame bits, expected %0d", bits, FRAME_BITS);
        $display("count = %0d", frame);
        $finish;
    end

endmodule
