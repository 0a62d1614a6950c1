gm/ID characterisation of nfet_01v8 and pfet_01v8
* ==========================================================================
* gmid.sp   gm/ID sweep of one nfet and one pfet
* ==========================================================================
* The deck names no models, because lna/gmid.py adds the kit's .lib line for
* each corner after the title. One run sweeps every L of the table.
* Its @m probes name the deck's own bare devices. It runs in plain ngspice
* (make gmid) and never on an extracted netlist, where devices are renumbered.

.param l_um = 0.15
.param w_um = 5

* ---- Bias --------------------------------------------------------------------
vgs     gn   0    0
vdsn    dn   0    0.9
egp     gp   0    gn  0  -1
vdsp    dp   0   -0.9

* ---- Devices -----------------------------------------------------------------
xn      dn  gn  0  0  sky130_fd_pr__nfet_01v8  l={l_um}  w={w_um}  nf=1
+       ad={0.29*w_um}  as={0.29*w_um}  pd={2*w_um+0.58}  ps={2*w_um+0.58}
xp      dp  gp  0  0  sky130_fd_pr__pfet_01v8  l={l_um}  w={w_um}  nf=1
+       ad={0.29*w_um}  as={0.29*w_um}  pd={2*w_um+0.58}  ps={2*w_um+0.58}

.save @m.xn.msky130_fd_pr__nfet_01v8[id]   @m.xn.msky130_fd_pr__nfet_01v8[gm]
.save @m.xn.msky130_fd_pr__nfet_01v8[cgg]  @m.xn.msky130_fd_pr__nfet_01v8[cgso]
.save @m.xn.msky130_fd_pr__nfet_01v8[cgdo]
.save @m.xp.msky130_fd_pr__pfet_01v8[id]   @m.xp.msky130_fd_pr__pfet_01v8[gm]
.save @m.xp.msky130_fd_pr__pfet_01v8[cgg]  @m.xp.msky130_fd_pr__pfet_01v8[cgso]
.save @m.xp.msky130_fd_pr__pfet_01v8[cgdo]

* ---- Sweep over L ------------------------------------------------------------
* The cgg of the model is intrinsic only, so the overlap terms cgso and cgdo
* are written as well and added in the script.
.control
set wr_singlescale
set wr_vecnames
foreach length 0.15 0.5 1 2
  alterparam l_um = $length
  reset
  dc vgs 0 1.8 0.01
  wrdata gmid_nfet_01v8_l{$length}.dat @m.xn.msky130_fd_pr__nfet_01v8[id] @m.xn.msky130_fd_pr__nfet_01v8[gm] @m.xn.msky130_fd_pr__nfet_01v8[cgg] @m.xn.msky130_fd_pr__nfet_01v8[cgso] @m.xn.msky130_fd_pr__nfet_01v8[cgdo]
  wrdata gmid_pfet_01v8_l{$length}.dat @m.xp.msky130_fd_pr__pfet_01v8[id] @m.xp.msky130_fd_pr__pfet_01v8[gm] @m.xp.msky130_fd_pr__pfet_01v8[cgg] @m.xp.msky130_fd_pr__pfet_01v8[cgso] @m.xp.msky130_fd_pr__pfet_01v8[cgdo]
end
quit
.endc

.end
