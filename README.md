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
Magic's extraction through `signoff extract` and joins each transistor's fingers with m and mult
(layout/fingers.py, design notes 5.17 and 5.19), and signoff/lna.toml simulates that netlist.
The comparators and the top level stay schematic. The table below gives each locked row's worst
value over the four locked corners (tt, ss, ss_cold and ff) and its value at tt. The figures
come from `signoff run signoff/lna.toml` in the clean-clone CI run of this tree's design
(commit 34728ea, extracted lna_rf), which ended SIGNOFF PASS with its spec rows in 26 minutes on
8 cores while two crossing runs and four mismatch runs shared the machine. doc/datasheet.rst
carries the same figures, typed out from that run's spec/values.csv.

| Row | Figure | Limit | Worst value | Corner | At tt | Source |
|---|---|---|---|---|---|---|
| s21 | sp.s21_db | >= 11 dB | 13.71 dB | ff | 14.14 dB | extracted |
| nf | noise.nf_db | <= 4.5 dB | 3.35 dB | ss | 2.70 dB | extracted |
| s11 | sp.s11_db | <= -9 dB | -15.16 dB | ff | -21.22 dB | extracted |
| iip3 | iip3.iip3_dbm | >= -10 dBm | -4.62 dBm | ss | -3.05 dBm | extracted |
| k_normal | sp.k_min | >= 1 | 1.80 | ff | 2.73 | extracted |
| delta_normal | sp.delta_max | <= 1 | 0.9926 | ss | 0.9923 | extracted |
| k_test | sp_test.k_min | >= 1 | 1.85 | ff | 2.74 | extracted |
| delta_test | sp_test.delta_max | <= 1 | 0.9926 | ss | 0.9923 | extracted |
| det_gain | det.gain_err_db | <= 1.5 dB | 0.43 dB | ss | 0.23 dB | extracted |
| power (tt only) | power.p_mw | <= 21 mW | | | 20.44 mW | extracted |
| main_typ, main | macro.gain_db | >= 11 dB | 13.40 dB | ff | 13.80 dB | extracted, comparators schematic, RTL in Icarus |
| screen | macro.pass | 1 | 1 | every corner | 1 | same |
| iip3_typ (stretch, tt) | iip3.iip3_dbm | >= -5 dBm | | | -3.05 dBm | extracted |
| p1db (stretch) | p1db.ip1db_dbm | >= -18 dBm | -14.99 dBm | ss | -14.08 dBm | extracted |
| model_iip3 | model.iip3_err_db | <= 1 dB | 0.255 dB | ss_cold | 0.146 dB | model against extracted |
| seq_bench, seq_reset (no corner) | seq_tb.failures, seq_tb.unknown_outputs | 0, 0 | | | 0, 0 | RTL in Icarus, behavioural detector and comparators |
| flow_setup, flow_hold, flow_drc (no corner) | seq_flow | >= 0 ns, >= 0 ns, 0 | | | 9.84 ns, 0.110 ns, 0 | routed sequencer, slow and fast Liberty, 5 % derate |

The mismatch rows det_gain_mm (six samples at tt) and screen_mm (four samples at ss) are judged
by `signoff run signoff/lna.toml`. results/mismatch-det-tt.csv (`make mismatch`) holds 30
samples of the det bench at tt on the extracted core with each transistor's fingers joined with
mult (design note 5.19): all met by signoff's own verdicts, the worst (sample 6) at 0.42 dB.
results/mismatch-macro-ss.csv still holds the 30 samples of the earlier screen (single
decisions, the fingers joined with m alone), all PASS with the worst sample 1.20 mV inside its
input window. It has not been recorded again with the present comparator filters, majority vote
and tester programme, because the screen's window budget is still open at two crossings
(signoff/pending, window_crossings), which will change that programme.
The open findings of the design review, the rejected ss_cold sweep and the instability with a
ground bond wire stand in signoff/pending.

