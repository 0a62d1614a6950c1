=========================
LNA Macro Design Notes
=========================

Each entry below is a failure met while the first cut was built, with its cause and fix. The
figures come from schematic runs at tt unless an entry says otherwise.

1. RF Chain
===========

1.1 Coil loss would not parse
   The series resistor of spice/coils.spice was written with ``pi``, which ngspice does not
   know as a parameter. The value is now written out as 2*3.14159265*2.44e9*l/10.

1.2 Re(Zin) levelled off near 45 ohm
   The input reactance grew more negative as Ls grew, and Re(Zin) stayed near 45 ohm, because
   body effect and the loss of Ls act through gm/(j*w*Cgs). Ls was swept and Lg solved by
   simulation instead of by the wT*Ls formula. Zin is now 52.0 - j3.1 ohm at 2.44 GHz.

1.3 Noise figure of 3.7 dB with 0.8 pF of added Cgs
   The channel noise of M1 grows with (w/wT)^2, and NF rose about 0.5 dB for each 0.25 pF of
   added gate-source capacitance. The added capacitor was cut to 0.25 pF, which gives NF of
   2.48 dB while IIP3 stays far above its limit.

1.4 Drain resonance off the band
   The drain node carries about 0.37 pF, so an Ld of 5.4 nH tuned it to 3.8 GHz. Ld is now
   10 nH, which puts the low-Q peak at 2.24 GHz and keeps the band flat.

1.5 Core current 4.23 mA instead of 4.5 mA
   The DC drop across the loss of Ls (about 7 mV) at the source of M1, and a drain-voltage
   difference in the mirror, lowered the copy. The replica feed was widened to 53 uA, which
   gives 4.41 mA.

1.6 VBD branch at 1.18 uA instead of 0.5 uA
   A 0.5 um wide pfet copied about twice its width ratio. The branch device now has L of 2.2
   um and carries 0.49 uA.

1.7 Noise figure of the source alone read 0.39 dB high
   ngspice 45 takes a resistor's ``temp`` instance parameter as an offset from 27 C, whatever
   ``.temp`` says, so temp=16.85 gave 317 K. The source resistor of benches/noise.sp is now
   noiseless and its 290 K noise is added in the NF expression, so the source sits at 290 K
   at every corner.

1.8 Transient abort at the start of the two-tone run
   An iip3 run at ss_cold, and later the -25 dBm step of ``make iip3 CORNER=tt``, stopped with
   "timestep too small" on SEL_IN at 40 fs. Both tones started at t = 0 with a non-zero slope,
   under the tight tolerances that the IIP3 record needs. The tones now start 1 ns after the
   operating point, which cleared the abort and gave the same IIP3 as a run with relaxed
   tolerances (-4.73 dBm at -25 dBm). The mechanism on SEL_IN was not analysed further.

1.9 IIP3 at -35 dBm lies near an IM3 null
   The recorded sweeps from -40 to -25 dBm were rejected at tt (IIP3 from -4.91 to +3.40 dBm,
   spread 8.30 dB) and at ss (IM3 slope 3.64 dB/dB, spread 7.98 dB). The IM3 products of the core
   and of the follower partly cancel near -35 dBm, so the one-point figure of the iip3 row is
   flattered there. The DRN column of a tt record, read while the core was designed, gave
   -5.37 dBm for the core alone. It was not read again on that circuit. Entry 1.10 gives the
   cause and the fix.

1.10 Triode drain load made the opposing IM3 term
   The IM3 at RFOUT was split into the part that arrives through DRN and the follower's own part,
   from the phases of the two-tone records. The core's part was expansive (IIP3 at DRN -7.8 to
   -1.8 dBm over the sweep, rising about 2 dB per dB), and the follower's was compressive (-4.7 to
   -6.4 dBm), 170 to 176 degrees apart, so the two cancelled near -35 dBm. With a linear resistor
   in place of the triode of the drain load the core alone read a flat +3.2 dBm. The triode sits
   at VDS 0, where source and drain swap every half cycle and velocity saturation gives an odd
   V*|V| term. The triode is now L 1 um and 21 ohm, a fifth of a 120 ohm branch, with its own
   gate filter from VCAS. S21 fell about 2.7 dB, to 13.8 dB at tt, and ``make iip3`` is accepted
   at tt (spread 0.88 dB) and ss (0.85 dB).

1.11 Follower short of its IIP3 budget
   At tt and -35 dBm the follower's own term refers to -2.69 dBm at the input, against a budget of
   0 dBm, while the core at DRN reads +1.25 dBm. A wider follower (W 300, -3.36 dBm) and a longer
   one (L 0.18, -2.93 dBm) were worse, and 57 sink copies gained 0.25 dB at 18.49 mW. More current
   is the only lever left, and the power target leaves none, so the follower stays as it is. The
   macro's IIP3 at -35 dBm is -3.57 dBm at tt on the schematic and -4.54 dBm on the extracted
   core, inside the stretch row by 0.46 dB.

1.12 Sweep at ss_cold rejected by 0.32 dB
   On the extracted core, ``make iip3 CORNER=ss_cold`` gives an IM3 slope of 3.15 dB/dB and a
   spread of 1.32 dB (1.17 dB on the schematic), most of it at the -25 dBm step. The IIP3 falls
   0.18, 0.29 and 0.85 dB per 5 dB step, about three times per step, which is a fifth-order
   term rather than noise, and without the -25 dBm step the spread would be 0.47 dB. Both the
   core at DRN and the follower's own term fall there, and the follower sets the level. The
   sink keeps 0.47 V above its saturation voltage, and a follower of W 150 did not reduce the
   spread on the schematic. At that point the follower swung 69 % of its 5.5 mA at -25 dBm per
   tone. Note 1.15 gives the sweep after the sink current was raised.

1.13 Scratch decks and signoff's ngspice setting
   A scratch deck of the same netlist run without ``ngbehavior=hsa`` gave 10.97 mA of supply
   current where signoff's run gave 10.03 mA. A scratch deck must set it as signoff does.

1.14 Run folders of parallel signoff calls
   ``signoff sim`` takes every core of its CPU affinity by default, and two calls of the same bench
   share one run folder, so the results of two corners were lost. Sweeps run one call at a time
   with ``-j`` set.

1.15 Sweep at ss_cold still rejected with more sink current
   The sink now holds 68 copies of the 100 uA reference (6.8 mA) in place of 55, in
   spice/lna_buf.spice and layout/lna_rf.tcl alike, and at -25 dBm per tone the follower swings
   about 57 % of its current (estimate from the output tones). On the extracted core the power bench gives 20.44 mW at tt, 0.56 mW
   inside the limit, and 69 copies would leave less than 0.5 mW. ``make iip3 CORNER=ss_cold``
   gives a spread of 1.06 dB (IIP3 -3.63 to -4.70 dBm, IM3 slope 3.13 dB/dB), against 1.32 dB
   before, so the sweep is still rejected. The core sets most of what is left: in the records of
   a first layout with 67 copies the IIP3 at DRN fell by 0.71 dB from -40 to -25 dBm, and the
   output by 1.08 dB. Two-step sweeps (-40 and -25 dBm) on edited copies of the extraction with 67 copies
   gave 1.07 dB with a follower of W 150 and 1.08 dB with W 250, and 1.8 or 3.6 pF more on VBS
   moved the spread by less than 0.05 dB. The record stays open in signoff/pending. Note that
   the follower's 6.8 mA still passes the single via4 cut of review finding E5, 2.7 times the
   kit's limit, until the follower's vias are redrawn (pending row layout_v2).
   With the output tap of 3 cells on RFOUT (note 2.26) ``make iip3 CORNER=ss_cold JOBS=1``
   gives a spread of 1.03 dB (IIP3 -3.78 to -4.82 dBm, IM3 slope 3.12 dB/dB), still rejected.
   The recorded attempts are 55 copies (1.32 dB), 67 copies (1.08 dB), follower widths of 150
   and 250 on 67 copies (1.07 and 1.08 dB), 68 copies (1.06 dB) and 68 copies with the present
   tap (1.03 dB). The spread fell about 0.02 dB a copy, so about 70 copies would be needed,
   with 0.2 mW of the power limit left at tt and the core's own 0.7 dB unchanged.

   The locked rows on the new extraction, from ``signoff sim signoff/lna.toml sp sp_test noise
   iip3 p1db power det --corner tt,ss -j 2``, are given below. Every row is met.

   ==============================  =================  ======================
   Row                             tt                 ss
   ==============================  =================  ======================
   s21                             14.14 dB           14.87 dB
   s11                             -21.22 dB          -25.61 dB
   nf                              2.70 dB            3.35 dB
   iip3, -35 dBm per tone          -3.04 dBm          -4.64 dBm
   k_normal, k_test                2.73, 2.74         3.34, 3.31
   delta_normal, delta_test        0.9923, 0.9923     0.9926, 0.9926
   det_gain                        0.31 dB            0.51 dB
   det_gain_mm, six samples        0.23 to 0.50 dB    0.45 to 0.67 dB
   power                           20.44 mW           18.03 mW, not judged
   p1db (stretch)                  -14.08 dBm         -14.99 dBm
   ==============================  =================  ======================

   K falls as the follower's current rises. sp and sp_test at ff give 1.80 and 1.85, against
   2.07 and 2.12 with 55 copies, and ``make iip3 CORNER=tt``, ``ss`` and ``ff`` are accepted
   with spreads of 0.69, 0.72 and 0.78 dB.

1.16 Unstable with a ground bond wire
   The sp and sp_test benches tie the macro's VSS to the board ground. With a 1 nH bond wire
   (the lumped coil, Q of 10) in series with VSS (case vss_coil of ``make cases``), the
   extracted macro misses both stability rows at every locked corner in both modes. With the
   follower at 6.8 mA, K falls to -0.37 to -0.44 between 0.63 and 0.68 GHz and abs(Delta)
   reaches 3.2 to 14.3. At tt in normal mode abs(S22) peaks at 5.3 and abs(S11) at 3.3 near
   3.1 GHz, where S21 peaks at 23 dB, and in band S21 drops to 10.8 dB and S11 rises to
   -5.2 dB. Every return of the chip, Ls, the follower's sink, the supply bypass and the pad
   capacitance, shares the one wire, so the output stage sees an inductive ground. Scratch
   runs of the same case at tt (not recorded) show that returning Ls on its own to the board
   ground still leaves abs(S22) at 2.0, and that the common inductance must stay near 0.2 nH
   or less (K 1.21 at 0.2 nH, 2.25 at 0.1 nH). The 0.66 GHz mode is the supply and ground
   coils resonating with the on-chip bypass (2 nH against about 25 pF): a scratch run with
   3 ohm and 100 pF in series from VDD to the macro's VSS moved the least K to 3.09 GHz, where
   it still reads -0.11. The fix belongs to the floorplan of the next layout revision (several
   VSS bonds or a down-bond, Ls and the sink on separate returns, a damped bypass), so the case
   stands as a miss in results/screen-cases.csv and in signoff/pending (vss_bond_stability).
   With the output tap of 3 cells on RFOUT (note 2.26) ``make cases`` gives K of -0.33 to
   -0.42 between 0.64 and 0.69 GHz, abs(Delta) of 0.99 at tt and ss and up to 1.20 at ss_cold
   and ff, in-band S21 of 11.56 to 12.70 dB and S11 of -9.31 to -8.58 dB. The S-parameter peaks
   near 3.1 GHz above come from the record before and were not read again.

