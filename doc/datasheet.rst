=====================================================
cadet-lark 2.4 GHz Low-Noise Amplifier on SKY130
=====================================================

1. Design
=========

cadet-lark is a low-noise amplifier hard macro for the receive front end of a 2.4 GHz radio on
SKY130. The signal path is an inductively degenerated cascode followed by a source follower into
50 ohm. Ls sets the real part of the input impedance to 50 ohm, and Lg with Ls resonates the
gate capacitance of M1. A drain load of a poly resistor in series with a triode nfet, whose gate
follows the cascode bias, holds the gain over process and temperature. A bias mirror fed from a
100 uA bench current sets every branch.

A test mode lets a production tester screen the gain with one CW source and DC instruments. A
square-law MOS detector is switched between an input tap at the pad and an output tap at RFOUT.
Both taps present the same 11 unit MIM cells to the detector, the output tap as a divider of 3
cells from RFOUT and 8 to VSS, so the tap constant K_tap = 20*log10(11/3) = 11.29 dB is a ratio
of unit counts. A window comparator judges the detector output VDET against two thresholds set
on pins, and the sequencer rtl/lna_seq.sv latches PASS when both tap readings lie in their
windows.

.. code-block:: text

    port 50R  bond wire       lna_rf (drawn core)                                   port 50R
    RFIN ==Lbw== PAD --Cin-- LGA ==Lg== GATE --M1--M2-- DRN ==Ld== VDD
                  |                       |    |         |  Rd + triode    DRN --follower-- RFOUT
                  |                      RB   SRC==Ls== VSS                              |
            input tap (11 cells)          |                           output tap (3 + 8 cells)
                  +--------> detector <---+-- VB1 (bias, from IBIAS)                     |
                                 |  Cf     <--------------------------------------------+
                               VDET pin (meter) ---> window comparator <--- VTH_LO, VTH_HI
                                                        |  ABOVE_LO, BELOW_HI
              TEST, START, CLK, RST_N ---> lna_seq ---> DET_EN, SEL_IN, SEL_OUT, DONE, PASS
    == lumped coil, Q = 10 at 2.44 GHz, outside the drawn core

The drawn core lna_rf holds the core, the bias, the buffer, the detector, Cin and the supply
bypass. The coils and the bond wires are lumped models outside it. The window comparator is a
schematic block of the macro and the sequencer is synthesised from its RTL.

2. Pins
=======

The drawn core lna_rf has the pins below. The coils connect LGA to GATE (Lg), SRC to VSS (Ls)
and DRN to VDD (Ld).

.. list-table::
   :header-rows: 1
   :widths: 12 10 78

   * - Pin
     - Type
     - Function
   * - PAD
     - RF in
     - input pad, through the bond wire from the 50 ohm source
   * - LGA, GATE
     - coil
     - ends of Lg, Cin on the LGA side
   * - SRC
     - coil
     - source of M1, Ls to VSS
   * - DRN
     - coil
     - cascode drain, Ld to VDD
   * - RFOUT
     - RF out
     - follower output behind its DC block, into a 50 ohm load
   * - VDET
     - analog out
     - detector output, read by the tester's meter and the window comparator
   * - VBC
     - bias out
     - comparator bias, live while DET_EN is high
   * - IBIAS
     - bias in
     - 100 uA from the bench into the reference diode
   * - SEL_IN, SEL_OUT
     - digital in
     - tap selects from the sequencer
   * - DET_EN
     - digital in
     - detector and comparator enable from the sequencer
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V, and the single ground

The test-mode pins of the macro are listed below. ABOVE_LO and BELOW_HI run from the window
comparator to the sequencer inside the macro.

.. list-table::
   :header-rows: 1
   :widths: 12 10 78

   * - Pin
     - Type
     - Function
   * - VTH_LO, VTH_HI
     - analog in
     - lower and upper window thresholds, set by the tester
   * - CLK
     - digital in
     - sequencer clock, 50 MHz
   * - RST_N
     - digital in
     - asynchronous reset of every flop, active low
   * - TEST
     - digital in
     - test mode, high; low returns the sequencer to idle and clears DONE and PASS
   * - START
     - digital in
     - starts the screen and steps it from each hold to the next tap
   * - DONE, PASS
     - digital out
     - end of the screen and its verdict, held while TEST stays high