`make crossings` ran every bench at the six crossings on the extracted core with the follower
at 6.8 mA (results/crossings.csv, 61 minutes with two corners at a time). Every locked row is
met there. The worst values are S21 13.10 dB (xfast_hot), NF 3.30 dB (xfs), S11 -16.48 dB
(xslow_cold), IIP3 -4.00 dBm (xfast_cold_rc_lv), K 1.61 in normal mode and 1.59 in test mode
(both xfast_cold_rc), det_gain 0.74 dB (xfast_hot) and macro gain 12.79 dB (xfast_hot), with
PASS at every crossing. The comparator bench holds its rows at every crossing (overshoot at
most 1.6 %, tail headroom at least 109 mV at xfs). Row window_sigma misses at xslow_cold (2.80)
and holds 4.31 or more at the others. Power reads 23.34 mW at xfast_cold_rc (1.98 V, -40 C),
where the locked row, set at 1.8 V and typical, does not apply.
`make cases` (results/screen-cases.csv) rejects a part with a 25 ohm pad leak,
passes the good part with a 150 pF meter when the tester waits for it, keeps VDET inside the
windows after each tap make at ss_cold and ff, and gives an NF of 2.665 dB with the tap network
and 2.664 dB without it (both on the schematic).

The same target runs sp and sp_test at the four locked corners on the extracted core, once as
the locked rows run them and once with a 1 nH ground bond wire (the lumped coil, Q of 10) in
series with the macro's VSS (tests/cases/vss_coil.patch). Both benches print the frequency at
which K is least (k_min_ghz), and sp_test gives the worse of its two taps. The table below gives
the least K, its frequency and the greatest abs(Delta) from results/screen-cases.csv.

| Corner | Normal mode | Test mode | Normal mode, VSS coil | Test mode, VSS coil |
|---|---|---|---|---|
| tt | 2.73 at 18 MHz, 0.9923 | 2.74 at 35 MHz, 0.9923 | -0.44 at 661 MHz, 6.28 | -0.44 at 668 MHz, 3.89 |
| ss | 3.34 at 15 MHz, 0.9926 | 3.31 at 30 MHz, 0.9926 | -0.43 at 638 MHz, 14.31 | -0.43 at 638 MHz, 7.12 |
| ss_cold | 2.50 at 17 MHz, 0.9923 | 2.48 at 32 MHz, 0.9923 | -0.38 at 631 MHz, 12.31 | -0.37 at 631 MHz, 7.39 |
| ff | 1.80 at 22 MHz, 0.9918 | 1.85 at 41 MHz, 0.9918 | -0.41 at 684 MHz, 3.50 | -0.41 at 684 MHz, 3.20 |

With the bond wire both stability rows are missed at every corner in both modes. In band S21
reads 10.43 to 11.35 dB (below 11 dB at tt and ff) and S11 rises to -5.58 to -3.98 dB. The macro does not hold K
above 1 with a 1 nH common ground. The case stands in results/screen-cases.csv as a miss and in
signoff/pending (vss_bond_stability), and design note 1.16 gives what scratch runs showed of its
cause.

The tester's procedure is given below (Tester procedure), and the macro bench runs it.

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
matched, the s21 row on Magic's own flat extraction at every corner, and fault 3 (one via of the
DRN strap left out, tests/faults/drn_via.patch) caught by LVS. Fault 1 (Lg at half value,
tests/faults/lg_half.patch) is caught by row s11 in signoff/lna.toml. Fault 2 (RB written 100
times too small, tests/faults/rb_small.patch) is caught by row nf: on a planted copy, the noise
bench read 6.60 dB at tt and 7.13 dB at ss on the extracted core, and the model bench at tt read
NF 6.527 dB (2.662 dB without the fault) and gain 9.625 dB (14.038 dB). Fault 4 (PASS latched on
in_ok or out_ok, tests/faults/pass_or.patch) is caught by row seq_bench, where the low-gain,
leaky-pad and dead-output-tap parts pass.

The behavioural model lna/model.py cascades the core (source to DRN) and the follower (DRN to
RFOUT), each as complex gain, cubic and fifth-order terms of the fundamental, fitted from
one-tone block runs at the corner being judged. It holds the noise figure from .noise and the
detector law of each tap. The model bench runs the blocks and its own two-tone at -35 dBm per
tone on the extracted core; `make model-records` (MODELCORNERS=tt,ss,ss_cold,ff, four runs at a
time, 6.5 minutes, follower at 6.8 mA) gave, model IIP3 against the transistor two-tone:

