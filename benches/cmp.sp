Window comparator: inner-loop step response and tail headroom
* ==========================================================================
* cmp.sp   Comparator loop overshoot and tail headroom on the VDET rest point
* ==========================================================================

* A half comparator under test is driven at its pair through 1 kohm, because
* the input filters of lna_cmp would slow any step far below the loop. Its
* inputs sit at VDET's rest point with vstarve between them, which starves one
* side of the pair, and a step of vstep moves it further in. Both sides are
* starved in turn.
.param vstarve = 60m
.param vstep   = 10m
.param tstep   = 50n
.param tsettle = 400n
.param te      = 100p
.param vmove   = 1m

.include $ROOT/spice/coils.spice
.include $ROOT/spice/lna_rf.spice

* ---- Supply and bias ----------------------------------------------------------
VSUP   SUP     0       {vdd}
XLSUP  SUP     VDD     coil  l=1n
IREF   0       IBIAS   100u

* ---- Drawn core in test mode at the input tap, tone off -------------------------
* lna_rf with its coils as in lna.spice, so that VBC and VDET are bench nodes
XLBW   RFIN    PAD     coil  l=1n
XLG    LGA     GATE    coil  l=5.1n
XLS    SRC     0       coil  l=1.1n
XLD    DRN     VDD     coil  l=10n
RSRC   RFIN    0       50
RLOAD  RFOUT   0       50
VHIGH  HIGH    0       {vdd}
VLOW   LOW     0       0
RDE    HIGH    DET_EN  1k
RSI    HIGH    SEL_IN  1k
RSO    LOW     SEL_OUT 1k
XRF    PAD LGA GATE SRC DRN RFOUT VDET VBC IBIAS SEL_IN SEL_OUT DET_EN VDD 0 lna_rf

* ---- Window comparator on VDET, meter, thresholds --------------------------------
RMET   VDET    0       10meg
CMET   VDET    0       10p
VTHL   THLS    0       dc {vdd - 0.8}
VTHH   THHS    0       dc {vdd - 0.8}
RTHL   THLS    VTH_LO  1k
RTHH   THHS    VTH_HI  1k
XCMP   VDET VTH_LO VTH_HI ABOVE_LO BELOW_HI VBC DET_EN VDD 0 lna_cmp

* ---- Half comparator under test ----------------------------------------------------
VDEN   DENB    0       0
VPOS   PS      0       dc {vdd - 0.8}  pwl(0 {vdd - 0.8})
VNEG   NS      0       dc {vdd - 0.8}
RPOS   PS      INP     1k
RNEG   NS      INN     1k
XUT    INP INN OUT VBC DET_EN DENB VDD 0 lna_cmp_half
CUT    OUT     0       10f

.csparam c_vstarve = {vstarve}
.csparam c_vstep   = {vstep}
.csparam c_tstep   = {tstep}
.csparam c_tsettle = {tsettle}
.csparam c_te      = {te}
.csparam c_vmove   = {vmove}

.control
* ---- VDET rest point -------------------------------------------------------------
op
let rest = v(vdet)
set rest_value = "$&rest"
echo "VDET rest point: $&rest V"

* ---- Tail headroom at the deep input edge ------------------------------------------
* Both thresholds 20 mV below the rest point, the deepest that either window
* reaches at -25 dBm, so the pairs sit at their lowest common mode.
let deep = rest - 0.02
alter vthl dc = $&deep
alter vthh dc = $&deep
op
* The probes name XMT of lna_cmp's schematic, which signoff/lna.toml includes as
* written. An extracted lna_cmp would name its devices otherwise: with a probe
* misspelt on purpose ngspice stopped on the unknown device, and signoff left
* both rows of this bench unmeasured and exited 1.
let head_lo = @m.xcmp.xlo.xmt.msky130_fd_pr__nfet_01v8[vds] - @m.xcmp.xlo.xmt.msky130_fd_pr__nfet_01v8[vdsat]
let head_hi = @m.xcmp.xhi.xmt.msky130_fd_pr__nfet_01v8[vds] - @m.xcmp.xhi.xmt.msky130_fd_pr__nfet_01v8[vdsat]
let tail_headroom_mv = 1e3*min(head_lo, head_hi)
let vdet_rest_v = $rest_value
echo "vdet_rest_v = $&vdet_rest_v"
echo "tail_headroom_mv = $&tail_headroom_mv"

* ---- Steps at the starved operating point --------------------------------------------
* Side INP starved first, then side INN. The overshoot is the largest excursion
* of D1 or G3 past its final value, over the step that it makes. A node that
* moves less than vmove is held by the clamps and is left out of the figure.
set worst_value = 0
let side = 0
set side_value = 0
while side < 2
  let direction = 1 - 2*$side_value
  let base = $rest_value
  let low = base - direction*c_vstarve
  let high = low + direction*c_vstep
  let t1 = c_tstep
  let t2 = c_tstep + c_te
  let tstop = c_tstep + c_tsettle
  alter vneg dc = $&base
  alter @vpos[pwl] = [ 0 $&low $&t1 $&low $&t2 $&high ]
  save v(xut.d1) v(xut.g3)
  tran 0.1n $&tstop 0 0.1n
  linearize v(xut.d1) v(xut.g3)
  let worst = $worst_value
  let step = time[1] - time[0]
  let before = floor(c_tstep/step) - 1
  let after = floor(c_tstep/step) + 1
  let last = length(time) - 1
  foreach node xut.d1 xut.g3
    let wave = v($node)
    let first = wave[before]
    let final = wave[last]
    let swing = final - first
    let past = vecmax(swing*(wave[after,last] - final))/abs(swing)
    let over = 100*past/abs(swing)
    echo "side $side_value, $node: $&first V to $&final V, overshoot $&over %"
    if abs(swing) > c_vmove
      if over > worst
        let worst = over
      end
    end
  end
  set worst_value = "$&worst"
  let side = $side_value + 1
  set side_value = "$&side"
end
let overshoot_pct = $worst_value
echo "overshoot_pct = $&overshoot_pct"
.endc

.end