3. Operating Conditions
=======================

Every figure of section 4 holds over the conditions below.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Condition
     - Value
     - Note
   * - Supply VDD
     - 1.62 to 1.98 V
     - through a 1 nH bond wire
   * - Temperature
     - -40 to 85 C
     -
   * - Bias current into IBIAS
     - 100 uA
     - from the bench
   * - Source and load
     - 50 ohm
     - RFOUT terminated on the load board in test mode too
   * - Coils, Q = 10 at 2.44 GHz
     - Lbw 1 nH, Lg 5.1 nH, Ls 1.1 nH, Ld 10 nH
     - lumped, outside the drawn core
   * - CLK
     - 50 MHz
     - test mode only
   * - Load on VDET
     - at least 10 Mohm, at most 10 pF
     - 150 pF with the longer waits of section 5

The locked corners are tt (1.8 V, 27 C), ss (1.62 V, 85 C, high resistance and capacitance),
ss_cold (as ss at -40 C) and ff (1.98 V, -40 C, low resistance and capacitance).

4. Results
==========

Every locked row of the specification is given below with its worst value over the four
corners, the corner where it falls, its value at tt and its source. The RF figures come from the
extracted lna_rf (Magic's extraction, capacitance only, with each transistor's fingers joined with
mult by layout/fingers.py), with the comparators from their schematic and the sequencer's RTL in
ngspice's d_cosim where the macro bench runs. The figures are those of ``signoff run
signoff/lna.toml`` in the clean-clone CI run of commit 1e456e9 (SIGNOFF PASS), and the table was
typed out from its spec/values.csv by doc/datasheet_table.py. Every row is met.

.. include:: results_table.rst

The project's own rows on the screen's budget and the comparator, from the same run, are given
below. window_sigma is the least distance from a good part's settled reading to a window edge
over the rms noise at the comparator input in the decision band (window bench).

.. list-table::
   :header-rows: 1
   :widths: 24 14 12 12 12 12

   * - Row
     - Limit
     - tt
     - ss
     - ss_cold
     - ff
   * - window_sigma
     - >= 4
     - 18.3
     - 9.0
     - 21.2
     - 16.5
   * - comparator_loop (overshoot)
     - <= 20 %
     - 2.4 %
     - 0 %
     - 0 %
     - 6.3 %
   * - comparator_headroom
     - >= 50 mV
     - 359 mV
     - 77 mV
     - 294 mV
     - 645 mV

At the crossings (``make crossings``) window_sigma is 6.89 or more, least at xfs.

4.1 Records
-----------

The records below were run outside CI and are kept in results/ with the command that made each.

.. list-table::
   :header-rows: 1
   :widths: 28 42 30

   * - Record
     - Result
     - Source
   * - two-tone sweeps, -40 to -25 dBm (``make iip3``), follower at 6.8 mA
     - accepted at tt, ss and ff (IM3 slope 3.08 to 3.10, spread 0.74 to 0.80 dB), rejected at
       ss_cold (spread 1.03 dB, a listed miss)
     - extracted layout before the redraw
   * - crossings of supply, temperature and passives (``make crossings``)
     - every locked row met at six crossings, S21 from 12.63 dB, IIP3 from -3.82 dBm, K from
       5.80, PASS at each; window_sigma 6.89 or more (least at xfs); read errors 0.87 to
       1.55 dB, past the 1.3 dB guard band (a listed miss)
     - redrawn extracted layout
   * - mismatch, 30 samples (``make mismatch``)
     - det at tt worst 0.45 dB (fingers joined with mult); the macro screen at ss, 30 of 30
       PASS, readings at least 2.28 mV inside their windows, read errors 0.51 to 0.99 dB
     - extracted layout before the redraw
   * - screen cases (``make cases``)
     - 25 ohm pad leak and a part of S21 near 10 dB rejected at tt and ss, 150 pF meter passes,
       VDET inside the windows after each tap make at ss_cold and ff; K with a 1 nH ground bond
       wire -0.26 to -0.35 near 0.67 GHz at every corner (a listed miss)
     - redrawn extracted layout
   * - detector law, compression, blocker and two-tone spectra (``make model-records``)
     - at tt, ss, ss_cold and ff: the detector law against the bench's readings at both taps;
       compression within 0.03 dB of its transistor points at P1dB and -6.25 dBm; the blocker at
       2.2 and 2.7 GHz within 0.5 dB; IM3 within 0.2 dB; IM5 3.6 to 10.3 dB below the transistors
       at -35 dBm per tone at every corner, and 3.4 dB above at -25 dBm at ff (3 dB allowed, a
       listed miss)
     - model, with transistor points on the extracted layout before the redraw

