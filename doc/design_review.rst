Design review of the plan
=========================

The plan was reviewed before design work by reviewers who had no part in it. A second set of cases
came later from a reading of the plan and the specification. Each fault below is kept with its failing
case, its severity, the fix, and the test or run that covers it. "Pending" names a part that is not
built yet and stands in signoff/pending.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The common offset was the mean error of all 255 levels. A 1 mV buffer offset moves only the step
       levels, so removing that mean left the sign level and segment 0 off by 1.6 steps.
     - serious
     - The common offset is the mean shift of the sign level and the fourteen segment starts, which only
       the comparator and the segment array set.
     - tcltest cases in tests/levels.test (uniform and buffer-shaped shifts in both signs). model_levels
       over 40 samples at both slow corners (model_common_offset in signoff run).
   * - 2
     - common_offset_uv was signed against a max-only limit, so a negative mean passed by sign alone.
     - serious
     - The figure is the size of the mean.
     - tests/levels.test: +80 uV and -80 uV tables both give 80.
   * - 3
     - Buffer reset closed in slot 11 with CX(j+1) still on BUFO, making a follower into CX128 at lower
       phase margin.
     - serious
     - CX(j+1) leaves BUFO on clock 0 of slot 11 and the reset closes on clock 1.
     - tests/seq_tb.sv checks every clock that no CX group is on BUFO while the reset is closed.
       buf_loop prints the worse of the step loop and the reset follower at four corners.
   * - 4
     - The gain stage in reset is a feedback amplifier with no stability row.
     - serious
     - Locked row gs_stability.
     - gs_loop at four corners.
   * - 5
     - comp_noise left out the double sampling and the gain-stage reset kT/C.
     - serious
     - vn_in_uv adds the shaped compare-phase noise and the stored reset sample. TOP's own sampled
       noise is printed apart as vn_sample_uv.
     - comp_noise at ss_1v08_85 prints each part and the sum.
   * - 6
     - Block limits together (6 mV buffer, 150 uV comparator) spend 338 uV against the 294 uV margin
       of the (3,2,-) input.
     - serious
     - The targets (3 mV, 50 uV) carry the codes row.
     - convert8 at four corners, and make levels, which prints each convert8 input's margin on the model
       (0.27 step at least at ss_1v08_m40, (0,9,+)).
   * - 7
     - No CPU budget for sign-off.
     - risk
     - Decks start from .ic, long benches set minutes, faults aim at short benches.
     - doc/cpu_time.md records one frame at ss_1v08_m40 and each bench's time from a full run.
   * - 8
     - make snr at exactly 1 kHz visits only eight sample phases.
     - degrades
     - Sweep the start phase and also run 1020 Hz.
     - make snr on the ideal parameter file (doc/snr.md, model): the means over the two interleaved
       halves of 512 start phases at 1 kHz agree within 0.05 dB, and 1020 Hz gives 37.1 dB against
       the applied tone.
   * - 9
     - VIN of make convert had three readings.
     - degrades
     - VIN is x in volts from VCM, and a size over 0.3 V is refused.
     - tests/convert.test: VIN=0.35 and CORNER=nokit are refused. make convert VIN=0.2113 prints
       (7,6,+).
   * - 10
     - Small numbers: PMOS tail headroom and the least MIM.
     - minor
     - Preamp at an eighth of the plan's current density, Cu of 68 fF.
     - comp_step at ss_1v08_m40. Cu is set in xschem/seg_caps.sch.

Second review
-------------

