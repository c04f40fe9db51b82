# Table entries that make fine-step re-simulates, each at its corners
- id: tgmux2_1_S_X_A1_slowest
  cell: edpal_tgmux2_1
  pin: S
  output: X
  when: "!A0&A1"
  slew_ns: 1.5
  load_pf: 0.0005
  corners: [tt_025C_1v80, ss_100C_1v60]

- id: tgmux2_1_S_X_A1_slowest_1f5
  cell: edpal_tgmux2_1
  pin: S
  output: X
  when: "!A0&A1"
  slew_ns: 1.5
  load_pf: 0.0015
  corners: [tt_025C_1v80]

- id: tgmux2_1_S_X_A0_slowest
  cell: edpal_tgmux2_1
  pin: S
  output: X
  when: "A0&!A1"
  slew_ns: 1.5
  load_pf: 0.0005
  corners: [tt_025C_1v80]

- id: inv_1_A_Y_slowest
  cell: edpal_inv_1
  pin: A
  output: Y
  when: ""
  slew_ns: 1.5
  load_pf: 0.0005
  corners: [tt_025C_1v80]

- id: npmux2_1_S_Y_A0_heaviest
  cell: edpal_npmux2_1
  pin: S
  output: Y
  when: "A0&!A1"
  slew_ns: 0.01
  load_pf: 0.15
  corners: [tt_025C_1v80]
