/* Test case of tests/test_views.tcl: written by char/char.tcl from the header's schematic netlist with a stand-in area, not a view of the library. */
library ("uvhold_sc__ss_100C_1v60") {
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
    nom_voltage : 1.6;
    nom_temperature : 100;
    operating_conditions ("ss_100C_1v60") {
        process : 1;
        voltage : 1.6;
        temperature : 100;
    }
    default_operating_conditions : "ss_100C_1v60";
    voltage_map ("VPWR", 1.6);
    voltage_map ("VDDC", 1.6);
    voltage_map ("VPB", 1.6);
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
        cell_leakage_power : 0.0315304;
        leakage_power () {
            when : "!SLEEP";
            value : 0.00579528;
        }
        leakage_power () {
            when : "SLEEP";
            value : 0.0572656;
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
            capacitance : 0.00200497;
            rise_capacitance : 0.00200208;
            fall_capacitance : 0.00200786;
            max_transition : 1.5;
        }
        pin ("SLEEP_ACK") {
            direction : output;
            function : "SLEEP";
            related_power_pin : "VDDC";
            related_ground_pin : "VGND";
            power_down_function : "(!VDDC + VGND)";
            max_capacitance : 0.181284;
            max_transition : 3.5695;
            timing () {
                related_pin : "SLEEP";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("delay_plain") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284");
                    values ("0.809075, 0.817675, 0.84063, 0.901857, 1.06499, 1.4992, 2.65572", \
                            "0.814571, 0.823169, 0.84612, 0.907341, 1.07045, 1.50467, 2.66117", \
                            "0.826854, 0.835452, 0.858413, 0.919633, 1.08275, 1.51697, 2.67348", \
                            "0.850458, 0.859068, 0.882018, 0.943248, 1.10639, 1.54064, 2.69717", \
                            "0.884401, 0.893001, 0.915961, 0.977211, 1.14037, 1.57466, 2.73125", \
                            "0.929584, 0.938194, 0.961154, 1.0224, 1.18559, 1.61992, 2.77656", \
                            "0.97852, 0.98714, 1.01013, 1.07148, 1.2349, 1.66923, 2.82586");
                }
                rise_transition ("delay_plain") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284");
                    values ("0.88139, 0.894174, 0.92828, 1.01955, 1.26381, 1.91569, 3.56947", \
                            "0.881387, 0.894132, 0.928274, 1.01956, 1.26381, 1.91569, 3.56944", \
                            "0.88137, 0.894165, 0.928267, 1.01956, 1.2638, 1.91569, 3.56943", \
                            "0.881397, 0.894152, 0.928289, 1.01953, 1.26382, 1.91569, 3.56944", \
                            "0.881402, 0.894165, 0.928287, 1.01953, 1.26382, 1.91569, 3.56944", \
                            "0.8817, 0.89443, 0.92854, 1.01971, 1.26383, 1.91569, 3.56945", \
                            "0.88313, 0.89589, 0.92997, 1.02112, 1.26518, 1.91658, 3.5695");
                }
                cell_fall ("delay_plain") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284");
                    values ("0.271057, 0.275255, 0.286501, 0.316424, 0.396086, 0.607877, 1.17053", \
                            "0.277217, 0.281419, 0.292616, 0.322544, 0.402217, 0.613986, 1.17667", \
                            "0.291721, 0.295942, 0.307145, 0.337073, 0.416748, 0.62852, 1.19119", \
                            "0.32594, 0.330194, 0.341433, 0.371365, 0.451045, 0.662845, 1.22551", \
                            "0.39397, 0.398151, 0.40935, 0.439293, 0.519, 0.730821, 1.29352", \
                            "0.507134, 0.511324, 0.522614, 0.552824, 0.632444, 0.844084, 1.40665", \
                            "0.69095, 0.69507, 0.70637, 0.73638, 0.81633, 1.02892, 1.59206");
                }
                fall_transition ("delay_plain") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284");
                    values ("0.461733, 0.467096, 0.481568, 0.520107, 0.623165, 0.898834, 1.6361", \
                            "0.461752, 0.467134, 0.481555, 0.520123, 0.623154, 0.898827, 1.63611", \
                            "0.461756, 0.467152, 0.481586, 0.520125, 0.623196, 0.898833, 1.63611", \
                            "0.461761, 0.467128, 0.481568, 0.520101, 0.623195, 0.898838, 1.6361", \
                            "0.461877, 0.467268, 0.481658, 0.520153, 0.623184, 0.898835, 1.63612", \
                            "0.46484, 0.47015, 0.48439, 0.52255, 0.62493, 0.89948, 1.6361", \
                            "0.46932, 0.47453, 0.48853, 0.52634, 0.62831, 0.9026, 1.63802");
                }
            }
            internal_power () {
                related_pin : "SLEEP";
                rise_power ("energy_plain") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284");
                    values ("0.0591132, 0.0591137, 0.0591557, 0.059313, 0.0597844, 0.0613031, 0.0656034", \
                            "0.0589066, 0.0589329, 0.0589728, 0.0591224, 0.059616, 0.0611018, 0.0653997", \
                            "0.0588458, 0.0588551, 0.0589056, 0.0590459, 0.0595189, 0.0609851, 0.0652527", \
                            "0.0586548, 0.0586828, 0.0587359, 0.0588722, 0.0593444, 0.0608253, 0.0651025", \
                            "0.0586054, 0.058614, 0.0586677, 0.0587982, 0.0592772, 0.060752, 0.0650262", \
                            "0.0586565, 0.0586847, 0.0587219, 0.0588741, 0.0593477, 0.0608395, 0.0651268", \
                            "0.0591073, 0.0591166, 0.0591745, 0.0593152, 0.0597959, 0.0612955, 0.065602");
                }
                fall_power ("energy_plain") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284");
                    values ("0.162564, 0.162491, 0.162437, 0.162232, 0.16215, 0.162145, 0.163452", \
                            "0.162382, 0.162317, 0.162228, 0.162229, 0.161968, 0.162095, 0.163298", \
                            "0.162301, 0.162235, 0.162161, 0.162163, 0.161871, 0.161947, 0.163154", \
                            "0.162182, 0.16213, 0.162043, 0.161828, 0.161763, 0.161765, 0.163068", \
                            "0.162029, 0.161976, 0.162105, 0.161917, 0.161833, 0.161799, 0.163035", \
                            "0.162144, 0.162089, 0.162014, 0.162038, 0.161788, 0.161938, 0.163175", \
                            "0.162519, 0.162466, 0.162389, 0.162249, 0.16223, 0.162295, 0.163641");
                }
            }
        }
    }
}
