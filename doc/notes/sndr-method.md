# SNDR and SFDR of the model

We take the SNDR of the real-number model from its bit stream, with the method fixed in the
design review (R1). Each run is 2^18 bits at 12.8 kHz after 1024 settling cycles, with the
input sine on the bin nearest 30 Hz (bin 614, 29.98 Hz) so that the record holds whole periods.
The bits are mapped to ±1, windowed with a periodic 4-term Blackman-Harris window and
transformed. The spectrum is scaled by the window's power gain, so a sine of amplitude A sums to
A²/2 over its bins whatever window is used.

The signal is the sum of bins 610 to 618. It is taken at that bin and never searched for, so a
tone elsewhere counts as distortion. Noise and distortion are the sum of every other bin from
0.5 to 100 Hz (bins 11 to 2048, 2029 bins), which also leaves DC and its window skirt out. At
each amplitude the signal and noise powers are averaged over 12 seeds (1 to 12) before their
ratio is taken. The sweep runs from -3 to -1 dBFS in 0.25 dB steps, where 0 dBFS is 0.9 V
differential peak, and the peak SNDR is the best amplitude.

SFDR is read at the peak-SNDR amplitude from the spectrum averaged over the 12 seeds. It is the
signal against the largest sum of 9 adjacent bins (the signal's own width) anywhere in the band
outside the signal's bins, in dBc. In the ideal loop the shaped noise near 100 Hz alone gives
such groups at about 84 to 88 dBc, so a figure there means that no tone stands above the noise.

The code is measure/spectrum.py, and measure/sweep.py builds the model with Verilator into the
folder given by --out and runs it one process at a time. With --params FILE the model takes
fitted parameters, and without it the loop is ideal.

## Ideal loop

The sine starts at a phase set by the seed (2 pi times the fractional part of 0.618 times the
seed), so the 12 seeds are 12 different streams even without circuit noise. The ideal loop
(`python3 -m measure.sweep --out build/scratch/ideal`, no parameter file) gave the figures below
in 39 s of wall time on one core, build included.

| Amplitude (dBFS) | SNDR (dB) | SFDR (dBc) |
| --- | --- | --- |
| -3.00 | 66.26 | 68.74 |
| -2.75 | 67.01 | 69.82 |
| -2.50 | 67.90 | 71.54 |
| -2.25 | 68.84 | 74.42 |
| -2.00 | 69.74 | 79.53 |
| -1.75 | 70.14 | 83.78 |
| -1.50 | 68.59 | 73.26 |
| -1.25 | 65.20 | 66.73 |
| -1.00 | 61.00 | 61.55 |

The peak is 70.14 dB at -1.75 dBFS with 83.8 dBc SFDR, its largest group at 90 Hz in the shaped
noise. Below the peak the largest group is the third harmonic, and above it the loop overloads.
Before the seeded phase all 12 seeds gave identical bits (70.19 dB from one stream). On a copy
with the seeded phase, 36 phases gave a mean of 70.26 dB at -1.75 dBFS, three sets of 12 gave
70.14, 70.41 and 70.23 dB, and single runs scattered by 0.50 dB rms, so the ideal loop's own
margin over the 70 dB row is 0.1 to 0.4 dB. The model bench prints the ideal figure beside the
fitted one at every corner.

## Common-mode rejection

`--measure common-mode` runs a 0.45 V peak common-mode sine with no differential input at 0.5,
1, 2, 5, 10, 20, 50 and 100 Hz (each on its nearest bin). The rejection is the applied
common-mode peak against the differential peak that gives the tone found in the stream (its
9 bins, scaled by 0.9 V full scale). A rejection below 0 dB means the common mode overloaded the
modulator, and the command then fails. The datasheet figure is the one at 50 Hz.

## Overload step

`--measure overload` runs model/tb_sine.sv at a DC level of 0.45 V differential for 2048 cycles,
steps it to 1.0 V for 16 cycles (as in the transistor overload bench) and returns to 0.45 V for
the rest of the 4096 cycles. The density to return to is that of the 1024 bits before the step.
The recovery is the number of cycles after the step's end (the first being 0) from which every
later 128-bit window lies within 0.02 of that density. The ideal model recovers in 20 cycles
(`python3 -m measure.sweep --out build/scratch/ovl --measure overload`), and the fitted model in
0 cycles at every corner (model bench), which means that the first 128-bit window after the step
already lies within 0.02 of the density. The rule is coarse for a recovery that short.
