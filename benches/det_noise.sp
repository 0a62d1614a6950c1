Noise at the detector pin in test mode
* ==========================================================================
* det_noise.sp   Noise at VDET with the input tap made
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

* ---- Test mode at the input tap, no tone -----------------------------------------
VHIGH  HIGH    0       {vdd}
VLOW   LOW     0       0
RDE    HIGH    DET_EN  1k
RSI    HIGH    SEL_IN  1k
RSO    LOW     SEL_OUT 1k
VTHL   VTH_LO  0       {vdd - 0.75}
VTHH   VTH_HI  0       {vdd - 0.75}

* ---- Meter on VDET ------------------------------------------------------------
RMET   VDET    0       10meg
CMET   VDET    0       10p

* ---- Source and load ----------------------------------------------------------
VIN    SRCP    0       dc 0  ac 1
RSRC   SRCP    RFIN    50
RLOAD  RFOUT   0       50

XDUT   RFIN RFOUT VDET VTH_LO VTH_HI ABOVE_LO BELOW_HI SEL_IN SEL_OUT DET_EN IBIAS VDD 0 lna

.control
* ---- Output noise, 1 kHz to 3 GHz ------------------------------------------------
noise v(vdet) VIN dec 20 1k 3g
setplot noise2
let vdet_noise_uv = 1e6*onoise_total
echo "vdet_noise_uv = $&vdet_noise_uv"
.endc

.end
