# Pass-output load limits in fF
tt_025C_1v80:
  edpal_tgmux2_1/X: 4.5
  edpal_gdif1_1/Y: null
ss_100C_1v60:
  edpal_tgmux2_1/X: 3
  edpal_gdif1_1/Y: 2.125
