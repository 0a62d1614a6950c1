=============================
LNA Macro Design Review
=============================

1. Scope
========

The plan was reviewed against the specification and its locked limits before any circuit was
drawn up. The reviewers worked concrete cases by hand and with kit data, and reported only
faults they could show. Every finding below was accepted and the plan carries its fix. No limit
was eased. A second reading of the plan against the specification found cases 2.1 to 2.4 of
section 3, which were then checked against the circuits and logic of this tree.

2. First Review
===============

The table below gives each finding with its failing case, severity, fix, and the test or run
that covers it in this tree. Where nothing covers it yet, the entry says so.

.. list-table::
   :header-rows: 1
   :widths: 5 38 7 25 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The tester read VDET behind an isolation resistor while the comparators read the inner
       node. The 10 Mohm meter then shifted the pin by more than the window, and the det and
       macro transients grew to 70 to 270 us.
     - high
     - One node, VDET, is read by the tester and the comparators. The meter's 10 pF is counted
       in settling.
     - macro bench prints VDET and the settling residue at each sample; run times of det and
       macro are recorded in the README.
   * - R2
     - VBC was made inside lna_rf but was missing from its ports, so the comparators had no
       bias and their outputs were unknown.
     - high
     - VBC is a port of lna_rf. Comparator outputs are held low while DET_EN is low.
     - screen row (macro bench), and LVS of lna_rf in ``signoff run signoff/lna_rf.toml``.
   * - R3
     - With a fixed tap constant the gain read drifted with corner, because Re(Zin) tracks wT
       and the tap ratio moved with the MIM corner against the detector node.
     - high
     - Both taps present N unit MIM cells to the detector, the output tap as a Cs/Cp divider,
       so K_tap is a unit count. Re(Zin) is held to 50 +/- 7 ohm.
     - det bench prints the pad term, the tap term and gain_err_db, at every locked corner
       in ``signoff run signoff/lna.toml`` and at the six crossings in results/crossings.csv.
   * - R4
     - An unselected tap rested at 0 V, so making it stepped the detector gate and VDET far
       beyond the settle time, and a grounded tap added NF at the pad.
     - medium
     - An unselected tap is open at both series switches with its middle node held at VBD.
     - tap-change cases at ss_cold and ff, and NF with and without the tap network (2.678 and
       2.671 dB at tt on the schematic), in results/screen-cases.csv (``make cases``).
   * - R5
     - The screen assumed a 50 ohm load at RFOUT without saying so, and the output tap could
       not be read by the tester.
     - medium
     - RFOUT is terminated in 50 ohm on the load board, and the sequencer parks at the output
       tap after DONE while TEST is high.
     - macro bench terminates RFOUT and reads the parked output tap. The parked-tap case of
       seq_tb (rows seq_bench and seq_reset).
   * - R6
     - At -30 dBm the window margin of a good part at the worst corner was 1.5 sigma of the
       comparator offset, so about 7 percent of good parts failed.
     - high
     - The screen runs at -25 dBm, the comparators use long-channel pairs, and screen_mm draws
       its samples at ss.
     - screen_mm row (4 samples at ss), and results/mismatch-macro-ss.csv (``make mismatch``),
       30 of 30 samples passed at ss, the worst input reading 1.20 mV inside its window.
   * - R7
     - A solver step that varies with the beat makes intermodulation near -65 dBc, a record
       cut at 87 percent of its stop time was accepted, and a floor rule on both IM3 sides
       refused a clean one-sided null.
     - medium
     - Maximum step 2 ps with tight tolerances. The record closes with stop time and row
       count. The floor rule applies to the reported side only.
     - tests/test_iip3.py and tests/test_waveform.py (linear RLC deck, truncated records cut
       on a line boundary and mid-line). results/iip3-step.csv, where halving the step at
       -30 dBm moves IIP3 by 0.003 dB.
   * - R8
     - Taps and DET_EN changed only on clock edges, so with the clock stopped a dropped TEST
       left the detector on, power-up without a clock left DET_EN unknown, and the only break
       state powered the detector down.
     - medium
     - TEST gates DET_EN, SEL_IN and SEL_OUT after the flops, RST_N is asynchronous, and
       SEL_IN and SEL_OUT are separate with a powered break state.
     - rtl/lna_seq.sv carries the fix and the macro bench runs it. seq_tb cases for the
       stopped clock, power-up with no clock edge and SEL_IN against SEL_OUT (rows seq_bench
       and seq_reset).
   * - R9
     - Fault 1 with Ls at half value left S11 inside its limit, and fault 2 as a missing bias
       bypass moved IIP3 by hundredths of a dB.
     - medium
     - Fault 1 is Lg at half value. Fault 2 was RB written 100 times too small, and is now
       the input pad capacitance written 100 times too large.
     - Fault 1 is a [[fault]] entry on row s11. Planted once on the schematic, it moved S11 at
       tt from -25.05 to -8.40 dB (sp bench). Fault 2 (tests/faults/rb_small.patch) is a
       [[fault]] entry on row nf. Planted once on the extracted core, it moved NF from 2.71 to
       6.60 dB at tt and to 7.13 dB at ss (noise bench), and the model's NF with it. The
       redrawn core cannot hold that slip without failing LVS, so fault 2
       (tests/faults/cpi_pf.patch) writes CPI as 15 pF for 150 fF. Planted once on the
       redrawn extraction, it moved NF to 17.10 dB at tt and 18.16 dB at ss (design note
       5.33).
   * - R10
     - Mirrors at L = 0.15 um with unequal drain voltages copied about 20 percent high, which
       took normal-mode power to about 21.2 mW.
     - high
     - The M1 replica has its own cascode at VCAS, the other mirrors use L >= 0.5 um, and power
       is budgeted from simulated branch currents.
     - power row. The operating-point bench that prints each copy ratio at every corner is not
       built yet.
   * - R11
     - S21 rested on the poly drain resistor, so the locked corners hid the spread that the
       crossings show (12 dB at the slow crossing, 17.6 dB at the fast one).
     - high
     - A drain load that tracks gm holds S21 within +/- 1.5 dB over corners and crossings.
     - sp at the six crossings on the extracted core in results/crossings.csv, S21 from
       12.90 dB (xfast_hot) up, within the 11 to 19 dB window.
   * - R12
     - IIP3 was not split between core and follower, and the follower alone refers to about
       0 dBm at the input.
     - medium
     - The budget carries core and follower terms. The follower may sit in a deep n-well with
       its body tied to its source.
     - iip3 bench records DRN beside RFOUT, and the model bench fits the core and the
       follower apart at every corner. IIP3 at the crossings in results/crossings.csv, worst
       -5.33 dBm (xfast_cold_rc_lv).
   * - R13
     - Behind the MIM DC blocks abs(S11) and abs(S22) approach 1 at 10 MHz, so abs(Delta) is
       about 0.98 there and the plan's target of 0.8 was impossible.
     - medium
     - The 0.8 target applies from 0.5 to 10 GHz, with abs(Delta) <= abs(S11)*abs(S22) + 0.005
       below.
     - sp bench prints abs(S11), abs(S22) and abs(Delta) at 10 MHz and the frequency of the
       peak.
   * - R14
     - The sequencer clock was not stated, and the macro run length and CI time follow from it.
     - medium
     - CLK is 50 MHz, and no 2.44 GHz transient runs longer than 3 us.
     - Run times of macro and det are recorded in the README.