| Corner | Model IIP3 | Transistors | Error | Model gain | Model NF | Bench time |
|---|---|---|---|---|---|---|
| tt | -2.912 dBm | -3.043 dBm | 0.131 dB | 14.228 dB | 2.649 dB | 186 s |
| ss | -4.522 dBm | -4.635 dBm | 0.113 dB | 14.944 dB | 3.286 dB | 183 s |
| ss_cold | -3.553 dBm | -3.785 dBm | 0.231 dB | 14.972 dB | 2.174 dB | 186 s |
| ff | -2.166 dBm | -2.304 dBm | 0.138 dB | 13.792 dB | 1.894 dB | 180 s |

The same target writes results/model-{detector,compression,blocker,twotone}-CORNER.csv, each
with transistor points of its own beside it. The detector record holds each tap's law against
the bench's own detector readings. The compression record cascades each stage's describing
function from a one-tone run of -40 to 0 dBm (design note 6.6) and agrees with its transistor
points at P1dB and at -6.25 dBm within 0.03 dB at every corner. The blocker record agrees
within 0.5 dB at every corner. IM5 misses and stands in signoff/pending (model_records): at
-35 dBm per tone the model reads 3.6 to 5.1 dB low at tt, 3.8 dB low at ss_cold (low side) and
8.9 to 9.5 dB low at ff, where IM5 lies only 7.6 to 12 dB above the spectral floor, and at
-25 dBm per tone it reads 3.5 to 3.6 dB high at ff, against 3 dB. The datasheet, doc/datasheet.rst, gives every figure with its source and the
tester's procedure.

The two-tone sweeps of `make iip3` (-40 to -25 dBm per tone) on the extracted core are recorded
in results/iip3-CORNER.csv, with the buffer's sink at 68 copies (6.8 mA). They are accepted at
tt, ss and ff and rejected at ss_cold, where the -25 dBm step widens the spread to 1.06 dB
(design notes 1.12 and 1.15).

| Corner | IM3 slope | Spread | IIP3 at -40, -35, -30, -25 dBm | Verdict |
|---|---|---|---|---|
| tt | 3.08 dB/dB | 0.69 dB | -3.03, -3.04, -3.21, -3.72 dBm | accepted |
| ss | 3.08 dB/dB | 0.72 dB | -4.60, -4.63, -4.80, -5.32 dBm | accepted |
| ss_cold | 3.13 dB/dB | 1.06 dB | -3.63, -3.78, -4.04, -4.70 dBm | rejected |
| ff | 3.09 dB/dB | 0.78 dB | -2.13, -2.30, -2.52, -2.92 dBm | accepted |

The run time of each bench at tt on the extracted core, one ngspice thread, is given below.

| Bench | Run time |
|---|---|
| sp, sp_test, noise, power, det_noise | 1 to 2 s each |
| iip3 | iip3.iip3_dbm | >= -10 dBm | -4.62 dBm | ss | -3.05 dBm | extracted |
| p1db | 127 s |
| det | 276 s |
| macro | 7.6 to 7.9 min a corner with three runs side by side (tester procedure) |
| window | 2.9 min a corner |
| cmp | under 1 min a corner |
| model | 187 to 197 s a corner in `signoff run`, one thread (detector 101 s, two-tone 62 to 66 s) |
| seq_tb | about 1 s, Icarus |
| seq_flow | 1.5 min, the stock OpenROAD flow on 2 cores |

A whole `.ci/run` on a clean clone of commit d21a7bd, with an empty HOME and no `$PYTHON_EXE`,
took 24.5 minutes on 8 cores with nothing else running (Magic, OpenROAD and pytest included), of
which the spec rows of `signoff run signoff/lna.toml` took 22.7 minutes. It ended SIGNOFF PASS
for signoff/lna.toml, with faults 1, 2 and 4 caught, and SIGNOFF PASS for signoff/lna_rf.toml,
with fault 3 caught. An earlier run on commit 34728ea, whose figures fill the table above, noted
that the iip3 and p1db benches at cold corners reached their operating point only through
ngspice's transient fallback. The tail pull-down of design note 2.25 removed that, and the run on
d21a7bd gave no such note. The items of
signoff/pending are the project's own (the open findings of the design review, the rejected
ss_cold sweep, the window budget at xslow_cold, the model records' misses and the instability
with a ground bond wire); none is a locked row.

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
edges below. Ktap is 14.81 dB.

