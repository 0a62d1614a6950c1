S21, S11 and NF of the LNA macro against frequency, for the datasheet
* ==========================================================================
* curves.sp   Small-signal curves against frequency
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
* A 1 V source behind 50 ohm into a 50 ohm load gives S21 = 2*V(RFOUT) and
* S11 = 2*V(RFIN) - 1. Both resistors are noiseless, and the source's 290 K
* noise is added in the NF expression, as in noise.sp.
VIN    SRCP    0       dc 0  ac 1
RSRC   SRCP    RFIN    50    noisy=0
RLOAD  RFOUT   0       50    noisy=0

XDUT   RFIN RFOUT VDET VTH_LO VTH_HI ABOVE_LO BELOW_HI SEL_IN SEL_OUT DET_EN IBIAS VDD 0 lna

.control
* ---- S21 and S11, 1 to 5 GHz ----------------------------------------------------
ac lin 161 1g 5g
let s21 = db(2*v(rfout))
let s11 = db(2*v(rfin) - 1)
wrdata curves_sp.dat s21 s11
let s21max = vecmax(s21)
echo "s21_peak_db = $&s21max"

* ---- Noise figure, 1.5 to 3.5 GHz ----------------------------------------------
noise v(rfout) VIN lin 81 1.5g 3.5g
setplot noise1
let nf = 10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*50))
wrdata curves_nf.dat nf
let nfmin = vecmin(nf)
echo "nf_min_db = $&nfmin"
.endc

.end