3. Second Review
================

The cases below were found by reading the plan and the specification. Each was checked against
this tree, and the table gives its status.

.. list-table::
   :header-rows: 1
   :widths: 5 38 7 25 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 2.1
     - With both windows set from the part's own input reading, a 25 ohm leak at the pad drops
       both taps by 6 dB, the ratio still reads 15 dB, and PASS is latched on a part that
       misses S21 and S11.
     - high
     - The input window comes from the characterised input reading at -25 dBm. The sequencer
       holds at the input tap after its samples until START is pulsed again, so the tester can
       then set the output window.
     - macro bench sets the input window from the characterised reading. The leaky-pad case
       of results/screen-cases.csv is rejected at tt, and so is the pad-leak case of seq_tb.
   * - 2.2
     - The macro bench screened only a good part, so comparators stuck in their window would
       still give pass = 1 on every row.
     - high
     - The macro bench repeats the screen with the output window wholly above and wholly below
       the output reading, and prints pass = 1 only when the good screen passes and both moved
       screens are rejected.
     - macro bench (rows main_typ, main, screen, screen_mm).
   * - 2.3
     - A DC meter with a metre of coax (100 to 200 pF) slows VDET so much that a fixed settle
       count samples a dead output tap while it still reads high.
     - high
     - The sequencer holds the output tap until START is pulsed again, so the tester samples
       only after its own meter has settled. The datasheet states the allowed VDET load.
     - macro bench pulses START after the output reading has settled. The slow-meter case of
       results/screen-cases.csv passes with 150 pF and the longer waits, and seq_tb holds a
       slow-meter case.
   * - 2.4
     - With CLK stopped, TEST low did not clear DONE, PASS or the parked output tap, so a later
       screen started from the old result.
     - medium
     - TEST low resets the state, DONE and PASS flops asynchronously, as RST_N does, with a
       synchronised release.
     - rtl/lna_seq.sv carries the fix, and the stopped-clock case of seq_tb shows it.

