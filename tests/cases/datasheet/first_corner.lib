/* Hand-written test case with made-up values for the first corner; the test fills in @CORNER@, @VDD@ and @TEMP@. */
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
    cell_leakage_power : 33.775;
    leakage_power () {
      value : 20.5;
      when : "!A&!B";
    }
    leakage_power () {
      value : 31.2;
      when : "!A&B";
    }
    leakage_power () {
      value : 28.4;
      when : "A&!B";
    }
    leakage_power () {
      value : 55.0;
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
            "0.0290, 0.1050, 0.8700", \
            "0.0311, 0.1072, 0.8724", \
            "0.0402, 0.1163, 0.8815" \
          );
        }
        rise_transition (TIMING_DELAY_3x3) {
          index_1 ("0.008, 0.0186, 0.0966");
          index_2 ("0.001, 0.0234, 0.3");
          values ( \
            "0.0180, 0.1400, 1.6500", \
            "0.0192, 0.1413, 1.6520", \
            "0.0230, 0.1451, 1.6560" \
          );
        }
        cell_fall (TIMING_DELAY_3x3) {
          index_1 ("0.008, 0.0186, 0.0966");
          index_2 ("0.001, 0.0234, 0.3");
          values ( \
            "0.0240, 0.0700, 0.6100", \
            "0.0252, 0.0713, 0.6125", \
            "0.0301, 0.0762, 0.6170" \
          );
        }
        fall_transition (TIMING_DELAY_3x3) {
          index_1 ("0.008, 0.0186, 0.0966");
          index_2 ("0.001, 0.0234, 0.3");
          values ( \
            "0.0120, 0.0900, 1.0400", \
            "0.0134, 0.0915, 1.0420", \
            "0.0171, 0.0950, 1.0460" \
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
            "0.0600, 0.1350, 0.9000", \
            "0.0614, 0.1366, 0.9030", \
            "0.0700, 0.1450, 0.9110" \
          );
        }
        rise_transition (TIMING_DELAY_3x3) {
          index_1 ("0.008, 0.0186, 0.0966");
          index_2 ("0.001, 0.0234, 0.3");
          values ( \
            "0.0200, 0.1420, 1.6600", \
            "0.0213, 0.1435, 1.6630", \
            "0.0250, 0.1470, 1.6670" \
          );
        }
        cell_fall (TIMING_DELAY_3x3) {
          index_1 ("0.008, 0.0186, 0.0966");
          index_2 ("0.001, 0.0234, 0.3");
          values ( \
            "0.0330, 0.0800, 0.6300", \
            "0.0347, 0.0815, 0.6320", \
            "0.0400, 0.0870, 0.6380" \
          );
        }
        fall_transition (TIMING_DELAY_3x3) {
          index_1 ("0.008, 0.0186, 0.0966");
          index_2 ("0.001, 0.0234, 0.3");
          values ( \
            "0.0140, 0.0920, 1.0500", \
            "0.0152, 0.0934, 1.0530", \
            "0.0190, 0.0970, 1.0570" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_3x3) {
          index_1 ("0.008, 0.0186, 0.0966");
          index_2 ("0.001, 0.0234, 0.3");
          values ( \
            "0.00110, 0.00120, 0.00130", \
            "0.00115, 0.00125, 0.00135", \
            "0.00140, 0.00150, 0.00160" \
          );
        }
        fall_power (POWER_3x3) {
          index_1 ("0.008, 0.0186, 0.0966");
          index_2 ("0.001, 0.0234, 0.3");
          values ( \
            "0.00080, 0.00090, 0.00100", \
            "0.00085, 0.00094, 0.00105", \
            "0.00100, 0.00110, 0.00120" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_3x3) {
          index_1 ("0.008, 0.0186, 0.0966");
          index_2 ("0.001, 0.0234, 0.3");
          values ( \
            "0.00118, 0.00126, 0.00139", \
            "0.00121, 0.00131, 0.00142", \
            "0.00150, 0.00160, 0.00170" \
          );
        }
        fall_power (POWER_3x3) {
          index_1 ("0.008, 0.0186, 0.0966");
          index_2 ("0.001, 0.0234, 0.3");
          values ( \
            "0.00086, 0.00093, 0.00104", \
            "0.00089, 0.00097, 0.00108", \
            "0.00105, 0.00115, 0.00125" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.00160;
      rise_capacitance : 0.00155;
      fall_capacitance : 0.00166;
      max_transition : 2.5074;
    }
    pin (B) {
      direction : input;
      capacitance : 0.00170;
      rise_capacitance : 0.00172;
      fall_capacitance : 0.00168;
      max_transition : 2.5074;
    }
  }
  cell (ilex_try_dff_1) {
    area : 36.288;
    cell_leakage_power : 812.1;
    leakage_power () {
      value : 790.2;
      when : "!CLK&!D&!IQ";
    }
    leakage_power () {
      value : 834.0;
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
            "0.2100, 0.2600, 0.9500", \
            "0.2200, 0.2700, 0.9600" \
          );
        }
        rise_transition (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234, 0.3");
          values ( \
            "0.0300, 0.1500, 1.7000", \
            "0.0320, 0.1520, 1.7020" \
          );
        }
        cell_fall (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234, 0.3");
          values ( \
            "0.2300, 0.2750, 0.8000", \
            "0.2400, 0.2850, 0.8100" \
          );
        }
        fall_transition (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234, 0.3");
          values ( \
            "0.0250, 0.1000, 1.1000", \
            "0.0270, 0.1020, 1.1020" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_3x3) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234, 0.3");
          values ( \
            "0.00400, 0.00420, 0.00450", \
            "0.00410, 0.00430, 0.00460" \
          );
        }
        fall_power (POWER_3x3) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234, 0.3");
          values ( \
            "0.00380, 0.00400, 0.00430", \
            "0.00390, 0.00410, 0.00440" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.0031;
      rise_capacitance : 0.0032;
      fall_capacitance : 0.0030;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_2) {
          index_1 ("0.0186, 0.51636");
          values ("0.180, 0.250");
        }
        fall_constraint (mpw_CONSTRAINT_2) {
          index_1 ("0.0186, 0.51636");
          values ("0.210, 0.280");
        }
      }
      internal_power () {
        when : "!D&!IQ";
        rise_power (passive_POWER_2) {
          index_1 ("0.0186, 0.0966");
          values ("0.00200, 0.00220");
        }
        fall_power (passive_POWER_2) {
          index_1 ("0.0186, 0.0966");
          values ("0.00150, 0.00170");
        }
      }
      internal_power () {
        when : "D&IQ";
        rise_power (passive_POWER_2) {
          index_1 ("0.0186, 0.0966");
          values ("0.00210, 0.00230");
        }
        fall_power (passive_POWER_2) {
          index_1 ("0.0186, 0.0966");
          values ("0.00160, 0.00180");
        }
      }
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.0021;
      rise_capacitance : 0.0020;
      fall_capacitance : 0.0022;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_2x2) {
          index_1 ("0.0186, 0.51636");
          index_2 ("0.0186, 0.51636");
          values ( \
            "0.0550, 0.0400", \
            "0.0700, 0.0600" \
          );
        }
        fall_constraint (CONSTRAINT_2x2) {
          index_1 ("0.0186, 0.51636");
          index_2 ("0.0186, 0.51636");
          values ( \
            "0.0800, 0.0650", \
            "0.0950, 0.0850" \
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
            "-0.0200, -0.0100", \
            "-0.0300, -0.0200" \
          );
        }
        fall_constraint (CONSTRAINT_2x2) {
          index_1 ("0.0186, 0.51636");
          index_2 ("0.0186, 0.51636");
          values ( \
            "-0.0150, -0.0050", \
            "-0.0250, -0.0150" \
          );
        }
      }
      internal_power () {
        rise_power (passive_POWER_2) {
          index_1 ("0.0186, 0.0966");
          values ("0.00050, 0.00060");
        }
        fall_power (passive_POWER_2) {
          index_1 ("0.0186, 0.0966");
          values ("0.00045, 0.00055");
        }
      }
    }
  }
}
