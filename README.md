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
         input tap (11 cells)          |                              output tap (3 + 8 cells)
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
Magic's extraction through `signoff extract` and joins each transistor's fingers with m and mult
(layout/fingers.py, design notes 5.17 and 5.19), and signoff/lna.toml simulates that netlist.
The comparators and the top level stay schematic. The table below gives each locked row's worst
value over the four locked corners (tt, ss, ss_cold and ff) and its value at tt. The figures
come from `signoff run signoff/lna.toml` in the clean-clone CI run of this tree's design
(commit 1e456e9, the redrawn lna_rf extracted), which ended SIGNOFF PASS with its spec rows in
25.4 minutes on 8 cores shared with other runs. doc/datasheet.rst
carries the same figures, typed out from that run's spec/values.csv.

| Row | Figure | Limit | Worst value | Corner | At tt | Source |
|---|---|---|---|---|---|---|
| s21 | sp.s21_db | >= 11 dB | 13.43 dB | ff | 13.65 dB | extracted |
| nf | noise.nf_db | <= 4.5 dB | 3.63 dB | ss | 2.90 dB | extracted |
| s11 | sp.s11_db | <= -9 dB | -20.29 dB | ff | -25.47 dB | extracted |
| iip3 | iip3.iip3_dbm | >= -10 dBm | -4.50 dBm | ss | -3.03 dBm | extracted |
| k_normal | sp.k_min | >= 1 | 5.84 | ff | 10.47 | extracted |
| delta_normal | sp.delta_max | <= 1 | 0.9927 | ss | 0.9924 | extracted |
| k_test | sp_test.k_min | >= 1 | 4.44 | ff | 8.00 | extracted |
| delta_test | sp_test.delta_max | <= 1 | 0.9926 | ss | 0.9923 | extracted |
| det_gain | det.gain_err_db | <= 1.5 dB | 1.03 dB | ss | 0.88 dB | extracted |
| power (tt only) | power.p_mw | <= 21 mW | | | 20.46 mW | extracted |
| main_typ, main | macro.gain_db | >= 11 dB | 13.20 dB | ff | 13.39 dB | extracted, comparators schematic, RTL in Icarus |
| screen | macro.pass | 1 | 1 | every corner | 1 | same |
| iip3_typ (stretch, tt) | iip3.iip3_dbm | >= -5 dBm | | | -3.03 dBm | extracted |
| p1db (stretch) | p1db.ip1db_dbm | >= -18 dBm | -14.74 dBm | ss | -13.86 dBm | extracted |
| model_iip3 | model.iip3_err_db | <= 1 dB | 0.166 dB | ss_cold | 0.089 dB | model against extracted |
| seq_bench, seq_reset (no corner) | seq_tb.failures, seq_tb.unknown_outputs | 0, 0 | | | 0, 0 | RTL in Icarus, behavioural detector and comparators |
| flow_setup, flow_hold, flow_drc (no corner) | seq_flow | >= 0 ns, >= 0 ns, 0 | | | 9.84 ns, 0.110 ns, 0 | routed sequencer, slow and fast Liberty, 5 % derate |

The core is drawn flat in 314.1 x 313.6 um with every port on an edge: PAD, LGA, GATE, SRC and
VSS on the left, DRN and VDD on the top, RFOUT on the right and the bias and detector ports on
the bottom (design note 5.21, doc/plots/lna_rf.png). M1 is 180 fingers of 2.5 um in two mirrored
rows, each finger contacted at both ends, and its replica XM1R stands in M1's row between dummy
fingers, as XMR does in the sink's row. Worked out by hand from the drawn shapes (design note
5.20, `python3 layout/resistance.py`), M1's gate is 1.11 ohm (22.8 ohm on the drawing before)
and its source 0.175 ohm above the li and 0.465 ohm in all, and every cut and strap of the core
and the follower stays within two thirds of the kit's current limit at 90 C. The capacitance-only
extraction sees neither resistance, so the rows below do not hold them.

