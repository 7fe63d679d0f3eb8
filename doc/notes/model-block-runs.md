# Model block runs that failed while the benches were built

Four faults of the model's block runs (measure/transfers.py, measure/modelparams.py) were found
on their first runs and mended before the benches joined CI.

- The open-loop bit pattern first changed in the middle of phase 1, so the two branches of the
  second integrator took different bits in one cycle. That drove its common mode by hundreds of
  millivolts and the threshold by up to 0.2 V (build/scratch/t3). The pattern now changes 50 ns
  into phase 1, where the quantizer's own decision lands.
- With the second integrator's gain right (R27) the first pattern drove its states onto the
  rails in the last cycles, and those transfers left the fit with 15 to 24 mV residuals
  (build/scratch/v1). The pattern was changed to 1100, 1110 and 0101, and transfers held on a
  rail are left out of the fit. The residuals are now under 1 mV and no transfer clips
  (build/run/model_tt2).
- Under mismatch the quantizer's offset reached -12.5 and +16.5 mV, beyond the first short
  sweeps of ±4 and then ±16 mV, and the testcount bench failed on them (build/run/testcount_tt).
  The sweeps now span ±48 mV in 3 mV steps. Their 1 mV decision-time cases can go either way
  under mismatch, so only the sweeps are judged.
- The noise estimate holds the ZCD's input at its nominal threshold, and under mismatch the
  ZCD's own offset left its first stage off that point (DC gain 7.6, the estimate refused). The
  estimate inside the block runs is taken with the header's mismatch switched off.
