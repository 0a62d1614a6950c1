* ==========================================================================
* lna_det.spice   Tap switches and square-law test detector
* ==========================================================================

.subckt lna_det PAD RFOUT VDET VBD SEL_IN SEL_OUT DET_EN VDD VSS

* ---- Select inverters -----------------------------------------------------
XSIP  SIB   SEL_IN  VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSIN  SIB   SEL_IN  VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5  nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSOP  SOB   SEL_OUT VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSON  SOB   SEL_OUT VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5  nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---- Input tap, N = 11 unit cells ----------------------------------------
XCI1  PAD TI sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCI2  PAD TI sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCI3  PAD TI sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCI4  PAD TI sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCI5  PAD TI sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCI6  PAD TI sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCI7  PAD TI sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCI8  PAD TI sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCI9  PAD TI sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCI10 PAD TI sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCI11 PAD TI sky130_fd_pr__cap_mim_m3_1 w=5 l=5

XSI1  TI  SEL_IN MI  VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4   nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XRI   TI  MI     VSS sky130_fd_pr__res_high_po w=0.35 l=100
XSIH  MI  SIB    VBD VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSI2  MI  SEL_IN DG  VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4   nf=2 ad=1.16 as=0.58 pd=9.16 ps=4.58
XDI1  TI  SIB    TI  VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2   nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDI2  MI  SIB    MI  VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4   nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XDI3  DG  SIB    DG  VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2   nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- Output tap, Cs = 2 and Cp = 9 unit cells ---------------------------
XCS1  RFOUT TO sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCS2  RFOUT TO sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCP1  TO VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCP2  TO VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCP3  TO VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCP4  TO VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCP5  TO VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCP6  TO VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCP7  TO VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCP8  TO VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCP9  TO VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5

XSO1  TO  SEL_OUT MO  VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4   nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XRO   TO  MO      VSS sky130_fd_pr__res_high_po w=0.35 l=100
XSOH  MO  SOB     VBD VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSO2  MO  SEL_OUT DG  VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4   nf=2 ad=1.16 as=0.58 pd=9.16 ps=4.58
XDO1  TO  SOB     TO  VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2   nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDO2  MO  SOB     MO  VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4   nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XDO3  DG  SOB     DG  VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2   nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- Local gate bias -----------------------------------------------------
XMB1  NB   VBD    VSS VSS sky130_fd_pr__nfet_01v8 L=0.5  W=16 nf=4 ad=2.32 as=3.48 pd=9.2  ps=13.8
XMBE  NBP  DET_EN NB  VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1  nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBP  NBP  NBP    VDD VDD sky130_fd_pr__pfet_01v8 L=0.5  W=8  nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.3
XMBU  NBP  DET_EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1  nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBQ  VBL  NBP    VDD VDD sky130_fd_pr__pfet_01v8 L=0.5  W=8  nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.3
XMDR  VBL  VBL    VSS VSS sky130_fd_pr__nfet_01v8 L=0.5  W=16 nf=4 ad=2.32 as=3.48 pd=9.2  ps=13.8
XCBL  VBL  VSS    sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCBD  VBD  VSS    sky130_fd_pr__cap_mim_m3_1 w=7  l=7

* ---- Detector -------------------------------------------------------------
XRG   VBL DG  VSS sky130_fd_pr__res_high_po w=0.35 l=10
XMD   DX  DG  VSS VSS sky130_fd_pr__nfet_01v8 L=0.5  W=24 nf=4 ad=3.48 as=5.22 pd=13.2 ps=19.8
XMEN  PDI DET_EN DX VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMPD  PDI PDI VDD VDD sky130_fd_pr__pfet_01v8 L=0.5  W=4  nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPU  PDI DET_EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPO  VDET PDI VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=60 nf=12 ad=8.7 as=10.15 pd=70 ps=82
XRL   VDET VSS VSS sky130_fd_pr__res_high_po w=1.41 l=14
XCF   VDET VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22

.ends lna_det
