/* edpal__ss_100C_1v60: written by make lib (edpal.char.run) from the extracted netlists */
library (edpal__ss_100C_1v60) {
  technology (cmos);
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  slew_derate_from_library : 1;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  nom_process : 1;
  nom_temperature : 100;
  nom_voltage : 1.6;
  operating_conditions (ss_100C_1v60) {
    process : 1;
    temperature : 100;
    voltage : 1.6;
  }
  default_operating_conditions : ss_100C_1v60;
  voltage_map (VPWR, 1.6);
  voltage_map (VPB, 1.6);
  voltage_map (VGND, 0);
  voltage_map (VNB, 0);
  lu_table_template (delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.03, 0.08, 0.2, 0.4, 0.8, 1.5");
    index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15");
  }
  power_lut_template (energy_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.03, 0.08, 0.2, 0.4, 0.8, 1.5");
    index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15");
  }
  lu_table_template (driver_waveform_template) {
    variable_1 : input_net_transition;
    variable_2 : normalized_voltage;
    index_1 ("0.01, 0.03, 0.08, 0.2, 0.4, 0.8, 1.5");
    index_2 ("0, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 1");
  }
  normalized_driver_waveform (driver_waveform_template) {
    driver_waveform_name : edpal_inv_1_edge;
    index_1 ("0.01, 0.03, 0.08, 0.2, 0.4, 0.8, 1.5");
    index_2 ("0, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 1");
    values ( \
      "0, 0.000938, 0.001897, 0.00356, 0.005089, 0.006586, 0.008098, 0.009678, 0.011438, 0.01356, 0.017102, 0.02142, 0.035278", \
      "0, 0.002814, 0.005691, 0.01068, 0.015267, 0.019758, 0.024294, 0.029034, 0.034314, 0.04068, 0.051306, 0.06426, 0.105834", \
      "0, 0.007504, 0.015176, 0.02848, 0.040712, 0.052688, 0.064784, 0.077424, 0.091504, 0.10848, 0.136816, 0.17136, 0.282224", \
      "0, 0.01876, 0.03794, 0.0712, 0.10178, 0.13172, 0.16196, 0.19356, 0.22876, 0.2712, 0.34204, 0.4284, 0.70556", \
      "0, 0.03752, 0.07588, 0.1424, 0.20356, 0.26344, 0.32392, 0.38712, 0.45752, 0.5424, 0.68408, 0.8568, 1.41112", \
      "0, 0.07504, 0.15176, 0.2848, 0.40712, 0.52688, 0.64784, 0.77424, 0.91504, 1.0848, 1.36816, 1.7136, 2.82224", \
      "0, 0.1407, 0.28455, 0.534, 0.76335, 0.9879, 1.2147, 1.4517, 1.7157, 2.034, 2.5653, 3.213, 5.2917");
  }
  cell (edpal_inv_1) {
    area : 3.2844;
    cell_leakage_power : 1.27226;
    leakage_power () {
      when : "!A";
      value : 0.004247376;
    }
    leakage_power () {
      when : "A";
      value : 2.540272;
    }
    pg_pin (VGND) {
      pg_type : primary_ground;
      voltage_name : VGND;
    }
    pg_pin (VPWR) {
      pg_type : primary_power;
      voltage_name : VPWR;
    }
    pg_pin (VNB) {
      pg_type : pwell;
      physical_connection : device_layer;
      voltage_name : VNB;
    }
    pg_pin (VPB) {
      pg_type : nwell;
      physical_connection : device_layer;
      voltage_name : VPB;
    }
    pin (A) {
      direction : input;
      capacitance : 0.001919725;
      rise_capacitance : 0.001919725;
      fall_capacitance : 0.001790525;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      driver_waveform_rise : edpal_inv_1_edge;
      driver_waveform_fall : edpal_inv_1_edge;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.15;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : A;
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15");
          values ( \
            "0.0274312, 0.0363526, 0.0575855, 0.107645, 0.232254, 0.522758, 1.269642", \
            "0.0355811, 0.0459991, 0.069268, 0.119925, 0.244623, 0.535153, 1.282066", \
            "0.049146, 0.063184, 0.091184, 0.147999, 0.275795, 0.566376, 1.313256", \
            "0.066352, 0.087598, 0.127272, 0.198359, 0.341917, 0.641569, 1.38841", \
            "0.078435, 0.108956, 0.164956, 0.258539, 0.428522, 0.75508, 1.51396", \
            "0.084555, 0.126928, 0.206561, 0.33827, 0.55964, 0.93733, 1.75539", \
            "0.07568, 0.13188, 0.23898, 0.42019, 0.71872, 1.18976, 2.09707");
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15");
          values ( \
            "0.0218996, 0.0338661, 0.0645365, 0.1388598, 0.324652, 0.758153, 1.872848", \
            "0.0256817, 0.0378497, 0.0674574, 0.139693, 0.324658, 0.758162, 1.872859", \
            "0.036709, 0.048717, 0.078431, 0.149619, 0.328468, 0.758159, 1.872872", \
            "0.059358, 0.07423, 0.106705, 0.177066, 0.353897, 0.769652, 1.872875", \
            "0.089218, 0.10966, 0.148734, 0.225004, 0.400223, 0.811096, 1.88761", \
            "0.134271, 0.164285, 0.218589, 0.311217, 0.496666, 0.90537, 1.96085", \
            "0.19866, 0.23823, 0.31472, 0.43939, 0.65528, 1.07416, 2.12753");
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15");
          values ( \
            "0.0314129, 0.0411461, 0.064228, 0.118435, 0.253218, 0.567391, 1.375102", \
            "0.0404894, 0.0516052, 0.076549, 0.131191, 0.266173, 0.580415, 1.388166", \
            "0.057668, 0.071868, 0.101096, 0.161781, 0.298841, 0.613192, 1.420936", \
            "0.086271, 0.106464, 0.145857, 0.218917, 0.371564, 0.692329, 1.49996", \
            "0.119994, 0.147739, 0.200871, 0.293917, 0.469655, 0.8173, 1.63221", \
            "0.16952, 0.208678, 0.282141, 0.40756, 0.62923, 1.02181, 1.89399", \
            "0.23729, 0.28925, 0.38915, 0.55716, 0.84369, 1.3205, 2.27434");
        }
        fall_transition (delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15");
          values ( \
            "0.0203472, 0.0321409, 0.0622375, 0.1345971, 0.315533, 0.737736, 1.823397", \
            "0.0234853, 0.0354977, 0.0643678, 0.134931, 0.315533, 0.737729, 1.823412", \
            "0.032072, 0.044473, 0.073876, 0.143597, 0.318046, 0.737732, 1.823382", \
            "0.050396, 0.065333, 0.097428, 0.167994, 0.341694, 0.746306, 1.823403", \
            "0.075611, 0.09498, 0.132573, 0.208567, 0.383162, 0.784866, 1.83311", \
            "0.116916, 0.142545, 0.192552, 0.281656, 0.46651, 0.87152, 1.89956", \
            "0.17733, 0.21231, 0.27725, 0.39089, 0.60241, 1.01984, 2.05863");
        }
      }
      internal_power () {
        related_pin : A;
        rise_power (energy_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15");
          values ( \
            "0.004858225, 0.00493465, 0.004988771, 0.005016288, 0.005027004, 0.005029929, 0.005027027", \
            "0.004704323, 0.004798648, 0.00490262, 0.004974776, 0.005007252, 0.005019456, 0.005022154", \
            "0.004622953, 0.004680757, 0.004779917, 0.004890761, 0.004968189, 0.005001514, 0.005007572", \
            "0.004683365, 0.004684959, 0.004722841, 0.004798065, 0.004892573, 0.004958675, 0.004986333", \
            "0.004925513, 0.004879515, 0.004827163, 0.004819099, 0.0048513, 0.004908853, 0.004953601", \
            "0.00554843, 0.005438274, 0.00526543, 0.005087349, 0.00496902, 0.004911724, 0.004907361", \
            "0.006810076, 0.006572605, 0.006275436, 0.005877053, 0.005468128, 0.005157955, 0.004957847");
        }
        fall_power (energy_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15");
          values ( \
            "-0.0005816167, -0.0004901447, -0.000412528, -0.0003721486, -0.0003521778, -0.0003441203, -0.0003412692", \
            "-0.0008191974, -0.0006902388, -0.0005430765, -0.0004405008, -0.0003827615, -0.0003603998, -0.0003515182", \
            "-0.001043046, -0.0009315536, -0.0007539725, -0.0005760038, -0.0004558912, -0.0003954733, -0.0003716029", \
            "-0.001101748, -0.001054575, -0.0009442607, -0.0007610382, -0.0005755389, -0.0004597832, -0.0004000282", \
            "-0.0009416861, -0.0009636101, -0.0009531252, -0.0008585624, -0.0006835102, -0.0005301854, -0.0004334008", \
            "-0.0003785429, -0.0005203595, -0.0006633014, -0.000748343, -0.0007081422, -0.0005844891, -0.0004690169", \
            "0.0008730719, 0.0005911181, 0.0001835136, -0.0001953879, -0.0004433331, -0.0005001928, -0.0004495935");
        }
      }
    }
  }
  cell (edpal_tapvpwrvgnd_1) {
    area : 1.0948;
    cell_leakage_power : 0;
    is_tap_cell : true;
    dont_use : true;
    pg_pin (VGND) {
      pg_type : primary_ground;
      voltage_name : VGND;
    }
    pg_pin (VPWR) {
      pg_type : primary_power;
      voltage_name : VPWR;
    }
  }
  cell (edpal_tgmux2_1) {
    area : 9.8532;
    cell_leakage_power : 0.2335811;
    leakage_power () {
      when : "!A0&!A1&!S";
      value : 0.02266784;
    }
    leakage_power () {
      when : "!A0&!A1&S";
      value : 0.4626336;
    }
    leakage_power () {
      when : "!A0&A1&!S";
      value : 0.0177712;
    }
    leakage_power () {
      when : "!A0&A1&S";
      value : 0.449392;
    }
    leakage_power () {
      when : "A0&!A1&!S";
      value : 0.009427744;
    }
    leakage_power () {
      when : "A0&!A1&S";
      value : 0.457736;
    }
    leakage_power () {
      when : "A0&A1&!S";
      value : 0.004527936;
    }
    leakage_power () {
      when : "A0&A1&S";
      value : 0.4444928;
    }
    pg_pin (VGND) {
      pg_type : primary_ground;
      voltage_name : VGND;
    }
    pg_pin (VPWR) {
      pg_type : primary_power;
      voltage_name : VPWR;
    }
    pg_pin (VNB) {
      pg_type : pwell;
      physical_connection : device_layer;
      voltage_name : VNB;
    }
    pg_pin (VPB) {
      pg_type : nwell;
      physical_connection : device_layer;
      voltage_name : VPB;
    }
    pin (A0) {
      direction : input;
      capacitance : 0.002416329;
      rise_capacitance : 0.002416329;
      fall_capacitance : 0.002415639;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      driver_waveform_rise : edpal_inv_1_edge;
      driver_waveform_fall : edpal_inv_1_edge;
    }
    pin (A1) {
      direction : input;
      capacitance : 0.002403222;
      rise_capacitance : 0.002403222;
      fall_capacitance : 0.002402458;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      driver_waveform_rise : edpal_inv_1_edge;
      driver_waveform_fall : edpal_inv_1_edge;
    }
    pin (S) {
      direction : input;
      capacitance : 0.002748137;
      rise_capacitance : 0.002748137;
      fall_capacitance : 0.002695638;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      driver_waveform_rise : edpal_inv_1_edge;
      driver_waveform_fall : edpal_inv_1_edge;
    }
    pin (X) {
      direction : output;
      function : "(S&A1)|(!S&A0)";
      max_capacitance : 0.003;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : A0;
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15");
          values ( \
            "0.0260588, 0.0363608, 0.0636971, 0.133122, 0.31112, 0.728334, 1.801392", \
            "0.033707, 0.0443903, 0.071633, 0.138102, 0.313841, 0.730063, 1.802696", \
            "0.049465, 0.0622, 0.091035, 0.15861, 0.326966, 0.737019, 1.806826", \
            "0.075837, 0.093448, 0.129693, 0.203341, 0.37491, 0.76912, 1.82302", \
            "0.104531, 0.12897, 0.177354, 0.26603, 0.448622, 0.85, 1.87023", \
            "0.139577, 0.175218, 0.243622, 0.36167, 0.57878, 0.99689, 2.02499", \
            "0.17498, 0.2242, 0.3197, 0.48141, 0.75727, 1.23617, 2.28347");
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15");
          values ( \
            "0.0554003, 0.0754136, 0.1305198, 0.2695212, 0.621127, 1.440616, 3.546898", \
            "0.0746455, 0.0920021, 0.1405857, 0.2730331, 0.621142, 1.440604, 3.546883", \
            "0.1260473, 0.1445216, 0.1910786, 0.303352, 0.631478, 1.440907, 3.546871", \
            "0.247033, 0.266786, 0.315373, 0.428761, 0.707117, 1.468313, 3.547625", \
            "0.442896, 0.46552, 0.516949, 0.634376, 0.916428, 1.583416, 3.583848", \
            "0.835633, 0.855004, 0.911723, 1.037356, 1.32808, 1.979806, 3.76772", \
            "1.533412, 1.548211, 1.593284, 1.729686, 2.039331, 2.709851, 4.35532");
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15");
          values ( \
            "0.0283199, 0.0375385, 0.0595749, 0.110326, 0.235117, 0.526343, 1.275782", \
            "0.036804, 0.0466865, 0.069547, 0.119451, 0.243411, 0.534194, 1.283416", \
            "0.052931, 0.064852, 0.09028, 0.144528, 0.26856, 0.556475, 1.304206", \
            "0.079764, 0.096095, 0.129022, 0.19296, 0.328743, 0.619712, 1.35929", \
            "0.110479, 0.133307, 0.17753, 0.256775, 0.411814, 0.72341, 1.46277", \
            "0.148242, 0.183899, 0.248211, 0.35524, 0.54701, 0.89565, 1.68337", \
            "0.18112, 0.23478, 0.33257, 0.48328, 0.73183, 1.15009, 1.99945");
        }
        fall_transition (delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15");
          values ( \
            "0.0372461, 0.0497294, 0.0808892, 0.1564118, 0.347435, 0.796681, 1.953446", \
            "0.0492437, 0.0592681, 0.0866247, 0.1585755, 0.347552, 0.796682, 1.953451", \
            "0.091952, 0.0991843, 0.118571, 0.179293, 0.355986, 0.796941, 1.953448", \
            "0.201963, 0.208287, 0.223989, 0.264183, 0.41278, 0.820807, 1.953935", \
            "0.390345, 0.394069, 0.409028, 0.4448, 0.549656, 0.909472, 1.987602", \
            "0.784727, 0.780263, 0.78269, 0.816151, 0.905374, 1.17147, 2.1334", \
            "1.483828, 1.47736, 1.464317, 1.469639, 1.554505, 1.76628, 2.55883");
        }
      }
      internal_power () {
        related_pin : A0;
        rise_power (energy_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15");
          values ( \
            "-0.003485837, -0.003485358, -0.003483848, -0.003482158, -0.003477814, -0.003474154, -0.003464926", \
            "-0.003484325, -0.003484062, -0.003484113, -0.003483903, -0.003481038, -0.003479194, -0.003475559", \
            "-0.003486991, -0.003486016, -0.003484467, -0.003483329, -0.00348336, -0.00348134, -0.003480441", \
            "-0.003488316, -0.003488197, -0.003487176, -0.003485782, -0.003484581, -0.003484561, -0.003483845", \
            "-0.003488667, -0.003488557, -0.003488247, -0.003487662, -0.003486893, -0.003486641, -0.003486405", \
            "-0.003488778, -0.003488851, -0.00348875, -0.003488941, -0.003488405, -0.003487985, -0.003487885", \
            "-0.003488971, -0.003489397, -0.003489472, -0.003489303, -0.003489344, -0.003489069, -0.003489017");
        }
        fall_power (energy_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15");
          values ( \
            "0.003486294, 0.003486299, 0.003484941, 0.003483743, 0.003480443, 0.003475974, 0.003464148", \
            "0.003484909, 0.003484962, 0.003485156, 0.003485774, 0.003483713, 0.003481341, 0.003477067", \
            "0.003487338, 0.003486871, 0.003485914, 0.003485163, 0.003485439, 0.003483578, 0.003482377", \
            "0.003488691, 0.003489377, 0.003488619, 0.003487268, 0.003486384, 0.003486652, 0.003485666", \
            "0.003489199, 0.003489101, 0.003489319, 0.003488929, 0.003488261, 0.003487889, 0.003487991", \
            "0.003488879, 0.003488701, 0.00348904, 0.003489322, 0.003488855, 0.003488035, 0.003487802", \
            "0.003490485, 0.003489636, 0.003488639, 0.003488769, 0.003488743, 0.00348814, 0.003487636");
        }
      }
      timing () {
        related_pin : A1;
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15");
          values ( \
            "0.0312366, 0.0422639, 0.0707341, 0.141247, 0.319952, 0.738265, 1.814572", \
            "0.0384692, 0.0498363, 0.077914, 0.145612, 0.322286, 0.739677, 1.815576", \
            "0.053825, 0.066946, 0.096512, 0.165139, 0.334571, 0.746157, 1.819326", \
            "0.079472, 0.09735, 0.134165, 0.208546, 0.381502, 0.777414, 1.83506", \
            "0.10756, 0.132317, 0.181062, 0.270465, 0.454178, 0.85753, 1.8816", \
            "0.142121, 0.178023, 0.246837, 0.36551, 0.5835, 1.0034, 2.03522", \
            "0.17691, 0.22659, 0.32262, 0.48475, 0.76144, 1.24177, 2.29288");
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15");
          values ( \
            "0.0596311, 0.079865, 0.135134, 0.2740424, 0.625308, 1.44574, 3.555558", \
            "0.0775565, 0.0950767, 0.1442275, 0.2771523, 0.625359, 1.445737, 3.555557", \
            "0.1278948, 0.1468861, 0.1932568, 0.305762, 0.635125, 1.446006, 3.555538", \
            "0.247909, 0.268084, 0.316936, 0.430292, 0.709027, 1.472849, 3.556267", \
            "0.443397, 0.466262, 0.518089, 0.635757, 0.917699, 1.586537, 3.591913", \
            "0.83571, 0.855277, 0.912427, 1.038481, 1.329633, 1.981254, 3.77416", \
            "1.533405, 1.5482, 1.593511, 1.730527, 2.040814, 2.711804, 4.35902");
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15");
          values ( \
            "0.0240488, 0.0324019, 0.0530918, 0.102899, 0.227882, 0.519848, 1.270792", \
            "0.0327085, 0.0419607, 0.063889, 0.112977, 0.236955, 0.528427, 1.279156", \
            "0.048879, 0.060523, 0.085367, 0.138965, 0.263084, 0.551531, 1.300716", \
            "0.075842, 0.092001, 0.124578, 0.188286, 0.323901, 0.615416, 1.35636", \
            "0.106804, 0.129361, 0.173338, 0.252336, 0.407367, 0.71938, 1.46008", \
            "0.144856, 0.180198, 0.244322, 0.35114, 0.54275, 0.89185, 1.68088", \
            "0.17838, 0.23151, 0.32885, 0.47945, 0.72777, 1.14645, 1.99708");
        }
        fall_transition (delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15");
          values ( \
            "0.0322927, 0.0439994, 0.0747953, 0.1512966, 0.344131, 0.794419, 1.952321", \
            "0.0448684, 0.0545539, 0.0813184, 0.1538005, 0.344164, 0.794423, 1.952311", \
            "0.0882117, 0.0949665, 0.113796, 0.17532, 0.352677, 0.794548, 1.952312", \
            "0.199284, 0.205094, 0.219851, 0.259823, 0.409812, 0.818362, 1.952731", \
            "0.38902, 0.39177, 0.405635, 0.440494, 0.545653, 0.906852, 1.98629", \
            "0.784523, 0.77976, 0.780586, 0.812759, 0.900969, 1.167892, 2.13165", \
            "1.483774, 1.477282, 1.463956, 1.467348, 1.550751, 1.76164, 2.55631");
        }
      }
      internal_power () {
        related_pin : A1;
        rise_power (energy_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15");
          values ( \
            "-0.002314699, -0.002314203, -0.002312415, -0.002310656, -0.00230668, -0.002306145, -0.002307835", \
            "-0.002313523, -0.002313099, -0.002313063, -0.002312503, -0.002310152, -0.002309409, -0.002307995", \
            "-0.002315291, -0.002314347, -0.002312967, -0.002311951, -0.002311799, -0.002309888, -0.002309746", \
            "-0.002316634, -0.00231637, -0.002315534, -0.002314534, -0.00231371, -0.002313607, -0.002313249", \
            "-0.002316839, -0.002316736, -0.002316612, -0.002316164, -0.002315861, -0.002315982, -0.002315767", \
            "-0.002316835, -0.002316891, -0.002316872, -0.002317025, -0.002316842, -0.002316986, -0.002317284", \
            "-0.002316643, -0.002317035, -0.002317192, -0.002317313, -0.002317307, -0.002317397, -0.002318023");
        }
        fall_power (energy_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15");
          values ( \
            "0.002316655, 0.002316653, 0.00231631, 0.002315805, 0.002313152, 0.002312663, 0.002312408", \
            "0.002315911, 0.002316085, 0.002315854, 0.002316613, 0.002314992, 0.002315079, 0.002314496", \
            "0.002317382, 0.002317021, 0.002316382, 0.002316125, 0.002316312, 0.002315542, 0.002316159", \
            "0.002318517, 0.002319092, 0.002318636, 0.002318028, 0.002318087, 0.00231839, 0.002318446", \
            "0.002318963, 0.00231929, 0.002319179, 0.002319443, 0.002319742, 0.002320269, 0.002320413", \
            "0.002319094, 0.002318621, 0.002319014, 0.002319263, 0.00231949, 0.002319658, 0.002320035", \
            "0.002320022, 0.002319549, 0.002318495, 0.002318704, 0.00231858, 0.002318676, 0.00231883");
        }
      }
      timing () {
        related_pin : S;
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15");
          values ( \
            "0.080841, 0.090954, 0.116399, 0.201047, 0.384247, 0.800712, 1.873002", \
            "0.094915, 0.105163, 0.130817, 0.213412, 0.396446, 0.812939, 1.885476", \
            "0.124026, 0.135237, 0.162734, 0.244592, 0.426434, 0.842367, 1.914686", \
            "0.176549, 0.189567, 0.220278, 0.307877, 0.496215, 0.90789, 1.97717", \
            "0.24015, 0.255003, 0.288954, 0.390254, 0.589272, 1.0153, 2.09134", \
            "0.33353, 0.35124, 0.38949, 0.51227, 0.73848, 1.18852, 2.31828", \
            "0.45338, 0.47505, 0.51829, 0.66045, 0.92934, 1.43584, 2.61343");
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15");
          values ( \
            "0.0727231, 0.0921008, 0.1429574, 0.281873, 0.625385, 1.445736, 3.555562", \
            "0.072114, 0.091249, 0.142257, 0.281657, 0.625371, 1.445743, 3.555557", \
            "0.072705, 0.092117, 0.148565, 0.285804, 0.626706, 1.445734, 3.555542", \
            "0.087594, 0.112803, 0.174842, 0.310217, 0.64115, 1.453716, 3.555528", \
            "0.123719, 0.152834, 0.21984, 0.352016, 0.689185, 1.480722, 3.56811", \
            "0.181489, 0.220694, 0.300166, 0.438023, 0.78659, 1.59199, 3.62525", \
            "0.25974, 0.31386, 0.41965, 0.57199, 0.962, 1.79968, 3.82847");
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15");
          values ( \
            "0.107067, 0.116711, 0.138346, 0.18642, 0.306239, 0.593802, 1.341202", \
            "0.119084, 0.128843, 0.150639, 0.198804, 0.318642, 0.606221, 1.353936", \
            "0.147066, 0.157324, 0.179952, 0.228969, 0.34886, 0.636154, 1.383686", \
            "0.198128, 0.209378, 0.233637, 0.285191, 0.408882, 0.698995, 1.44603", \
            "0.257316, 0.270178, 0.297235, 0.352881, 0.482488, 0.78896, 1.5382", \
            "0.33502, 0.35034, 0.38157, 0.44613, 0.63365, 0.98237, 1.77783", \
            "0.41623, 0.43489, 0.47382, 0.61419, 0.84427, 1.25871, 2.11656");
        }
        fall_transition (delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15");
          values ( \
            "0.0749042, 0.0840758, 0.106429, 0.169587, 0.350627, 0.796808, 1.953457", \
            "0.072769, 0.082161, 0.105298, 0.169173, 0.350551, 0.796799, 1.953447", \
            "0.070994, 0.080775, 0.105403, 0.170156, 0.350899, 0.796819, 1.95342", \
            "0.069762, 0.080401, 0.112219, 0.185912, 0.371572, 0.805516, 1.953479", \
            "0.089129, 0.10798, 0.149925, 0.22557, 0.417865, 0.850564, 1.96979", \
            "0.136411, 0.16252, 0.213312, 0.298744, 0.50775, 0.95683, 2.054", \
            "0.20468, 0.24022, 0.30777, 0.40563, 0.65568, 1.13899, 2.26198");
        }
      }
      internal_power () {
        related_pin : S;
        rise_power (energy_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15");
          values ( \
            "0.001577478, 0.001580516, 0.001584715, 0.001586552, 0.001587309, 0.00158136, 0.001529991", \
            "0.001453578, 0.001456075, 0.00145944, 0.001463261, 0.001464395, 0.001459732, 0.001416263", \
            "0.001307706, 0.001308531, 0.001309911, 0.001310749, 0.001313027, 0.001311724, 0.001274239", \
            "0.001204396, 0.001204292, 0.00120503, 0.00120829, 0.00121689, 0.001217812, 0.001224815", \
            "0.001198814, 0.001197516, 0.001196251, 0.001192853, 0.001181653, 0.001161801, 0.001162864", \
            "0.001332329, 0.001332052, 0.001333717, 0.001332738, 0.001329552, 0.001316233, 0.001334111", \
            "0.001714128, 0.001710284, 0.001700807, 0.001697927, 0.001702529, 0.001712357, 0.001692802");
        }
        fall_power (energy_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15");
          values ( \
            "0.005765312, 0.005772307, 0.005773442, 0.005776569, 0.005778822, 0.005772401, 0.005709927", \
            "0.005637878, 0.005642891, 0.005648573, 0.005653194, 0.005655666, 0.005651675, 0.005606943", \
            "0.005485939, 0.005489363, 0.005493837, 0.005497807, 0.005500646, 0.005500182, 0.005463146", \
            "0.005380376, 0.005381369, 0.005382071, 0.005387937, 0.005395994, 0.005397882, 0.005401359", \
            "0.005379993, 0.005378716, 0.005377933, 0.005377484, 0.005370862, 0.005351215, 0.005351007", \
            "0.005514175, 0.005518956, 0.005510667, 0.005514018, 0.00550976, 0.005495796, 0.005509148", \
            "0.005901323, 0.005877726, 0.00587194, 0.005876387, 0.005884217, 0.005894662, 0.00587725");
        }
      }
    }
  }
}