The mismatch rows det_gain_mm (six samples at tt) and screen_mm (four samples at ss) are judged
by `signoff run signoff/lna.toml`. The two 30-sample records below were made on the drawing
before the redraw and have not been made again (signoff/pending, records_redraw).
results/mismatch-det-tt.csv (`make mismatch`) holds 30
samples of the det bench at tt on the extracted core with each transistor's fingers joined with
mult (design note 5.19): all met by signoff's own verdicts, the worst (sample 6) at 0.45 dB
against 0.28 dB nominal. results/mismatch-macro-ss.csv holds 30 samples of the macro bench at
ss on the present screen (comparator filters, majority of three, each tap against its own
tone-off level, output tap of 3 cells): all 30 latch PASS by signoff's own verdicts, with the
input reading 2.28 to 3.05 mV and the output reading 5.56 to 7.96 mV inside their windows
(7.3 and 17.8 times the 312 uV rms of the window bench at ss) and read errors of 0.51 to
0.99 dB. The input reading moved by 0.19 mV rms over the samples.
What the redraw leaves open, the rejected ss_cold sweep, the read error against the guard
band and the instability with a ground bond wire stand in signoff/pending.

`make crossings` ran every bench at the six crossings on the redrawn extracted core
(results/crossings.csv, made on commit 29405b7, 63 minutes with three corners at a time beside
other runs). Every locked row is met there. The worst values are S21 12.63 dB (xslow_cold), NF
3.54 dB (xfs), S11 -21.04 dB (xfast_hot), IIP3 -3.82 dBm (xfast_cold_rc_lv), K 7.94 in normal
mode and 5.80 in test mode (both xfast_cold_rc), det_gain 1.07 dB (xsf) and macro gain 12.37 dB
(xslow_cold), with PASS at every crossing. The comparator bench holds its rows at every crossing
(overshoot at most 1.6 %, tail headroom at least 109 mV at xfs). Row window_sigma holds 6.89 or
more at every crossing (least at xfs). Power reads 22.97 mW at xfast_cold_rc (1.98 V, -40 C),
where the locked row, set at 1.8 V and typical, does not apply.
`make cases` (results/screen-cases.csv, run on commit 29405b7 of the redrawn core) rejects a
part with a 25 ohm pad leak, passes the good part with a 150 pF meter when the tester waits for
it, keeps VDET inside the windows after each tap make at ss_cold and ff, and gives an NF of
2.552 dB with the tap network and 2.548 dB without it (both on the schematic). The gate_r
cases put 0, 1.5, 2 and 20 ohm between the gate coil and GATE (tests/cases/gate_1p5ohm.patch,
gate_2ohm.patch and gate_20ohm.patch) and give NF of 2.89, 3.01, 3.05 and 4.37 dB at tt and
3.62, 3.76, 3.80 and 5.23 dB at ss on the redrawn extraction. Design note 5.20 gives the drawn
gate of M1 as 1.11 ohm (22.8 ohm before the redraw), so the gate costs about 0.13 dB of NF where
it cost about 1.5 dB before, and the resistance and current density of every path of the core
and follower, from `python3 layout/resistance.py`.

The same target runs sp and sp_test at the four locked corners on the extracted core, once as
the locked rows run them and once with a 1 nH ground bond wire (the lumped coil, Q of 10) in
series with the macro's VSS (tests/cases/vss_coil.patch). Both benches print the frequency at
which K is least (k_min_ghz), and sp_test gives the worse of its two taps. The table below gives
the least K, its frequency and the greatest abs(Delta) of the redrawn core, from
results/screen-cases.csv (`make cases` on commit 29405b7), with the drawing before the redraw
(`make cases` on commit 12bbdeb) in brackets.

| Corner | Normal mode | Test mode | Normal mode, VSS coil | Test mode, VSS coil |
|---|---|---|---|---|
| tt | 10.42 at 1161 MHz, 0.9924 (2.34 at 22 MHz) | 7.97 at 1161 MHz, 0.9923 (2.33 at 41 MHz) | -0.31 at 676 MHz, 0.9927 (-0.37) | -0.35 at 676 MHz, 0.9927 (-0.42) |
| ss | 15.84 at 1084 MHz, 0.9927 (2.87 at 18 MHz) | 11.67 at 1096 MHz, 0.9926 (2.82 at 35 MHz) | -0.30 at 653 MHz, 0.9930 (-0.37) | -0.32 at 646 MHz, 0.9929 (-0.41) |
| ss_cold | 12.79 at 1096 MHz, 0.9924 (2.13 at 20 MHz) | 9.09 at 1109 MHz, 0.9924 (2.09 at 38 MHz) | -0.26 at 638 MHz, 0.9928 (-0.33) | -0.28 at 638 MHz, 0.9927 (-0.36) |
| ff | 5.80 at 1245 MHz, 0.9918 (1.51 at 27 MHz) | 4.42 at 1245 MHz, 0.9918 (1.55 at 49 MHz) | -0.28 at 700 MHz, 1.1308 (-0.35) | -0.33 at 700 MHz, 1.2072 (-0.40) |

