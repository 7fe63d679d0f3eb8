`timescale 1ns / 1ps
// Real-number model of the test input: normal path, both sides on vcm, or the divider taps
module testmux_model #(
    // tap positions as a share of the string from vrefn, 3:2:3 of eight units
    parameter real LOW_TAP = 3.0 / 8.0,
    parameter real HIGH_TAP = 5.0 / 8.0
) (
    input  logic test_en,
    input  logic test_sel,
    input  real  inp,
    input  real  inn,
    input  real  vcm,
    input  real  vrefp,
    input  real  vrefn,
    output real  outp,
    output real  outn
);

    real high_level, low_level;

    assign high_level = vrefn + HIGH_TAP * (vrefp - vrefn);
    assign low_level = vrefn + LOW_TAP * (vrefp - vrefn);

    assign outp = !test_en ? inp : (test_sel ? high_level : vcm);
    assign outn = !test_en ? inn : (test_sel ? low_level : vcm);

endmodule
