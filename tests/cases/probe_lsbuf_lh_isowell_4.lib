/* PILS test case: a probe Liberty that states only the function and pins of
   sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 (no table, area 1), so that signoff's logic check
   simulates the kit SPICE of the cell (make probe-isowell4). It is never part of a written library. */
library (pils_probe_lsbuf_lh_isowell_4_tt_025C_1v80) {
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
  voltage_map (LOWLVPWR, 1.8);
  voltage_map (VGND, 0);
  voltage_map (VNB, 0);
  voltage_map (VPB, 1.8);
  voltage_map (VPWR, 1.8);
  cell ("sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4") {
    area : 1;
    pg_pin (LOWLVPWR) { pg_type : primary_power; voltage_name : LOWLVPWR; }
    pg_pin (VPWR) { pg_type : primary_power; voltage_name : VPWR; }
    pg_pin (VGND) { pg_type : primary_ground; voltage_name : VGND; }
    pg_pin (VPB) { pg_type : nwell; voltage_name : VPB; }
    pg_pin (VNB) { pg_type : pwell; voltage_name : VNB; }
    pin (A) { direction : input; related_power_pin : LOWLVPWR; related_ground_pin : VGND; capacitance : 0.005; }
    pin (X) { direction : output; function : "A"; related_power_pin : VPWR; related_ground_pin : VGND; }
  }
}
