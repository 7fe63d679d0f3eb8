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
     - measure/spectrum.py with its tests on known sines (tests/test_spectrum.py); the model
       bench prints the ideal loop's figure (ideal_sndr_peak_db) beside the fitted model's at
       every corner (doc/notes/sndr-method.md).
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
     - Self-timed sequence from done1 and done2, with fixed presets from RC delays (about 320 ns at tt since R22) and a
       stall timer from the bias current.
     - ``dc`` prints done1_us and done2_us (limits 11 us and 27 us at ss).
   * - R5
     - C3 and Cd2 left on the second island across a branch swap carry charge away, a leak of
       about 3 % a cycle that no row sees.
     - Costs SNDR
     - Every capacitor leaves its island at done while vx sits at the threshold, and both
       plates of each integrating capacitor are switched, so the idle one floats untouched.
     - ``ctgain`` prints held_pct (state kept over a branch swap, from a fit over the run). The
       model's block run fits each integrator's leak with both integrators and the quantizer
       in place, and the model bench prints it at every corner.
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
     - The divider run (measure/divider.py) at tt, ss, ff, the crossings and 8 mismatch
       samples: end switches 0.15 % of the string at ss_passives_low after they were widened
       (doc/notes/divider-ratio.md, doc/notes/testmux-switches.md). The testcount bench takes
       the ratio from that run at each sample (rows test_count_zero and test_count_quarter).
   * - R8
     - At 1.0 V differential the second ramp ends on the floor with the wrong sign, and a stalled
       first ramp takes the second integrator's turn.
     - Costs margin
     - After its fixed preset each transfer checks the ZCD: below the threshold means done at
       once with vo at vdd. A timer from the bias current ends a stalled first ramp.
     - The 1.0 V step in and out and 0.9 V common-mode upsets of either integrator on the
       transistors at ss (``make overload``, ``make cmupset``), and the same step on the model
       at every corner (model bench, overload_recovery_cycles).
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
     - rtl/test_ctrl.sv with the self-checking and reset testbenches (rows logic_bench and
       logic_reset) and the planted fault tests/faults/count_window_1023.patch.
   * - R11
     - A CMFB that integrates into a small common-mode capacitor on the island forms an undamped
       double integrator (the product of its poles is 1 at any gain).
     - Blocks cm_settle
     - That option is not used. The CMFB moves the ZCD threshold, which also steps vo at once,
       so with the integrator the loop is z^2 + z(g(1+r) - 2) + (1 - g) = 0 per cycle, update
       delay included. With g = 0.6 the poles are complex with a radius of 0.63 for both
       r = 0.25 (first integrator) and r = 0.875 (second).
     - ``cmfb`` bench (row cm_settle).

Review of the modulator on transistors
--------------------------------------

