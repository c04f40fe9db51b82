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
  output_voltage (edpal_gdif1_1_Y_swing) {
    vol : 0.77;
    voh : 1.55;
    vomin : 0;
    vomax : 1.6;
  }
  cell (edpal_gdif1_1) {
    area : 3.2844;
    cell_leakage_power : 0.6411926;
    dont_use : true;
    leakage_power () {
      when : "!A&!B";
      value : 0.00968779;
    }
    leakage_power () {
      when : "!A&B";
      value : 0.00424737;
    }
    leakage_power () {
      when : "A&!B";
      value : 0.0105652;
    }
    leakage_power () {
      when : "A&B";
      value : 2.54027;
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
      capacitance : 0.00160438;
      rise_capacitance : 0.00160438;
      fall_capacitance : 0.001604102;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      driver_waveform_rise : edpal_inv_1_edge;
      driver_waveform_fall : edpal_inv_1_edge;
    }
    pin (B) {
      direction : input;
      capacitance : 0.002133073;
      rise_capacitance : 0.002133073;
      fall_capacitance : 0.00168696;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      driver_waveform_rise : edpal_inv_1_edge;
      driver_waveform_fall : edpal_inv_1_edge;
    }
    pin (Y) {
      direction : output;
      function : "!A&B";
      output_voltage : edpal_gdif1_1_Y_swing;
      max_capacitance : 0.0005;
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
            "0.027294, 0.0361556, 0.057237, 0.106946, 0.230675, 0.519137, 1.260772", \
            "0.0354465, 0.0458056, 0.068928, 0.119247, 0.243071, 0.531561, 1.273216", \
            "0.049002, 0.062977, 0.090839, 0.147318, 0.274291, 0.562831, 1.304456", \
            "0.06618, 0.08736, 0.126887, 0.197653, 0.34038, 0.638119, 1.37973", \
            "0.078234, 0.108677, 0.164505, 0.257746, 0.426935, 0.75154, 1.50544", \
            "0.084299, 0.126585, 0.206011, 0.33734, 0.55787, 0.93371, 1.74683", \
            "0.07534, 0.13144, 0.23832, 0.41909, 0.7167, 1.18585, 2.08837");
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15");
          values ( \
            "0.0217829, 0.0336705, 0.0641229, 0.1379599, 0.322528, 0.753175, 1.860551", \
            "0.025567, 0.0376538, 0.0670775, 0.138815, 0.322533, 0.753173, 1.860571", \
            "0.036587, 0.048552, 0.078082, 0.148788, 0.326391, 0.753184, 1.860547", \
            "0.059227, 0.074075, 0.106343, 0.17623, 0.351948, 0.764833, 1.860542", \
            "0.089111, 0.109463, 0.148337, 0.224232, 0.398351, 0.806497, 1.87559", \
            "0.13415, 0.164075, 0.218203, 0.310464, 0.494871, 0.90087, 1.94915", \
            "0.19856, 0.23801, 0.31428, 0.43851, 0.65323, 1.06975, 2.11594");
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15");
          values ( \
            "0.0313866, 0.0411182, 0.0641996, 0.118405, 0.25319, 0.56736, 1.375072", \
            "0.0404683, 0.0515783, 0.07652, 0.131159, 0.266138, 0.58038, 1.388126", \
            "0.057648, 0.071846, 0.101069, 0.161749, 0.298808, 0.613157, 1.420906", \
            "0.086257, 0.106447, 0.145835, 0.218889, 0.371532, 0.692295, 1.49993", \
            "0.119984, 0.147728, 0.200854, 0.293894, 0.469625, 0.81726, 1.63217", \
            "0.169529, 0.208679, 0.282133, 0.40755, 0.62921, 1.02178, 1.89396", \
            "0.23734, 0.28929, 0.38917, 0.55716, 0.84367, 1.32048, 2.27431");
        }
        fall_transition (delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15");
          values ( \
            "0.0203475, 0.0321397, 0.062235, 0.1345948, 0.315532, 0.737735, 1.823396", \
            "0.023486, 0.0355005, 0.0643685, 0.134931, 0.315532, 0.737733, 1.823416", \
            "0.032078, 0.04448, 0.073881, 0.143602, 0.318047, 0.737736, 1.823375", \
            "0.050403, 0.06534, 0.097438, 0.168002, 0.341699, 0.746302, 1.823406", \
            "0.075617, 0.094986, 0.132582, 0.208578, 0.38318, 0.784863, 1.8331", \
            "0.116922, 0.142548, 0.192553, 0.28166, 0.46652, 0.87153, 1.89957", \
            "0.17733, 0.2123, 0.27724, 0.39089, 0.60241, 1.01985, 2.05865");
        }
      }
      timing () {
        related_pin : B;
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15");
          values ( \
            "0.0226711, 0.0304053, 0.0488018, 0.092845, 0.202901, 0.459681, 1.119962", \
            "0.0338618, 0.0431189, 0.063856, 0.108575, 0.21853, 0.47525, 1.135496", \
            "0.054239, 0.067196, 0.092723, 0.144273, 0.258012, 0.514468, 1.174546", \
            "0.088379, 0.108215, 0.145249, 0.21057, 0.34172, 0.609324, 1.26872", \
            "0.128497, 0.157972, 0.210702, 0.298211, 0.454763, 0.75248, 1.42657", \
            "0.184449, 0.230173, 0.308852, 0.43274, 0.63993, 0.9875, 1.73069", \
            "0.24877, 0.31798, 0.43598, 0.61399, 0.89213, 1.33143, 2.16504");
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15");
          values ( \
            "0.0228711, 0.0345088, 0.0644814, 0.1379584, 0.3225329, 0.753182, 1.860555", \
            "0.0302394, 0.0417741, 0.0696296, 0.1403234, 0.322528, 0.753175, 1.860551", \
            "0.047627, 0.05895, 0.088028, 0.155701, 0.33024, 0.753492, 1.860557", \
            "0.091776, 0.100985, 0.128468, 0.198359, 0.369519, 0.77426, 1.861496", \
            "0.176184, 0.175438, 0.197967, 0.265775, 0.441525, 0.836269, 1.892163", \
            "0.377951, 0.356846, 0.346222, 0.402798, 0.5756, 0.98645, 1.99961", \
            "0.76227, 0.72023, 0.6646, 0.65404, 0.81137, 1.21921, 2.27035");
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15");
          values ( \
            "0.100128, 0.150468, 0.277143, 0.582159, 1.345462, 3.126892, 7.707922", \
            "0.096476, 0.146879, 0.27309, 0.577543, 1.340476, 3.121736, 7.702706", \
            "0.096206, 0.146076, 0.268685, 0.569353, 1.329546, 3.109476, 7.689796", \
            "0.102877, 0.153347, 0.275153, 0.56706, 1.31234, 3.08416, 7.66058", \
            "0.109061, 0.162868, 0.291453, 0.582764, 1.30925, 3.05464, 7.61718", \
            "0.113442, 0.168754, 0.307707, 0.61826, 1.34256, 3.03886, 7.5501", \
            "0.11966, 0.17378, 0.31376, 0.65029, 1.40913, 3.09488, 7.49164");
        }
        fall_transition (delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15");
          values ( \
            "0.1869996, 0.2788642, 0.5102462, 1.067821, 2.46299, 5.719096, 14.09232", \
            "0.1918314, 0.2831022, 0.5126664, 1.068386, 2.462992, 5.719114, 14.09233", \
            "0.2310888, 0.3186684, 0.5371524, 1.08047, 2.465832, 5.719072, 14.0923", \
            "0.350858, 0.437022, 0.646886, 1.161716, 2.502772, 5.728322, 14.09235", \
            "0.544022, 0.635952, 0.855506, 1.35683, 2.640144, 5.786688, 14.10369", \
            "0.915458, 1.0099, 1.248302, 1.779212, 3.02862, 6.036084, 14.19234", \
            "1.56296, 1.654864, 1.8943, 2.472964, 3.769412, 6.696494, 14.54232");
        }
      }
      internal_power () {
        related_pin : A;
        rise_power (energy_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15");
          values ( \
            "-0.0006576564, -0.0006572858, -0.0006592814, -0.000660057, -0.0006605628, -0.0006618281, -0.0006637583", \
            "-0.0006587296, -0.0006579612, -0.0006574308, -0.0006572432, -0.000659194, -0.0006591874, -0.0006602104", \
            "-0.0006522482, -0.000653409, -0.0006537386, -0.0006536018, -0.0006542118, -0.0006556629, -0.0006554027", \
            "-0.0006525, -0.0006530423, -0.0006508639, -0.0006514049, -0.0006522932, -0.0006534573, -0.0006549954", \
            "-0.0006509011, -0.0006540253, -0.000653653, -0.0006520734, -0.0006533281, -0.0006535507, -0.0006560911", \
            "-0.0006539808, -0.0006553606, -0.0006555873, -0.0006555571, -0.0006551596, -0.0006560929, -0.0006577628", \
            "-0.0006559437, -0.0006538257, -0.0006574629, -0.0006578397, -0.0006579912, -0.0006587996, -0.000660405");
        }
        fall_power (energy_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15");
          values ( \
            "0.0006586857, 0.0006575992, 0.0006585519, 0.0006575714, 0.0006561502, 0.0006467388, 0.0006209404", \
            "0.0006593497, 0.0006582956, 0.0006558754, 0.0006544495, 0.0006530193, 0.0006427137, 0.0006161537", \
            "0.0006489311, 0.0006565344, 0.0006557458, 0.0006508041, 0.0006470415, 0.0006383874, 0.0006110003", \
            "0.0006487011, 0.0006511724, 0.0006545424, 0.0006526849, 0.0006456034, 0.0006357832, 0.0006095285", \
            "0.0006530531, 0.0006538795, 0.0006502972, 0.0006478295, 0.0006446482, 0.0006342433, 0.0006085031", \
            "0.0006515451, 0.0006442053, 0.0006486537, 0.0006455658, 0.0006420145, 0.000631298, 0.000604199", \
            "0.0006411312, 0.000645051, 0.0006390161, 0.0006420569, 0.0006367101, 0.0006260536, 0.0005995489");
        }
      }
      internal_power () {
        related_pin : B;
        rise_power (energy_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15");
          values ( \
            "-0.003109107, -0.003109027, -0.003106245, -0.0031038, -0.003098945, -0.003096533, -0.003094888", \
            "-0.003107171, -0.003106628, -0.003106165, -0.003105864, -0.003100945, -0.003100565, -0.003100024", \
            "-0.003110692, -0.003110533, -0.00310895, -0.003107722, -0.003107842, -0.003105654, -0.003107162", \
            "-0.003111111, -0.003112359, -0.003111497, -0.003111148, -0.003111381, -0.003111657, -0.00311222", \
            "-0.003111195, -0.003112171, -0.003113005, -0.003112321, -0.003113322, -0.00311435, -0.003114465", \
            "-0.003112467, -0.003110356, -0.003112965, -0.003113705, -0.003113698, -0.003115287, -0.003116235", \
            "-0.003109105, -0.003112498, -0.0031105, -0.003113272, -0.003114369, -0.003114966, -0.003116843");
        }
        fall_power (energy_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15");
          values ( \
            "0.002767596, 0.002744428, 0.002709133, 0.00266187, 0.002637877, 0.0026337, 0.002631712", \
            "0.002772827, 0.002749115, 0.002713628, 0.002666526, 0.002641092, 0.002637955, 0.002636367", \
            "0.00278169, 0.002757802, 0.002722011, 0.002675452, 0.002650674, 0.002643426, 0.002642862", \
            "0.00279191, 0.002768134, 0.002732967, 0.002687529, 0.002660463, 0.002651886, 0.002647578", \
            "0.00280224, 0.002777953, 0.002742705, 0.002698467, 0.002669033, 0.002657096, 0.002649636", \
            "0.002817492, 0.002792869, 0.002757205, 0.002713831, 0.002680621, 0.002662796, 0.002651911", \
            "0.002833664, 0.002809952, 0.002775297, 0.002732962, 0.002696969, 0.002673191, 0.002657058");
        }
      }
    }
  }
  cell (edpal_inv_1) {
    area : 3.2844;
    cell_leakage_power : 1.272259;
    leakage_power () {
      when : "!A";
      value : 0.00424738;
    }
    leakage_power () {
      when : "A";
      value : 2.54027;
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
      capacitance : 0.001605973;
      rise_capacitance : 0.001605973;
      fall_capacitance : 0.001605287;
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
            "-0.001101748, -0.001054575, -0.0009442607, -0.0007610382, -0.0005755389, -0.0004597831, -0.0004000282", \
            "-0.0009416861, -0.0009636101, -0.0009531252, -0.0008585624, -0.0006835101, -0.0005301854, -0.0004334008", \
            "-0.0003785429, -0.0005203595, -0.0006633014, -0.000748343, -0.0007081422, -0.0005844891, -0.0004690169", \
            "0.0008730719, 0.0005911181, 0.0001835136, -0.0001953879, -0.0004433331, -0.0005001927, -0.0004495934");
        }
      }
    }
  }
  cell (edpal_rinv_1) {
    area : 5.474;
    cell_leakage_power : 1.277024;
    dont_use : true;
    leakage_power () {
      when : "!A";
      value : 0.00452786;
    }
    leakage_power () {
      when : "A";
      value : 2.54952;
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
      capacitance : 0.003932256;
      rise_capacitance : 0.003932256;
      fall_capacitance : 0.00294813;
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
            "0.0531519, 0.061913, 0.083264, 0.133587, 0.2584, 0.548962, 1.295742", \
            "0.063876, 0.073476, 0.095445, 0.145882, 0.270774, 0.561368, 1.308156", \
            "0.083096, 0.094277, 0.119623, 0.175178, 0.301969, 0.592593, 1.339356", \
            "0.113857, 0.128702, 0.16197, 0.227902, 0.369363, 0.667805, 1.41452", \
            "0.144812, 0.165401, 0.20938, 0.293306, 0.457685, 0.7823, 1.54007", \
            "0.174864, 0.204502, 0.267047, 0.38258, 0.59306, 0.96582, 1.78207", \
            "0.18904, 0.22967, 0.3162, 0.47688, 0.75859, 1.22086, 2.12439");
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15");
          values ( \
            "0.0670684, 0.0793086, 0.1101107, 0.1842796, 0.3699, 0.803144, 1.917232", \
            "0.0714815, 0.0828825, 0.1124919, 0.184822, 0.369904, 0.80315, 1.917213", \
            "0.083453, 0.094915, 0.124332, 0.194121, 0.373431, 0.803145, 1.917254", \
            "0.113875, 0.124866, 0.153295, 0.222472, 0.39848, 0.81436, 1.917247", \
            "0.157026, 0.169687, 0.201246, 0.271505, 0.445451, 0.85543, 1.93179", \
            "0.228933, 0.246104, 0.285252, 0.3646, 0.543153, 0.95018, 2.0046", \
            "0.32879, 0.35329, 0.40615, 0.50754, 0.70813, 1.12011, 2.17118");
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15");
          values ( \
            "0.082211, 0.093272, 0.119972, 0.18237, 0.336616, 0.695455, 1.617582", \
            "0.093594, 0.105018, 0.13244, 0.195736, 0.350634, 0.709786, 1.632066", \
            "0.119378, 0.132452, 0.163156, 0.229588, 0.385657, 0.745528, 1.668126", \
            "0.169821, 0.185542, 0.221693, 0.298262, 0.469059, 0.83158, 1.75487", \
            "0.234883, 0.255326, 0.301277, 0.392513, 0.582857, 0.97408, 1.89974", \
            "0.33782, 0.36568, 0.42618, 0.54449, 0.77506, 1.20961, 2.19038", \
            "0.47898, 0.5164, 0.59836, 0.7558, 1.04883, 1.561, 2.63366");
        }
        fall_transition (delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15");
          values ( \
            "0.0611923, 0.0746239, 0.1082815, 0.18924, 0.391929, 0.865123, 2.082071", \
            "0.061948, 0.075034, 0.108253, 0.189238, 0.391931, 0.865106, 2.082063", \
            "0.070543, 0.083913, 0.116451, 0.193741, 0.39216, 0.865113, 2.082065", \
            "0.091307, 0.105117, 0.138132, 0.218171, 0.410895, 0.868801, 2.082072", \
            "0.124368, 0.140055, 0.175615, 0.257153, 0.45432, 0.902444, 2.08526", \
            "0.180206, 0.198589, 0.241964, 0.33325, 0.53577, 0.99318, 2.14478", \
            "0.26065, 0.28578, 0.34015, 0.44666, 0.67167, 1.13643, 2.30663");
        }
      }
      internal_power () {
        related_pin : A;
        rise_power (energy_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15");
          values ( \
            "0.01349472, 0.01353529, 0.01357523, 0.0136031, 0.01361669, 0.0136209, 0.01362054", \
            "0.01335919, 0.01341794, 0.01349564, 0.01356143, 0.01359614, 0.01361122, 0.01361727", \
            "0.0132108, 0.01326866, 0.01336411, 0.01347021, 0.01355212, 0.01359024, 0.01360109", \
            "0.01313614, 0.01316672, 0.01323368, 0.01334135, 0.01345858, 0.0135386, 0.01357345", \
            "0.01322052, 0.01321805, 0.01323538, 0.0132838, 0.01337762, 0.01346909, 0.01353271", \
            "0.01357518, 0.01353872, 0.01347536, 0.01341043, 0.01338924, 0.01341819, 0.01346087", \
            "0.01438449, 0.01429881, 0.01412594, 0.01391849, 0.01369265, 0.01352969, 0.01344414");
        }
        fall_power (energy_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15");
          values ( \
            "1.118392e-05, 8.502749e-05, 0.0001834632, 0.0002570011, 0.0002977925, 0.0003158812, 0.0003228451", \
            "-0.000429216, -0.0003016768, -0.0001071714, 8.360601e-05, 0.0002141599, 0.000274059, 0.0003006249", \
            "-0.001066009, -0.0009082656, -0.0006248834, -0.0002745193, 1.671323e-05, 0.0001799585, 0.0002555396", \
            "-0.001666453, -0.001542028, -0.001276394, -0.0008423717, -0.0003562886, -1.834077e-05, 0.0001689779", \
            "-0.001931179, -0.001859285, -0.001686877, -0.001329603, -0.0007820912, -0.0002876209, 3.818974e-05", \
            "-0.001905418, -0.001892754, -0.001829892, -0.001649791, -0.001228807, -0.0006671116, -0.0001806498", \
            "-0.001430422, -0.001478539, -0.001548168, -0.001577118, -0.001426278, -0.001006027, -0.0004489076");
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
    cell_leakage_power : 0.4616726;
    leakage_power () {
      when : "!A0&!A1&!S";
      value : 0.0226679;
    }
    leakage_power () {
      when : "!A0&!A1&S";
      value : 0.462633;
    }
    leakage_power () {
      when : "!A0&A1&!S";
      value : 0.461893;
    }
    leakage_power () {
      when : "!A0&A1&S";
      value : 0.901531;
    }
    leakage_power () {
      when : "A0&!A1&!S";
      value : 0.461567;
    }
    leakage_power () {
      when : "A0&!A1&S";
      value : 0.901858;
    }
    leakage_power () {
      when : "A0&A1&!S";
      value : 0.0206326;
    }
    leakage_power () {
      when : "A0&A1&S";
      value : 0.460598;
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
      capacitance : 0.002453355;
      rise_capacitance : 0.002453069;
      fall_capacitance : 0.002453355;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      driver_waveform_rise : edpal_inv_1_edge;
      driver_waveform_fall : edpal_inv_1_edge;
    }
    pin (A1) {
      direction : input;
      capacitance : 0.002440014;
      rise_capacitance : 0.002439619;
      fall_capacitance : 0.002440014;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      driver_waveform_rise : edpal_inv_1_edge;
      driver_waveform_fall : edpal_inv_1_edge;
    }
    pin (S) {
      direction : input;
      capacitance : 0.002558863;
      rise_capacitance : 0.002558825;
      fall_capacitance : 0.002558863;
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
      timing () {
        related_pin : S;
        when : "!A0&A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15");
          values ( \
            "0.080841, 0.090954, 0.116399, 0.181877, 0.356147, 0.772055, 1.847682", \
            "0.094915, 0.105163, 0.130817, 0.196449, 0.370576, 0.786184, 1.861256", \
            "0.124026, 0.135237, 0.162734, 0.230892, 0.405238, 0.819871, 1.894136", \
            "0.176549, 0.189567, 0.220278, 0.294045, 0.478842, 0.89805, 1.96961", \
            "0.24015, 0.255003, 0.288954, 0.3696, 0.569506, 1.01155, 2.09134", \
            "0.33353, 0.35124, 0.38949, 0.47635, 0.69518, 1.18158, 2.31828", \
            "0.45338, 0.47505, 0.51829, 0.61, 0.83848, 1.36895, 2.61343");
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15");
          values ( \
            "0.0727231, 0.0921008, 0.1429574, 0.276235, 0.625385, 1.445736, 3.555562", \
            "0.072114, 0.091249, 0.142257, 0.276064, 0.625371, 1.445743, 3.555557", \
            "0.072705, 0.092117, 0.144432, 0.279538, 0.626706, 1.445734, 3.555542", \
            "0.074253, 0.09423, 0.147876, 0.285667, 0.638663, 1.453716, 3.555528", \
            "0.0772, 0.097345, 0.15115, 0.29177, 0.651634, 1.477304, 3.56811", \
            "0.086122, 0.105686, 0.157424, 0.29637, 0.66355, 1.50948, 3.62156", \
            "0.10279, 0.11992, 0.169, 0.3025, 0.66822, 1.53604, 3.69351");
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15");
          values ( \
            "0.107067, 0.116711, 0.138346, 0.18642, 0.306239, 0.593802, 1.341202", \
            "0.119084, 0.128843, 0.150639, 0.198804, 0.318642, 0.606221, 1.353936", \
            "0.147066, 0.157324, 0.179952, 0.228969, 0.34886, 0.636154, 1.383686", \
            "0.198128, 0.209378, 0.233637, 0.285191, 0.408882, 0.698995, 1.44603", \
            "0.257316, 0.270178, 0.297235, 0.352881, 0.482488, 0.78144, 1.53623", \
            "0.33502, 0.35034, 0.38157, 0.44274, 0.58081, 0.89676, 1.67798", \
            "0.41623, 0.43489, 0.47113, 0.53873, 0.68402, 1.01439, 1.84107");
        }
        fall_transition (delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15");
          values ( \
            "0.0749042, 0.0840758, 0.106429, 0.169587, 0.350627, 0.796808, 1.953457", \
            "0.072769, 0.082161, 0.105298, 0.169173, 0.350551, 0.796799, 1.953447", \
            "0.070994, 0.080775, 0.105403, 0.170156, 0.350899, 0.796819, 1.95342", \
            "0.069762, 0.080401, 0.106839, 0.173695, 0.35616, 0.800495, 1.953479", \
            "0.072134, 0.083584, 0.111304, 0.179178, 0.362863, 0.810332, 1.96084", \
            "0.079228, 0.092091, 0.120045, 0.18745, 0.37193, 0.82515, 1.98422", \
            "0.09332, 0.1069, 0.13429, 0.20104, 0.38061, 0.83856, 2.01832");
        }
      }
      timing () {
        related_pin : S;
        when : "A0&!A1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15");
          values ( \
            "0.0502227, 0.0671649, 0.109163, 0.201047, 0.384247, 0.800712, 1.873002", \
            "0.061408, 0.079334, 0.121644, 0.213412, 0.396446, 0.812939, 1.885476", \
            "0.082898, 0.103501, 0.150735, 0.244592, 0.426434, 0.842367, 1.914686", \
            "0.118471, 0.146085, 0.203938, 0.307877, 0.496215, 0.90789, 1.97717", \
            "0.156491, 0.194464, 0.269754, 0.390254, 0.589272, 1.0153, 2.07363", \
            "0.201579, 0.255954, 0.36157, 0.51227, 0.73848, 1.18852, 2.26859", \
            "0.24335, 0.31831, 0.46511, 0.66045, 0.92934, 1.43584, 2.56738");
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15");
          values ( \
            "0.0494975, 0.0745106, 0.1380823, 0.281873, 0.624068, 1.440671, 3.546885", \
            "0.052754, 0.0767767, 0.13882, 0.281657, 0.624023, 1.440658, 3.546851", \
            "0.062724, 0.086938, 0.148565, 0.285804, 0.624676, 1.440674, 3.546852", \
            "0.087594, 0.112803, 0.174842, 0.310217, 0.64115, 1.446625, 3.546849", \
            "0.123719, 0.152834, 0.21984, 0.352016, 0.689185, 1.480722, 3.55729", \
            "0.181489, 0.220694, 0.300166, 0.438023, 0.78659, 1.59199, 3.62525", \
            "0.25974, 0.31386, 0.41965, 0.57199, 0.962, 1.79968, 3.82847");
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15");
          values ( \
            "0.036699, 0.0470118, 0.072254, 0.127066, 0.25386, 0.546449, 1.298102", \
            "0.0483502, 0.059894, 0.086293, 0.141006, 0.267718, 0.560214, 1.311536", \
            "0.070638, 0.084585, 0.115239, 0.174541, 0.301283, 0.593031, 1.343886", \
            "0.108397, 0.128252, 0.169031, 0.237319, 0.375702, 0.669993, 1.41794", \
            "0.154086, 0.182239, 0.235891, 0.320181, 0.473946, 0.78896, 1.5382", \
            "0.221795, 0.262313, 0.33845, 0.44613, 0.63365, 0.98237, 1.77783", \
            "0.30964, 0.36736, 0.47382, 0.61419, 0.84427, 1.25871, 2.11656");
        }
        fall_transition (delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15");
          values ( \
            "0.0274189, 0.0412229, 0.0759723, 0.1529242, 0.344227, 0.79441, 1.952295", \
            "0.0310934, 0.0447046, 0.0779013, 0.15306, 0.344219, 0.794412, 1.952317", \
            "0.040017, 0.054034, 0.088285, 0.161048, 0.346889, 0.794413, 1.952294", \
            "0.060215, 0.076548, 0.112219, 0.185912, 0.371572, 0.805516, 1.952311", \
            "0.089129, 0.10798, 0.149925, 0.22557, 0.417865, 0.850564, 1.96979", \
            "0.136411, 0.16252, 0.213312, 0.298744, 0.50775, 0.95683, 2.054", \
            "0.20468, 0.24022, 0.30777, 0.40563, 0.65568, 1.13899, 2.26198");
        }
      }
      internal_power () {
        related_pin : A0;
        rise_power (energy_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15");
          values ( \
            "-0.003485963, -0.003485513, -0.003484076, -0.003482561, -0.003478654, -0.003476013, -0.003469407", \
            "-0.003484468, -0.003484234, -0.003484357, -0.003484322, -0.003481895, -0.00348107, -0.003480056", \
            "-0.003487175, -0.003486229, -0.003484752, -0.003483789, -0.003484257, -0.003483257, -0.003484978", \
            "-0.003488597, -0.003488507, -0.003487558, -0.003486339, -0.003485575, -0.003486575, -0.00348848", \
            "-0.003489111, -0.003489029, -0.003488793, -0.003488382, -0.00348805, -0.003488817, -0.003491203", \
            "-0.003489548, -0.00348965, -0.003489621, -0.003489986, -0.003489887, -0.003490486, -0.003493008", \
            "-0.003490312, -0.003490766, -0.003490913, -0.003490919, -0.003491395, -0.003492138, -0.003494708");
        }
        fall_power (energy_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15");
          values ( \
            "0.003486173, 0.00348615, 0.003484723, 0.003483357, 0.003479639, 0.003474195, 0.003459862", \
            "0.003484771, 0.003484797, 0.003484922, 0.003485372, 0.003482894, 0.003479546, 0.003472765", \
            "0.003487161, 0.003486667, 0.003485639, 0.003484721, 0.003484579, 0.003481743, 0.003478035", \
            "0.003488418, 0.003489076, 0.003488248, 0.003486731, 0.003485429, 0.003484721, 0.003481228", \
            "0.003488768, 0.003488641, 0.00348879, 0.003488232, 0.003487146, 0.003485798, 0.003483394", \
            "0.00348813, 0.003487924, 0.003488192, 0.003488307, 0.003487421, 0.003485625, 0.003482884", \
            "0.003489181, 0.003488302, 0.003487235, 0.003487197, 0.003486751, 0.003485172, 0.003482159");
        }
      }
      internal_power () {
        related_pin : A1;
        rise_power (energy_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15");
          values ( \
            "-0.002314826, -0.002314359, -0.002312644, -0.002311059, -0.00230752, -0.002308004, -0.002312315", \
            "-0.002313666, -0.002313271, -0.002313308, -0.002312923, -0.002311008, -0.002311284, -0.002312491", \
            "-0.002315474, -0.002314559, -0.002313252, -0.002312411, -0.002312696, -0.002311804, -0.002314283", \
            "-0.002316914, -0.00231668, -0.002315917, -0.002315091, -0.002314705, -0.002315621, -0.002317884", \
            "-0.002317283, -0.002317208, -0.002317157, -0.002316884, -0.002317017, -0.002318158, -0.002320565", \
            "-0.002317605, -0.00231769, -0.002317743, -0.00231807, -0.002318323, -0.002319487, -0.002322406", \
            "-0.002317983, -0.002318404, -0.002318633, -0.002318928, -0.002319358, -0.002320466, -0.002323713");
        }
        fall_power (energy_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15");
          values ( \
            "0.002316534, 0.002316504, 0.002316091, 0.00231542, 0.002312349, 0.002310884, 0.002308122", \
            "0.002315774, 0.00231592, 0.002315619, 0.002316212, 0.002314173, 0.002313284, 0.002310194", \
            "0.002317205, 0.002316816, 0.002316107, 0.002315683, 0.002315452, 0.002313708, 0.002311817", \
            "0.002318245, 0.002318791, 0.002318266, 0.002317491, 0.002317132, 0.002316459, 0.002314009", \
            "0.002318532, 0.00231883, 0.002318649, 0.002318746, 0.002318627, 0.002318178, 0.002315816", \
            "0.002318345, 0.002317844, 0.002318167, 0.002318247, 0.002318056, 0.002317248, 0.002315118", \
            "0.002318717, 0.002318216, 0.002317091, 0.002317131, 0.002316588, 0.002315708, 0.002313354");
        }
      }
      internal_power () {
        related_pin : S;
        rise_power (energy_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15");
          values ( \
            "0.001577234, 0.001580215, 0.001584273, 0.001585772, 0.001585682, 0.001577758, 0.001521311", \
            "0.001453301, 0.001455742, 0.001458966, 0.001462449, 0.001462737, 0.001456099, 0.001407552", \
            "0.001307351, 0.001308119, 0.001309358, 0.001309857, 0.00131129, 0.001308011, 0.001265448", \
            "0.00120385, 0.001203689, 0.001204287, 0.001207209, 0.001214962, 0.00121391, 0.001215834", \
            "0.001197951, 0.001196596, 0.00119519, 0.001191454, 0.001179408, 0.001157582, 0.001153567", \
            "0.001330831, 0.001330498, 0.001332022, 0.001330705, 0.001326673, 0.001311379, 0.00132418", \
            "0.001711519, 0.001707619, 0.001698001, 0.001694783, 0.001698539, 0.001706393, 0.001681762");
        }
        fall_power (energy_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15");
          values ( \
            "0.00576507, 0.005772009, 0.005773005, 0.005775799, 0.005777218, 0.005768852, 0.005701376", \
            "0.005637605, 0.005642562, 0.005648105, 0.005652392, 0.005654031, 0.005648094, 0.00559836", \
            "0.005485586, 0.005488955, 0.00549329, 0.005496926, 0.005498932, 0.005496522, 0.005454484", \
            "0.005379835, 0.005380772, 0.005381335, 0.005386867, 0.00539409, 0.005394033, 0.005392508", \
            "0.005379136, 0.005377804, 0.005376882, 0.005376099, 0.005368643, 0.00534705, 0.00534184", \
            "0.005512689, 0.005517414, 0.005508985, 0.005512003, 0.005506911, 0.005491001, 0.005499351", \
            "0.005898735, 0.005875082, 0.005869156, 0.005873269, 0.005880265, 0.005888765, 0.005866349");
        }
      }
    }
  }
}
