/* Stand-in written library of the check-specify tests: the committed samples
   libs/tt_025C_1v80_1v20 of clkbufkapwr_1 and isobufsrc_4 in one library. */
library ("gridrail__tt_025C_1v80_1v20") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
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
    nom_process : 1;
    nom_temperature : 25;
    nom_voltage : 1.8;
    default_operating_conditions : "tt_025C_1v80_1v20";
    operating_conditions ("tt_025C_1v80_1v20") {
        process : 1;
        temperature : 25;
        voltage : 1.8;
        tree_type : "balanced_tree";
    }
    voltage_map ("VPWR", 1.8);
    voltage_map ("VGND", 0);
    voltage_map ("VPB", 1.8);
    voltage_map ("VNB", 0);
    voltage_map ("LOWLVPWR", 1.2);
    voltage_map ("VPWRIN", 1.2);
    voltage_map ("KAPWR", 1.8);
    lu_table_template ("del_1_8_7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8");
        index_2 ("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("del_1_9_7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9");
        index_2 ("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("del_1_9_9") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9");
        index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9");
    }
    lu_table_template ("del_1_13_12") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13");
        index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12");
    }
    lu_table_template ("driver_waveform_template") {
        variable_1 : "input_net_transition";
        variable_2 : "normalized_voltage";
        index_1 ("1, 2");
        index_2 ("1, 2");
    }
    normalized_driver_waveform ("driver_waveform_template") {
        driver_waveform_name : "ramp";
        index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.5, 0.6507428, 1.5");
        index_2 ("0, 0.5, 1");
        values ("0, 0.0083333, 0.0166667", \
                "0, 0.0192088, 0.0384176", \
                "0, 0.0442774, 0.0885549", \
                "0, 0.1020621, 0.2041242", \
                "0, 0.235259, 0.470518", \
                "0, 0.4166667, 0.8333333", \
                "0, 0.5422857, 1.0845714", \
                "0, 1.25, 2.5");
    }

    cell ("sky130_fd_sc_hd__lpflow_clkbufkapwr_1") {
        area : 3.7536;
        cell_footprint : "sky130_fd_sc_hd__clkbufkapwr";
        always_on : true;
        driver_waveform_rise : "ramp";
        driver_waveform_fall : "ramp";
        pg_pin ("KAPWR") {
            pg_type : "backup_power";
            voltage_name : "KAPWR";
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
            voltage_name : "KAPWR";
            physical_connection : "device_layer";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
            std_cell_main_rail : true;
        }
        pin ("A") {
            direction : "input";
            related_power_pin : "KAPWR";
            related_ground_pin : "VGND";
            capacitance : 0.0016405;
            rise_capacitance : 0.0016405;
            fall_capacitance : 0.0016406;
            max_transition : 1.5;
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
            power_down_function : "(!KAPWR+VGND)";
            related_power_pin : "KAPWR";
            related_ground_pin : "VGND";
            max_capacitance : 0.13093;
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_fall ("del_1_8_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.0753715, 1.5");
                    index_2 ("0.0005, 0.0012647, 0.0031989, 0.0080911, 0.0204652, 0.0517641, 0.13093");
                    values ("0.0446095, 0.0499911, 0.0604462, 0.0822713, 0.1339914, 0.2638311, 0.5920476", \
                            "0.0499047, 0.0552498, 0.065687, 0.0875217, 0.1392511, 0.2690975, 0.5973203", \
                            "0.0633942, 0.0686866, 0.0791197, 0.1010129, 0.1527928, 0.2826672, 0.6109138", \
                            "0.0922779, 0.097912, 0.1088374, 0.1310492, 0.1829379, 0.3128555, 0.6411217", \
                            "0.1396026, 0.1465107, 0.1587237, 0.1823341, 0.2353333, 0.365331, 0.6935483", \
                            "0.2153749, 0.2245871, 0.2400895, 0.266305, 0.3201652, 0.4509164, 0.7795553", \
                            "0.2837927, 0.2947212, 0.3130773, 0.342596, 0.3979534, 0.5284872, 0.8577572", \
                            "0.3440809, 0.3562931, 0.3768668, 0.4094726, 0.4667035, 0.5973226, 0.9262195");
                }
                cell_rise ("del_1_9_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2 ("0.0005, 0.0012647, 0.0031989, 0.0080911, 0.0204652, 0.0517641, 0.13093");
                    values ("0.0348491, 0.0432144, 0.0624774, 0.1085786, 0.2233896, 0.5131858, 1.246058", \
                            "0.0394089, 0.0476296, 0.066804, 0.113048, 0.2280023, 0.5178522, 1.250757", \
                            "0.0489317, 0.0570139, 0.0760717, 0.1224614, 0.2376838, 0.5276849, 1.260636", \
                            "0.0619772, 0.0701819, 0.0893168, 0.1358605, 0.2512674, 0.5414722, 1.274524", \
                            "0.0767913, 0.0854776, 0.1045936, 0.151043, 0.2668933, 0.5572447, 1.290423", \
                            "0.083525, 0.0931459, 0.112646, 0.158896, 0.2746539, 0.565368, 1.298608", \
                            "0.0849396, 0.0956498, 0.1158342, 0.1620112, 0.2776177, 0.5685692, 1.301827", \
                            "0.0779295, 0.0909197, 0.1134471, 0.1599431, 0.2752965, 0.5660975, 1.299761", \
                            "0.063096, 0.0780098, 0.1032153, 0.1507125, 0.265976, 0.5566793, 1.290567");
                }
                fall_transition ("del_1_8_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.0753715, 1.5");
                    index_2 ("0.0005, 0.0012647, 0.0031989, 0.0080911, 0.0204652, 0.0517641, 0.13093");
                    values ("0.00934, 0.0136205, 0.0237945, 0.0493587, 0.1161131, 0.2874813, 0.7214604", \
                            "0.0093516, 0.0136324, 0.0238048, 0.0493625, 0.116113, 0.2874812, 0.7214601", \
                            "0.0094024, 0.0137017, 0.0238567, 0.0493759, 0.1161143, 0.2874811, 0.7214604", \
                            "0.0110216, 0.0151813, 0.0249596, 0.0498165, 0.1161762, 0.2874817, 0.7214603", \
                            "0.015458, 0.0194282, 0.0285559, 0.052705, 0.1178296, 0.2877502, 0.7214597", \
                            "0.0228459, 0.0276852, 0.0366192, 0.058179, 0.1202917, 0.289718, 0.7222397", \
                            "0.0288186, 0.034514, 0.044382, 0.0647385, 0.1232815, 0.290336, 0.723423", \
                            "0.0336381, 0.0399918, 0.0508112, 0.0710758, 0.1267503, 0.2911227, 0.7242235");
                }
                rise_transition ("del_1_9_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2 ("0.0005, 0.0012647, 0.0031989, 0.0080911, 0.0204652, 0.0517641, 0.13093");
                    values ("0.0135822, 0.0234644, 0.0489019, 0.1134978, 0.27688, 0.6901038, 1.735275", \
                            "0.0135971, 0.0234741, 0.0489035, 0.1134981, 0.2768798, 0.6901036, 1.735275", \
                            "0.013991, 0.0236343, 0.048923, 0.1134979, 0.2768802, 0.6901038, 1.735275", \
                            "0.0150838, 0.0244995, 0.0495712, 0.1137576, 0.2768802, 0.6901036, 1.735275", \
                            "0.0179954, 0.0264573, 0.0502861, 0.1143079, 0.2773904, 0.6901038, 1.735275", \
                            "0.0215556, 0.0293046, 0.0515845, 0.114552, 0.2778006, 0.6905003, 1.735275", \
                            "0.0248199, 0.0323772, 0.0532718, 0.1149651, 0.2779051, 0.6907897, 1.735282", \
                            "0.0312139, 0.0392894, 0.0582211, 0.1165236, 0.278258, 0.6912531, 1.735759", \
                            "0.0366707, 0.0455152, 0.0638621, 0.1189066, 0.2788938, 0.6914709, 1.736069");
                }
            }
        }
    }

    cell ("sky130_fd_sc_hd__lpflow_isobufsrc_4") {
        area : 13.7632;
        cell_footprint : "sky130_fd_sc_hd__isobufsrc";
        is_isolation_cell : true;
        driver_waveform_rise : "ramp";
        driver_waveform_fall : "ramp";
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
            std_cell_main_rail : true;
        }
        pin ("A") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.0020563;
            rise_capacitance : 0.0020563;
            fall_capacitance : 0.0020564;
            max_transition : 1.5;
            isolation_cell_data_pin : true;
        }
        pin ("SLEEP") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.0081234;
            rise_capacitance : 0.0080996;
            fall_capacitance : 0.0081471;
            max_transition : 1.5;
            isolation_cell_enable_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "(A&!SLEEP)";
            power_down_function : "(!VPWR+VGND)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_capacitance : 0.254527;
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_fall ("del_1_9_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.650743, 1.0753715, 1.5");
                    index_2 ("0.0005, 0.0014128, 0.0039923, 0.0112811, 0.0318771, 0.0900753, 0.254527");
                    values ("0.0945012, 0.0971693, 0.103406, 0.1161813, 0.1408328, 0.1933284, 0.326849", \
                            "0.0998915, 0.1025582, 0.108796, 0.1215817, 0.1462506, 0.1987588, 0.3322747", \
                            "0.1131629, 0.1158208, 0.1220403, 0.1348032, 0.1594701, 0.2119921, 0.345523", \
                            "0.1450455, 0.1476954, 0.1538904, 0.1666125, 0.1912885, 0.243857, 0.3774272", \
                            "0.1822004, 0.1848383, 0.1910087, 0.203719, 0.2284604, 0.2811265, 0.4147502", \
                            "0.2166006, 0.2194482, 0.2260465, 0.2393497, 0.264493, 0.3173609, 0.4510178", \
                            "0.3390656, 0.3427288, 0.3512509, 0.3683509, 0.3986597, 0.4554196, 0.5901999", \
                            "0.4469685, 0.4512541, 0.4612695, 0.4815221, 0.5171661, 0.5789822, 0.7153917", \
                            "0.5384299, 0.5431646, 0.5542885, 0.5769209, 0.6169019, 0.6839081, 0.8223525");
                }
                cell_rise ("del_1_9_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2 ("0.0005, 0.0014128, 0.0039923, 0.0112811, 0.0318771, 0.0900753, 0.254527");
                    values ("0.0669446, 0.0711032, 0.0822171, 0.1119441, 0.1925757, 0.4146651, 1.037322", \
                            "0.071755, 0.0759134, 0.0870245, 0.1167226, 0.1973196, 0.419463, 1.042163", \
                            "0.0830351, 0.0871785, 0.0982325, 0.127741, 0.2081113, 0.430397, 1.053339", \
                            "0.1072468, 0.1113333, 0.1222045, 0.1513571, 0.2314112, 0.4538648, 1.077281", \
                            "0.1426349, 0.1469764, 0.1581315, 0.1871533, 0.2667698, 0.4889363, 1.112691", \
                            "0.1672755, 0.1720723, 0.1838329, 0.213005, 0.2921667, 0.514097, 1.137823", \
                            "0.1833559, 0.1886773, 0.2012903, 0.2309226, 0.3097225, 0.5314107, 1.154986", \
                            "0.2032413, 0.209596, 0.2243544, 0.2559806, 0.3343871, 0.5552121, 1.178601", \
                            "0.2097317, 0.2168953, 0.2335061, 0.2678361, 0.3464903, 0.566529, 1.189598");
                }
                fall_transition ("del_1_9_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.650743, 1.0753715, 1.5");
                    index_2 ("0.0005, 0.0014128, 0.0039923, 0.0112811, 0.0318771, 0.0900753, 0.254527");
                    values ("0.0191838, 0.0206147, 0.0240464, 0.0320516, 0.0524281, 0.1091715, 0.2781855", \
                            "0.0191847, 0.0206152, 0.0240465, 0.0320501, 0.0524288, 0.109174, 0.27819", \
                            "0.0191848, 0.020617, 0.0240545, 0.0320648, 0.0524364, 0.1091754, 0.2781901", \
                            "0.0191998, 0.0206422, 0.0241068, 0.0321572, 0.0524966, 0.1091885, 0.2781928", \
                            "0.0196174, 0.0210463, 0.0244963, 0.0325007, 0.052694, 0.1092458, 0.2781972", \
                            "0.0223693, 0.02377, 0.0270858, 0.0345225, 0.0537599, 0.1096083, 0.2782448", \
                            "0.0334558, 0.0351811, 0.0392734, 0.0476727, 0.0655014, 0.1167628, 0.2802803", \
                            "0.043466, 0.0454053, 0.050122, 0.0598722, 0.0784617, 0.1260597, 0.2840574", \
                            "0.0518158, 0.0539009, 0.0590531, 0.0698859, 0.0898987, 0.1355982, 0.2878109");
                }
                rise_transition ("del_1_9_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2 ("0.0005, 0.0014128, 0.0039923, 0.0112811, 0.0318771, 0.0900753, 0.254527");
                    values ("0.0262976, 0.0310412, 0.0444328, 0.0824782, 0.1898853, 0.4923271, 1.346102", \
                            "0.0262987, 0.0310408, 0.0444339, 0.0824776, 0.1898851, 0.4923272, 1.346102", \
                            "0.0263025, 0.0310463, 0.0444409, 0.0824819, 0.189886, 0.4923266, 1.346102", \
                            "0.0270039, 0.0316198, 0.0447512, 0.0825378, 0.1898862, 0.4923274, 1.346103", \
                            "0.0304355, 0.0347649, 0.0471316, 0.0836991, 0.1902107, 0.4923279, 1.346103", \
                            "0.0346957, 0.0388426, 0.0503883, 0.085256, 0.1908255, 0.4926055, 1.346103", \
                            "0.0386829, 0.0429004, 0.0540204, 0.0872191, 0.1913027, 0.4929161, 1.346106", \
                            "0.0467091, 0.0512288, 0.0624981, 0.0929153, 0.192847, 0.4935548, 1.3465", \
                            "0.053667, 0.0584839, 0.0703002, 0.0995287, 0.1949861, 0.494093, 1.346854");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_fall ("del_1_13_12") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.0878035, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.8630572, 1.0753715, 1.2876858, 1.5");
                    index_2 ("0.0005, 0.0014128, 0.0039923, 0.0076367, 0.0112811, 0.0215791, 0.0318771, 0.0464266, 0.0609762, 0.0900753, 0.1723012, 0.254527");
                    values ("0.0119049, 0.0129089, 0.0155482, 0.0190006, 0.0222899, 0.0311886, 0.0398167, 0.0518045, 0.063676, 0.0872609, 0.1535309, 0.2196305", \
                            "0.0170495, 0.0180864, 0.0205807, 0.0239013, 0.0271522, 0.0360324, 0.0446632, 0.0566586, 0.0685355, 0.0921261, 0.158402, 0.2245178", \
                            "0.0246688, 0.0262031, 0.0299982, 0.0345106, 0.0384049, 0.0475554, 0.0561, 0.0680674, 0.0799389, 0.1035306, 0.1698144, 0.2359361", \
                            "0.0301227, 0.0320818, 0.0369723, 0.0428151, 0.0478675, 0.0596846, 0.0693935, 0.0813848, 0.0932096, 0.1167697, 0.1830314, 0.2491474", \
                            "0.0338703, 0.0361792, 0.0419754, 0.0489317, 0.0549581, 0.0690524, 0.0806151, 0.0944939, 0.106596, 0.1300814, 0.1962893, 0.2623884", \
                            "0.0390443, 0.042028, 0.0495468, 0.0586194, 0.0665098, 0.0849945, 0.1001366, 0.1182595, 0.1339434, 0.1607858, 0.2269837, 0.293002", \
                            "0.0414566, 0.0450028, 0.0539585, 0.0647976, 0.0742451, 0.0964159, 0.1145757, 0.1362839, 0.1550335, 0.1870386, 0.2578541, 0.323737", \
                            "0.0414608, 0.0460863, 0.0577876, 0.0720108, 0.0844363, 0.1136636, 0.137629, 0.1662469, 0.1909152, 0.2328888, 0.3239936, 0.3950222", \
                            "0.0370633, 0.0425783, 0.0565835, 0.0736328, 0.0885511, 0.12369, 0.1525208, 0.1869491, 0.2166042, 0.2669855, 0.3759454, 0.4604913", \
                            "0.0287793, 0.0351997, 0.0515123, 0.0714052, 0.0888309, 0.1299241, 0.1636694, 0.203966, 0.2386691, 0.2975745, 0.424649, 0.5229285", \
                            "0.0182331, 0.0254549, 0.0438197, 0.0662474, 0.0859116, 0.1323315, 0.1704778, 0.216042, 0.2552786, 0.3218538, 0.4652529, 0.575908", \
                            "0.0060747, 0.014024, 0.0342557, 0.0589891, 0.0806978, 0.1319789, 0.1741501, 0.224541, 0.267938, 0.3415549, 0.4999693, 0.6220128", \
                            "-0.0072971, 0.0013252, 0.0232742, 0.050137, 0.073733, 0.1295141, 0.1754191, 0.2302917, 0.2775553, 0.3577287, 0.5301426, 0.6628144");
                }
                cell_rise ("del_1_9_9") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2 ("0.0005, 0.0014128, 0.0039923, 0.0112811, 0.0215791, 0.0318771, 0.0609762, 0.0900753, 0.254527");
                    values ("0.0435242, 0.0476924, 0.0588118, 0.0882233, 0.1282192, 0.1676606, 0.2782791, 0.3885305, 1.010597", \
                            "0.0486409, 0.0526753, 0.0635438, 0.0928199, 0.1330268, 0.1726893, 0.2837027, 0.3941587, 1.01658", \
                            "0.0606118, 0.0645817, 0.0752602, 0.1041356, 0.1441534, 0.1838392, 0.2951341, 0.4058366, 1.028845", \
                            "0.0829106, 0.0878191, 0.1003374, 0.1298966, 0.169684, 0.2092004, 0.3203665, 0.4311566, 1.054769", \
                            "0.1201716, 0.127246, 0.1445561, 0.1835733, 0.2290241, 0.2693347, 0.3804804, 0.4912051, 1.11506", \
                            "0.1522845, 0.1617832, 0.1847176, 0.2340956, 0.2882749, 0.3349302, 0.4503073, 0.5611975, 1.185169", \
                            "0.1791368, 0.1906467, 0.2184204, 0.2775644, 0.3404492, 0.3930488, 0.519069, 0.6312151, 1.25555", \
                            "0.2346234, 0.2494735, 0.2855038, 0.3627834, 0.4439716, 0.5098015, 0.6602968, 0.787416, 1.418099", \
                            "0.2884959, 0.3055606, 0.3472058, 0.4376476, 0.5336445, 0.611291, 0.7850297, 0.9275654, 1.580615");
                }
                fall_transition ("del_1_13_12") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.0878035, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.8630572, 1.0753715, 1.2876858, 1.5");
                    index_2 ("0.0005, 0.0014128, 0.0039923, 0.0076367, 0.0112811, 0.0215791, 0.0318771, 0.0464266, 0.0609762, 0.0900753, 0.1723012, 0.254527");
                    values ("0.0073591, 0.0085003, 0.0115481, 0.0156125, 0.0195542, 0.0304745, 0.041291, 0.0565639, 0.0718433, 0.1024585, 0.1891483, 0.2759408", \
                            "0.0090137, 0.0098024, 0.012231, 0.0158266, 0.0195267, 0.0303733, 0.0412339, 0.0565312, 0.0718256, 0.1024492, 0.189142, 0.2759391", \
                            "0.014369, 0.0154456, 0.0180716, 0.0212135, 0.0239473, 0.0326468, 0.0422353, 0.0566452, 0.0717403, 0.1024161, 0.1891433, 0.2759426", \
                            "0.0192389, 0.0206052, 0.0239332, 0.0278772, 0.031306, 0.0394428, 0.0474869, 0.0601292, 0.0737168, 0.1026523, 0.1891397, 0.2759405", \
                            "0.0234891, 0.0251196, 0.0290666, 0.033705, 0.0377142, 0.0471973, 0.0551153, 0.0662269, 0.0785166, 0.1052885, 0.1891224, 0.2759335", \
                            "0.0319692, 0.0341279, 0.0393343, 0.0453839, 0.0505551, 0.0626224, 0.0725863, 0.0846867, 0.0953528, 0.1178915, 0.1928492, 0.2760725", \
                            "0.0393572, 0.0419815, 0.0482996, 0.0555988, 0.0617946, 0.0761027, 0.0878039, 0.1018975, 0.1142271, 0.1357539, 0.2030868, 0.2805647", \
                            "0.0541635, 0.0577289, 0.0662829, 0.0760888, 0.0843356, 0.1031149, 0.1182313, 0.1362369, 0.1518275, 0.1786601, 0.2401321, 0.3063761", \
                            "0.0671813, 0.0715737, 0.0820885, 0.0940794, 0.104109, 0.1267604, 0.1448287, 0.1661842, 0.1845586, 0.2159845, 0.2855978, 0.3447365", \
                            "0.0808454, 0.0860996, 0.0986598, 0.1129244, 0.124803, 0.1514581, 0.1725698, 0.1973719, 0.2186073, 0.2547251, 0.3340335, 0.3972877", \
                            "0.0935169, 0.0995685, 0.1140142, 0.1303764, 0.1439497, 0.1742752, 0.1981622, 0.2261063, 0.2499443, 0.2903268, 0.3784216, 0.4481967", \
                            "0.1054648, 0.1122607, 0.1284748, 0.146792, 0.1619546, 0.1956997, 0.2221738, 0.2530389, 0.2792903, 0.323623, 0.4198503, 0.4956517", \
                            "0.1168488, 0.124352, 0.1422334, 0.1624046, 0.1790668, 0.21604, 0.2449492, 0.2785674, 0.3070846, 0.3551287, 0.4589656, 0.5404202");
                }
                rise_transition ("del_1_9_9") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5");
                    index_2 ("0.0005, 0.0014128, 0.0039923, 0.0112811, 0.0215791, 0.0318771, 0.0609762, 0.0900753, 0.254527");
                    values ("0.0256798, 0.0305435, 0.0441726, 0.0824352, 0.1362362, 0.1898854, 0.3411786, 0.4923263, 1.346102", \
                            "0.0257329, 0.0305979, 0.044212, 0.0824438, 0.1362378, 0.1898852, 0.3411787, 0.492327, 1.346103", \
                            "0.0259953, 0.0308131, 0.0443388, 0.0824725, 0.136241, 0.189886, 0.3411793, 0.4923273, 1.346102", \
                            "0.0331532, 0.0371623, 0.0491127, 0.0843905, 0.1364535, 0.1899097, 0.3411787, 0.4923273, 1.346103", \
                            "0.0486484, 0.0537772, 0.0673957, 0.1020425, 0.1479107, 0.1967255, 0.3418153, 0.4923292, 1.346101", \
                            "0.0675711, 0.0732413, 0.0881158, 0.1248005, 0.1714295, 0.2157672, 0.3515036, 0.4955255, 1.346102", \
                            "0.085654, 0.0918156, 0.107985, 0.1471654, 0.1954651, 0.2407823, 0.3682773, 0.5061134, 1.346101", \
                            "0.1230751, 0.1299895, 0.1487292, 0.1943391, 0.2481693, 0.296543, 0.4231887, 0.5480005, 1.348973", \
                            "0.1545608, 0.1620565, 0.1829883, 0.2350214, 0.2954997, 0.3481997, 0.4808368, 0.6050199, 1.366954");
                }
            }
        }
    }

}