A second review read the landed netlists and the measurement code. Each entry gives the
shortest run or test that shows the fault and what covers it now. Figures name their runs,
all made with ``signoff sim`` on the design as committed, the first integrator as extracted
unless the entry says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - 
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R12
     - A dc run takes about 3,300 accepted timepoints a cycle, 50 minutes at ss, and CI about
       an hour, against a target of 1,600 timepoints a cycle.
     - Blocks CI time
     - Delays resized so their resets land on the phase edge, gating one gate shallower, the
       quantizer's own delayed clock removed (3.5 % fewer timepoints). Regenerative delays
       were tried and dropped. The count stays at 3,285 a cycle at tt.
     - ``dc`` prints points_per_cycle and ms_per_point. Open in ``signoff/pending`` (``cost``),
       attempts in doc/notes/run-cost.md. ``make accuracy`` compares the transfer ends with a
       tight reference.
   * - R13
     - The single-branch fit of ctgain gave 1.21 % gain error at ss. The common-mode loop moves
       the ZCD threshold by up to 4 mV from cycle to cycle, every transfer ends on that
       threshold, and the fit read the resulting state change as gain.
     - Blocks ct_gain_error
     - The fit takes C1/C2 times the threshold's deviation off each state change. A fit of the
       branch difference, which needs no threshold, gives 0.13 % on the same record.
     - ``test_threshold_moves_are_not_gain``; ``ctgain`` at tt, ss and ff gives 0.447, 0.495
       and 0.409 % on the extracted integrator (doc/notes/ct-gain-ss.md).
   * - R14
     - When the quantizer's clock rose nothing drove vo2, so the decision read the n branch
       from a floating node that the switch charge moves by up to about 40 mV at ss, and the
       input device on that side had no kickback dummy.
     - Costs SNDR
     - Each branch is tracked on its own 0.2 pF hold capacitor while its C4 drives vo2 and held
       as its phase ends, both input devices have dummies, and the decision is made on the
       fall of phase 2.
     - Block bench ``benches/blocks/quantizer.sp``, which drives vo2 through the real C4
       switches (doc/notes/quantizer-hold.md); the dc density rows.
   * - R15
     - cm_settle was judged against the mean of the record's own last cycles, so a loop that
       runs away to a rail or never corrects passed.
     - Hides a cm_settle failure
     - The level is the common mode of cycles 8 to 11, before the kick, and the last four
       cycles must lie in the band and be flat within 12.5 mV.
     - ``test_runaway_to_a_rail_never_settles``, ``test_loop_that_never_corrects_never_settles``;
       ``cmfb`` at tt gives 6 cycles.
   * - R16
     - The start-up bench loaded vbn with one unit, while the modulator adds 2 pF of decoupling
       and about 40 mirror gates, and vbnc was not measured.
     - Hides a bias_startup failure
     - The bench powers the whole modulator and judges each bias line against a copy of the
       bias block on a steady supply.
     - ``startup`` prints settle_us and the time of each line.
   * - R17
     - The noise estimate referred the second integrator's kT/C by the band mean of the first
       integrator's gain instead of the band integral of its squared magnitude (0.26 uV where
       2.2 uV is right) and left out the second ZCD. No known-answer test covered it.
     - Understates noise
     - The referral uses the band integral (1.285 Hz over 0.5 to 100 Hz), and the second ZCD is
       counted.
     - ``test_flat_spectrum_known_answer``, ``test_temperature_is_taken_in_celsius``; ``noise``
       at ss, 85 C gives 25.5 uV rms.
   * - R18
     - The instants at which ctgain reads the input, the DAC level and the state were not
       tested. Reading the input at the end of its phase instead of before its start moves the
       tt figure from 0.115 % to 18.3 %.
     - Hides a ct_gain_error failure
     - A synthetic record holds each quantity at its true value only around the instant it
       must be read.
     - ``test_synthetic_record_gives_its_gains_offset_and_leak``
   * - R19
     - No test pinned the dc bench's measured window or a stepping supply current, and the
       power drawn from vcm and the references was not reported.
     - Minor
     - Tests for the window (cycles 33 to 160) and for a current that steps inside it. The dc
       bench prints the power into vcm, vrefp and vrefn.
     - ``test_window_is_cycles_33_to_160``,
       ``test_power_averages_a_stepping_current_over_the_window``; ``dc`` at tt gives
       0.146 uW from vcm, 0.019 uW from vrefp and -0.081 uW into vrefn.
   * - R20
     - After the first integrator was extracted, the cmfb bench's kick went into a node of its
       own, because the CMFB's integrating node has another name in the extracted netlist.
     - Hides a cm_settle failure
     - The bench kicks the extracted net (xcm_vi). The measurement refuses a kick under 250 mV.
     - ``test_too_small_a_kick_fails``; doc/notes/cmfb-kick-extracted.md.
   * - R21
     - In the drawn first integrator the vbn track ran 1.8 um above the s1 track (2.18 fF), so
       every phase edge stepped vbn by 1.7 mV and the startup bench gave 88.1 us at every
       corner.
     - Blocks bias_startup
     - A vss piece runs under vbn over its whole length, tied to the upper vss track by a riser
       at each end, which leaves 0.06 fF from s1.
     - ``startup`` at ss (15.8 us) and at the crossings (doc/notes/vbn-kick.md).
   * - R22
     - At ss transistors with low resistors and capacitors the RC preset shrank to 167 ns while
       the island lift and the ZCD stayed slow, so a lifted threshold after a common-mode kick
       ended transfers as clips and the first loop never settled (24 cycles).
     - Blocks cm_settle at a crossing
     - The preset resistors are lengthened for about 320 ns at tt (about 215 ns at that
       crossing).
     - ``cmfb`` at ss_passives_low gives 6 cycles (crossings/addsepd.toml,
       doc/notes/preset-passives-low.md).
   * - R23
     - At ff_passives_high the cmfb bench's fixed kick moved the common mode by 229 mV, under the
       0.25 V error the row starts from, so the bench gave no figure.
     - Hides a cm_settle result
     - The kick currents are bench parameters and that crossing sets them.
     - ``cmfb`` at ff_passives_high gives 7 cycles.
   * - R24
     - At ss and ss_passives_low the quantizer decides 3 of its edge cases wrongly, with the
       common mode at 0.5 to 0.6 V.
     - Minor
     - None. The second integrator's common-mode loop holds the mean of the two held outputs near
       0.9 V. The lowest single output in the CI dc runs was 0.591 V, with the other branch far
       above it, so that decision is not a close one.
     - Quantizer block bench (errors_edge), ``dc`` (vo2_min); doc/notes/crossings.md.
   * - R25
     - At ss a 0.77 V common-mode upset left the second integrator in a clipping cycle that it
       never left, and no run covered overload and recovery on the transistors.
     - Blocks R8
     - No detector was added: with the design as it stands a 1.0 V differential step recovers
       5 cycles after the input returns (density 0.742 over the next 128 bits), and a 0.9 V
       upset of either common mode settles within 16 cycles, with no clipping cycle in the last
       8. Rerun with the longer preset of R22 and the island divider of R27: the step recovers
       in 8 cycles and the upsets settle in 11 and 12 cycles.
     - ``make overload``, ``make cmupset`` at ss, outside CI (doc/notes/overload-recovery.md,
       doc/notes/overload-lockup-ss.md).
   * - R26
     - vtop is a 380 kOhm node with a 2.9 us time constant at ss, so after a stalled first ramp
       the next sample could land several mV off.
     - Minor
     - None. In the first-integrator upset at ss the stall timer tripped 17 us before the sample,
       C1 took vtop 3.3 mV off once (0.83 mV on vo1) and under 0.06 mV the cycle after. A late
       second transfer in the second-integrator upset left one sample 45 mV off (about 11 mV on
       vo1), and the loop still settled in 14 cycles.
     - ``make cmupset`` records (doc/notes/vtop-after-stall.md). With the divider of R27 the
       same upsets move vtop by under 0.05 mV (doc/notes/overload-recovery.md).
   * - R27
     - C3's bottom plate rides vo1 through the first preset and ramp while its top plate sits on
       vtop, a 380 kOhm node. vtop was still moving when C3 sampled, by an amount that followed
       vo1 (slope about 0.21), so the second integrator's input gain fitted 0.31 and 0.40
       against 0.5 at tt. The ctgain bench's stand-in for C3 sits on vcm and could not show it.
     - Costs SNDR; the loop's b2 was off by a third
     - The vtop divider becomes its own cell (spice/islandref.spice) with 23 kOhm units, 38 kOhm
       at vtop, drawing 1.8 uA from vcm into vrefn. The ramp current's offset then settles
       within each ramp. A review of the change found one minor fault: its time constants
       counted only the 2 pF decoupling, while C3 and Cd2 sit on the node too (about 4.6 pF,
       so 0.18 us at tt). It asked for the block run at ss, where the time constant is longest,
       and noted the preset's kick on vtop and C1's switch-over at done1, which could still
       move C3's sample.
     - The model's block run (measure/transfers.py) at tt and ss with the new divider: input
       gains 0.502 and 0.496 (tt), 0.505 and 0.500 (ss), DAC gains 0.372 to 0.374, residuals
       under 0.8 mV rms, so neither the kick nor the switch-over leaves a gain error
       (doc/notes/vtop-c3-coupling.md). The model bench prints both gains at every corner
       (0.491 to 0.509 in the CI run of 2026-12-24), and every row held in that run, cm_settle
       at 9, 8 and 9 cycles against 6 before.
   * - R28
     - The rebuilt sequencer as reviewed took C3's sample at done1 instead of 250 ns later. C3
       carries its share of the ramp current through a 20 kOhm tracking switch, so the sample
       would lag vo1 by about 9 mV with a profile that follows the switch resistance over the
       swing. In a loop model a lag peaking 1.0 to 1.05 V cost up to 2.8 dB of SNDR, and the
       model, which fits only a gain to this input, would not see it. The lag's even part also
       turns differential swing into common mode.
     - Blocks sndr_peak
     - Built first with a four times wider TG and the top opening one gate after done1, the
       sample met two more faults (doc/notes/sequencer-rebuild.md): vo1 floated through the
       trip's switching and moved by up to 120 mV, and C1's return to sampling kicked vtop under
       C3's top. The sample now waits 120 ns after the trip with the TG at its old size, C3 holds
       vo1 to vtop through the trip, and C1 returns to sampling only after the sample.
     - A 6-cycle copy of the dc deck at ss (build/cost/prof/r_v10): the sample sits 5.9 to 7.3 mV
       below vo1 over vo1 = 0.45 to 1.35 V, and vo1 moves under 31 mV after the trip. The model
       bench fits the second integrator's input gain from block runs at every corner, and
       ``make accuracy`` compares every transfer end with the tight reference.
   * - R29
     - The note described the DAC history as clocked at the clock edge together with the
       quantizer's decision, which would add a cycle to both DAC paths (poles at
       0.929 ± 0.349j, SNDR 38 to 43 dB in a loop model).
     - None in the design
     - The history flip-flops load on the clock buffer exactly as before the rebuild, and the
       phasegen bench checks every DAC selection against the pattern's delays.
     - ``phasegen`` block bench at tt: dac_errors 0 (build/blk). The note now says so.
   * - R30
     - The note's signal table read as if trk were the complement of the second window, so
       trk would rise before tr2 falls at done2, shorting C4 through the loss capacitor's
       switches and tying vx2 to vtop for a few gate delays.
     - Costs margin
     - trk is an a21oi of the window and tr2 itself, and tr2 a nor of the window, trk and the
       tracking switch, so each waits for the other. The switches hang on these gate outputs
       without buffers. The note gives every gate.
     - ``phasegen`` block bench at tt: no pair of switches on together for more than 10 ps,
       with C3's top (tr2 with trk) and C3's bottom after done1 (c3o with c3m) among the pairs
       (bbm_violations 0, build/blk).
   * - R31
     - A timer capacitor half switched by tr1 would leave the first transfer holding its count,
       so the next first transfer would time out early, at ss after as little as 7 us.
     - Blocks density if built that way
     - The half that only the first transfer uses has its own clearing switch, on whenever tr1
       is low.
     - ``bias`` block bench at tt: 12.5 us with both halves, 6.8 us with one (build/blk). In
       the built design both halves are joined except during the second ramp and share the
       common clear, as this finding proposed.
   * - R32
     - A loss capacitor shorted between transfers floats as a pair. After a clip its node
       sits near 1.27 V, where the NMOS short cannot close, and up to 6 fC reaches the other
       branch.
     - Minor
     - Cl is parked like C3, its top on vtop and its bottom on vcm through switches on trk.
     - The model bench's block runs fit the second integrator's loss at every corner.
   * - R33
     - A loss of 0.7 % is more than the margin needs. In a loop model 0.35 % already gives
       70.49 dB, and at -3 dBFS 0.7 % costs 0.5 dB against the ideal loop.
     - Minor
     - Tried at 0.5 % and 0.7 % first. The block runs fitted 0.29 to 1.06 % for the 0.5 % and
       0.19 to 0.59 % at tt for the 0.7 %, and the model's sndr_peak came to 70.18 dB at ff and
       69.98 dB at tt. At 1 % (Cl about 30 fF) they fit 0.80 to 1.32 % and the model gives
       70.46 to 70.63 dB. The small-signal cost is in the datasheet (about 1 dB at -20 and
       -40 dBFS in the ideal loop).
     - Model bench at tt, ss and ff (build/model_l05, build/model_l07, build/model and the CI
       run).
   * - R34
     - The note left out that Cd2 shares C3's top node, and the switch of the quantizer's Cq.
     - Minor
     - Both are as before: Cd2's bottom is the only plate of its own, and Cq is switched by
       the phases in the quantizer. The note says so.
     - Documentation.
