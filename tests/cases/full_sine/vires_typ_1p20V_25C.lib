/* nterf_1 at typ_1p20V_25C as lib/vires_typ_1p20V_25C.lib held it at commit
   afbc06a: delays and slews from a half-sine PC edge after which PC stays
   put, max_capacitance from 333 MHz alone. Cut from that file (its header
   and this cell) to show the full-sine bench catching that Liberty. */
library (vires_typ_1p20V_25C) {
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
  nom_temperature : 25;
  nom_voltage : 1.20;
  operating_conditions (typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.20;
  }
  default_operating_conditions : typ_1p20V_25C;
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
    index_2 ("0.59000, 0.88600, 0.98400, 1.47600");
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
  cell (nterf_1) {
    area : 25.402;
    cell_leakage_power : 100.31;
    leakage_power () {
      when : "PC&!D&!Q";
      value : 96.889;
    }
    leakage_power () {
      when : "PC&!D&Q";
      value : 103.72;
    }
    leakage_power () {
      when : "PC&D&!Q";
      value : 103.72;
    }
    leakage_power () {
      when : "PC&D&Q";
      value : 96.889;
    }
    ff (IQ, IQN) {
      clocked_on : "!PC";
      next_state : "D";
    }
    pin (D) {
      direction : input;
      capacitance : 0.001612;
      timing () {
        related_pin : "PC";
        timing_type : setup_falling;
        rise_constraint (constraint_template) {
          index_1 ("0.02000, 0.20000, 1.00000");
          index_2 ("0.59000, 0.88600, 0.98400, 1.47600");
          values ( \
            "-0.04746, -0.07380, -0.08101, -0.10648", \
            "0.00479, -0.02155, -0.02876, -0.05523", \
            "0.10965, 0.08182, 0.07310, 0.04363" );
        }
        fall_constraint (constraint_template) {
          index_1 ("0.02000, 0.20000, 1.00000");
          index_2 ("0.59000, 0.88600, 0.98400, 1.47600");
          values ( \
            "-0.00496, -0.02755, -0.03352, -0.05525", \
            "0.05229, 0.02820, 0.02223, -0.00100", \
            "0.20014, 0.17455, 0.16707, 0.14384" );
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : hold_falling;
        rise_constraint (constraint_template) {
          index_1 ("0.02000, 0.20000, 1.00000");
          index_2 ("0.59000, 0.88600, 0.98400, 1.47600");
          values ( \
            "0.69700, 1.14826, 1.29917, 2.06356", \
            "0.63975, 1.09101, 1.24192, 2.00781", \
            "0.49940, 0.95667, 1.11057, 1.88246" );
        }
        fall_constraint (constraint_template) {
          index_1 ("0.02000, 0.20000, 1.00000");
          index_2 ("0.59000, 0.88600, 0.98400, 1.47600");
          values ( \
            "0.59200, 1.03826, 1.18752, 1.94660", \
            "0.53600, 0.98226, 1.13152, 1.89060", \
            "0.38530, 0.83157, 0.98082, 1.74140" );
        }
      }
      internal_power () {
        rise_power (scalar) {
          values ("0.00360909");
        }
        fall_power (scalar) {
          values ("0.00512565");
        }
      }
    }
    pin (PC) {
      direction : input;
      clock : true;
      capacitance : 0.003358;
      driver_waveform_rise : "pc_sine";
      driver_waveform_fall : "pc_sine";
      internal_power () {
        rise_power (scalar) {
          values ("-0.00314365");
        }
        fall_power (scalar) {
          values ("0.00306896");
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      max_capacitance : 0.030;
      timing () {
        related_pin : "PC";
        timing_type : falling_edge;
        cell_rise (delay_template) {
          index_1 ("0.30000, 0.59000, 0.88600, 1.47600, 2.00000");
          index_2 ("0.00100, 0.00500, 0.01500, 0.03000, 0.06000");
          values ( \
            "0.20130, 0.24687, 0.34902, 0.50021, 0.80081", \
            "0.27914, 0.33616, 0.45145, 0.60463, 0.90534", \
            "0.34306, 0.41220, 0.54504, 0.71049, 1.01241", \
            "0.44499, 0.53487, 0.70401, 0.89847, 1.22430", \
            "0.51827, 0.62400, 0.82206, 1.04513, 1.39886" );
        }
        rise_transition (delay_template) {
          index_1 ("0.30000, 0.59000, 0.88600, 1.47600, 2.00000");
          index_2 ("0.00100, 0.00500, 0.01500, 0.03000, 0.06000");
          values ( \
            "0.08820, 0.16464, 0.36653, 0.67464, 1.29595", \
            "0.11377, 0.19506, 0.39218, 0.69198, 1.30286", \
            "0.13892, 0.22957, 0.43297, 0.72536, 1.32357", \
            "0.18038, 0.29369, 0.52221, 0.81771, 1.39457", \
            "0.20986, 0.34303, 0.59942, 0.90838, 1.47796" );
        }
        cell_fall (delay_template) {
          index_1 ("0.30000, 0.59000, 0.88600, 1.47600, 2.00000");
          index_2 ("0.00100, 0.00500, 0.01500, 0.03000, 0.06000");
          values ( \
            "0.24969, 0.36306, 0.63268, 1.03467, 1.83772", \
            "0.32715, 0.45543, 0.73635, 1.13952, 1.94270", \
            "0.39011, 0.53458, 0.83495, 1.24548, 2.04949", \
            "0.48934, 0.66195, 1.00533, 1.44441, 2.26049", \
            "0.55980, 0.75409, 1.13420, 1.60370, 2.44285" );
        }
        fall_transition (delay_template) {
          index_1 ("0.30000, 0.59000, 0.88600, 1.47600, 2.00000");
          index_2 ("0.00100, 0.00500, 0.01500, 0.03000, 0.06000");
          values ( \
            "0.07020, 0.15682, 0.37667, 0.70764, 1.36999", \
            "0.07322, 0.16025, 0.37782, 0.70797, 1.37016", \
            "0.07688, 0.16468, 0.38173, 0.70917, 1.37046", \
            "0.08410, 0.17356, 0.39001, 0.71645, 1.37200", \
            "0.08993, 0.18147, 0.40067, 0.72337, 1.37544" );
        }
      }
      internal_power () {
        related_pin : "PC";
        rise_power (power_template) {
          index_1 ("0.30000, 0.59000, 0.88600, 1.47600, 2.00000");
          index_2 ("0.00100, 0.00500, 0.01500, 0.03000, 0.06000");
          values ( \
            "0.01095, 0.01104, 0.01114, 0.01119, 0.01125", \
            "0.01075, 0.01083, 0.01093, 0.01101, 0.01108", \
            "0.01069, 0.01076, 0.01086, 0.01093, 0.01102", \
            "0.01069, 0.01072, 0.01081, 0.01089, 0.01097", \
            "0.01073, 0.01074, 0.01080, 0.01085, 0.01096" );
        }
        fall_power (power_template) {
          index_1 ("0.30000, 0.59000, 0.88600, 1.47600, 2.00000");
          index_2 ("0.00100, 0.00500, 0.01500, 0.03000, 0.06000");
          values ( \
            "0.00791, 0.00801, 0.00811, 0.00817, 0.00824", \
            "0.00779, 0.00787, 0.00798, 0.00806, 0.00813", \
            "0.00775, 0.00782, 0.00792, 0.00799, 0.00808", \
            "0.00776, 0.00778, 0.00787, 0.00794, 0.00802", \
            "0.00780, 0.00780, 0.00785, 0.00788, 0.00799" );
        }
      }
    }
    pin (Q_N) {
      direction : output;
      function : "IQN";
      max_capacitance : 0.030;
      timing () {
        related_pin : "PC";
        timing_type : falling_edge;
        cell_rise (delay_template) {
          index_1 ("0.30000, 0.59000, 0.88600, 1.47600, 2.00000");
          index_2 ("0.00100, 0.00500, 0.01500, 0.03000, 0.06000");
          values ( \
            "0.17577, 0.22323, 0.32641, 0.47755, 0.77813", \
            "0.24649, 0.30855, 0.42787, 0.58233, 0.88303", \
            "0.30326, 0.37923, 0.51905, 0.68705, 0.98975", \
            "0.39201, 0.49157, 0.67103, 0.87130, 1.20015", \
            "0.45481, 0.57212, 0.78304, 1.01367, 1.37215" );
        }
        rise_transition (delay_template) {
          index_1 ("0.30000, 0.59000, 0.88600, 1.47600, 2.00000");
          index_2 ("0.00100, 0.00500, 0.01500, 0.03000, 0.06000");
          values ( \
            "0.09318, 0.17046, 0.37112, 0.67780, 1.29762", \
            "0.12535, 0.20894, 0.40403, 0.70012, 1.30720", \
            "0.15483, 0.24964, 0.45156, 0.73898, 1.33158", \
            "0.20112, 0.32201, 0.55103, 0.84165, 1.41048", \
            "0.23426, 0.37758, 0.63691, 0.94085, 1.50066" );
        }
        cell_fall (delay_template) {
          index_1 ("0.30000, 0.59000, 0.88600, 1.47600, 2.00000");
          index_2 ("0.00100, 0.00500, 0.01500, 0.03000, 0.06000");
          values ( \
            "0.27438, 0.38601, 0.65513, 1.05699, 1.85994", \
            "0.35743, 0.48105, 0.75895, 1.16159, 1.96462", \
            "0.42679, 0.56437, 0.85938, 1.26818, 2.07183", \
            "0.53778, 0.70085, 1.03488, 1.46974, 2.28411", \
            "0.61797, 0.80065, 1.16874, 1.63218, 2.46802" );
        }
        fall_transition (delay_template) {
          index_1 ("0.30000, 0.59000, 0.88600, 1.47600, 2.00000");
          index_2 ("0.00100, 0.00500, 0.01500, 0.03000, 0.06000");
          values ( \
            "0.07109, 0.15811, 0.37811, 0.70919, 1.37161", \
            "0.07335, 0.16078, 0.37900, 0.70954, 1.37172", \
            "0.07603, 0.16414, 0.38227, 0.71039, 1.37218", \
            "0.08162, 0.17184, 0.38994, 0.71627, 1.37358", \
            "0.08665, 0.17888, 0.40033, 0.72352, 1.37683" );
        }
      }
    }
  }
}