1.17 Baseline of the ground-bond case
   The stability figures of the extracted macro with VSS on the board ground (cases
   stability_*) and with the 1 nH coil in series with VSS (cases vss_coil_*) come from
   results/screen-cases.csv, made by ``make cases`` on commit 12bbdeb. This tree has the same
   product files. ``signoff sim signoff/lna.toml sp`` and ``sp_test`` at the four corners
   (``--samples 0``) gave the board-ground figures again, and the case gave its figures again
   in sp at tt through signoff and at the other corners in the scratch copies of note 1.18, so
   no case was recorded anew. The table gives the least K with its frequency and the greatest
   abs(Delta), test mode at the worse tap.

   =========  ======  =====================  ============  ======================  ============
   Corner     Mode    K, board ground        abs(Delta)    K, 1 nH on VSS          abs(Delta)
   =========  ======  =====================  ============  ======================  ============
   tt         normal  2.336 at 0.022 GHz     0.9923        -0.375 at 0.676 GHz     0.9926
   tt         test    2.331 at 0.041 GHz     0.9922        -0.418 at 0.676 GHz     0.9926
   ss         normal  2.872 at 0.018 GHz     0.9926        -0.372 at 0.646 GHz     0.9929
   ss         test    2.817 at 0.035 GHz     0.9925        -0.407 at 0.646 GHz     0.9928
   ss_cold    normal  2.127 at 0.020 GHz     0.9923        -0.334 at 0.638 GHz     1.060
   ss_cold    test    2.089 at 0.038 GHz     0.9922        -0.359 at 0.638 GHz     1.112
   ff         normal  1.507 at 0.027 GHz     0.9917        -0.349 at 0.692 GHz     1.123
   ff         test    1.552 at 0.049 GHz     0.9917        -0.398 at 0.692 GHz     1.197
   =========  ======  =====================  ============  ======================  ============

   On the board ground abs(Delta) peaks at 10 MHz, where abs(S11) and abs(S22) both approach 1
   behind the DC blocks. With the coil in normal mode it peaks at 3.67 GHz at ss_cold and at
   0.85 GHz at ff. In-band S21 with the coil is 11.56 to 12.70 dB and S11 -9.31 to -8.58 dB.

1.18 Mechanism of the ground-bond modes
   The scratch runs of notes 1.18 to 1.21 are ngspice on copies of the decks that
   ``signoff sim`` wrote for the extracted core (build/base), with the case coil and each
   change edited into the deck and into the flat extracted netlist. An unedited copy gives the
   recorded figures to the last digit. Devices added by an edit carry no extracted wiring. The
   table gives the least K in normal mode at tt for single changes to the case.

   ===============================================  ======================  ===========
   Change to the case (1 nH, Q 10, on VSS)          Least K                 abs(Delta)
   ===============================================  ======================  ===========
   none                                             -0.375 at 0.676 GHz     0.9926
   case coil 2 nH                                   -1.154 at 0.556 GHz     1.324
   case coil 0.5 nH                                 0.142 at 0.776 GHz      0.9924
   case coil 0.3 nH                                 0.652 at 0.851 GHz      0.9924
   case coil 0.2 nH                                 1.278 at 0.912 GHz      0.9923
   case coil 0.1 nH                                 1.705 at 10 GHz         0.9923
   bench supply coil 0 (VDD pin on the source)      -3.401 at 0.989 GHz     0.9927
   bench supply coil 0.5 nH                         -0.869 at 0.776 GHz     1.045
   bypass doubled to 32 units                       -0.083 at 0.495 GHz     0.9926
   bypass removed                                   -0.135 at 1.95 GHz      8.04
   Ls returned to the board ground                  -0.120 at 3.13 GHz      0.9923
   sink source on the board ground                  -0.368 at 0.668 GHz     0.9927
   CPI and CPO on the board ground                  -0.277 at 0.684 GHz     0.9926
   Ls, M1 and M2 bodies on the board ground         0.451 at 3.20 GHz       0.9923
   every return but bypass and detector on board    0.481 at 3.35 GHz       0.9923
   ===============================================  ======================  ===========

   The 0.64 to 0.69 GHz mode is a parallel resonance of the VSS node. The case coil sits in
   parallel with the path through the on-chip bypass (about 25 pF of MIM and 1.4 pF of wiring)
   and the bench's own 1 nH supply coil, which resonate near 0.69 GHz. The mode moves with the
   bypass and with either coil as that sum predicts. It acts through M1. Ls returns to the
   resonant node, which looks capacitive above resonance, and a capacitive source
   degeneration gives M1 a negative input resistance. Returning Ls alone to the board ground
   removes the mode, while moving the follower's sink changes nothing, because the sink is a
   current source and the follower's signal current flows through its drain from VDD.
   With the low mode gone a second one remains between 3 and 6 GHz. The follower's output
   current is drawn from VDD, which the bypass ties to VSS, so it returns through the VSS coil,
   and M1's and M2's bodies, CPI and the gate-bias capacitor XCB on the same node bring that
   voltage into the input loop. Note that an ideal supply at the VDD pin makes the low mode
   worse, not better.

1.19 Attempt 1: damped supply bypass
   Each of the 16 bypass units got one res_high_po bar of 5.73 um by 2.2 um (197 ohm at tt,
   the bar of XRD1 in lna_core) in series on its VSS side, 12.3 ohm for the whole bypass.
   The resonance of note 1.18 has a characteristic impedance near 8.7 ohm, and ideal-resistor
   sweeps of 3 to 20 ohm over all 16 units gave least K of 0.24 to 0.32 at tt, so the bar was
   taken for its known layout. With 6 ohm on 8 units the low mode stayed (K 0.02 at
   0.69 GHz), and on 12 units K reached the same 4 GHz limit (0.21). With the bars the low
   mode no longer sets the least K at any corner, but the second mode stays near 4 GHz. At tt
   the case gives K of 0.321 at 3.89 GHz in normal mode and 0.035 at 3.98 GHz in test mode.
   The worst corner is ff, with K of -0.165 at 4.17 GHz in test mode at the input tap, and
   abs(Delta) rises to 1.152 at ss_cold. On the board ground at tt, where
   VDD keeps no undamped bypass against the bench's 1 nH supply coil, S21 falls by 0.91 dB to
   13.20 dB. Damping alone does not reach the case.
   The change would add 16 resistors and 16 inner nets to spice/lna_rf.spice and 16 bars
   beside the bypass array in the layout. The port list stays.

1.20 Attempt 2: separate ground pin for the output side
   A VSSO pin beside RFOUT took the sink's source, CPO and 4 bypass units from VDD, and the
   other 12 units each got 3 of the bars of note 1.19 in parallel (65.8 ohm, 5.5 ohm in all)
   to VSS. The case gives VSS and VSSO 1 nH each. At tt the least K is 0.788 at 0.767 GHz in
   normal mode and 0.723 at 3.63 GHz in test mode. The worst corner is ff, with 0.521 at
   0.750 GHz in normal mode and 0.405 at 3.89 GHz in test mode at the input tap. abs(Delta)
   stays below 0.993. Ls still returns to the VSS coil with 12 bypass units on it, so the low
   mode stays in normal mode, and the follower's drain still draws from VDD, which those units
   tie to VSS.
   The change would add VSSO to the ports of lna_rf, lna_buf and lna and to every bench's
   XDUT line, 12 resistors of 3 bars each, and a pin with its own bond at RFOUT.

1.21 Attempt 3: input ground pin and output supply pair
   The macro gets three ground pins and a second supply pin, and each ground pin gets its own
   1 nH in the case. The table gives what each pin returns.

   ======  ===========================================================================
   Pin     Returns
   ======  ===========================================================================
   VSSI    Ls, the bodies of M1 and M2, CPI and XCB (VB1)
   VSS     the load, bias, detector and comparators, and 4 bypass units from VDD, each
           in series with one bar of note 1.19 (49 ohm in all)
   VDDO    the follower's drain, fed from the supply through its own 1 nH coil
   VSSO    the sink's source, CPO and 12 bypass units from VDDO
   ======  ===========================================================================

   The follower's output current then returns through the VSSO and VDDO bonds rather than
   through VSS or VSSI. Scratch sweeps of the same split set the core bypass. 8 units with 4,
   2 and 1 bars gave K of 0.68, 0.83 and 1.05 in test mode at ff, and 4 units with one bar
   1.12. A split without VDDO (follower drain on VDD, 4 units to VSSO, the other 12 damped)
   gave 1.16 at tt but 0.77 at ss_cold. The table gives the case with this split at every
   corner.

   =========  ======  ======================  ============
   Corner     Mode    Least K                 abs(Delta)
   =========  ======  ======================  ============
   tt         normal  1.206 at 10 GHz         0.9922
   tt         test    1.153 at 10 GHz         0.9921
   ss         normal  1.202 at 10 GHz         0.9926
   ss         test    1.059 at 6.68 GHz       0.9925
   ss_cold    normal  1.170 at 10 GHz         0.9923
   ss_cold    test    1.067 at 6.76 GHz       0.9922
   ff         normal  1.199 at 10 GHz         0.9916
   ff         test    1.120 at 10 GHz         0.9916
   =========  ======  ======================  ============

   Every corner meets both rows, and the worst is ss in test mode at the output tap. Several
   corners find their least K at the 10 GHz end of the sweep. In-band S21 in the case falls to
   10.28 to 11.12 dB, because the VSSI bond adds to Ls. The margin rests on the VSSI bond.
   At ss_cold in test mode 1.5 nH on every ground pin gives 0.29, 1.5 nH on VSSI alone 0.33,
   on VSS or VSSO alone 1.10 and 1.12, and 0.5 nH on VSSI 1.24. Keeping the bodies of M1 and
   M2 on VSS gives K of 1.14 or more at tt, ss_cold and ff, but in-band S21 of 7.6 to 8.0 dB in
   the case.
   The change would add VSSI, VDDO and VSSO to the ports of lna_rf and lna, a body pin to
   lna_core, VDDO and VSSO to lna_buf, a VSSI pin to lna_bias for XCB, and the new pins to
   every bench's XDUT line, with VDDO fed like VDD. In the layout VSSI is the VSS pin beside
   GATE and SRC, the core VSS pin goes with DRN and VDD, and VDDO and VSSO flank RFOUT with the
   follower and 12 bypass units beside them. The substrate taps of M1 and M2 go to VSSI in a
   region drawn over 81/53, because Magic otherwise joins two grounds that both tap the
   substrate. The scratch model takes the bond wires without mutual inductance and the
   substrate as separate nets.

