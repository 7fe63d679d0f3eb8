Design review findings
======================

The plan was reviewed before design work began, and a second reading of the plan and the
specification added two cases (R10 and R11). Each finding below names the failing case, how
much it mattered, what the design does about it and which test or run covers it. Where the
covering part is not built yet, the entry says so and the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - 
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The ideal loop peaks near 70.3 dB SNDR and one run scatters by 0.7 dB, so a three-seed
       mean could pass or fail the 70 dB row by the choice of seeds.
     - Blocks the SNDR row
     - The SNDR method is fixed before any result: 2^18 bits, 12 seeds with averaged noise
       power, a 4-term Blackman-Harris window, amplitudes from -3 to -1 dBFS in 0.25 dB steps.
     - Not built yet: the model and its FFT measurement (pending ``model``).
   * - R2
     - A proportional CMFB leaves the per-cycle drift (overshoot times r) divided by its gain as
       a standing error, which pushes vo2 onto the ramp source's floor.
     - Blocks cm_settle and density
     - Both integrators set their ZCD threshold from an OTA integrator: a 0.3 pF sense capacitor
       rides on vo during each transfer and dumps into a 1 pF integrating capacitor, and a hold
       passes the result to the threshold once per cycle. The standing error is zero and the
       loop gain is 2Cs/Cc = 0.6 per cycle.
     - ``cmfb`` bench (row cm_settle); held output range printed by ``dc``
       (vo1_min to vo2_max).
   * - R3
     - A whole-modulator run costs 6 to 29 minutes and ten of them do not fit CI.
     - Blocks CI time
     - Only the seven ``dc`` runs are long; the other benches are 12 to 52 cycles or block
       runs. The cost figures are measured and listed in the README.
     - ``dc`` prints points_per_cycle and ms_per_point; README cost table. The run is still
       over the 15 minute budget (pending ``cost``).
   * - R4
     - A 12.8 kHz clock can't time the transfers with a delay chain.
     - Blocks density
     - Self-timed sequence from done1 and done2, with fixed 250 ns presets from RC delays and a
       stall timer from the bias current.
     - ``dc`` prints done1_us and done2_us (limits 11 us and 27 us at ss).
   * - R5
     - C3 and Cd2 left on the second island across a branch swap carry charge away, a leak of
       about 3 % a cycle that no row sees.
     - Costs SNDR
     - Every capacitor leaves its island at done while vx sits at the threshold, and both
       plates of each integrating capacitor are switched, so the idle one floats untouched.
     - ``ctgain`` prints held_pct (state kept over a branch swap, from a fit over the run).
   * - R6
     - The preset lifts vx well above vdd and a swap in overload pulls it below ground, so
       PMOS diffusions on the island would leak.
     - Costs SNDR and SFDR
     - NMOS-only switches on the islands and an NMOS ZCD input. The ON island switches stop
       conducting near 1.25 V at tt and 1.05 V at ss, so the lift never reaches vdd. The islands
       rest near 0.82 V (top plates sample vtop) so the lift still clears the threshold at ss.
     - ``ctgain`` prints vx1_peak_v and vx1_min_v; run at ff as part of the row's corners.
   * - R7
     - A PMOS end switch of the test divider at ss reads 634.5 counts at quarter scale.
     - Blocks test_count_quarter
     - End switches of a few hundred ohms against a 400 kOhm string of eight 50 kOhm units.
     - Not built yet: the test-count bench and the divider's crossing run (pending
       ``testmux`` and the rows test_count_zero and test_count_quarter).
   * - R8
     - At 1.0 V differential the second ramp ends on the floor with the wrong sign, and a stalled
       first ramp takes the second integrator's turn.
     - Costs margin
     - After its fixed preset each transfer checks the ZCD: below the threshold means done at
       once with vo at vdd. A timer from the bias current ends a stalled first ramp.
     - The 1.0 V step in and out and 0.9 V common-mode upsets of either integrator on the
       transistors at ss (``make overload``, ``make cmupset``). The model run is not built yet
       (pending ``overload``).
   * - R9
     - kT/C was taken at room temperature and the budget did not say it leaves out
       quantization noise.
     - Minor
     - The noise bench takes kT/C at the corner's temperature and states that it estimates
       circuit noise alone.
     - ``noise`` bench (rows noise and noise_stretch).
   * - R10
     - The test controller's start, settling, restart and output frame were not defined, so a
       tester switching from the offset count to the gain count could read a window that
       started before the switch, or the old count.
     - Blocks the test-count rows
     - Any rise of test_en or change of test_sel restarts the test: it resets the modulator,
       waits 32 cycles, counts ones over 1024 cycles and then shifts the 11-bit count out MSB
       first, with test_done high only while those bits are on test_sdo.
     - Not built yet: the test controller and its self-checking bench (pending ``controller``).
   * - R11
     - A CMFB that integrates into a small common-mode capacitor on the island forms an undamped
       double integrator (the product of its poles is 1 at any gain).
     - Blocks cm_settle
     - That option is not used. The CMFB moves the ZCD threshold, which also steps vo at once,
       so with the integrator the loop is z^2 + z(g(1+r) - 2) + (1 - g) = 0 per cycle, update
       delay included. With g = 0.6 the poles are complex with a radius of 0.63 for both
       r = 0.25 (first integrator) and r = 0.875 (second).
     - ``cmfb`` bench (row cm_settle).
