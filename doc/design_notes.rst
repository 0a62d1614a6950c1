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
   noiseless and its 290 K noise is added in the NF expression, so NF holds at every corner.

1.8 Transient abort at ss_cold
   One iip3 run at ss_cold stopped with "timestep too small" on SEL_IN at 40 fs, while
   spice/lna_cmp.spice was being rewritten. The rerun passed at +6.05 dBm. The cause was not
   confirmed, and the case is kept here to be watched in the corner runs.

2. Measurement
==============

2.1 IIP3 sweep on a changing circuit
   A tt sweep gave an IM3 slope of 1.92 dB/dB and 8 dB of IIP3 spread, and the sweep code
   rejected it. The records came from circuits that changed between steps. Later step-halving,
   later-window and tighter-tolerance runs at -30 dBm agreed within 0.08 dB.

2.2 Stale record measured in the sweep
   When a step's record was missing, the sweep fell back to the same folder and measured an
   old file. A missing or stale step now returns no record and is refused, and a test covers it.

2.3 Noise under the IM3 products
   The test case with noise 30 dB under the IM3 products read -5.21 dBm against -5.0 dBm,
   because such noise really moves the products by up to 0.3 dB. The test tolerance is 0.3 dB.

3. Macro Bench
==============

3.1 One Icarus image per ngspice run
   A second d_cosim instance of the same image stops with "This VVP simulation has already
   run and can not be reused", and a second transient after ``reset`` leaves the sequencer at
   the end of the first run. The good screen and both moved-window screens therefore run in
   sequence in one transient, and the tester sets its windows at ``stop`` points with
   ``alter`` and ``resume``.

3.2 Detector powered down between screens
   With DET_EN gated by the synchronised reset, restarting a screen with RST_N powered the
   detector down and VDET had to settle from zero, which did not fit the 3 us limit. DET_EN now
   follows TEST alone, so the detector stays powered with both taps open while RST_N is low.

3.3 Control-section syntax
   Braces are not expanded in the control section, and ``>`` and ``<`` are output
   redirections there. Bench values reach the control section through ``.csparam``, and
   comparisons use ``gt`` and ``lt``.
