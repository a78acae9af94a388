/* vires_fast_1p32V_m40C.lib: case copy of an earlier characterisation of pterf_1
   (pull-downs 0.30 um), whose tables the chain tests work by hand. */
library (vires_fast_1p32V_m40C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 10;
  slew_lower_threshold_pct_fall : 10;
  slew_upper_threshold_pct_rise : 90;
  slew_upper_threshold_pct_fall : 90;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : -40;
  nom_voltage : 1.32;
  operating_conditions (fast_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : fast_1p32V_m40C;
  lu_table_template (delay_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.30000, 0.59000, 0.88600, 1.47600, 2.00000");
    index_2 ("0.00100, 0.00500, 0.01500, 0.03000, 0.06000");
  }
  lu_table_template (constraint_template) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.02000, 0.20000, 1.00000");
    index_2 ("0.59000, 0.88600, 1.47600");
  }
  power_lut_template (power_template) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.30000, 0.59000, 0.88600, 1.47600, 2.00000");
    index_2 ("0.00100, 0.00500, 0.01500, 0.03000, 0.06000");
  }
  lu_table_template (driver_waveform_template) {
    variable_1 : input_net_transition;
    variable_2 : normalized_voltage;
    index_1 ("0.30000, 0.59000, 0.88600, 1.47600, 2.00000");
    index_2 ("0.00000, 0.05000, 0.10000, 0.15000, 0.20000, 0.25000, 0.30000, 0.35000, 0.40000, 0.45000, 0.50000, 0.55000, 0.60000, 0.65000, 0.70000, 0.75000, 0.80000, 0.85000, 0.90000, 0.95000, 1.00000");
  }
  normalized_driver_waveform (driver_waveform_template) {
    driver_waveform_name : "pc_sine";
    index_1 ("0.30000, 0.59000, 0.88600, 1.47600, 2.00000");
    index_2 ("0.00000, 0.05000, 0.10000, 0.15000, 0.20000, 0.25000, 0.30000, 0.35000, 0.40000, 0.45000, 0.50000, 0.55000, 0.60000, 0.65000, 0.70000, 0.75000, 0.80000, 0.85000, 0.90000, 0.95000, 1.00000");
    values ( \
      "0.00000, 0.07296, 0.10409, 0.12866, 0.15000, 0.16940, 0.18753, 0.20481, 0.22152, 0.23789, 0.25409, 0.27030, 0.28667, 0.30338, 0.32066, 0.33879, 0.35819, 0.37952, 0.40409, 0.43523, 0.50819", \
      "0.00000, 0.14348, 0.20472, 0.25304, 0.29500, 0.33314, 0.36880, 0.40278, 0.43566, 0.46785, 0.49972, 0.53158, 0.56377, 0.59665, 0.63063, 0.66629, 0.70443, 0.74639, 0.79472, 0.85595, 0.99943", \
      "0.00000, 0.21547, 0.30742, 0.37999, 0.44300, 0.50028, 0.55383, 0.60486, 0.65423, 0.70257, 0.75042, 0.79828, 0.84662, 0.89598, 0.94702, 1.00056, 1.05784, 1.12086, 1.19342, 1.28537, 1.50084", \
      "0.00000, 0.35896, 0.51214, 0.63303, 0.73800, 0.83343, 0.92263, 1.00765, 1.08989, 1.17042, 1.25014, 1.32986, 1.41039, 1.49263, 1.57765, 1.66685, 1.76228, 1.86725, 1.98814, 2.14132, 2.50028", \
      "0.00000, 0.48639, 0.69395, 0.85776, 1.00000, 1.12930, 1.25017, 1.36537, 1.47681, 1.58593, 1.69395, 1.80198, 1.91110, 2.02254, 2.13774, 2.25861, 2.38791, 2.53015, 2.69395, 2.90152, 3.38791" );
  }
  cell (pterf_1) {
    area : 23.587;
    cell_leakage_power : 1209.8;
    leakage_power () {
      when : "!PC&!D&!Q";
      value : 148.72;
    }
    leakage_power () {
      when : "!PC&!D&Q";
      value : 2270.8;
    }
    leakage_power () {
      when : "!PC&D&!Q";
      value : 2270.8;
    }
    leakage_power () {
      when : "!PC&D&Q";
      value : 148.72;
    }
    ff (IQ, IQN) {
      clocked_on : "PC";
      next_state : "D";
    }
    pin (D) {
      direction : input;
      capacitance : 0.001639;
      timing () {
        related_pin : "PC";
        timing_type : setup_rising;
        rise_constraint (constraint_template) {
          index_1 ("0.02000, 0.20000, 1.00000");
          index_2 ("0.59000, 0.88600, 1.47600");
          values ( \
            "-0.00625, -0.00250, 0.02375", \
            "0.03125, 0.03625, 0.06250", \
            "0.08844, 0.09188, 0.11813" );
        }
        fall_constraint (constraint_template) {
          index_1 ("0.02000, 0.20000, 1.00000");
          index_2 ("0.59000, 0.88600, 1.47600");
          values ( \
            "0.00875, 0.01875, 0.05406", \
            "0.05656, 0.06656, 0.10187", \
            "0.14969, 0.15969, 0.19500" );
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : hold_rising;
        rise_constraint (constraint_template) {
          index_1 ("0.02000, 0.20000, 1.00000");
          index_2 ("0.59000, 0.88600, 1.47600");
          values ( \
            "0.71892, 1.18068, 2.12303", \
            "0.68017, 1.14318, 2.08678", \
            "0.62142, 1.08443, 2.02803" );
        }
        fall_constraint (constraint_template) {
          index_1 ("0.02000, 0.20000, 1.00000");
          index_2 ("0.59000, 0.88600, 1.47600");
          values ( \
            "0.75798, 1.23068, 2.19178", \
            "0.70548, 1.17974, 2.14397", \
            "0.58736, 1.06474, 2.03366" );
        }
      }
      internal_power () {
        rise_power (scalar) {
          values ("0.00358708");
        }
        fall_power (scalar) {
          values ("0.00575335");
        }
      }
    }
    pin (PC) {
      direction : input;
      clock : true;
      capacitance : 0.002651;
      driver_waveform_rise : "pc_sine";
      driver_waveform_fall : "pc_sine";
      internal_power () {
        rise_power (scalar) {
          values ("-0.00173248");
        }
        fall_power (scalar) {
          values ("0.00176997");
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      max_capacitance : 0.030;
      timing () {
        related_pin : "PC";
        timing_type : rising_edge;
        cell_rise (delay_template) {
          index_1 ("0.30000, 0.59000, 0.88600, 1.47600, 2.00000");
          index_2 ("0.00100, 0.00500, 0.01500, 0.03000, 0.06000");
          values ( \
            "0.20846, 0.29014, 0.47745, 0.74956, 1.29039", \
            "0.25894, 0.35075, 0.55401, 0.83735, 1.38371", \
            "0.29576, 0.39662, 0.61619, 0.91434, 1.47424", \
            "0.34657, 0.46311, 0.71135, 1.03869, 1.63297", \
            "0.37691, 0.50585, 0.77647, 1.12759, 1.75294" );
        }
        rise_transition (delay_template) {
          index_1 ("0.30000, 0.59000, 0.88600, 1.47600, 2.00000");
          index_2 ("0.00100, 0.00500, 0.01500, 0.03000, 0.06000");
          values ( \
            "0.08526, 0.18916, 0.44932, 0.84011, 1.62191", \
            "0.08680, 0.19068, 0.45105, 0.84090, 1.62203", \
            "0.08884, 0.19310, 0.45346, 0.84285, 1.62288", \
            "0.09398, 0.19810, 0.45901, 0.84815, 1.62674", \
            "0.09844, 0.20356, 0.46460, 0.85346, 1.63107" );
        }
        cell_fall (delay_template) {
          index_1 ("0.30000, 0.59000, 0.88600, 1.47600, 2.00000");
          index_2 ("0.00100, 0.00500, 0.01500, 0.03000, 0.06000");
          values ( \
            "0.14639, 0.16920, 0.21259, 0.26945, 0.37770", \
            "0.19472, 0.22582, 0.28352, 0.35266, 0.47054", \
            "0.22926, 0.26757, 0.33895, 0.42224, 0.55558", \
            "0.27568, 0.32631, 0.42137, 0.53026, 0.69817", \
            "0.30238, 0.36265, 0.47598, 0.60517, 0.80156" );
        }
        fall_transition (delay_template) {
          index_1 ("0.30000, 0.59000, 0.88600, 1.47600, 2.00000");
          index_2 ("0.00100, 0.00500, 0.01500, 0.03000, 0.06000");
          values ( \
            "0.05057, 0.07880, 0.14649, 0.24966, 0.46241", \
            "0.07072, 0.10689, 0.18488, 0.28963, 0.49324", \
            "0.08916, 0.13294, 0.22454, 0.33761, 0.54185", \
            "0.12272, 0.18021, 0.29645, 0.43235, 0.65248", \
            "0.15042, 0.21892, 0.35484, 0.51006, 0.75143" );
        }
      }
      internal_power () {
        related_pin : "PC";
        rise_power (power_template) {
          index_1 ("0.30000, 0.59000, 0.88600, 1.47600, 2.00000");
          index_2 ("0.00100, 0.00500, 0.01500, 0.03000, 0.06000");
          values ( \
            "0.00204, 0.00214, 0.00225, 0.00231, 0.00236", \
            "0.00209, 0.00212, 0.00221, 0.00229, 0.00236", \
            "0.00221, 0.00216, 0.00221, 0.00229, 0.00236", \
            "0.00255, 0.00242, 0.00232, 0.00233, 0.00243", \
            "0.00286, 0.00275, 0.00255, 0.00249, 0.00252" );
        }
        fall_power (power_template) {
          index_1 ("0.30000, 0.59000, 0.88600, 1.47600, 2.00000");
          index_2 ("0.00100, 0.00500, 0.01500, 0.03000, 0.06000");
          values ( \
            "0.00313, 0.00327, 0.00341, 0.00348, 0.00353", \
            "0.00314, 0.00321, 0.00334, 0.00345, 0.00353", \
            "0.00322, 0.00323, 0.00332, 0.00342, 0.00352", \
            "0.00350, 0.00341, 0.00339, 0.00343, 0.00357", \
            "0.00377, 0.00369, 0.00358, 0.00356, 0.00362" );
        }
      }
    }
    pin (Q_N) {
      direction : output;
      function : "IQN";
      max_capacitance : 0.030;
      timing () {
        related_pin : "PC";
        timing_type : rising_edge;
        cell_rise (delay_template) {
          index_1 ("0.30000, 0.59000, 0.88600, 1.47600, 2.00000");
          index_2 ("0.00100, 0.00500, 0.01500, 0.03000, 0.06000");
          values ( \
            "0.21259, 0.29363, 0.48049, 0.75240, 1.29306", \
            "0.26460, 0.35523, 0.55728, 0.84017, 1.38627", \
            "0.30262, 0.40207, 0.62004, 0.91730, 1.47680", \
            "0.35526, 0.46995, 0.71610, 1.04218, 1.63578", \
            "0.38687, 0.51361, 0.78197, 1.13161, 1.75580" );
        }
        rise_transition (delay_template) {
          index_1 ("0.30000, 0.59000, 0.88600, 1.47600, 2.00000");
          index_2 ("0.00100, 0.00500, 0.01500, 0.03000, 0.06000");
          values ( \
            "0.08678, 0.19101, 0.45146, 0.84225, 1.62410", \
            "0.08787, 0.19223, 0.45276, 0.84308, 1.62424", \
            "0.08957, 0.19394, 0.45466, 0.84492, 1.62507", \
            "0.09439, 0.19907, 0.45932, 0.84953, 1.62846", \
            "0.09845, 0.20386, 0.46485, 0.85405, 1.63263" );
        }
        cell_fall (delay_template) {
          index_1 ("0.30000, 0.59000, 0.88600, 1.47600, 2.00000");
          index_2 ("0.00100, 0.00500, 0.01500, 0.03000, 0.06000");
          values ( \
            "0.14208, 0.16557, 0.20964, 0.26678, 0.37504", \
            "0.18884, 0.22091, 0.27989, 0.34973, 0.46801", \
            "0.22209, 0.26161, 0.33457, 0.41884, 0.55293", \
            "0.26637, 0.31866, 0.41574, 0.52598, 0.69499", \
            "0.29152, 0.35373, 0.46944, 0.60019, 0.79790" );
        }
        fall_transition (delay_template) {
          index_1 ("0.30000, 0.59000, 0.88600, 1.47600, 2.00000");
          index_2 ("0.00100, 0.00500, 0.01500, 0.03000, 0.06000");
          values ( \
            "0.05378, 0.08204, 0.14940, 0.25191, 0.46384", \
            "0.07566, 0.11206, 0.18955, 0.29348, 0.49620", \
            "0.09587, 0.14010, 0.23063, 0.34312, 0.54570", \
            "0.13325, 0.19025, 0.30533, 0.44023, 0.65891", \
            "0.16421, 0.23119, 0.36569, 0.51954, 0.75934" );
        }
      }
    }
  }
}
