# receiver margins of edpal_rinv_1 behind edpal_gdif1_1, a test case in the form that make margin writes
netlist: schematic
settle_ns: 2
stated_highest_low_V: 0.770000
limit_V: 0.1
corners:
  tt_025C_1v80:
    weak_low_V: 0.689312
    switching_point_V: 0.872891
    low_margin_V: 0.102891
    rising_level_V: 1.225104
    high_margin_V: 0.352213
    verdict: pass
  ss_100C_1v60:
    weak_low_V: 0.587044
    switching_point_V: 0.869612
    low_margin_V: 0.099612
    rising_level_V: 1.252830
    high_margin_V: 0.383218
    verdict: miss low
  ff_n40C_1v95:
    weak_low_V: 0.751120
    switching_point_V: 0.854960
    low_margin_V: 0.084960
    rising_level_V: 0.853035
    high_margin_V: -0.001925
    verdict: miss low and high
  sf_025C_1v80:
    weak_low_V: 0.775402
    switching_point_V: 0.720633
    low_margin_V: -0.049367
    rising_level_V: 0.934175
    high_margin_V: 0.213542
    verdict: miss low and stated low
  fs_025C_1v80:
    weak_low_V: 0.588410
    switching_point_V: 1.024880
    low_margin_V: 0.254880
    rising_level_V: 1.359650
    high_margin_V: 0.334770
    verdict: pass
