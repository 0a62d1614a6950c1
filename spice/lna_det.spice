* ==========================================================================
* lna_det.spice   Tap switches and square-law test detector
* ==========================================================================

.subckt lna_det PAD RFOUT VDET VBD SEL_IN SEL_OUT DET_EN VDD VSS

* ---- Select and enable inverters ------------------------------------------
XSIP  SIB   SEL_IN  VDD  VDD  sky130_fd_pr__pfet_01v8  L=0.15  W=1     nf=1
+     ad=0.29   as=0.29   pd=2.58   ps=2.58
XSIN  SIB   SEL_IN  VSS  VSS  sky130_fd_pr__nfet_01v8  L=0.15  W=0.5   nf=1
+     ad=0.145  as=0.145  pd=1.58   ps=1.58
XSOP  SOB   SEL_OUT VDD  VDD  sky130_fd_pr__pfet_01v8  L=0.15  W=1     nf=1
+     ad=0.29   as=0.29   pd=2.58   ps=2.58
XSON  SOB   SEL_OUT VSS  VSS  sky130_fd_pr__nfet_01v8  L=0.15  W=0.5   nf=1
+     ad=0.145  as=0.145  pd=1.58   ps=1.58
XENP  DEB   DET_EN  VDD  VDD  sky130_fd_pr__pfet_01v8  L=0.15  W=1     nf=1
+     ad=0.29   as=0.29   pd=2.58   ps=2.58
XENN  DEB   DET_EN  VSS  VSS  sky130_fd_pr__nfet_01v8  L=0.15  W=0.5   nf=1
+     ad=0.145  as=0.145  pd=1.58   ps=1.58

* ---- Input tap --------------------------------------------------------------
* N = 11 unit cells of 6 um x 6 um (77 fF each, 0.84 pF in all)
XCI1  PAD   TI    sky130_fd_pr__cap_mim_m3_1  w=6  l=6
XCI2  PAD   TI    sky130_fd_pr__cap_mim_m3_1  w=6  l=6
XCI3  PAD   TI    sky130_fd_pr__cap_mim_m3_1  w=6  l=6
XCI4  PAD   TI    sky130_fd_pr__cap_mim_m3_1  w=6  l=6
XCI5  PAD   TI    sky130_fd_pr__cap_mim_m3_1  w=6  l=6
XCI6  PAD   TI    sky130_fd_pr__cap_mim_m3_1  w=6  l=6
XCI7  PAD   TI    sky130_fd_pr__cap_mim_m3_1  w=6  l=6
XCI8  PAD   TI    sky130_fd_pr__cap_mim_m3_1  w=6  l=6
XCI9  PAD   TI    sky130_fd_pr__cap_mim_m3_1  w=6  l=6
XCI10 PAD   TI    sky130_fd_pr__cap_mim_m3_1  w=6  l=6
XCI11 PAD   TI    sky130_fd_pr__cap_mim_m3_1  w=6  l=6

* The whole switch path rests at VSS, so the series switches see the full
* supply as VGS with no body effect. Each is about 35 ohm at tt and 80 ohm at
* ss_cold, which keeps the tap loss nearly the same at every corner.
XSI1  TI    SEL_IN  MI   VSS  sky130_fd_pr__nfet_01v8  L=0.15  W=16    nf=4
+     ad=2.32   as=3.48   pd=18.3   ps=27.5
XSIH  MI    SIB     VSS  VSS  sky130_fd_pr__nfet_01v8  L=0.15  W=0.5   nf=1
+     ad=0.145  as=0.145  pd=1.58   ps=1.58
XSI2  MI    SEL_IN  SW   VSS  sky130_fd_pr__nfet_01v8  L=0.15  W=16    nf=4
+     ad=3.48   as=2.32   pd=27.5   ps=18.3

* The open tap node would otherwise float. 0.1 Mohm holds it at the middle
* node, so a make moves no charge, and adds no noise at the pad.
XRI   TI    MI    VSS  sky130_fd_pr__res_high_po  w=0.35  l=100

* Shorted dummies of half the switch charge on each node, driven by the
* complement, cancel most of the charge that a make or break injects.
XDI1  TI    SIB   TI   VSS  sky130_fd_pr__nfet_01v8  L=0.15  W=8     nf=2
+     ad=1.16   as=2.32   pd=9.16   ps=18.3
XDI2  MI    SIB   MI   VSS  sky130_fd_pr__nfet_01v8  L=0.15  W=16    nf=4
+     ad=2.32   as=3.48   pd=18.3   ps=27.5
XDI3  SW    SIB   SW   VSS  sky130_fd_pr__nfet_01v8  L=0.15  W=8     nf=2
+     ad=1.16   as=2.32   pd=9.16   ps=18.3

