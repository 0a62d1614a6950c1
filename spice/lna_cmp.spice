* ==========================================================================
* lna_cmp.spice   Window comparator on the detector output
* ==========================================================================

* ---- One comparator, OUT high while INP is above INN -----------------------
.subckt lna_cmp_half INP INN OUT VBC DET_EN DENB VDD VSS

* Tail, 6 times the 5 uA VBC diode
XMT   TAIL  VBC    VSS   VSS  sky130_fd_pr__nfet_01v8  L=2     W=12    nf=2
+     ad=1.74   as=3.48   pd=13.2   ps=26.3

* The pair's body sits on TAIL, which floats while the comparator is off and
* leaves the operating point of normal mode to ngspice's transient fallback, so
* TAIL is held at VSS until DET_EN rises
XTD   TAIL  DENB   VSS   VSS  sky130_fd_pr__nfet_01v8  L=0.15  W=0.5   nf=1
+     ad=0.145  as=0.145  pd=1.58   ps=1.58

* Two devices of 288 um2 per side, so the whole comparator stays near 0.3 mV
* sigma of offset. VDET rests as low as 0.74 V at ss, where a regular pair on
* VSS left the tail 57 mV below its saturation voltage. Low-threshold devices
* with their body on the tail (an isolated p-well in deep n-well) raise the
* tail by about 135 mV.
XM1A  D1    INP    TAIL  TAIL sky130_fd_pr__nfet_01v8_lvt  L=3  W=96  nf=12
+     ad=13.9   as=16.2   pd=113    ps=130
XM1B  D1    INP    TAIL  TAIL sky130_fd_pr__nfet_01v8_lvt  L=3  W=96  nf=12
+     ad=13.9   as=16.2   pd=113    ps=130
XM2A  O1    INN    TAIL  TAIL sky130_fd_pr__nfet_01v8_lvt  L=3  W=96  nf=12
+     ad=13.9   as=16.2   pd=113    ps=130
XM2B  O1    INN    TAIL  TAIL sky130_fd_pr__nfet_01v8_lvt  L=3  W=96  nf=12
+     ad=13.9   as=16.2   pd=113    ps=130

* The pfet load needs 1.36 V at 1.62 V and -40 C, which as a diode would
* leave the pair drains at 0.26 V. MF1 holds the mirror gate G3 one VGS below
* D1 instead, so the drains sit about 0.7 V higher and the pair takes inputs
* up to about VDD. MF2 shifts O1 alike for the second stage. Neither adds
* offset, because M3 and M4 still share one gate. Each load is two L 4
* devices in series, at gm/ID near 8, so it adds less offset than the pair.
* XNS gives the followers 20 uA, which pulls G3 down within about 100 ns of
* DET_EN.
XM3A  X3    G3     VDD   VDD  sky130_fd_pr__pfet_01v8  L=4     W=32    nf=4
+     ad=4.64   as=6.96   pd=37.2   ps=55.8
XM3B  D1    G3     X3    VDD  sky130_fd_pr__pfet_01v8  L=4     W=32    nf=4
+     ad=4.64   as=6.96   pd=37.2   ps=55.8
XM4A  X4    G3     VDD   VDD  sky130_fd_pr__pfet_01v8  L=4     W=32    nf=4
+     ad=4.64   as=6.96   pd=37.2   ps=55.8
XM4B  O1    G3     X4    VDD  sky130_fd_pr__pfet_01v8  L=4     W=32    nf=4
+     ad=4.64   as=6.96   pd=37.2   ps=55.8
XMF1  VDD   D1     G3    VSS  sky130_fd_pr__nfet_01v8  L=1     W=8     nf=2
+     ad=1.16   as=2.32   pd=9.16   ps=18.3
XNS1  G3    VBC    VSS   VSS  sky130_fd_pr__nfet_01v8  L=2     W=8     nf=2
+     ad=1.16   as=2.32   pd=9.16   ps=18.3
XMF2  VDD   O1     O2    VSS  sky130_fd_pr__nfet_01v8  L=1     W=8     nf=2
+     ad=1.16   as=2.32   pd=9.16   ps=18.3
XNS2  O2    VBC    VSS   VSS  sky130_fd_pr__nfet_01v8  L=2     W=8     nf=2
+     ad=1.16   as=2.32   pd=9.16   ps=18.3

