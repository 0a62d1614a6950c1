Gain read at the detector pin against S21
* ==========================================================================
* det.sp   Detector gain read at both taps against S21
* ==========================================================================

.include $ROOT/benches/taps.inc
.param fc     = 2.44e9
* Each segment waits 500 ns, because the first reading after a tap change is
* 1 mV off after 200 ns on the extracted core (design note 2.16)
.param tseg   = 500n
.param tavg   = 40n

.include $ROOT/spice/coils.spice
.include $ROOT/spice/lna_rf.spice
.include $ROOT/spice/lna.spice

* ---- Supply and bias ----------------------------------------------------------
VSUP   SUP     0       {vdd}
XLSUP  SUP     VDD     coil  l=1n
IREF   0       IBIAS   100u

* ---- Test controls ------------------------------------------------------------
* Normal mode at DC for the S21 run, test mode at the input tap from t = 0, then
* a powered break and the output tap after four segments.
VDE    DE      0       dc 0  pwl(0 {vdd})
VSI    SI      0       dc 0  pwl(0 {vdd}  {4*tseg} {vdd}  {4*tseg+0.1n} 0)
VSO    SO      0       dc 0  pwl(0 0  {4*tseg+20n} 0  {4*tseg+20.1n} {vdd})
RDE    DE      DET_EN  1k
RSI    SI      SEL_IN  1k
RSO    SO      SEL_OUT 1k
VTHL   VTH_LO  0       0.5
VTHH   VTH_HI  0       0.6

* ---- Meter on VDET ------------------------------------------------------------
RMET   VDET    0       10meg
CMET   VDET    0       10p

* ---- Tone source --------------------------------------------------------------
* EMF amplitude of a 50 ohm source of P dBm available is 2*sqrt(2*50*P)
.param a30 = {2*sqrt(100*1e-3*10**(-30/10))}
.param a27 = {2*sqrt(100*1e-3*10**(-27.5/10))}
.param a25 = {2*sqrt(100*1e-3*10**(-25/10))}
.param tr  = 1n
VENV   ENV     0       pwl(
+        0 0  {tseg} 0  {tseg+tr} {a30}  {2*tseg} {a30}  {2*tseg+tr} {a27}
+        {3*tseg} {a27}  {3*tseg+tr} {a25}  {4*tseg} {a25}  {4*tseg+tr} 0
+        {5*tseg} 0  {5*tseg+tr} {a30}  {6*tseg} {a30}  {6*tseg+tr} {a27}
+        {7*tseg} {a27}  {7*tseg+tr} {a25}  {8*tseg} {a25})
BRF    SRC1    0       v = v(ENV)*sin(2*3.141592653589793*{fc}*time)
VAC    SRC     SRC1    dc 0  ac 1
RSRC   SRC     RFIN    50
RLOAD  RFOUT   0       50

XDUT   RFIN RFOUT VDET VTH_LO VTH_HI ABOVE_LO BELOW_HI SEL_IN SEL_OUT DET_EN IBIAS VDD 0 lna

.csparam tsegc  = {tseg}
.csparam tavgc  = {tavg}
.csparam tstopc = {8*tseg}
.csparam c_ktap = {ktap}

.control
* ---- S21 in normal mode -------------------------------------------------------
ac lin 1 2.44g 2.44g
let s21 = db(2*v(rfout))
let padterm = db(2*v(xdut.pad))
let vratio = db(v(rfout)/v(xdut.pad))
set s21_value = "$&s21"
set pad_value = "$&padterm"
set ratio_value = "$&vratio"
echo "S21 at 2.44 GHz: $&s21 dB, pad term 20log|1+Gamma| $&padterm dB"

* ---- Readings at both taps ----------------------------------------------------
tran 5p $&tstopc 0 10p
linearize v(vdet)
let vdet = v(vdet)
let step = time[1] - time[0]
let reading = vector(8)
let index = 0
while index < 8
  let stop = (index + 1)*tsegc
  let first = floor((stop - tavgc)/step)
  let last = floor(stop/step) - 1
  let reading[index] = mean(vdet[first,last])
  let index = index + 1
end
let index = 0
while index < 8
  let value = reading[index]
  echo "VDET reading $&index (input tap 0 to 3, output tap 4 to 7; off, -30, -27.5, -25 dBm): $&value V"
  let index = index + 1
end

* ---- Gain read ----------------------------------------------------------------
let s21 = $s21_value
let padterm = $pad_value
let vratio = $ratio_value
let worst = 0
let level = 1
while level < 4
  let dvin = reading[level] - reading[0]
  let dvout = reading[level + 4] - reading[4]
  let gread = 10*log10(dvout/dvin) + c_ktap
  let error = gread - s21
  let tapterm = gread - vratio
  echo "level $&level: dV in $&dvin V, dV out $&dvout V, gain read $&gread dB, error $&error dB, tap term $&tapterm dB"
  if abs(error) > worst
    let worst = abs(error)
  end
  let level = level + 1
end
echo "gain_err_db = $&worst"
.endc

.end
