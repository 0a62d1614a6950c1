Stability of the LNA macro in test mode at each tap
* ==========================================================================
* sp_test.sp   Rollett K and Delta with each tap selected
* ==========================================================================

.include $ROOT/spice/coils.spice
.include $ROOT/spice/lna_rf.spice
.include $ROOT/spice/lna.spice

* ---- Supply and bias ----------------------------------------------------------
VSUP   SUP     0       {vdd}
XLSUP  SUP     VDD     coil  l=1n
IREF   0       IBIAS   100u

* ---- Test controls, input tap first ---------------------------------------------
VSI    SI      0       {vdd}
VSO    SO      0       0
VDE    DE      0       {vdd}
RSI    SI      SEL_IN  1k
RSO    SO      SEL_OUT 1k
RDE    DE      DET_EN  1k
VTHL   VTH_LO  0       0.5
VTHH   VTH_HI  0       0.6

* ---- Meter on VDET ------------------------------------------------------------
RMET   VDET    0       10meg
CMET   VDET    0       10p

* ---- RF ports -----------------------------------------------------------------
V1     RFIN    0       dc 0  ac 1  portnum=1  z0=50
V2     RFOUT   0       dc 0  ac 0  portnum=2  z0=50

* Supply value for the control section
.csparam supply = {vdd}

XDUT   RFIN RFOUT VDET VTH_LO VTH_HI ABOVE_LO BELOW_HI SEL_IN SEL_OUT DET_EN IBIAS VDD 0 lna

.control
* ---- Input tap ------------------------------------------------------------------
sp dec 200 10meg 10g
let delta = S_1_1*S_2_2 - S_1_2*S_2_1
let kfactor = (1 - mag(S_1_1)^2 - mag(S_2_2)^2 + mag(delta)^2)/(2*mag(S_1_2*S_2_1))
let kin = vecmin(kfactor)
let din = vecmax(mag(delta))
let s21in = db(S_2_1[180])
let fr = real(frequency)
let fin = 0
let index = 0
while index < length(fr)
  if kfactor[index] <= kin
    let fin = fr[index]/1e9
  end
  let index = index + 1
end
echo "input tap: least K $&kin at $&fin GHz, greatest |Delta| $&din"
set kin_value = "$&kin"
set din_value = "$&din"
set fin_value = "$&fin"

* ---- Output tap -----------------------------------------------------------------
alter VSI dc = 0
alter VSO dc = $&supply
sp dec 200 10meg 10g
let delta = S_1_1*S_2_2 - S_1_2*S_2_1
let kfactor = (1 - mag(S_1_1)^2 - mag(S_2_2)^2 + mag(delta)^2)/(2*mag(S_1_2*S_2_1))
let kout = vecmin(kfactor)
let dout = vecmax(mag(delta))
let fr = real(frequency)
let fout = 0
let index = 0
while index < length(fr)
  if kfactor[index] <= kout
    let fout = fr[index]/1e9
  end
  let index = index + 1
end
echo "output tap: least K $&kout at $&fout GHz, greatest |Delta| $&dout"

* ---- Worst of both taps -----------------------------------------------------------
* Vectors of the first run stay in its own plot, so its figures travel as variables
let kin = $kin_value
let din = $din_value
let fin = $fin_value
let kmin = kin
let kghz = fin
if kout < kin
  let kmin = kout
  let kghz = fout
end
let dmax = din
if dout > din
  let dmax = dout
end
echo "k_min = $&kmin"
echo "k_min_ghz = $&kghz"
echo "delta_max = $&dmax"
.endc

.end
