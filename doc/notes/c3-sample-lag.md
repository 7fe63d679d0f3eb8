# C3 sampled vo1 before it had settled

C3 tracks vo1 during the first transfer and was to stop at done1. While the ramp runs, the ramp current flows through the output-side switch of C2 and through C3's own tracking switch, so vo1, the C2 plate and C3 differ by up to 20 kOhm times their share of the 1 uA ramp, about 10 mV at ss. That drop depends on vo1, because the switch resistance does, so sampling it at done1 would have put a signal-dependent error into the second integrator.

Fix: C3 now samples at done1d, which the phase generator delays by about 250 ns (an RC with a fast reset in the gap). The switch time constants are 30 ns at most, so the drop has gone by then. The second integrator starts 5 ns later (done1dd), so C3 leaves vcm before it joins the second island.

In the rebuilt sequencer the delay is 120 ns, and C1's return to sampling waits for the sample,
because C1's switch-over kicks vtop under C3's top (doc/notes/sequencer-rebuild.md). A version
that sampled one gate after done1 is recorded there with what went wrong.
