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
* Cin of 8 pF sits well above Cgs, so Lg has little of it to cancel.
XCIN  PAD   LGA   sky130_fd_pr__cap_mim_m3_1  w=63  l=63
XRB   VB1   GATE  VSS  sky130_fd_pr__res_high_po  w=0.35  l=10

* ---- Supply bypass ------------------------------------------------------------
XCV1  VDD   VSS   sky130_fd_pr__cap_mim_m3_1  w=80  l=80
XCV2  VDD   VSS   sky130_fd_pr__cap_mim_m3_1  w=80  l=80

* ---- Wire load estimates ------------------------------------------------------
CWP   PAD   VSS   20f
CWL   LGA   VSS   10f
CWG   GATE  VSS   20f
CWS   SRC   VSS   10f

.ends lna_rf
