/* vires_typ_1p20V_25C.lib: case copy of an earlier characterisation of pterf_1
   (pull-downs 0.30 um) with an nterf_1 written by hand, whose falling-edge
   tables differ from every pterf_1 table, for the chain tests. */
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
    cell_leakage_power : 185.37;
    leakage_power () {
      when : "!PC&!D&!Q";
      value : 76.225;
    }
    leakage_power () {
      when : "!PC&!D&Q";
      value : 294.51;
    }
    leakage_power () {
      when : "!PC&D&!Q";
      value : 294.51;
    }
    leakage_power () {
      when : "!PC&D&Q";
      value : 76.225;
    }
    ff (IQ, IQN) {
      clocked_on : "PC";
      next_state : "D";
    }
    pin (D) {
      direction : input;
      capacitance : 0.001596;
      timing () {
        related_pin : "PC";
        timing_type : setup_rising;
        rise_constraint (constraint_template) {
          index_1 ("0.02000, 0.20000, 1.00000");
          index_2 ("0.59000, 0.88600, 1.47600");
          values ( \
            "-0.05563, -0.08688, -0.12750", \
            "-0.00469, -0.03594, -0.07656", \
            "0.09781, 0.06656, 0.02594" );
        }
        fall_constraint (constraint_template) {
          index_1 ("0.02000, 0.20000, 1.00000");
          index_2 ("0.59000, 0.88600, 1.47600");
          values ( \
            "-0.03500, -0.05875, -0.09156", \
            "0.02375, -0.00156, -0.03281", \
            "0.16687, 0.14313, 0.11188" );
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : hold_rising;
        rise_constraint (constraint_template) {
          index_1 ("0.02000, 0.20000, 1.00000");
          index_2 ("0.59000, 0.88600, 1.47600");
          values ( \
            "0.59705, 1.03568, 1.93210", \
            "0.54767, 0.98474, 1.88272", \
            "0.44205, 0.87911, 1.77710" );
        }
        fall_constraint (constraint_template) {
          index_1 ("0.02000, 0.20000, 1.00000");
          index_2 ("0.59000, 0.88600, 1.47600");
          values ( \
            "0.62673, 1.07318, 1.98397", \
            "0.56642, 1.01443, 1.92522", \
            "0.39205, 0.84005, 1.75553" );
        }
      }
      internal_power () {
        rise_power (scalar) {
          values ("0.00315193");
        }
        fall_power (scalar) {
          values ("0.00464581");
        }
      }
    }
    pin (PC) {
      direction : input;
      clock : true;
      capacitance : 0.002479;
      driver_waveform_rise : "pc_sine";
      driver_waveform_fall : "pc_sine";
      internal_power () {
        rise_power (scalar) {
          values ("-0.00134722");
        }
        fall_power (scalar) {
          values ("0.00138036");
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
            "0.30362, 0.42895, 0.72436, 1.16209, 2.03626", \
            "0.38616, 0.52018, 0.82628, 1.26799, 2.14255", \
            "0.45418, 0.59761, 0.91818, 1.37038, 2.24956", \
            "0.56312, 0.72309, 1.07297, 1.55140, 2.45420", \
            "0.64191, 0.81486, 1.18859, 1.69123, 2.62171" );
        }
        rise_transition (delay_template) {
          index_1 ("0.30000, 0.59000, 0.88600, 1.47600, 2.00000");
          index_2 ("0.00100, 0.00500, 0.01500, 0.03000, 0.06000");
          values ( \
            "0.13374, 0.29912, 0.71409, 1.33680, 2.58225", \
            "0.13445, 0.29989, 0.71460, 1.33695, 2.58230", \
            "0.13508, 0.30132, 0.71594, 1.33761, 2.58242", \
            "0.13775, 0.30389, 0.71920, 1.34028, 2.58349", \
            "0.14031, 0.30652, 0.72292, 1.34355, 2.58571" );
        }
        cell_fall (delay_template) {
          index_1 ("0.30000, 0.59000, 0.88600, 1.47600, 2.00000");
          index_2 ("0.00100, 0.00500, 0.01500, 0.03000, 0.06000");
          values ( \
            "0.20201, 0.23185, 0.29095, 0.37400, 0.53913", \
            "0.28233, 0.31944, 0.38910, 0.47922, 0.64520", \
            "0.34788, 0.39240, 0.47500, 0.57570, 0.75215", \
            "0.45229, 0.50962, 0.61598, 0.74181, 0.94518", \
            "0.52756, 0.59475, 0.71978, 0.86654, 1.09822" );
        }
        fall_transition (delay_template) {
          index_1 ("0.30000, 0.59000, 0.88600, 1.47600, 2.00000");
          index_2 ("0.00100, 0.00500, 0.01500, 0.03000, 0.06000");
          values ( \
            "0.06156, 0.10054, 0.20035, 0.35584, 0.67390", \
            "0.08002, 0.12397, 0.22666, 0.37732, 0.68756", \
            "0.09792, 0.14896, 0.26087, 0.41429, 0.71642", \
            "0.12893, 0.19413, 0.32943, 0.49894, 0.80201", \
            "0.15337, 0.22972, 0.38579, 0.57404, 0.89176" );
        }
      }
      internal_power () {
        related_pin : "PC";
        rise_power (power_template) {
          index_1 ("0.30000, 0.59000, 0.88600, 1.47600, 2.00000");
          index_2 ("0.00100, 0.00500, 0.01500, 0.03000, 0.06000");
          values ( \
            "0.00161, 0.00171, 0.00180, 0.00183, 0.00185", \
            "0.00158, 0.00166, 0.00176, 0.00181, 0.00184", \
            "0.00157, 0.00164, 0.00173, 0.00179, 0.00183", \
            "0.00159, 0.00162, 0.00168, 0.00175, 0.00181", \
            "0.00163, 0.00163, 0.00167, 0.00173, 0.00182" );
        }
        fall_power (power_template) {
          index_1 ("0.30000, 0.59000, 0.88600, 1.47600, 2.00000");
          index_2 ("0.00100, 0.00500, 0.01500, 0.03000, 0.06000");
          values ( \
            "0.00256, 0.00269, 0.00279, 0.00282, 0.00283", \
            "0.00250, 0.00262, 0.00274, 0.00280, 0.00283", \
            "0.00248, 0.00258, 0.00270, 0.00277, 0.00282", \
            "0.00247, 0.00254, 0.00263, 0.00272, 0.00280", \
            "0.00250, 0.00254, 0.00261, 0.00269, 0.00279" );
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
            "0.30805, 0.43310, 0.72817, 1.16570, 2.03959", \
            "0.39178, 0.52471, 0.83012, 1.27151, 2.14583", \
            "0.46121, 0.60309, 0.92231, 1.37400, 2.25285", \
            "0.57265, 0.73051, 1.07807, 1.55540, 2.45764", \
            "0.65342, 0.82393, 1.19463, 1.69583, 2.62551" );
        }
        rise_transition (delay_template) {
          index_1 ("0.30000, 0.59000, 0.88600, 1.47600, 2.00000");
          index_2 ("0.00100, 0.00500, 0.01500, 0.03000, 0.06000");
          values ( \
            "0.13664, 0.30214, 0.71713, 1.33991, 2.58540", \
            "0.13663, 0.30264, 0.71767, 1.34007, 2.58543", \
            "0.13697, 0.30351, 0.71862, 1.34070, 2.58554", \
            "0.13939, 0.30538, 0.72137, 1.34300, 2.58643", \
            "0.14165, 0.30795, 0.72430, 1.34557, 2.58884" );
        }
        cell_fall (delay_template) {
          index_1 ("0.30000, 0.59000, 0.88600, 1.47600, 2.00000");
          index_2 ("0.00100, 0.00500, 0.01500, 0.03000, 0.06000");
          values ( \
            "0.19742, 0.22779, 0.28745, 0.37053, 0.53565", \
            "0.27624, 0.31444, 0.38522, 0.47577, 0.64193", \
            "0.34034, 0.38628, 0.47041, 0.57193, 0.74890", \
            "0.44216, 0.50131, 0.60985, 0.73708, 0.94148", \
            "0.51521, 0.58461, 0.71236, 0.86079, 1.09387" );
        }
        fall_transition (delay_template) {
          index_1 ("0.30000, 0.59000, 0.88600, 1.47600, 2.00000");
          index_2 ("0.00100, 0.00500, 0.01500, 0.03000, 0.06000");
          values ( \
            "0.06448, 0.10346, 0.20272, 0.35766, 0.67512", \
            "0.08447, 0.12861, 0.23081, 0.38059, 0.68981", \
            "0.10372, 0.15512, 0.26648, 0.41881, 0.71995", \
            "0.13707, 0.20259, 0.33782, 0.50609, 0.80725", \
            "0.16394, 0.23971, 0.39613, 0.58258, 0.89881" );
        }
      }
    }
  }
  cell (nterf_1) {
    area : 23.587;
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
          index_2 ("0.59000, 0.88600, 1.47600");
          values ( \
            "-0.04810, -0.07930, -0.11940", \
            "0.00320, -0.02810, -0.06870", \
            "0.10560, 0.07420, 0.03360" );
        }
        fall_constraint (constraint_template) {
          index_1 ("0.02000, 0.20000, 1.00000");
          index_2 ("0.59000, 0.88600, 1.47600");
          values ( \
            "-0.02770, -0.05130, -0.08390", \
            "0.03150, 0.00610, -0.02520", \
            "0.17460, 0.15080, 0.11950" );
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : hold_falling;
        rise_constraint (constraint_template) {
          index_1 ("0.02000, 0.20000, 1.00000");
          index_2 ("0.59000, 0.88600, 1.47600");
          values ( \
            "0.55120, 0.96230, 1.79340", \
            "0.50210, 0.91320, 1.74430", \
            "0.40310, 0.81420, 1.66530" );
        }
        fall_constraint (constraint_template) {
          index_1 ("0.02000, 0.20000, 1.00000");
          index_2 ("0.59000, 0.88600, 1.47600");
          values ( \
            "0.58540, 0.99615, 1.84743", \
            "0.53640, 0.94750, 1.80860", \
            "0.37620, 0.78730, 1.62840" );
        }
      }
    }
    pin (PC) {
      direction : input;
      clock : true;
      capacitance : 0.002391;
      driver_waveform_rise : "pc_sine";
      driver_waveform_fall : "pc_sine";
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
            "0.21480, 0.24370, 0.30260, 0.38510, 0.55020", \
            "0.29510, 0.33120, 0.40040, 0.49010, 0.65590", \
            "0.36070, 0.40430, 0.48620, 0.58650, 0.76290", \
            "0.46490, 0.52150, 0.62730, 0.75260, 0.95590", \
            "0.54030, 0.60670, 0.73110, 0.87730, 1.10890" );
        }
        cell_fall (delay_template) {
          index_1 ("0.30000, 0.59000, 0.88600, 1.47600, 2.00000");
          index_2 ("0.00100, 0.00500, 0.01500, 0.03000, 0.06000");
          values ( \
            "0.31260, 0.43790, 0.73330, 1.17100, 2.04520", \
            "0.39510, 0.52910, 0.83520, 1.27690, 2.15150", \
            "0.46310, 0.60650, 0.92710, 1.37930, 2.25850", \
            "0.57210, 0.73200, 1.08190, 1.56030, 2.46310", \
            "0.65080, 0.82380, 1.19750, 1.70020, 2.63060" );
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
            "0.21020, 0.23970, 0.29910, 0.38160, 0.54670", \
            "0.28900, 0.32620, 0.39650, 0.48660, 0.65260", \
            "0.35310, 0.39820, 0.48160, 0.58270, 0.75960", \
            "0.45480, 0.51320, 0.62120, 0.74790, 0.95220", \
            "0.52790, 0.59660, 0.72370, 0.87160, 1.10450" );
        }
        cell_fall (delay_template) {
          index_1 ("0.30000, 0.59000, 0.88600, 1.47600, 2.00000");
          index_2 ("0.00100, 0.00500, 0.01500, 0.03000, 0.06000");
          values ( \
            "0.31700, 0.44200, 0.73710, 1.17460, 2.04850", \
            "0.40070, 0.53360, 0.83900, 1.28040, 2.15470", \
            "0.47010, 0.61200, 0.93120, 1.38290, 2.26170", \
            "0.58150, 0.73940, 1.08700, 1.56430, 2.46650", \
            "0.66230, 0.83280, 1.20350, 1.70470, 2.63440" );
        }
      }
    }
  }
}
