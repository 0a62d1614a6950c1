Whole LNA macro in test mode with the sequencer in the loop
* ==========================================================================
* macro.sp   Tester screen of the whole macro with lna_seq
* ==========================================================================

* ---- Tester programme ---------------------------------------------------------
* Tap count ratio of lna_det.spice (N = 11, Cs = 2) and the characterised input
* reading dV at -25 dBm of the extracted core at tt, which sets the input window
* (the part's own input reading would let a damaged pad pass). VDET falls as the tone rises, so every dV is
* negative and each window takes the lower and the higher of its two edges.
* tpower, ttone and tset are the waits after TEST, after the tone is applied
* and after a tap is made. A tone step settles with about 40 ns through RL, the
* meter's 10 pF and the comparator gates. A tap change settles more slowly,
* because the switch charge on SW leaves the square-law gate a few tens of uV
* off for about 200 ns, and VDET moves 20 mV per mV there. tcmp is the wait
* between setting the input window and START: a comparator takes up to 200 ns
* to turn over at 0.2 mV of overdrive, and the sequencer samples 60 to 140 ns
* after START.
.param ktap   = {20*log10(11/2)}
.param dvchar = -7.3m
.param pin    = -25
.param fc     = 2.44e9
.param tpower = 1000n
.param ttone  = 150n
.param tset   = 400n
.param tcmp   = 300n
.param tavg   = 30n
.param tphase = 200n
.param tbreak = 100n
.param tgain  = 100n

* ---- Schedule -----------------------------------------------------------------
* Screen 1 waits for the detector to power up, reads VDET with the tone off and
* on, then runs the good window.
* Screens 2 and 3 restart with RST_N and move the output window wholly above and
* wholly below the output reading, so both must be rejected.
.param t_test = 40n
.param t_off  = {t_test + tpower}
.param t_in   = {t_off + ttone}
.param s11    = {t_in + tcmp}
.param h1     = {s11 + tphase}
.param s12    = {h1 + 10n}
.param o1     = {s12 + tbreak + tset}
.param s13    = {o1 + 10n}
.param d1     = {s13 + tphase}
.param r2     = {d1 + 10n}
.param i2     = {r2 + 60n + tset}
.param s21    = {i2 + tcmp}
.param h2     = {s21 + tphase}
.param s22    = {h2 + 10n}
.param s23    = {s22 + tbreak + tset + 10n}
.param d2     = {s23 + tphase}
.param r3     = {d2 + 10n}
.param i3     = {r3 + 60n + tset}
.param s31    = {i3 + tcmp}
.param h3     = {s31 + tphase}
.param s32    = {h3 + 10n}
.param s33    = {s32 + tbreak + tset + 10n}
.param d3     = {s33 + tphase}
.param tstop  = {d3 + 10n}

.include $ROOT/spice/coils.spice
.include $ROOT/spice/lna_rf.spice
.include $ROOT/spice/lna.spice

* ---- Supply and bias ----------------------------------------------------------
VSUP   SUP     0       {vdd}
XLSUP  SUP     VDD     coil  l=1n
IREF   0       IBIAS   100u

* ---- Tester digital drive, 1 kohm and 100 ps edges ----------------------------
.param te = 100p
.param tw = 40n
VCLK   CLKS    0       pulse(0 {vdd} 10n {te} {te} {10n - te} 20n)
VRST   RSTS    0       pwl(0 0  20n 0  {20n + te} {vdd}
+                          {r2} {vdd}  {r2 + te} 0  {r2 + 20n} 0  {r2 + 20n + te} {vdd}
+                          {r3} {vdd}  {r3 + te} 0  {r3 + 20n} 0  {r3 + 20n + te} {vdd})
VTEST  TESTS   0       pwl(0 0  {t_test} 0  {t_test + te} {vdd})
VSTART STARTS  0       pwl(0 0
+        {s11} 0 {s11 + te} {vdd} {s11 + tw} {vdd} {s11 + tw + te} 0
+        {s12} 0 {s12 + te} {vdd} {s12 + tw} {vdd} {s12 + tw + te} 0
+        {s13} 0 {s13 + te} {vdd} {s13 + tw} {vdd} {s13 + tw + te} 0
+        {s21} 0 {s21 + te} {vdd} {s21 + tw} {vdd} {s21 + tw + te} 0
+        {s22} 0 {s22 + te} {vdd} {s22 + tw} {vdd} {s22 + tw + te} 0
+        {s23} 0 {s23 + te} {vdd} {s23 + tw} {vdd} {s23 + tw + te} 0
+        {s31} 0 {s31 + te} {vdd} {s31 + tw} {vdd} {s31 + tw + te} 0
+        {s32} 0 {s32 + te} {vdd} {s32 + tw} {vdd} {s32 + tw + te} 0
+        {s33} 0 {s33 + te} {vdd} {s33 + tw} {vdd} {s33 + tw + te} 0)
RCLK   CLKS    CLK     1k
RRST   RSTS    RST_N   1k
RTEST  TESTS   TEST    1k
RSTART STARTS  START   1k

* ---- Sequencer in Icarus ------------------------------------------------------
.model seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/lna_seq.vvp"]
.model to_logic  adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

AIN    [CLK RST_N TEST START ABOVE_LO BELOW_HI] [dclk drst dtest dstart dabove dbelow] to_logic
ASEQ   [dclk drst dtest dstart dabove dbelow] [ddet dselin dselout ddone dpass] seq_logic
AOUT   [ddet dselin dselout ddone dpass] [DETS SELINS SELOUTS DONE PASS] to_analog
RDE    DETS    DET_EN  1k
RSI    SELINS  SEL_IN  1k
RSO    SELOUTS SEL_OUT 1k
CDONE  DONE    0       10f
CPASS  PASS    0       10f

* ---- Window thresholds, set by the tester during the run -----------------------
* They start near VDET (VDD - 0.8 V at tt), so the first window step kicks VDET
* little through the comparator pairs.
VTHL   THLS    0       dc {vdd - 0.75}
VTHH   THHS    0       dc {vdd - 0.75}
RTHL   THLS    VTH_LO  1k
RTHH   THHS    VTH_HI  1k

* ---- Meter on VDET ------------------------------------------------------------
RMET   VDET    0       10meg
CMET   VDET    0       10p

* ---- CW source and load -------------------------------------------------------
.param amp = {2*sqrt(100*1e-3*10**(pin/10))}
VENV   ENV     0       pwl(0 0  {t_off} 0  {t_off + 1n} {amp})
BRF    SRC     0       v = v(ENV)*sin(2*3.141592653589793*{fc}*time)
RSRC   SRC     RFIN    50
RLOAD  RFOUT   0       50

XDUT   RFIN RFOUT VDET VTH_LO VTH_HI ABOVE_LO BELOW_HI SEL_IN SEL_OUT DET_EN IBIAS VDD 0 lna

* ---- Values for the control section ---------------------------------------------
.csparam c_ktap  = {ktap}
.csparam c_dvc   = {dvchar}
.csparam c_pin   = {pin}
.csparam c_fc    = {fc}
.csparam c_tavg  = {tavg}
.csparam c_tgain = {tgain}
.csparam c_toff  = {t_off}
.csparam c_tin   = {t_in}
.csparam c_s11   = {s11}
.csparam c_h1    = {h1}
.csparam c_o1    = {o1}
.csparam c_s13   = {s13}
.csparam c_d1    = {d1}
.csparam c_i2    = {i2}
.csparam c_h2    = {h2}
.csparam c_d2    = {d2}
.csparam c_i3    = {i3}
.csparam c_h3    = {h3}
.csparam c_d3    = {d3}
.csparam c_tstop = {tstop}
.csparam c_vdd   = {vdd}

.control
* ---- Stops where the tester reads its meter or sets a window ---------------------
stop when time = $&c_toff
stop when time = $&c_tin
stop when time = $&c_h1
stop when time = $&c_o1
stop when time = $&c_d1
stop when time = $&c_i2
stop when time = $&c_h2
stop when time = $&c_d2
stop when time = $&c_i3
stop when time = $&c_h3
stop when time = $&c_d3
tran 5p $&c_tstop 0 10p

* ---- Screen 1: readings and the good window ---------------------------------------
let from = c_toff - c_tavg
meas tran tester_off avg v(vdet) from=$&from to=$&c_toff
resume
let from = c_tin - c_tavg
meas tran tester_in avg v(vdet) from=$&from to=$&c_tin
let dvin = tester_in - tester_off
let in_a = tester_off + c_dvc*10^(-0.3)
let in_b = tester_off + c_dvc*10^(0.3)
let out_a = tester_off + dvin*10^((11 - c_ktap)/10)
let out_b = tester_off + dvin*10^((19 - c_ktap)/10)
let in_lo = (in_a + in_b - abs(in_a - in_b))/2
let in_hi = (in_a + in_b + abs(in_a - in_b))/2
let out_lo = (out_a + out_b - abs(out_a - out_b))/2
let out_hi = (out_a + out_b + abs(out_a - out_b))/2
echo "tester: VDET off $&tester_off V, input tap $&tester_in V, dV in $&dvin V"
echo "tester: input window $&in_lo to $&in_hi V, output window $&out_lo to $&out_hi V"
alter VTHL dc = $&in_lo
alter VTHH dc = $&in_hi
resume
alter VTHL dc = $&out_lo
alter VTHH dc = $&out_hi
resume
let from = c_o1 - c_tavg
meas tran tester_out avg v(vdet) from=$&from to=$&c_o1
let dvout = tester_out - tester_off
echo "tester: output tap $&tester_out V, dV out $&dvout V"
resume
let when = c_d1 - 1n
meas tran done_1 find v(done) at=$&when
meas tran pass_1 find v(pass) at=$&when

* ---- Screen 2: output window wholly above the output reading ---------------------
resume
alter VTHL dc = $&in_lo
alter VTHH dc = $&in_hi
resume
let above_lo = tester_out + 0.5*abs(dvout)
let above_hi = tester_out + 1.5*abs(dvout)
alter VTHL dc = $&above_lo
alter VTHH dc = $&above_hi
resume
let when = c_d2 - 1n
meas tran done_2 find v(done) at=$&when
meas tran pass_2 find v(pass) at=$&when

* ---- Screen 3: output window wholly below the output reading ---------------------
resume
alter VTHL dc = $&in_lo
alter VTHH dc = $&in_hi
resume
let below_lo = tester_out - 1.5*abs(dvout)
let below_hi = tester_out - 0.5*abs(dvout)
alter VTHL dc = $&below_lo
alter VTHH dc = $&below_hi
resume
let when = c_d3 - 1n
meas tran done_3 find v(done) at=$&when
meas tran pass_3 find v(pass) at=$&when
resume

* ---- Settling residue during the samples of screen 1 ---------------------------
let from = c_s11 + 60n
let to = c_h1
meas tran in_max max v(vdet) from=$&from to=$&to
meas tran in_min min v(vdet) from=$&from to=$&to
let from = c_s13 + 60n
let to = c_d1
meas tran out_max max v(vdet) from=$&from to=$&to
meas tran out_min min v(vdet) from=$&from to=$&to
let res_in = max(abs(in_max - tester_in), abs(in_min - tester_in))
let res_out = max(abs(out_max - tester_out), abs(out_min - tester_out))
echo "VDET while sampling the input tap: $&in_min to $&in_max V, residue $&res_in V"
echo "VDET while sampling the output tap: $&out_min to $&out_max V, residue $&res_out V"
let inside_in = min(in_min - in_lo, in_hi - in_max)
let inside_out = min(out_min - out_lo, out_hi - out_max)
let dv_in_mv = 1e3*dvin
let dv_out_mv = 1e3*dvout
let residue_in_mv = 1e3*res_in
let residue_out_mv = 1e3*res_out
let inside_in_mv = 1e3*inside_in
let inside_out_mv = 1e3*inside_out
echo "dv_in_mv = $&dv_in_mv"
echo "dv_out_mv = $&dv_out_mv"
echo "residue_in_mv = $&residue_in_mv"
echo "residue_out_mv = $&residue_out_mv"
echo "inside_in_mv = $&inside_in_mv"
echo "inside_out_mv = $&inside_out_mv"

* ---- Verdict ------------------------------------------------------------------
let half = c_vdd/2
let good = (done_1 gt half) and (pass_1 gt half)
let reject_above = (done_2 gt half) and (pass_2 lt half)
let reject_below = (done_3 gt half) and (pass_3 lt half)
let screen = good and reject_above and reject_below
echo "screens: good part passes $&good, window above rejects $&reject_above, window below rejects $&reject_below"
echo "screen_good = $&good"
echo "pass = $&screen"

* ---- Gain of the CW tone at RFOUT, over whole periods before the first START ------
linearize v(rfout)
let step = time[1] - time[0]
let last = floor(c_tin/step)
let first = last - floor(c_tgain/step)
let vout = v(rfout)[first,last-1]
let tt = time[first,last-1]
let phase = 2*pi*c_fc*tt
let re = 2*mean(vout*cos(phase))
let im = 2*mean(vout*sin(phase))
let pout = (re^2 + im^2)/(2*50)
let gain = 10*log10(pout/(1e-3*10^(c_pin/10)))
echo "gain_db = $&gain"
.endc

.end