1.22 Cost on the board ground and recommendation
   The locked rows were run at tt on the board ground with each attempt (new ground pins on
   the board ground, VDDO through its own 1 nH coil). The table gives them beside the present
   extraction.

   =======================  ===========  ===========  ===========  ===========
   Row at tt                Present      Attempt 1    Attempt 2    Attempt 3
   =======================  ===========  ===========  ===========  ===========
   s21                      14.11 dB     13.20 dB     13.97 dB     13.52 dB
   s11                      -21.41 dB    -20.80 dB    -20.96 dB    -22.21 dB
   nf                       2.696 dB     2.737 dB     2.695 dB     2.749 dB
   k_normal                 2.336        2.336        2.336        2.074
   k_test                   2.331        2.331        2.331        2.074
   power                    20.44 mW     20.44 mW     20.44 mW     20.47 mW
   case, worst least K      -0.418       -0.165       0.405        1.059
   =======================  ===========  ===========  ===========  ===========

   With attempt 3 on the board ground the least K at ss, ss_cold and ff is 2.547, 1.834 and
   1.273 (1.507 before), the last at 28 MHz, and S21 at ff is 13.12 dB.
   Attempt 3 is the fix to build into the redraw, because it is the only one that meets the
   case at every corner in both modes, and it costs 0.59 dB of S21 and 0.05 dB of NF at tt.
   The VSSI pin should carry two bonds or a down-bond, because its inductance sets the margin.
   The case patch must then put its 1 nH on each of VSSI, VSS and VSSO. The redraw's
   extraction must be run through the case again before vss_bond_stability is closed, since
   the figures above come from edited copies of the present extraction.

2. Detector and Comparator
==========================

2.1 No common-mode room with pfet input pairs
   The first comparator had pfet input pairs, but pfet_01v8 needs about 1.15 V of VSG at 5 uA
   and L of 2 um, which left no room for VDET. One device of W 120 um also found no model bin,
   because the bins stop at 100 um of total width. The pairs are now nfets with their tail from
   VBC, and no single device is wider than 100 um.

2.2 Floating tap node stepped the detector gate
   In normal mode the capacitor side of each tap floated at a leakage-defined voltage, so a make
   stepped the detector gate by -0.44 V and VDET by about 0.5 V. A 0.1 Mohm res_high_po across
   the first series switch now holds that node at the middle node, so a make moves no charge.

2.3 Shunt-switch charge on VBD
   Charge from the shunt switches recovered over hundreds of ns through the 0.5 uA VBD diode
   with the tap capacitors on it. VDET moves about 30 mV per mV of gate bias, so readings
   drifted and came out with the wrong sign. The detector gate now sits on 5 kohm to a local
   replica bias fed from a copy of VBD held on 4 pF while DET_EN is high.

2.4 Held bias undefined at DC
   A DC solution taken with DET_EN already high let the held node float to 0.04 V, and the
   detector stayed off. 1 Mohm of res_high_po across the hold switch defines the node, with a
   4 us time constant.

2.5 Hold step at DET_EN rise
   The replica mirror coupled +1.2 mV onto the held node at 1.98 V, and its decay drifted VDET by
   3 mV, so the gain read was off by 0.6 to 1.1 dB at 1.62 and 1.98 V. A dummy device couples
   the opposite edge into the held node, which leaves a step of 0.2 mV or less and a gain
   error of 0.3 dB or less.

2.6 Slow comparator decision
   The comparator took about 210 ns at 2 mV of overdrive, because its first-stage output swung
   from rail to rail on a 10 uA tail. Back-to-back clamp devices, a 30 uA tail and a smaller
   second stage bring it to 54 and 74 ns.

2.7 Small reading at -25 dBm
   dV at -25 dBm was 6.5 mV. The series-switch resistance against the gate-node capacitance lost
   about 40 percent of the swing, and the comparator range held VDET_off near 0.8 V. The switches
   are now 8 um wide, the detector 12 um, the unit cells 6 um, and a fixed sink lets the tone
   term run on 0.43 mA while VDET rests at 0.73 V. dV is now 20.9 mV at the input tap.

2.8 Tap switches at the gate bias
   With the tap path resting at the detector's gate bias, the series switches saw VDD less
   about 0.5 V with body effect. Their resistance ran from 585 ohm at ss_cold to 64 ohm at ff,
   and the gate amplitude against the pad from 0.50 to 0.83, which moved the reading 4.6 dB. The
   switch path now rests at VSS and reaches the square-law cell through a coupling capacitor of
   16 unit cells that is common to both taps.

2.9 Rest point on a difference of two currents
   VDET rested on 0.43 mA of pfet copies less 0.22 mA of nfet sinks in 3.5 kohm, and mismatch
   moved it about 0.15 V. The output is now one chain of copies (x10 in pfets, x18 in nfets)
   into RL from VDD, with nothing subtracted, and the detector current comes from a ratio-8 pair
   over RB, so the full scale is a resistor ratio times Ut and half of the square law's
   temperature term cancels.

2.10 No common-mode room at 1.62 V and -40 C
   A diode-connected pfet load needs 1.36 V there, which left the pair drains at 0.26 V. The load
   gate is now held one VGS below the pair drain by a source follower, so the pairs take inputs
   up to VDD. A resistive level shift was also considered, and it shifts the wrong way.

2.11 Slow restore of the switch node
   SW held by 100 kohm drifted VDET by 1.7 mV between taps, and a 20 kohm gate resistor settled
   too slowly, because VDET moves about 20 mV per mV of gate bias. Both are now 10 kohm.

2.12 Slow power-up
   Wider comparator bias devices put 3.8 pF on the 5 uA VBC node, and start-up took 570 ns. The
   original widths were restored, the detector branch was raised to 3.3 uA, and the follower
   branches run 20 uA. VDET now settles 450 to 500 ns after TEST.

2.13 Follower loop of the comparator oscillated
   At ss_cold, with one side of the pair starved, D1 rang by 45 mV with a period near 30 ns and
   moved VDET by 0.4 mV. 3.6 pF on D1 damps it.

2.14 Tone reading cut short
   A tester wait of 100 ns after the tone read the input tap 3 mV low at ss_cold. The tone now has
   its own wait (ttone, 150 ns), apart from the tap settle time (tset, now 400 ns, note 2.16).

2.15 No output filter capacitor
   The redesigned detector had no cap_mim_m3_1 filter on VDET. Six 6 um cells from VDET to VSS
   (0.46 pF) now stand in the bottom row of the tap array, so VDET is filtered on the core
   whatever the meter and the comparators add. They do not set the noise bandwidth, which the
   meter's 10 pF and the comparator gates still set (design review, finding D3). The extra row
   took a fifth VBL bypass cell at its one column with no free line, and lna_rf grew to
   331 x 346 um.

2.16 First reading after a tap change
   On the extracted core, det_gain read 1.65 dB at tt and 5.87 dB at ss, almost all of it at
   -30 dBm. The output tap's tone-off reading was taken 230 ns after the tap change, while VDET
   was still 1 to 1.3 mV low. The switch charge moves SW by 4 mV, SW and the square-law gate
   recover with about 40 ns, and 40 uV left at the gate is about 1 mV at VDET. The det bench now
   waits 500 ns in every segment, and the macro bench waits 400 ns after each tap is made (tset).

2.17 Tap loss on the extracted core
   Extraction added about 150 fF to SW and the square-law gate, and the 70 ohm tap switches with
   that load lost 3.6 dB of the input tone at the gate. The output tap lost 0.5 dB less than the
   input tap at tt and 1.0 dB less at ss, because the two taps' source impedances differ and the
   switch resistance rises at ss. The tap switches and their dummies are now twice as wide, which
   brings the difference to 0.3 dB at tt and 0.6 dB at ss in an AC run of the extracted core.

2.18 Comparator sampled before it turned over
   On the extracted core a part with a 25 ohm pad leak read 1.78 mV at the input tap, 1.7 mV
   outside the input window, and still passed, and the good part failed at the xfast_cold_rc
   crossing with VDET 0.4 to 1.2 mV inside the window's deep edge. The tester set the window
   10 ns before START, and the sequencer samples 60 to 140 ns after START, while a comparator
   takes 140 ns to turn over at 1.7 mV of overdrive and 200 ns at 0.2 mV. The tester now waits
   300 ns (tcmp) between setting the input window and START. With it the leaky part is rejected
   at tt and the good part passes at every locked corner on the extracted core.

