# Stall timeout still high at the start of the next phase

The stall timer is reset in the 30 ns non-overlap gap, but its output was still high for a few nanoseconds into the next phase. The done latch of the first integrator took that as a timeout and ended the transfer before the preset had finished, so the whole phase was lost.

Fix: the timeout only counts once the preset delay has expired (the set term of the done latch is ANDed with the delayed start), so a stale level at the phase edge can't end a transfer.