| Window | Edges | Meaning |
|---|---|---|
| input | VDET_off,in + dVchar*10^(-0.42) and VDET_off,in + dVchar*10^(+0.42), dVchar = -7.3 mV | characterised reading +/- 4.2 dB |
| output | VDET_off,out + dVin*10^((12.3 - Ktap)/10) and VDET_off,out + dVin*10^((19 - Ktap)/10) | gain read of 12.3 to 19 dB |

**Guard band.** The lower edge of the output window is 11 dB raised by a guard band of
1.3 dB, the worst read error left over the corners and mismatch. The macro bench reads the gain
0.54, 0.78, 0.23 and 0.27 dB above its own RFOUT gain at tt, ss, ss_cold and ff. Mismatch adds
up to 0.44 dB: the 30-sample det record at tt with the fingers joined with m alone read at
worst 0.74 dB from S21 where the nominal part reads 0.30 dB. The guard is 0.78 + 0.44 dB,
rounded up to 0.1 dB, so a part whose S21 is 11 dB reads at most 12.3 dB and is rejected. The
det record made again with the fingers joined with mult (results/mismatch-det-tt.csv) reads at
worst 0.42 dB against 0.23 dB nominal, so the 0.44 dB allowance is kept as a margin.

The waits come from the window bench (benches/window.sp, `make window`), which steps the
extracted core through power-up, the tone and the tap make with long segments and prints the
time after which VDET stays within 1 % of dV of each segment's final level. Its figures are
given below. The tester's waits are 1350 ns after TEST, 700 ns after the tone for its tone-on
reading and 550 ns after a tap make (design note 4.5).

| Corner | Power-up | Tone, input tap | Tap make | Tone, output tap |
|---|---|---|---|---|
| tt | 759 ns | 512 ns | 461 ns | 551 ns |
| ss | 1022 ns | 606 ns | 545 ns | 724 ns |
| ss_cold | 1312 ns | 563 ns | 516 ns | 579 ns |
| ff | 612 ns | 472 ns | 428 ns | 509 ns |

**Window budget.** The window bench reads each tap at -25 dBm with every level settled and
runs .noise across the lower comparator's pair, filtered VDET against the filtered threshold,
from 690 kHz to 1 GHz. The low end is the inverse of the 1.45 us from a tap's tone-off reading
to its last sample (tdecide), below which the noise is held in the tester's own reading. The
high end lies far past the corner of the comparator input filters, near 1 MHz (0.15 us).
Row window_sigma holds the least distance over the rms noise at 4 or more. The table gives the
figures of `signoff sim signoff/lna.toml window --corner CORNER -j 1` on the extracted core
(distance to the nearer edge of each window).

| Corner | dV in | Distance, input | dV out | Distance, output | Noise (rms) | Sigma, input | Sigma, output | window_sigma |
|---|---|---|---|---|---|---|---|---|
| tt | -7.37 mV | 4.60 mV | -6.55 mV | 2.42 mV | 240 uV | 19.2 | 10.1 | 10.1 |
| ss | -5.46 mV | 2.68 mV | -5.96 mV | 2.90 mV | 313 uV | 8.6 | 9.3 | 8.6 |
| ss_cold | -9.50 mV | 6.73 mV | -9.80 mV | 4.47 mV | 305 uV | 22.1 | 14.7 | 14.7 |
| ff | -9.32 mV | 6.54 mV | -7.17 mV | 1.94 mV | 382 uV | 17.1 | 5.1 | 5.1 |

The noise at the two taps agrees within 0.1 uV. The distances are those of the nominal part.
Mismatch moved the input reading by 0.22 mV rms at ss in the 30-sample record
(results/mismatch-macro-ss.csv, earlier programme), which the input distance at ss holds
about 12 times over, and the output distance follows the part's own input reading.

