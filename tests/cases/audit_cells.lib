/* Written for tests/sim/audit.test: a library of three cells at tt_025C_1v80_lv1v10 whose attributes
   are the ones PILS measures there, in the kit's own form, with no table. The test fills @FLOOR@ with
   the measured floor of input_voltage_range, and each of its cases changes one value. */
library ("sky130_fd_sc_hd__tt_025C_1v80_lv1v10") {
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    capacitive_load_unit(1.0000000000, "pf");
    default_operating_conditions : "tt_025C_1v80_lv1v10";
    operating_conditions ("tt_025C_1v80_lv1v10") {
        voltage : 1.8000000000;
        process : 1.0000000000;
        temperature : 25.000000000;
    }
    voltage_map("VSS", 0.0000000000);
    voltage_map("KAPWR", 1.8000000000);
    voltage_map("LOWLVPWR", 1.1000000000);
    voltage_map("VGND", 0.0000000000);
    voltage_map("VNB", 0.0000000000);
    voltage_map("VPB", 1.8000000000);
    voltage_map("VPWR", 1.8000000000);
    voltage_map("VPWRIN", 1.1000000000);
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
        input_voltage_range(@FLOOR@, 2.1000000000);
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
    cell ("sky130_fd_sc_hd__lpflow_inputiso1p_1") {
        is_isolation_cell : "true";
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("A") {
            direction : "input";
            isolation_cell_data_pin : "true";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("SLEEP") {
            direction : "input";
            isolation_cell_enable_pin : "true";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("X") {
            direction : "output";
            function : "(A) | (SLEEP)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
    }
    cell ("sky130_fd_sc_hd__lpflow_inputisolatch_1") {
        is_isolation_cell : "true";
        latch ("IQ","IQ_N") {
            data_in : "D";
            enable : "SLEEP_B";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("D") {
            direction : "input";
            isolation_cell_data_pin : "true";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("SLEEP_B") {
            direction : "input";
            isolation_cell_enable_pin : "true";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
    }
}