The redraw keeps PAD and RFOUT apart, with grounded plates and a grounded bar between them in
the tap strips, and raised the least K without the coil from 1.51 to 4.42. With the bond wire
the K rows are still missed at every corner in both modes, and abs(Delta) exceeds 1 at ff. In
band S21 reads 11.77 to 12.77 dB and S11 -11.12 to -9.96 dB. The case stands in
results/screen-cases.csv as a miss and in signoff/pending (vss_bond_stability). Design note 1.16
gives its cause, and notes 1.17 to 1.22 the attempts on edited copies of the earlier
extraction, of which an input ground pin with an output supply pair meets the case.

The tester's procedure is given below (Tester procedure), and the macro bench runs it.

Extraction moved the RF figures as below, each the extracted value of the redrawn core (CI run
of commit 1e456e9) less the schematic value from `signoff sim signoff/lna.toml sp noise iip3
--corner tt,ss --schematic --samples 0` on the same schematics.

| Figure | Shift at tt | Shift at ss |
|---|---|---|
| S21 | -0.48 dB | -0.43 dB |
| NF | +0.35 dB | +0.49 dB |
| S11 | -7.30 dB | -0.01 dB |
| IIP3 at -35 dBm | -0.87 dB | -1.10 dB |
| Rollett K, least | 16.4 to 10.5 | 25.4 to 15.9 |

`signoff run signoff/lna_rf.toml` judges the drawn core alone: DRC with zero errors, LVS
matched, the s21 row on Magic's own flat extraction at every corner, and fault 3 (one via of the
DRN strap left out, tests/faults/drn_via.patch) caught by LVS. Fault 1 (Lg at half value,
tests/faults/lg_half.patch) is caught by row s11 in signoff/lna.toml. Fault 2 (the input pad capacitance estimate written as 15 pF for 150 fF,
tests/faults/cpi_pf.patch) is caught by row nf: on a planted copy of the redrawn core, the noise
bench read 17.10 dB at tt and 18.16 dB at ss, and S21 fell below -1.3 dB at every corner. It
replaces RB written 100 times too small, which the redrawn core cannot hold, because the wide
short resistor then reaches the gate strap and SRC and fails LVS (design note 5.33). The model
bench refuses that planted copy, because its IM3 lies only 19.3 dB above the spectral floor, so
fault 1 is the one that moves the model's figures: on a planted copy of Lg at half value the
model bench at tt read gain 13.417 dB, NF 2.770 dB and IIP3 -2.550 dBm, against 13.780 dB,
2.834 dB and -2.952 dBm without it. Fault 4 (PASS latched on
in_ok or out_ok, tests/faults/pass_or.patch) is caught by row seq_bench, where the low-gain,
leaky-pad and dead-output-tap parts pass.

The behavioural model lna/model.py cascades the core (source to DRN) and the follower (DRN to
RFOUT), each as complex gain, cubic and fifth-order terms of the fundamental, fitted from
one-tone block runs at the corner being judged. It holds the noise figure from .noise and the
detector law of each tap. The model bench runs the blocks and its own two-tone at -35 dBm per
tone on the extracted core. The model bench in the CI run of commit 1e456e9 gave, on the
redrawn core, model IIP3 against the transistor two-tone:

| Corner | Model IIP3 | Transistors | Error | Model gain | Model NF | Bench time |
|---|---|---|---|---|---|---|
| tt | -3.012 dBm | -3.031 dBm | 0.089 dB | 13.760 dB | 2.844 dB | 202 s |
| ss | -4.459 dBm | -4.498 dBm | 0.105 dB | 14.312 dB | 3.559 dB | 206 s |
| ss_cold | -3.470 dBm | -3.529 dBm | 0.166 dB | 14.376 dB | 2.352 dB | 232 s |
| ff | -2.322 dBm | -2.232 dBm | 0.011 dB | 13.543 dB | 2.052 dB | 225 s |

