Window distance of the screen over the noise at the comparator inputs
* ==========================================================================
* window.sp   Tap readings at -25 dBm, settling and decision noise
* ==========================================================================

.include $ROOT/benches/tester.inc
.include $ROOT/benches/taps.inc

* Each segment is long enough for VDET to settle well past the programme's
* waits, so its end is taken as the final level of that segment. The first
* holds the power-up after TEST at ton.
.param ton    = 20n
.param tup    = 2000n
.param tseg   = 800n
.param tr     = 1n
.param tmax   = 20p

.include $ROOT/spice/coils.spice
.include $ROOT/spice/lna_rf.spice
.include $ROOT/spice/lna.spice

* KLU gives wrong .noise results, so the sparse solver is used.
.options sparse

* ---- Supply and bias ----------------------------------------------------------
VSUP   SUP     0       {vdd}
XLSUP  SUP     VDD     coil  l=1n
IREF   0       IBIAS   100u

* ---- Test controls ------------------------------------------------------------
* Test mode from ton: input tap for two segments, a 20 ns break with the tone
* off, then the output tap for two. The tone is off in the first segment of each.
.param t1     = {tup}
.param t2     = {tup + tseg}
.param t3     = {tup + 2*tseg}
.param t4     = {tup + 3*tseg}
VDE    DE      0       dc 0  pwl(0 0  {ton} 0  {ton + 0.1n} {vdd})
VSI    SI      0       dc 0  pwl(0 0  {ton} 0  {ton + 0.1n} {vdd}  {t2} {vdd}  {t2 + 0.1n} 0)
VSO    SO      0       dc 0  pwl(0 0  {t2 + 20n} 0  {t2 + 20.1n} {vdd})
RDE    DE      DET_EN  1k
RSI    SI      SEL_IN  1k
RSO    SO      SEL_OUT 1k

* Thresholds held near the VDET rest point at tt
VTHL   THLS    0       dc {vdd - 0.78}
VTHH   THHS    0       dc {vdd - 0.78}
RTHL   THLS    VTH_LO  1k
RTHH   THHS    VTH_HI  1k

* ---- Meter on VDET ------------------------------------------------------------
RMET   VDET    0       10meg
CMET   VDET    0       10p

* ---- Tone source --------------------------------------------------------------
.param amp = {2*sqrt(100*1e-3*10**(pin/10))}
VENV   ENV     0       pwl(0 0  {t1} 0  {t1 + tr} {amp}  {t2} {amp}  {t2 + tr} 0
+                          {t3} 0  {t3 + tr} {amp})
BRF    SRC1    0       v = v(ENV)*sin(2*3.141592653589793*{fc}*time)
VAC    SRC     SRC1    dc 0  ac 1
RSRC   SRC     RFIN    50
RLOAD  RFOUT   0       50

XDUT   RFIN RFOUT VDET VTH_LO VTH_HI ABOVE_LO BELOW_HI SEL_IN SEL_OUT DET_EN IBIAS VDD 0 lna

.csparam c_ton    = {ton}
.csparam c_t1     = {t1}
.csparam c_t2     = {t2}
.csparam c_t3     = {t3}
.csparam c_t4     = {t4}
.csparam c_tavg   = {tavg}
.csparam c_tmax   = {tmax}
.csparam c_tpower = {tpower}
.csparam c_ktap   = {ktap}
.csparam c_dvc    = {dvchar}
.csparam c_inspan = {inspan}
.csparam c_glow   = {glow}
.csparam c_ghigh  = {ghigh}
.csparam c_ttone  = {ttone}
.csparam c_tset   = {tset}
.csparam c_tfilt  = {tfilt}
.csparam c_tdec   = {tdecide}
.csparam c_vdd    = {vdd}

.control
* ---- Readings -----------------------------------------------------------------
save v(vdet) v(xdut.xcmp.vdl)
tran 5p $&c_t4 0 $&c_tmax
linearize v(vdet) v(xdut.xcmp.vdl)
let vdet = v(vdet)
let vfilt = v(xdut.xcmp.vdl)
let step = time[1] - time[0]
let bound = vector(5)
let bound[0] = c_ton
let bound[1] = c_t1
let bound[2] = c_t2
let bound[3] = c_t3
let bound[4] = c_t4
let reading = vector(4)
let index = 0
while index < 4
  let first = floor((bound[index + 1] - c_tavg)/step)
  let last = floor(bound[index + 1]/step) - 1
  let reading[index] = mean(vdet[first,last])
  let index = index + 1
end
let dvin = reading[1] - reading[0]
let dvout = reading[3] - reading[2]
let gread = 10*log10(dvout/dvin) + c_ktap
let off_in = reading[0]
let on_in = reading[1]
let off_out = reading[2]
let on_out = reading[3]
echo "VDET readings: input tap off $&off_in V, on $&on_in V; output tap off $&off_out V, on $&on_out V"

