S-parameters of the LNA macro in normal mode
* ==========================================================================
* sp.sp   S-parameters, match and stability in normal mode
* ==========================================================================

.include $ROOT/spice/coils.spice
.include $ROOT/spice/lna_rf.spice
.include $ROOT/spice/lna.spice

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

* ---- RF ports -----------------------------------------------------------------
V1     RFIN    0       dc 0  ac 1  portnum=1  z0=50
V2     RFOUT   0       dc 0  ac 0  portnum=2  z0=50

XDUT   RFIN RFOUT VDET VTH_LO VTH_HI ABOVE_LO BELOW_HI SEL_IN SEL_OUT DET_EN IBIAS VDD 0 lna

.control
* ---- Band ---------------------------------------------------------------------
sp lin 81 2.40g 2.48g
let s21b = db(S_2_1)
let s11b = db(S_1_1)
let s21w = vecmin(s21b)
let s11w = vecmax(s11b)
echo "s21_db = $&s21w"
echo "s11_db = $&s11w"
let zin = 50*(1+S_1_1)/(1-S_1_1)
let rin = real(zin[40])
let xin = imag(zin[40])
echo "Zin at 2.44 GHz: $&rin ohm real, $&xin ohm imaginary"

* ---- Stability, 10 MHz to 10 GHz ----------------------------------------------
sp dec 200 10meg 10g
let delta = S_1_1*S_2_2 - S_1_2*S_2_1
let magdelta = mag(delta)
let kfactor = (1 - mag(S_1_1)^2 - mag(S_2_2)^2 + magdelta^2)/(2*mag(S_1_2*S_2_1))
let mu = (1 - mag(S_1_1)^2)/(mag(S_2_2 - delta*conj(S_1_1)) + mag(S_1_2*S_2_1))
let kmin = vecmin(kfactor)
let dmax = vecmax(magdelta)
let mumin = vecmin(mu)
echo "k_min = $&kmin"
echo "delta_max = $&dmax"

* ---- Diagnostics --------------------------------------------------------------
let s21all = db(S_2_1)
let peak = vecmax(s21all)
let fr = real(frequency)
let fpeak = 0
let dpeak = 0
let kpeak = 0
let dhigh = 0
let khigh = 1e9
let index = 0
while index < length(fr)
  if s21all[index] >= peak
    let fpeak = fr[index]
  end
  if magdelta[index] >= dmax
    let dpeak = fr[index]
  end
  if kfactor[index] <= kmin
    let kpeak = fr[index]
  end
  if fr[index] >= 0.5e9
    if magdelta[index] > dhigh
      let dhigh = magdelta[index]
    end
    if kfactor[index] < khigh
      let khigh = kfactor[index]
    end
  end
  let index = index + 1
end
let kghz = kpeak/1e9
echo "k_min_ghz = $&kghz"
echo "from 0.5 to 10 GHz: greatest |Delta| $&dhigh, least K $&khigh"
let s11lo = mag(S_1_1[0])
let s22lo = mag(S_2_2[0])
let dlo = magdelta[0]
let product = s11lo*s22lo
echo "at 10 MHz: |S11| $&s11lo, |S22| $&s22lo, |Delta| $&dlo, |S11|*|S22| $&product"
echo "|Delta| peaks at $&dpeak Hz, K is least at $&kpeak Hz, least mu $&mumin"
echo "S21 peaks at $&fpeak Hz with $&peak dB"
.endc

.end