`make model-records` writes results/model-{detector,compression,blocker,twotone}-CORNER.csv, each
with transistor points of its own beside it. These records are of the drawing before the
redraw (signoff/pending, records_redraw). The detector record holds each tap's law against
the bench's own detector readings. The compression record cascades each stage's describing
function from a one-tone run of -40 to 0 dBm (design note 6.6) and agrees with its transistor
points at P1dB and at -6.25 dBm within 0.03 dB at every corner. The blocker record agrees
within 0.5 dB at every corner. IM5 misses and stands in signoff/pending (model_records): at
-35 dBm per tone the model reads 8.7 dB low at tt (low side), 3.6 to 6.8 dB low at ss, 5.2 to
7.2 dB low at ss_cold and 9.1 to 10.3 dB low at ff, where IM5 lies only 10.0 to 15.0 dB above
the spectral floor, and at -25 dBm per tone it reads 3.35 to 3.40 dB high at ff, against 3 dB. The datasheet, doc/datasheet.rst, gives every figure with its source and the
tester's procedure.

The two-tone sweeps below are of the drawing before the redraw and have not been made again
(signoff/pending, records_redraw). The two-tone sweeps of `make iip3` (-40 to -25 dBm per tone) on the extracted core are recorded
in results/iip3-CORNER.csv, with the buffer's sink at 68 copies (6.8 mA) and the output tap of
3 cells on RFOUT. They are accepted at tt, ss and ff and rejected at ss_cold, where the -25 dBm
step widens the spread to 1.03 dB (design notes 1.12 and 1.15).

| Corner | IM3 slope | Spread | IIP3 at -40, -35, -30, -25 dBm | Verdict |
|---|---|---|---|---|
| tt | 3.08 dB/dB | 0.74 dB | -3.08, -3.15, -3.31, -3.82 dBm | accepted |
| ss | 3.09 dB/dB | 0.80 dB | -4.65, -4.76, -4.92, -5.45 dBm | accepted |
| ss_cold | 3.12 dB/dB | 1.03 dB | -3.78, -3.90, -4.13, -4.82 dBm | rejected |
| ff | 3.10 dB/dB | 0.80 dB | -2.17, -2.33, -2.56, -2.97 dBm | accepted |

The run time of each bench at tt and ss on the extracted core, one ngspice thread each, in the
CI run of commit 1e456e9, beside a second CI run and other records on the same 8 cores (from
the run folders' file times), is
given below.

| Bench | Run time |
|---|---|
| sp, sp_test, noise, power, det_noise | 1 to 4 s each |
| iip3 | 131 to 134 s |
| p1db | 119 to 144 s |
| det | 533 to 540 s, 343 to 355 s for the mismatch samples |
| macro | 12.5 to 13.0 min (tester procedure) |
| window | 2.8 to 2.9 min |
| cmp | 7 to 7 s |
| model | 202 to 232 s a corner |
| seq_tb | about 1 s, Icarus |
| seq_flow | 2.0 min, the stock OpenROAD flow on 2 cores |

A whole `.ci/run` on a clean clone of commit 1e456e9, with an empty HOME and no `$PYTHON_EXE`,
took 27.1 minutes with the clone on 8 cores, while a second whole CI run and other records
shared the machine, so it is no measure of CI on 8 free cores (the clean-clone run of commit
35c06c8, before the redraw, took 23.7 minutes beside three jobs). The spec rows of `signoff run
signoff/lna.toml` took 25.4 minutes of it. It ended SIGNOFF PASS for signoff/lna.toml, with
faults 1, 2 and 4 caught, and SIGNOFF PASS for signoff/lna_rf.toml, with fault 3 caught. The items of
signoff/pending are the project's own (what the redraw leaves open, the read error against the
guard band, the rejected ss_cold sweep, the model records' misses and the instability with a
ground bond wire); none is a locked row.

## Tester procedure

The screen runs at 2.44 GHz and -25 dBm available from a 50 ohm source, with RFOUT terminated
in 50 ohm, a meter of at least 10 Mohm and at most 10 pF on VDET, and CLK at 50 MHz. Each tap is
read against its own tone-off level. benches/tester.inc holds the waits and windows, and the
macro bench runs them on the whole macro with the sequencer in the loop.

1. Set TEST high with the tone off. After 600 ns read VDET and set the input window from that
   reading, while the comparator input filters are still bypassed.