* MF1 closes a loop through M3 with a pole at G3 of about 15 MHz, which rang
* at -40 C with one side of the pair starved. CD gives D1 the dominant pole.
XCD1  D1    VSS   sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XCD2  D1    VSS   sky130_fd_pr__cap_mim_m3_1  w=30  l=30

* Back-to-back clamps hold O1 within about 0.7 V of D1 instead of the full
* rail, so a 5 mV overdrive is decided within about 80 ns.
XMC1  O1    O1     D1    VSS  sky130_fd_pr__nfet_01v8  L=0.15  W=2     nf=1
+     ad=0.58   as=0.58   pd=4.58   ps=4.58
XMC2  D1    D1     O1    VSS  sky130_fd_pr__nfet_01v8  L=0.15  W=2     nf=1
+     ad=0.58   as=0.58   pd=4.58   ps=4.58

* Parked at VDD while disabled, so the second stage draws nothing
XMU1  G3    DET_EN VDD   VDD  sky130_fd_pr__pfet_01v8  L=0.15  W=0.5   nf=1
+     ad=0.145  as=0.145  pd=1.58   ps=1.58
XMU2  O2    DET_EN VDD   VDD  sky130_fd_pr__pfet_01v8  L=0.15  W=0.5   nf=1
+     ad=0.145  as=0.145  pd=1.58   ps=1.58

* ---- Second stage -----------------------------------------------------------
* XM5 carries the 10 uA of XM6 with O2 at the level of G3, which trims the
* systematic offset to 0.35 mV or less. A small XM5 keeps O2 light.
XM5   Y     O2     VDD   VDD  sky130_fd_pr__pfet_01v8  L=1     W=2     nf=1
+     ad=0.58   as=0.58   pd=4.58   ps=4.58
XM6   Y     VBC    VSS   VSS  sky130_fd_pr__nfet_01v8  L=2     W=4     nf=1
+     ad=1.16   as=1.16   pd=8.58   ps=8.58
XM7   Y     DENB   VSS   VSS  sky130_fd_pr__nfet_01v8  L=0.15  W=0.5   nf=1
+     ad=0.145  as=0.145  pd=1.58   ps=1.58

* ---- Output gate, low while DET_EN is low -----------------------------------
XNP1  NX    Y      VDD   VDD  sky130_fd_pr__pfet_01v8  L=0.15  W=2     nf=1
+     ad=0.58   as=0.58   pd=4.58   ps=4.58
XNP2  OUT   DENB   NX    VDD  sky130_fd_pr__pfet_01v8  L=0.15  W=2     nf=1
+     ad=0.58   as=0.58   pd=4.58   ps=4.58
XNN1  OUT   Y      VSS   VSS  sky130_fd_pr__nfet_01v8  L=0.15  W=0.5   nf=1
+     ad=0.145  as=0.145  pd=1.58   ps=1.58
XNN2  OUT   DENB   VSS   VSS  sky130_fd_pr__nfet_01v8  L=0.15  W=0.5   nf=1
+     ad=0.145  as=0.145  pd=1.58   ps=1.58

.ends lna_cmp_half

.subckt lna_cmp VDET VTH_LO VTH_HI ABOVE_LO BELOW_HI VBC DET_EN VDD VSS

* ---- Enable -----------------------------------------------------------------
XEP   DENB  DET_EN VDD   VDD  sky130_fd_pr__pfet_01v8  L=0.15  W=1     nf=1
+     ad=0.29   as=0.29   pd=2.58   ps=2.58
XEN   DENB  DET_EN VSS   VSS  sky130_fd_pr__nfet_01v8  L=0.15  W=0.5   nf=1
+     ad=0.145  as=0.145  pd=1.58   ps=1.58

