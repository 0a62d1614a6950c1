* ==========================================================================
* lna_buf.spice   Source follower into 50 ohm
* ==========================================================================
* Sizes cite tables/gmid_nfet_01v8_tt.csv (|VDS| 0.9 V).

.subckt lna_buf DRN RFOUT VBS VDD VSS

* ---- Follower -----------------------------------------------------------------
* gm/ID 9.2 at L 0.15, 34 uA/um: 6.8 mA, gm about 63 mS. The body is tied to
* the source, so the device is placed in a deep n-well.
XMF   VDD  DRN  OUT  OUT  sky130_fd_pr__nfet_01v8  L=0.15  W=200  nf=40
+     ad=29     as=30.45  pd=211.6  ps=222.2

* ---- Sink ---------------------------------------------------------------------
* 68 copies of the 100 uA reference at 20 uA/um, L 0.5. This is as much
* current as the power limit allows with 0.5 mW to spare at tt, for the IIP3
* sweep at ss_cold (design note 1.15).
XMS   OUT  VBS  VSS  VSS  sky130_fd_pr__nfet_01v8  L=0.5   W=340  nf=68
+     ad=49.3   as=50.75  pd=359.72 ps=370.3

* ---- DC block -----------------------------------------------------------------
* 9 units of 23.3 um, the area of one 70 um plate
XCO1  OUT   RFOUT sky130_fd_pr__cap_mim_m3_1  w=23.3  l=23.3
XCO2  OUT   RFOUT sky130_fd_pr__cap_mim_m3_1  w=23.3  l=23.3
XCO3  OUT   RFOUT sky130_fd_pr__cap_mim_m3_1  w=23.3  l=23.3
XCO4  OUT   RFOUT sky130_fd_pr__cap_mim_m3_1  w=23.3  l=23.3
XCO5  OUT   RFOUT sky130_fd_pr__cap_mim_m3_1  w=23.3  l=23.3
XCO6  OUT   RFOUT sky130_fd_pr__cap_mim_m3_1  w=23.3  l=23.3
XCO7  OUT   RFOUT sky130_fd_pr__cap_mim_m3_1  w=23.3  l=23.3
XCO8  OUT   RFOUT sky130_fd_pr__cap_mim_m3_1  w=23.3  l=23.3
XCO9  OUT   RFOUT sky130_fd_pr__cap_mim_m3_1  w=23.3  l=23.3

.ends lna_buf
