`timescale 1ns / 1ps
// Real-number model of the addsepd modulator, one update of each branch a phase.
// Each integrator state is the branch's held output less its common-mode level, advanced by the
// transfer equation fitted to the block run of that integrator and limited to the conveyor's
// output range. The quantizer compares the two held second-integrator states at the end of
// phase 2, and the DAC history and the output register delay its decision as the phase
// generator's flip-flops do.
module addsepd_model (
    input  logic clk,
    input  logic rst_n,
    input  real  inp,
    input  real  inn,
    output logic dout
);

    // bench levels
    real vdd = 1.8;
    real vcm = 0.9;
    real dac = 0.45;

    // first integrator: x1 <- (1 - leak1) x1 + g1u u - g1v v + z1, per branch
    real g1u_p = 0.25, g1u_n = 0.25;
    real g1v_p = 0.25, g1v_n = 0.25;
    real z1_p = 0.0, z1_n = 0.0;
    real leak1_p = 0.0, leak1_n = 0.0;

    // second integrator: x2 <- (1 - leak2) x2 + g2u x1 - g2v v + z2, per branch
    real g2u_p = 0.5, g2u_n = 0.5;
    real g2v_p = 0.375, g2v_n = 0.375;
    real z2_p = 0.0, z2_n = 0.0;
    real leak2_p = 0.0, leak2_n = 0.0;

    // Conveyor output range: the preset level less the overshoot of a ZCD that trips at once
    // (its delay times the ramp's slope), down to the ramp sink's floor.
    real vo1_cm = 0.9, vo2_cm = 0.9;
    real vo1_floor = -1.0e3, vo2_floor = -1.0e3;
    real zcd1_delay = 0.0, zcd2_delay = 0.0;
    real ramp1_slope = 0.0, ramp2_slope = 0.0;
    real preset_level = 1.0e3;

    // Common-mode loops. Each cycle takes this share of a branch pair's common mode out, as
    // the integrating CMFB does (0.6 a cycle by design). Without them the half-cycle skew of
    // the two branches' samples would integrate without bound.
    real cm_gain1 = 0.6, cm_gain2 = 0.6;

    // quantizer
    real quantizer_offset = 0.0;
    real quantizer_hysteresis = 0.0;

    // input-referred noise of one branch, rms per transfer
    real noise_rms = 0.0;

    // state
    real x1_p = 0.0, x1_n = 0.0, x2_p = 0.0, x2_n = 0.0;
    logic [3:1] history = 3'b000;
    logic decision = 1'b0;
    logic [63:0] noise_state = 64'h9E3779B97F4A7C15;

    function automatic real clip(input real value, input real low, input real high);
        return value < low ? low : (value > high ? high : value);
    endfunction

    function automatic real level(input logic bit_value);
        return bit_value ? dac : -dac;
    endfunction

    // xorshift64* and Box-Muller, so Icarus and Verilator draw the same sequence
    function automatic real uniform();
        noise_state = noise_state ^ (noise_state >> 12);
        noise_state = noise_state ^ (noise_state << 25);
        noise_state = noise_state ^ (noise_state >> 27);
        return (real'((noise_state * 64'h2545F4914F6CDD1D) >> 11) + 1.0) / 9007199254740992.0;
    endfunction

    function automatic real gauss();
        real radius;
        radius = $sqrt(-2.0 * $ln(uniform()));
        return radius * $cos(6.283185307179586 * uniform());
    endfunction

    // parameters, read by name from the file given as +params=FILE
    // Names are read into a vector because Icarus can't scan into a string.
    localparam int NAME_BITS = 8 * 32;

    task automatic set_parameter(input logic [NAME_BITS-1:0] name, input real value);
        case (name)
            "vdd": vdd = value;
            "vcm": vcm = value;
            "dac": dac = value;
            "g1u_p": g1u_p = value;
            "g1u_n": g1u_n = value;
            "g1v_p": g1v_p = value;
            "g1v_n": g1v_n = value;
            "z1_p": z1_p = value;
            "z1_n": z1_n = value;
            "leak1_p": leak1_p = value;
            "leak1_n": leak1_n = value;
            "g2u_p": g2u_p = value;
            "g2u_n": g2u_n = value;
            "g2v_p": g2v_p = value;
            "g2v_n": g2v_n = value;
            "z2_p": z2_p = value;
            "z2_n": z2_n = value;
            "leak2_p": leak2_p = value;
            "leak2_n": leak2_n = value;
            "vo1_cm": vo1_cm = value;
            "vo2_cm": vo2_cm = value;
            "vo1_floor": vo1_floor = value;
            "vo2_floor": vo2_floor = value;
            "zcd1_delay": zcd1_delay = value;
            "zcd2_delay": zcd2_delay = value;
            "ramp1_slope": ramp1_slope = value;
            "ramp2_slope": ramp2_slope = value;
            "preset_level": preset_level = value;
            "cm_gain1": cm_gain1 = value;
            "cm_gain2": cm_gain2 = value;
            "quantizer_offset": quantizer_offset = value;
            "quantizer_hysteresis": quantizer_hysteresis = value;
            "noise_rms": noise_rms = value;
            default: $fatal(1, "addsepd_model: unknown parameter %s", name);
        endcase
    endtask

    initial begin : load
        string path;
        logic [NAME_BITS-1:0] name;
        real value;
        integer file, fields, seed;

        seed = 1;
        void'($value$plusargs("seed=%d", seed));
        noise_state = 64'h9E3779B97F4A7C15 ^ 64'(seed);

        if ($value$plusargs("params=%s", path)) begin
            file = $fopen(path, "r");
            if (file == 0) $fatal(1, "addsepd_model: can't open %s", path);
            while (!$feof(file)) begin
                fields = $fscanf(file, "%s %f\n", name, value);
                if (fields == 2) set_parameter(name, value);
                else if (fields > 0) $fatal(1, "addsepd_model: unreadable line in %s", path);
            end
            $fclose(file);
        end
    end

    // One transfer of a branch: x <- (1 - leak) x + gain_u u - gain_v v + zero, held inside the
    // conveyor's range. The top is the preset level less a ZCD's overshoot, the bottom the floor.
    task automatic transfer(inout real state, input real driven, input logic bit_value, input logic negative,
                            input real gain_u, input real gain_v, input real zero, input real leak,
                            input real floor_level, input real common_level, input real overshoot);
        real v;
        v = negative ? -level(bit_value) : level(bit_value);
        state = (1.0 - leak) * state + gain_u * driven - gain_v * v + zero;
        state = clip(state, floor_level - common_level, preset_level - overshoot - common_level);
    endtask

    task automatic first_transfer(inout real state, input real sampled, input logic bit_value,
                                  input real gain_u, input real gain_v, input real zero, input real leak,
                                  input logic negative);
        transfer(state, sampled + noise_rms * gauss(), bit_value, negative, gain_u, gain_v, zero, leak,
                 vo1_floor, vo1_cm, zcd1_delay * ramp1_slope);
    endtask

    task automatic second_transfer(inout real state, input real first, input logic bit_value,
                                   input real gain_u, input real gain_v, input real zero, input real leak,
                                   input logic negative);
        transfer(state, first, bit_value, negative, gain_u, gain_v, zero, leak,
                 vo2_floor, vo2_cm, zcd2_delay * ramp2_slope);
    endtask

    // Phase 1: the quantizer has decided on the fall of phase 2, the history shifts, and the
    // p branch transfers the inp that C1 held at the edge.
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            x1_p = 0.0;
            x1_n = 0.0;
            x2_p = 0.0;
            x2_n = 0.0;
            decision = 1'b0;
            history = 3'b000;
            dout <= 1'b0;
        end else begin
            decision = (x2_p - x2_n + quantizer_offset
                        + (decision ? 0.5 : -0.5) * quantizer_hysteresis) > 0.0;
            history = {history[2:1], decision};
            dout <= history[2];
            first_transfer(x1_p, inp - vcm, history[3], g1u_p, g1v_p, z1_p, leak1_p, 1'b0);
            second_transfer(x2_p, x1_p, history[1], g2u_p, g2v_p, z2_p, leak2_p, 1'b0);
        end
    end

    // phase 2: the n branch, with the inn that C1 held at this edge, then the common-mode loops
    always @(negedge clk) begin
        real common;
        if (rst_n) begin
            first_transfer(x1_n, inn - vcm, history[3], g1u_n, g1v_n, z1_n, leak1_n, 1'b1);
            second_transfer(x2_n, x1_n, history[1], g2u_n, g2v_n, z2_n, leak2_n, 1'b1);
            common = 0.5 * (x1_p + x1_n);
            x1_p = x1_p - cm_gain1 * common;
            x1_n = x1_n - cm_gain1 * common;
            common = 0.5 * (x2_p + x2_n);
            x2_p = x2_p - cm_gain2 * common;
            x2_n = x2_n - cm_gain2 * common;
        end
    end

endmodule
