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
      value : 0.003295278;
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
      capacitance : 0.001988511;
      rise_capacitance : 0.001988511;
      fall_capacitance : 0.001847356;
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
            "0.0216119, 0.0291632, 0.0462108, 0.086092, 0.185094, 0.415767, 1.008772", \
            "0.0286045, 0.0373393, 0.056393, 0.097569, 0.196702, 0.427436, 1.020466", \
            "0.03968, 0.051626, 0.075532, 0.122143, 0.226078, 0.45687, 1.049886", \
            "0.054117, 0.072047, 0.106092, 0.166374, 0.284162, 0.527831, 1.12087", \
            "0.068093, 0.091966, 0.138106, 0.217513, 0.360684, 0.626697, 1.23964", \
            "0.086145, 0.117177, 0.178126, 0.285686, 0.47218, 0.78827, 1.45307", \
            "0.10664, 0.14594, 0.22351, 0.36281, 0.60855, 1.00493, 1.75942");
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15");
          values ( \
            "0.0170835, 0.0265682, 0.0508369, 0.1102382, 0.258964, 0.605963, 1.498219", \
            "0.0211885, 0.0305655, 0.0545603, 0.1118171, 0.258958, 0.605965, 1.498234", \
            "0.031374, 0.041958, 0.065536, 0.122258, 0.264565, 0.606108, 1.498212", \
            "0.050493, 0.064605, 0.092279, 0.149688, 0.290663, 0.621677, 1.498747", \
            "0.074019, 0.092765, 0.129184, 0.194789, 0.336516, 0.665499, 1.521844", \
            "0.112279, 0.136768, 0.185463, 0.270813, 0.429482, 0.75664, 1.60239", \
            "0.17275, 0.20135, 0.26301, 0.37383, 0.56921, 0.92138, 1.76296");
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15");
          values ( \
            "0.0202675, 0.0265667, 0.040782, 0.074, 0.156503, 0.34877, 0.843054", \
            "0.0266026, 0.0340625, 0.0502064, 0.084974, 0.167582, 0.359883, 0.854197", \
            "0.036276, 0.046698, 0.067474, 0.107384, 0.195375, 0.387928, 0.882182", \
            "0.048505, 0.064099, 0.09386, 0.14648, 0.248041, 0.454359, 0.94977", \
            "0.059287, 0.080298, 0.120811, 0.190673, 0.315914, 0.543849, 1.0631", \
            "0.069845, 0.098548, 0.153096, 0.247985, 0.41258, 0.68879, 1.25419", \
            "0.0761, 0.11388, 0.18625, 0.31052, 0.52715, 0.8755, 1.53046");
        }
        fall_transition (delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15");
          values ( \
            "0.0125812, 0.0196234, 0.0375593, 0.0814916, 0.1916471, 0.448691, 1.109663", \
            "0.0156266, 0.0228466, 0.040876, 0.0831886, 0.191668, 0.44869, 1.109672", \
            "0.02364, 0.032006, 0.05035, 0.092683, 0.197857, 0.449349, 1.109683", \
            "0.039126, 0.05029, 0.072177, 0.116932, 0.222222, 0.466576, 1.111657", \
            "0.059915, 0.074426, 0.102458, 0.154314, 0.263785, 0.508173, 1.137458", \
            "0.096128, 0.114462, 0.151272, 0.217223, 0.342447, 0.59218, 1.21981", \
            "0.15314, 0.17692, 0.22277, 0.30649, 0.45944, 0.73511, 1.36446");
        }
      }
      internal_power () {
        related_pin : A;
        rise_power (energy_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15");
          values ( \
            "0.005923523, 0.006068041, 0.006193943, 0.006267362, 0.00630043, 0.00631237, 0.00631566", \
            "0.005730642, 0.00584438, 0.00601501, 0.006164749, 0.006249657, 0.006287157, 0.006303047", \
            "0.005752038, 0.00578256, 0.005865222, 0.006014058, 0.006160164, 0.006242124, 0.006270614", \
            "0.006143413, 0.006078407, 0.006012402, 0.005995812, 0.006069732, 0.006170045, 0.006234535", \
            "0.007014746, 0.006838875, 0.006618731, 0.006381812, 0.00621128, 0.006177123, 0.006207404", \
            "0.008984468, 0.00868128, 0.008184019, 0.007616067, 0.007012795, 0.006540495, 0.006304352", \
            "0.01274025, 0.01219667, 0.01142283, 0.01031666, 0.009045023, 0.007877526, 0.006854742");
        }
        fall_power (energy_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15");
          values ( \
            "-0.0009774222, -0.0008473462, -0.0007301442, -0.0006669615, -0.0006349781, -0.000621456, -0.000615674", \
            "-0.001273001, -0.001120367, -0.0009197825, -0.0007695151, -0.000681719, -0.0006458949, -0.0006302561", \
            "-0.001494573, -0.001380196, -0.001182861, -0.0009570109, -0.0007876327, -0.0006974647, -0.0006589605", \
            "-0.00139205, -0.001395368, -0.001335457, -0.001163988, -0.0009416221, -0.0007857802, -0.0006992334", \
            "-0.0007373209, -0.0009437751, -0.001124526, -0.001154514, -0.001026429, -0.000859408, -0.0007380383", \
            "0.001082629, 0.0005940302, -7.987266e-05, -0.0006137702, -0.000837745, -0.0008283028, -0.0007435598", \
            "0.004813133, 0.00400851, 0.002675949, 0.001161299, 8.867413e-05, -0.0003968355, -0.0005673976");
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
    cell_leakage_power : 0.0376214;
    leakage_power () {
      when : "!A0&!A1&!S";
      value : 0.02052882;
    }
    leakage_power () {
      when : "!A0&!A1&S";
      value : 0.07192026;
    }
    leakage_power () {
      when : "!A0&A1&!S";
      value : 0.01516667;
    }
    leakage_power () {
      when : "!A0&A1&S";
      value : 0.06007662;
    }
    leakage_power () {
      when : "A0&!A1&!S";
      value : 0.008685144;
    }
    leakage_power () {
      when : "A0&!A1&S";
      value : 0.06655806;
    }
    leakage_power () {
      when : "A0&A1&!S";
      value : 0.003322098;
    }
    leakage_power () {
      when : "A0&A1&S";
      value : 0.05471352;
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
      capacitance : 0.002524167;
      rise_capacitance : 0.002524167;
      fall_capacitance : 0.002331379;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      driver_waveform_rise : edpal_inv_1_edge;
      driver_waveform_fall : edpal_inv_1_edge;
    }
    pin (A1) {
      direction : input;
      capacitance : 0.002498256;
      rise_capacitance : 0.002498256;
      fall_capacitance : 0.002318379;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      driver_waveform_rise : edpal_inv_1_edge;
      driver_waveform_fall : edpal_inv_1_edge;
    }
    pin (S) {
      direction : input;
      capacitance : 0.002888622;
      rise_capacitance : 0.002888622;
      fall_capacitance : 0.002816489;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      driver_waveform_rise : edpal_inv_1_edge;
      driver_waveform_fall : edpal_inv_1_edge;
    }
    pin (X) {
      direction : output;
      function : "(S&A1)|(!S&A0)";
      max_capacitance : 0.0025;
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
            "0.0128468, 0.0186809, 0.0336256, 0.072506, 0.174419, 0.41349, 1.028052", \
            "0.0163263, 0.0228025, 0.038233, 0.076412, 0.17524, 0.413075, 1.027136", \
            "0.022619, 0.030776, 0.048801, 0.088054, 0.185561, 0.415609, 1.026026", \
            "0.030661, 0.041845, 0.065643, 0.112014, 0.212185, 0.440543, 1.03197", \
            "0.036521, 0.050321, 0.080643, 0.138726, 0.252168, 0.483717, 1.07021", \
            "0.041423, 0.057567, 0.094663, 0.16893, 0.309782, 0.56705, 1.15546", \
            "0.04511, 0.06305, 0.10512, 0.19451, 0.37133, 0.67822, 1.30918");
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15");
          values ( \
            "0.0391204, 0.0521551, 0.0881454, 0.1826775, 0.4255211, 0.991833, 2.44631", \
            "0.05977, 0.0721949, 0.1039092, 0.1902108, 0.4270403, 0.991823, 2.446312", \
            "0.1120221, 0.1249696, 0.1568783, 0.2351417, 0.448026, 0.996831, 2.44629", \
            "0.2332718, 0.248002, 0.281942, 0.360635, 0.559127, 1.050857, 2.458999", \
            "0.430694, 0.446399, 0.485151, 0.567992, 0.766677, 1.228218, 2.533679", \
            "0.828659, 0.842281, 0.88039, 0.974028, 1.181331, 1.647307, 2.841247", \
            "1.528064, 1.540898, 1.574059, 1.666223, 1.893899, 2.3712, 3.574687");
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15");
          values ( \
            "0.0161878, 0.0216796, 0.0341266, 0.0624345, 0.131284, 0.291248, 0.702835", \
            "0.0219781, 0.0281099, 0.0417192, 0.071159, 0.139403, 0.298895, 0.710254", \
            "0.03021, 0.038333, 0.055256, 0.088536, 0.161492, 0.320216, 0.730009", \
            "0.039915, 0.051274, 0.074441, 0.117651, 0.202432, 0.373085, 0.782104", \
            "0.047841, 0.062565, 0.092742, 0.148498, 0.252598, 0.443303, 0.8747", \
            "0.054212, 0.073542, 0.11326, 0.185983, 0.320072, 0.55182, 1.02338", \
            "0.05685, 0.08006, 0.13043, 0.22387, 0.39507, 0.68463, 1.23673");
        }
        fall_transition (delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15");
          values ( \
            "0.0206047, 0.026975, 0.0433158, 0.0827477, 0.1829533, 0.418996, 1.027633", \
            "0.0314875, 0.0362151, 0.0506892, 0.0867809, 0.183962, 0.419031, 1.027606", \
            "0.0711225, 0.0720465, 0.0785326, 0.108739, 0.19696, 0.423072, 1.027573", \
            "0.183531, 0.178473, 0.174652, 0.182467, 0.252437, 0.457583, 1.037995", \
            "0.382148, 0.374688, 0.359214, 0.346908, 0.372754, 0.549591, 1.088473", \
            "0.781592, 0.773685, 0.754527, 0.716765, 0.692144, 0.775591, 1.26303", \
            "1.481486, 1.473203, 1.453221, 1.407908, 1.323184, 1.30296, 1.61846");
        }
      }
      internal_power () {
        related_pin : A0;
        rise_power (energy_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15");
          values ( \
            "-0.004337347, -0.004337078, -0.004334947, -0.004333233, -0.004327998, -0.004322951, -0.004310129", \
            "-0.004335466, -0.004335215, -0.004335226, -0.004335393, -0.004332004, -0.004329648, -0.00432525", \
            "-0.004339122, -0.004337782, -0.004335795, -0.004334486, -0.004334642, -0.004332277, -0.004331389", \
            "-0.004341142, -0.004341008, -0.004339462, -0.004337496, -0.004335933, -0.004336106, -0.004335299", \
            "-0.004341517, -0.004341761, -0.004341232, -0.004340157, -0.004339018, -0.004338804, -0.004338554", \
            "-0.00434116, -0.004341692, -0.004342028, -0.004342555, -0.004341299, -0.004340644, -0.00434053", \
            "-0.004340948, -0.004341831, -0.004342733, -0.004343045, -0.004343058, -0.004342215, -0.004342038");
        }
        fall_power (energy_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15");
          values ( \
            "0.004338117, 0.004338232, 0.004336516, 0.00433446, 0.004329838, 0.004324208, 0.004305904", \
            "0.004335929, 0.004335909, 0.00433683, 0.004336997, 0.004333959, 0.004331416, 0.004325865", \
            "0.004338005, 0.00433893, 0.004336783, 0.004336536, 0.004336881, 0.004334393, 0.004332766", \
            "0.004340393, 0.004340445, 0.004339288, 0.00433842, 0.004337325, 0.004337978, 0.004336657", \
            "0.00434031, 0.00434092, 0.004340492, 0.004339894, 0.004339169, 0.004339381, 0.004339501", \
            "0.00434154, 0.004340323, 0.004340363, 0.004340359, 0.004339392, 0.004339172, 0.004339436", \
            "0.004342952, 0.004342365, 0.004340731, 0.004340179, 0.004339517, 0.004339424, 0.004338501");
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
            "0.0167582, 0.0230773, 0.0389932, 0.079072, 0.181563, 0.421858, 1.040332", \
            "0.0209572, 0.0274962, 0.0435416, 0.08246, 0.182177, 0.421303, 1.039256", \
            "0.027534, 0.035829, 0.053989, 0.093632, 0.191905, 0.423542, 1.037976", \
            "0.034739, 0.046238, 0.070264, 0.116867, 0.217883, 0.447964, 1.04355", \
            "0.039449, 0.053832, 0.084746, 0.143184, 0.257389, 0.490592, 1.08096", \
            "0.043262, 0.060003, 0.098034, 0.173052, 0.31457, 0.57346, 1.16595", \
            "0.04622, 0.06461, 0.10756, 0.1981, 0.37591, 0.68428, 1.3187");
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15");
          values ( \
            "0.0424375, 0.0561381, 0.0930099, 0.1879233, 0.4305592, 0.998036, 2.457407", \
            "0.0621414, 0.075234, 0.1078024, 0.1948696, 0.4320011, 0.998026, 2.457365", \
            "0.1131197, 0.1265831, 0.1595351, 0.2384423, 0.452218, 1.002965, 2.45736", \
            "0.2335892, 0.248582, 0.283112, 0.362798, 0.562111, 1.056075, 2.469797", \
            "0.430745, 0.446594, 0.4857, 0.56924, 0.769269, 1.232293, 2.543473", \
            "0.828637, 0.842291, 0.880591, 0.974689, 1.182895, 1.650727, 2.848773", \
            "1.528047, 1.540878, 1.574121, 1.666581, 1.894822, 2.373468, 3.58099");
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15");
          values ( \
            "0.0141765, 0.0192268, 0.0309375, 0.0583529, 0.127048, 0.287534, 0.700328", \
            "0.0197443, 0.0256548, 0.0387015, 0.067492, 0.135542, 0.295515, 0.708071", \
            "0.027625, 0.035614, 0.052228, 0.085208, 0.158044, 0.317212, 0.728182", \
            "0.037208, 0.048383, 0.071419, 0.11451, 0.199298, 0.37034, 0.780504", \
            "0.045345, 0.059809, 0.089729, 0.145375, 0.249579, 0.440681, 0.87322", \
            "0.052091, 0.071074, 0.1104, 0.182893, 0.317122, 0.54931, 1.02198", \
            "0.0552, 0.07805, 0.12794, 0.22105, 0.39211, 0.68213, 1.23542");
        }
        fall_transition (delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15");
          values ( \
            "0.0183169, 0.0241019, 0.0398676, 0.0794931, 0.1808665, 0.417951, 1.027655", \
            "0.0292918, 0.0336979, 0.0477767, 0.0838493, 0.1819195, 0.417952, 1.027643", \
            "0.0696256, 0.0698439, 0.0759473, 0.106139, 0.194986, 0.421941, 1.027576", \
            "0.183325, 0.177842, 0.172763, 0.179938, 0.250416, 0.45629, 1.037887", \
            "0.382148, 0.374636, 0.358849, 0.345056, 0.370266, 0.548148, 1.088138", \
            "0.781619, 0.773681, 0.7545, 0.716455, 0.690039, 0.773638, 1.26253", \
            "1.481505, 1.473223, 1.45321, 1.407849, 1.322599, 1.30043, 1.61736");
        }
      }
      internal_power () {
        related_pin : A1;
        rise_power (energy_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15");
          values ( \
            "-0.002702489, -0.002701407, -0.002699922, -0.002698355, -0.002694224, -0.002692588, -0.002691099", \
            "-0.002701197, -0.002700628, -0.002700232, -0.002699826, -0.002697442, -0.002696598, -0.00269456", \
            "-0.002703503, -0.002702349, -0.002700783, -0.002699585, -0.002699486, -0.002697634, -0.002697441", \
            "-0.00270495, -0.002704715, -0.002703626, -0.002702382, -0.002701321, -0.002701359, -0.002700995", \
            "-0.002705065, -0.00270518, -0.00270491, -0.002704189, -0.002703497, -0.002703607, -0.002703486", \
            "-0.00270443, -0.002704788, -0.002705175, -0.002705543, -0.002704798, -0.002704764, -0.002705038", \
            "-0.002703795, -0.002704477, -0.002705234, -0.002705827, -0.002705784, -0.002705507, -0.002705963");
        }
        fall_power (energy_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15");
          values ( \
            "0.002705003, 0.002705021, 0.002704064, 0.002702599, 0.002700796, 0.00269973, 0.002698119", \
            "0.002702874, 0.002703532, 0.002704356, 0.002704188, 0.002702916, 0.002702948, 0.002702291", \
            "0.002705275, 0.002704033, 0.002703967, 0.002704149, 0.002704623, 0.002703854, 0.002704601", \
            "0.002706795, 0.002706768, 0.00270636, 0.002706326, 0.0027059, 0.002706779, 0.002706941", \
            "0.002706703, 0.002706955, 0.002707177, 0.00270718, 0.002707915, 0.002708424, 0.002708974", \
            "0.002707887, 0.002707105, 0.002706579, 0.002707275, 0.002707048, 0.002707504, 0.002708261", \
            "0.002708695, 0.002708272, 0.002707252, 0.002706445, 0.002706264, 0.002706117, 0.002706344");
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
            "0.0438427, 0.0503041, 0.081953, 0.133205, 0.233408, 0.470259, 1.084442", \
            "0.0542137, 0.06089, 0.093458, 0.144341, 0.244474, 0.48132, 1.095136", \
            "0.072749, 0.082056, 0.118534, 0.171584, 0.27152, 0.507437, 1.120686", \
            "0.097595, 0.118552, 0.1652, 0.222608, 0.327339, 0.565683, 1.17493", \
            "0.131698, 0.1615, 0.221583, 0.287028, 0.399556, 0.646913, 1.2596", \
            "0.185231, 0.224537, 0.303968, 0.3817, 0.50805, 0.77626, 1.44813", \
            "0.26151, 0.31085, 0.41302, 0.50929, 0.65344, 0.95812, 1.69233");
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15");
          values ( \
            "0.0440856, 0.058012, 0.1029112, 0.1968725, 0.4305691, 0.998035, 2.457407", \
            "0.0449383, 0.0592213, 0.10463, 0.196858, 0.430639, 0.998035, 2.457381", \
            "0.049646, 0.06823, 0.114769, 0.202908, 0.438117, 0.999599, 2.457358", \
            "0.070888, 0.092262, 0.140036, 0.225329, 0.461545, 1.023641, 2.463071", \
            "0.097886, 0.124044, 0.179383, 0.262435, 0.495179, 1.068802, 2.502753", \
            "0.136998, 0.170922, 0.242051, 0.329864, 0.58012, 1.14357, 2.60578", \
            "0.19142, 0.23384, 0.32359, 0.42751, 0.71105, 1.31121, 2.7546");
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15");
          values ( \
            "0.0692103, 0.075263, 0.088562, 0.116926, 0.184004, 0.341976, 0.752977", \
            "0.080208, 0.086409, 0.099867, 0.128271, 0.195313, 0.353214, 0.763873", \
            "0.103765, 0.110387, 0.124542, 0.153856, 0.221765, 0.379682, 0.790103", \
            "0.14487, 0.152461, 0.168265, 0.199807, 0.270456, 0.431952, 0.84411", \
            "0.192017, 0.200928, 0.218953, 0.253077, 0.327557, 0.494986, 0.91635", \
            "0.258362, 0.269434, 0.290432, 0.328471, 0.40706, 0.58113, 1.02835", \
            "0.34681, 0.35948, 0.38484, 0.42834, 0.51275, 0.69232, 1.22719");
        }
        fall_transition (delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15");
          values ( \
            "0.0422399, 0.047151, 0.0598439, 0.0931688, 0.186398, 0.419303, 1.027576", \
            "0.0405397, 0.04598, 0.05926, 0.092918, 0.186331, 0.419312, 1.027647", \
            "0.03973, 0.045886, 0.060202, 0.094455, 0.188281, 0.419958, 1.027601", \
            "0.044225, 0.054587, 0.075919, 0.115816, 0.214121, 0.440874, 1.033925", \
            "0.066998, 0.080538, 0.107783, 0.152625, 0.258867, 0.488564, 1.067491", \
            "0.104544, 0.122588, 0.159017, 0.212741, 0.34071, 0.588946, 1.16966", \
            "0.16069, 0.18524, 0.23256, 0.30094, 0.45769, 0.75017, 1.3524");
        }
      }
      internal_power () {
        related_pin : S;
        rise_power (energy_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15");
          values ( \
            "0.002005361, 0.002010154, 0.002016424, 0.00201926, 0.00201735, 0.00198037, 0.001815648", \
            "0.001817204, 0.00181936, 0.00182285, 0.001826819, 0.001822821, 0.001796623, 0.001754139", \
            "0.001689794, 0.001690968, 0.001694692, 0.00169733, 0.001699479, 0.00169606, 0.001673961", \
            "0.001735121, 0.001733001, 0.001733889, 0.001733611, 0.001735562, 0.001737084, 0.001735703", \
            "0.002063541, 0.002059513, 0.002058232, 0.002068826, 0.002088975, 0.002070905, 0.002070856", \
            "0.002955023, 0.002944451, 0.002936813, 0.002928508, 0.002904484, 0.002873998, 0.002874063", \
            "0.004848599, 0.004851811, 0.004865128, 0.004860419, 0.004863157, 0.004947665, 0.004935648");
        }
        fall_power (energy_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15");
          values ( \
            "0.007081888, 0.007090919, 0.007100482, 0.007105717, 0.007103121, 0.007064848, 0.006904352", \
            "0.006880909, 0.006888194, 0.006897096, 0.006904628, 0.006905265, 0.006882352, 0.006830317", \
            "0.006739195, 0.006744245, 0.006750589, 0.006757452, 0.006764149, 0.006765542, 0.006736888", \
            "0.006781337, 0.006779496, 0.006782843, 0.006784984, 0.006793281, 0.006796837, 0.006795917", \
            "0.007111089, 0.007105567, 0.007113512, 0.007125335, 0.007136195, 0.007129312, 0.007131262", \
            "0.008007155, 0.008014881, 0.008012782, 0.008003005, 0.007982735, 0.007952948, 0.007954878", \
            "0.009942568, 0.009933114, 0.009927118, 0.009907721, 0.0099249, 0.01000515, 0.01003557");
        }
      }
    }
  }
}
