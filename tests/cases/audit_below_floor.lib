/* Written for tests/sim/audit.test and tests/sim/shifter.test: lpflow_lsbuf_lh_hl_isowell_tap_2 with the
   attributes the kit declares for it, in a library named for ss_n40C_1v28 (so its delay_limit applies)
   whose voltage_map puts every supply at 1.05 V instead of 1.28 V. The cell is expected to fail with
   VPWRIN at VPWR there, so VPWR lies below its input-rail floor. No table is given. */
library ("sky130_fd_sc_hd__ss_n40C_1v28") {
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    capacitive_load_unit(1.0000000000, "pf");
    default_operating_conditions : "ss_n40C_1v28";
    operating_conditions ("ss_n40C_1v28") {
        voltage : 1.0500000000;
        process : 1.0000000000;
        temperature : -40.000000000;
    }
    voltage_map("VSS", 0.0000000000);
    voltage_map("KAPWR", 1.0500000000);
    voltage_map("LOWLVPWR", 1.0500000000);
    voltage_map("VGND", 0.0000000000);
    voltage_map("VNB", 0.0000000000);
    voltage_map("VPB", 1.0500000000);
    voltage_map("VPWR", 1.0500000000);
    voltage_map("VPWRIN", 1.0500000000);
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall : 80.000000000;
    slew_upper_threshold_pct_rise : 80.000000000;
    cell ("sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2") {
        input_voltage_range(1.2000000000, 2.1000000000);
        is_level_shifter : "true";
        level_shifter_type : "HL_LH";
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pg_pin ("VPWRIN") {
            pg_type : "primary_power";
            voltage_name : "VPWRIN";
        }
        pin ("A") {
            direction : "input";
            input_signal_level : "VPWRIN";
            level_shifter_data_pin : "true";
            related_ground_pin : "VGND";
            related_power_pin : "VPWRIN";
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
    }
}
