/* uvhold_sc__fill_8 is left out, in a copy of lib/uvhold_sc__tt_025C_1v80.lib */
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

    cell ("uvhold_sc__inv_1") {
        area : 5.6304;
        cell_leakage_power : 0.00145633;
        leakage_power () {
            when : "!A";
            value : 0.000204885;
        }
        leakage_power () {
            when : "A";
            value : 0.00270777;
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
            capacitance : 0.00246576;
            rise_capacitance : 0.00251817;
            fall_capacitance : 0.00241336;
            max_transition : 1.5;
        }
        pin ("Y") {
            direction : output;
            function : "!A";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            power_down_function : "(!VPWR + VGND)";
            max_capacitance : 0.181284;
            max_transition : 1.91744;
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_plain") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284");
                    values ("0.024484, 0.031164, 0.048409, 0.092915, 0.210415, 0.5231, 1.35763", \
                            "0.030504, 0.037073, 0.054093, 0.09889, 0.216561, 0.529387, 1.36396", \
                            "0.044333, 0.050668, 0.067612, 0.112351, 0.230359, 0.543505, 1.37825", \
                            "0.068706, 0.078877, 0.099695, 0.144154, 0.262092, 0.575542, 1.41058", \
                            "0.108835, 0.125139, 0.158292, 0.217988, 0.336365, 0.649655, 1.48496", \
                            "0.175643, 0.2014, 0.254414, 0.349968, 0.508244, 0.821924, 1.65685", \
                            "0.29578, 0.33394, 0.41506, 0.5667, 0.81977, 1.22187, 2.05497");
                }
                rise_transition ("delay_plain") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284");
                    values ("0.021679, 0.030158, 0.053206, 0.115467, 0.282131, 0.727456, 1.91678", \
                            "0.021272, 0.029594, 0.052852, 0.11529, 0.282113, 0.727481, 1.91677", \
                            "0.02488, 0.032013, 0.053077, 0.115379, 0.282083, 0.727483, 1.91678", \
                            "0.039322, 0.045614, 0.061761, 0.116335, 0.282139, 0.727471, 1.91678", \
                            "0.063063, 0.073229, 0.094244, 0.138152, 0.284133, 0.727458, 1.91679", \
                            "0.103142, 0.120195, 0.153887, 0.213829, 0.332107, 0.72964, 1.91677", \
                            "0.16933, 0.19612, 0.25177, 0.3497, 0.50802, 0.82717, 1.91744");
                }
                cell_fall ("delay_plain") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284");
                    values ("0.01362, 0.016635, 0.023879, 0.043124, 0.094271, 0.230664, 0.594797", \
                            "0.018214, 0.021228, 0.028721, 0.048046, 0.099205, 0.235604, 0.599751", \
                            "0.024814, 0.029744, 0.039656, 0.059521, 0.110783, 0.247233, 0.611396", \
                            "0.032484, 0.040009, 0.055721, 0.084339, 0.137305, 0.273736, 0.637896", \
                            "0.037137, 0.049435, 0.074278, 0.119562, 0.195492, 0.334999, 0.698931", \
                            "0.028521, 0.047934, 0.087664, 0.159632, 0.279598, 0.473224, 0.840224", \
                            "-0.02066, 0.00969, 0.0723, 0.18661, 0.37738, 0.68218, 1.16637");
                }
                fall_transition ("delay_plain") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284");
                    values ("0.009761, 0.01221, 0.022123, 0.04689, 0.113682, 0.292984, 0.771921", \
                            "0.011054, 0.013767, 0.022278, 0.046667, 0.113744, 0.292962, 0.771921", \
                            "0.017798, 0.020144, 0.026305, 0.04801, 0.11371, 0.292985, 0.771928", \
                            "0.027653, 0.031704, 0.041291, 0.059945, 0.11589, 0.292979, 0.771923", \
                            "0.045969, 0.053266, 0.068117, 0.09524, 0.144609, 0.296682, 0.771901", \
                            "0.080173, 0.091807, 0.114883, 0.156755, 0.228477, 0.357963, 0.77607", \
                            "0.14347, 0.16168, 0.19851, 0.26437, 0.37442, 0.55674, 0.89965");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_plain") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284");
                    values ("0.00653078, 0.00653536, 0.00663806, 0.00686318, 0.00691067, 0.00691503, 0.00693896", \
                            "0.00612447, 0.00648275, 0.00651657, 0.00661761, 0.00673697, 0.00680659, 0.00683686", \
                            "0.00601344, 0.00630068, 0.0063121, 0.00642337, 0.00662842, 0.00677731, 0.00683735", \
                            "0.00639396, 0.00598686, 0.00610371, 0.00618479, 0.00642163, 0.00666764, 0.00681228", \
                            "0.00676948, 0.00675149, 0.00651551, 0.00619863, 0.00627786, 0.00648211, 0.00670863", \
                            "0.00735574, 0.00728475, 0.0071727, 0.00689298, 0.00627584, 0.00635073, 0.00655948", \
                            "0.00899432, 0.00880522, 0.00849443, 0.00808523, 0.00745425, 0.00660213, 0.00652492");
                }
                fall_power ("energy_plain") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284");
                    values ("-0.000717833, -0.000568505, -0.000574913, -0.000619603, -0.000624822, -0.000622547, -0.000615491", \
                            "-0.00105015, -0.000852681, -0.000808699, -0.000623004, -0.000607471, -0.000605109, -0.000602436", \
                            "-0.00109384, -0.00109067, -0.000918331, -0.000824325, -0.000708027, -0.000651408, -0.000628834", \
                            "-0.0012539, -0.00118421, -0.00104211, -0.00102249, -0.000821428, -0.000705296, -0.000652895", \
                            "-0.00119599, -0.00119617, -0.00114395, -0.000988192, -0.000991707, -0.000797017, -0.000693441", \
                            "-0.00069361, -0.000769198, -0.000870552, -0.000927007, -0.000845293, -0.000904072, -0.000760436", \
                            "0.000973132, 0.000753011, 0.000378238, -7.82388e-05, -0.000434922, -0.000562916, -0.000758041");
                }
            }
        }
    }

    cell ("uvhold_sc__lector_inv_1") {
        area : 11.2608;
        always_on : true;
        cell_leakage_power : 0.000136093;
        leakage_power () {
            when : "!A";
            value : 0.000150578;
        }
        leakage_power () {
            when : "A";
            value : 0.000121609;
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
            capacitance : 0.002507;
            rise_capacitance : 0.00250292;
            fall_capacitance : 0.00251109;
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
                    values ("0.171679, 0.189445, 0.218354, 0.271031, 0.384666, 0.642773, 1.16336", \
                            "0.197354, 0.214747, 0.242997, 0.294435, 0.406215, 0.662759, 1.18266", \
                            "0.288504, 0.30534, 0.332953, 0.384067, 0.49561, 0.751547, 1.27117", \
                            "0.55658, 0.57949, 0.62064, 0.69795, 0.84796, 1.12579, 1.64895", \
                            "1.85287, 1.90537, 1.99857, 2.16097, 2.44207, 2.91977, 3.72497", \
                            "12.5139, 12.6151, 12.7945, 13.1065, 13.6388, 14.5176, 15.9512", \
                            "93.425, 93.556, 93.793, 94.218, 94.97, 96.267, 98.493");
                }
                rise_transition ("delay_lector") {
                    index_1 ("0.01, 0.05, 0.25, 1.25, 10, 100, 800");
                    index_2 ("0.0005, 0.000925, 0.00171, 0.00316, 0.00585, 0.0108, 0.02");
                    values ("7.15807, 9.40639, 14.5565, 27.6414, 63.4651, 166.631, 497.127", \
                            "7.30747, 9.54683, 14.6709, 27.7066, 63.4816, 166.645, 497.154", \
                            "7.35955, 9.59168, 14.71, 27.7337, 63.4935, 166.652, 497.157", \
                            "7.388, 9.6767, 14.9258, 28.0968, 63.7399, 166.762, 497.222", \
                            "6.16569, 7.84312, 11.9834, 23.3667, 57.3264, 162.421, 497.545", \
                            "13.5656, 13.8523, 14.4258, 15.6617, 18.6581, 28.7838, 121.809", \
                            "98.303, 98.548, 99.001, 99.836, 101.392, 104.302, 110.101");
                }
                cell_fall ("delay_lector") {
                    index_1 ("0.01, 0.05, 0.25, 1.25, 10, 100, 800");
                    index_2 ("0.0005, 0.000925, 0.00171, 0.00316, 0.00585, 0.0108, 0.02");
                    values ("0.106343, 0.121174, 0.148831, 0.199953, 0.294836, 0.471038, 0.805047", \
                            "0.119397, 0.133987, 0.161292, 0.212221, 0.307103, 0.483452, 0.817571", \
                            "0.154169, 0.169035, 0.196986, 0.248618, 0.344016, 0.520862, 0.855577", \
                            "0.17713, 0.19584, 0.22978, 0.29098, 0.40105, 0.59692, 0.95098", \
                            "-0.49084, -0.43001, -0.3308, -0.17723, 0.04992, 0.38258, 0.90314", \
                            "-10.6249, -10.5027, -10.2861, -9.9098, -9.2671, -8.2211, -6.6253", \
                            "-91.397, -91.251, -90.979, -90.474, -89.546, -87.906, -85.106");
                }
                fall_transition ("delay_lector") {
                    index_1 ("0.01, 0.05, 0.25, 1.25, 10, 100, 800");
                    index_2 ("0.0005, 0.000925, 0.00171, 0.00316, 0.00585, 0.0108, 0.02");
                    values ("0.182187, 0.214856, 0.277078, 0.397018, 0.634849, 1.11328, 2.11885", \
                            "0.180698, 0.213513, 0.275487, 0.395218, 0.633535, 1.11296, 2.11893", \
                            "0.186721, 0.218886, 0.280175, 0.398883, 0.635524, 1.11358, 2.11861", \
                            "0.22238, 0.25559, 0.31794, 0.43678, 0.67045, 1.13882, 2.14003", \
                            "0.694, 0.71188, 0.75215, 0.84255, 1.04481, 1.47644, 2.4145", \
                            "10.7155, 10.4743, 10.0773, 9.4912, 8.7633, 8.0922, 7.7952", \
                            "95.634, 95.384, 94.921, 94.054, 92.403, 89.285, 83.888");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_lector") {
                    index_1 ("0.01, 0.05, 0.25, 1.25, 10, 100, 800");
                    index_2 ("0.0005, 0.000925, 0.00171, 0.00316, 0.00585, 0.0108, 0.02");
                    values ("0.0110877, 0.0111157, 0.0111533, 0.0112, 0.0112508, 0.0112989, 0.0113584", \
                            "0.0107532, 0.0107768, 0.0108025, 0.0108407, 0.010896, 0.0109521, 0.0110045", \
                            "0.0107018, 0.0107222, 0.0107518, 0.0107946, 0.0108418, 0.0108916, 0.0109495", \
                            "0.011268, 0.0112831, 0.0113113, 0.0113484, 0.0113888, 0.0114301, 0.0114762", \
                            "0.0222988, 0.0221756, 0.0219503, 0.0215581, 0.020927, 0.0200341, 0.0189354", \
                            "0.163487, 0.163085, 0.162365, 0.161088, 0.15884, 0.155147, 0.149468", \
                            "1.27575, 1.27525, 1.27435, 1.2727, 1.26969, 1.26431, 1.25482");
                }
                fall_power ("energy_lector") {
                    index_1 ("0.01, 0.05, 0.25, 1.25, 10, 100, 800");
                    index_2 ("0.0005, 0.000925, 0.00171, 0.00316, 0.00585, 0.0108, 0.02");
                    values ("0.00262233, 0.0026066, 0.00264618, 0.00271587, 0.00272259, 0.00280114, 0.00287338", \
                            "0.00235551, 0.00234462, 0.00237811, 0.00242632, 0.00246991, 0.00255917, 0.00262692", \
                            "0.00201233, 0.00199138, 0.0020238, 0.00208075, 0.0021078, 0.00216468, 0.00223452", \
                            "0.00322273, 0.00321842, 0.00321105, 0.00318192, 0.00291746, 0.00270751, 0.00276354", \
                            "0.0141149, 0.013957, 0.0137068, 0.0133336, 0.0127924, 0.0120392, 0.0110859", \
                            "0.154125, 0.153396, 0.152096, 0.149845, 0.146161, 0.14079, 0.133945", \
                            "1.26647, 1.26562, 1.26405, 1.26118, 1.25594, 1.24653, 1.22989");
                }
            }
        }
    }
}
