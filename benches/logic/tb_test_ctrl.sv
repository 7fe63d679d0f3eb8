`timescale 1ns / 1ps
// Self-checking testbench of the test controller around the modulator and test input models
module tb_test_ctrl;

    localparam real PERIOD_NS = 78125.0;

    // cycles after the first rising edge that samples a new pin level
    localparam int RESET_FIRST = 2;
    localparam int RESET_LAST = 3;
    localparam int COUNT_FIRST = 37;
    localparam int COUNT_LAST = 1060;
    localparam int FRAME_FIRST = 1062;
    localparam int FRAME_BITS = 11;

    localparam int MAX_EVENTS = 32;
    localparam int MAX_MESSAGES = 40;

    logic clk = 1'b0;
    logic rst_n;
    logic test_en = 1'b0;
    logic test_sel = 1'b0;
    real inp = 1.125, inn = 0.675;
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

    always #(PERIOD_NS / 2) clk = ~clk;

    integer cycle = -1;
    always @(posedge clk) cycle = cycle + 1;

    // Events: a pin change that starts or stops a test, or a chip reset. A pin change made in
    // cycle n - 1 is first sampled at edge n, and the controller acts two edges later.
    localparam int STOP = 0, START = 1, CHIP_RESET = 2;
    integer event_count = 0;
    integer event_cycle[MAX_EVENTS];
    integer event_kind[MAX_EVENTS];
    logic event_select[MAX_EVENTS];
    logic event_complete[MAX_EVENTS];

    // the bench's own figures of each test
    integer bench_count[MAX_EVENTS];
    integer expected_frame_bits[MAX_EVENTS];
    integer frame_bits[MAX_EVENTS];
    integer frame_value[MAX_EVENTS];

    integer failures = 0;
    integer messages = 0;
    integer checks = 0;

    task automatic fail(input string text);
        failures = failures + 1;
        if (messages < MAX_MESSAGES) $display("FAIL cycle %0d: %s", cycle, text);
        messages = messages + 1;
    endtask

    task automatic check(input logic condition, input string text);
        checks = checks + 1;
        if (condition !== 1'b1) fail(text);
    endtask

    function automatic integer taken_at(input integer index);
        return event_kind[index] == CHIP_RESET ? event_cycle[index] : event_cycle[index] + 2;
    endfunction

    // the event that governs cycle n, or -1 before any
    function automatic integer active(input integer n);
        integer index;
        for (index = event_count - 1; index >= 0; index--)
            if (taken_at(index) <= n) return index;
        return -1;
    endfunction

    function automatic integer position(input integer n);
        integer index;
        index = active(n);
        if (index < 0 || event_kind[index] != START) return -1;
        return n - event_cycle[index];
    endfunction

    function automatic logic in_reset(input integer n);
        integer k;
        k = position(n);
        return k >= RESET_FIRST && k <= RESET_LAST;
    endfunction

    function automatic logic in_frame(input integer n);
        integer k;
        k = position(n);
        return k >= FRAME_FIRST && k < FRAME_FIRST + FRAME_BITS;
    endfunction

    // outputs a quarter cycle into each phase, where nothing moves
    task automatic check_phase(input integer phase);
        integer index, k;
        logic expected_reset_n, expected_sdo;
        index = active(cycle);
        k = position(cycle);

        if (rst_n !== 1'b1) begin
            check(mod_rst_n === 1'b0, "mod_rst_n is not low under the chip reset");
            check(test_done === 1'b0, "test_done is not low under the chip reset");
            check(test_sdo === 1'b0, "test_sdo is not low under the chip reset");
            return;
        end

        expected_reset_n = !(phase == 1 ? in_reset(cycle - 1) : in_reset(cycle));
        check(mod_rst_n === expected_reset_n,
              $sformatf("mod_rst_n is %b in phase %0d, expected %b", mod_rst_n, phase, expected_reset_n));

        check(test_done === in_frame(cycle),
              $sformatf("test_done is %b, expected %b", test_done, in_frame(cycle)));
        expected_sdo = 1'b0;
        if (in_frame(cycle)) expected_sdo = (bench_count[index] >> (FRAME_BITS - 1 - (k - FRAME_FIRST))) & 1;
        check(test_sdo === expected_sdo, $sformatf("test_sdo is %b, expected %b", test_sdo, expected_sdo));

        // the bench's own count, and the frame read as a tester reads it
        if (phase == 2 && k >= COUNT_FIRST && k <= COUNT_LAST) begin
            check(!$isunknown(dout), "dout is unknown in the count window");
            bench_count[index] = bench_count[index] + (dout === 1'b1);
        end
        if (phase == 2 && in_frame(cycle)) expected_frame_bits[index]++;
        if (phase == 2 && test_done === 1'b1 && index >= 0) begin
            frame_value[index] = 2 * frame_value[index] + (test_sdo === 1'b1);
            frame_bits[index]++;
        end
    endtask

    always @(posedge clk) begin
        #(PERIOD_NS / 4);
        if (rst_n !== 1'bx) check_phase(1);
    end

    always @(negedge clk) begin
        #(PERIOD_NS / 4);
        if (rst_n !== 1'bx) check_phase(2);
    end

    task automatic add_event(input integer kind, input integer at);
        if (event_count == MAX_EVENTS) $fatal(1, "tb_test_ctrl: too many events");
        event_cycle[event_count] = at;
        event_kind[event_count] = kind;
        event_select[event_count] = test_sel;
        event_complete[event_count] = 1'b0;
        bench_count[event_count] = 0;
        expected_frame_bits[event_count] = 0;
        frame_bits[event_count] = 0;
        frame_value[event_count] = 0;
        event_count++;
    endtask

    // pins move in the middle of phase 2, a quarter cycle before the edge that samples them
    task automatic set_pins(input logic enable, input logic select);
        logic was_enabled, was_selected;
        @(negedge clk);
        #(PERIOD_NS / 4);
        was_enabled = test_en;
        was_selected = test_sel;
        test_en = enable;
        test_sel = select;
        if (enable && (!was_enabled || select != was_selected)) add_event(START, cycle + 1);
        else if (!enable && was_enabled) add_event(STOP, cycle + 1);
    endtask

    // The chip reset moves an eighth of a cycle into phase 2, clear of the checks. A test
    // enabled through the reset starts again once it is released.
    task automatic chip_reset(input integer cycles);
        @(negedge clk);
        #(PERIOD_NS / 8);
        rst_n = 1'b0;
        add_event(CHIP_RESET, cycle + 1);
        repeat (cycles) @(negedge clk);
        #(PERIOD_NS / 8);
        rst_n = 1'b1;
        if (test_en) add_event(START, cycle + 1);
    endtask

    task automatic wait_cycles(input integer cycles);
        repeat (cycles) @(posedge clk);
    endtask

    // a whole test from its start, plus a few idle cycles after the frame
    task automatic run_test(input logic enable, input logic select);
        set_pins(enable, select);
        event_complete[event_count - 1] = 1'b1;
        wait_cycles(FRAME_FIRST + FRAME_BITS + 4);
    endtask

    integer count_zero = -1, count_quarter = -1;

    task automatic judge();
        integer index;
        string kind;
        for (index = 0; index < event_count; index++) begin
            if (event_kind[index] != START) continue;
            kind = event_select[index] ? "quarter" : "zero";
            check(frame_bits[index] == expected_frame_bits[index],
                  $sformatf("test %0d (%s) shifted %0d frame bits, expected %0d", index, kind,
                            frame_bits[index], expected_frame_bits[index]));
            if (event_complete[index]) begin
                check(frame_bits[index] == FRAME_BITS,
                      $sformatf("test %0d (%s) ended without a whole frame", index, kind));
                check(frame_value[index] == bench_count[index],
                      $sformatf("test %0d (%s) frame reads %0d, the bench counts %0d", index, kind,
                                frame_value[index], bench_count[index]));
                if (event_select[index]) count_quarter = bench_count[index];
                else count_zero = bench_count[index];
            end
            if (!event_complete[index]) kind = {kind, ", restarted"};
            $display("test %0d: %s, start cycle %0d, bench count %0d, frame %0d in %0d bits", index, kind,
                     event_cycle[index], bench_count[index], frame_value[index], frame_bits[index]);
        end

        // The model is ideal here, so its counts must sit near 512 and 640 (within the
        // specification's +-6), which shows that the selection reaches the test input.
        check(count_zero >= 506 && count_zero <= 518, $sformatf("zero-input count %0d", count_zero));
        check(count_quarter >= 634 && count_quarter <= 646, $sformatf("quarter-scale count %0d", count_quarter));
    endtask

    initial begin : stimulus
        #1 rst_n = 1'b0;
        wait_cycles(3);
        @(negedge clk);
        #(PERIOD_NS / 8);
        rst_n = 1'b1;

        // idle, and a select change with the test disabled
        wait_cycles(8);
        set_pins(1'b0, 1'b1);
        wait_cycles(8);
        set_pins(1'b0, 1'b0);
        wait_cycles(8);

        // zero input, then quarter scale by a select change after the frame
        run_test(1'b1, 1'b0);
        run_test(1'b1, 1'b1);

        // restart by test_en in mid-count
        set_pins(1'b0, 1'b1);
        wait_cycles(6);
        set_pins(1'b1, 1'b1);
        wait_cycles(500);
        set_pins(1'b0, 1'b1);
        wait_cycles(3);
        run_test(1'b1, 1'b1);

        // select change in mid-count, then in mid-frame
        set_pins(1'b1, 1'b0);
        wait_cycles(700);
        set_pins(1'b1, 1'b1);
        wait_cycles(FRAME_FIRST + 4);
        run_test(1'b1, 1'b0);

        // chip reset in mid-count with the test enabled, which starts a new test
        set_pins(1'b1, 1'b1);
        wait_cycles(300);
        chip_reset(2);
        event_complete[event_count - 1] = 1'b1;
        wait_cycles(FRAME_FIRST + FRAME_BITS + 4);

        // back to normal mode
        set_pins(1'b0, 1'b1);
        wait_cycles(10);

        judge();
        $display("checks = %0d", checks);
        $display("model_count_zero = %0d", count_zero);
        $display("model_count_quarter = %0d", count_quarter);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