2. At 1350 ns read VDET_off,in and set the input window again from it. Apply the tone, read
   VDET_in 700 ns later, and pulse START 750 ns after the tone.
3. 760 ns after START, remove the tone and pulse START. The taps open for 2 clocks and the
   output tap is made. Wait 550 ns after the tap make.
4. Read VDET_off,out and set the output window. Apply the tone, read VDET_out 700 ns later, and
   pulse START 750 ns after the tone.
5. 760 ns after START, read DONE and PASS.

The sequencer decides each tap by the majority of 3 samples 15 clocks (0.3 us) apart and
latches PASS when both taps are in their windows. dV is the tone-on minus the tone-off reading
of the same tap, and is negative, so each window runs from the lower to the higher of the
edges below. Ktap is 11.29 dB, 20*log10(11/3), from benches/taps.inc.

| Window | Edges | Meaning |
|---|---|---|
| input | VDET_off,in + dVchar*10^(-0.42) and VDET_off,in + dVchar*10^(+0.42), dVchar = -7.3 mV | characterised reading +/- 4.2 dB |
| output | VDET_off,out + dVin*10^((12.3 - Ktap)/10) and VDET_off,out + dVin*10^((19 - Ktap)/10) | gain read of 12.3 to 19 dB |

**Guard band.** The lower edge of the output window is 11 dB raised by a guard band of
1.3 dB, the worst read error left over the corners and mismatch of the drawing before the
redraw. There the macro bench read the gain 0.59, 0.80, 0.29 and 0.32 dB above its own RFOUT
gain at tt, ss, ss_cold and ff, and mismatch was allowed up to 0.44 dB, from the 30-sample det
record at tt with the fingers joined with m alone. The guard was 0.80 + 0.44 dB, rounded up to
0.1 dB, so a part whose S21 is 11 dB read at most 12.3 dB and was rejected. The 30-sample
records of that drawing stayed inside it (read errors of 0.51 to 0.99 dB at ss, det at worst
0.45 dB at tt). The redrawn core reads 1.11, 1.32, 0.88 and 1.07 dB high at tt, ss, ss_cold and
ff (macro bench below) and up to 1.55 dB at the crossings, past the band, so a part of 11 dB
S21 at ss would read about 12.3 dB and could pass. This stands in signoff/pending
(read_error_guard) until the band or the tap ratio is set again on the redrawn core.

The waits come from the window bench (benches/window.sp, `make window`), which steps the
extracted core through power-up, the tone and the tap make with long segments and prints the
time after which the tester's reading, VDET averaged over the 30 ns before it, stays within
1 % of the tap's own dV of each segment's final level (0.04 dB of gain read). Its figures,
from the window bench of the CI run of commit 1e456e9 on the redrawn extracted core, are
given below. The tester's waits are 1350 ns after TEST, 700 ns after the tone for its tone-on
reading and 550 ns after a tap make (design note 4.5).

| Corner | Power-up | Tone, input tap | Tap make | Tone, output tap |
|---|---|---|---|---|
| tt | 764 ns | 395 ns | 376 ns | 414 ns |
| ss | 836 ns | 481 ns | 436 ns | 493 ns |
| ss_cold | 1174 ns | 489 ns | 401 ns | 488 ns |
| ff | 586 ns | 394 ns | 341 ns | 391 ns |

VDET itself carries the carrier's ripple, 128 uV peak to peak at the output tap at xfs in a
scratch run, more than the 1 % band of about 48 uV there. Judged on VDET itself the tone at the
output tap never settled within its 800 ns segment at ss and at three crossings, which the
bench printed as 800 ns (design note 4.9). The waits are kept, and leave at least 114 ns of
room at the corners (the tap make at ss) and 72 ns at xslow_cold (power-up).

**Window budget.** The window bench reads each tap at -25 dBm with every level settled and
runs .noise across the lower comparator's pair, filtered VDET against the filtered threshold,
from 690 kHz to 1 GHz. The low end is the inverse of the 1.45 us from a tap's tone-off reading
to its last sample (tdecide), below which the noise is held in the tester's own reading. The
high end lies far past the corner of the comparator input filters, near 1 MHz (0.15 us).
Row window_sigma holds the least distance over the rms noise at 4 or more. The table gives the
figures of the window bench in the CI run of commit 1e456e9 on the redrawn extracted core
(distance to the nearer edge of each window).

