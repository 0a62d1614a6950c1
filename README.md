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

The table below holds each locked row at the typical corner (tt, 1.8 V, 27 C) as the first cut
gave it. The circuit has changed since (drain load, detector, comparators), so these figures are
out of date, except where the text below gives newer ones. lna_rf is drawn by layout/lna_rf.tcl
(`make layout`), and `signoff run signoff/lna_rf.toml` judges it with DRC, LVS and its s21 row on
the extracted netlist: 13.93 dB at tt, 14.61 dB at ss, 14.72 dB at ss_cold and 13.60 dB at ff,
SIGNOFF PASS in 31 s. signoff/lna.toml still simulates the schematic of lna_rf (signoff/pending,
extracted_rows). On the schematic, with every block of the present tree, `signoff sim
signoff/lna.toml det macro sp_test power sp noise --corner tt,ss,ss_cold,ff` met every row,
with det_gain at most 1.13 dB (ff), S21 at least 13.55 dB (ff) and power 18.13 mW at tt.

| Row | Figure | Limit | Value at tt | Source | Run |
|---|---|---|---|---|---|
| s21 | sp.s21_db | >= 11 dB | 16.55 dB | schematic | `signoff sim signoff/lna.toml sp --corner tt` |
| s11 | sp.s11_db | <= -9 dB | -24.83 dB | schematic | same |
| k_normal | sp.k_min | > 1 | 22.10 | schematic | same |
| delta_normal | sp.delta_max | < 1 | 0.9921 | schematic | same |
| k_test | sp_test.k_min | > 1 | 22.16 | schematic | `signoff sim signoff/lna.toml sp_test --corner tt` |
| delta_test | sp_test.delta_max | < 1 | 0.9924 | schematic | same |
| nf | noise.nf_db | <= 4.5 dB | 2.48 dB | schematic | `signoff sim signoff/lna.toml noise --corner tt` |
| iip3 | iip3.iip3_dbm | >= -10 dBm | +3.40 dBm | schematic | `signoff sim signoff/lna.toml iip3 --corner tt` |
| iip3_typ (stretch) | iip3.iip3_dbm | >= -5 dBm | +3.40 dBm | schematic | same |
| p1db (stretch) | p1db.ip1db_dbm | >= -18 dBm | -15.36 dBm | schematic | `signoff sim signoff/lna.toml p1db --corner tt` |
| det_gain | det.gain_err_db | <= 1.5 dB | 0.33 dB | schematic | `signoff sim signoff/lna.toml det --corner tt` |
| power | power.p_mw | <= 21 mW | 18.14 mW | schematic | `signoff sim signoff/lna.toml power --corner tt` |
| main_typ | macro.gain_db | >= 11 dB | 16.43 dB | schematic with the RTL in Icarus | `signoff sim signoff/lna.toml macro --corner tt` |
| screen | macro.pass | 1 | 1 | schematic with the RTL in Icarus | same |
| model_iip3 | model.iip3_err_db | <= 1 dB | not built | | |
| seq_bench, seq_reset | seq_tb | 0 | not built | | |
| flow_setup, flow_hold, flow_drc | seq_flow | >= 0 ns, 0 | not built | | |

The worst value of each row over the four locked corners (tt, ss, ss_cold and ff) comes from
`signoff run signoff/lna.toml`, also on the schematic. Every binding row on transistors is met
at every corner except det_gain (2.76 dB at ss_cold), screen (PASS = 0 at ss_cold) and
screen_mm (2 of 4 samples fail at ss). Those three stand in signoff/pending with their reasons.
The worst corners of the met rows are listed below.

| Row | Worst value | Corner |
|---|---|---|
| s21 | 16.38 dB | ff |
| nf | 3.10 dB | ss |
| s11 | -17.08 dB | ff |
| iip3 | -0.87 dBm | ff |
| k_normal, k_test | 12.50, 12.40 | ff |
| delta_normal, delta_test | 0.9926, 0.9928 | ss_cold, ss |
| main | 16.29 dB | ff |
| det_gain_mm | 0.66 dB | tt, sample 6 |

The IIP3 row is read from one two-tone at -35 dBm per tone, as the specification asks. The
recorded sweeps from -40 to -25 dBm show that this point lies near a null of the IM3 products,
where the core and follower terms cancel, so the sweep code rejects both sweeps. At tt the IM3
slope is 3.15 dB/dB and the per-step IIP3 runs from -4.91 to +3.40 dBm (spread 8.30 dB). At ss
the slope is 3.64 dB/dB and the IIP3 runs from -6.61 to +1.37 dBm. The records are
results/iip3-tt.csv and results/iip3-ss.csv, made by `make iip3 CORNER=tt` and
`make iip3 CORNER=ss`.

Fault 1 (Lg at half value, tests/faults/lg_half.patch) moves S11 at tt from -25.05 to
-8.40 dB, and `signoff run` shows it caught by row s11.

The run time of each bench at tt, one ngspice thread, is given below.

| Bench | Run time |
|---|---|
| sp, sp_test, noise, power | 1 to 2 s each |
| iip3 | 32 s |
| p1db | 101 s |
| det | 126 s |
| macro | 260 s |

A whole `make check` from a clean clone took 9 min 48 s on 8 cores, of which `signoff run` took
559 s.

## Use

`make typ` runs the main job: S-parameters, noise and the two-tone IIP3 of the whole macro at
1.8 V and 27 C. `make check` runs the tests: it builds the cosimulation image, runs pytest, runs
`signoff run` on each configuration in signoff/ and prints signoff/pending.

Other targets:

| Target | Action |
|---|---|
| `make` | builds the sequencer image for ngspice's d_cosim (build/lna_seq.vvp) |
| `make gmid` | tabulates gm/ID, fT and ID/W of nfet_01v8 and pfet_01v8 into tables/ |
| `make iip3 CORNER=ss` | sweeps equal tones from -40 to -25 dBm and records results/iip3-ss.csv |

## Tools

The project needs the SKY130A kit under `$PDK_ROOT`, ngspice 45 with d_cosim, Icarus Verilog,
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
| lna/ | the IIP3 measurement (waveform.py, iip3.py, sweep.py) and the gm/ID script |
| tests/ | pytest tests, self-made inputs in tests/cases/, planted faults in tests/faults/ |
| tables/ | gm/ID tables, generated by lna/gmid.py |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | design review, design notes and plots |
| results/ | recorded sweeps |
