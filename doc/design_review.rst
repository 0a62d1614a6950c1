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
     - screen row (macro bench). LVS of lna_rf is not run yet because the layout is not drawn.
   * - R3
     - With a fixed tap constant the gain read drifted with corner, because Re(Zin) tracks wT
       and the tap ratio moved with the MIM corner against the detector node.
     - high
     - Both taps present N unit MIM cells to the detector, the output tap as a Cs/Cp divider,
       so K_tap is a unit count. Re(Zin) is held to 50 +/- 7 ohm.
     - det bench prints the pad term, the tap term and gain_err_db. Only tt has been run so
       far. The crossings are not run yet.
   * - R4
     - An unselected tap rested at 0 V, so making it stepped the detector gate and VDET far
       beyond the settle time, and a grounded tap added NF at the pad.
     - medium
     - An unselected tap is open at both series switches with its middle node held at VBD.
     - Not covered yet. The tap-change transient at ss_cold and ff and the NF comparison with
       and without the taps are still to be run.
   * - R5
     - The screen assumed a 50 ohm load at RFOUT without saying so, and the output tap could
       not be read by the tester.
     - medium
     - RFOUT is terminated in 50 ohm on the load board, and the sequencer parks at the output
       tap after DONE while TEST is high.
     - macro bench terminates RFOUT and reads the parked output tap. The seq_tb case is not
       built yet.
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
       on a line boundary and mid-line). The step-halving record is not run yet.
   * - R8
     - Taps and DET_EN changed only on clock edges, so with the clock stopped a dropped TEST
       left the detector on, power-up without a clock left DET_EN unknown, and the only break
       state powered the detector down.
     - medium
     - TEST gates DET_EN, SEL_IN and SEL_OUT after the flops, RST_N is asynchronous, and
       SEL_IN and SEL_OUT are separate with a powered break state.
     - rtl/lna_seq.sv carries the fix and the macro bench runs it. The seq_tb cases are not
       built yet.
   * - R9
     - Fault 1 with Ls at half value left S11 inside its limit, and fault 2 as a missing bias
       bypass moved IIP3 by hundredths of a dB.
     - medium
     - Fault 1 is Lg at half value. Fault 2 is RB written 100 times too small.
     - Fault 1 is a [[fault]] entry on row s11. Planted once on the schematic, it moved S11 at
       tt from -25.05 to -8.40 dB (sp bench). Fault 2 comes with the model.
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
     - Not covered yet. The crossings are run after the corners close.
   * - R12
     - IIP3 was not split between core and follower, and the follower alone refers to about
       0 dBm at the input.
     - medium
     - The budget carries core and follower terms. The follower may sit in a deep n-well with
       its body tied to its source.
     - iip3 bench records DRN beside RFOUT. The fast-crossing run is not done yet.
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
     - macro bench sets the input window from the characterised reading. A leaky-pad part is
       not simulated yet.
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
     - macro bench pulses START after the output reading has settled. A 150 pF meter run is
       not done yet.
   * - 2.4
     - With CLK stopped, TEST low did not clear DONE, PASS or the parked output tap, so a later
       screen started from the old result.
     - medium
     - TEST low resets the state, DONE and PASS flops asynchronously, as RST_N does, with a
       synchronised release.
     - rtl/lna_seq.sv carries the fix. The stopped-clock sequence belongs to seq_tb, which is
       not built yet.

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
       1.12). Row iip3 at every corner. Row model_iip3 arrives with the model.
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
       results/mismatch-det-tt.csv, 30 of 30 samples within 0.74 dB, and
       results/mismatch-macro-ss.csv, 30 of 30 screens passed at ss.

The reviewer found holding the conversion gain over process (within 0.05 dB), its temperature
drift (+1.07 and -0.83 dB), the gate-to-pad ratio (0.78 to 0.80 across corners), the offset of
the input pairs (0.28 mV sigma from the kit's matching coefficients), zero current in normal mode,
and the start-up of the ratio pair, which is forced by its reference current.