A later reading of the plan and the specification, with nothing simulated, found three cases in the
acquisition and hold. A third reading then checked the fixes and found three more.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 11
     - The autozero switch opened a clock before the gain-stage reset and VIN a clock after. TOP then
       floated while the gain stage stored its threshold, so the 600 ohm path left kT/C on the few pF at
       TOP, and a 3.4 kHz, 0.3 V-peak tone moved the stored level by the preamp gain times 4.15 mV, which
       clips a preamp gain much above 70.
     - serious
     - The gain-stage reset opens on clock 13 of slot 2, the autozero switch on clock 14 (the sampling
       instant) and VIN on clock 15. The preamp output swing is bounded.
     - tests/seq_tb.sv checks the order every frame. slew1 converts a rising and a falling 6.4 V/ms ramp
       through VCM and holds aperture_ns within one clock at every corner (project row
       sampling_instant).
   * - 12
     - The noise stored when the gain-stage reset opens was counted as a doubled compare-phase sample,
       which the slow gain stage has filtered. The preamp's full-bandwidth noise on the coupling
       capacitor is larger.
     - serious
     - comp_noise takes the stored part from a second .noise in the acquisition state, once.
     - comp_noise at ss_1v08_85 prints vn_stored_uv apart.
   * - 13
     - No conversion ran fast and hot, where an open switch with one end at its gate's rail leaks about
       1 nA per um, 4.8 mV on TOP's 17.4 pF over the 82.9 us hold.
     - serious
     - The open switches on TOP and on the gain-stage input keep both ends off the rails.
     - comp_hold on the ff corner at 85 C and both supply ends (project row comp_hold), unmet and in
       signoff/pending: gate tunnelling in the preamp's input pair, not switch leakage, moves TOP by
       about 0.35 mV there (note Comparator threshold hold). convert8 at ff 85 C and both supply ends
       is a project row (codes_upper_fast_hot, codes_lower_fast_hot).
   * - 14
     - The noise held on TOP at the autozero release comes mostly from the preamp and is never
       cancelled. With the array alone it is about 21 uV against the 16 uV limit.
     - serious
     - About 80 pF of cap_cmim sits on the preamp output during acquisition, switched off on clock 15.
       vn_in_uv has three parts.
     - comp_noise at ss_1v08_85 prints vn_az_uv, vn_stored_uv, vn_compare_uv and their root-sum.
   * - 15
     - comp_hold measured the hold at balance, where the open reset switch sees no voltage. In a real
       search the AC-coupled gain-stage input swings about half a volt each way and can pass a rail.
     - serious
     - The preamp swing is bounded so that the gain-stage input stays inside the rails, and comp_hold
       runs the residues of a real search.
     - comp_hold with the residues of the (5,6,-) input and its mirror at ff 85 C, unmet as in item 13.
   * - 16
     - The stated reason for the new release order was wrong, and slew1 timed against the nominal clock
       would let a swapped order pass.
     - degrades
     - The reason is now the sampled noise and the clipping of item 11. aperture_ns is taken from the
       autozero switch's own gate edge, with both a lower and an upper bound.
     - slew1 at every corner.

Review of the larger array
--------------------------

The first circuit met the typical rows but missed the codes at the other corners, because gate
tunnelling in the preamplifier's thin-oxide pair moved TOP while it held, and its noise sat at the
autozero switch's kT/Ct floor. The plan raised the unit to a 13.4 um square (Ct near 70 pF), and one
fresh reviewer worked cases through the change.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 17
     - Ct alone does not close the hold. Part of the drift sits on the gain-stage input and part follows
       the residue's sign, so the larger unit alone left 259 to 301 uV at ff, and the segment-3 margin
       of (3,2,-) fails once drift is counted with buffer error, offset and noise.
     - serious
     - Cu at 271 fF, an input whose gate current does not follow TOP, and the drift counted in the code
       margin.
     - comp_hold at the four corners (comp_hold_corners) and on the ff corner at -40 C and 85 C at both
       supply ends (comp_hold), and convert8 at every corner and at ff 85 C at both supply ends.
   * - 18
     - comp_hold ran only at ff 85 C, where the balancing NMOS happened to cancel the pair's current. At
       ff -40 C the two part by about 300 pA.
     - serious
     - The balancing NMOS is judged at every corner or left out.
     - comp_hold_corners, and comp_hold's four combinations on the ff corner.
   * - 19
     - Two 2 um autozero halves in series take 7 to 10 us to settle 70 pF at ss -40 C, more than the
       acquisition at the 16 kHz stretch.
     - degrades
     - Halves four times wider (8 um).
     - az_loop at four corners with the new Ct and Ca, and the 16 kHz stretch rows.
   * - 20
     - An 8-clock decision slot leaves 3.24 us from make to strobe at 8 kHz and 1.62 us at the stretch,
       below the comparator's 2.0 us.
     - degrades
     - Decision slots stay at 16 clocks. Shorter slots are a lever for the hold only at 10 or 12 clocks.
     - comp_step at four corners and the stretch rows.
   * - 21
     - With Ca near Ct the noise held on TOP is (1 + n_f) kT / (2 Ct), so the whole estimate is 12.6 to
       14 uV rather than 12.
     - degrades
     - The target is 13 uV with Ca between Ct and 2 Ct.
     - comp_noise at ss_1v08_85 prints each part.
   * - 22
     - Deciding the segment bits on clock 1 with a late trial would raise the residue's time integral
       on TOP by about 57% for comp_hold's input.
     - serious
     - The change was withdrawn, and the make stays on clock 1 of every decision slot.
     - None needed while the change stays withdrawn. tests/seq_tb.sv checks the make clock.
   * - 23
     - The documents gave comparator noise, offset and resolve at TOP or from its autozero level, and
       comp_hold's drift as a bound.
     - degrades
     - Each comparator figure is given at TOP and at the input with alpha, and with its conditions.
     - None; documents only.

Minor, fixed in the plan: BUFO into 35 pF through a single switch leaf reaches 0.1% only after about
1.7 us, so the VIN, VCM and BUFO switches of CX64 and CX128 are three and four leaves in parallel
(buf_error prints settle_us, the project row buf_settle).
