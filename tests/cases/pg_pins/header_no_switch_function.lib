/* Test case: the two-finger header with no switch_function on VPWR */
library ("uvhold_sc__tt_025C_1v80") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, "pf");
    nom_process : 1;
    nom_voltage : 1.8;
    nom_temperature : 25;
    voltage_map ("VPWR", 1.8);
    voltage_map ("VDDC", 1.8);
    voltage_map ("VPB", 1.8);
    voltage_map ("VGND", 0);
    voltage_map ("VNB", 0);

    cell ("uvhold_sc__header_2") {
        area : 18.7680;
        switch_cell_type : coarse_grain;
        pg_pin ("VDDC") {
            pg_type : "primary_power";
            voltage_name : "VDDC";
            related_bias_pin : "VPB";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
            physical_connection : "device_layer";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
            physical_connection : "device_layer";
        }
        pg_pin ("VPWR") {
            pg_type : "internal_power";
            voltage_name : "VPWR";
            direction : output;
            pg_function : "VDDC";
        }
        pin ("SLEEP") {
            direction : input;
            switch_pin : true;
            related_power_pin : "VDDC";
            related_ground_pin : "VGND";
            capacitance : 0.002;
        }
        pin ("SLEEP_ACK") {
            direction : output;
            function : "SLEEP";
            related_power_pin : "VDDC";
            related_ground_pin : "VGND";
            power_down_function : "(!VDDC + VGND)";
        }
    }
}
