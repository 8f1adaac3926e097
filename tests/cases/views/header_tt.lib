/* Test case of tests/test_views.tcl: written by char/char.tcl from the header's schematic netlist with a stand-in area, not a view of the library. */
library ("uvhold_sc__tt_025C_1v80") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, "pf");
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    default_cell_leakage_power : 0;
    default_fanout_load : 1;
    default_inout_pin_cap : 0;
    default_input_pin_cap : 0;
    default_output_pin_cap : 0;
    nom_process : 1;
    nom_voltage : 1.8;
    nom_temperature : 25;
    operating_conditions ("tt_025C_1v80") {
        process : 1;
        voltage : 1.8;
        temperature : 25;
    }
    default_operating_conditions : "tt_025C_1v80";
    voltage_map ("VPWR", 1.8);
    voltage_map ("VDDC", 1.8);
    voltage_map ("VPB", 1.8);
    voltage_map ("VGND", 0);
    voltage_map ("VNB", 0);
    lu_table_template ("delay_plain") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
        index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284");
    }
    power_lut_template ("energy_plain") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
        index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284");
    }

    cell ("uvhold_sc__header_40") {
        area : 225.216;
        switch_cell_type : coarse_grain;
        cell_leakage_power : 0.0527318;
        leakage_power () {
            when : "!SLEEP";
            value : 0.00301978;
        }
        leakage_power () {
            when : "SLEEP";
            value : 0.102444;
        }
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
            switch_function : "SLEEP";
            pg_function : "VDDC";
        }
        pin ("SLEEP") {
            direction : input;
            switch_pin : true;
            related_power_pin : "VDDC";
            related_ground_pin : "VGND";
            capacitance : 0.00204795;
            rise_capacitance : 0.00204386;
            fall_capacitance : 0.00205203;
            max_transition : 1.5;
        }
        pin ("SLEEP_ACK") {
            direction : output;
            function : "SLEEP";
            related_power_pin : "VDDC";
            related_ground_pin : "VGND";
            power_down_function : "(!VDDC + VGND)";
            max_capacitance : 0.181284;
            max_transition : 2.61535;
            timing () {
                related_pin : "SLEEP";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("delay_plain") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284");
                    values ("0.603945, 0.610168, 0.626797, 0.671146, 0.789263, 1.10351, 1.93989", \
                            "0.608501, 0.61474, 0.631349, 0.675678, 0.793829, 1.10806, 1.94442", \
                            "0.618429, 0.624653, 0.641287, 0.685637, 0.803763, 1.11801, 1.95441", \
                            "0.631835, 0.638075, 0.654705, 0.699067, 0.817218, 1.1315, 1.96793", \
                            "0.646715, 0.652951, 0.669591, 0.713961, 0.832131, 1.14645, 1.98293", \
                            "0.656074, 0.662304, 0.678944, 0.723314, 0.841494, 1.15584, 1.99237", \
                            "0.6395, 0.64574, 0.6624, 0.70681, 0.82509, 1.13969, 1.97629");
                }
                rise_transition ("delay_plain") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284");
                    values ("0.677915, 0.687985, 0.714906, 0.78669, 0.976712, 1.434, 2.61494", \
                            "0.677938, 0.688022, 0.714872, 0.786686, 0.976713, 1.43401, 2.61496", \
                            "0.677932, 0.687954, 0.714898, 0.786675, 0.97671, 1.434, 2.61494", \
                            "0.677941, 0.688024, 0.714863, 0.786684, 0.976706, 1.434, 2.61495", \
                            "0.677945, 0.688008, 0.714852, 0.786662, 0.976704, 1.434, 2.61495", \
                            "0.67846, 0.688473, 0.715391, 0.787122, 0.97706, 1.43409, 2.61494", \
                            "0.67916, 0.68923, 0.71607, 0.7879, 0.97786, 1.43485, 2.61535");
                }
                cell_fall ("delay_plain") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284");
                    values ("0.181099, 0.183774, 0.191214, 0.21085, 0.263023, 0.401919, 0.770875", \
                            "0.187144, 0.189928, 0.197267, 0.216881, 0.269143, 0.407979, 0.776911", \
                            "0.201116, 0.203938, 0.211244, 0.230861, 0.283153, 0.421991, 0.790936", \
                            "0.231489, 0.234222, 0.241612, 0.261237, 0.313476, 0.452339, 0.821288", \
                            "0.284779, 0.287503, 0.294883, 0.31448, 0.366677, 0.505499, 0.874411", \
                            "0.371964, 0.374784, 0.382114, 0.401854, 0.454384, 0.593684, 0.962404", \
                            "0.52411, 0.5269, 0.53419, 0.55378, 0.60596, 0.74495, 1.11462");
                }
                fall_transition ("delay_plain") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284");
                    values ("0.304722, 0.30831, 0.317483, 0.342631, 0.409507, 0.588636, 1.06718", \
                            "0.304771, 0.308206, 0.317637, 0.342655, 0.409624, 0.588639, 1.06721", \
                            "0.304819, 0.308229, 0.31763, 0.342678, 0.409619, 0.588641, 1.06721", \
                            "0.304769, 0.308307, 0.31767, 0.342675, 0.409617, 0.588654, 1.06722", \
                            "0.305887, 0.309372, 0.318642, 0.343476, 0.409982, 0.588658, 1.06722", \
                            "0.308586, 0.312067, 0.321184, 0.345752, 0.411967, 0.59013, 1.06754", \
                            "0.31296, 0.31627, 0.32507, 0.34895, 0.41401, 0.5918, 1.06949");
                }
            }
            internal_power () {
                related_pin : "SLEEP";
                rise_power ("energy_plain") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284");
                    values ("0.0745906, 0.0746517, 0.0747927, 0.0751636, 0.0762122, 0.0790503, 0.0875801", \
                            "0.0743928, 0.0744474, 0.0745686, 0.0749814, 0.07602, 0.0788603, 0.0873303", \
                            "0.0742827, 0.0743377, 0.0744751, 0.0748387, 0.0758787, 0.0786978, 0.0871354", \
                            "0.0741783, 0.0742338, 0.0743719, 0.0747687, 0.0758132, 0.0786562, 0.0871098", \
                            "0.0741528, 0.0741836, 0.0743218, 0.0747211, 0.0757673, 0.0786275, 0.0870972", \
                            "0.0745348, 0.0745913, 0.0747326, 0.07511, 0.0761805, 0.0790446, 0.0875357", \
                            "0.0760388, 0.0760959, 0.0762377, 0.0766461, 0.0777, 0.0805931, 0.0891047");
                }
                fall_power ("energy_plain") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284");
                    values ("0.208476, 0.208579, 0.208458, 0.208682, 0.20845, 0.209051, 0.212533", \
                            "0.20871, 0.208805, 0.208744, 0.208452, 0.208256, 0.209077, 0.212378", \
                            "0.20835, 0.208417, 0.208376, 0.208128, 0.208095, 0.208939, 0.21217", \
                            "0.207915, 0.208019, 0.20798, 0.207816, 0.208155, 0.208784, 0.212111", \
                            "0.208131, 0.208253, 0.208198, 0.207993, 0.208235, 0.208813, 0.212205", \
                            "0.208444, 0.208565, 0.208549, 0.208361, 0.208711, 0.209389, 0.212876", \
                            "0.214244, 0.214182, 0.213941, 0.213167, 0.209965, 0.210958, 0.21431");
                }
            }
        }
    }
}