* ---- Settling -----------------------------------------------------------------
* Time from each step until the tester's reading, VDET averaged over tavg and
* ending at that time, stays within 1 % of the tap's own dV of the segment's
* final level (0.04 dB of gain read): power-up and the tap make against the
* tone-off level, the tone against the tone-on level. VDET itself carries the
* carrier's ripple (about 130 uV peak to peak at the output tap), more than the
* 1 % band, which the meter and the comparator input filters average out. The filter residue is
* the distance of the lower comparator's filtered input from VDET's final level,
* tfilt after the tone is applied.
let tol = vector(4)
let tol[0] = 0.01*abs(dvin)
let tol[1] = 0.01*abs(dvin)
let tol[2] = 0.01*abs(dvout)
let tol[3] = 0.01*abs(dvout)
let npts = length(vdet)
let nav = floor(c_tavg/step)
let cum = integ(vdet)
* meter[m] is the mean of VDET over the tavg that ends at sample m + nav
let meter = (cum[nav, npts - 1] - cum[0, npts - 1 - nav])/(nav*step)
let settle = vector(4)
let index = 0
while index < 4
  let start = floor(bound[index]/step) + 1
  let first = start
  if first < nav
    let first = nav
  end
  let last = floor(bound[index + 1]/step) - 1
  let part = meter[first - nav, last - nav]
  let count = vector(length(part))
  let settle[index] = step*(first - start + vecmax(count*(abs(part - reading[index]) gt tol[index])) + 1)
  let index = index + 1
end
let settle_power_ns = 1e9*settle[0]
let settle_tone_in_ns = 1e9*settle[1]
let settle_tap_ns = 1e9*(settle[2] - 20e-9)
let settle_tone_out_ns = 1e9*settle[3]
echo "settle_power_ns = $&settle_power_ns"
echo "settle_tone_in_ns = $&settle_tone_in_ns"
echo "settle_tap_ns = $&settle_tap_ns"
echo "settle_tone_out_ns = $&settle_tone_out_ns"

* VDET at the programme's own tone-off reading of the input tap, against the
* settled level, and the filtered input tfilt after each tone step
let at = floor((c_ton + c_tpower)/step)
let early_off_uv = 1e6*(vdet[at] - reading[0])
let at = floor((c_t1 + c_tfilt)/step)
let residue_in = vfilt[at] - reading[1]
let at = floor((c_t3 + c_tfilt)/step)
let residue_out = vfilt[at] - reading[3]
let filter_residue_uv = 1e6*max(abs(residue_in), abs(residue_out))
echo "early_off_uv = $&early_off_uv"

echo "filter_residue_uv = $&filter_residue_uv"

* ---- Windows and distances ----------------------------------------------------
* Distances are in dV, taken as the tester's programme takes its windows: the
* input window around dvchar, the output window from the part's own dV in.
let in_shallow = c_dvc*10^(-c_inspan)
let in_deep = c_dvc*10^(c_inspan)
let out_shallow = dvin*10^((c_glow - c_ktap)/10)
let out_deep = dvin*10^((c_ghigh - c_ktap)/10)
let dist_in_shallow = in_shallow - dvin
let dist_in_deep = dvin - in_deep
let dist_out_shallow = out_shallow - dvout
let dist_out_deep = dvout - out_deep
let dv_in_mv = 1e3*dvin
let dv_out_mv = 1e3*dvout
let gain_read_db = gread
echo "dv_in_mv = $&dv_in_mv"
echo "dv_out_mv = $&dv_out_mv"
echo "gain_read_db = $&gain_read_db"
let d_in_mv = 1e3*min(dist_in_shallow, dist_in_deep)
let d_out_mv = 1e3*min(dist_out_shallow, dist_out_deep)
echo "input window edges $&in_shallow V, $&in_deep V; output window edges $&out_shallow V, $&out_deep V (dV)"
echo "distance_in_mv = $&d_in_mv"
echo "distance_out_mv = $&d_out_mv"

* ---- Noise at the comparator inputs -----------------------------------------------
* Band from 1/tdecide, below which the tester's tone-off reading of the tap
* still holds the noise, to 1 GHz, far past the filter and VDET's own pole.
* Each tap's noise is read across the lower comparator's pair, filtered VDET
* against the filtered threshold, with the tone off.
let flo = 1/c_tdec
let band_lo_khz = 1e-3*flo
echo "band_lo_khz = $&band_lo_khz"
set readings = $curplot
save all
alter vde dc = $&c_vdd
alter vsi dc = $&c_vdd
alter vso dc = 0
noise v(xdut.xcmp.vdl, xdut.xcmp.vtl) vac dec 20 $&flo 1g
set noise_in_value = "$&onoise_total"
setplot $readings
alter vsi dc = 0
alter vso dc = $&c_vdd
noise v(xdut.xcmp.vdl, xdut.xcmp.vtl) vac dec 20 $&flo 1g
set noise_out_value = "$&onoise_total"
setplot $readings
let noise_in = $noise_in_value
let noise_out = $noise_out_value
let noise_in_uv = 1e6*noise_in
let noise_out_uv = 1e6*noise_out
echo "noise_in_uv = $&noise_in_uv"
echo "noise_out_uv = $&noise_out_uv"

* ---- Window distance over noise ---------------------------------------------------
let sigma_in = min(dist_in_shallow, dist_in_deep)/noise_in
let sigma_out = min(dist_out_shallow, dist_out_deep)/noise_out
let window_sigma = min(sigma_in, sigma_out)
echo "sigma_in = $&sigma_in"
echo "sigma_out = $&sigma_out"
echo "window_sigma = $&window_sigma"
.endc

.end
