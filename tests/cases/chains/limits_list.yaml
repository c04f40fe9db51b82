- tt_025C_1v80
- ss_100C_1v60
