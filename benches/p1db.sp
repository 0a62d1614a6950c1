Input 1 dB compression point of the LNA macro at 2.44 GHz
* ==========================================================================
* p1db.sp   Stepped single tone, input P1dB
* ==========================================================================

.include $ROOT/spice/coils.spice
.include $ROOT/spice/lna_rf.spice
.include $ROOT/spice/lna.spice

* ---- Tone ---------------------------------------------------------------------
* pin is the power available from the 50 ohm source, in dBm.
.param pin  = -35
.param amp  = {sqrt(8*50*1e-3*pow(10, pin/10))}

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
VT1    SRCP    0       sin(0 {amp} 2.44g)
RSRC   SRCP    RFIN    50
RLOAD  RFOUT   0       50

XDUT   RFIN RFOUT VDET VTH_LO VTH_HI ABOVE_LO BELOW_HI SEL_IN SEL_OUT DET_EN IBIAS VDD 0 lna

* ---- Stepped transient --------------------------------------------------------
* Each step settles for 15 ns and reads the tone over the next 25 ns, exactly
* 61 periods. The gain at -35 dBm is taken as the small-signal gain.
.options reltol=1e-5 abstol=1e-13 vntol=1e-8
.save v(rfout)

.control
set found = 0
set first = 1
foreach level -35 -30 -25 -20 -17.5 -15 -12.5 -10 -7.5 -5 -2.5 0
  alterparam pin = $level
  reset
  tran 4p 40n 15n 4p
  linearize v(rfout)
  let n = length(time)
  let phase = 2*3.14159265*2.44e9*time
  let inphase = mean(v(rfout)[0,n-2]*cos(phase[0,n-2]))
  let quadrature = mean(v(rfout)[0,n-2]*sin(phase[0,n-2]))
  let amplitude = 2*sqrt(inphase^2 + quadrature^2)
  let gain = 10*log10(amplitude^2/(2*50)/1e-3) - $level
  echo "step $level dBm: gain $&gain dB"
  if $first = 1
    set small = "$&gain"
    set first = 0
  end

* First crossing of the small-signal gain less 1 dB, interpolated in dB
  let target = $small - 1
  if $found = 0
    if gain <= target
      let ip1 = $previous + ($level - $previous)*($gprevious - target)/($gprevious - gain)
      set ip1 = "$&ip1"
      set found = 1
    end
  end
  set gprevious = "$&gain"
  set previous = $level
  destroy all
end

if $found = 1
  echo "ip1db_dbm = $ip1"
else
  echo "no 1 dB compression up to 0 dBm"
end
.endc

.end