4. Review of the First Cut
==========================

The first cut was read as netlists, benches and records, and its benches were run at the locked
corners. The findings below were accepted, and the table gives the fix in this tree and the test
or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 38 7 25 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - The tt sweep's IM3 read -93.6 dBm at -40 dBm and -95.2 dBm at -35 dBm, then rose 24 and
       22 dB per 5 dB step. The iip3 row read +3.40 dBm on that null while the small-signal
       intercept was about -5 dBm, and a cubic model cannot agree within 1 dB with a figure
       taken on a null.
     - high
     - The opposing term came from the triode of the drain load (design note 1.10). The triode
       is now L 1 um and a fifth of the load, so the follower's compressive term dominates.
     - ``make iip3`` on the extracted core accepted at tt (IM3 slope 3.10 dB/dB, spread
       0.85 dB), ss (3.09, 0.82 dB) and ff (3.11, 0.94 dB), results/iip3-tt.csv, iip3-ss.csv
       and iip3-ff.csv. The ss_cold sweep is rejected by a spread of 1.32 dB (design note
       1.12) and stands in signoff/pending. Row iip3 at every corner, and row model_iip3,
       where the cubic model agrees with a two-tone run at every corner.
   * - C2
     - The input reading at -25 dBm was 20.9 mV at tt and 3.2 to 3.7 mV at ss_cold, and VDET
       rested on the difference of two mirrored currents, so the rest point moved with supply,
       temperature and mismatch (0.15 V between samples) and left the comparators' range.
     - high
     - The tap path rests at VSS and reaches the square-law cell through a coupling capacitor
       common to both taps. A ratio-8 pair over RB makes the detector current, so the full
       scale is a resistor ratio times Ut. VDET is one chain of copies from VDD with nothing
       subtracted. A follower holds the comparator load one VGS below the pair drain, so the
       pairs take inputs up to VDD (design notes 2.8 to 2.14). The plan was reviewed again
       (section 5).
     - det_gain, screen, det_gain_mm and screen_mm in ``signoff run signoff/lna.toml`` on the
       extracted lna_rf. det_gain reads 0.30 dB at tt and 0.48 dB at ss there, after the
       repairs of design notes 2.15 to 2.17. det and macro at six crossings in
       results/crossings.csv.
   * - C3
     - benches/power.sp took figures from @m device probes, which fail on an extracted netlist,
       where devices are renumbered.
     - medium
     - Power comes from the supply current and the IBIAS pin alone.
     - power bench on the extracted lna_rf in ``signoff run signoff/lna.toml``, 18.13 mW at tt.
   * - C4
     - Cin (63 um), the drain and output DC blocks (70 um), the supply bypass (80 um) and the
       hold capacitor (45 um) exceeded the 30 um that the kit's MIM generator draws, and LVS
       merges only equal units.
     - medium
     - Each is written as repeated unit instances of the drawn size (design note 5.1).
     - LVS of lna_rf in ``signoff run signoff/lna_rf.toml``, matched with 166 devices.