| Corner | dV in | Distance, input | dV out | Distance, output | Noise (rms) | Sigma, input | Sigma, output | window_sigma |
|---|---|---|---|---|---|---|---|---|
| tt | -7.45 mV | 4.67 mV | -16.13 mV | 6.72 mV | 255 uV | 18.3 | 26.3 | 18.3 |
| ss | -5.63 mV | 2.86 mV | -14.32 mV | 7.21 mV | 319 uV | 9.0 | 22.6 | 9.0 |
| ss_cold | -9.35 mV | 6.57 mV | -23.14 mV | 11.33 mV | 310 uV | 21.2 | 36.6 | 21.2 |
| ff | -9.19 mV | 6.42 mV | -18.48 mV | 6.87 mV | 388 uV | 16.5 | 17.7 | 16.5 |

The noise at the two taps agrees within 0.1 uV. The distances are those of the nominal part.
Mismatch moved the input reading by 0.19 mV rms at ss in the 30-sample record of the drawing
before the redraw (results/mismatch-macro-ss.csv), which the input distance at ss holds about 13 times over, and
the output distance follows the part's own input reading. The least input distance over those
samples, 2.28 mV, is 7.3 times the rms noise at ss.

At the crossings (`make crossings` on commit 29405b7, the redrawn core) the row holds at every
crossing, least at xfs, where the input reading of -5.13 mV lies 2.35 mV (6.89 sigma) from the
input window's edge. The window bench's figures at each crossing are given below.

| Crossing | dV in | Distance, input | Gain read | Distance, output | Noise (rms) | window_sigma |
|---|---|---|---|---|---|---|
| xslow_cold | -6.97 mV | 4.20 mV | 13.58 dB | 3.02 mV | 381 uV | 7.93 |
| xfast_hot | -5.81 mV | 3.04 mV | 13.99 dB | 3.49 mV | 322 uV | 9.44 |
| xfast_cold_rc | -12.24 mV | 6.96 mV | 15.91 dB | 20.00 mV | 309 uV | 22.52 |
| xfast_cold_rc_lv | -10.46 mV | 7.69 mV | 15.52 dB | 14.51 mV | 298 uV | 25.83 |
| xfs | -5.13 mV | 2.35 mV | 14.25 dB | 3.67 mV | 342 uV | 6.89 |
| xsf | -5.65 mV | 2.88 mV | 14.77 dB | 5.46 mV | 327 uV | 8.79 |

The macro bench at the crossings latched PASS at each, with gains read 0.87 (xfast_cold_rc_lv)
to 1.55 dB (xsf) above its own RFOUT gain. These read errors, like those of the locked corners
after the redraw (below), pass the guard band of 1.3 dB, which was set on the drawing before,
so a part of 11 dB S21 at xsf would read about 12.55 dB and pass. This stands in
signoff/pending (read_error_guard). The power-up settling at xslow_cold, 1278 ns, leaves 72 ns
of the tester's 1350 ns wait. The low-gain case was run at tt and ss only.

**Macro bench.** `signoff sim signoff/lna.toml macro --corner CORNER -j 1` runs the procedure
above once on the whole macro (extracted lna_rf, comparators and top level as schematics, the
sequencer in Icarus). The good part latches PASS at every corner. Inside is the least distance
of the lower comparator's filtered input from the window edges over the samples of each tap.
The table gives the runs of the CI run of commit 1e456e9 on the redrawn core. The programme
runs 4.8 us.

| Corner | PASS | RFOUT gain | Gain read | Read error | dV in | dV out | Inside, input | Inside, output |
|---|---|---|---|---|---|---|---|---|
| tt | 1 | 13.39 dB | 14.49 dB | +1.10 dB | -7.87 mV | -16.46 mV | 4.94 mV | 6.47 mV |
| ss | 1 | 13.89 dB | 15.21 dB | +1.32 dB | -5.86 mV | -14.47 mV | 2.92 mV | 6.88 mV |
| ss_cold | 1 | 13.99 dB | 14.85 dB | +0.86 dB | -10.49 mV | -23.80 mV | 7.42 mV | 10.52 mV |
| ff | 1 | 13.20 dB | 14.23 dB | +1.03 dB | -9.61 mV | -18.93 mV | 6.72 mV | 6.73 mV |

