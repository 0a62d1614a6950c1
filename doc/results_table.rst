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
     - 13.67 dB
     - ff
     - 14.11
     - extracted layout
   * - nf
     - noise.nf_db
     - <= 4.5 dB
     - 3.351 dB
     - ss
     - 2.696
     - extracted layout
   * - s11
     - sp.s11_db
     - <= -9 dB
     - -15.26 dB
     - ff
     - -21.41
     - extracted layout
   * - iip3
     - iip3.iip3_dbm
     - >= -10 dBm
     - -4.763 dBm
     - ss
     - -3.145
     - extracted layout
   * - k_normal
     - sp.k_min
     - >= 1
     - 1.507
     - ff
     - 2.336
     - extracted layout
   * - delta_normal
     - sp.delta_max
     - <= 1
     - 0.9926
     - ss
     - 0.9923
     - extracted layout
   * - k_test
     - sp_test.k_min
     - >= 1
     - 1.552
     - ff
     - 2.331
     - extracted layout
   * - delta_test
     - sp_test.delta_max
     - <= 1
     - 0.9925
     - ss
     - 0.9922
     - extracted layout
   * - det_gain
     - det.gain_err_db
     - <= 1.5 dB
     - 0.5118 dB
     - ss
     - 0.2769
     - extracted layout
   * - power
     - power.p_mw
     - <= 21 mW
     - 20.44 mW
     - tt
     - 20.44
     - extracted layout
   * - main_typ
     - macro.gain_db
     - >= 11 dB
     - 13.75 dB
     - tt
     - 13.75
     - extracted layout, schematic comparators, RTL in ngspice
   * - main
     - macro.gain_db
     - >= 11 dB
     - 13.35 dB
     - ff
     - 13.75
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
     - 0.4500 dB
     - tt sample 6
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
     - 0.2400 dB
     - ss_cold
     - 0.1450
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
     - -3.145 dBm
     - tt
     - extracted layout
   * - p1db
     - p1db.ip1db_dbm
     - >= -18 dBm
     - -15.09 dBm
     - ss
     - extracted layout
