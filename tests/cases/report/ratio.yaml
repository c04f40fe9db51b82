# ratio deck of edpal_npmux2_1 on its schematic, written by make ratio (edpal.char.ratio)
netlist: schematic
settle_ns: 2
limit_V: 0.1
corners:
  tt_025C_1v80:
    inner_high_V: 1.089
    switching_point_V: 0.721
    high_margin_V: 0.368
    pulled_low_V: 0.183
    low_margin_V: 0.538
    y_low_V: 0.000
    y_high_V: 1.800
    y_load_fF: 25
    verdict: pass
  ss_100C_1v60:
    inner_high_V: 0.877
    switching_point_V: 0.692
    high_margin_V: 0.185
    pulled_low_V: 0.219
    low_margin_V: 0.473
    y_low_V: 0.000
    y_high_V: 1.600
    y_load_fF: 1.5
    verdict: pass
  ff_n40C_1v95:
    inner_high_V: 1.246
    switching_point_V: 0.740
    high_margin_V: 0.506
    pulled_low_V: 0.160
    low_margin_V: 0.579
    y_low_V: 0.000
    y_high_V: 1.950
    y_load_fF: 25
    verdict: pass
  sf_025C_1v80:
    inner_high_V: 1.195
    switching_point_V: 0.625
    high_margin_V: 0.570
    pulled_low_V: 0.128
    low_margin_V: 0.497
    y_low_V: 0.000
    y_high_V: 1.800
    y_load_fF: 25
    verdict: pass
  fs_025C_1v80:
    inner_high_V: 0.976
    switching_point_V: 0.818
    high_margin_V: 0.158
    pulled_low_V: 0.267
    low_margin_V: 0.550
    y_low_V: 0.000
    y_high_V: 1.800
    y_load_fF: 25
    verdict: pass
