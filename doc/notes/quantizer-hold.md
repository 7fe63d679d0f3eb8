# Quantizer reading a floating vo2

The quantizer held the p branch on Cq while phase 1 ended and compared it with vo2 directly when
its clock rose. By then C4n's output switches had opened and the second integrator's done had
passed, so nothing drove vo2. Its charge is what the switches and the conveyor's output devices
leave on about 25 fF, so the switch charge moved it by tens of mV, by an amount that depends on
the state. The input device on vo2 also had no kickback dummy.

The block bench now drives vo2 as the second integrator does: a source stands in for the
conveyor and charges C4p in phase 1 and C4n in phase 2 through copies of the real output
switches, and stops 60 ns before the phase ends. Run with the old quantizer, clocked on the fall
of phase 2 (a copy of the project outside the repository, `signoff sim benches/blocks/blocks.toml
quantizer --schematic`), the n-side input dropped from 0.898 V to 0.812 V as the switches opened
at tt (0.827 V at ss), 11 of the fixed cases were decided wrongly at both corners, and every
threshold sweep ran out of its range.

Fix: each branch is tracked on its own 0.2 pF capacitor while its C4 drives vo2 and held as its
phase ends, so both samples take the same switch charge. Both input devices have a dummy, and the
decision is made on the fall of phase 2, which also removed the quantizer's RC-delayed clock from
the phase generator.

| Figure | tt |
| --- | --- |
| Wrong decisions, fixed cases | 0 (0 near the input range's edges) |
| Threshold sweeps out of range | 0 |
| Offset, x2p - x2n | -0.125 mV |
| Hysteresis | 0 mV (at the sweeps' 0.25 mV step) |
| Kickback on a held sample | 2.9 mV |
| Decision time at 1 mV | 1.56 ns |

The figures are from `signoff sim benches/blocks/blocks.toml quantizer --corner tt`. The other
corners are in doc/notes/crossings.md.