* ---- Input filters -----------------------------------------------------------
* Each comparator input sits behind its own 30 kohm and 3.7 pF, with the pair's
* gate on top, about 0.15 us in all. The filter narrows VDET's noise ahead of the
* decision, and the thresholds get the same RC so that both sides of a pair
* settle alike after the tester moves a window.
XRDL  VDET    VDL     VSS  sky130_fd_pr__res_high_po  w=0.35  l=30
XRDH  VDET    VDH     VSS  sky130_fd_pr__res_high_po  w=0.35  l=30
XRTL  VTH_LO  VTL     VSS  sky130_fd_pr__res_high_po  w=0.35  l=30
XRTH  VTH_HI  VTH     VSS  sky130_fd_pr__res_high_po  w=0.35  l=30
XCDL1 VDL     VSS     sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XCDL2 VDL     VSS     sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XCDH1 VDH     VSS     sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XCDH2 VDH     VSS     sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XCTL1 VTL     VSS     sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XCTL2 VTL     VSS     sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XCTH1 VTH     VSS     sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XCTH2 VTH     VSS     sky130_fd_pr__cap_mim_m3_1  w=30  l=30

* VDET rests at VDD while DET_EN is low and falls 0.8 V within about 0.5 us of
* power-up. Through the filter resistors alone the filter charge would hold
* VDET up for about 2 us, so a transmission gate across each resistor stays on
* while DET_EN is low and for about 0.8 us after it rises (FAST, DET_EN delayed
* by 1.1 us of RC). A pfet alone was too weak at ss_cold, where the filtered
* input stayed 26 mV above VDET when it opened. The threshold side has the same
* gates, so both sides stay alike.
XSDLP VDET    FAST    VDL     VDD  sky130_fd_pr__pfet_01v8  L=0.15  W=8     nf=2
+     ad=1.16   as=2.32   pd=9.16   ps=18.3
XSDLN VDET    FASTB   VDL     VSS  sky130_fd_pr__nfet_01v8  L=0.15  W=4     nf=1
+     ad=1.16   as=1.16   pd=8.58   ps=8.58
XSDHP VDET    FAST    VDH     VDD  sky130_fd_pr__pfet_01v8  L=0.15  W=8     nf=2
+     ad=1.16   as=2.32   pd=9.16   ps=18.3
XSDHN VDET    FASTB   VDH     VSS  sky130_fd_pr__nfet_01v8  L=0.15  W=4     nf=1
+     ad=1.16   as=1.16   pd=8.58   ps=8.58
XSTLP VTH_LO  FAST    VTL     VDD  sky130_fd_pr__pfet_01v8  L=0.15  W=8     nf=2
+     ad=1.16   as=2.32   pd=9.16   ps=18.3
XSTLN VTH_LO  FASTB   VTL     VSS  sky130_fd_pr__nfet_01v8  L=0.15  W=4     nf=1
+     ad=1.16   as=1.16   pd=8.58   ps=8.58
XSTHP VTH_HI  FAST    VTH     VDD  sky130_fd_pr__pfet_01v8  L=0.15  W=8     nf=2
+     ad=1.16   as=2.32   pd=9.16   ps=18.3
XSTHN VTH_HI  FASTB   VTH     VSS  sky130_fd_pr__nfet_01v8  L=0.15  W=4     nf=1
+     ad=1.16   as=1.16   pd=8.58   ps=8.58

* ---- Fast-settle delay ---------------------------------------------------------
XRY   DET_EN  DLY     VSS  sky130_fd_pr__res_high_po  w=0.35  l=300
XCY1  DLY     VSS     sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XCY2  DLY     VSS     sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XFP1  FASTB   DLY     VDD   VDD  sky130_fd_pr__pfet_01v8  L=0.15  W=1     nf=1
+     ad=0.29   as=0.29   pd=2.58   ps=2.58
XFN1  FASTB   DLY     VSS   VSS  sky130_fd_pr__nfet_01v8  L=0.15  W=0.5   nf=1
+     ad=0.145  as=0.145  pd=1.58   ps=1.58
XFP2  FAST    FASTB   VDD   VDD  sky130_fd_pr__pfet_01v8  L=0.15  W=1     nf=1
+     ad=0.29   as=0.29   pd=2.58   ps=2.58
XFN2  FAST    FASTB   VSS   VSS  sky130_fd_pr__nfet_01v8  L=0.15  W=0.5   nf=1
+     ad=0.145  as=0.145  pd=1.58   ps=1.58

* ---- Window -----------------------------------------------------------------
XLO   VDL     VTL     ABOVE_LO  VBC  DET_EN  DENB  VDD  VSS  lna_cmp_half
XHI   VTH     VDH     BELOW_HI  VBC  DET_EN  DENB  VDD  VSS  lna_cmp_half

.ends lna_cmp