Row screen_mm in the same run latched PASS in all four mismatch samples at ss, with the input
reading 2.61 to 3.20 mV and the output reading 4.97 to 8.23 mV inside their windows
and read errors of 1.21 to 1.38 dB, which pass the guard band's 1.3 dB
(signoff/pending, read_error_guard).

The bench no longer runs the two screens with the output window moved wholly above and below
the reading (design note 4.8). Rejection on the transistors is shown by the screen cases below,
and on the RTL by seq_tb, which also holds one sample out of three (passes) and two out of
three (rejected).

**Low-gain and leaky parts.** tests/cases/s21_10db.patch puts 220 ohm across the drain coil in
spice/lna.spice, which S21 sees alike on the schematic and the extraction. The screen rejects it
at both corners (results/screen-cases.csv, `make cases` on commit 29405b7 of the redrawn core):
at tt the macro bench's RFOUT gain is 9.76 dB, the gain read 10.95 dB and the output reading
2.69 mV outside its window. At ss they are 9.78 dB, 11.17 dB and 1.73 mV. The 25 ohm pad-leak
case reads -1.94 mV at the input tap at tt, 0.86 mV outside the input window, and is rejected.

**Comparator.** The cmp bench (benches/cmp.sp) drives one half comparator directly at its
pair, biased from lna_rf's own VBC, with VDET's rest point as common mode and one side starved
by 60 mV, steps the pair 10 mV further in and prints the overshoot of D1 and G3 (the inner loop
MF1, M3). It also prints the tail's VDS less VDSAT with both thresholds 20 mV below VDET's rest
point. The rows comparator_loop (at most 20 %) and comparator_headroom (at least 50 mV) hold
at every corner (`signoff sim signoff/lna.toml cmp --corner tt,ss,ss_cold,ff -j 1`).

| Corner | VDET rest | Overshoot | Tail headroom |
|---|---|---|---|
| tt | 1.010 V | 2.4 % | 360 mV |
| ss | 0.738 V | 0 % | 78 mV |
| ss_cold | 0.973 V | 0 % | 295 mV |
| ff | 1.284 V | 6.3 % | 646 mV |

With the starved side on INP the clamps hold D1 and the step moves it by less than 0.1 mV, so
that side is printed but left out of the figure.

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
| `make cases` | runs the screen cases of lna/records.py into results/screen-cases.csv; RECORDS names some, and the others keep their rows |
| `make window` | runs the window bench (window distance over decision noise, settling) at the four corners |
| `make model CORNER=tt` | fits the behavioural model at one corner and compares it with its own two-tone |
| `make model-records` | records the model's detector law, compression, blocker and two-tone curves against transistor points (MODELCORNERS) |
| `make seq_tb` | runs the sequencer testbench tb/seq_tb.sv in Icarus |
| `make flow` | runs the stock OpenROAD flow of lna_seq into build/flow and prints its slacks and violations |
| `make curves` | records S21, S11 and NF against frequency at the four corners into results/curves.csv |
| `make plots` | draws the datasheet's plots into doc/plots from results/ |
| `make datasheet-table` | types out doc/results_table.rst from the last `signoff run signoff/lna.toml` |

## Tools

The project needs the SKY130A kit under `$PDK_ROOT` (/opt/pdk where it is not set, as in .ci/run), ngspice 45 with d_cosim, Icarus Verilog, Magic,
Yosys, OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME` (/opt/orfs/flow), KLayout, Python 3
with numpy, pytest, matplotlib and the klayout module, and `signoff`, the sign-off command
installed on the machine. .ci/run installs the Python packages from PyPI into build/venv. The
layout plot runs under `$PYTHON_EXE` where it is set and under `$(PYTHON)` otherwise, so
`make layout` outside CI wants `PYTHON=build/venv/bin/python` on a machine without it. `signoff run` judges every locked row at every corner. Its last line is the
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
| tb/ | the sequencer testbench and its run script |
| flow/ | the configuration, constraints and run script of the sequencer's OpenROAD flow |
| tests/ | pytest tests, self-made inputs in tests/cases/, planted faults in tests/faults/ |
| tables/ | gm/ID tables, generated by lna/gmid.py |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | datasheet with its results table and the script that types it out, design review, design notes, plots and the plot script |
| results/ | recorded sweeps, crossings, mismatch samples and screen cases |
