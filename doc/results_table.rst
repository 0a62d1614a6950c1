.. Typed out by doc/datasheet_table.py from values.csv of ``signoff run signoff/lna.toml``; do not edit by hand.

.. list-table::
   :header-rows: 1
   :widths: 16 22 12 14 10 10 16

   * - Row
     - Figure
     - Limit
     - Worst
     - Corner
     - At tt
     - Source
   * - s21
     - sp.s21_db
     - >= 11 dB
     - 13.43 dB
     - ff
     - 13.65
     - extracted layout
   * - nf
     - noise.nf_db
     - <= 4.5 dB
     - 3.635 dB
     - ss
     - 2.901
     - extracted layout
   * - s11
     - sp.s11_db
     - <= -9 dB
     - -20.29 dB
     - ff
     - -25.47
     - extracted layout
   * - iip3
     - iip3.iip3_dbm
     - >= -10 dBm
     - -4.498 dBm
     - ss
     - -3.031
     - extracted layout
   * - k_normal
     - sp.k_min
     - >= 1
     - 5.835
     - ff
     - 10.47
     - extracted layout
   * - delta_normal
     - sp.delta_max
     - <= 1
     - 0.9927
     - ss
     - 0.9924
     - extracted layout
   * - k_test
     - sp_test.k_min
     - >= 1
     - 4.444
     - ff
     - 8.003
     - extracted layout
   * - delta_test
     - sp_test.delta_max
     - <= 1
     - 0.9926
     - ss
     - 0.9923
     - extracted layout
   * - det_gain
     - det.gain_err_db
     - <= 1.5 dB
     - 1.028 dB
     - ss
     - 0.8836
     - extracted layout
   * - power
     - power.p_mw
     - <= 21 mW
     - 20.46 mW
     - tt
     - 20.46
     - extracted layout
   * - main_typ
     - macro.gain_db
     - >= 11 dB
     - 13.39 dB
     - tt
     - 13.39
     - extracted layout, schematic comparators, RTL in ngspice
   * - main
     - macro.gain_db
     - >= 11 dB
     - 13.20 dB
     - ff
     - 13.39
     - extracted layout, schematic comparators, RTL in ngspice
   * - screen
     - macro.pass
     - >= 1
     - 1
     - tt
     - 1
     - extracted layout, schematic comparators, RTL in ngspice
   * - det_gain_mm
     - det.gain_err_db
     - <= 1.5 dB
     - 1.058 dB
     - tt sample 5
     - 6 samples
     - extracted layout, mismatch samples
   * - screen_mm
     - macro.pass
     - >= 1
     - 1
     - ss sample 1
     - 4 samples
     - extracted layout, mismatch samples
   * - model_iip3
     - model.iip3_err_db
     - <= 1 dB
     - 0.1660 dB
     - ss_cold
     - 0.08900
     - model, against a transistor two-tone on the extracted layout
   * - seq_bench
     - seq_tb.failures
     - <= 0
     - 0
     - no corner
     - same
     - RTL in Icarus, behavioural detector and comparators
   * - seq_reset
     - seq_tb.unknown_outputs
     - <= 0
     - 0
     - no corner
     - same
     - RTL in Icarus, behavioural detector and comparators
   * - flow_setup
     - seq_flow.setup_slack_ns
     - >= 0 ns
     - 9.835 ns
     - no corner
     - same
     - routed sequencer, stock OpenROAD flow
   * - flow_hold
     - seq_flow.hold_slack_ns
     - >= 0 ns
     - 0.1096 ns
     - no corner
     - same
     - routed sequencer, stock OpenROAD flow
   * - flow_drc
     - seq_flow.violations
     - <= 0
     - 0
     - no corner
     - same
     - routed sequencer, stock OpenROAD flow

The stretch rows below are printed and gate nothing.

.. list-table::
   :header-rows: 1
   :widths: 16 22 12 14 10 26

   * - Row
     - Figure
     - Limit
     - Worst
     - Corner
     - Source
   * - iip3_typ
     - iip3.iip3_dbm
     - >= -5 dBm
     - -3.031 dBm
     - tt
     - extracted layout
   * - p1db
     - p1db.ip1db_dbm
     - >= -18 dBm
     - -14.74 dBm
     - ss
     - extracted layout