4.2 Plots
---------

The plots are drawn by doc/plots.py (``make plots``) from the records in results/. S21, S11 and
NF against frequency come from the curves bench on the redrawn extracted layout (``make curves``
on commit 29405b7), the two-tone sweep from ``make iip3``, and the compression curve and the
detector law from ``make model-records``, both on the drawing before the redraw.

.. image:: plots/s21_s11.png
   :width: 48%
.. image:: plots/nf.png
   :width: 48%
.. image:: plots/iip3_sweep.png
   :width: 48%
.. image:: plots/compression.png
   :width: 48%
.. image:: plots/detector.png
   :width: 48%

5. Test Mode
============

In normal mode TEST is low. DET_EN, SEL_IN and SEL_OUT are then low without any clock, both
taps are open, and the detector and comparators draw no current. In test mode the sequencer
switches the detector between the taps and samples the comparators, and the tester sets the
windows from its own readings of VDET.

5.1 Procedure
-------------

The screen runs at 2.44 GHz and -25 dBm available from the 50 ohm source, with RFOUT terminated
in 50 ohm and the meter on VDET throughout. Each tap is read against its own tone-off level. The
steps and the waits that the macro bench (benches/macro.sp, waits in benches/tester.inc) uses are
listed below. CLK runs at 50 MHz and RST_N is high.

.. list-table::
   :header-rows: 1
   :widths: 6 64 30

   * - Step
     - Action
     - Wait before the next step
   * - 1
     - Set TEST high with the tone off. The sequencer idles at the input tap. After 600 ns read
       VDET and set VTH_LO and VTH_HI to the input window from it, while the comparator input
       filters are still bypassed.
     - 1350 ns from TEST (detector power-up)
   * - 2
     - Read VDET_off,in and set VTH_LO and VTH_HI to the input window again. Apply the tone.
     - 700 ns, then read VDET_in; 750 ns in all
   * - 3
     - Pulse START. The sequencer settles for 2 clocks and takes 3 samples of both comparators
       15 clocks apart, then holds at the input tap.
     - 760 ns
   * - 4
     - Remove the tone and pulse START. Both taps open for 2 clocks with the detector powered,
       then the output tap is made and held.
     - 650 ns (550 ns after the tap make)
   * - 5
     - Read VDET_off,out and set the output window. Apply the tone.
     - 700 ns, then read VDET_out; 750 ns in all
   * - 6
     - Pulse START. The sequencer settles, samples and latches DONE and PASS.
     - 760 ns
   * - 7
     - Read DONE and PASS. The output tap stays parked while TEST is high, so VDET can be read
       there too. TEST low returns the sequencer to idle and clears DONE and PASS.
     -

Each tap is decided by the majority of its three samples, and PASS is latched when both taps
are. The sequencer ignores START while it runs, and holds at each tap until the next START, so
the tester's own waits set the settling. RST_N resets every flop asynchronously, and TEST low
does the same without a clock.

5.2 Thresholds
--------------

VDET falls as the tone rises, so every reading dV (tone-on minus tone-off at the same tap) is
negative, and each window runs from the lower to the higher of its two edges given below. Ktap
is 11.29 dB.