2.19 Single decisions inside the noise
   .noise gave 1.31 mV rms at VDET from 1 kHz to 3 GHz at tt (det_noise bench, extracted core),
   mostly flicker noise of the square-law device XMD (about half the power from 100 kHz to
   10 MHz) and of its replica XMR, while the sequencer failed a part on any one of four samples
   taken within 80 ns. Each comparator input now sits behind its own 30 kohm and 3.7 pF (about
   0.15 us with the pair's gate), the thresholds alike, and the sequencer decides each tap by
   the majority of three samples 0.3 us apart. The window bench gives the noise across the pair
   in the decision band and the distance of each reading to its window edges (README, tester
   procedure).

2.20 Filter charge held VDET up at power-up
   With the input filters in place, VDET came within 1 % of dV of its tone-off level only
   1.86 us after DET_EN rose (window bench at tt), against about 0.7 us before, because the
   filter capacitors rest at VDD while the detector is off and discharge into VDET through RL.
   A pfet across each filter resistor now stays on for about 0.8 us after DET_EN rises (FAST,
   DET_EN through 300 kohm and 3.8 pF), and VDET is within 14 uV of its level 1 us after DET_EN
   at tt (a transient of the window bench's deck without the tone). At ss_cold the pfet alone
   was too weak and left the filtered input 26 mV above VDET when it opened, so each switch is
   now a transmission gate (pfet W 8, nfet W 4).

2.21 Comparator tail below saturation at ss
   The cmp bench put the tail XMT 57 mV below its saturation voltage at ss, where VDET rests at
   0.738 V and the thresholds sit 20 mV lower. In an operating-point run at ss with a 0.72 V
   common mode, a low-threshold pair on VSS left 30 mV and a regular pair with its body on the
   tail 36 mV. The pairs are now nfet_01v8_lvt with their body on the tail, in an isolated
   p-well, and the cmp bench gives 78 mV at ss.

2.22 Input window against the spread of the reading
   The input reading of the extracted core runs from -4.3 to -12.5 mV over the crossings, 4.6 dB
   of the 6 dB input window, and the shallow edge lay 0.78 mV from the reading at xfast_hot. The
   window is now the characterised reading +/- 4.2 dB (-2.77 to -19.2 mV), which puts its
   shallow edge halfway in dB between the smallest good reading and the 25 ohm pad-leak case
   (-1.78 mV at tt). The spread itself, set by the parasitics of the tap switch node, is not
   narrowed. A 25 ohm leak reads about -3.0 mV at the fast cold crossing, scaled from tt, which
   lies inside the wider window, so the leak case is rejected only where the good part reads
   about -9 mV or less.

2.23 Threshold step lifted the filtered VDET at ss_cold
   The good part failed at ss_cold (macro bench, PASS 0 with both filtered readings 5 mV
   inside their windows). The tester's thresholds start at VDD - 0.78 V, 0.13 V below VDET
   there, and setting the input window stepped them past VDET. The step turned the upper
   comparator's pair over and lifted its filtered VDET (VDH) by about 12 mV through the pair,
   and VDH then relaxed with about 0.45 us instead of 0.15 us, because the first stage's gain
   multiplies the gate-drain capacitance of the pair. VDH was still 13 mV above VDET at START,
   BELOW_HI rose only for the last sample, and the majority failed. The tester now sets the
   input window a first time 600 ns after TEST, while the filters are still bypassed, so the
   final window moves the thresholds by a few mV.

2.24 Output window edge at the low-gain crossings
   The window bench at the crossings first gave 2.29 at xslow_cold and 3.66 at xfast_hot, with
   the follower at 5.5 mA, both at the lower edge of the output window, where the gain read
   lay 0.83 and 1.47 dB above 12.3 dB (0.86 and 1.16 mV over 376 and 316 uV rms). With the
   follower at 6.8 mA, ``make crossings`` gives 2.80 at xslow_cold (gain read 13.30 dB, 1.05 mV
   over 376 uV) and 4.31 at xfast_hot. The guard band of 1.3 dB takes the room, and most of it
   is the detector's own read error, which reads the gain 0.7 dB (tt) to 1.0 dB (ss) high in
   the settled window bench. The lever is a smaller spread of the read error, less noise at
   the decision or a larger reading; note 2.26 takes the last.

2.25 Operating point of normal mode through the transient fallback
   In the CI run of commit 34728ea signoff noted that the iip3 bench at ss_cold and ff and the
   p1db bench at tt, ss_cold and ff found their operating point only after gmin stepping had
   failed, through ngspice's transient fallback. The comparator pair's body sits on TAIL, which
   floats while DET_EN is low, so normal mode left a well floating. With the body on VSS the
   iip3 bench at ff converged by gmin stepping, which located it. XTD now holds TAIL at VSS
   while DENB is high. The iip3 and p1db benches at tt, ss_cold and ff then converge without the
   fallback (IIP3 -2.331 dBm at ff against -2.291 dBm through it), and the cmp and window benches
   at ss and ss_cold give the same figures as before, because XTD is off in test mode.

2.26 Output reading small against the detector noise
   With 2 of the output tap's 11 cells from RFOUT the output reading at xslow_cold was
   -5.15 mV against -7.29 mV at the input tap, and the output window's lower edge lay 1.05 mV
   from it, 2.80 times the 376 uV rms at the comparator input (note 2.24). A .noise run at that
   point, split by device, put half of the noise power in the square-law cell XMD (shot and
   flicker noise in about equal parts), the rest mostly in the replica XMR, the output diode
   XNO, the diode XMPD and the gate resistor RG. Flicker noise made 230 uV of it, and that part
   does not fall when the comparator filter and the programme are slowed together: scratch
   .noise runs with the filter's time constant 2 and 3 times longer, and the band's low end
   moved with tdecide, gave 332 and 307 uV. A square-law cell 4 times wider at 4 times the
   current gave 235 uV, but its gate loaded the coupling capacitor and the input reading fell
   from 7.20 to 4.76 mV in a scratch transient, so the ratio did not improve.
   The output tap now takes 3 of its 11 cells from RFOUT and 8 to VSS (K_tap 11.29 dB), so
   the detector still sees 11 cells at either tap and the output reading is 2.25 times larger
   against the same noise. A scratch window run at xslow_cold on the extraction with one cell
   moved gave 4.57 at the 12.3 dB edge (gain read 13.06 dB, 1.71 mV over 375 uV). The output
   tap now runs about 2 dB above the input tap at the nominal gain, where the detector expands
   a little: the macro bench reads the gain 0.59, 0.80, 0.29 and 0.32 dB above its own RFOUT
   gain at tt, ss, ss_cold and ff, against 0.54, 0.78, 0.23 and 0.27 dB before, so the guard
   band stays at 1.3 dB (note 4.6). In normal mode RFOUT carries 2.18 cells through the tap
   (168 fF) against 1.64 (126 fF) before.
   ``make crossings`` on the new extraction gives window_sigma 5.92 at xslow_cold (gain read
   13.25 dB, 2.22 mV over 376 uV), 5.99 at xfs, 7.11 at xfast_hot, 7.79 at xsf and 24 at the
   two fast cold crossings, and the window bench 8.11 (ss) to 21.35 (ss_cold) at the corners.
   The added load lowered the least K without a bond wire from 1.80 to 1.51 at ff
   (results/screen-cases.csv) and to 1.33 at xfast_cold_rc.

3. Measurement
==============

3.1 IIP3 sweep on a changing circuit
   A tt sweep gave an IM3 slope of 1.92 dB/dB and 8 dB of IIP3 spread, and the sweep code
   rejected it. The records came from circuits that changed between steps. Later step-halving,
   later-window and tighter-tolerance runs at -30 dBm agreed within 0.08 dB.

3.2 Stale record measured in the sweep
   When a step's record was missing, the sweep fell back to the same folder and measured an
   old file. A missing or stale step now returns no record and is refused, and a test covers it.

3.3 Noise under the IM3 products
   The test case with noise 30 dB under the IM3 products read -5.21 dBm against -5.0 dBm,
   because such noise really moves the products by up to 0.3 dB. The test tolerance is 0.3 dB.

3.4 Record names refused after the options
   ``make mismatch RECORDS=macro-ss`` stopped at once with an argument error, because the
   Makefile passes the names after ``--jobs`` and the parser took them only before it. The
   records script now reads names on either side of its options, and a test covers it.

3.5 Voided runs recorded as met
   lna/records.py read each sample's figures from its run.log and compared them with the
   limits. ngspice goes on after an error and still prints the figure lines, while signoff
   voids the run and leaves the whole row out of spec/values.csv, so such a sample was
   recorded as a pass. Each sample's verdict now comes from signoff's console and
   values.csv, and a record is failed unless signoff exits 0 and passes every sample.

3.6 Running some cases wiped the others
   ``make cases RECORDS=...`` rewrote results/screen-cases.csv with the chosen cases alone. The
   rows of the cases that were not run are now kept from the record before.

4. Macro Bench
==============

4.1 One Icarus image per ngspice run
   A second d_cosim instance of the same image stops with "This VVP simulation has already
   run and can not be reused", and a second transient after ``reset`` leaves the sequencer at
   the end of the first run. The good screen and both moved-window screens therefore run in
   sequence in one transient, and the tester sets its windows at ``stop`` points with
   ``alter`` and ``resume``.

4.2 Detector powered down between screens
   With DET_EN gated by the synchronised reset, restarting a screen with RST_N powered the
   detector down and VDET had to settle from zero, which did not fit the 3 us limit. DET_EN now
   follows TEST alone, so the detector stays powered with both taps open while RST_N is low.

4.3 Control-section syntax
   Braces are not expanded in the control section, and ``>`` and ``<`` are output
   redirections there. Bench values reach the control section through ``.csparam``, and
   comparisons use ``gt`` and ``lt``.

4.4 VDET read before the detector had powered up
   The first screen read VDET_off 210 ns after TEST rose, when VDET was still at 0.30 V of its
   0.71 V, so the input window sat far below the reading and the good part failed. The tester
   now waits 400 ns after TEST before its first reading, and its thresholds start near VDET so
   that the first window step kicks VDET little through the comparator pairs.

4.5 Readings taken before VDET settled
   The earlier programme read the input tap 150 ns after the tone and took the output change
   against the input tap's tone-off level, and its gain read at ss came out 1.15 to 1.86 dB
   above the RFOUT gain of the same run (30-sample record). The window bench now prints, for
   each step, the time after which VDET stays within 1 % of dV of its final level (extracted
   core, 20 ps step). Its figures are given in the README (tester procedure). The waits follow
   the slowest corner: 1350 ns after TEST (1312 ns at ss_cold, where the fast-settle delay is
   longest), 700 ns after each tone for the tester's tone-on reading, and 550 ns after a tap
   make (545 ns at ss), and each tap is read against its own tone-off level. At ss the output
   tap's tone settles in 724 ns, so its tone-on reading at 700 ns, which enters only the
   reported gain read, is about 1.1 % of dV short. Note 4.9 changed how the bench judges
   settling, and the README gives the present figures.

4.6 Read error left and the guard band
   With those waits the macro bench reads the gain 0.54, 0.78, 0.23 and 0.27 dB above its own
   RFOUT gain at tt, ss, ss_cold and ff. The window bench, with every level settled, reads
   0.71 dB above it at tt and 0.99 dB at ss, so the error is the detector's own (tap term and
   square law) rather than settling. Mismatch adds up to 0.44 dB (the 30-sample det record with the fingers
   joined with m alone, 0.74 dB worst against 0.30 dB nominal; made again with mult it reads
   0.42 dB against 0.23 dB). The lower edge of the output window is 11 dB raised
   by 0.78 + 0.44 dB, rounded up to 12.3 dB.
   With the output tap of 3 cells (note 2.26) the macro bench reads 0.59, 0.80, 0.29 and
   0.32 dB above its RFOUT gain at the four corners, the 30-sample macro record at ss 0.51 to
   0.99 dB (0.80 dB nominal), and the 30-sample det record at tt 0.45 dB at worst against
   0.28 dB nominal. The guard of 1.3 dB holds them, and the edge stays at 12.3 dB.

4.7 Step limit of the screen transients
   The window bench at tt with a step limit of 20 ps read dV of -7.670 and -6.531 mV at the two
   taps, against -7.676 and -6.577 mV with 10 ps, a gain read 0.03 dB lower, in 3.3 min
   against 5.5 min. The window and macro benches take 20 ps.

4.8 Macro run time with majority decisions
   The first programme with majority decisions (five samples 0.4 us apart, 0.2 us filters,
   1 us filter wait) ran to 7.3 us and took 19.3 min a corner, three runs side by side, against
   about 12 min for the earlier programme of three single-sample screens. The bench now runs
   one screen of 4.8 us with three samples 0.3 us apart, 0.15 us filters and a 0.75 us filter
   wait, and takes 7 min a corner. The two screens with the output window moved above and below
   the reading are left out of the bench. Rejection is shown by the cases of seq_tb on the RTL
   and by the leaky-pad and s21_10db screen cases on the extracted core outside CI.

4.9 Settling judged on VDET's carrier ripple
   With the output tap of 3 cells the window bench printed the tone at the output tap as
   settling in 778 ns at tt and 800 ns, the end of its segment, at ss, xfs, xsf and xfast_hot,
   past the 700 ns wait. A scratch copy of the xfs run printed the ripple of VDET over the
   segment's last 30 ns as 128 uV peak to peak, against a band of 48 uV (1 % of dV at the input
   tap), so raw VDET never stayed inside it, while VDET averaged over 10 ns settled in 516 ns
   and lay 8.7 uV from its final level at 700 ns. The bench now judges the tester's reading,
   VDET averaged over tavg (30 ns) before each instant, against 1 % of each tap's own dV, which
   is 0.04 dB of gain read at either tap. A first run with the input tap's dV for both taps gave
   563 ns for the tap make at ss, past the 550 ns wait, because the output tap's band was then
   2.6 times narrower than 0.04 dB of its own reading. With each tap's own dV the figures are
   those of the README (at most 1036 ns after TEST, 497 ns after a tone and 450 ns after a tap
   make), inside the tester's waits of 1350, 700 and 550 ns.

