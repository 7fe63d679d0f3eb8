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

`python3 -m measure.sweep --out build/spectrum/ideal` (no parameter file) gave the figures below
in 37 s of wall time on one core, build included.

| Amplitude (dBFS) | SNDR (dB) | SFDR (dBc) |
| --- | --- | --- |
| -3.00 | 66.33 | 68.45 |
| -2.75 | 67.04 | 69.99 |
| -2.50 | 67.74 | 71.17 |
| -2.25 | 68.60 | 73.92 |
| -2.00 | 69.76 | 80.29 |
| -1.75 | 70.19 | 83.31 |
| -1.50 | 68.58 | 73.03 |
| -1.25 | 64.90 | 66.36 |
| -1.00 | 61.03 | 61.62 |

The peak is 70.19 dB at -1.75 dBFS, and the SFDR there is 83.3 dBc with its largest group at
94 Hz, in the shaped noise. Below the peak the largest group is the third harmonic (89.9 Hz, at
68.5 dBc at -3 dBFS), and above it the loop overloads.

Note that these figures come from one stream, not twelve. The model's seed drives only its noise
source, and the ideal model has no noise, so all 12 seeds give identical bits and the average
keeps the scatter of a single run. We checked the size of that scatter on a copy of the model
that controls its common mode and starts the sine at a phase set by the seed (the copy and the
reason for it are in doc/notes/model-common-mode.md). Over 36 phases the mean at -1.75 dBFS was
70.26 dB, three sets of 12 gave 70.14, 70.41 and 70.23 dB, and single runs scattered by 0.50 dB
rms. The figure of the committed model lies 0.07 dB below that mean.

## Common-mode rejection

`--measure common-mode` runs a 0.45 V peak common-mode sine with no differential input at 0.5,
1, 2, 5, 10, 20, 50 and 100 Hz (each on its nearest bin). The rejection is the applied
common-mode peak against the differential peak that gives the tone found in the stream (its
9 bins, scaled by 0.9 V full scale). A rejection below 0 dB means the common mode overloaded the
modulator, and the command then fails. The datasheet figure is the one at 50 Hz.

## Overload step

`--measure overload` builds model/tb_step.sv, which holds 0.45 V differential for 2048 cycles,
steps to 1.0 V for 16 cycles (as in the transistor overload bench) and returns to 0.45 V for
the rest of the 4096 cycles. The density to return to is that of the 1024 bits before the step.
The recovery is the number of cycles after the step's end (the first being 0) from which every
later 128-bit window lies within 0.02 of that density. The ideal model recovers in 20 cycles
(`python3 -m measure.sweep --out build/spectrum/ideal --measure overload`).