* ---- Output tap -------------------------------------------------------------
* Cs = 3 cells from RFOUT and Cp = 8 cells to VSS, so the detector sees the
* same 11 cells as at the input and K_tap = 20*log10(11/3) = 11.29 dB. Three
* cells, not two, put the output reading 2.25 times higher against the same
* detector noise; with two the lower output edge lay 2.8 sigma from the
* reading at the slow cold crossing (design note 2.26).
XCS1  RFOUT TO    sky130_fd_pr__cap_mim_m3_1  w=6  l=6
XCS2  RFOUT TO    sky130_fd_pr__cap_mim_m3_1  w=6  l=6
XCS3  RFOUT TO    sky130_fd_pr__cap_mim_m3_1  w=6  l=6
XCP1  TO    VSS   sky130_fd_pr__cap_mim_m3_1  w=6  l=6
XCP2  TO    VSS   sky130_fd_pr__cap_mim_m3_1  w=6  l=6
XCP3  TO    VSS   sky130_fd_pr__cap_mim_m3_1  w=6  l=6
XCP4  TO    VSS   sky130_fd_pr__cap_mim_m3_1  w=6  l=6
XCP5  TO    VSS   sky130_fd_pr__cap_mim_m3_1  w=6  l=6
XCP6  TO    VSS   sky130_fd_pr__cap_mim_m3_1  w=6  l=6
XCP7  TO    VSS   sky130_fd_pr__cap_mim_m3_1  w=6  l=6
XCP8  TO    VSS   sky130_fd_pr__cap_mim_m3_1  w=6  l=6

XSO1  TO    SEL_OUT MO   VSS  sky130_fd_pr__nfet_01v8  L=0.15  W=16    nf=4
+     ad=2.32   as=3.48   pd=18.3   ps=27.5
XSOH  MO    SOB     VSS  VSS  sky130_fd_pr__nfet_01v8  L=0.15  W=0.5   nf=1
+     ad=0.145  as=0.145  pd=1.58   ps=1.58
XSO2  MO    SEL_OUT SW   VSS  sky130_fd_pr__nfet_01v8  L=0.15  W=16    nf=4
+     ad=3.48   as=2.32   pd=27.5   ps=18.3
XRO   TO    MO    VSS  sky130_fd_pr__res_high_po  w=0.35  l=100
XDO1  TO    SOB   TO   VSS  sky130_fd_pr__nfet_01v8  L=0.15  W=8     nf=2
+     ad=1.16   as=2.32   pd=9.16   ps=18.3
XDO2  MO    SOB   MO   VSS  sky130_fd_pr__nfet_01v8  L=0.15  W=16    nf=4
+     ad=2.32   as=3.48   pd=18.3   ps=27.5
XDO3  SW    SOB   SW   VSS  sky130_fd_pr__nfet_01v8  L=0.15  W=8     nf=2
+     ad=1.16   as=2.32   pd=9.16   ps=18.3

* ---- Switch node and coupling ----------------------------------------------
* SW is held at VSS through 10 kohm, which loses 0.2 dB of the tone. CC is
* common to both taps, so it scales both readings alike and stays out of K_tap.
XRSW  SW    VSS   VSS  sky130_fd_pr__res_high_po  w=0.35  l=10
XCC1  DG    SW    sky130_fd_pr__cap_mim_m3_1  w=6  l=6
XCC2  DG    SW    sky130_fd_pr__cap_mim_m3_1  w=6  l=6
XCC3  DG    SW    sky130_fd_pr__cap_mim_m3_1  w=6  l=6
XCC4  DG    SW    sky130_fd_pr__cap_mim_m3_1  w=6  l=6
XCC5  DG    SW    sky130_fd_pr__cap_mim_m3_1  w=6  l=6
XCC6  DG    SW    sky130_fd_pr__cap_mim_m3_1  w=6  l=6
XCC7  DG    SW    sky130_fd_pr__cap_mim_m3_1  w=6  l=6
XCC8  DG    SW    sky130_fd_pr__cap_mim_m3_1  w=6  l=6
XCC9  DG    SW    sky130_fd_pr__cap_mim_m3_1  w=6  l=6
XCC10 DG    SW    sky130_fd_pr__cap_mim_m3_1  w=6  l=6
XCC11 DG    SW    sky130_fd_pr__cap_mim_m3_1  w=6  l=6
XCC12 DG    SW    sky130_fd_pr__cap_mim_m3_1  w=6  l=6
XCC13 DG    SW    sky130_fd_pr__cap_mim_m3_1  w=6  l=6
XCC14 DG    SW    sky130_fd_pr__cap_mim_m3_1  w=6  l=6
XCC15 DG    SW    sky130_fd_pr__cap_mim_m3_1  w=6  l=6
XCC16 DG    SW    sky130_fd_pr__cap_mim_m3_1  w=6  l=6