5. Review of the Detector Plan
==============================

The redesigned detector and comparator input stage changed the architecture of the test path,
so its plan was given to one reviewer together with the specification alone. The reviewer worked
the cases by hand and with single-device ngspice decks on the kit's models. The table gives each
finding and what the circuit in this tree does about it.

.. list-table::
   :header-rows: 1
   :widths: 5 38 7 25 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - D1
     - The planned resistive level shift in the comparator load shifts the wrong way. At ss,
       -40 C and 1.62 V the pfet diode needs 1.36 V, the pair drains sit at 0.03 V and the
       pairs have no input range at VDET of 1.15 to 1.2 V.
     - high
     - The load gate is held one VGS below the pair drain by a source follower, so the pairs
       take inputs up to VDD (design note 2.10).
     - screen at every corner and screen_mm in ``signoff run signoff/lna.toml``. A unit deck of
       the comparator range at nine corners was run while designing and is not committed.
   * - D2
     - Charge at a tap make. With 100 kohm on the switch node, the detector current was still
       0.55 to 0.84 percent off 150 ns after a make, which reads 2.7 to 3.8 mV low out of 16 mV.
     - high
     - The switch node and the detector gate are restored through 10 kohm (13 ns against the
       coupling capacitor). No reset switch was added. On the extracted core the wider switches
       leave the gate a few tens of uV off for about 200 ns, which is about 1 mV at VDET, so the
       tester waits 400 ns after each tap make and the det bench 500 ns (design note 2.16).
     - tap-change cases at ss_cold and ff in results/screen-cases.csv, which print the
       residue and the least distance of VDET from the good windows while sampling.
   * - D3
     - Noise at VDET. About 1.4 mV rms up to 1 GHz at tt with 12 pF, so 5 mV of overdrive less
       the offset is 2.8 sigma. The plan had no cap_mim_m3_1 filter on the output.
     - medium
     - Partly fixed. A 0.46 pF cap_mim_m3_1 filter now holds VDET on the core (design note
       2.15), but the noise bandwidth is still set by RL with the meter and the comparator gates.
       The det_noise bench gives 1.31 mV rms at tt and 1.37 mV at ss on the extracted core
       (1 kHz to 3 GHz), most of it the square-law cell's shot noise through the copies. At ss
       the input reading of 5.1 mV is 1.4 mV inside the lower window edge, about one sigma, so a
       single comparator decision at ss can fail a good part. Raising RL and cutting the copy
       ratio by the same factor would narrow the bandwidth at the same full scale, at the cost
       of a slower VDET. This is not done.
     - det_noise bench in ``signoff run signoff/lna.toml`` at every corner (printed, no row).
   * - D4
     - A 150 pF meter gives 380 ns on VDET, so a fixed settle count of 80 ns would pass a low-gain
       part, and power-up takes 3.3 us.
     - medium
     - None needed in the circuit. The sequencer holds at each tap until the tester pulses
       START, so the tester's own wait sets the settling.
     - slow-meter case of ``make cases`` (results/screen-cases.csv), with the tester's waits
       lengthened for the slower meter and the run allowed 90 minutes.
   * - D5
     - The switch resistance is highest at ss and 85 C, which the plan did not check, the
       crossings were optional, and six samples cannot show a 3-sigma rest point.
     - low
     - The det bench runs at every locked corner, and the crossings and the 30-sample records
       run on the extracted lna_rf.
     - results/crossings.csv, with det_gain met at every crossing, and
       results/mismatch-det-tt.csv, 30 of 30 samples within 0.45 dB, and
       results/mismatch-macro-ss.csv, 30 of 30 screens passed at ss with the present screen.

