Whole LNA macro in test mode with the sequencer in the loop
* ==========================================================================
* macro.sp   Tester screen of the whole macro with lna_seq
* ==========================================================================

* ---- Tester programme ---------------------------------------------------------
* The programme and the windows are those of tester.inc. VDET falls as the tone
* rises, so every dV is negative and each window takes the lower and the higher
* of its two edges. Each tap is read against its own tone-off level: the input
* window is set from the input tap's tone-off reading before the tone is
* applied, and the output window from the output tap's tone-off reading and
* the input tap's dV. The input window is absolute, because the part's own input
* reading would let a damaged pad pass.
.include $ROOT/benches/tester.inc
.include $ROOT/benches/taps.inc
.param tphase = {tsample + 60n}
.param tbreak = 100n
.param tgain  = 100n

* A 20 ps step limit moved the gain read of the window bench by 0.03 dB against
* 10 ps and took 40 % less time (design note 4.7)
.param tmax   = 20p

* ---- Schedule -----------------------------------------------------------------
* One screen: the power-up wait, the input tap's tone-off reading, the tone and
* the input phase, the tone off into the break, the output tap's tone-off
* reading, the tone and the output phase.
.param t_test = 40n
.param t_pre  = {t_test + tpreset}
.param t_off  = {t_test + tpower}
.param t_in   = {t_off + ttone}
.param s1     = {t_off + tfilt}
.param h1     = {s1 + tphase}
.param s2     = {h1 + 10n}
.param o1     = {s2 + tbreak + tset}
.param t_out  = {o1 + ttone}
.param s3     = {o1 + tfilt}
.param d1     = {s3 + tphase}
.param tstop  = {d1 + 10n}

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
VRST   RSTS    0       pwl(0 0  20n 0  {20n + te} {vdd})
VTEST  TESTS   0       pwl(0 0  {t_test} 0  {t_test + te} {vdd})
VSTART STARTS  0       pwl(0 0
+        {s1} 0 {s1 + te} {vdd} {s1 + tw} {vdd} {s1 + tw + te} 0
+        {s2} 0 {s2 + te} {vdd} {s2 + tw} {vdd} {s2 + tw + te} 0
+        {s3} 0 {s3 + te} {vdd} {s3 + tw} {vdd} {s3 + tw + te} 0)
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
* They start near VDET (VDD - 0.8 V at tt)
VTHL   THLS    0       dc {vdd - 0.78}
VTHH   THHS    0       dc {vdd - 0.78}
RTHL   THLS    VTH_LO  1k
RTHH   THHS    VTH_HI  1k

* ---- Meter on VDET ------------------------------------------------------------
RMET   VDET    0       10meg
CMET   VDET    0       10p

* ---- CW source and load -------------------------------------------------------
.param amp = {2*sqrt(100*1e-3*10**(pin/10))}
VENV   ENV     0       pwl(0 0  {t_off} 0  {t_off + 1n} {amp}  {h1} {amp}  {h1 + 1n} 0
+                          {o1} 0  {o1 + 1n} {amp})
BRF    SRC     0       v = v(ENV)*sin(2*3.141592653589793*{fc}*time)
RSRC   SRC     RFIN    50
RLOAD  RFOUT   0       50

XDUT   RFIN RFOUT VDET VTH_LO VTH_HI ABOVE_LO BELOW_HI SEL_IN SEL_OUT DET_EN IBIAS VDD 0 lna

* ---- Values for the control section ---------------------------------------------
.csparam c_ktap   = {ktap}
.csparam c_dvc    = {dvchar}
.csparam c_inspan = {inspan}
.csparam c_glow   = {glow}
.csparam c_ghigh  = {ghigh}
.csparam c_pin    = {pin}
.csparam c_fc     = {fc}
.csparam c_tavg   = {tavg}
.csparam c_tgain  = {tgain}
.csparam c_tpre   = {t_pre}
.csparam c_toff   = {t_off}
.csparam c_tin    = {t_in}
.csparam c_s1     = {s1}
.csparam c_h1     = {h1}
.csparam c_o1     = {o1}
.csparam c_tout   = {t_out}
.csparam c_s3     = {s3}
.csparam c_d1     = {d1}
.csparam c_tstop  = {tstop}
.csparam c_tmax   = {tmax}
.csparam c_vdd    = {vdd}

.control
* ---- Stops where the tester reads its meter or sets a window ---------------------
stop when time = $&c_tpre
stop when time = $&c_toff
stop when time = $&c_tin
stop when time = $&c_o1
stop when time = $&c_tout
save v(vdet) v(rfout) v(done) v(pass) v(xdut.xcmp.vdl)
tran 5p $&c_tstop 0 $&c_tmax

