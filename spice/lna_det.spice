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

* Series switches of about 150 ohm each keep the tap loss small at 2.44 GHz
XSI1  TI    SEL_IN  MI   VSS  sky130_fd_pr__nfet_01v8  L=0.15  W=8     nf=2
+     ad=1.16   as=2.32   pd=9.16   ps=18.3
XSIH  MI    SIB     VBD  VSS  sky130_fd_pr__nfet_01v8  L=0.15  W=0.5   nf=1
+     ad=0.145  as=0.145  pd=1.58   ps=1.58
XSI2  MI    SEL_IN  DG   VSS  sky130_fd_pr__nfet_01v8  L=0.15  W=8     nf=2
+     ad=2.32   as=1.16   pd=18.3   ps=9.16

* The open tap node would otherwise float. 0.1 Mohm holds it at the middle
* node, so a make moves no charge, and adds no noise at the pad.
XRI   TI    MI    VSS  sky130_fd_pr__res_high_po  w=0.35  l=100

* Shorted dummies of half the switch charge on each node, driven by the
* complement, cancel most of the charge that a make or break injects.
XDI1  TI    SIB   TI   VSS  sky130_fd_pr__nfet_01v8  L=0.15  W=4     nf=1
+     ad=1.16   as=1.16   pd=8.58   ps=8.58
XDI2  MI    SIB   MI   VSS  sky130_fd_pr__nfet_01v8  L=0.15  W=8     nf=2
+     ad=1.16   as=2.32   pd=9.16   ps=18.3
XDI3  DG    SIB   DG   VSS  sky130_fd_pr__nfet_01v8  L=0.15  W=4     nf=1
+     ad=1.16   as=1.16   pd=8.58   ps=8.58

* ---- Output tap -------------------------------------------------------------
* Cs = 2 cells from RFOUT and Cp = 9 cells to VSS, so the detector sees the
* same 11 cells as at the input and K_tap = 20*log10(11/2) = 14.81 dB
XCS1  RFOUT TO    sky130_fd_pr__cap_mim_m3_1  w=6  l=6
XCS2  RFOUT TO    sky130_fd_pr__cap_mim_m3_1  w=6  l=6
XCP1  TO    VSS   sky130_fd_pr__cap_mim_m3_1  w=6  l=6
XCP2  TO    VSS   sky130_fd_pr__cap_mim_m3_1  w=6  l=6
XCP3  TO    VSS   sky130_fd_pr__cap_mim_m3_1  w=6  l=6
XCP4  TO    VSS   sky130_fd_pr__cap_mim_m3_1  w=6  l=6
XCP5  TO    VSS   sky130_fd_pr__cap_mim_m3_1  w=6  l=6
XCP6  TO    VSS   sky130_fd_pr__cap_mim_m3_1  w=6  l=6
XCP7  TO    VSS   sky130_fd_pr__cap_mim_m3_1  w=6  l=6
XCP8  TO    VSS   sky130_fd_pr__cap_mim_m3_1  w=6  l=6
XCP9  TO    VSS   sky130_fd_pr__cap_mim_m3_1  w=6  l=6

XSO1  TO    SEL_OUT MO   VSS  sky130_fd_pr__nfet_01v8  L=0.15  W=8     nf=2
+     ad=1.16   as=2.32   pd=9.16   ps=18.3
XSOH  MO    SOB     VBD  VSS  sky130_fd_pr__nfet_01v8  L=0.15  W=0.5   nf=1
+     ad=0.145  as=0.145  pd=1.58   ps=1.58
XSO2  MO    SEL_OUT DG   VSS  sky130_fd_pr__nfet_01v8  L=0.15  W=8     nf=2
+     ad=2.32   as=1.16   pd=18.3   ps=9.16
XRO   TO    MO    VSS  sky130_fd_pr__res_high_po  w=0.35  l=100
XDO1  TO    SOB   TO   VSS  sky130_fd_pr__nfet_01v8  L=0.15  W=4     nf=1
+     ad=1.16   as=1.16   pd=8.58   ps=8.58
XDO2  MO    SOB   MO   VSS  sky130_fd_pr__nfet_01v8  L=0.15  W=8     nf=2
+     ad=1.16   as=2.32   pd=9.16   ps=18.3
XDO3  DG    SOB   DG   VSS  sky130_fd_pr__nfet_01v8  L=0.15  W=4     nf=1
+     ad=1.16   as=1.16   pd=8.58   ps=8.58

* ---- Held copy of VBD -------------------------------------------------------
* The detector output moves about 30 mV per mV of gate bias, and each make
* or break dumps charge into VBD, which recovers over hundreds of ns through
* its 0.5 uA diode. VBD is therefore held on CBH while DET_EN is high. RH keeps
* VBH defined in a DC solution with DET_EN high and leaks VBD into it with a
* time constant of 4 us.
XMH   VBD   DEB   VBH  VSS  sky130_fd_pr__nfet_01v8  L=0.15  W=0.84  nf=1
+     ad=0.24   as=0.24   pd=2.26   ps=2.26
XDH   VBH   DET_EN VBH VSS  sky130_fd_pr__nfet_01v8  L=0.15  W=0.42  nf=1
+     ad=0.12   as=0.12   pd=1.42   ps=1.42
XRH   VBD   VBH   VSS  sky130_fd_pr__res_high_po  w=0.35  l=1000
* 4 units of 22.5 um, the area of one 45 um plate
XCBH1 VBH   VSS   sky130_fd_pr__cap_mim_m3_1  w=22.5  l=22.5
XCBH2 VBH   VSS   sky130_fd_pr__cap_mim_m3_1  w=22.5  l=22.5
XCBH3 VBH   VSS   sky130_fd_pr__cap_mim_m3_1  w=22.5  l=22.5
XCBH4 VBH   VSS   sky130_fd_pr__cap_mim_m3_1  w=22.5  l=22.5

