# Reset bench reported every output as unknown

The first run of the reset bench counted all 10,336 checks as unknown, although every output it
printed was 0 or 1. The bench tested `$isunknown({mod_rst_n, test_sdo, test_done})`, and Icarus 13
returns 1 for `$isunknown` of a concatenation whatever its bits (a two-bit `{1'b1, 1'b0}` gives 1,
while the same bits in a variable give 0).

Fix: the bench compares each output with 0 and 1 by itself. It then found no unknown output on
the RTL or on the gate netlist, and a copy of the controller with the output flip-flops left
without a reset gave 6 unknowns, so the check does see them.