4.10 Tap ratio written in three benches and the model
   The output tap's count of cells from RFOUT stood in spice/lna_det.spice, in det.sp (ncs), in
   tester.inc (ktap) and in lna/model.py, besides the layout script, and nothing held them
   together when one cell moved (note 2.26). The benches now take ncells, ncs and ktap from
   benches/taps.inc, and tests/test_taps.py counts the unit cells of lna_det.spice at each tap
   against taps.inc and the model's TAP_CELLS and TAP_SERIES, and refuses a bench that sets the
   ratio itself.

5. Layout
=========

The entries below were met while lna_core, lna_bias, lna_buf and the top cell of lna_rf were
drawn by layout/lna_rf.tcl. Each was seen in ``signoff extract`` (LVS) or in a DRC-and-LVS run of
a private kind-analog configuration that holds the blocks as cells.

5.1 MIM capacitors wider than the generator draws
   Cin, the drain and output DC blocks, the supply bypass and the hold capacitor of the detector
   were written as single plates of 45 to 80 um, and the kit's generator stops at 30 um. Each is
   now written as repeated unit instances of the drawn size (21, 23.3, 28 and 22.5 um), with the
   area of the old plate. S21 and S11 at tt moved by less than 0.1 dB.

5.2 Kit guard ring swallowed the follower
   ``sky130::guard_ring`` fills its whole inside with well and sets the cell boundary, so the
   follower lost a device (one nfet in the layout against two in the schematic). Rings are now
   drawn by a procedure of the script.

5.3 Isolated p-well of the follower
   Magic writes NWELL over the whole deep n-well except where p-well is painted, and on reading
   the GDS back it joins the p-well only near a tap. The p-well is now painted, and the body ring
   sits 0.8 um from the diffusion.

5.4 Open MIM top plates
   Units of a 1 x 1 array had no strip out to the top-plate bar, and the array's vertical pitch
   was taken as w + 3.06 um where the generator uses w + 1.6 um. LVS reported open top plates
   and merged units. The strips are drawn and the pitch corrected.

5.5 Vias under a MIM plate
   Vias placed under the MIM layer failed ``capm.8``. Plates are now reached from their free edge.

5.6 Finger pitch of the pfet
   A pfet at L 0.15 um has a finger pitch of 0.44 um against 0.48 um for an nfet, so vias missed
   the stripes (48 to 64 ``via.5a`` errors). The pitch now comes from the device type, and the
   metal 1 of stripes narrower than a via is widened to the via.

5.7 Shorted leads in the bias cell
   nfet and pfet leads that shared a column shorted VB1 to VBC and VBD to VCAS, and pins across
   leads shorted IBIAS to VSS. The two rows keep separate x ranges, and the pins were moved.

5.8 Second GDS write lost the resistor marking
   A second ``gds write`` in one Magic session dropped the high-po marking of a resistor, which
   then extracted as a generic poly resistor. The script writes one GDS that holds every cell.

5.9 Generator's shortest drain-load resistor
   ``sky130_fd_pr__res_high_po_5p73`` at l = 0.5 um, the generator's own minimum, leaves a
   0.01 um sliver that Magic's rules report as ``P+ poly.1a``, while the KLayout deck passes it.
   Lengths of 0.7 um and more are clean, so the 99 ohm drain-load resistor is written as two
   5.73 um bars of 2.2 um in parallel (98.7 ohm at tt).

5.10 Detector larger than its reserved place
   The reserved 100 x 70 um region could not hold 72 unit cells in one array with its dummy
   ring and 400 um of L 1 sinks. The detector is about 124 x 182 um, and lna_rf grew to 331 x
   338 um.

5.11 Floating gate in the bias cell
   LVS reported one pfet more in the layout than in the schematic, because the bias gate line
   stopped at the centre of XPT and left its second finger's gate floating. The line now runs
   over both fingers.

5.12 Snake resistor lengths
   LVS read XRI as L 96.75 um against 100 um, because a snake's heads sit on its end segments.
   The segments are now sized so that the drawn length equals the schematic's.

5.13 Plate contact at a MIM top plate
   A via4 on a top plate left a 0.32 um strip of plate contact, which Magic's rules reported 34
   times as ``via3.1``. The KLayout deck passed it. The via lines were moved clear of the
   contact's edge.

5.14 Triode ring joined only through the substrate
   The ring of the triode in the drain load reached VSS only through the substrate, and LVS still
   matched. It is now joined to the ring of M1 on metal 1.

5.15 Supply short in the core
   A VSS via overlapped the triode's gate lead, and the gate filter's bar overlapped a VDD via
   stack of the bias cell, so LVS reported VDD and VSS shorted. Both were moved.

5.16 Detector reading lost on the extracted core
   With lna_rf's layout key in signoff/lna.toml, the input reading at -25 dBm fell from 17 mV on
   the schematic to 7.0 mV at tt and 4.4 mV at ss, and det_gain read 1.65 dB at tt and 5.87 dB
   at ss. The gain error came from the reading taken too soon after a tap change (note 2.16), and
   the lower reading from the load that extraction adds to the switch node (note 2.17). The
   characterised input reading of the macro bench (dvchar) is now taken from the extracted core.

5.17 Extracted runs passed the 30-minute limit
   Magic writes every finger of a transistor as its own device, 480 in lna_rf against 56 in the
   schematic, and the extracted macro runs took more than 30 minutes at tt, ss and ss_cold.
   layout/fingers.py joins the fingers of each device with m, keeping each finger's width and
   the mean of their drain and source areas, and copies every parasitic capacitor. The kit's
   models take the narrow-width threshold shift from w, so joining the fingers into one wide
   device with nf would move the operating point (VDET rests 28 mV higher at tt), while m keeps
   it. The det bench at tt and ss gave the same readings to 1 uV on both netlists, in 2 min 21 s
   against 11 min 42 s.

5.18 Fault 2 at 0.1 um would not draw
   RB written 100 times too small was first planted as res_high_po_0p35 at 0.1 um in the
   schematic and the layout script. The kit's generator draws at least 0.5 um, so the extraction
   no longer matched the schematic and no row could run on the fault. The planted slip now takes
   the 5.73 um bar of the drain load at 0.6 um (107 ohm against 10.9 kohm at tt), which draws,
   matches LVS and fails row nf (6.60 dB at tt, 7.13 dB at ss on the extracted core).

5.19 Joined fingers drew one finger's mismatch
   The kit draws each transistor's threshold mismatch with a sigma of 1/sqrt(l*w*mult), and m
   does not set mult, so the lines that note 5.17 joined with m alone drew the sigma of one
   finger. M1's 90 fingers carried 9.5 times their own mismatch, and det_gain_mm and the
   30-sample records ran on that netlist. layout/fingers.py now writes mult beside m and refuses
   any instance parameter, or any model outside the 1.8 V family, that the joined line would not
   carry. One device of the summed width with nf was not taken, because the kit's corner and
   mismatch terms of the threshold then take the summed width. In a scratch deck with signoff's
   ngspice setting at ss, eight 5 um fingers at L 0.15 and VGS 0.6 V drew 10.71 uA flat and with
   mult, and 11.26 uA as one 40 um device with nf 8.

   The test in tests/test_fingers.py runs the joiner's own line against its flat fingers in
   ngspice, 100 samples at seed 7, model corner tt. The drain-current sigma is given below.

   ========================================  ======  ===========  ========
   Group                                     Flat    Joined       m alone
   ========================================  ======  ===========  ========
   8 nfet fingers, 5 um, L 0.15, VGS 0.7 V   2.96 %  3.10 %       11.24 %
   6 pfet fingers, 5 um, L 1, VSG 1.2 V      0.99 %  1.02 %       2.58 %
   ========================================  ======  ===========  ========

   The joined drain current equals the flat one within 0.1 % at tt and ss. On the corrected
   extraction, ``signoff sim signoff/lna.toml det --corner tt --samples 6 -j 2`` gave
   det_gain_mm from 0.206 to 0.521 dB (0.295 dB without mismatch), where the first six samples
   of the m-joined record of results/mismatch-det-tt.csv spread from 0.104 to 0.736 dB.

