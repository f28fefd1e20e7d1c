/* Hand-written test case with made-up values for the second corner; the test fills in @CORNER@, @VDD@ and @TEMP@. */
library (ilex_@CORNER@) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_max_transition : 2.5074;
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
  nom_temperature : @TEMP@;
  nom_voltage : @VDD@;
  operating_conditions (@CORNER@) {
    process : 1;
    temperature : @TEMP@;
    voltage : @VDD@;
  }
  default_operating_conditions : @CORNER@;
  lu_table_template (TIMING_DELAY_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.008, 0.0186, 0.0966");
    index_2 ("0.001, 0.0234, 0.3");
  }
  power_lut_template (POWER_3x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.008, 0.0186, 0.0966");
    index_2 ("0.001, 0.0234, 0.3");
  }
  lu_table_template (CONSTRAINT_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.51636");
    index_2 ("0.0186, 0.51636");
  }
  lu_table_template (mpw_CONSTRAINT_2) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 0.51636");
  }
  power_lut_template (passive_POWER_2) {
    variable_1 : input_transition_time;
    index_1 ("0.0186, 0.0966");
  }
  cell (ilex_try_nand2_1) {
    area : 7.2576;
    cell_leakage_power : 111.0;
    leakage_power () {
      value : 140.0;
      when : "!A&!B";
    }
    leakage_power () {
      value : 95.5;
      when : "!A&B";
    }
    leakage_power () {
      value : 88.1;
      when : "A&!B";
    }
    leakage_power () {
      value : 120.4;
      when : "A&B";
    }
    pin (Y) {
      direction : output;
      function : "!(A&B)";
      min_capacitance : 0.001;
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_3x3) {
          index_1 ("0.008, 0.0186, 0.0966");
          index_2 ("0.001, 0.0234, 0.3");
          values ( \
            "0.0420, 0.1500, 1.2400", \
            "0.0443, 0.1528, 1.2450", \
            "0.0560, 0.1650, 1.2600" \
          );
        }
        rise_transition (TIMING_DELAY_3x3) {
          index_1 ("0.008, 0.0186, 0.0966");
          index_2 ("0.001, 0.0234, 0.3");
          values ( \
            "0.0250, 0.2000, 2.3500", \
            "0.0266, 0.2021, 2.3540", \
            "0.0310, 0.2070, 2.3600" \
          );
        }
        cell_fall (TIMING_DELAY_3x3) {
          index_1 ("0.008, 0.0186, 0.0966");
          index_2 ("0.001, 0.0234, 0.3");
          values ( \
            "0.0500, 0.1200, 0.9300", \
            "0.0527, 0.1233, 0.9350", \
            "0.0640, 0.1340, 0.9450" \
          );
        }
        fall_transition (TIMING_DELAY_3x3) {
          index_1 ("0.008, 0.0186, 0.0966");
          index_2 ("0.001, 0.0234, 0.3");
          values ( \
            "0.0170, 0.1300, 1.5000", \
            "0.0185, 0.1322, 1.5040", \
            "0.0230, 0.1370, 1.5100" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_3x3) {
          index_1 ("0.008, 0.0186, 0.0966");
          index_2 ("0.001, 0.0234, 0.3");
          values ( \
            "0.0550, 0.1700, 1.2800", \
            "0.0575, 0.1725, 1.2830", \
            "0.0680, 0.1830, 1.2950" \
          );
        }
        rise_transition (TIMING_DELAY_3x3) {
          index_1 ("0.008, 0.0186, 0.0966");
          index_2 ("0.001, 0.0234, 0.3");
          values ( \
            "0.0280, 0.2050, 2.3700", \
            "0.0294, 0.2066, 2.3730", \
            "0.0340, 0.2110, 2.3800" \
          );
        }
        cell_fall (TIMING_DELAY_3x3) {
          index_1 ("0.008, 0.0186, 0.0966");
          index_2 ("0.001, 0.0234, 0.3");
          values ( \
            "0.0460, 0.1150, 0.9500", \
            "0.0482, 0.1171, 0.9540", \
            "0.0590, 0.1280, 0.9650" \
          );
        }
        fall_transition (TIMING_DELAY_3x3) {
          index_1 ("0.008, 0.0186, 0.0966");
          index_2 ("0.001, 0.0234, 0.3");
          values ( \
            "0.0190, 0.1330, 1.5200", \
            "0.0204, 0.1349, 1.5230", \
            "0.0250, 0.1390, 1.5300" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_3x3) {
          index_1 ("0.008, 0.0186, 0.0966");
          index_2 ("0.001, 0.0234, 0.3");
          values ( \
            "0.00100, 0.00108, 0.00118", \
            "0.00104, 0.00112, 0.00122", \
            "0.00130, 0.00140, 0.00150" \
          );
        }
        fall_power (POWER_3x3) {
          index_1 ("0.008, 0.0186, 0.0966");
          index_2 ("0.001, 0.0234, 0.3");
          values ( \
            "0.00090, 0.00098, 0.00110", \
            "0.00093, 0.00101, 0.00113", \
            "0.00110, 0.00120, 0.00130" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_3x3) {
          index_1 ("0.008, 0.0186, 0.0966");
          index_2 ("0.001, 0.0234, 0.3");
          values ( \
            "0.00105, 0.00114, 0.00124", \
            "0.00109, 0.00117, 0.00127", \
            "0.00135, 0.00145, 0.00155" \
          );
        }
        fall_power (POWER_3x3) {
          index_1 ("0.008, 0.0186, 0.0966");
          index_2 ("0.001, 0.0234, 0.3");
          values ( \
            "0.00095, 0.00103, 0.00115", \
            "0.00098, 0.00106, 0.00118", \
            "0.00115, 0.00125, 0.00135" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.00150;
      rise_capacitance : 0.00148;
      fall_capacitance : 0.00153;
      max_transition : 2.5074;
    }
    pin (B) {
      direction : input;
      capacitance : 0.00162;
      rise_capacitance : 0.00165;
      fall_capacitance : 0.00159;
      max_transition : 2.5074;
    }
  }
  cell (ilex_try_dff_1) {
    area : 36.288;
    cell_leakage_power : 8950.0;
    leakage_power () {
      value : 9100.0;
      when : "!CLK&!D&!IQ";
    }
    leakage_power () {
      value : 8800.0;
      when : "CLK&D&IQ";
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      min_capacitance : 0.001;
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234, 0.3");
          values ( \
            "0.3000, 0.3700, 1.3500", \
            "0.3150, 0.3850, 1.3650" \
          );
        }
        rise_transition (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234, 0.3");
          values ( \
            "0.0400, 0.2100, 2.4000", \
            "0.0420, 0.2120, 2.4020" \
          );
        }
        cell_fall (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234, 0.3");
          values ( \
            "0.3300, 0.3900, 1.1500", \
            "0.3450, 0.4050, 1.1650" \
          );
        }
        fall_transition (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234, 0.3");
          values ( \
            "0.0350, 0.1400, 1.5500", \
            "0.0370, 0.1420, 1.5520" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_3x3) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234, 0.3");
          values ( \
            "0.00370, 0.00390, 0.00420", \
            "0.00380, 0.00400, 0.00430" \
          );
        }
        fall_power (POWER_3x3) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234, 0.3");
          values ( \
            "0.00350, 0.00370, 0.00400", \
            "0.00360, 0.00380, 0.00410" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.0030;
      rise_capacitance : 0.0031;
      fall_capacitance : 0.0029;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_2) {
          index_1 ("0.0186, 0.51636");
          values ("0.240, 0.330");
        }
        fall_constraint (mpw_CONSTRAINT_2) {
          index_1 ("0.0186, 0.51636");
          values ("0.200, 0.300");
        }
      }
      internal_power () {
        when : "!D&!IQ";
        rise_power (passive_POWER_2) {
          index_1 ("0.0186, 0.0966");
          values ("0.00190, 0.00210");
        }
        fall_power (passive_POWER_2) {
          index_1 ("0.0186, 0.0966");
          values ("0.00140, 0.00160");
        }
      }
      internal_power () {
        when : "D&IQ";
        rise_power (passive_POWER_2) {
          index_1 ("0.0186, 0.0966");
          values ("0.00195, 0.00215");
        }
        fall_power (passive_POWER_2) {
          index_1 ("0.0186, 0.0966");
          values ("0.00145, 0.00165");
        }
      }
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.0020;
      rise_capacitance : 0.0019;
      fall_capacitance : 0.0021;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_2x2) {
          index_1 ("0.0186, 0.51636");
          index_2 ("0.0186, 0.51636");
          values ( \
            "0.0750, 0.0600", \
            "0.0900, 0.0800" \
          );
        }
        fall_constraint (CONSTRAINT_2x2) {
          index_1 ("0.0186, 0.51636");
          index_2 ("0.0186, 0.51636");
          values ( \
            "0.1100, 0.0950", \
            "0.1250, 0.1150" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_2x2) {
          index_1 ("0.0186, 0.51636");
          index_2 ("0.0186, 0.51636");
          values ( \
            "-0.0250, -0.0150", \
            "-0.0350, -0.0250" \
          );
        }
        fall_constraint (CONSTRAINT_2x2) {
          index_1 ("0.0186, 0.51636");
          index_2 ("0.0186, 0.51636");
          values ( \
            "-0.0100, 0.0000", \
            "-0.0200, -0.0100" \
          );
        }
      }
      internal_power () {
        rise_power (passive_POWER_2) {
          index_1 ("0.0186, 0.0966");
          values ("0.00048, 0.00058");
        }
        fall_power (passive_POWER_2) {
          index_1 ("0.0186, 0.0966");
          values ("0.00043, 0.00053");
        }
      }
    }
  }
}