* ---- Local gate bias --------------------------------------------------------
* VBL is a replica near the density of the VBD diode (0.65 against 0.5 uA/um
* at L 0.5), 10 uA through 1 pF, so the detector gate recovers from a make
* within 10 ns
XMB1  NB    VBH    VSS  VSS  sky130_fd_pr__nfet_01v8  L=0.5   W=16    nf=4
+     ad=2.32   as=3.48   pd=9.2    ps=13.8

* NB rises 0.7 V and NBP falls 1.1 V when DET_EN rises. XDB couples the fall
* into VBH against the rise through XMB1, which leaves a hold step of
* 0.2 mV or less from 1.62 to 1.98 V. The step decays through RH and would
* otherwise drift VDET by several mV during a screen.
XDB   NBP   VBH    NBP  VSS  sky130_fd_pr__nfet_01v8  L=0.5   W=9     nf=1
+     ad=2.61   as=2.61   pd=18.6   ps=18.6
XMBE  NBP   DET_EN NB   VSS  sky130_fd_pr__nfet_01v8  L=0.15  W=1     nf=1
+     ad=0.29   as=0.29   pd=2.58   ps=2.58
XMBP  NBP   NBP    VDD  VDD  sky130_fd_pr__pfet_01v8  L=0.5   W=8     nf=2
+     ad=1.16   as=2.32   pd=9.16   ps=18.3
XMBU  NBP   DET_EN VDD  VDD  sky130_fd_pr__pfet_01v8  L=0.15  W=1     nf=1
+     ad=0.29   as=0.29   pd=2.58   ps=2.58
XMBQ  VBL   NBP    VDD  VDD  sky130_fd_pr__pfet_01v8  L=0.5   W=8     nf=2
+     ad=1.16   as=2.32   pd=9.16   ps=18.3
XMDR  VBL   VBL    VSS  VSS  sky130_fd_pr__nfet_01v8  L=0.5   W=16    nf=4
+     ad=2.32   as=3.48   pd=9.2    ps=13.8
XCBL  VBL   VSS   sky130_fd_pr__cap_mim_m3_1  w=22  l=22

* ---- Square-law cell --------------------------------------------------------
* 5 kohm is 40 times the tap reactance, so it takes no signal
XRG   VBL   DG    VSS  sky130_fd_pr__res_high_po  w=0.35  l=5

* gm/ID 20 at L 0.5 (tables/gmid_nfet_01v8_tt.csv), 8.4 uA, Cgg 28 fF
XMD   DX    DG     VSS  VSS  sky130_fd_pr__nfet_01v8  L=0.5   W=12    nf=2
+     ad=1.74   as=3.48   pd=13.2   ps=26.3
XMEN  PDI   DET_EN DX   VSS  sky130_fd_pr__nfet_01v8  L=0.15  W=4     nf=2
+     ad=0.58   as=1.16   pd=4.58   ps=9.16
XMPD  PDI   PDI    VDD  VDD  sky130_fd_pr__pfet_01v8  L=0.5   W=2     nf=1
+     ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPU  PDI   DET_EN VDD  VDD  sky130_fd_pr__pfet_01v8  L=0.15  W=1     nf=1
+     ad=0.29   as=0.29   pd=2.58   ps=2.58

* ---- Output -----------------------------------------------------------------
* The pfets copy the detector 51 times (0.43 mA) and the nfets sink a fixed
* 0.22 mA from VBL, so VDET rests near 0.73 V while the tone term keeps the
* full 0.43 mA scale. RL (3.5 kohm) sets 40 ns with the meter's 10 pF.
XMPO1 VDET  PDI    VDD  VDD  sky130_fd_pr__pfet_01v8  L=0.5   W=60    nf=12
+     ad=8.7    as=10.2   pd=74     ps=87
XMPO2 VDET  PDI    VDD  VDD  sky130_fd_pr__pfet_01v8  L=0.5   W=60    nf=12
+     ad=8.7    as=10.2   pd=74     ps=87
XMS1  VDET  VBL    VSS  VSS  sky130_fd_pr__nfet_01v8  L=0.5   W=96    nf=12
+     ad=13.9   as=16.2   pd=113    ps=130
XMS2  VDET  VBL    VSS  VSS  sky130_fd_pr__nfet_01v8  L=0.5   W=96    nf=12
+     ad=13.9   as=16.2   pd=113    ps=130
XMS3  VDET  VBL    VSS  VSS  sky130_fd_pr__nfet_01v8  L=0.5   W=96    nf=12
+     ad=13.9   as=16.2   pd=113    ps=130
XMS4  VDET  VBL    VSS  VSS  sky130_fd_pr__nfet_01v8  L=0.5   W=16    nf=2
+     ad=2.32   as=4.64   pd=18.6   ps=37.2
XRL   VDET  VSS   VSS  sky130_fd_pr__res_high_po  w=1.41  l=14
XCF   VDET  VSS   sky130_fd_pr__cap_mim_m3_1  w=22  l=22

.ends lna_det
