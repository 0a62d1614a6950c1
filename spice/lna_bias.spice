* ==========================================================================
* lna_bias.spice   Core replica, cascode and block bias
* ==========================================================================
* IBIAS takes 100 uA from the bench. Sizes cite tables/gmid_nfet_01v8_tt.csv
* and tables/gmid_pfet_01v8_tt.csv (|VDS| 0.9 V).

.subckt lna_bias IBIAS VB1 VBS VBD VBC VCAS DET_EN VDD VSS

* ---- Reference ----------------------------------------------------------------
* 20 uA/um at L 0.5, gm/ID 6.6: same density as the buffer sink
XMR   IBIAS IBIAS VSS VSS  sky130_fd_pr__nfet_01v8  L=0.5   W=5    nf=1
+     ad=1.45   as=1.45   pd=10.58  ps=10.58
* W 2.8 for 50 uA, because the drain of XMN sits 0.3 V below the reference
XMN   PB    IBIAS VSS VSS  sky130_fd_pr__nfet_01v8  L=0.5   W=2.8  nf=1
+     ad=0.812  as=0.812  pd=6.18   ps=6.18

* ---- Buffer sink gate filter --------------------------------------------------
XRS   IBIAS VBS   VSS  sky130_fd_pr__res_high_po  w=0.35  l=50
XCS   VBS   VSS   sky130_fd_pr__cap_mim_m3_1  w=30  l=30

* ---- PMOS mirror --------------------------------------------------------------
* 1 uA/um at L 1 keeps VSG near 1.15 V for headroom at 1.62 V
XPD   PB    PB    VDD VDD  sky130_fd_pr__pfet_01v8  L=1     W=50   nf=10
+     ad=7.25   as=8.7    pd=52.9   ps=63.48
XPR   VB1   PB    VDD VDD  sky130_fd_pr__pfet_01v8  L=1     W=53   nf=10
+     ad=7.685  as=9.222  pd=55.9   ps=67.08
XPC   VCAS  PB    VDD VDD  sky130_fd_pr__pfet_01v8  L=1     W=25   nf=5
+     ad=4.35   as=4.35   pd=31.74  ps=31.74
* 8 uA at the density of XPD for the detector bias
XPT   PT    PB    VDD VDD  sky130_fd_pr__pfet_01v8  L=1     W=8    nf=2
+     ad=1.16   as=2.32   pd=9.16   ps=18.3
XPK   PK    PB    VDD VDD  sky130_fd_pr__pfet_01v8  L=1     W=5    nf=1
+     ad=1.45   as=1.45   pd=10.58  ps=10.58

* ---- M1 replica ---------------------------------------------------------------
* Two 2.5 um fingers of M1 (180 fingers) and half a finger of M2. The cascode
* at VCAS holds the replica drain near the drain voltage of M1. XPR feeds
* 53 uA, 6 percent over 1/90 of 4.5 mA, because the loss of Ls drops about
* 7 mV at the source of M1.
* Two fingers keep M1's finger width, which M1 halved for its gate resistance
XM1R  MIDR  VB1   VSS VSS  sky130_fd_pr__nfet_01v8  L=0.15  W=5    nf=2
+     ad=0.725  as=1.45   pd=5.58   ps=11.16
XM2R  VB1   VCAS  MIDR VSS sky130_fd_pr__nfet_01v8  L=0.15  W=2.5  nf=1
+     ad=0.725  as=0.725  pd=5.58   ps=5.58
XCB   VB1   VSS   sky130_fd_pr__cap_mim_m3_1  w=30  l=30

* ---- Cascode bias -------------------------------------------------------------
* Diode at the density of M2 over Rc: VCAS = VGS(M2) + 25 uA * 16 kohm, so M1
* sees about 0.4 V across drain and source.
XMC   VCAS  VCAS  CR  VSS  sky130_fd_pr__nfet_01v8  L=0.15  W=1.25 nf=1
+     ad=0.3625 as=0.3625 pd=3.08   ps=3.08
XRC   CR    VSS   VSS  sky130_fd_pr__res_high_po  w=0.35  l=16

* ---- Detector bias current, on with DET_EN ------------------------------------
* 8 uA into the ratio pair of lna_det, which turns it into the detector bias
XPTS  VBD   ENB   PT  VDD  sky130_fd_pr__pfet_01v8  L=0.15  W=2    nf=1
+     ad=0.58   as=0.58   pd=4.58   ps=4.58

* ---- Comparator tail bias, on with DET_EN --------------------------------------
XIP   ENB   DET_EN VDD VDD sky130_fd_pr__pfet_01v8  L=0.15  W=1    nf=1
+     ad=0.29   as=0.29   pd=2.58   ps=2.58
XIN   ENB   DET_EN VSS VSS sky130_fd_pr__nfet_01v8  L=0.15  W=0.5  nf=1
+     ad=0.145  as=0.145  pd=1.58   ps=1.58
XPS   VBC   ENB   PK  VDD  sky130_fd_pr__pfet_01v8  L=0.15  W=2    nf=1
+     ad=0.58   as=0.58   pd=4.58   ps=4.58
XMB   VBC   VBC   VSS VSS  sky130_fd_pr__nfet_01v8  L=2     W=2    nf=1
+     ad=0.58   as=0.58   pd=4.58   ps=4.58
XMO   VBC   ENB   VSS VSS  sky130_fd_pr__nfet_01v8  L=0.15  W=0.5  nf=1
+     ad=0.145  as=0.145  pd=1.58   ps=1.58

.ends lna_bias