The reviewer found holding the conversion gain over process (within 0.05 dB), its temperature
drift (+1.07 and -0.83 dB), the gate-to-pad ratio (0.78 to 0.80 across corners), the offset of
the input pairs (0.28 mV sigma from the kit's matching coefficients), zero current in normal mode,
and the start-up of the ratio pair, which is forced by its reference current.

6. Review of the Drawn Core
===========================

The drawn and extracted core was read as netlists, layout script, GDS, benches and records by
three reviewers side by side (circuit, layout and extraction, verification), and its benches
were run on a scratch copy. Figures marked as estimates are hand calculations from the drawn
widths and the kit's sheet values. Every finding below was accepted. E3, E4, E5, E12 and the
layout half of E11 are answered by the redrawn lna_rf (design notes 5.20 to 5.32). What that
drawing still leaves open stands in signoff/pending. The table gives each finding with its failing case,
severity, fix and the test or run that answers it.

.. list-table::
   :header-rows: 1
   :widths: 5 38 7 25 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - E1
     - Over the 30-sample record at ss the input reading lies 1.20 to 2.33 mV inside the near
       edge of its window, while .noise gives 1.37 mV rms at VDET (1 kHz to 3 GHz), and the
       sequencer rejects a part on one sample out of window. A single decision then rejects
       10 to 20 % of good parts (estimate). The rows hold only because ngspice transients
       carry no noise.
     - high
     - The noise bandwidth ahead of the decision is narrowed and the sequencer decides each tap
       by majority over several samples, so that the window distance is at least 4 sigma of
       the noise at the decision point at every corner.
     - RC of 0.15 us on each comparator input, the thresholds alike, and a majority of three
       samples 0.3 us apart (design note 2.19), and the output tap of 3 cells (design note
       2.26). Row window_sigma on the window bench, met at every corner (8.11 or more) and at
       every crossing of ``make crossings`` (5.92 or more, least at xslow_cold).
       results/mismatch-macro-ss.csv: 30 of 30 samples PASS at ss, the input reading at
       least 2.28 mV inside its window.
   * - E2
     - The gain read at ss is 1.15 to 1.86 dB above the RFOUT gain of the same run, because
       the output change is taken against the input tap's tone-off level 150 ns after the
       tone starts. With the output window's lower edge at exactly 11 dB, a part with 10 dB
       of S21 passes at ss.
     - high
     - Each tap is read against its own tone-off level once the tone has settled, and the
       lower edge is guarded by the largest read error left.
     - Each tap read against its own tone-off level, waits from the window bench's settling,
       and the output window's lower edge at 12.3 dB (design notes 4.5 and 4.6). Screen cases
       s21_10db_tt and s21_10db_ss in results/screen-cases.csv.
   * - E3
     - M1's bias replica XM1R is a one-finger island at the end of the bias row in its own
       ring, not a finger of M1's row, and the buffer's reference XMR stands apart from the
       55-finger sink. Diffusion-length stress alone can move a replica's threshold by tens
       of mV against its original (estimate), and the extraction carries no sa or sb, so no
       simulation sees it.
     - high
     - XM1R is drawn inside M1's diffusion between dummy fingers, and XMR inside the sink row.
     - Closed by the redraw. XM1R is two 2.5 um fingers in M1's upper row between dummy
       fingers DM1R_left and DM1R_right, and XMR is a finger of the sink's own row between its
       last finger and dummy DXMR, as ``make layout`` prints them. LVS matches in ``signoff run
       signoff/lna_rf.toml`` (design note 5.21).
   * - E4
     - M1's gate is fed through single via cuts, 0.23 um metal 1 bars and poly contacted at
       one end, about 20 ohm at the gate (estimate) against a 50 ohm source. That adds
       roughly 0.4 dB of NF, which the capacitance-only extraction cannot show. M1's source
       strap carries more than the kit's metal 2 current density.
     - high
     - Wide gate straps fed from both ends, poly contacted at both ends, via arrays and a wide
       SRC strap. The gate and source resistances are computed in a design note and kept
       below 2 ohm and 0.2 ohm.
     - Answered by the next layout revision, with the design note, DRC and LVS. Pending as
       layout_v2. Design note 5.20 gives 1.11 ohm at the gate (22.8 ohm before the redraw)
       and 0.47 ohm at the source, 0.175 ohm above the li (1.29 and 1.00 ohm before). The gate
       costs 0.12 dB of NF at tt and 0.14 dB at ss (screen cases gate_r1p5).
   * - E5
     - The follower's 5.5 mA passes a single via4 cut (2.2 times the kit's limit) and
       undersized via2 and via3 arrays, and its VSS return drops about 24 mV from the sink's
       sources to the VSS pin (estimate). The extraction shows neither.
     - high
     - Via arrays sized to the kit's current limits at 90 C, and a wide VSS strap with the
       sink and its reference on one star point.
     - Answered by the next layout revision, with a design note giving the current per via
       and per um at each drop. Pending as layout_v2. With the sink at 68 copies the follower
       carries 6.8 mA. Design note 5.20 gives every path: each is at 0.58 of its limit or
       less, the highest being the first of the ten via4 cuts where the VDD spine meets XCV
       (seven paths above their limits before, one via4 at 2.72 times), and the VSS return
       drops 3.8 to 4.0 mV (21.6 to 37.6 mV before).
   * - E6
     - layout/fingers.py joins fingers with m, but the kit scales mismatch by
       1/sqrt(l*w*mult) and m does not set mult. Each joined device then draws one finger's
       mismatch, M1's 9.5 times too large, and neither mismatch row nor either 30-sample
       record measures the real circuit.
     - medium
     - Join fingers with nf into one device of the summed width, or set mult beside m, and
       refuse a parameter that the joiner would drop.
     - Closed. layout/fingers.py writes mult beside m and refuses parameters that it would
       drop, and tests/test_fingers.py compares the flat fingers with the joined line over
       100 fixed-seed samples (design note 5.19).
   * - E7
     - The comparator's inner loop (MF1 through M3) rang at -40 C and was damped with 3.6 pF,
       but no bench shows its stability, and with VDET resting near 0.67 V at ss (estimate)
       the tail of the input pair keeps about 0.1 V.
     - medium
     - A comparator bench at the starved operating point prints the ringing after an input
       step and the tail's headroom at every corner.
     - cmp bench at every corner with rows comparator_loop (overshoot) and
       comparator_headroom. The pairs are now low-threshold devices with their body on the
       tail (design note 2.21).
   * - E8
     - The IIP3 sweep at ss_cold is rejected with a spread of 1.32 dB, and the open record was
       missing from signoff/pending. At -25 dBm per tone the follower swings 69 % of its
       class-A current, while 2.9 mW of the power limit is unused.
     - medium
     - More sink current within 21 mW at tt, then the sweep again.
     - Open (pending row iip3_sweep_ss_cold). The sink now holds 68 copies (6.8 mA, 20.44 mW
       at tt), and results/iip3-ss_cold.csv holds the sweep, rejected at a spread of 1.03 dB
       (design note 1.15).
   * - E9
     - No test pins the sweep's rules, so a spread limit of 2 dB, or a slope rule with only
       its lower bound, passes every test.
     - medium
     - Cases on both sides of each bound.
     - tests/test_sweep.py. IM3 slopes of 2.68 and 3.32 dB/dB are refused by the slope rule
       alone and 2.72 and 3.28 dB/dB accepted, and a spread of 1.03 dB is refused and one of
       0.97 dB accepted. A spread limit of 2 dB, or a slope rule with either bound alone,
       fails these tests.
   * - E10
     - lna/records.py judged each sample against the locked limits itself and ignored
       signoff's exit status. A voided run still prints its figures, so it could be recorded
       as met.
     - medium
     - Each sample takes signoff's own verdict from its console and spec/values.csv, and a
       record is failed unless signoff exits 0 and passes every sample (design note 3.5).
     - tests/test_records.py. A stub signoff that exits 1 or 2, a voided sample and an
       outside count that disagrees with signoff's each give a failed record, and a voided or
       unmeasured case run is recorded as failed to run.
   * - E11
     - K fell from 19.5 to 3.1 at tt after extraction. The top row of the tap array alternates
       PAD and RFOUT cells, whose metal 4 bars lie 0.8 um apart, a reverse path around the
       cascode. No bench has a ground bond wire.
     - medium
     - PAD is separated and shielded from RFOUT in the array. The least K is recorded with its
       frequency in both modes, and sp and sp_test run with a bond coil in series with VSS as
       a screen case.
     - Bench half: sp and sp_test print k_min_ghz beside k_min, and cases stability and
       vss_coil of ``make cases`` record both modes at tt, ss, ss_cold and ff in
       results/screen-cases.csv. Layout half: the redraw keeps the PAD cells of the tap strips
       apart from the RFOUT cells with a grounded bar and grounded plates between them. On the
       redrawn core (``make cases`` on commit 29405b7) K without the coil is least at 4.42 (ff,
       test mode) near 1.2 GHz, against 1.51 before between 18 and 49 MHz. With a 1 nH coil K
       is -0.26 to -0.35 near 0.67 GHz at every corner (-0.33 to -0.42 before) and abs(Delta)
       reaches 1.21, a miss that stands in signoff/pending as vss_bond_stability (design notes
       1.16 to 1.22).
   * - E12
     - The coil and supply ports sit 45 to 160 um inside the 331 x 346 um macro and 44 % of
       its area is empty, so Lg, Ls and the drain coil need leads of up to 0.12 nH that no
       bench holds.
     - medium
     - A floorplan with the RF ports on the edges (PAD and LGA, GATE and SRC beside a VSS
       pin, DRN and VDD together, RFOUT opposite) and the detector and bypass in the free
       space.
     - Closed by the redraw. Every port lies on an edge (0.0 um, printed by ``make layout``):
       PAD, LGA, GATE, SRC and VSS on the left, DRN and VDD on the top, RFOUT on the right and
       the bias and detector ports on the bottom, in 314.1 x 313.6 um (98,511 um2 against
       114,390 um2). DRC and LVS pass in ``signoff run signoff/lna_rf.toml`` and the locked
       rows in ``signoff run signoff/lna.toml`` (design note 5.21). The layout script is still
       1315 lines, which stands in signoff/pending.
   * - E13
     - The input window is absolute (the characterised tt reading of -7.3 mV, +/- 3 dB), but
       the extracted input reading moves from -4.3 to -12.5 mV between two points inside the
       specification's ranges, 4.6 dB of the 6 dB window. At the fast, hot, low-supply end
       (xfast_hot) the macro bench's inside_in_mv is 0.78 mV, about half a sigma of the VDET
       noise of E1. The level rests on parasitic capacitance at the tap's switch node
       (-16.7 mV on the schematic at tt), so on the schematic the good part fails the screen
       at tt.
     - high
     - The input reading's spread over PVT is narrowed (a tap ratio set by drawn capacitance
       well above the switch node's parasitics, or a conversion gain that tracks), or the
       input window is widened only as far as the 25 ohm pad-leak case is still rejected, so
       that the window's budget of PVT spread, mismatch and noise closes with 4 sigma.
     - Input window widened to +/- 4.2 dB, the 25 ohm pad leak still rejected at tt (design note
       2.22). Row window_sigma at every corner and crossing. The spread is not narrowed, so a
       25 ohm pad leak is rejected only where the good part reads about -9 mV or less (case
       leaky_pad at tt in results/screen-cases.csv).
