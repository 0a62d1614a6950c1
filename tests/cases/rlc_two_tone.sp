Linear two-tone RLC record
* ==========================================================================
* rlc_two_tone.sp   Linear RLC two-tone for the numerical floor
* ==========================================================================

* ---- Two tones from a 50 ohm port ------------------------------------------
.param pin = -35
.param amp = {sqrt(8*50*1e-3*pwr(10, pin/10))}
.csparam pinc = {pin}

V1  n1     0      dc 0 sin(0 {amp} 2.440e9)
V2  src    n1     dc 0 sin(0 {amp} 2.450e9)
Rs  src    in     50

* ---- Band-pass into the load ----------------------------------------------
C1  in     mid    1p
L1  mid    rfout  5n
Cp  rfout  0      0.5p
Rl  rfout  0      50

* A 2 ps step ceiling and tight tolerances, as on the transistor bench, so any
* intermodulation left in the record is the solver's own.
.options reltol=1e-5 abstol=1e-15 vntol=1e-9 method=trap
.tran 4p 110n 10n 2p

.control
run
linearize v(rfout)
let n  = length(time)
let t1 = time[n-1]
wrdata iip3.dat v(rfout)
echo "# end tstop=$&t1 rows=$&n pin_dbm=$&pinc" >> iip3.dat
.endc
.end
