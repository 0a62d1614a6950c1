# cadet-lark: 2.4 GHz LNA Hard Macro on SKY130

cadet-lark is a low-noise amplifier macro for the receive front end of a 2.4 GHz radio on
SKY130. It is an inductively degenerated cascode: Ls sets the real part of the input impedance
to 50 ohm and Lg with Ls resonates the gate capacitance of M1. A bias mirror fed from a bench
current, and a source-follower buffer into 50 ohm, complete the signal path. A test mode lets a
production tester screen gain with one CW source and DC instruments. A square-law detector is
switched between an input tap at the pad and an output tap at RFOUT, a window comparator judges
its output VDET, and a SystemVerilog sequencer latches PASS when both tap readings lie in their
windows.

```
 port 50R  bond wire       lna_rf (drawn core)                                      port 50R
 RFIN ==Lbw== PAD --Cin-- LGA ==Lg== GATE --M1--M2-- DRN ==Ld== VDD
               |                       |    |         |  Rd + triode load     DRN --follower-- Cout -- RFOUT
               |                      RB   SRC==Ls== VSS                                 |
         input tap (11 cells)          |                              output tap (2 + 9 cells)
               +--------> detector <---+-- VB1 (lna_bias, from IBIAS)                    |
                              |  Cf     <-----------------------------------------------+
                            VDET pin (meter) ---> lna_cmp <--- VTH_LO, VTH_HI
                                                     |  ABOVE_LO, BELOW_HI
           TEST, START, CLK, RST_N ---> lna_seq ---> DET_EN, SEL_IN, SEL_OUT, DONE, PASS
 == lumped coil, Q = 10 at 2.44 GHz, outside the drawn core
```

## Results

The RF core lna_rf (core, bias, buffer, detector, Cin and the supply bypass) is drawn by
layout/lna_rf.tcl (`make layout`) and simulated from its extraction. `make extracted` runs
Magic's extraction through `signoff extract` and joins each transistor's fingers with m
(layout/fingers.py, design note 5.17), and signoff/lna.toml simulates that netlist. The
comparators and the top level stay schematic. The table below gives each locked row's worst
value over the four locked corners (tt, ss, ss_cold and ff) and its value at tt. The figures
come from `signoff sim signoff/lna.toml sp sp_test noise power det macro iip3 p1db --corner
tt,ss,ss_cold,ff --samples 0` on this tree, extracted lna_rf.

| Row | Figure | Limit | Worst value | Corner | At tt | Source |
|---|---|---|---|---|---|---|
| s21 | sp.s21_db | >= 11 dB | 13.60 dB | ff | 13.95 dB | extracted |
| nf | noise.nf_db | <= 4.5 dB | 3.37 dB | ss | 2.71 dB | extracted |
| s11 | sp.s11_db | <= -9 dB | -15.16 dB | ff | -21.20 dB | extracted |
| iip3 | iip3.iip3_dbm | >= -10 dBm | -6.06 dBm | ss | -4.54 dBm | extracted |
| k_normal | sp.k_min | >= 1 | 2.07 | ff | 3.12 | extracted |
| delta_normal | sp.delta_max | <= 1 | 0.9925 | ss | 0.9922 | extracted |
| k_test | sp_test.k_min | >= 1 | 2.12 | ff | 3.13 | extracted |
| delta_test | sp_test.delta_max | <= 1 | 0.9925 | ss | 0.9922 | extracted |
| det_gain | det.gain_err_db | <= 1.5 dB | 0.48 dB | ss | 0.30 dB | extracted |
| power (tt only) | power.p_mw | <= 21 mW | | | 18.13 mW | extracted |
| main_typ, main | macro.gain_db | >= 11 dB | 13.29 dB | ff | 13.60 dB | extracted, comparators schematic, RTL in Icarus |
| screen | macro.pass | 1 | 1 | every corner | 1 | same |
| iip3_typ (stretch, tt) | iip3.iip3_dbm | >= -5 dBm | | | -4.54 dBm | extracted |
| p1db (stretch) | p1db.ip1db_dbm | >= -18 dBm | -16.46 dBm | ss | -15.24 dBm | extracted |
| model_iip3 | model.iip3_err_db | <= 1 dB | not built | | | |
| seq_bench, seq_reset | seq_tb | 0 | not built | | | |
| flow_setup, flow_hold, flow_drc | seq_flow | >= 0 ns, 0 | not built | | | |

The mismatch rows det_gain_mm (six samples at tt) and screen_mm (four samples at ss) are judged
by `signoff run signoff/lna.toml`. results/mismatch-det-tt.csv (`make mismatch`) holds 30
samples of the det bench at tt on the extracted core, all met, the worst (sample 6) at 0.74 dB.
results/mismatch-macro-ss.csv holds 30 samples of the macro screen at ss on the extracted core.
All 30 latch PASS with a gain of at least 13.36 dB, and the worst (sample 25) reads 1.20 mV inside
its input window. The record took 45 minutes with eight runs at a time.
The unbuilt rows and the records still to be made stand in signoff/pending.

`make crossings` ran every bench at the six crossings on the extracted core
(results/crossings.csv) and every row is met there. The worst values are S21 12.90 dB (xfast_hot),
NF 3.31 dB (xfs), S11 -16.47 dB (xslow_cold), IIP3 -5.33 dBm (xfast_cold_rc_lv), K 1.87
(xfast_cold_rc), det_gain 0.81 dB (xfast_hot) and macro gain 12.58 dB (xfast_hot), with PASS at
every crossing. `make cases` (results/screen-cases.csv) rejects a part with a 25 ohm pad leak,
passes the good part with a 150 pF meter when the tester waits for it, keeps VDET inside the
windows after each tap make at ss_cold and ff, and gives an NF of 2.678 dB with the tap network
and 2.671 dB without it (both on the schematic).

