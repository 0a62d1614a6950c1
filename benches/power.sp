Normal-mode power of the LNA macro
* ==========================================================================
* power.sp   Idle supply power from a transient
* ==========================================================================

.include $ROOT/spice/coils.spice
.include $ROOT/spice/lna_rf.spice
.include $ROOT/spice/lna.spice

* ---- Supply and bias ----------------------------------------------------------
.param ibias = 100u
.csparam vsupply = {vdd}
.csparam ireference = {ibias}
VSUP   SUP     0       {vdd}
XLSUP  SUP     VDD     coil  l=1n
IREF   0       IBIAS   {ibias}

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

* ---- Idle ports ---------------------------------------------------------------
RSRC   RFIN    0       50
RLOAD  RFOUT   0       50

XDUT   RFIN RFOUT VDET VTH_LO VTH_HI ABOVE_LO BELOW_HI SEL_IN SEL_OUT DET_EN IBIAS VDD 0 lna

* ---- Transient ----------------------------------------------------------------
* A failed operating point would quietly become a transient one, so the current
* is averaged over the second half of a 1 us run.
.save i(vsup) v(ibias) v(vdd)
.tran 1n 1u 500n

.control
run
linearize i(vsup) v(ibias)
let isup = -mean(i(vsup))
let vbias = mean(v(ibias))
let pmw = 1e3*(vsupply*isup + vbias*ireference)
echo "p_mw = $&pmw"
let ima = 1e3*isup
echo "supply current $&ima mA, IBIAS pin at $&vbias V"
.endc

.end
