* ==========================================================================
* lna_rf.spice   Drawn RF core: LNA, bias, buffer, detector
* ==========================================================================

.subckt lna_rf PAD LGA GATE SRC DRN RFOUT VDET VBC IBIAS SEL_IN SEL_OUT DET_EN VDD VSS

* ---- Blocks -------------------------------------------------------------------
XCORE GATE SRC DRN VCAS VDD VSS                        lna_core
XBIAS IBIAS VB1 VBS VBD VBC VCAS DET_EN VDD VSS        lna_bias
XBUF  DRN RFOUT VBS VDD VSS                            lna_buf
XDET  PAD RFOUT VDET VBD SEL_IN SEL_OUT DET_EN VDD VSS lna_det

* ---- Input coupling and gate bias ---------------------------------------------
* Cin of 8 pF sits well above Cgs, so Lg has little of it to cancel. It is
* drawn as 9 units of 21 um, the area of one 63 um plate.
XCIN1 PAD   LGA   sky130_fd_pr__cap_mim_m3_1  w=21  l=21
XCIN2 PAD   LGA   sky130_fd_pr__cap_mim_m3_1  w=21  l=21
XCIN3 PAD   LGA   sky130_fd_pr__cap_mim_m3_1  w=21  l=21
XCIN4 PAD   LGA   sky130_fd_pr__cap_mim_m3_1  w=21  l=21
XCIN5 PAD   LGA   sky130_fd_pr__cap_mim_m3_1  w=21  l=21
XCIN6 PAD   LGA   sky130_fd_pr__cap_mim_m3_1  w=21  l=21
XCIN7 PAD   LGA   sky130_fd_pr__cap_mim_m3_1  w=21  l=21
XCIN8 PAD   LGA   sky130_fd_pr__cap_mim_m3_1  w=21  l=21
XCIN9 PAD   LGA   sky130_fd_pr__cap_mim_m3_1  w=21  l=21
XRB   VB1   GATE  VSS  sky130_fd_pr__res_high_po  w=0.35  l=10

* ---- Supply bypass ------------------------------------------------------------
* 16 units of 28 um, close to two 80 um plates
XCV1  VDD   VSS   sky130_fd_pr__cap_mim_m3_1  w=28  l=28
XCV2  VDD   VSS   sky130_fd_pr__cap_mim_m3_1  w=28  l=28
XCV3  VDD   VSS   sky130_fd_pr__cap_mim_m3_1  w=28  l=28
XCV4  VDD   VSS   sky130_fd_pr__cap_mim_m3_1  w=28  l=28
XCV5  VDD   VSS   sky130_fd_pr__cap_mim_m3_1  w=28  l=28
XCV6  VDD   VSS   sky130_fd_pr__cap_mim_m3_1  w=28  l=28
XCV7  VDD   VSS   sky130_fd_pr__cap_mim_m3_1  w=28  l=28
XCV8  VDD   VSS   sky130_fd_pr__cap_mim_m3_1  w=28  l=28
XCV9  VDD   VSS   sky130_fd_pr__cap_mim_m3_1  w=28  l=28
XCV10 VDD   VSS   sky130_fd_pr__cap_mim_m3_1  w=28  l=28
XCV11 VDD   VSS   sky130_fd_pr__cap_mim_m3_1  w=28  l=28
XCV12 VDD   VSS   sky130_fd_pr__cap_mim_m3_1  w=28  l=28
XCV13 VDD   VSS   sky130_fd_pr__cap_mim_m3_1  w=28  l=28
XCV14 VDD   VSS   sky130_fd_pr__cap_mim_m3_1  w=28  l=28
XCV15 VDD   VSS   sky130_fd_pr__cap_mim_m3_1  w=28  l=28
XCV16 VDD   VSS   sky130_fd_pr__cap_mim_m3_1  w=28  l=28

.ends lna_rf
