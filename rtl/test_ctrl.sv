`timescale 1ns / 1ps
// Production test controller of addsepd. A rise of test_en, or a change of test_sel while test_en
// is high, restarts the test: the modulator is held in reset for two cycles, runs 32 cycles to
// settle, and its ones are then counted over exactly 1024 cycles. The 11-bit count is shifted out
// on test_sdo, MSB first and one bit a cycle, while test_done is high.
module test_ctrl (
    input  logic clk,
    input  logic rst_n,
    input  logic test_en,
    input  logic test_sel,
    input  logic dout,
    output logic mod_rst_n,
    output logic test_sdo,
    output logic test_done
);

    localparam int RESET_CYCLES = 2;
    localparam int COUNT_CYCLES = 1024;
    localparam int FRAME_BITS = 11;

    // The reset is released half way through the first settling cycle, so one more cycle is
    // waited to give the modulator 32 whole cycles before the count.
    localparam int SETTLE_CYCLES = 33;

    typedef enum logic [2:0] {
        IDLE,
        RESET,
        SETTLE,
        COUNT,
        SHIFT,
        DONE
    } state_t;

    state_t state;
    logic [9:0] timer;
    logic [FRAME_BITS-1:0] count;

    // pin synchronisers
    logic [1:0] enable_sync, select_sync;
    logic enable_last, select_last;
    logic restart;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            enable_sync <= 2'b00;
            select_sync <= 2'b00;
            enable_last <= 1'b0;
            select_last <= 1'b0;
        end else begin
            enable_sync <= {enable_sync[0], test_en};
            select_sync <= {select_sync[0], test_sel};
            enable_last <= enable_sync[1];
            select_last <= select_sync[1];
        end
    end

    assign restart = enable_sync[1] && (!enable_last || select_sync[1] != select_last);

    // dout changes on the rising edge, so it is sampled half a cycle later.
    logic dout_sample;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) dout_sample <= 1'b0;
        else dout_sample <= dout;
    end

    // The modulator's reset moves on the falling edge to keep it away from the phase 1 edge,
    // where the modulator's own flip-flops are clocked.
    logic reset_hold;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) reset_hold <= 1'b0;
        else reset_hold <= state == RESET;
    end

    assign mod_rst_n = rst_n && !reset_hold;

    // sequence
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            timer <= '0;
            count <= '0;
            test_sdo <= 1'b0;
            test_done <= 1'b0;
        end else if (!enable_sync[1]) begin
            state <= IDLE;
            timer <= '0;
            count <= '0;
            test_sdo <= 1'b0;
            test_done <= 1'b0;
        end else if (restart) begin
            state <= RESET;
            timer <= '0;
            count <= '0;
            test_sdo <= 1'b0;
            test_done <= 1'b0;
        end else begin
            timer <= timer + 1'b1;
            case (state)
                RESET:
                    if (timer == RESET_CYCLES - 1) begin
                        state <= SETTLE;
                        timer <= '0;
                    end

                SETTLE:
                    if (timer == SETTLE_CYCLES - 1) begin
                        state <= COUNT;
                        timer <= '0;
                    end

                COUNT: begin
                    count <= count + dout_sample;
                    if (timer == COUNT_CYCLES - 1) begin
                        state <= SHIFT;
                        timer <= '0;
                    end
                end

                SHIFT: begin
                    test_sdo <= count[FRAME_BITS-1];
                    test_done <= 1'b1;
                    count <= count << 1;
                    if (timer == FRAME_BITS - 1) state <= DONE;
                end

                default: begin
                    timer <= '0;
                    test_sdo <= 1'b0;
                    test_done <= 1'b0;
                end
            endcase
        end
    end

endmodule