5.20 Resistance and current figures of the layout
   The extraction of lna_rf carries capacitance only, so the resistance of its wiring and the
   current density in its cuts and straps are worked out by hand from the shapes that
   layout/lna_rf.tcl draws. Every figure of this note belongs to the two-row drawing in the
   tree (note 5.21), and the previous column holds the drawing before the redraw, whose script
   is layout/lna_rf.tcl at commit 35c06c8. The redraw was to bring M1's gate resistance below
   2 ohm and its source resistance below 0.2 ohm, and keep every cut and strap inside the kit's
   average current limit at 90 C. layout/resistance.py holds the shapes, named as the layout
   script draws them, and makes the sums, which ``python3 layout/resistance.py`` prints. With
   ``--gds build/layout/lna_rf.gds`` it compares the cut count that Magic's rule gives for 40
   drawn contact rectangles, at least one on every array of every path, with the cuts in the
   GDS of ``make layout``, and every count agreed. Its gate, SRC and VSS arrays add up to the
   counts that the script prints on its "path" lines.

   The kit values are listed below. Sheets, cuts and limits are those of the nom technology LEF
   of sky130_fd_sc_hd, which gives no limit for licon. Poly and the contacts on poly and
   diffusion come from the kit's Magic technology file (libs.tech/magic/sky130A.tech, section
   extract, style ngspice: "resist (allpolynonres)/active 48200", "contact pc,xpc 152000" and
   "contact ndc,nsc 185000", in milliohm). The ngspice model files give the same poly sheet
   (rp1 = 48.2 in libs.tech/ngspice/r+c/res_typical__cap_typical.spice, 53.52 in
   res_high__cap_high.spice).

   =========  ============  =========  =================
   Layer      ohm/sq        ohm a cut  Limit at 90 C
   =========  ============  =========  =================
   poly       48.2
   licon                    152, 185   none given
   li1        12.8
   mcon                     9.3        0.36 mA a cut
   met1       0.125                    2.8 mA/um
   via1                     4.5        0.29 mA a cut
   met2       0.125                    2.8 mA/um
   via2                     3.41       0.48 mA a cut
   met3       0.047                    6.8 mA/um
   via3                     3.41       0.48 mA a cut
   met4       0.047                    6.8 mA/um
   via4                     0.38       2.49 mA a cut
   met5       0.0285                   10.17 mA/um
   =========  ============  =========  =================

   The sums use the following rules.

   * A contact rectangle of side d holds floor((d - 2*b + s)/(c + s)) cuts along that side,
     with Magic's border b, cut c and space s (squares-grid in the cifoutput section). Via 4
     boxes are taken 0.12 um inside the drawn metal, as the script draws them.
   * A finger of width W_f and length L has an effective poly resistance of
     R_sh*W_f/(3*L) when it is contacted at one end and R_sh*W_f/(12*L) at both ends, and the
     fingers are in parallel.
   * A line of r ohm/um fed at one end, whose taps draw currents I_i, has an effective
     resistance of sum(r*dx_j*(I_j/I)^2) over its segments, I_j being the current of segment
     j, which is r*l/3 for many equal taps. Its drop to the furthest tap is sum(r*dx_j*I_j),
     r*l*I/2 for many equal taps.
   * Wiring fed from more than one side is solved as a resistor network with the taps drawing
     their currents, and its effective resistance is the dissipated power over I^2, the same
     weighting as for a line. Metals stitched by via arrays over their whole length are taken
     as one conductor.
   * A strip entering a wider sheet is taken to widen at 45 degrees on each side until it
     fills the sheet, and a metal stitched to the sheet counts where the widening strip has
     reached it. On the SRC sheet a grid solution of the same shapes on 0.4 um cells
     (tests/test_resistance.py), all current entering through the 4 um strip, gives 0.049 ohm,
     as this rule does.
   * A via array fed along a bar from one end is solved as a ladder of bar, cuts and the
     metal above, and the cut nearest the feed is listed beside the mean.
   * The current per cut is I/n and per um of strap I/w, and the ratio is taken against the
     limit. A via array is taken as one node over its own span, and a strap is measured to
     the near edge of the array that it feeds. A bar drained by a via array over its whole
     length carries its current across its length and is not listed.

   The currents are those of tt on the extracted core of the previous drawing. ``signoff sim
   signoff/lna.toml power --corner tt --samples 0 --out build/sim-power-tt`` gave 11.31 mA of
   supply (20.44 mW). The same deck and extracted cells, run by ngspice outside signoff with an
   operating point in place of the transient and with ngbehavior=hsa as signoff sets it (note
   1.13), gave 4.41 mA in M1 and M2 and 6.77 mA in XMF and XMS. The supply of this drawing
   reads 20.46 mW (note 5.21), so the same currents are kept.

5.20.1 Gate of M1
   M1's gate is fed from the GATE pin on the left edge. Every finger ends on a poly bus at both
   ends, with two poly contacts and one mcon under a 0.66 um metal 1 bar. Via columns at every
   fourth stripe rise to a 0.8 um metal 3 strap over each of the four buses. The straps are fed
   at the left by a metal 4 bar and at the right by a metal 3 bar, which the metal 5 bar over
   the top strap feeds from the pin. Each finger end draws from the nearest column. The parts
   are given below, and the previous column sets each part of the previous drawing beside the
   part that does its work now.

   =========================  ==========================================  =====  ========
   Part                       Drawn shapes                                ohm    Previous
   =========================  ==========================================  =====  ========
   GATE pin, metals 4 and 5   21.3 um from the edge to the left bar,      0.09   1.04
                              metal 4 of 2.96 um beside metal 5 of 5 um
   Left bar and via3          metal 4 of 3.3 um down the four straps,     0.05
                              16 via3 on each strap
   Right feed                 metal 5 of 1.7 um over 45.6 um, via 3 5     0.06
                              over 3.8 x 1.7 um (36 via3, 2 via4), metal
                              3 bar of 3.8 um
   Straps, metal 3            four of 0.8 um, x -23.4 to 22.2, fed at     0.11   4.58
                              both ends
   Via columns                90 columns of one via1 and one via2         0.09   9.07
   Bus bars, metal 1          0.66 um, from each column to its fingers    0.002
   Fingers                    180 in parallel: channel poly 66.9 ohm      0.71   8.14
                              (0.37), two 0.11 um stubs of 35.3 ohm
                              (0.10), two licons and one mcon at each
                              end (0.24)
   Total                                                                  1.11   22.8
   =========================  ==========================================  =====  ========

   The previous drawing's 4.58 ohm are its two metal 1 gate bars and their join, and its 9.07
   ohm the single via stack that fed them. The total is 1.17 ohm at the high poly sheet, so the
   gate is below the 2 ohm target, and 0.71 ohm of it sits in the fingers.

5.20.2 Source of M1
   The even stripes of both rows meet on the SRC bar of metal 2 between the rows, under via2
   over its whole length. Metal 3 and metal 5 run over the bar from the metal 3 sheet of XCGS's
   plate, and metal 4 over its middle with via4 up to metal 5. The source leaves the strap at
   its left end in two ways. Metal 3 enters the sheet at x -27.2, and metal 5 comes down to it
   through a stack of 16 via4 and 144 via3 over the full height of the sheet, left of the gate's
   metal 4 bar. The sheet ends in the SRC pin on the left edge and is lined with metals 4 and 5
   on three sides of XCGS (a column at the pin, a strip below XCGS and the stack), each 0.49 um
   or more from XCGS's GATE plate and the GATE metal 4.

   =====================  ==========================================  =====  ========
   Part                   Drawn shapes                                ohm    Previous
   =====================  ==========================================  =====  ========
   Diffusion contacts     7 licons of 185 ohm on each of 92 stripes   0.29   0.29
   mcon and via1          7 mcons and 7 via1 on each stripe           0.02   0.02
   Stripes                metal 1 and 2 of 0.26 um over 2.5 um,       0.02   0.02
                          metal 2 alone over 2.66 um
   via2                   1080 cuts over the bar                      0.003  0.17
   Strap over the bar     metal 2 and 3 of 4 um, metal 4 from -18.75  0.09   0.61
                          to 18.75 um, metal 5 of 3.5 um, drained at
                          the left end by metal 3 and by metal 5
                          through 16 via4
   Sheet to the pin       metal 3 of 14.54 um over 20.8 um, metals 4  0.04   0.18
                          and 5 at the pin (5.6 um), below XCGS
                          (3.1 and 1.9 um) and in the stack (3.05 um)
   Total above the li                                                 0.175  1.00
   Total                                                              0.47   1.29
   =====================  ==========================================  =====  ========

   Above the li the source is 0.175 ohm, 0.025 ohm inside the 0.2 ohm target. The drawing
   before the lined sheet gave 0.23 ohm (0.11 ohm in the strap and 0.08 ohm in the sheet). In
   all the source is 0.47 ohm, which misses the target by 0.27 ohm. The diffusion contacts fill
   the generator's stripes, so their 0.29 ohm is set by the finger count and width and no strap
   can lower it.

   The lining adds 4.0 fF from SRC to GATE (65.7 to 69.8 fF of wiring), 4.2 fF from SRC to
   VSS (28.9 to 33.1 fF) and 0.04 fF from SRC to MID (121.2 to 121.3 fF) in the extraction of
   ``make extracted``, summed over the wiring capacitors of build/extracted/lna_rf.spice.
   ``signoff sim signoff/lna.toml sp sp_test noise power iip3 --corner tt --samples 0 -j 2``
   on that extraction gave S21 of 13.648 dB, S11 of -25.47 dB, NF of 2.901 dB, K of 10.47
   (normal) and 8.00 (test), 20.46 mW and IIP3 of -3.03 dBm, against 13.668 dB, -25.50 dB,
   2.891 dB, 10.42, 7.96, 20.46 mW and -3.09 dBm before the lining. The extraction holds no
   resistance, so these rows carry the added capacitance and not the lower source resistance.

   The estimate made while drawing gave 1.05 ohm at the gate and 0.18 ohm at the source, because
   it left out the finger poly between the diffusion and each bus (0.10 ohm) at the gate and the
   diffusion contacts and the sheet from the strap to the pin at the source.

