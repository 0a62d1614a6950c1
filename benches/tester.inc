* ==========================================================================
* tester.inc   Tester programme of the gain screen
* ==========================================================================

* ---- Tone and windows ---------------------------------------------------------
* dvchar is the characterised input reading at -25 dBm of the extracted core at
* tt. The input window spans inspan decades of dV either side of it, which puts
* its shallow edge halfway in dB between the smallest good reading over the
* crossings (-4.3 mV) and a part with a 25 ohm pad leak (-1.78 mV at tt). The
* output window runs from glow to ghigh in gain, where glow is 11 dB raised by
* the worst read error (design note 4.6). The tap ratio ktap is in taps.inc.
.param dvchar  = -7.3m
.param inspan  = 0.42
.param glow    = 12.3
.param ghigh   = 19
.param pin     = -25
.param fc      = 2.44e9

* ---- Waits --------------------------------------------------------------------
* The tester sets the input window a first time from a reading tpreset after
* TEST, while the comparator filters are still bypassed (about 0.8 us), so that
* the final input window moves the thresholds by a few mV instead of up to
* 0.15 V. A large step couples into the filtered VDET through the pair and
* relaxes slowly (design note 2.23).
* tpower, ttone and tset are the waits after TEST, after the tone is applied
* and after a tap is made, from the settling that the window bench prints
* (design note 4.5). tfilt is the wait between setting a window with the tone
* applied and START, about five time constants of the comparator input filters.
.param tpreset = 600n
.param tpower  = 1350n
.param ttone   = 700n
.param tset    = 550n
.param tfilt   = 750n
.param tavg    = 30n

* ---- Sequencer timing ---------------------------------------------------------
* As in rtl/lna_seq.sv at the 50 MHz clock: START takes three cycles through its
* synchroniser, then settle cycles, then samples spaced by spacing cycles.
* tdecide runs from a tap's tone-off reading to its last sample, and its
* inverse is the low end of the noise band that the decision sees.
.param tclk    = 20n
.param nsettle = 2
.param nsample = 3
.param spacing = 15
.param tsample = {tclk*(3 + nsettle + (nsample - 1)*spacing)}
.param tdecide = {tfilt + tsample}
