/* PILS test case (sta_latch_standin.lib): a stand-in for the isolation latch, written as a test input for the
   tests of the OpenSTA driver. Its numbers are round values chosen for the tests, measured from nothing
   and never a model of the cell. Layout as pils writes Liberty, at tt_025C_1v80. */
library (pils_test_sta_latch_standin) {
  technology (cmos);
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.8;
  operating_conditions ("tt_025C_1v80") {
    process : 1;
    temperature : 25;
    voltage : 1.8;
  }
  default_operating_conditions : "tt_025C_1v80";
  voltage_map (VGND, 0);
  voltage_map (VNB, 0);
  voltage_map (VPB, 1.8);
  voltage_map (VPWR, 1.8);
  lu_table_template (pils_delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 1.5");
    index_2 ("0.0005, 0.2");
  }
  lu_table_template (pils_constraint_2x2) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.01, 1.5");
    index_2 ("0.01, 1.5");
  }
  cell ("sky130_fd_sc_hd__lpflow_inputisolatch_1") {
    area : 13.7632;
    is_isolation_cell : true;
    pg_pin (VGND) {
      pg_type : primary_ground;
      related_bias_pin : VNB;
      voltage_name : VGND;
    }
    pg_pin (VNB) {
      pg_type : pwell;
      voltage_name : VNB;
    }
    pg_pin (VPB) {
      pg_type : nwell;
      voltage_name : VPB;
    }
    pg_pin (VPWR) {
      pg_type : primary_power;
      related_bias_pin : VPB;
      voltage_name : VPWR;
    }
    latch (IQ, IQ_N) {
      data_in : "D";
      enable : "SLEEP_B";
    }
    pin (D) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.002;
      max_transition : 1.5;
      isolation_cell_data_pin : true;
      timing () {
        related_pin : "SLEEP_B";
        timing_type : setup_falling;
        rise_constraint (pils_constraint_2x2) {
          values ("0.1, 0.2", "0.1, 0.2");
        }
        fall_constraint (pils_constraint_2x2) {
          values ("0.1, 0.2", "0.1, 0.2");
        }
      }
      timing () {
        related_pin : "SLEEP_B";
        timing_type : hold_falling;
        rise_constraint (pils_constraint_2x2) {
          values ("0.05, 0.05", "0.05, 0.05");
        }
        fall_constraint (pils_constraint_2x2) {
          values ("0.05, 0.05", "0.05, 0.05");
        }
      }
    }
    pin (SLEEP_B) {
      direction : input;
      clock : true;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.002;
      max_transition : 1.5;
      isolation_cell_enable_pin : true;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      power_down_function : "!VPWR + VGND";
      max_capacitance : 0.2;
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (pils_delay_2x2) {
          values ("0.2, 0.6", "0.3, 0.7");
        }
        rise_transition (pils_delay_2x2) {
          values ("0.05, 0.5", "0.1, 0.6");
        }
        cell_fall (pils_delay_2x2) {
          values ("0.25, 0.65", "0.35, 0.75");
        }
        fall_transition (pils_delay_2x2) {
          values ("0.05, 0.5", "0.1, 0.6");
        }
      }
      timing () {
        related_pin : "SLEEP_B";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (pils_delay_2x2) {
          values ("0.3, 0.7", "0.4, 0.8");
        }
        rise_transition (pils_delay_2x2) {
          values ("0.05, 0.5", "0.1, 0.6");
        }
        cell_fall (pils_delay_2x2) {
          values ("0.35, 0.75", "0.45, 0.85");
        }
        fall_transition (pils_delay_2x2) {
          values ("0.05, 0.5", "0.1, 0.6");
        }
      }
    }
  }
}
