# Preset skipped when the island already sat above the threshold

The first sequencer armed the ramp as soon as the ZCD reported vx above vt, and the preset ran only until then. After a branch swap the island often sits above the threshold already (C1 joins it with its sampled charge), so the preset was skipped and the ramp started from the other branch's output, close to the trip point. The ZCD then tripped from its linear region instead of from saturation, and the overshoot changed from one transfer to the next.

Fix: every transfer now presets for a fixed time set by an RC delay in the phase generator (about 250 ns), and only then looks at the ZCD. Below the threshold at that moment means done at once, which leaves vo at vdd as a clean clip. Above it means ramp until it falls below. Seen in a 5-cycle run of the whole modulator at tt (build-time debug deck, not kept).
