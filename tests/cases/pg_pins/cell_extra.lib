/* uvhold_sc__fill_16 is added, a cell with no folder, in a copy of lib/uvhold_sc__ss_100C_1v60.lib */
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
    lu_table_template ("delay_lector") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.05, 0.25, 1.25, 10, 100, 800");
        index_2 ("0.0005, 0.000925, 0.00171, 0.00316, 0.00585, 0.0108, 0.02");
    }
    power_lut_template ("energy_lector") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.05, 0.25, 1.25, 10, 100, 800");
        index_2 ("0.0005, 0.000925, 0.00171, 0.00316, 0.00585, 0.0108, 0.02");
    }

    cell ("uvhold_sc__tap_1") {
        area : 1.8768;
        dont_use : true;
        dont_touch : true;
        pg_pin ("VDDC") {
            pg_type : "backup_power";
            voltage_name : "VDDC";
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
            pg_type : "primary_power";
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
    }

    cell ("uvhold_sc__fill_1") {
        area : 1.8768;
        dont_use : true;
        dont_touch : true;
        pg_pin ("VDDC") {
            pg_type : "backup_power";
            voltage_name : "VDDC";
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
            pg_type : "primary_power";
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
    }

    cell ("uvhold_sc__fill_2") {
        area : 3.7536;
        dont_use : true;
        dont_touch : true;
        pg_pin ("VDDC") {
            pg_type : "backup_power";
            voltage_name : "VDDC";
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
            pg_type : "primary_power";
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
    }

    cell ("uvhold_sc__fill_4") {
        area : 7.5072;
        dont_use : true;
        dont_touch : true;
        pg_pin ("VDDC") {
            pg_type : "backup_power";
            voltage_name : "VDDC";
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
            pg_type : "primary_power";
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
    }

    cell ("uvhold_sc__fill_8") {
        area : 15.0144;
        dont_use : true;
        dont_touch : true;
        pg_pin ("VDDC") {
            pg_type : "backup_power";
            voltage_name : "VDDC";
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
            pg_type : "primary_power";
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
    }

    cell ("uvhold_sc__fill_16") {
        area : 30.0288;
        dont_use : true;
        dont_touch : true;
        pg_pin ("VDDC") {
            pg_type : "backup_power";
            voltage_name : "VDDC";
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
            pg_type : "primary_power";
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
    }

    cell ("uvhold_sc__inv_1") {
        area : 5.6304;
        cell_leakage_power : 0.00519211;
        leakage_power () {
            when : "!A";
            value : 0.00657791;
        }
        leakage_power () {
            when : "A";
            value : 0.0038063;
        }
        pg_pin ("VDDC") {
            pg_type : "backup_power";
            voltage_name : "VDDC";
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
            pg_type : "primary_power";
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        pin ("A") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.00239706;
            rise_capacitance : 0.00240659;
            fall_capacitance : 0.00238752;
            max_transition : 1.5;
        }
        pin ("Y") {
            direction : output;
            function : "!A";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            power_down_function : "(!VPWR + VGND)";
            max_capacitance : 0.181284;
            max_transition : 2.61927;
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_plain") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284");
                    values ("0.034557, 0.043652, 0.067267, 0.12857, 0.290859, 0.723429, 1.87818", \
                            "0.040629, 0.049785, 0.073424, 0.135033, 0.297565, 0.73025, 1.88504", \
                            "0.055072, 0.064085, 0.087676, 0.149586, 0.312565, 0.745526, 1.90044", \
                            "0.086928, 0.097966, 0.121749, 0.183447, 0.346727, 0.780133, 1.93531", \
                            "0.140237, 0.15877, 0.195852, 0.263107, 0.426122, 0.859851, 2.01544", \
                            "0.226343, 0.257911, 0.32086, 0.430374, 0.611024, 1.04436, 2.20023", \
                            "0.36658, 0.41882, 0.52463, 0.70982, 1.00231, 1.47189, 2.62706");
                }
                rise_transition ("delay_plain") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284");
                    values ("0.030074, 0.042099, 0.073819, 0.158953, 0.386672, 0.994931, 2.61926", \
                            "0.030356, 0.041766, 0.073633, 0.158849, 0.386626, 0.994928, 2.61927", \
                            "0.030807, 0.041898, 0.073553, 0.158863, 0.386626, 0.994935, 2.61927", \
                            "0.04244, 0.050528, 0.076599, 0.158958, 0.386675, 0.994921, 2.61927", \
                            "0.071871, 0.082699, 0.104567, 0.168746, 0.386661, 0.994939, 2.61926", \
                            "0.124467, 0.141797, 0.176113, 0.239143, 0.40882, 0.99493, 2.61926", \
                            "0.21391, 0.24437, 0.30304, 0.40249, 0.56818, 1.03504, 2.61926");
                }
                cell_fall ("delay_plain") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284");
                    values ("0.019781, 0.023994, 0.035132, 0.064346, 0.142079, 0.349466, 0.903177", \
                            "0.024981, 0.029453, 0.040671, 0.069999, 0.147778, 0.355184, 0.908911", \
                            "0.036255, 0.041833, 0.053459, 0.082991, 0.160893, 0.368366, 0.922113", \
                            "0.053063, 0.061764, 0.079638, 0.112651, 0.19067, 0.398224, 0.952018", \
                            "0.075047, 0.089534, 0.118681, 0.171082, 0.259529, 0.466994, 1.02077", \
                            "0.098985, 0.123022, 0.171237, 0.256737, 0.396744, 0.626204, 1.17947", \
                            "0.10891, 0.14902, 0.22968, 0.37145, 0.59968, 0.956, 1.54675");
                }
                fall_transition ("delay_plain") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284");
                    values ("0.014846, 0.019612, 0.033457, 0.072119, 0.175698, 0.452094, 1.19049", \
                            "0.014146, 0.019868, 0.034012, 0.072364, 0.17565, 0.45213, 1.19049", \
                            "0.019018, 0.022584, 0.035303, 0.072337, 0.175697, 0.452127, 1.19049", \
                            "0.031801, 0.036784, 0.047616, 0.077253, 0.175654, 0.45213, 1.19047", \
                            "0.053607, 0.061772, 0.078439, 0.109896, 0.187719, 0.452108, 1.19049", \
                            "0.095631, 0.108416, 0.13405, 0.181095, 0.26462, 0.47544, 1.19048", \
                            "0.1737, 0.19508, 0.2368, 0.30972, 0.4334, 0.6461, 1.22899");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_plain") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284");
                    values ("0.00544231, 0.00533172, 0.00537927, 0.00550316, 0.00551671, 0.00551778, 0.00552952", \
                            "0.00514479, 0.00525318, 0.00528136, 0.00534405, 0.0054306, 0.00544085, 0.00545521", \
                            "0.00500817, 0.00511862, 0.00514004, 0.00524491, 0.00539739, 0.00544708, 0.00547615", \
                            "0.00479091, 0.00487472, 0.00503776, 0.0051111, 0.00527141, 0.00540572, 0.00546905", \
                            "0.00531223, 0.00522779, 0.00487855, 0.00499408, 0.00512408, 0.00529571, 0.00542069", \
                            "0.00550275, 0.00548908, 0.00545862, 0.0049307, 0.00500836, 0.00515301, 0.00532959", \
                            "0.00600025, 0.00594323, 0.00584956, 0.00572712, 0.00506073, 0.00507971, 0.00521215");
                }
                fall_power ("energy_plain") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284");
                    values ("-0.000392655, -0.000344069, -0.000322408, -0.000352702, -0.000350178, -0.000363097, -0.00037361", \
                            "-0.000695261, -0.000549361, -0.00045804, -0.000425406, -0.000382204, -0.000366241, -0.000363111", \
                            "-0.000853866, -0.000676089, -0.000570901, -0.000487571, -0.000417725, -0.000390109, -0.000377969", \
                            "-0.000844566, -0.00075795, -0.000818469, -0.000640841, -0.000495354, -0.000424069, -0.000392495", \
                            "-0.000892544, -0.000860973, -0.00076833, -0.000757347, -0.000604447, -0.000478336, -0.000415628", \
                            "-0.000783636, -0.000789788, -0.000778888, -0.000703353, -0.000716912, -0.000580005, -0.000462823", \
                            "-0.000275289, -0.000336158, -0.000433944, -0.000529762, -0.00053974, -0.000666554, -0.000522699");
                }
            }
        }
    }

    cell ("uvhold_sc__lector_inv_1") {
        area : 11.2608;
        always_on : true;
        cell_leakage_power : 0.00647724;
        leakage_power () {
            when : "!A";
            value : 0.00686569;
        }
        leakage_power () {
            when : "A";
            value : 0.00608879;
        }
        pg_pin ("VDDC") {
            pg_type : "backup_power";
            voltage_name : "VDDC";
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
            pg_type : "primary_power";
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        pin ("A") {
            direction : input;
            related_power_pin : "VDDC";
            related_ground_pin : "VGND";
            capacitance : 0.00245083;
            rise_capacitance : 0.00245554;
            fall_capacitance : 0.00244612;
            max_transition : 800;
        }
        pin ("Y") {
            direction : output;
            function : "!A";
            related_power_pin : "VDDC";
            related_ground_pin : "VGND";
            power_down_function : "(!VDDC + VGND)";
            max_capacitance : 0.02;
            max_transition : 2508;
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_lector") {
                    index_1 ("0.01, 0.05, 0.25, 1.25, 10, 100, 800");
                    index_2 ("0.0005, 0.000925, 0.00171, 0.00316, 0.00585, 0.0108, 0.02");
                    values ("0.246214, 0.272669, 0.316016, 0.392606, 0.551084, 0.915447, 1.6945", \
                            "0.278862, 0.304965, 0.347221, 0.422019, 0.57753, 0.938603, 1.71582", \
                            "0.385926, 0.411383, 0.452639, 0.525996, 0.679765, 1.0388, 1.81485", \
                            "0.72947, 0.75886, 0.80894, 0.89968, 1.0776, 1.4507, 2.22508", \
                            "2.06037, 2.13567, 2.26967, 2.50377, 2.90747, 3.58527, 4.71117", \
                            "10.3445, 10.5265, 10.8433, 11.3798, 12.2666, 13.688, 15.9567", \
                            "66.39, 66.75, 67.381, 68.455, 70.246, 73.135, 77.731");
                }
                rise_transition ("delay_lector") {
                    index_1 ("0.01, 0.05, 0.25, 1.25, 10, 100, 800");
                    index_2 ("0.0005, 0.000925, 0.00171, 0.00316, 0.00585, 0.0108, 0.02");
                    values ("1.61023, 2.06534, 3.09945, 5.84307, 14.3001, 41.294, 130.015", \
                            "1.71267, 2.16521, 3.19398, 5.92123, 14.3383, 41.3015, 130.016", \
                            "1.78005, 2.22812, 3.25051, 5.96685, 14.3648, 41.311, 130.033", \
                            "1.8676, 2.31645, 3.36349, 6.15787, 14.6335, 41.4414, 130.07", \
                            "2.48957, 3.02785, 4.19495, 6.85582, 14.3779, 39.5075, 129.243", \
                            "5.0434, 5.3829, 5.9904, 7.0838, 9.1445, 13.5298, 28.6785", \
                            "24.894, 25.432, 26.386, 28.017, 30.723, 35.093, 42.308");
                }
                cell_fall ("delay_lector") {
                    index_1 ("0.01, 0.05, 0.25, 1.25, 10, 100, 800");
                    index_2 ("0.0005, 0.000925, 0.00171, 0.00316, 0.00585, 0.0108, 0.02");
                    values ("0.193018, 0.219578, 0.268753, 0.35959, 0.528921, 0.845991, 1.4527", \
                            "0.207044, 0.233444, 0.282506, 0.373361, 0.542913, 0.860263, 1.46711", \
                            "0.265359, 0.29125, 0.339666, 0.430166, 0.599839, 0.917677, 1.52508", \
                            "0.38477, 0.41417, 0.46857, 0.56855, 0.75156, 1.08326, 1.7007", \
                            "0.34536, 0.41533, 0.53117, 0.71715, 1.01628, 1.50238, 2.32207", \
                            "-5.3336, -5.0992, -4.7076, -4.0816, -3.1239, -1.7308, 0.25", \
                            "-58.567, -58.016, -57.064, -55.48, -52.954, -49.138, -43.553");
                }
                fall_transition ("delay_lector") {
                    index_1 ("0.01, 0.05, 0.25, 1.25, 10, 100, 800");
                    index_2 ("0.0005, 0.000925, 0.00171, 0.00316, 0.00585, 0.0108, 0.02");
                    values ("0.347296, 0.408996, 0.527526, 0.760574, 1.24006, 2.27171, 4.69071", \
                            "0.344561, 0.406262, 0.524788, 0.758084, 1.23888, 2.27149, 4.69101", \
                            "0.347403, 0.408256, 0.525319, 0.756937, 1.23663, 2.27038, 4.69097", \
                            "0.38458, 0.44588, 0.563, 0.79231, 1.26351, 2.29301, 4.70807", \
                            "0.76334, 0.8289, 0.95305, 1.19107, 1.6612, 2.65508, 5.0102", \
                            "3.7788, 3.8873, 4.0897, 4.4516, 5.0642, 6.0436, 7.6789", \
                            "22.95, 22.88, 22.81, 22.888, 23.525, 25.304, 28.687");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_lector") {
                    index_1 ("0.01, 0.05, 0.25, 1.25, 10, 100, 800");
                    index_2 ("0.0005, 0.000925, 0.00171, 0.00316, 0.00585, 0.0108, 0.02");
                    values ("0.00903953, 0.00906582, 0.00910883, 0.00916739, 0.00925434, 0.00933545, 0.00941377", \
                            "0.00874607, 0.0087765, 0.00881728, 0.00887216, 0.0089501, 0.00902723, 0.00910825", \
                            "0.00861451, 0.00863254, 0.00867669, 0.00873172, 0.00880624, 0.00888571, 0.00896372", \
                            "0.00872118, 0.00874998, 0.00878857, 0.00884773, 0.00891996, 0.00899507, 0.0090708", \
                            "0.0123994, 0.012299, 0.012119, 0.011914, 0.0118097, 0.0116711, 0.0115158", \
                            "0.0663937, 0.066154, 0.0657321, 0.0650087, 0.0638073, 0.0619086, 0.0588681", \
                            "0.503232, 0.502825, 0.502088, 0.500782, 0.498502, 0.494657, 0.488321");
                }
                fall_power ("energy_lector") {
                    index_1 ("0.01, 0.05, 0.25, 1.25, 10, 100, 800");
                    index_2 ("0.0005, 0.000925, 0.00171, 0.00316, 0.00585, 0.0108, 0.02");
                    values ("0.00240623, 0.00246021, 0.00244609, 0.00247372, 0.00253591, 0.00261479, 0.00269581", \
                            "0.00216904, 0.00219543, 0.00222371, 0.00225862, 0.00231978, 0.00239368, 0.00246817", \
                            "0.00186094, 0.00187529, 0.00190538, 0.00195293, 0.00200753, 0.002073, 0.00215268", \
                            "0.00241037, 0.00237127, 0.00225297, 0.00202572, 0.00207948, 0.00214771, 0.00222405", \
                            "0.00640036, 0.0063579, 0.00628849, 0.00618156, 0.00602933, 0.00583097, 0.00536656", \
                            "0.0603808, 0.0601122, 0.0596537, 0.0589038, 0.0577317, 0.0559895, 0.0534321", \
                            "0.497191, 0.496693, 0.495796, 0.494208, 0.491469, 0.486995, 0.480066");
                }
            }
        }
    }
}