* ---- Bias current ------------------------------------------------------------
* VBD carries 8 uA from lna_bias while DET_EN is high. MB is 8 times MA and
* runs near a tenth of its density, so RB drops about 0.1 V, a multiple of Ut,
* and IB (6.5 uA at tt) is proportional to absolute temperature over RB. The
* full scale at VDET is then a resistor ratio times Ut: it follows the
* 1/(n*Ut)^2 of the square law halfway and does not move with the resistor
* corner. MA's current enters only through a logarithm.
XMA   VBD   VBD    VSS  VSS  sky130_fd_pr__nfet_01v8  L=1     W=8     nf=2
+     ad=1.16   as=2.32   pd=9.16   ps=18.3
XMB1  NB    VBD    SB   VSS  sky130_fd_pr__nfet_01v8  L=1     W=16    nf=2
+     ad=2.32   as=4.64   pd=18.6   ps=37.2
XMB2  NB    VBD    SB   VSS  sky130_fd_pr__nfet_01v8  L=1     W=16    nf=2
+     ad=2.32   as=4.64   pd=18.6   ps=37.2
XMB3  NB    VBD    SB   VSS  sky130_fd_pr__nfet_01v8  L=1     W=16    nf=2
+     ad=2.32   as=4.64   pd=18.6   ps=37.2
XMB4  NB    VBD    SB   VSS  sky130_fd_pr__nfet_01v8  L=1     W=16    nf=2
+     ad=2.32   as=4.64   pd=18.6   ps=37.2
XRB   SB    VSS   VSS  sky130_fd_pr__res_high_po  w=0.35  l=15

* 0.8 uA/um at L 2 (tables/gmid_pfet_01v8_tt.csv), gm/ID 9: long pfets for
* the copy, XPR twice XPB
XPB   NB    NB     VDD  VDD  sky130_fd_pr__pfet_01v8  L=2     W=8     nf=2
+     ad=1.16   as=2.32   pd=9.16   ps=18.3
XPR1  VBL   NB     VDD  VDD  sky130_fd_pr__pfet_01v8  L=2     W=8     nf=2
+     ad=1.16   as=2.32   pd=9.16   ps=18.3
XPR2  VBL   NB     VDD  VDD  sky130_fd_pr__pfet_01v8  L=2     W=8     nf=2
+     ad=1.16   as=2.32   pd=9.16   ps=18.3

* ---- Gate bias -----------------------------------------------------------------
* Replica of the detector at four times its width, 13 uA
XMR1  VBL   VBL    VSS  VSS  sky130_fd_pr__nfet_01v8  L=0.5   W=32    nf=4
+     ad=4.64   as=6.96   pd=37.2   ps=55.8
XMR2  VBL   VBL    VSS  VSS  sky130_fd_pr__nfet_01v8  L=0.5   W=32    nf=4
+     ad=4.64   as=6.96   pd=37.2   ps=55.8

* RF that leaks through RG would be rectified by the replica as well and
* take back part of the reading, so VBL is bypassed to VSS.
XCBL1 VBL   VSS   sky130_fd_pr__cap_mim_m3_1  w=6  l=6
XCBL2 VBL   VSS   sky130_fd_pr__cap_mim_m3_1  w=6  l=6
XCBL3 VBL   VSS   sky130_fd_pr__cap_mim_m3_1  w=6  l=6
XCBL4 VBL   VSS   sky130_fd_pr__cap_mim_m3_1  w=6  l=6
XCBL5 VBL   VSS   sky130_fd_pr__cap_mim_m3_1  w=6  l=6

* 10 kohm against CC sets 13 ns, so the charge of a make has gone from the
* gate well within the settle time. The detector moves VDET by about 20 mV per
* mV of gate bias, which rules out a slower gate bias. SW is held the same way.
XRG   VBL   DG    VSS  sky130_fd_pr__res_high_po  w=0.35  l=10