* ---- Input tap: first reading and the preset window --------------------------------
let from = c_tpre - c_tavg
meas tran tester_pre avg v(vdet) from=$&from to=$&c_tpre
let pre_a = tester_pre + c_dvc*10^(-c_inspan)
let pre_b = tester_pre + c_dvc*10^(c_inspan)
let pre_lo = (pre_a + pre_b - abs(pre_a - pre_b))/2
let pre_hi = (pre_a + pre_b + abs(pre_a - pre_b))/2
alter VTHL dc = $&pre_lo
alter VTHH dc = $&pre_hi
resume

* ---- Input tap: tone-off reading and the input window ------------------------------
let from = c_toff - c_tavg
meas tran tester_off_in avg v(vdet) from=$&from to=$&c_toff
let in_a = tester_off_in + c_dvc*10^(-c_inspan)
let in_b = tester_off_in + c_dvc*10^(c_inspan)
let in_lo = (in_a + in_b - abs(in_a - in_b))/2
let in_hi = (in_a + in_b + abs(in_a - in_b))/2
alter VTHL dc = $&in_lo
alter VTHH dc = $&in_hi
echo "tester: input tap off $&tester_off_in V, input window $&in_lo to $&in_hi V"
resume

* ---- Input tap: tone-on reading -------------------------------------------------
let from = c_tin - c_tavg
meas tran tester_in avg v(vdet) from=$&from to=$&c_tin
let dvin = tester_in - tester_off_in
echo "tester: input tap on $&tester_in V, dV in $&dvin V"
resume

* ---- Output tap: tone-off reading and the output window ----------------------------
let from = c_o1 - c_tavg
meas tran tester_off_out avg v(vdet) from=$&from to=$&c_o1
let out_a = tester_off_out + dvin*10^((c_glow - c_ktap)/10)
let out_b = tester_off_out + dvin*10^((c_ghigh - c_ktap)/10)
let out_lo = (out_a + out_b - abs(out_a - out_b))/2
let out_hi = (out_a + out_b + abs(out_a - out_b))/2
alter VTHL dc = $&out_lo
alter VTHH dc = $&out_hi
echo "tester: output tap off $&tester_off_out V, output window $&out_lo to $&out_hi V"
resume

* ---- Output tap: tone-on reading --------------------------------------------------
let from = c_tout - c_tavg
meas tran tester_out avg v(vdet) from=$&from to=$&c_tout
let dvout = tester_out - tester_off_out
echo "tester: output tap on $&tester_out V, dV out $&dvout V"
resume

let when = c_d1 - 1n
meas tran done_1 find v(done) at=$&when
meas tran pass_1 find v(pass) at=$&when

* ---- Settling residue and window distance during the samples -----------------------
* VDET against the tester's tone-on reading, and the lower comparator's filtered
* input against the window edges, from the first sample to the last of each tap
let from = c_s1 + 60n
let to = c_h1
meas tran in_max max v(vdet) from=$&from to=$&to
meas tran in_min min v(vdet) from=$&from to=$&to
meas tran in_fmax max v(xdut.xcmp.vdl) from=$&from to=$&to
meas tran in_fmin min v(xdut.xcmp.vdl) from=$&from to=$&to
let from = c_s3 + 60n
let to = c_d1
meas tran out_max max v(vdet) from=$&from to=$&to
meas tran out_min min v(vdet) from=$&from to=$&to
meas tran out_fmax max v(xdut.xcmp.vdl) from=$&from to=$&to
meas tran out_fmin min v(xdut.xcmp.vdl) from=$&from to=$&to
let res_in = max(abs(in_max - tester_in), abs(in_min - tester_in))
let res_out = max(abs(out_max - tester_out), abs(out_min - tester_out))
echo "VDET while sampling the input tap: $&in_min to $&in_max V, residue $&res_in V"
echo "VDET while sampling the output tap: $&out_min to $&out_max V, residue $&res_out V"
let inside_in = min(in_fmin - in_lo, in_hi - in_fmax)
let inside_out = min(out_fmin - out_lo, out_hi - out_fmax)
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
echo "screen: good part passes $&good"
echo "screen_good = $&good"
echo "pass = $&good"

* ---- Gain read by the tester ------------------------------------------------------
let read = 10*log10(dvout/dvin) + c_ktap
set read_value = "$&read"

* ---- Gain of the CW tone at RFOUT, over whole periods before the first START ------
linearize v(rfout)
let step = time[1] - time[0]
let last = floor(c_s1/step)
let first = last - floor(c_tgain/step)
let vout = v(rfout)[first,last-1]
let tt = time[first,last-1]
let phase = 2*pi*c_fc*tt
let re = 2*mean(vout*cos(phase))
let im = 2*mean(vout*sin(phase))
let pout = (re^2 + im^2)/(2*50)
let gain = 10*log10(pout/(1e-3*10^(c_pin/10)))
echo "gain_db = $&gain"

* ---- Read error against the RFOUT gain ---------------------------------------------
let read = $read_value
let read_error = read - gain
echo "read_db = $&read"
echo "read_error_db = $&read_error"
.endc

.end
