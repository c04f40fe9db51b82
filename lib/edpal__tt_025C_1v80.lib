/* edpal__tt_025C_1v80: written by make lib (edpal.char.run) from the extracted netlists */
library (edpal__tt_025C_1v80) {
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
  nom_temperature : 25;
  nom_voltage : 1.8;
  operating_conditions (tt_025C_1v80) {
    process : 1;
    temperature : 25;
    voltage : 1.8;
  }
  default_operating_conditions : tt_025C_1v80;
  voltage_map (VPWR, 1.8);
  voltage_map (VPB, 1.8);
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
    cell_leakage_power : 0.2332527;
    leakage_power () {
      when : "!A";
      value : 0.003295296;
    }
    leakage_power () {
      when : "A";
      value : 0.4632102;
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
      capacitance : 0.001988589;
      rise_capacitance : 0.001988589;
      fall_capacitance : 0.001835122;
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
            "0.0216159, 0.029168, 0.0462199, 0.086102, 0.185106, 0.415774, 1.008762", \
            "0.0286103, 0.0373464, 0.056404, 0.097582, 0.196727, 0.427471, 1.020496", \
            "0.039682, 0.05164, 0.075551, 0.12217, 0.22611, 0.456927, 1.049976", \
            "0.054098, 0.072062, 0.106127, 0.166396, 0.284229, 0.52791, 1.121", \
            "0.068068, 0.091928, 0.138122, 0.217538, 0.360734, 0.62684, 1.23981", \
            "0.086027, 0.117094, 0.178066, 0.285724, 0.47224, 0.78847, 1.45337", \
            "0.10656, 0.14588, 0.22344, 0.36268, 0.60871, 1.00512, 1.75992");
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15");
          values ( \
            "0.0170829, 0.0265666, 0.0508327, 0.1102366, 0.258953, 0.605934, 1.498161", \
            "0.0211562, 0.0305495, 0.054545, 0.1118102, 0.258955, 0.605934, 1.498161", \
            "0.031413, 0.041902, 0.065451, 0.122201, 0.264546, 0.606079, 1.498163", \
            "0.050514, 0.064543, 0.092278, 0.149782, 0.290505, 0.621626, 1.498691", \
            "0.073805, 0.092559, 0.128932, 0.194811, 0.336373, 0.665222, 1.521749", \
            "0.111884, 0.136298, 0.185006, 0.270228, 0.429338, 0.75658, 1.60189", \
            "0.17195, 0.20084, 0.26263, 0.37368, 0.56888, 0.9202, 1.76181");
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15");
          values ( \
            "0.0202652, 0.0265663, 0.0407839, 0.074005, 0.156511, 0.348775, 0.843055", \
            "0.0266095, 0.0340717, 0.0502176, 0.084985, 0.167606, 0.359925, 0.85423", \
            "0.036282, 0.046712, 0.0675, 0.107417, 0.19541, 0.387989, 0.88229", \
            "0.048492, 0.064126, 0.093869, 0.146511, 0.248127, 0.454451, 0.94992", \
            "0.059279, 0.080328, 0.120829, 0.19075, 0.31603, 0.544025, 1.06329", \
            "0.069813, 0.098652, 0.153192, 0.248113, 0.41255, 0.6891, 1.25456", \
            "0.0761, 0.11403, 0.1861, 0.31057, 0.52731, 0.8758, 1.53113");
        }
        fall_transition (delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15");
          values ( \
            "0.0125718, 0.0196174, 0.0375523, 0.0814791, 0.1916177, 0.448623, 1.109498", \
            "0.0155784, 0.0228163, 0.0408446, 0.0831731, 0.191641, 0.448625, 1.109497", \
            "0.023633, 0.031939, 0.050132, 0.092574, 0.197809, 0.449285, 1.109507", \
            "0.039053, 0.050268, 0.072281, 0.116862, 0.221942, 0.466448, 1.111544", \
            "0.059854, 0.074355, 0.102511, 0.154342, 0.263841, 0.507651, 1.137238", \
            "0.095997, 0.114376, 0.151219, 0.216859, 0.342566, 0.59127, 1.21891", \
            "0.15283, 0.17627, 0.22275, 0.30592, 0.45918, 0.73462, 1.36342");
        }
      }
      internal_power () {
        related_pin : A;
        rise_power (energy_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15");
          values ( \
            "0.005933296, 0.006077238, 0.006207261, 0.006282659, 0.006319323, 0.006333954, 0.006340822", \
            "0.005746194, 0.005859373, 0.006028328, 0.006177526, 0.00626999, 0.006314141, 0.006333609", \
            "0.005756825, 0.005788463, 0.00587584, 0.006027195, 0.006175277, 0.006265508, 0.006310176", \
            "0.006144565, 0.006079108, 0.0060187, 0.006007509, 0.006095465, 0.006200629, 0.006277697", \
            "0.007014169, 0.006845354, 0.006619449, 0.006387208, 0.006236113, 0.006229307, 0.006270366", \
            "0.008988283, 0.008679695, 0.008194637, 0.007623443, 0.007031328, 0.006601679, 0.006419514", \
            "0.0127378, 0.01221233, 0.01140573, 0.0103289, 0.009074716, 0.007951311, 0.007043704");
        }
        fall_power (energy_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15");
          values ( \
            "-0.0009865276, -0.0008553991, -0.000741974, -0.000680285, -0.0006518862, -0.0006403145, -0.0006352759", \
            "-0.001287321, -0.001130697, -0.0009300553, -0.0007791431, -0.0006961486, -0.0006596612, -0.0006434518", \
            "-0.001492059, -0.001380263, -0.001187168, -0.0009606197, -0.0007908987, -0.00070341, -0.0006614678", \
            "-0.001385091, -0.001393231, -0.001335923, -0.001163269, -0.0009414554, -0.0007852544, -0.0006994115", \
            "-0.0007356947, -0.0009444012, -0.001125493, -0.001156861, -0.001027792, -0.0008600629, -0.0007396437", \
            "0.001091536, 0.0005935409, -8.29778e-05, -0.000618396, -0.0008429136, -0.0008332687, -0.0007469346", \
            "0.004809807, 0.003997716, 0.002672663, 0.001156059, 8.021796e-05, -0.0004083084, -0.0005761092");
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
}