* ---- Square-law cell --------------------------------------------------------
* gm/ID 22.5 at 0.2 uA/um and L 0.5 (tables/gmid_nfet_01v8_tt.csv), 3.3 uA.
* L 0.5 keeps the gate light against CC.
XMD   DX    DG     VSS  VSS  sky130_fd_pr__nfet_01v8  L=0.5   W=16    nf=2
+     ad=2.32   as=4.64   pd=18.6   ps=37.2
XMEN  PDI   DET_EN DX   VSS  sky130_fd_pr__nfet_01v8  L=0.15  W=4     nf=2
+     ad=0.58   as=1.16   pd=4.58   ps=9.16
XMPD  PDI   PDI    VDD  VDD  sky130_fd_pr__pfet_01v8  L=2     W=4     nf=1
+     ad=1.16   as=1.16   pd=8.58   ps=8.58

* ---- Output -----------------------------------------------------------------
* x10 in pfets, then x18 in nfets: 0.53 mA from VDD through RL, so VDET rests
* near VDD - 0.8 V and falls with the tone, with nothing subtracted. PDI is
* left floating while DET_EN is low, so it starts near its level and the copy
* powers up within about 200 ns. RL against the meter's 10 pF and the
* comparator gates sets about 20 ns.
XPO1  ND    PDI    VDD  VDD  sky130_fd_pr__pfet_01v8  L=2     W=20    nf=4
+     ad=2.9    as=4.35   pd=23.2   ps=34.8
XPO2  ND    PDI    VDD  VDD  sky130_fd_pr__pfet_01v8  L=2     W=20    nf=4
+     ad=2.9    as=4.35   pd=23.2   ps=34.8
XNO   ND    ND     VSS  VSS  sky130_fd_pr__nfet_01v8  L=1     W=22    nf=4
+     ad=3.19   as=4.79   pd=25.5   ps=38.3
XNOD  ND    DEB    VSS  VSS  sky130_fd_pr__nfet_01v8  L=0.15  W=0.5   nf=1
+     ad=0.145  as=0.145  pd=1.58   ps=1.58
XSK1  VDET  ND     VSS  VSS  sky130_fd_pr__nfet_01v8  L=1     W=50    nf=10
+     ad=7.25   as=8.7    pd=61.5   ps=73.8
XSK2  VDET  ND     VSS  VSS  sky130_fd_pr__nfet_01v8  L=1     W=50    nf=10
+     ad=7.25   as=8.7    pd=61.5   ps=73.8
XSK3  VDET  ND     VSS  VSS  sky130_fd_pr__nfet_01v8  L=1     W=50    nf=10
+     ad=7.25   as=8.7    pd=61.5   ps=73.8
XSK4  VDET  ND     VSS  VSS  sky130_fd_pr__nfet_01v8  L=1     W=50    nf=10
+     ad=7.25   as=8.7    pd=61.5   ps=73.8
XSK5  VDET  ND     VSS  VSS  sky130_fd_pr__nfet_01v8  L=1     W=50    nf=10
+     ad=7.25   as=8.7    pd=61.5   ps=73.8
XSK6  VDET  ND     VSS  VSS  sky130_fd_pr__nfet_01v8  L=1     W=50    nf=10
+     ad=7.25   as=8.7    pd=61.5   ps=73.8
XSK7  VDET  ND     VSS  VSS  sky130_fd_pr__nfet_01v8  L=1     W=50    nf=10
+     ad=7.25   as=8.7    pd=61.5   ps=73.8
XSK8  VDET  ND     VSS  VSS  sky130_fd_pr__nfet_01v8  L=1     W=50    nf=10
+     ad=7.25   as=8.7    pd=61.5   ps=73.8
XRL   VDD   VDET  VSS  sky130_fd_pr__res_high_po  w=2.85  l=11.5

* ---- Output filter ------------------------------------------------------------
* Six 6 um cells from VDET to VSS, 0.46 pF, in the bottom row of the tap
* array. With RL they hold VDET's ripple at 2fc and the edges of a tap change
* on the core, whatever the meter and the comparators add outside it.
XCF1  VDET  VSS   sky130_fd_pr__cap_mim_m3_1  w=6  l=6
XCF2  VDET  VSS   sky130_fd_pr__cap_mim_m3_1  w=6  l=6
XCF3  VDET  VSS   sky130_fd_pr__cap_mim_m3_1  w=6  l=6
XCF4  VDET  VSS   sky130_fd_pr__cap_mim_m3_1  w=6  l=6
XCF5  VDET  VSS   sky130_fd_pr__cap_mim_m3_1  w=6  l=6
XCF6  VDET  VSS   sky130_fd_pr__cap_mim_m3_1  w=6  l=6

.ends lna_det
