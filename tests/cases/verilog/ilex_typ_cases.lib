/* Test case of ilex.verilog in the structure of ilex.char's Liberty, with made-up values. */
library (ilex_typ_1p20V_25C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_max_transition : 0.174;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  operating_conditions (typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : typ_1p20V_25C;
  lu_table_template (TIMING_DELAY_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174");
    index_2 ("0.001, 0.0234, 0.039");
  }
  power_lut_template (POWER_3x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174");
    index_2 ("0.001, 0.0234, 0.039");
  }
  lu_table_template (CONSTRAINT_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.51636");
    index_2 ("0.0186, 0.51636");
  }
  lu_table_template (mpw_CONSTRAINT_2x2) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 0.51636");
  }
  cell (ilex_try_aoi22_1) {
    area : 9.072;
    cell_leakage_power : 61.5;
    leakage_power () {
      value : 58.2;
      when : "!A1&!A2&!B1&!B2";
    }
    leakage_power () {
      value : 64.8;
      when : "A1&A2&B1&B2";
    }
    pin (Y) {
      direction : output;
      function : "!((A1&A2)|(B1&B2))";
      min_capacitance : 0.001;
      max_capacitance : 0.039;
      timing () {
        related_pin : "A1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.1023, 0.1339, 0.16", \
            "0.1451, 0.186, 0.2176", \
            "0.1804, 0.2251, 0.2604" \
          );
        }
        rise_transition (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.06655, 0.08712, 0.1041", \
            "0.09438, 0.121, 0.1416", \
            "0.1174, 0.1464, 0.1694" \
          );
        }
        cell_fall (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.05115, 0.06696, 0.07998", \
            "0.07254, 0.093, 0.1088", \
            "0.09021, 0.1125, 0.1302" \
          );
        }
        fall_transition (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.0396, 0.05184, 0.06192", \
            "0.05616, 0.072, 0.08424", \
            "0.06984, 0.08712, 0.1008" \
          );
        }
      }
      timing () {
        related_pin : "A2";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.09543, 0.1249, 0.1492", \
            "0.1353, 0.17351, 0.203", \
            "0.1683, 0.2099, 0.2429" \
          );
        }
        rise_transition (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.0649, 0.08496, 0.1015", \
            "0.09204, 0.118, 0.1381", \
            "0.1145, 0.1428, 0.1652" \
          );
        }
        cell_fall (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.05555, 0.07272, 0.08686", \
            "0.07878, 0.101, 0.1182", \
            "0.09797, 0.1222, 0.1414" \
          );
        }
        fall_transition (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.04125, 0.054, 0.0645", \
            "0.0585, 0.075, 0.08775", \
            "0.07275, 0.09075, 0.105" \
          );
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.0869, 0.1138, 0.1359", \
            "0.1232, 0.158, 0.1849", \
            "0.1533, 0.1912, 0.2212" \
          );
        }
        rise_transition (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.05995, 0.07848, 0.09374", \
            "0.08502, 0.109, 0.1275", \
            "0.1057, 0.1319, 0.1526" \
          );
        }
        cell_fall (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.04812, 0.06299, 0.07524", \
            "0.06824, 0.08749, 0.1024", \
            "0.08487, 0.1059, 0.1225" \
          );
        }
        fall_transition (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.03795, 0.04968, 0.05934", \
            "0.05382, 0.069, 0.08073", \
            "0.06693, 0.08349, 0.0966" \
          );
        }
      }
      timing () {
        related_pin : "B2";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.03905, 0.05112, 0.06106", \
            "0.05538, 0.071, 0.08307", \
            "0.06887, 0.08591, 0.0994" \
          );
        }
        rise_transition (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.0517, 0.06768, 0.08084", \
            "0.07332, 0.094, 0.11", \
            "0.09118, 0.1137, 0.1316" \
          );
        }
        cell_fall (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.0704, 0.09216, 0.1101", \
            "0.09984, 0.128, 0.1498", \
            "0.1242, 0.1549, 0.1792" \
          );
        }
        fall_transition (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.04455, 0.05832, 0.06966", \
            "0.06318, 0.081, 0.09477", \
            "0.07857, 0.09801, 0.1134" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (POWER_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ("0.0011, 0.0012, 0.0013", "0.0012, 0.0013, 0.0014", "0.0013, 0.0014, 0.0015");
        }
        fall_power (POWER_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ("0.0009, 0.0010, 0.0011", "0.0010, 0.0011, 0.0012", "0.0011, 0.0012, 0.0013");
        }
      }
    }
    pin (A1) {
      direction : input;
      capacitance : 0.00231;
      rise_capacitance : 0.00225;
      fall_capacitance : 0.00237;
      max_transition : 0.174;
    }
    pin (A2) {
      direction : input;
      capacitance : 0.00231;
      rise_capacitance : 0.00225;
      fall_capacitance : 0.00237;
      max_transition : 0.174;
    }
    pin (B1) {
      direction : input;
      capacitance : 0.00231;
      rise_capacitance : 0.00225;
      fall_capacitance : 0.00237;
      max_transition : 0.174;
    }
    pin (B2) {
      direction : input;
      capacitance : 0.00231;
      rise_capacitance : 0.00225;
      fall_capacitance : 0.00237;
      max_transition : 0.174;
    }
  }
  cell (ilex_try_xor2_1) {
    area : 10.886;
    cell_leakage_power : 72.4;
    pin (X) {
      direction : output;
      function : "(A^B)";
      min_capacitance : 0.001;
      max_capacitance : 0.039;
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.0781, 0.1022, 0.1221", \
            "0.1108, 0.142, 0.1661", \
            "0.1377, 0.1718, 0.1988" \
          );
        }
        rise_transition (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.0572, 0.07488, 0.08944", \
            "0.08112, 0.104, 0.1217", \
            "0.1009, 0.1258, 0.1456" \
          );
        }
        cell_fall (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.05335, 0.06984, 0.08342", \
            "0.07566, 0.097, 0.1135", \
            "0.09409, 0.1174, 0.1358" \
          );
        }
        fall_transition (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.04235, 0.05544, 0.06622", \
            "0.06006, 0.077, 0.09009", \
            "0.07469, 0.09317, 0.1078" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.04565, 0.05976, 0.07138", \
            "0.06474, 0.083, 0.09711", \
            "0.08051, 0.1004, 0.1162" \
          );
        }
        rise_transition (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.05005, 0.06552, 0.07826", \
            "0.07098, 0.091, 0.1065", \
            "0.08827, 0.1101, 0.1274" \
          );
        }
        cell_fall (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.06545, 0.08568, 0.1023", \
            "0.09282, 0.119, 0.1392", \
            "0.1154, 0.144, 0.1666" \
          );
        }
        fall_transition (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.0473, 0.06192, 0.07396", \
            "0.06708, 0.086, 0.1006", \
            "0.08342, 0.1041, 0.1204" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.00412;
      max_transition : 0.174;
    }
    pin (B) {
      direction : input;
      capacitance : 0.00398;
      max_transition : 0.174;
    }
  }
  cell (ilex_try_dff_1) {
    area : 54.432;
    cell_leakage_power : 402.0;
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      min_capacitance : 0.001;
      max_capacitance : 0.039;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.1716, 0.2246, 0.2683", \
            "0.2434, 0.312, 0.365", \
            "0.3026, 0.3775, 0.4368" \
          );
        }
        rise_transition (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.05335, 0.06984, 0.08342", \
            "0.07566, 0.097, 0.1135", \
            "0.09409, 0.1174, 0.1358" \
          );
        }
        cell_fall (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.1578, 0.2066, 0.2468", \
            "0.2239, 0.287, 0.3358", \
            "0.2784, 0.3473, 0.4018" \
          );
        }
        fall_transition (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.04565, 0.05976, 0.07138", \
            "0.06474, 0.083, 0.09711", \
            "0.08051, 0.1004, 0.1162" \
          );
        }
      }
    }
    pin (Q_N) {
      direction : output;
      function : "IQN";
      min_capacitance : 0.001;
      max_capacitance : 0.039;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.1843, 0.2412, 0.2881", \
            "0.2613, 0.335, 0.392", \
            "0.325, 0.4053, 0.469" \
          );
        }
        rise_transition (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.0561, 0.07344, 0.08772", \
            "0.07956, 0.102, 0.1193", \
            "0.09894, 0.1234, 0.1428" \
          );
        }
        cell_fall (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.1656, 0.2167, 0.2589", \
            "0.2348, 0.301, 0.3522", \
            "0.292, 0.3642, 0.4214" \
          );
        }
        fall_transition (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.0484, 0.06336, 0.07568", \
            "0.06864, 0.088, 0.103", \
            "0.08536, 0.1065, 0.1232" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.0031;
      max_transition : 0.174;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_2x2) {
          index_1 ("0.0186, 0.51636");
          values ("0.180, 0.250");
        }
        fall_constraint (mpw_CONSTRAINT_2x2) {
          index_1 ("0.0186, 0.51636");
          values ("0.280, 0.210");
        }
      }
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.0021;
      max_transition : 0.174;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_2x2) {
          index_1 ("0.0186, 0.51636");
          index_2 ("0.0186, 0.51636");
          values ("0.061, 0.094", "0.052, 0.083");
        }
        fall_constraint (CONSTRAINT_2x2) {
          index_1 ("0.0186, 0.51636");
          index_2 ("0.0186, 0.51636");
          values ("0.118, 0.147", "0.109, 0.139");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_2x2) {
          index_1 ("0.0186, 0.51636");
          index_2 ("0.0186, 0.51636");
          values ("-0.012, 0.035", "-0.021, 0.026");
        }
        fall_constraint (CONSTRAINT_2x2) {
          index_1 ("0.0186, 0.51636");
          index_2 ("0.0186, 0.51636");
          values ("-0.034, 0.008", "-0.041, -0.003");
        }
      }
    }
  }
  cell (ilex_try_dffn_1) {
    area : 54.432;
    cell_leakage_power : 398.0;
    ff (IQ, IQN) {
      clocked_on : "!CLK";
      next_state : "D";
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      min_capacitance : 0.001;
      max_capacitance : 0.039;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : falling_edge;
        cell_rise (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.1639, 0.2146, 0.2563", \
            "0.2324, 0.298, 0.3487", \
            "0.2891, 0.3606, 0.4172" \
          );
        }
        rise_transition (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.05225, 0.0684, 0.0817", \
            "0.0741, 0.095, 0.1111", \
            "0.09215, 0.1149, 0.133" \
          );
        }
        cell_fall (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.1518, 0.1987, 0.2374", \
            "0.2153, 0.276, 0.3229", \
            "0.2677, 0.334, 0.3864" \
          );
        }
        fall_transition (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.04455, 0.05832, 0.06966", \
            "0.06318, 0.081, 0.09477", \
            "0.07857, 0.09801, 0.1134" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.0031;
      max_transition : 0.174;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_2x2) {
          index_1 ("0.0186, 0.51636");
          values ("0.190, 0.260");
        }
        fall_constraint (mpw_CONSTRAINT_2x2) {
          index_1 ("0.0186, 0.51636");
          values ("0.220, 0.290");
        }
      }
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.0021;
      max_transition : 0.174;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (CONSTRAINT_2x2) {
          index_1 ("0.0186, 0.51636");
          index_2 ("0.0186, 0.51636");
          values ("0.124, 0.153", "0.116, 0.144");
        }
        fall_constraint (CONSTRAINT_2x2) {
          index_1 ("0.0186, 0.51636");
          index_2 ("0.0186, 0.51636");
          values ("0.072, 0.101", "0.064, 0.092");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (CONSTRAINT_2x2) {
          index_1 ("0.0186, 0.51636");
          index_2 ("0.0186, 0.51636");
          values ("-0.037, 0.005", "-0.044, -0.006");
        }
        fall_constraint (CONSTRAINT_2x2) {
          index_1 ("0.0186, 0.51636");
          index_2 ("0.0186, 0.51636");
          values ("-0.015, 0.031", "-0.024, 0.022");
        }
      }
    }
  }
}
