/* vires_slow_1p08V_125C.lib: case copy of an earlier characterisation of pterf_1
   (pull-downs 0.30 um), whose tables the chain tests work by hand. */
library (vires_slow_1p08V_125C) {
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
  nom_temperature : 125;
  nom_voltage : 1.08;
  operating_conditions (slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : slow_1p08V_125C;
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
    cell_leakage_power : 501.55;
    leakage_power () {
      when : "!PC&!D&!Q";
      value : 417;
    }
    leakage_power () {
      when : "!PC&!D&Q";
      value : 586.09;
    }
    leakage_power () {
      when : "!PC&D&!Q";
      value : 586.09;
    }
    leakage_power () {
      when : "!PC&D&Q";
      value : 417;
    }
    ff (IQ, IQN) {
      clocked_on : "PC";
      next_state : "D";
    }
    pin (D) {
      direction : input;
      capacitance : 0.001555;
      timing () {
        related_pin : "PC";
        timing_type : setup_rising;
        rise_constraint (constraint_template) {
          index_1 ("0.02000, 0.20000, 1.00000");
          index_2 ("0.59000, 0.88600, 1.47600");
          values ( \
            "-0.06656, -0.13375, -0.23531", \
            "-0.00625, -0.07344, -0.17500", \
            "0.15563, 0.08687, -0.01469" );
        }
        fall_constraint (constraint_template) {
          index_1 ("0.02000, 0.20000, 1.00000");
          index_2 ("0.59000, 0.88600, 1.47600");
          values ( \
            "-0.04312, -0.10250, -0.19156", \
            "0.01875, -0.04062, -0.12969", \
            "0.21969, 0.16500, 0.07750" );
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : hold_rising;
        rise_constraint (constraint_template) {
          index_1 ("0.02000, 0.20000, 1.00000");
          index_2 ("0.59000, 0.88600, 1.47600");
          values ( \
            "0.44392, 0.81380, 1.65397", \
            "0.38673, 0.75661, 1.59522", \
            "0.23423, 0.59786, 1.43178" );
        }
        fall_constraint (constraint_template) {
          index_1 ("0.02000, 0.20000, 1.00000");
          index_2 ("0.59000, 0.88600, 1.47600");
          values ( \
            "0.45642, 0.84349, 1.70241", \
            "0.39455, 0.78161, 1.63897", \
            "0.18111, 0.55099, 1.40678" );
        }
      }
      internal_power () {
        rise_power (scalar) {
          values ("0.00271287");
        }
        fall_power (scalar) {
          values ("0.00373568");
        }
      }
    }
    pin (PC) {
      direction : input;
      clock : true;
      capacitance : 0.002361;
      driver_waveform_rise : "pc_sine";
      driver_waveform_fall : "pc_sine";
      internal_power () {
        rise_power (scalar) {
          values ("-0.00104738");
        }
        fall_power (scalar) {
          values ("0.00108235");
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      max_capacitance : 0.015;
      timing () {
        related_pin : "PC";
        timing_type : rising_edge;
        cell_rise (delay_template) {
          index_1 ("0.30000, 0.59000, 0.88600, 1.47600, 2.00000");
          index_2 ("0.00100, 0.00500, 0.01500, 0.03000, 0.06000");
          values ( \
            "0.46147, 0.66668, 1.15802, 1.88891, 3.34883", \
            "0.57171, 0.78137, 1.27475, 2.00575, 3.46572", \
            "0.67083, 0.88787, 1.39028, 2.12299, 3.58297", \
            "0.84023, 1.07370, 1.60007, 2.34858, 3.81286", \
            "0.96957, 1.21696, 1.76663, 2.53568, 4.01364" );
        }
        rise_transition (delay_template) {
          index_1 ("0.30000, 0.59000, 0.88600, 1.47600, 2.00000");
          index_2 ("0.00100, 0.00500, 0.01500, 0.03000, 0.06000");
          values ( \
            "0.21306, 0.47760, 1.14102, 2.13660, 4.12779", \
            "0.21390, 0.47784, 1.14115, 2.13666, 4.12781", \
            "0.21423, 0.47886, 1.14153, 2.13680, 4.12785", \
            "0.21576, 0.48077, 1.14353, 2.13758, 4.12813", \
            "0.21719, 0.48369, 1.14594, 2.13967, 4.12855" );
        }
        cell_fall (delay_template) {
          index_1 ("0.30000, 0.59000, 0.88600, 1.47600, 2.00000");
          index_2 ("0.00100, 0.00500, 0.01500, 0.03000, 0.06000");
          values ( \
            "0.29359, 0.34033, 0.43845, 0.58005, 0.86189", \
            "0.40177, 0.45334, 0.55464, 0.69643, 0.97825", \
            "0.49864, 0.55607, 0.66692, 0.81349, 1.09524", \
            "0.66253, 0.73340, 0.86521, 1.03037, 1.32513", \
            "0.78738, 0.86895, 1.01999, 1.20442, 1.52062" );
        }
        fall_transition (delay_template) {
          index_1 ("0.30000, 0.59000, 0.88600, 1.47600, 2.00000");
          index_2 ("0.00100, 0.00500, 0.01500, 0.03000, 0.06000");
          values ( \
            "0.09361, 0.15965, 0.33095, 0.59691, 1.13715", \
            "0.10713, 0.17279, 0.33997, 0.60205, 1.13842", \
            "0.12336, 0.19303, 0.36158, 0.61874, 1.14890", \
            "0.15633, 0.23719, 0.42058, 0.67753, 1.19260", \
            "0.18304, 0.27456, 0.47430, 0.74543, 1.25234" );
        }
      }
      internal_power () {
        related_pin : "PC";
        rise_power (power_template) {
          index_1 ("0.30000, 0.59000, 0.88600, 1.47600, 2.00000");
          index_2 ("0.00100, 0.00500, 0.01500, 0.03000, 0.06000");
          values ( \
            "0.00123, 0.00131, 0.00137, 0.00137, 0.00132", \
            "0.00121, 0.00129, 0.00136, 0.00137, 0.00133", \
            "0.00119, 0.00126, 0.00134, 0.00136, 0.00133", \
            "0.00117, 0.00123, 0.00131, 0.00135, 0.00134", \
            "0.00117, 0.00122, 0.00128, 0.00134, 0.00135" );
        }
        fall_power (power_template) {
          index_1 ("0.30000, 0.59000, 0.88600, 1.47600, 2.00000");
          index_2 ("0.00100, 0.00500, 0.01500, 0.03000, 0.06000");
          values ( \
            "0.00203, 0.00213, 0.00220, 0.00220, 0.00214", \
            "0.00200, 0.00210, 0.00218, 0.00220, 0.00215", \
            "0.00197, 0.00207, 0.00216, 0.00219, 0.00216", \
            "0.00195, 0.00203, 0.00212, 0.00217, 0.00217", \
            "0.00194, 0.00201, 0.00209, 0.00216, 0.00217" );
        }
      }
    }
    pin (Q_N) {
      direction : output;
      function : "IQN";
      max_capacitance : 0.015;
      timing () {
        related_pin : "PC";
        timing_type : rising_edge;
        cell_rise (delay_template) {
          index_1 ("0.30000, 0.59000, 0.88600, 1.47600, 2.00000");
          index_2 ("0.00100, 0.00500, 0.01500, 0.03000, 0.06000");
          values ( \
            "0.46736, 0.67237, 1.16333, 1.89376, 3.35314", \
            "0.57771, 0.78682, 1.27961, 2.01033, 3.46978", \
            "0.67768, 0.89360, 1.39516, 2.12750, 3.58701", \
            "0.84919, 1.08068, 1.60518, 2.35328, 3.81706", \
            "0.98048, 1.22533, 1.77234, 2.54055, 4.01803" );
        }
        rise_transition (delay_template) {
          index_1 ("0.30000, 0.59000, 0.88600, 1.47600, 2.00000");
          index_2 ("0.00100, 0.00500, 0.01500, 0.03000, 0.06000");
          values ( \
            "0.21697, 0.48174, 1.14524, 2.14089, 4.13216", \
            "0.21753, 0.48209, 1.14537, 2.14095, 4.13216", \
            "0.21749, 0.48279, 1.14560, 2.14104, 4.13217", \
            "0.21827, 0.48352, 1.14757, 2.14194, 4.13248", \
            "0.21923, 0.48536, 1.14961, 2.14332, 4.13278" );
        }
        cell_fall (delay_template) {
          index_1 ("0.30000, 0.59000, 0.88600, 1.47600, 2.00000");
          index_2 ("0.00100, 0.00500, 0.01500, 0.03000, 0.06000");
          values ( \
            "0.28764, 0.33490, 0.43333, 0.57495, 0.85679", \
            "0.39522, 0.44773, 0.54998, 0.69177, 0.97358", \
            "0.49099, 0.54985, 0.66196, 0.80895, 1.09079", \
            "0.65256, 0.72530, 0.85930, 1.02530, 1.32070", \
            "0.77537, 0.85921, 1.01295, 1.19878, 1.51574" );
        }
        fall_transition (delay_template) {
          index_1 ("0.30000, 0.59000, 0.88600, 1.47600, 2.00000");
          index_2 ("0.00100, 0.00500, 0.01500, 0.03000, 0.06000");
          values ( \
            "0.09649, 0.16235, 0.33340, 0.59887, 1.13871", \
            "0.11147, 0.17696, 0.34371, 0.60486, 1.14031", \
            "0.12900, 0.19867, 0.36666, 0.62244, 1.15143", \
            "0.16396, 0.24493, 0.42779, 0.68325, 1.19720", \
            "0.19259, 0.28410, 0.48461, 0.75263, 1.25807" );
        }
      }
    }
  }
}
