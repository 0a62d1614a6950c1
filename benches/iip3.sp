Two-tone IIP3 of the LNA macro at 2.440 and 2.450 GHz
* ==========================================================================
* iip3.sp   Two-tone transient record for the IIP3 code
* ==========================================================================

.include $ROOT/spice/coils.spice
.include $ROOT/spice/lna_rf.spice
.include $ROOT/spice/lna.spice

* ---- Tones --------------------------------------------------------------------
* pin is the power per tone available from the 50 ohm source, in dBm.
.param pin  = -35
.param amp  = {sqrt(8*50*1e-3*pow(10, pin/10))}
.csparam pinc = {pin}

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
* The tones start 1 ns after the operating point. Started at t = 0 with the tight
* tolerances below, the -25 dBm step stopped with a time step too small on SEL_IN.
VT1    TONE    0       sin(0 {amp} 2.440g 1n)
VT2    SRCP    TONE    sin(0 {amp} 2.450g 1n)
RSRC   SRCP    RFIN    50
RLOAD  RFOUT   0       50

XDUT   RFIN RFOUT VDET VTH_LO VTH_HI ABOVE_LO BELOW_HI SEL_IN SEL_OUT DET_EN IBIAS VDD 0 lna

* ---- Transient ----------------------------------------------------------------
* The solver step is capped at 2 ps with tight tolerances, because a step that
* follows the 10 MHz beat adds intermodulation of its own. The window runs from
* 20 ns to 120 ns, one whole beat period.
.options reltol=1e-5 abstol=1e-13 vntol=1e-8 chgtol=1e-17
.save v(rfout) v(xdut.drn)
.tran 4p 120n 20n 2p

.control
run
linearize v(rfout) v(xdut.drn)
let n = length(time)
let t1 = time[n-1]
wrdata iip3.dat v(rfout) v(xdut.drn)
echo "# end tstop=$&t1 rows=$&n pin_dbm=$&pinc" >> iip3.dat
.endc

.end
