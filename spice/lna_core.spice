* ==========================================================================
* lna_core.spice   Inductively degenerated cascode core
* ==========================================================================
* Sizes cite tables/gmid_nfet_01v8_tt.csv (|VDS| 0.9 V).

.subckt lna_core GATE SRC DRN VCAS VDD VSS

* ---- Input device and cascode -------------------------------------------------
* gm/ID 14.5 at L 0.15, 10 uA/um, fT 18 GHz: 4.5 mA, Cgg about 0.55 pF
* 180 fingers of 2.5 um in two rows of 90 bring the gate resistance to 1.1 ohm
XM1   MID  GATE  SRC  VSS  sky130_fd_pr__nfet_01v8  L=0.15  W=450  nf=180
+     ad=65.25  as=66.7   pd=502.2  ps=513.36
* 20 uA/um, gm/ID 11.5: half the width of M1 keeps the drain node small
XM2   DRN  VCAS  MID  VSS  sky130_fd_pr__nfet_01v8  L=0.15  W=225  nf=45
+     ad=33.35  as=33.35  pd=243.3  ps=243.3

* ---- Gate-source capacitor --------------------------------------------------
* About 0.25 pF beside M1 lowers the gate swing for core IIP3. Keep it small,
* because NF rises about 0.5 dB for every further 0.25 pF. The drawn gate bus
* adds 67 fF from GATE to SRC, 39 fF more than the earlier drawing, so the
* plate is 10 um rather than 11 um and the sum stays as it was.
XCGS  GATE SRC   sky130_fd_pr__cap_mim_m3_1  w=10  l=10

* ---- Cascode gate bypass ------------------------------------------------------
XCC   VCAS VSS   sky130_fd_pr__cap_mim_m3_1  w=30  l=30

* ---- Drain load ---------------------------------------------------------------
* Rd in series with a triode nfet shunts the drain to VSS through a DC block.
* The triode gate follows VCAS, which moves with the threshold voltage, so the
* load resistance follows the gm of M1 across process and temperature.
* The triode sits at VDS 0, where source and drain swap every half cycle and
* velocity saturation gives an odd V*|V| term whose IM3 rises 2 dB per dB. At
* L 0.15 and 40 percent of the load that term cancelled the cubic of M1 and the
* follower near -35 dBm, so the triode is kept at L 1 and a fifth of the load.

* DC block as 9 units of 23.3 um, the area of one 70 um plate
XCD1  DRN   LOADC sky130_fd_pr__cap_mim_m3_1  w=23.3  l=23.3
XCD2  DRN   LOADC sky130_fd_pr__cap_mim_m3_1  w=23.3  l=23.3
XCD3  DRN   LOADC sky130_fd_pr__cap_mim_m3_1  w=23.3  l=23.3
XCD4  DRN   LOADC sky130_fd_pr__cap_mim_m3_1  w=23.3  l=23.3
XCD5  DRN   LOADC sky130_fd_pr__cap_mim_m3_1  w=23.3  l=23.3
XCD6  DRN   LOADC sky130_fd_pr__cap_mim_m3_1  w=23.3  l=23.3
XCD7  DRN   LOADC sky130_fd_pr__cap_mim_m3_1  w=23.3  l=23.3
XCD8  DRN   LOADC sky130_fd_pr__cap_mim_m3_1  w=23.3  l=23.3
XCD9  DRN   LOADC sky130_fd_pr__cap_mim_m3_1  w=23.3  l=23.3
* 99 ohm, four fifths of the 120 ohm branch that sets S21 near 14 dB. Two
* 5.73 um bars of 2.2 um in parallel, because the generator's 0.5 um bar fails
* Magic's poly rules.
XRD1  LOADC LOADT VSS  sky130_fd_pr__res_high_po  w=5.73  l=2.2
XRD2  LOADC LOADT VSS  sky130_fd_pr__res_high_po  w=5.73  l=2.2
* 21 ohm at VDS 0 (48 mS at tt, VGS 1.31 V), 5 um fingers
XMT   LOADT LOADG VSS VSS  sky130_fd_pr__nfet_01v8  L=1     W=265  nf=53
+     ad=39.15  as=39.15  pd=285.66 ps=285.66
* Own gate filter, because 1 pF of triode Cgd on VCAS would move the cascode gate
XRG   VCAS  LOADG VSS  sky130_fd_pr__res_high_po  w=0.35  l=20
XCG   LOADG VSS   sky130_fd_pr__cap_mim_m3_1  w=30  l=30

.ends lna_core