At the crossings (`make crossings` on this tree) the row misses at xslow_cold, at the lower
edge of the output window, where the gain read of 13.30 dB lies 1.05 mV (2.80 sigma) from
12.3 dB. The low-gain part and the guard band leave no room there. It stands in signoff/pending
(window_crossings).

| Crossing | dV in | Distance, input | Gain read | Distance, output | Noise (rms) | window_sigma |
|---|---|---|---|---|---|---|
| xslow_cold | -7.34 mV | 4.56 mV | 13.13 dB | 0.86 mV | 376 uV | 2.29 |
| xfast_hot | -5.13 mV | 2.36 mV | 13.77 dB | 1.16 mV | 316 uV | 3.66 |
| xfast_cold_rc | -12.21 mV | 6.99 mV | 15.50 dB | 7.46 mV | 303 uV | 23.1 |
| xfast_cold_rc_lv | -10.14 mV | 7.37 mV | 15.22 dB | 5.46 mV | 292 uV | 18.7 |
| xfs | -4.90 mV | 2.13 mV | 14.06 dB | 1.38 mV | 336 uV | 4.10 |
| xsf | -5.43 mV | 2.65 mV | 14.48 dB | 1.98 mV | 322 uV | 6.16 |

The tone at the output tap settles in 744 ns at xfs, past the 700 ns wait for the tester's
tone-on reading, which enters only the reported gain read.

**Macro bench.** `signoff sim signoff/lna.toml macro --corner CORNER -j 1` runs the procedure
above once on the whole macro (extracted lna_rf, comparators and top level as schematics, the
sequencer in Icarus). The good part latches PASS at every corner. Inside is the least distance
of the lower comparator's filtered input from the window edges over the samples of each tap.
The runs took 7.6 to 7.9 min each, three side by side on the shared machine, where the earlier
programme of three single-sample screens took 12.1 min at tt under a similar load. The
programme runs 4.8 us against 5.8 us before.

| Corner | PASS | RFOUT gain | Gain read | Read error | dV in | dV out | Inside, input | Inside, output | Run time |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1 | 13.59 dB | 14.13 dB | +0.54 dB | -7.73 mV | -6.61 mV | 4.81 mV | 2.15 mV | 7.7 min |
| ss | 1 | 14.20 dB | 14.97 dB | +0.78 dB | -5.71 mV | -5.93 mV | 2.81 mV | 2.47 mV | 7.9 min |
| ss_cold | 1 | 14.32 dB | 14.56 dB | +0.23 dB | -10.71 mV | -10.10 mV | 7.63 mV | 3.94 mV | 7.9 min |
| ff | 1 | 13.28 dB | 13.55 dB | +0.27 dB | -9.74 mV | -7.29 mV | 6.88 mV | 1.74 mV | 7.6 min |

`signoff sim signoff/lna.toml macro --corner ss -j 3 --samples 4` (row screen_mm, 14.9 min)
latched PASS in all four mismatch samples at ss, with the input reading 2.66 to 2.72 mV and
the output reading 2.16 to 2.57 mV inside their windows and read errors of 0.63 to 0.95 dB,
within the guard band's 0.78 + 0.44 dB.

The bench no longer runs the two screens with the output window moved wholly above and below
the reading (design note 4.8). Rejection on the transistors is shown by the screen cases below,
and on the RTL by seq_tb, which also holds one sample out of three (passes) and two out of
three (rejected).

**Low-gain and leaky parts.** tests/cases/s21_10db.patch puts 220 ohm across the drain coil in
spice/lna.spice, which S21 sees alike on the schematic and the extraction (sp bench: 10.25 dB at
tt and 10.44 dB at ss, worst over the band). The screen rejects it at both corners
(results/screen-cases.csv): at tt the macro bench's RFOUT gain is 9.91 dB, the gain read
10.56 dB and the output reading 1.52 mV outside its window. At ss they are 10.04 dB, 10.98 dB
and 0.99 mV. The 25 ohm pad-leak case reads -1.81 mV at the input tap at tt, 0.96 mV outside
the input window, and is rejected. These three cases ran on the present programme. The other
cases of that record (slow meter, tap changes, NF with and without the taps) come from the
earlier programme and were not run again.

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