The tester programme of the macro bench, and so of the test mode, waits 1000 ns after TEST for
the detector to power up, 150 ns after the tone is applied, 400 ns after each tap is made, and
300 ns between setting the input window and START (design notes 2.16 and 2.18). The input
window is the characterised reading of the extracted core at tt (-7.3 mV at -25 dBm) +/- 3 dB.

Extraction moved the RF figures as below, each the extracted value less the schematic value
from `signoff sim signoff/lna.toml sp noise iip3 --corner tt,ss --schematic` on the same tree.

| Figure | Shift at tt | Shift at ss |
|---|---|---|
| S21 | +0.13 dB | +0.23 dB |
| NF | +0.03 dB | +0.08 dB |
| S11 | -0.36 dB | -1.68 dB |
| IIP3 at -35 dBm | -1.13 dB | -1.42 dB |
| Rollett K, least | 19.5 to 3.1 | 29.4 to 3.8 |

`signoff run signoff/lna_rf.toml` judges the drawn core alone: DRC with zero errors, LVS
matched, the s21 row on Magic's own flat extraction at every corner, and fault 3 (one via of
the DRN strap left out, tests/faults/drn_via.patch) caught by LVS. Fault 1 (Lg at half value,
tests/faults/lg_half.patch) is caught by row s11 in signoff/lna.toml.

The two-tone sweeps of `make iip3` (-40 to -25 dBm per tone) on the extracted core are recorded
in results/iip3-CORNER.csv. They are accepted at tt, ss and ff and rejected at ss_cold, where
the -25 dBm step widens the spread to 1.32 dB (design note 1.12).

| Corner | IM3 slope | Spread | IIP3 at -40, -35, -30, -25 dBm | Verdict |
|---|---|---|---|---|
| tt | 3.10 dB/dB | 0.85 dB | -4.50, -4.54, -4.74, -5.35 dBm | accepted |
| ss | 3.09 dB/dB | 0.82 dB | -6.04, -6.06, -6.25, -6.86 dBm | accepted |
| ss_cold | 3.15 dB/dB | 1.32 dB | -5.07, -5.25, -5.54, -6.39 dBm | rejected |
| ff | 3.11 dB/dB | 0.94 dB | -3.53, -3.66, -3.89, -4.47 dBm | accepted |

The run time of each bench at tt on the extracted core, one ngspice thread, is given below.

| Bench | Run time |
|---|---|
| sp, sp_test, noise, power, det_noise | 1 to 2 s each |
| iip3 | 55 s |
| p1db | 127 s |
| det | 276 s |
| macro | 535 s without the 300 ns comparator wait; 791 s with it, while about 12 runs shared 8 cores |

A whole `make check` from a clean clone of the tree before the comparator wait took 3074 s, of
which `signoff run signoff/lna.toml` took 2913 s, while five to six other simulations shared
the 8 cores, and the det and macro runs took about twice their time on an idle machine. It ended SIGNOFF
OPEN for signoff/lna.toml, with only the unbuilt rows failing, and SIGNOFF PASS for
signoff/lna_rf.toml.

## Use

`make typ` runs the main job: S-parameters, noise and the two-tone IIP3 of the whole macro at
1.8 V and 27 C. `make check` runs the tests: it builds the cosimulation image, runs pytest, runs
`signoff run` on each configuration in signoff/ and prints signoff/pending.

Other targets:

| Target | Action |
|---|---|
| `make` | builds the sequencer image for ngspice's d_cosim (build/lna_seq.vvp) |
| `make layout` | draws lna_rf into build/layout/lna_rf.gds and plots doc/plots/lna_rf.png |
| `make extracted` | extracts lna_rf and joins its fingers into build/extracted/lna_rf_nf.spice |
| `make gmid` | tabulates gm/ID, fT and ID/W of nfet_01v8 and pfet_01v8 into tables/ |
| `make iip3 CORNER=ss` | sweeps equal tones from -40 to -25 dBm and records results/iip3-ss.csv |
| `make crossings` | runs the benches at the six crossings into results/crossings.csv |
| `make mismatch` | records 30 mismatch samples of the macro screen at ss and the det bench at tt |
| `make cases` | runs the screen cases of lna/records.py into results/screen-cases.csv |

## Tools

The project needs the SKY130A kit under `$PDK_ROOT`, ngspice 45 with d_cosim, Icarus Verilog, Magic,
Yosys, Python 3 with numpy, pytest and matplotlib, and `signoff`, the sign-off command installed
on the machine. `signoff run` judges every locked row at every corner. Its last line is the
verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item
is on the pending list, signoff/pending.

## Tree

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block, and the upper levels lna_rf and lna |
| rtl/ | the sequencer lna_seq.sv and its one-vector d_cosim wrapper |
| benches/ | plain ngspice decks, one a locked bench, and the gm/ID sweep |
| layout/ | the Magic script of lna_rf, its plot script and the finger joiner |
| lna/ | the IIP3 measurement (waveform.py, iip3.py, sweep.py), the records and the gm/ID script |
| crossings/ | the crossing corners and the script that tabulates them |
| tests/ | pytest tests, self-made inputs in tests/cases/, planted faults in tests/faults/ |
| tables/ | gm/ID tables, generated by lna/gmid.py |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | design review, design notes and plots |
| results/ | recorded sweeps, crossings, mismatch samples and screen cases |