5.20.3 Current density
   The table below gives the current per cut and per um of strap on every path of the core and
   of the follower at tt. The stripe rows hold the stripe with two fingers, which carries the
   most, and source and drain stripes are alike. The follower's rows run from the VDD pin over
   XCV's top bar and the metal 5 spine to XMF, and from the sink's sources over the star point
   and the metal 5 trunk to the VSS pin. The previous column gives the ratio of the path that
   did the same work on the previous drawing.

   ==================================  =====  =============  =====  ================  =====  =====  ========
   Path                                Layer  Cuts or width  mA     mA per cut or um  Limit  Ratio  Previous
   ==================================  =====  =============  =====  ================  =====  =====  ========
   M1 stripe, 2 fingers                licon  7              0.049  0.007             none
   M1 stripe, 2 fingers                mcon   7              0.049  0.007             0.36   0.02   0.02
   M1 stripe, 2 fingers                via1   7              0.049  0.007             0.29   0.02   0.02
   M1 stripe, 2 fingers                m2     0.26 um        0.049  0.188             2.8    0.07   0.13
   SRC via2 over the bar               via2   1080           4.41   0.004             0.48   0.01   0.46
   SRC bar, metal 2 at its left end    m2     4 um           0.73   0.181             2.8    0.06   1.10
   SRC metal 3 into the sheet          m3     4 um           2.66   0.664             6.8    0.10   0.16
   SRC stack into the sheet            via3   144            1.75   0.012             0.48   0.03
   SRC stack into the sheet            via4   16             1.75   0.110             2.49   0.04
   SRC via4 column over metal 4        via4   2              0.12   0.061             2.49   0.02
   SRC metal 5                         m5     3.5 um         1.75   0.501             10.17  0.05
   MID lower bar to one end            m2     2.5 um         1.10   0.441             2.8    0.16
   MID join at one bar end             via2   18             1.10   0.061             0.48   0.13
   MID join at one bar end             via3   18             1.10   0.061             0.48   0.13
   MID join, metal 4                   m4     1.2 um         1.10   0.919             6.8    0.14
   MID upper bar outside M2's sources  m2     2.5 um         1.69   0.676             2.8    0.24   0.42
   M2 stripe, 2 fingers                licon  14             0.196  0.014             none
   M2 stripe, 2 fingers                mcon   14             0.196  0.014             0.36   0.04   0.04
   M2 stripe, 2 fingers                via1   15             0.196  0.013             0.29   0.05   0.05
   M2 stripe, 2 fingers                m2     0.26 um        0.196  0.754             2.8    0.27   0.27
   DRN via2 over the bar               via2   318            4.41   0.014             0.48   0.03   0.09
   DRN metal 3 column to the pin       m3     4 um           4.41   1.103             6.8    0.16   0.27
   VDD pin, metal 4 to XCV's bar       m4     2.4 um         6.77   2.821             6.8    0.41
   XCV top bar, metal 4                m4     2.4 um         6.77   2.821             6.8    0.41
   VDD spine's via4 at XCV             via4   10             6.77   0.677             2.49   0.27   2.72
   VDD spine's via4, first cut         via4   1              1.44   1.441             2.49   0.58
   VDD spine, metal 5                  m5     4 um           6.77   1.692             10.17  0.17
   VDD bar to the follower, metal 5    m5     5 um           6.77   1.354             10.17  0.13
   VDD via4 at the follower            via4   6              6.77   1.128             2.49   0.45
   VDD metal 4 below its via4          m4     4 um           6.77   1.692             6.8    0.25
   VDD via3 over XMF's bar             via3   414            6.77   0.016             0.48   0.03   1.57
   VDD via2 over XMF's bar             via2   414            6.77   0.016             0.48   0.03   1.57
   XMF stripe, 2 fingers               licon  14             0.338  0.024             none
   XMF stripe, 2 fingers               mcon   14             0.338  0.024             0.36   0.07   0.07
   XMF stripe, 2 fingers               via1   15             0.338  0.023             0.29   0.08   0.08
   XMF stripe, 2 fingers               m2     0.26 um        0.338  1.302             2.8    0.46   0.46
   OUT via2 over XMF's bar             via2   432            6.77   0.016             0.48   0.03
   OUT metal 3 strap                   m3     19.46 um       6.77   0.348             6.8    0.05   0.12
   OUT via2 over the sink's bar        via2   432            6.77   0.016             0.48   0.03
   XMS OUT bar outside its via2        m2     3.8 um         2.19   0.576             2.8    0.21   0.78
   XMS stripe, 2 fingers               licon  14             0.199  0.014             none
   XMS stripe, 2 fingers               mcon   14             0.199  0.014             0.36   0.04   0.04
   XMS stripe, 2 fingers               via1   15             0.199  0.013             0.29   0.05   0.05
   XMS stripe, 2 fingers               m2     0.26 um        0.199  0.766             2.8    0.27   0.27
   VSS star, via2                      via2   1215           6.77   0.006             0.48   0.01   1.41
   VSS star, via3                      via3   1890           6.77   0.004             0.48   0.01
   VSS star, via4                      via4   66             6.77   0.103             2.49   0.04
   VSS trunk, metal 5                  m5     13.6 um        6.77   0.498             10.17  0.05
   VSS bar to the pin, metal 5         m5     8 um           6.77   0.846             10.17  0.08
   VSS pin stack                       via4   13             6.77   0.521             2.49   0.21
   VSS pin stack                       via3   364            6.77   0.019             0.48   0.04
   VSS pin, metal 3                    m3     3 um           6.77   2.257             6.8    0.33   0.996
   ==================================  =====  =============  =====  ================  =====  =====  ========

   Every path keeps at least 1.5 times its limit in hand. The VDD spine meets XCV's top bar
   through via 4 5 over 16 x 2.4 um from x 194 to 210, which holds 10 via4 cuts at 0.27 of the
   limit on average. The bar brings the current from the left, so the first cut carries 1.44
   mA, 0.58 of the limit, and the last 0.24 mA. The bias and detector currents join the spine
   below that stack and raise these ratios a little. The metal 4 from the VDD pin to XCV's bar
   is 2.4 um, as wide as the bar, at 0.41. Before this the stack held 2 cuts at 1.36 times the
   limit and the pin's metal 4 was 1.2 um at 0.83. Every path of the core is below 0.25, and
   every other path of the follower below 0.5. Of the seven paths of the previous drawing above
   their limits, none has a counterpart above the limit now.

5.20.4 Follower's VSS return
   The follower's VSS return drops as follows at 6.77 mA.

   ==================  ==============================================  ===========
   Step                Drawn shapes                                    mV
   ==================  ==============================================  ===========
   Star point          metals 2 to 5 stitched over the sink's VSS      0 to 0.22
                       bar, 53.98 um, fed from its left end
   Star cuts           1215 via2, 1890 via3 and 66 via4                0.07
   Trunk, metal 5      13.6 um tall, 132.2 um from the star to x 80    1.88
   Bar, metal 5        8 um tall, 57.2 um to the pin's stack           1.38
   Pin stack           364 via3 and 13 via4 over 20.84 x 3 um          0.26
   VSS pin, metal 3    3 um tall, 2 um to the edge                     0.21
   Sink fingers                                                        3.80 to 4.02
   ==================  ==============================================  ===========

   Over the sink's fingers the drop averages 3.94 mV. The previous drawing dropped 21.6 to
   37.6 mV, 32.3 mV on average.

5.20.5 Noise figure of the gate resistance
   The cost in noise figure comes from screen cases that put a plain resistor between the gate
   coil and the GATE pin of lna_rf (tests/cases/gate_1p5ohm.patch and its 2 and 20 ohm
   siblings), so that XCGS and XRB stand behind it as well. The drawn gate of 1.11 ohm is
   rounded up to 1.5 ohm. ``python3 -m lna.records cases --jobs 2 gate_r1p5_tt gate_r1p5_ss``
   ran the noise bench with it on this drawing's extraction (``make extracted``), and
   ``signoff sim signoff/lna.toml noise --corner tt --samples 0 -j 1 --out build/sim-noise-tt``
   and the same at ss gave the 0 ohm row on the same extraction. The 0, 2 and 20 ohm rows of
   results/screen-cases.csv (cases gate_r0, gate_r2 and gate_r20) ran on the previous
   drawing's extraction.

   =================  ===============  ===============  ==================  ==================
   Gate resistance    NF at tt, this   NF at ss, this   NF at tt, previous  NF at ss, previous
   =================  ===============  ===============  ==================  ==================
   0 ohm              2.89 dB          3.62 dB          2.70 dB             3.35 dB
   1.5 ohm            3.01 dB          3.76 dB
   2 ohm                                                2.86 dB             3.53 dB
   20 ohm                                               4.14 dB             4.94 dB
   =================  ===============  ===============  ==================  ==================

   The drawn gate costs 0.12 dB at tt and 0.14 dB at ss, and row nf (at most 4.5 dB) keeps
   0.74 dB at ss. The previous drawing's 22.8 ohm lay beyond the 20 ohm case, which already
   missed row nf at ss.

5.21 Floorplan of the flat drawing
   lna_rf is drawn flat in its top cell by layout/lna_rf.tcl, 314.1 x 313.6 um (98,511 um2),
   with every port on an edge, so that the coils and the bond wires reach the core without
   leads of their own. PAD and LGA sit on the left edge above Cin, and GATE, SRC and VSS beside
   M1. DRN and VDD share the top edge, RFOUT is alone on the right edge, opposite the input,
   and the bias and detector ports stand on the bottom edge under the detector. The detector's
   tap strips keep PAD at the top, then a grounded metal 3 and metal 4 bar and the grounded
   plates of XCP, and the RFOUT cells below them, so that no PAD bar runs beside an RFOUT bar.
   The VSS trunk on metal 5 runs from the VSS pin below M1 to the sink, and only the sink and
   its reference return their current on it. The ports as the script printed them are listed
   below.

   =====================================================  ======  ====================
   Ports                                                  Edge    Distance to the edge
   =====================================================  ======  ====================
   PAD, LGA, GATE, SRC, VSS                               left    0.0 um
   DRN, VDD                                               top     0.0 um
   RFOUT                                                  right   0.0 um
   IBIAS, VBC, VDET, DET_EN, SEL_OUT, SEL_IN              bottom  0.0 um
   =====================================================  ======  ====================

   M1 is 180 fingers of 2.5 um in two mirrored rows of 90. The sources of both rows meet on one
   SRC bar between the rows, and the drains on MID bars above and below, joined on metal 4 at
   both ends of the rows. Every finger is contacted at both ends on a continuous poly bus with
   two rows of poly contacts. Each of the four buses has via columns at every fourth stripe up
   to a 0.8 um metal 3 strap. The straps meet a 3.3 um metal 4 bar at the left end and a 3.8 um
   metal 3 bar at the right end, and a metal 5 bar over the top strap feeds the right end from
   the GATE feed. A substrate tap runs between the rows, because the rows would otherwise lie
   more than 15 um from a tap (LU.2). The replicas stand in the rows of their originals, as
   printed by the script in the table below.

   =======  ============  ======================================  ===================
   Replica  Row           Neighbours                              Finger spacing
   =======  ============  ======================================  ===================
   XM1R     M1, upper     dummy fingers DM1R_left and DM1R_right  1.44 um each side
   XMR      sink XMS      the sink's last finger and dummy DXMR   0.79 um each side
   =======  ============  ======================================  ===================

   The gate and source resistances and the current on every path of this drawing are worked
   out in note 5.20, and the script prints each path's cut counts and narrowest strap on its
   "path" lines.

   The rows at tt on the extraction (``make extracted``, then ``signoff sim signoff/lna.toml sp
   sp_test noise power iip3 --corner tt --samples 0``) are compared below with the extraction of
   the drawing before this one. The first column is the drawing with XCGS at 11 um, the second
   the drawing in the tree, with XCGS at 10 um (note 5.34) and the VDD and SRC straps of note
   5.20.

   ==========  ===============  ===============  ==================  ==========
   Row         XCGS 11 um       This drawing     Previous drawing    Limit
   ==========  ===============  ===============  ==================  ==========
   S21         13.46 dB         13.65 dB         14.11 dB            >= 11 dB
   S11         -22.57 dB        -25.47 dB        -21.41 dB           <= -9 dB
   NF          3.01 dB          2.90 dB          2.70 dB             <= 4.5 dB
   K, normal   11.07            10.47            2.34                >= 1
   IIP3                         -3.03 dBm        -3.15 dBm           >= -10 dBm
   Power       20.46 mW         20.46 mW         20.44 mW            <= 21 mW
   ==========  ===============  ===============  ==================  ==========

   With XCGS at 11 um the 0.65 dB of S21 and 0.31 dB of NF came from the gate's four contact
   buses and their straps, which the extraction gives 180 fF against 66 fF on the previous gate
   (48 fF to MID, 67 fF to SRC and 64 fF to VSS). On the schematic the new finger width moves S21
   by 0.08 dB and NF by less than 0.01 dB. The extraction carries no resistance, so neither
   figure holds the gate resistance, 22.8 ohm on the previous drawing and 1.11 ohm now (note
   5.20), which costs about 1.5 dB and 0.13 dB of NF (screen cases gate_r).