.. list-table::
   :header-rows: 1
   :widths: 25 40 35

   * - Window
     - Edges
     - Meaning
   * - input
     - VDET_off,in + dVchar*10^(-0.42) and VDET_off,in + dVchar*10^(+0.42), dVchar = -7.3 mV
     - the characterised input reading +/- 4.2 dB
   * - output
     - VDET_off,out + dVin*10^((12.3 - Ktap)/10) and VDET_off,out + dVin*10^((19 - Ktap)/10)
     - a gain read of 12.3 to 19 dB

The gain read is 10*log10(dVout/dVin) + Ktap. The input window rests on the characterised
reading of the extracted core at tt, so that a part with a damaged pad, whose two taps fall
alike, is rejected. The output window follows the part's own input reading, so the detector's
conversion gain cancels there. Its lower edge is 11 dB raised by a guard band of 1.3 dB, the
worst read error left over the corners and mismatch of the drawing before the redraw (design note
4.6). The redrawn core reads up to 1.32 dB high at ss and 1.55 dB at a crossing, past that band,
which stands in signoff/pending until the band or the tap ratio is set again.

5.3 Load on VDET
----------------

VDET is driven through RL (1.45 kohm at tt) with 0.46 pF of filter on the core. The waits of
section 5.1 hold for a meter of at least 10 Mohm and at most 10 pF. A meter with its cable of up
to 150 pF needs waits of 2.5 us after TEST, 1.5 us after the tone and after each tap make, and
2 us between setting a window and START (tests/cases/slow_meter.patch). The slow-meter case of
results/screen-cases.csv passed on the extracted core at tt with the present programme.

5.4 Limits of the screen
------------------------

The screen's decisions come from noiseless transients, so the noise at each decision is an
estimate from .noise. The window bench (benches/window.sp) gives the rms noise across the
comparator pair in the decision band and the distance of each settled reading to its window
edges, and the row window_sigma holds that distance at 4 sigma or more. The README gives the
figures at each corner and crossing, where the row holds at 6.89 or more.

6. Layout
=========

lna_rf is drawn by the Magic script layout/lna_rf.tcl from the kit's device generators and
hand-placed wires, with every port labelled on metal at an edge of the macro and a single VSS.
It measures 314.1 x 313.6 um. PAD, LGA, GATE, SRC and VSS lie on the left edge, DRN and VDD on
the top, RFOUT on the right and the bias and detector ports on the bottom. M1 is 180 fingers of
2.5 um in two mirrored rows in a guard ring, with every finger contacted at both ends, and its
replica XM1R stands in M1's row between dummy fingers, as XMR does in the sink's row. The tap
capacitors keep the PAD cells apart from the RFOUT cells, with grounded plates and a grounded bar
between them. ``signoff run signoff/lna_rf.toml`` finds zero DRC
errors in the kit's KLayout deck and in Magic's rules, matches LVS, and holds S21 on Magic's own
flat extraction at every corner.

.. image:: plots/lna_rf.png
   :width: 60%

The extraction carries capacitance alone, with no wire or via resistance and no diffusion
stress. Design note 5.20 works out the drawing's
resistance and current density by hand: 1.11 ohm at M1's gate (22.8 ohm before the redraw),
which costs 0.12 dB of NF at tt and 0.14 dB at ss on the extracted core, 0.175 ohm at its
source above the li, and every cut and strap at 0.58 of its current limit or less, the
highest being the first of ten via4 cuts in the follower's supply (one cut at 2.72 times the
limit before). M1's source misses its 0.2 ohm target at 0.465 ohm in all, of which 0.29 ohm
lies in the diffusion contacts that M1's width sets, and the layout script's length and the
records not yet made on the redrawn core stand in signoff/pending.

The sequencer goes through the kit's stock OpenROAD flow on sky130_fd_sc_hd (``make flow``,
flow/), on a 70 x 70 um die, with no routing or KLayout DRC violation and positive setup and
hold slack at the slow and fast corners with a 5 % derate (section 4). The flow's own LVS step
does not run on this installation, so the routed sequencer has no LVS.
