tt_025C_1v80:
  edpal_tgmux2_1/X: 0