5.22 Plate leads across band A
   The TO plate of XCSO and the SW plate of XCCD were led to their drops at heights inside band
   A, where the port and supply tracks cross the drops, so TO was shorted to SEL_IN and SW to
   VSS. Every bar and plate beside band A now lands on its drop above or below the band.

5.23 Bias rows on one column
   The bias nfet row started at the same x as the pfet row, so the gate lead of XMN and the lead
   of the XPD diode shared a column and IBIAS was shorted to PB. The nfet row now stands left of
   the pfet row, and the IBIAS and VBC port columns were moved clear of XRC's leads, which had
   shorted IBIAS to VSS.

5.24 Resistor leads on a row's rail
   The resistor row after the detector's pfet row took that row's VDD rail for its VDD end,
   where no ring runs, and XRL's VDD end stayed open. Resistor leads now go to their tracks.

5.25 Via 1 grown outward below a band
   On rows below a band the via 1 box of each stripe was taken from the far side of the stripe
   and reached 0.05 um past the diffusion, which gave 1668 met1.2 and 298 via.5a errors. The
   box is now ordered before it is drawn.

5.26 Metal 5 slivers at via 4
   The kit's via 4 grows metal 5 by 0.12 um past its box, which left slivers under 1.6 um
   (met5.1), and the VDD spine ended 0.38 um above the VSS trunk (met5.2). Via 4 boxes are now
   kept 0.12 um inside the metal, and the spine starts 1.8 um above the trunk.

5.27 Floating plate of XCG
   The VSS lead of XCG's bottom plate landed left of the load ring and reached nothing. It now
   lands on the ring's top side.

5.28 Sources of M1 open after the redraw
   XCGS moved left with the wider gate bar, and the SRC strap still began at the old plate
   edge, so the sources of both rows lost the SRC port. The strap now begins at the plate.

5.29 Gate shorted to SRC by a via stack
   The metal 4 of the SRC via stack beside the gate's left bar touched that bar. The stack
   stands 0.45 um clear of it.

5.30 Wide metal 4 at XCGS
   The GATE feed joined XCGS's top-plate bar over a height above 3 um, and the plate's metal 4
   strip then failed met4.5a. The feed's metal 4 stays under 3 um, and metal 5 carries the rest.

5.31 Gate parasitics of the first both-ended draw
   The first draw of the two rows had a 1.0 um via column at every free stripe under 2 um
   straps, SRC metal 5 over the gate straps and the VSS trunk under the lower row. The
   extraction gave the gate 268 fF, and S21 fell to 12.96 dB and NF rose to 3.28 dB at tt. The
   columns now stand at every fourth stripe, 0.56 um tall, under 0.8 um straps, the trunk runs
   below M1, and SRC metal 5 stays over the SRC bar, which brought the gate to 180 fF.

5.32 Failures met before this record
   A reused variable in the gate-strap loop left the SRC strap 1.1 um tall over the gate strap
   and shorted GATE to SRC. The dummy procedure took M1's centre and shorted GATE, SRC and VSS.
   Cin's PAD riser touched the strip bars (PAD to VSS). The DRN run to the follower crossed the
   VSS bridge. XCF's VDET via landed on band B's DET_EN track. Each was fixed by moving the
   shape that crossed.

5.33 Fault 2 did not draw on the redrawn core
   RB written 100 times too small (res_high_po of 5.73 um at 0.6 um) patched both the schematic
   and the resistor table of the redrawn script. The wide short bar then reached the right gate
   strap and the SRC metal, and LVS found GATE shorted to SRC, so the planted copy failed to
   build rather than on row nf. At 2.85 um and 0.55 um, and at 5.73 um and 2.2 or 4 um, it shorted
   as well, and at 5.73 um and 10 um (about 580 ohm) it drew but gave NF of 4.39 dB at ss, inside
   the limit. Fault 2 is now the input pad capacitance written as 15 pF for 150 fF
   (tests/faults/cpi_pf.patch), a slip of 100 times in spice/lna.spice, which row nf catches at every
   corner (17.10 dB at tt, 18.16 dB at ss on the redrawn extraction). At 1.5 pF NF reached only
   4.10 dB at ss. The model bench refuses the planted copy at tt, because its IM3 lies 19.3 dB
   above the spectral floor, while a planted copy of fault 1 (Lg at half value) moved the
   model's gain from 13.780 to 13.417 dB, its NF from 2.834 to 2.770 dB and its IIP3 from -2.952
   to -2.550 dBm at tt.

5.34 Gate-source capacitance of the redrawn gate
   With the gate bus of note 5.31 the extraction gave 67 fF from GATE to SRC, against 28 fF on
   the drawing before, which adds to XCGS. S21 at tt fell from 14.11 to 13.46 dB and NF rose from
   2.70 to 3.01 dB. A sweep of XCGS on the extracted netlist at tt (``signoff sim
   signoff/lna.toml sp noise --corner tt``, 9 to 11 um) gave the best S11 at 10 um, where the plate
   and the wiring together hold the gate-source capacitance of the earlier drawing. XCGS is now
   10 um, and S21 reads 13.67 dB, S11 -25.50 dB and NF 2.89 dB at tt. The remaining 0.44 dB of S21
   comes from the gate's capacitance to MID and VSS.

5.35 Read error after the redraw
   The macro bench on the redrawn core reads the gain 1.11, 1.32, 0.88 and 1.07 dB above its
   RFOUT gain at tt, ss, ss_cold and ff, against 0.59, 0.80, 0.29 and 0.32 dB before, and up to
   1.55 dB at the crossings (xsf). det_gain rose alike, to 1.04 dB at ss. The likely cause, not yet
   checked by a run, is the tap strips, which now keep the PAD cells apart from the RFOUT cells
   with a grounded bar and grounded plates between them and so load the tap nodes otherwise
   than the alternating row did. The guard band of note 4.6, 1.3 dB, no longer covers
   the read error, which stands in signoff/pending (read_error_guard) until the tap ratio or
   the guard band is set again from the redrawn core.

6. Model
========

6.1 Detector reading still settling
   Detector readings held for 80 to 120 ns came out 1 to 3 % short, because VDET settles with a
   30 to 45 ns time constant inside the detector itself, not only against the meter. The model's
   detector run now makes each tap at the operating point, leaves the meter's 10 pF off, and
   takes each level's end value from an exponential fitted to its last 80 ns. k then reads 0.3 %
   below a run that holds each level for 400 ns.

6.2 Pad amplitude in test mode
   The model's gain read first took the PAD amplitude from the normal-mode AC ratio (1.03 of
   the incident wave), but with the input tap made the ratio is 0.99. Both tap ratios now come
   from the detector run itself.

6.3 Detector expands
   The detector law was planned as dV = -k*a^2/(1 + a^2/asat^2), a compression. The fitted
   1/asat^2 is negative at every corner (k rises about 1 % from -30 to -15 dBm), so the model
   carries the signed bend s = 1/asat^2, and the sequencer bench takes the same signed values.

6.4 Single-point noise run
   A .noise run at one frequency stopped the model bench with "indexing a scalar", because a
   one-point sweep gives scalars. The DRN noise run now has three points.

6.5 Stage phases differ from the earlier split
   The model finds the core's and the follower's cubic terms 55.6 degrees apart at the output at
   tt, not the 170 to 176 degrees of note 1.10, which described the circuit before the triode
   fix. The core alone refers to +0.55 dBm and the follower to -3.38 dBm at the input, so the
   follower sets the macro's IIP3.

6.6 Compression record ran away above -15 dBm
   The first compression record cascaded the fifth-order polynomials fitted from -40 to -15 dBm
   up to 0 dBm, and read a gain of 134 dB at 0 dBm, because the a5 term grows without bound past
   its fitted levels. The record now takes each stage's describing function from a one-tone block
   run of its own (onetone_wide, -40 to 0 dBm in 2.5 dB steps), held as a table of complex gain
   against input amplitude, interpolated in log gain against log amplitude, and cascades the two
   tables. Its transistor points at the model's P1dB and at -6.25 dBm, midway between two table
   levels, agree within 0.04 dB at all four corners (results/model-compression-CORNER.csv). The
   IIP3 and the bench still take the fitted polynomials from -40 to -15 dBm.

7. Sequencer Bench and Flow
===========================

7.1 Unknown outputs during reset
   The first reset test read the outputs in the same time step as RST_N and TEST and counted x
   on DET_EN, whose TEST input was still unknown, and on DONE and PASS for the delta cycles that
   the asynchronous reset takes to reach the flops. The bench now counts from the first moment
   that RST_N and TEST are both known with one of them low, and reads the outputs 1 ps after
   each change. The RTL needed no change.

7.2 Two Icarus versions
   /usr/local/bin holds Icarus 13.0 and /usr/bin holds 12.0, which refused an array assignment
   pattern in the bench. The bench is written so that both compile it.

7.3 Hold at the fast corner after final extraction
   With the flow's default hold margin of zero, hold slack after global route was +0.016 ns but
   -0.013 ns at the fast corner on the final extracted parasitics. HOLD_SLACK_MARGIN is now
   0.1 ns, which leaves 0.098 ns at the end.

7.4 CI on a machine without $PYTHON_EXE
   A clean clone run with an empty environment stopped at layout/plot.py after 26 s: the
   Makefile runs the layout plot under $PYTHON_EXE where it is set and under the CI venv's
   Python otherwise, and the venv had no klayout module. .ci/run now installs klayout from PyPI
   into its venv beside numpy, pytest and matplotlib, and the next clean-clone run was green.
