Noise figure of the LNA macro in normal mode
* ==========================================================================
* noise.sp   Noise figure over 2.40 to 2.48 GHz
* ==========================================================================

.include $ROOT/spice/coils.spice
.include $ROOT/spice/lna_rf.spice
.include $ROOT/spice/lna.spice

* KLU gives wrong .noise results, so the sparse solver is used.
.options sparse

* ---- Supply and bias ----------------------------------------------------------
VSUP   SUP     0       {vdd}
XLSUP  SUP     VDD     coil  l=1n
IREF   0       IBIAS   100u

* ---- Test controls held low (normal mode) -----------------------------------
VLOW   LOW     0       0
RSI    LOW     SEL_IN  1k
RSO    LOW     SEL_OUT 1k
RDE    LOW     DET_EN  1k
VTHL   VTH_LO  0       0.5
VTHH   VTH_HI  0       0.6

* ---- Meter on VDET ------------------------------------------------------------
RMET   VDET    0       10meg
CMET   VDET    0       10p

* ---- Source and load ----------------------------------------------------------
* This ngspice takes a resistor's instance temp as an offset from 27 C (temp=0
* gives 300 K at every .temp), so the source is kept noiseless and its 290 K
* noise, 4kT0*50, is added in the NF expression below.
VIN    SRCP    0       dc 0  ac 1
RSRC   SRCP    RFIN    50    noisy=0
RLOAD  RFOUT   0       50    noisy=0

XDUT   RFIN RFOUT VDET VTH_LO VTH_HI ABOVE_LO BELOW_HI SEL_IN SEL_OUT DET_EN IBIAS VDD 0 lna

.control
noise v(rfout) VIN lin 17 2.40g 2.48g
setplot noise1
let nf = 10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*50))
let nfw = vecmax(nf)
let nfc = nf[8]
echo "nf_db = $&nfw"
echo "NF at 2.44 GHz: $&nfc dB"
.endc

.end
