* ==========================================================================
* lna.spice   Analog macro: bond wire, coils, RF core, comparators
* ==========================================================================

.subckt lna RFIN RFOUT VDET VTH_LO VTH_HI ABOVE_LO BELOW_HI SEL_IN SEL_OUT DET_EN IBIAS VDD VSS

* ---- Package ------------------------------------------------------------------
XLBW  RFIN  PAD   coil  l=1n
* Pad capacitance estimates, ideal until the pads are drawn
CPI   PAD   VSS   150f
CPO   RFOUT VSS   150f

* ---- Coils --------------------------------------------------------------------
* input loop resonant at 2.44 GHz with Cgs, XCGS and Cin
XLG   LGA   GATE  coil  l=5.1n
* Re(Zin) of 50 ohm with the coil losses
XLS   SRC   VSS   coil  l=1.1n
* drain node resonant below the band with the triode load, low Q (S21 peaks
* near 2.0 GHz at tt)
XLD   DRN   VDD   coil  l=10n

* ---- RF core and comparators --------------------------------------------------
XRF   PAD LGA GATE SRC DRN RFOUT VDET VBC IBIAS SEL_IN SEL_OUT DET_EN VDD VSS lna_rf
XCMP  VDET VTH_LO VTH_HI ABOVE_LO BELOW_HI VBC DET_EN VDD VSS              lna_cmp

.ends lna
