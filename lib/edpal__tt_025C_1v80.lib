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
  output_voltage (edpal_gdif1_1_Y_swing) {
    vol : 0.77;
    voh : 1.75;
    vomin : 0;
    vomax : 1.8;
  }
  cell (edpal_gdif1_1) {
    area : 3.2844;
    cell_leakage_power : 0.1209692;
    dont_use : true;
    leakage_power () {
      when : "!A&!B";
      value : 0.00610611;
    }
    leakage_power () {
      when : "!A&B";
      value : 0.00329528;
    }
    leakage_power () {
      when : "A&!B";
      value : 0.0112654;
    }
    leakage_power () {
      when : "A&B";
      value : 0.46321;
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
      capacitance : 0.00162944;
      rise_capacitance : 0.00162944;
      fall_capacitance : 0.00162901;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      driver_waveform_rise : edpal_inv_1_edge;
      driver_waveform_fall : edpal_inv_1_edge;
    }
    pin (B) {
      direction : input;
      capacitance : 0.001963926;
      rise_capacitance : 0.001963926;
      fall_capacitance : 0.001612135;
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
            "0.0214898, 0.0289888, 0.0458979, 0.085448, 0.183638, 0.412427, 1.000582", \
            "0.0284856, 0.0371609, 0.056077, 0.096949, 0.195269, 0.424107, 1.012296", \
            "0.03954, 0.05143, 0.075208, 0.121497, 0.224685, 0.453583, 1.041746", \
            "0.053948, 0.071807, 0.105705, 0.165671, 0.282705, 0.524609, 1.11281", \
            "0.067879, 0.091666, 0.137638, 0.216709, 0.359129, 0.623343, 1.23174", \
            "0.085832, 0.116772, 0.177518, 0.284695, 0.47038, 0.7847, 1.44483", \
            "0.10618, 0.14537, 0.22273, 0.36155, 0.60638, 1.00088, 1.75092");
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15");
          values ( \
            "0.0169856, 0.0263866, 0.0504607, 0.1094021, 0.256977, 0.601293, 1.486697", \
            "0.0210868, 0.0303852, 0.0541967, 0.1109968, 0.256976, 0.601302, 1.486687", \
            "0.031264, 0.041794, 0.065188, 0.121449, 0.262651, 0.601452, 1.486696", \
            "0.0504, 0.064404, 0.091944, 0.148906, 0.288767, 0.617133, 1.487266", \
            "0.07392, 0.092586, 0.128797, 0.194071, 0.33469, 0.661233, 1.510661", \
            "0.112171, 0.136575, 0.185087, 0.269959, 0.42764, 0.75218, 1.59147", \
            "0.1727, 0.20124, 0.26262, 0.37293, 0.56743, 0.9172, 1.75242");
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15");
          values ( \
            "0.0202486, 0.0265456, 0.0407598, 0.073974, 0.156479, 0.348746, 0.84303", \
            "0.0265847, 0.0340419, 0.0501832, 0.084949, 0.167554, 0.359857, 0.854171", \
            "0.03626, 0.04668, 0.067453, 0.10736, 0.195349, 0.387901, 0.882156", \
            "0.048495, 0.064085, 0.093842, 0.146457, 0.248016, 0.454332, 0.94974", \
            "0.059299, 0.0803, 0.120802, 0.190657, 0.315891, 0.543823, 1.06307", \
            "0.069908, 0.098587, 0.15311, 0.24798, 0.41257, 0.68877, 1.25417", \
            "0.07626, 0.114, 0.18632, 0.31054, 0.52714, 0.87548, 1.53044");
        }
        fall_transition (delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15");
          values ( \
            "0.0125807, 0.0196237, 0.0375586, 0.0814904, 0.1916461, 0.44869, 1.109667", \
            "0.015633, 0.0228504, 0.0408783, 0.0831904, 0.191667, 0.448689, 1.109677", \
            "0.023649, 0.032015, 0.050359, 0.092688, 0.197859, 0.449349, 1.109679", \
            "0.039135, 0.050298, 0.072188, 0.116945, 0.222229, 0.466578, 1.111654", \
            "0.059925, 0.074432, 0.102465, 0.154325, 0.263796, 0.508185, 1.137457", \
            "0.096145, 0.114467, 0.15127, 0.217221, 0.342451, 0.5922, 1.21982", \
            "0.15317, 0.17693, 0.22275, 0.30647, 0.45944, 0.73512, 1.36447");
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
            "0.0174444, 0.0232257, 0.0363451, 0.0672127, 0.144377, 0.324439, 0.787448", \
            "0.0270988, 0.0342499, 0.0495891, 0.082449, 0.159467, 0.339447, 0.802419", \
            "0.043962, 0.054462, 0.074865, 0.113454, 0.197401, 0.377305, 0.840054", \
            "0.071601, 0.088573, 0.118894, 0.171551, 0.270046, 0.467646, 0.93097", \
            "0.10398, 0.129283, 0.173627, 0.24471, 0.368909, 0.590325, 1.08399", \
            "0.148883, 0.187768, 0.254595, 0.35824, 0.52514, 0.79701, 1.34612", \
            "0.20284, 0.25953, 0.35847, 0.50776, 0.74016, 1.09235, 1.73344");
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15");
          values ( \
            "0.0188448, 0.0278989, 0.0516003, 0.1097459, 0.2569735, 0.601294, 1.486698", \
            "0.027013, 0.0363289, 0.0592555, 0.1145465, 0.2589029, 0.601291, 1.486681", \
            "0.046989, 0.055881, 0.079493, 0.13581, 0.272264, 0.607732, 1.486654", \
            "0.09717, 0.103576, 0.125695, 0.182828, 0.324236, 0.641501, 1.503089", \
            "0.195796, 0.190947, 0.204392, 0.259055, 0.401977, 0.729567, 1.55535", \
            "0.41307, 0.396332, 0.380009, 0.414943, 0.555, 0.88821, 1.71331", \
            "0.81402, 0.78169, 0.7391, 0.71079, 0.82596, 1.15945, 2.01444");
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15");
          values ( \
            "0.0645619, 0.098656, 0.184721, 0.392215, 0.911617, 2.123932, 5.241492", \
            "0.063964, 0.096981, 0.181966, 0.388422, 0.907222, 2.119266, 5.236716", \
            "0.068735, 0.102032, 0.184779, 0.384248, 0.89856, 2.108566, 5.225076", \
            "0.081493, 0.11806, 0.202588, 0.398405, 0.89199, 2.08898, 5.19964", \
            "0.090943, 0.133409, 0.229492, 0.43151, 0.91806, 2.0761, 5.16504", \
            "0.097989, 0.145158, 0.257826, 0.48942, 0.98562, 2.11721, 5.12601", \
            "0.10419, 0.15303, 0.27453, 0.5449, 1.10122, 2.23344, 5.1507");
        }
        fall_transition (delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15");
          values ( \
            "0.1207538, 0.1821542, 0.3375806, 0.7128152, 1.652098, 3.844326, 9.48177", \
            "0.1326538, 0.190842, 0.3425472, 0.7143162, 1.652114, 3.844336, 9.481854", \
            "0.1841614, 0.240512, 0.3835348, 0.735588, 1.658408, 3.844516, 9.481784", \
            "0.317492, 0.378796, 0.520156, 0.854244, 1.720216, 3.863476, 9.48246", \
            "0.517638, 0.590314, 0.7527, 1.090328, 1.922626, 3.960878, 9.507472", \
            "0.894564, 0.976544, 1.171184, 1.56302, 2.392382, 4.337288, 9.659664", \
            "1.542284, 1.627346, 1.839344, 2.306646, 3.243292, 5.141724, 10.20006");
        }
      }
      internal_power () {
        related_pin : A;
        rise_power (energy_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15");
          values ( \
            "-0.0006202578, -0.0006202383, -0.0006225655, -0.0006233997, -0.0006238993, -0.0006248073, -0.0006251581", \
            "-0.0006195073, -0.0006212181, -0.0006199282, -0.0006198199, -0.0006219989, -0.0006212402, -0.0006205307", \
            "-0.0006147274, -0.0006120171, -0.000612578, -0.000615057, -0.0006153716, -0.0006165839, -0.0006141861", \
            "-0.0006151167, -0.0006094301, -0.0006127569, -0.000612535, -0.0006125608, -0.0006129853, -0.0006128501", \
            "-0.0006152827, -0.0006142681, -0.0006103986, -0.0006134345, -0.0006120626, -0.0006125855, -0.0006134604", \
            "-0.0006133422, -0.000618539, -0.0006135982, -0.0006105162, -0.0006136065, -0.0006126963, -0.0006139352", \
            "-0.0006089602, -0.0006108488, -0.0006199646, -0.0006179016, -0.0006155759, -0.0006138026, -0.0006152574");
        }
        fall_power (energy_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15");
          values ( \
            "0.0006237966, 0.0006227156, 0.0006247608, 0.0006259677, 0.0006290971, 0.0006290256, 0.0006252892", \
            "0.0006268343, 0.0006223014, 0.0006229129, 0.0006233321, 0.0006268233, 0.0006246296, 0.0006195181", \
            "0.0006060325, 0.0006188386, 0.0006241862, 0.0006193013, 0.0006180322, 0.0006185819, 0.0006125343", \
            "0.0006089323, 0.0006202684, 0.0006221533, 0.0006165291, 0.0006168845, 0.000615653, 0.0006106247", \
            "0.0006176777, 0.0006180219, 0.0006169562, 0.0006172871, 0.0006158462, 0.0006141926, 0.0006103147", \
            "0.0006101381, 0.000616262, 0.0006183581, 0.0006162022, 0.0006168331, 0.0006111788, 0.0006061072", \
            "0.0006171527, 0.0006200227, 0.0006152312, 0.0006117478, 0.0006124693, 0.0006128079, 0.0006028418");
        }
      }
      internal_power () {
        related_pin : B;
        rise_power (energy_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15");
          values ( \
            "-0.003596996, -0.003596924, -0.003593235, -0.003590376, -0.003584856, -0.003582117, -0.003580302", \
            "-0.003593522, -0.003594243, -0.003593398, -0.003593058, -0.003587143, -0.003586852, -0.003586476", \
            "-0.003599391, -0.003597285, -0.003595792, -0.003595597, -0.003595729, -0.003593278, -0.003595387", \
            "-0.003600221, -0.003598925, -0.003600384, -0.003600279, -0.003600339, -0.003600588, -0.003601221", \
            "-0.003599108, -0.003600602, -0.003599685, -0.003601308, -0.003601872, -0.003603885, -0.003604032", \
            "-0.003600013, -0.003601202, -0.003601239, -0.003600594, -0.003602076, -0.003604018, -0.00360609", \
            "-0.003597611, -0.003599934, -0.003602095, -0.003602944, -0.003603257, -0.003603776, -0.003607163");
        }
        fall_power (energy_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15");
          values ( \
            "0.003254639, 0.003233669, 0.003202403, 0.00316059, 0.003138947, 0.003134999, 0.003133121", \
            "0.003261173, 0.003239645, 0.003207695, 0.003165828, 0.003142582, 0.003139985, 0.003138683", \
            "0.00327028, 0.00324859, 0.003216514, 0.003174827, 0.003152805, 0.003145834, 0.003145972", \
            "0.003279799, 0.003257966, 0.003226268, 0.00318584, 0.003161911, 0.003154274, 0.00315047", \
            "0.00328903, 0.003266422, 0.003234256, 0.003194693, 0.003168945, 0.003158734, 0.003151996", \
            "0.00330191, 0.003279266, 0.003246542, 0.003207141, 0.0031781, 0.003162902, 0.00315332", \
            "0.003314623, 0.003292879, 0.003261505, 0.00322313, 0.003191586, 0.003171457, 0.00315768");
        }
      }
    }
  }
  cell (edpal_inv_1) {
    area : 3.2844;
    cell_leakage_power : 0.2332521;
    leakage_power () {
      when : "!A";
      value : 0.00329528;
    }
    leakage_power () {
      when : "A";
      value : 0.463209;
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
      capacitance : 0.001630948;
      rise_capacitance : 0.001630948;
      fall_capacitance : 0.001630175;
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
            "-0.0007373209, -0.0009437751, -0.001124526, -0.001154514, -0.001026429, -0.0008594079, -0.0007380382", \
            "0.001082629, 0.0005940302, -7.987266e-05, -0.0006137702, -0.000837745, -0.0008283027, -0.0007435598", \
            "0.004813133, 0.00400851, 0.002675949, 0.001161299, 8.867414e-05, -0.0003968354, -0.0005673975");
        }
      }
    }
  }
  cell (edpal_rinv_1) {
    area : 5.474;
    cell_leakage_power : 0.2349645;
    dont_use : true;
    leakage_power () {
      when : "!A";
      value : 0.00332204;
    }
    leakage_power () {
      when : "A";
      value : 0.466607;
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
      capacitance : 0.003942005;
      rise_capacitance : 0.003942005;
      fall_capacitance : 0.002979557;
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
            "0.0420506, 0.0492205, 0.0665134, 0.10677, 0.20606, 0.436834, 1.029722", \
            "0.0509231, 0.058818, 0.077452, 0.118097, 0.217578, 0.448458, 1.041416", \
            "0.067945, 0.077132, 0.098232, 0.143533, 0.24683, 0.477801, 1.070796", \
            "0.095434, 0.107801, 0.134914, 0.190184, 0.305853, 0.548777, 1.14171", \
            "0.125271, 0.141597, 0.177539, 0.246998, 0.384204, 0.648466, 1.26048", \
            "0.165081, 0.186662, 0.2344, 0.327251, 0.50178, 0.81193, 1.47471", \
            "0.2152, 0.24204, 0.30219, 0.42248, 0.64978, 1.0341, 1.78269");
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15");
          values ( \
            "0.0545929, 0.0640505, 0.0884501, 0.1477858, 0.296334, 0.643052, 1.534698", \
            "0.0594542, 0.0683468, 0.0914281, 0.149048, 0.296329, 0.643058, 1.534694", \
            "0.07179, 0.080238, 0.103283, 0.159516, 0.3016, 0.64314, 1.534698", \
            "0.098692, 0.108798, 0.132123, 0.187243, 0.327986, 0.65839, 1.535199", \
            "0.133882, 0.146433, 0.173934, 0.234568, 0.373586, 0.702491, 1.558075", \
            "0.188045, 0.203848, 0.24058, 0.314138, 0.467346, 0.79342, 1.63837", \
            "0.26484, 0.28488, 0.33104, 0.42561, 0.60886, 0.95773, 1.7987");
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15");
          values ( \
            "0.0445544, 0.050503, 0.0647697, 0.097866, 0.179384, 0.368763, 0.855268", \
            "0.052707, 0.059204, 0.074405, 0.108079, 0.189961, 0.379527, 0.866127", \
            "0.067922, 0.075523, 0.093041, 0.130708, 0.216553, 0.406452, 0.893188", \
            "0.090649, 0.101102, 0.124095, 0.171118, 0.268215, 0.470565, 0.95844", \
            "0.112824, 0.126658, 0.15719, 0.217292, 0.335017, 0.55708, 1.06775", \
            "0.137457, 0.155904, 0.19702, 0.277341, 0.42941, 0.69668, 1.25185", \
            "0.15869, 0.18298, 0.23648, 0.34134, 0.53975, 0.87461, 1.5165");
        }
        fall_transition (delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15");
          values ( \
            "0.0325852, 0.0395502, 0.0570236, 0.0991951, 0.204943, 0.451921, 1.08714", \
            "0.035209, 0.0419944, 0.0587867, 0.099887, 0.204945, 0.45192, 1.087113", \
            "0.043256, 0.050221, 0.06723, 0.108393, 0.20972, 0.452247, 1.087136", \
            "0.063322, 0.071145, 0.089821, 0.131, 0.232575, 0.467855, 1.088869", \
            "0.090947, 0.100942, 0.123194, 0.169447, 0.272691, 0.50847, 1.113514", \
            "0.135182, 0.148394, 0.176737, 0.234601, 0.351206, 0.59054, 1.19447", \
            "0.20078, 0.21698, 0.2537, 0.32619, 0.46852, 0.73177, 1.33594");
        }
      }
      internal_power () {
        related_pin : A;
        rise_power (energy_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15");
          values ( \
            "0.01699971, 0.01710572, 0.01723531, 0.01733483, 0.01739166, 0.01741656, 0.01742345", \
            "0.01673221, 0.01683319, 0.01700094, 0.01718308, 0.01731155, 0.01737694, 0.01740723", \
            "0.01663301, 0.0166789, 0.01678365, 0.01696579, 0.01716931, 0.01729951, 0.0173622", \
            "0.01693193, 0.01690582, 0.01687611, 0.01689912, 0.0170211, 0.01718243, 0.01729732", \
            "0.01776002, 0.01766407, 0.01749863, 0.01730402, 0.01715995, 0.01716431, 0.01724679", \
            "0.01972994, 0.01954579, 0.01921619, 0.01867758, 0.0180799, 0.01758888, 0.01735633", \
            "0.02355933, 0.0232769, 0.02268593, 0.02177813, 0.0204705, 0.0191815, 0.01805432");
        }
        fall_power (energy_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15");
          values ( \
            "-0.0002292642, -0.0001298646, 6.701128e-06, 0.0001169589, 0.0001819113, 0.0002112812, 0.0002241421", \
            "-0.0008030358, -0.0006509624, -0.0004009263, -0.0001369823, 5.591884e-05, 0.0001488919, 0.0001920997", \
            "-0.001552697, -0.001386687, -0.001062618, -0.0006259862, -0.0002285875, 9.327372e-06, 0.0001255281", \
            "-0.002101112, -0.001996729, -0.001752531, -0.001297929, -0.0007158338, -0.0002671623, 4.563756e-07", \
            "-0.002046294, -0.002036554, -0.001968843, -0.001697997, -0.001171052, -0.0005954516, -0.0001705353", \
            "-0.0009267352, -0.001095006, -0.001357596, -0.001511697, -0.001371893, -0.0009142181, -0.0003935616", \
            "0.002153476, 0.001769849, 0.0009977327, 1.071962e-05, -0.0006885819, -0.0008021491, -0.0004907079");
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
    cell_leakage_power : 0.06881851;
    leakage_power () {
      when : "!A0&!A1&!S";
      value : 0.0205288;
    }
    leakage_power () {
      when : "!A0&!A1&S";
      value : 0.0719203;
    }
    leakage_power () {
      when : "!A0&A1&!S";
      value : 0.0678389;
    }
    leakage_power () {
      when : "!A0&A1&S";
      value : 0.11923;
    }
    leakage_power () {
      when : "A0&!A1&!S";
      value : 0.0678384;
    }
    leakage_power () {
      when : "A0&!A1&S";
      value : 0.11923;
    }
    leakage_power () {
      when : "A0&A1&!S";
      value : 0.0162852;
    }
    leakage_power () {
      when : "A0&A1&S";
      value : 0.0676765;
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
      capacitance : 0.002372644;
      rise_capacitance : 0.002372569;
      fall_capacitance : 0.002372644;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      driver_waveform_rise : edpal_inv_1_edge;
      driver_waveform_fall : edpal_inv_1_edge;
    }
    pin (A1) {
      direction : input;
      capacitance : 0.002359453;
      rise_capacitance : 0.002359198;
      fall_capacitance : 0.002359453;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      driver_waveform_rise : edpal_inv_1_edge;
      driver_waveform_fall : edpal_inv_1_edge;
    }
    pin (S) {
      direction : input;
      capacitance : 0.002648254;
      rise_capacitance : 0.002648229;
      fall_capacitance : 0.002648254;
      max_transition : 1.5;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      driver_waveform_rise : edpal_inv_1_edge;
      driver_waveform_fall : edpal_inv_1_edge;
    }
    pin (X) {
      direction : output;
      function : "(S&A1)|(!S&A0)";
      max_capacitance : 0.002;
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
      timing () {
        related_pin : S;
        when : "!A0&A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15");
          values ( \
            "0.0438427, 0.0494237, 0.0639004, 0.101752, 0.202186, 0.441372, 1.059402", \
            "0.0542137, 0.060215, 0.07534, 0.113103, 0.212994, 0.451704, 1.069346", \
            "0.072749, 0.080048, 0.09759, 0.139541, 0.241499, 0.477471, 1.093566", \
            "0.097595, 0.106954, 0.129372, 0.181498, 0.298154, 0.543667, 1.15156", \
            "0.118002, 0.129179, 0.154689, 0.215465, 0.359401, 0.635016, 1.25798", \
            "0.134548, 0.147777, 0.176364, 0.241214, 0.40469, 0.75439, 1.44813", \
            "0.13659, 0.15326, 0.18643, 0.25542, 0.42711, 0.82559, 1.69233");
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15");
          values ( \
            "0.0440856, 0.058012, 0.0948117, 0.188438, 0.4305691, 0.998035, 2.457407", \
            "0.0449383, 0.0592213, 0.0963529, 0.1894879, 0.430639, 0.998035, 2.457381", \
            "0.047421, 0.062328, 0.101037, 0.197296, 0.438117, 0.999599, 2.457358", \
            "0.05004, 0.065798, 0.107428, 0.211154, 0.461545, 1.023641, 2.463071", \
            "0.053058, 0.068782, 0.110502, 0.218588, 0.48865, 1.068802, 2.502753", \
            "0.060553, 0.075824, 0.115329, 0.222027, 0.50227, 1.136099, 2.60578", \
            "0.07495, 0.08968, 0.12781, 0.22894, 0.50637, 1.16595, 2.7546");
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
            "0.258362, 0.269434, 0.290432, 0.328471, 0.40706, 0.58113, 1.02007", \
            "0.34681, 0.35948, 0.38484, 0.42834, 0.51275, 0.69232, 1.15256");
        }
        fall_transition (delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15");
          values ( \
            "0.0422399, 0.047151, 0.0598439, 0.0931688, 0.186398, 0.419303, 1.027559", \
            "0.0405397, 0.04598, 0.05926, 0.092918, 0.186331, 0.419312, 1.027612", \
            "0.03973, 0.045886, 0.060202, 0.094455, 0.187839, 0.419651, 1.027573", \
            "0.04137, 0.048171, 0.063207, 0.09857, 0.19171, 0.424413, 1.029503", \
            "0.045846, 0.052584, 0.068616, 0.103704, 0.196981, 0.431096, 1.038911", \
            "0.052528, 0.061483, 0.078038, 0.112574, 0.204531, 0.43899, 1.05456", \
            "0.066, 0.07221, 0.09153, 0.12764, 0.21517, 0.4448, 1.07041");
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
            "0.0373728, 0.0503041, 0.081953, 0.133205, 0.233408, 0.470259, 1.084442", \
            "0.0469874, 0.06089, 0.093458, 0.144341, 0.244474, 0.48132, 1.095136", \
            "0.065799, 0.082056, 0.118534, 0.171584, 0.27152, 0.507437, 1.120686", \
            "0.09628, 0.118552, 0.1652, 0.222608, 0.327339, 0.565683, 1.17493", \
            "0.131698, 0.1615, 0.221583, 0.287028, 0.399556, 0.646913, 1.2596", \
            "0.185231, 0.224537, 0.303968, 0.3817, 0.50805, 0.77626, 1.41158", \
            "0.26151, 0.31085, 0.41302, 0.50929, 0.65344, 0.95812, 1.63956");
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15");
          values ( \
            "0.0359071, 0.0546746, 0.1029112, 0.1968725, 0.430008, 0.992141, 2.446312", \
            "0.0397174, 0.0580563, 0.10463, 0.196858, 0.429995, 0.992123, 2.446382", \
            "0.049646, 0.06823, 0.114769, 0.202908, 0.432826, 0.992565, 2.446323", \
            "0.070888, 0.092262, 0.140036, 0.225329, 0.45289, 1.003979, 2.448736", \
            "0.097886, 0.124044, 0.179383, 0.262435, 0.495179, 1.043907, 2.469199", \
            "0.136998, 0.170922, 0.242051, 0.329864, 0.58012, 1.14357, 2.55248", \
            "0.19142, 0.23384, 0.32359, 0.42751, 0.71105, 1.31121, 2.74625");
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15");
          values ( \
            "0.0213266, 0.0270623, 0.0405184, 0.0699948, 0.139422, 0.300189, 0.713192", \
            "0.0279879, 0.0346872, 0.0497183, 0.080319, 0.149476, 0.310074, 0.722943", \
            "0.037751, 0.04711, 0.066343, 0.100709, 0.173792, 0.334132, 0.746304", \
            "0.048439, 0.062642, 0.09026, 0.134272, 0.217173, 0.387673, 0.800106", \
            "0.05447, 0.074049, 0.112062, 0.169224, 0.269414, 0.457409, 0.88899", \
            "0.051965, 0.079528, 0.132187, 0.2077, 0.33477, 0.55965, 1.02835", \
            "0.03092, 0.06808, 0.14012, 0.24107, 0.40195, 0.68239, 1.22719");
        }
        fall_transition (delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15");
          values ( \
            "0.0143924, 0.021541, 0.0395443, 0.0799833, 0.1809169, 0.417944, 1.027576", \
            "0.0179559, 0.0251465, 0.0430351, 0.0818054, 0.18118, 0.417954, 1.027647", \
            "0.026908, 0.034875, 0.053064, 0.091467, 0.188281, 0.419958, 1.027601", \
            "0.044225, 0.054587, 0.075919, 0.115816, 0.214121, 0.440874, 1.033925", \
            "0.066998, 0.080538, 0.107783, 0.152625, 0.258867, 0.488564, 1.067491", \
            "0.104544, 0.122588, 0.159017, 0.212741, 0.34071, 0.588946, 1.16966", \
            "0.16069, 0.18524, 0.23256, 0.30094, 0.45769, 0.75017, 1.3524");
        }
      }
      internal_power () {
        related_pin : A0;
        rise_power (energy_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15");
          values ( \
            "-0.004337366, -0.004337101, -0.004334981, -0.004333294, -0.004328126, -0.004323235, -0.004310812", \
            "-0.004335488, -0.004335241, -0.004335263, -0.004335457, -0.004332134, -0.004329934, -0.004325935", \
            "-0.004339149, -0.004337814, -0.004335838, -0.004334556, -0.004334779, -0.004332569, -0.004332081", \
            "-0.004341183, -0.004341054, -0.004339519, -0.00433758, -0.004336084, -0.004336412, -0.004336005", \
            "-0.004341583, -0.004341831, -0.004341313, -0.004340265, -0.004339192, -0.004339133, -0.004339284", \
            "-0.004341274, -0.00434181, -0.004342156, -0.00434271, -0.00434152, -0.004341021, -0.004341306", \
            "-0.004341145, -0.004342032, -0.004342945, -0.004343283, -0.004343362, -0.004342674, -0.004342896");
        }
        fall_power (energy_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15");
          values ( \
            "0.004338102, 0.004338214, 0.00433649, 0.004334414, 0.004329741, 0.004323995, 0.004305391", \
            "0.004335912, 0.004335889, 0.004336802, 0.004336949, 0.00433386, 0.004331201, 0.00432535", \
            "0.004337983, 0.004338905, 0.004336749, 0.004336482, 0.004336777, 0.004334172, 0.004332245", \
            "0.004340359, 0.004340407, 0.004339242, 0.004338354, 0.004337209, 0.004337745, 0.004336124", \
            "0.004340256, 0.004340863, 0.004340426, 0.004339808, 0.004339032, 0.004339127, 0.004338946", \
            "0.004341445, 0.004340225, 0.004340256, 0.004340232, 0.004339214, 0.004338877, 0.00433884", \
            "0.004342787, 0.004342196, 0.004340553, 0.00433998, 0.004339268, 0.004339057, 0.004337832");
        }
      }
      internal_power () {
        related_pin : A1;
        rise_power (energy_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15");
          values ( \
            "-0.002702508, -0.002701431, -0.002699957, -0.002698416, -0.002694352, -0.002692872, -0.002691782", \
            "-0.002701218, -0.002700654, -0.002700269, -0.00269989, -0.002697572, -0.002696883, -0.002695245", \
            "-0.00270353, -0.002702381, -0.002700826, -0.002699654, -0.002699623, -0.002697926, -0.002698133", \
            "-0.002704992, -0.002704761, -0.002703683, -0.002702466, -0.002701471, -0.002701665, -0.0027017", \
            "-0.00270513, -0.00270525, -0.002704991, -0.002704296, -0.002703671, -0.002703936, -0.002704215", \
            "-0.002704543, -0.002704905, -0.002705304, -0.002705698, -0.002705018, -0.00270514, -0.002705814", \
            "-0.002703992, -0.002704678, -0.002705446, -0.002706065, -0.002706088, -0.002705966, -0.002706821");
        }
        fall_power (energy_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15");
          values ( \
            "0.002704988, 0.002705003, 0.002704037, 0.002702553, 0.0027007, 0.002699517, 0.002697606", \
            "0.002702858, 0.002703512, 0.002704328, 0.002704139, 0.002702817, 0.002702732, 0.002701775", \
            "0.002705253, 0.002704008, 0.002703933, 0.002704095, 0.002704519, 0.002703634, 0.00270408", \
            "0.002706761, 0.002706731, 0.002706314, 0.00270626, 0.002705784, 0.002706545, 0.002706407", \
            "0.002706648, 0.002706898, 0.002707111, 0.002707093, 0.002707778, 0.00270817, 0.002708419", \
            "0.002707792, 0.002707006, 0.002706473, 0.002707148, 0.00270687, 0.002707209, 0.002707664", \
            "0.002708529, 0.002708104, 0.002707075, 0.002706247, 0.002706014, 0.00270575, 0.002705675");
        }
      }
      internal_power () {
        related_pin : S;
        rise_power (energy_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15");
          values ( \
            "0.002005329, 0.002010115, 0.002016367, 0.002019158, 0.002017138, 0.001979901, 0.001814518", \
            "0.001817169, 0.001819317, 0.001822788, 0.001826714, 0.001822605, 0.00179615, 0.001753005", \
            "0.001689748, 0.001690915, 0.001694621, 0.001697214, 0.001699253, 0.001695577, 0.001672817", \
            "0.001735051, 0.001732924, 0.001733794, 0.001733471, 0.001735312, 0.001736577, 0.001734535", \
            "0.00206343, 0.002059395, 0.002058096, 0.002068646, 0.002088685, 0.002070358, 0.002069648", \
            "0.002954831, 0.002944252, 0.002936596, 0.002928247, 0.002904113, 0.00287337, 0.002872774", \
            "0.004848266, 0.004851471, 0.004864769, 0.004860016, 0.004862645, 0.004946896, 0.004934218");
        }
        fall_power (energy_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.4, 0.8, 1.5");
          index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15");
          values ( \
            "0.007081859, 0.007090883, 0.00710043, 0.007105625, 0.00710293, 0.007064425, 0.006903334", \
            "0.006880876, 0.006888154, 0.00689704, 0.006904532, 0.00690507, 0.006881926, 0.006829295", \
            "0.006739152, 0.006744196, 0.006750524, 0.006757347, 0.006763944, 0.006765105, 0.006735857", \
            "0.006781272, 0.006779424, 0.006782754, 0.006784855, 0.006793053, 0.006796378, 0.006794862", \
            "0.007110985, 0.007105456, 0.007113385, 0.007125168, 0.007135929, 0.007128814, 0.007130169", \
            "0.008006974, 0.008014694, 0.008012578, 0.008002761, 0.007982391, 0.007952373, 0.007953707", \
            "0.009942253, 0.009932792, 0.009926779, 0.009907343, 0.009924422, 0.01000444, 0.01003426");
        }
      }
    }
  }
}
