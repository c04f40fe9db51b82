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
      capacitance : 0.00193795;
      rise_capacitance : 0.00193795;
      fall_capacitance : 0.001785562;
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
            "0.0274361, 0.0363595, 0.0575938, 0.10766, 0.232268, 0.522766, 1.269642", \
            "0.0355878, 0.0460082, 0.06928, 0.11994, 0.244653, 0.535198, 1.282096", \
            "0.049156, 0.063198, 0.091206, 0.148032, 0.275833, 0.566446, 1.313366", \
            "0.066366, 0.087611, 0.127293, 0.198391, 0.341999, 0.641662, 1.38857", \
            "0.078466, 0.108958, 0.164985, 0.258597, 0.428602, 0.75525, 1.51415", \
            "0.084564, 0.126973, 0.20661, 0.33834, 0.55973, 0.93754, 1.75573", \
            "0.07573, 0.13188, 0.23905, 0.42021, 0.7188, 1.18993, 2.09763");
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15");
          values ( \
            "0.021898, 0.0338643, 0.064534, 0.1388567, 0.324645, 0.758135, 1.872816", \
            "0.0256671, 0.0378335, 0.0674462, 0.139688, 0.324646, 0.758142, 1.872816", \
            "0.036727, 0.048771, 0.078466, 0.149566, 0.328451, 0.758146, 1.872822", \
            "0.059271, 0.074262, 0.106575, 0.177123, 0.353758, 0.769609, 1.87284", \
            "0.088968, 0.10947, 0.148697, 0.224816, 0.400268, 0.810838, 1.88754", \
            "0.134047, 0.164167, 0.218684, 0.311406, 0.49635, 0.90503, 1.96048", \
            "0.19838, 0.23779, 0.31442, 0.43862, 0.65496, 1.0741, 2.12678");
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15");
          values ( \
            "0.031409, 0.0411447, 0.0642303, 0.118443, 0.253232, 0.567401, 1.375102", \
            "0.0404988, 0.0516154, 0.076562, 0.131206, 0.2662, 0.580461, 1.388206", \
            "0.057676, 0.071883, 0.101125, 0.16182, 0.298883, 0.613262, 1.421066", \
            "0.086294, 0.106469, 0.145869, 0.218961, 0.371667, 0.692436, 1.50013", \
            "0.120044, 0.147805, 0.200901, 0.293986, 0.469732, 0.81751, 1.63243", \
            "0.16957, 0.208817, 0.282226, 0.40766, 0.62929, 1.02205, 1.89441", \
            "0.23736, 0.28938, 0.38933, 0.55733, 0.84386, 1.32062, 2.27507");
        }
        fall_transition (delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15");
          values ( \
            "0.020342, 0.0321372, 0.0622317, 0.1345873, 0.315514, 0.737695, 1.823308", \
            "0.0234442, 0.0354633, 0.0643498, 0.134921, 0.315518, 0.7377, 1.823309", \
            "0.032037, 0.044453, 0.073851, 0.143539, 0.318018, 0.737701, 1.823308", \
            "0.050344, 0.065288, 0.097358, 0.168018, 0.341499, 0.746223, 1.823331", \
            "0.075517, 0.094845, 0.132506, 0.208702, 0.383122, 0.784594, 1.83297", \
            "0.11662, 0.142321, 0.192439, 0.281373, 0.46634, 0.87159, 1.89907", \
            "0.17673, 0.2119, 0.27662, 0.3906, 0.60234, 1.01967, 2.05726");
        }
      }
      internal_power () {
        related_pin : A;
        rise_power (energy_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15");
          values ( \
            "0.00486608, 0.00494212, 0.004998992, 0.005028444, 0.005041715, 0.005046389, 0.005046178", \
            "0.004716866, 0.00480967, 0.004913177, 0.004984852, 0.005022923, 0.005038636, 0.005042906", \
            "0.004628216, 0.004685555, 0.004788474, 0.004900677, 0.0049789, 0.005017653, 0.005033123", \
            "0.004685492, 0.004687437, 0.00472743, 0.004806861, 0.004910004, 0.004978974, 0.005016684", \
            "0.004928408, 0.004881625, 0.004833065, 0.004824215, 0.004870331, 0.004946113, 0.004995152", \
            "0.005551005, 0.005437184, 0.005268276, 0.005100625, 0.004988371, 0.004957143, 0.004990512", \
            "0.006808299, 0.006583612, 0.006268234, 0.005876249, 0.005479479, 0.005211375, 0.005074596");
        }
        fall_power (energy_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15");
          values ( \
            "-0.0005884707, -0.0004962869, -0.0004215929, -0.0003826413, -0.0003650611, -0.0003580095, -0.0003559468", \
            "-0.0008295986, -0.0006996577, -0.0005509846, -0.0004479663, -0.0003939184, -0.0003709001, -0.0003614597", \
            "-0.0010403, -0.0009321069, -0.0007564005, -0.0005781717, -0.0004581041, -0.0003997287, -0.0003731234", \
            "-0.001098034, -0.001053642, -0.0009436807, -0.0007608397, -0.0005746508, -0.0004589521, -0.0003998366", \
            "-0.0009404984, -0.0009631953, -0.0009523723, -0.0008586966, -0.0006839981, -0.0005295285, -0.0004340555", \
            "-0.0003814592, -0.0005178565, -0.0006644077, -0.0007484979, -0.0007101678, -0.0005868721, -0.0004701655", \
            "0.0008754132, 0.0005896659, 0.000184478, -0.0001987155, -0.0004463456, -0.0005029648, -0.0004526996");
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
