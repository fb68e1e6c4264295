/* prstk_ss_100C_1v60: made by prstk-char liberty --cell prstk_aoi21_1 --cell prstk_aoi21t_1 --cell prstk_maj3b_1 --corner tt_025C_1v80 --corner ss_100C_1v60 */
/* formatted from the JSON of prstk-char measure under build/char; do not edit */
library ("prstk_ss_100C_1v60") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1pW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1, "pf");
    default_cell_leakage_power : 0;
    default_fanout_load : 1;
    default_inout_pin_cap : 0;
    default_input_pin_cap : 0;
    default_output_pin_cap : 0;
    default_leakage_power_density : 0;
    default_max_transition : 1.5;
    default_operating_conditions : "ss_100C_1v60";
    nom_process : 1;
    nom_temperature : 100;
    nom_voltage : 1.6;
    operating_conditions ("ss_100C_1v60") {
        process : 1;
        temperature : 100;
        voltage : 1.6;
        tree_type : "balanced_tree";
    }
    input_threshold_pct_fall : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_fall : 80;
    input_threshold_pct_rise : 50;
    output_threshold_pct_rise : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_derate_from_library : 1;
    voltage_map ("VPWR", 1.6);
    voltage_map ("VGND", 0);
    voltage_map ("VPB", 1.6);
    voltage_map ("VNB", 0);
    lu_table_template ("delay_slew_load") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0531329, 0.1224745, 0.2823108, 1.5");
        index_2 ("0.0005, 0.0026468, 0.0060897, 0.0140109, 0.0741677");
    }
    power_lut_template ("energy_slew_load") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0531329, 0.1224745, 0.2823108, 1.5");
        index_2 ("0.0005, 0.0026468, 0.0060897, 0.0140109, 0.0741677");
    }
    power_lut_template ("energy_slew") {
        variable_1 : "input_transition_time";
        index_1 ("0.01, 0.0531329, 0.1224745, 0.2823108, 1.5");
    }
    cell ("prstk_aoi21_1") {
        area : 20.0192;
        cell_leakage_power : 7.71287;
        leakage_power () {
            value : 9.0627;
            when : "!A1&!A2&!B1&!SLEEP";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 6.97205;
            when : "!A1&!A2&!B1&SLEEP";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 7.01511;
            when : "!A1&!A2&B1&!SLEEP";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 8.02401;
            when : "!A1&!A2&B1&SLEEP";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 12.1753;
            when : "!A1&A2&!B1&!SLEEP";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 7.57447;
            when : "!A1&A2&!B1&SLEEP";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 7.40929;
            when : "!A1&A2&B1&!SLEEP";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 8.04729;
            when : "!A1&A2&B1&SLEEP";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 12.5134;
            when : "A1&!A2&!B1&!SLEEP";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 8.39413;
            when : "A1&!A2&!B1&SLEEP";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 7.40936;
            when : "A1&!A2&B1&!SLEEP";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 8.24062;
            when : "A1&!A2&B1&SLEEP";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 4.87574;
            when : "A1&A2&!B1&!SLEEP";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 5.78279;
            when : "A1&A2&!B1&SLEEP";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 4.46005;
            when : "A1&A2&B1&!SLEEP";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 5.44961;
            when : "A1&A2&B1&SLEEP";
            related_pg_pin : "VPWR";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
        pin ("A1") {
            direction : "input";
            capacitance : 0.00266051;
            rise_capacitance : 0.00265923;
            fall_capacitance : 0.00266179;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_transition : 1.5;
        }
        pin ("A2") {
            direction : "input";
            capacitance : 0.00260551;
            rise_capacitance : 0.00261676;
            fall_capacitance : 0.00259426;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_transition : 1.5;
        }
        pin ("B1") {
            direction : "input";
            capacitance : 0.002354555;
            rise_capacitance : 0.00234531;
            fall_capacitance : 0.0023638;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_transition : 1.5;
        }
        pin ("SLEEP") {
            direction : "input";
            capacitance : 0.00147348;
            rise_capacitance : 0.00147108;
            fall_capacitance : 0.00147588;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_transition : 1.5;
            internal_power () {
                rise_power ("energy_slew") {
                    values("0.00201743, 0.00197723, 0.00195104, 0.00190779, 0.0018509");
                }
                fall_power ("energy_slew") {
                    values("0.0102912, 0.0101356, 0.0100594, 0.0100016, 0.00993373");
                }
            }
        }
        pin ("Y") {
            direction : "output";
            function : "!((A1&A2)|B1)";
            max_capacitance : 0.0741677;
            max_transition : 2.28538;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                related_pin : "A1";
                rise_power ("energy_slew_load") {
                    values("0.00744284, 0.0102898, 0.0147432, 0.0249129, 0.101805", \
                            "0.00710823, 0.0100657, 0.0146312, 0.0249032, 0.101894", \
                            "0.00693461, 0.00985485, 0.0144427, 0.0247835, 0.101883", \
                            "0.00685701, 0.00968892, 0.0142225, 0.0245681, 0.101799", \
                            "0.00733038, 0.00999325, 0.0143348, 0.024428, 0.10134");
                }
                fall_power ("energy_slew_load") {
                    values("-0.000769985, -0.00343489, -0.0077902, -0.0178995, -0.0948784", \
                            "-0.000971383, -0.00352586, -0.00781523, -0.0178652, -0.0947877", \
                            "-0.00116005, -0.00370375, -0.00793911, -0.0179236, -0.0947721", \
                            "-0.00132286, -0.00391944, -0.00815265, -0.0180791, -0.0948044", \
                            "-0.000921275, -0.00374937, -0.00819969, -0.0183229, -0.0950095");
                }
            }
            timing () {
                related_pin : "A1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_slew_load") {
                    values("0.0759117, 0.124996, 0.201646, 0.376431, 1.69928", \
                            "0.0895363, 0.140341, 0.218764, 0.395195, 1.71971", \
                            "0.118355, 0.168103, 0.246793, 0.424285, 1.75064", \
                            "0.182329, 0.238161, 0.315307, 0.492684, 1.82124", \
                            "0.447856, 0.588103, 0.750631, 1.01446, 2.36329");
                }
                rise_transition ("delay_slew_load") {
                    values("0.0781813, 0.142197, 0.24445, 0.479179, 2.26059", \
                            "0.077543, 0.142152, 0.244414, 0.479195, 2.26059", \
                            "0.0788666, 0.141482, 0.2444, 0.479188, 2.26059", \
                            "0.107431, 0.154829, 0.24611, 0.479188, 2.26059", \
                            "0.270202, 0.358575, 0.461135, 0.63817, 2.26059");
                }
                cell_fall ("delay_slew_load") {
                    values("0.0469204, 0.0754474, 0.120472, 0.223628, 1.00649", \
                            "0.0609183, 0.0906363, 0.136504, 0.240319, 1.02377", \
                            "0.084156, 0.115015, 0.161317, 0.265724, 1.04989", \
                            "0.117493, 0.163872, 0.219046, 0.323964, 1.10899", \
                            "0.189145, 0.302947, 0.435531, 0.652831, 1.56107");
                }
                fall_transition ("delay_slew_load") {
                    values("0.0474254, 0.0846942, 0.144593, 0.282328, 1.32809", \
                            "0.0465949, 0.0845779, 0.144616, 0.282363, 1.32809", \
                            "0.0552122, 0.0870619, 0.14429, 0.282343, 1.32809", \
                            "0.0812898, 0.115521, 0.162119, 0.28492, 1.32808", \
                            "0.225356, 0.293486, 0.372852, 0.509838, 1.36505");
                }
            }
            internal_power () {
                related_pin : "A2";
                rise_power ("energy_slew_load") {
                    values("0.00990647, 0.012658, 0.0170655, 0.027202, 0.104016", \
                            "0.00963595, 0.0124698, 0.0169433, 0.0271384, 0.104008", \
                            "0.00945267, 0.0122978, 0.0168035, 0.0270506, 0.103993", \
                            "0.009337, 0.0121437, 0.0166322, 0.0268971, 0.103928", \
                            "0.00970006, 0.0123891, 0.0167416, 0.0268292, 0.103574");
                }
                fall_power ("energy_slew_load") {
                    values("-0.000770527, -0.00349454, -0.00788475, -0.0180147, -0.0950083", \
                            "-0.00103299, -0.00361283, -0.00792035, -0.0179852, -0.0949208", \
                            "-0.00120209, -0.00375585, -0.00801542, -0.0180273, -0.0949004", \
                            "-0.00138378, -0.00397515, -0.00821717, -0.0181659, -0.0949269", \
                            "-0.00136717, -0.00410667, -0.00847851, -0.0185246, -0.0951447");
                }
            }
            timing () {
                related_pin : "A2";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_slew_load") {
                    values("0.105773, 0.154316, 0.230918, 0.405896, 1.7293", \
                            "0.120495, 0.170262, 0.247898, 0.423812, 1.74817", \
                            "0.148739, 0.198597, 0.276708, 0.453426, 1.77903", \
                            "0.219108, 0.268317, 0.345961, 0.522836, 1.84998", \
                            "0.545906, 0.662036, 0.806788, 1.05393, 2.39407");
                }
                rise_transition ("delay_slew_load") {
                    values("0.0999976, 0.164365, 0.266985, 0.502396, 2.28537", \
                            "0.0999035, 0.164341, 0.267014, 0.502387, 2.28538", \
                            "0.0989362, 0.164153, 0.267007, 0.502398, 2.28537", \
                            "0.115615, 0.170455, 0.267038, 0.502387, 2.28538", \
                            "0.283997, 0.367944, 0.468815, 0.646398, 2.28537");
                }
                cell_fall ("delay_slew_load") {
                    values("0.0613671, 0.0896119, 0.134497, 0.237514, 1.02025", \
                            "0.0768807, 0.106205, 0.151768, 0.25533, 1.03855", \
                            "0.0982544, 0.128775, 0.174888, 0.279017, 1.06288", \
                            "0.133987, 0.173618, 0.225984, 0.331673, 1.11686", \
                            "0.229875, 0.330788, 0.448284, 0.640972, 1.52348");
                }
                fall_transition ("delay_slew_load") {
                    values("0.0471332, 0.0845212, 0.144415, 0.282177, 1.32807", \
                            "0.0473692, 0.0845745, 0.144458, 0.282228, 1.32807", \
                            "0.0515841, 0.0862701, 0.144494, 0.282212, 1.32808", \
                            "0.0708312, 0.104291, 0.155289, 0.284472, 1.32807", \
                            "0.20013, 0.253292, 0.320633, 0.447231, 1.3541");
                }
            }
            internal_power () {
                related_pin : "B1";
                rise_power ("energy_slew_load") {
                    values("0.0117086, 0.0145043, 0.0189411, 0.0291006, 0.10593", \
                            "0.011443, 0.0143008, 0.0188052, 0.0290389, 0.105954", \
                            "0.0112474, 0.014093, 0.0186108, 0.0288896, 0.105897", \
                            "0.0111233, 0.0139336, 0.0184235, 0.028702, 0.105808", \
                            "0.0110358, 0.0137975, 0.0182252, 0.0284057, 0.105311");
                }
                fall_power ("energy_slew_load") {
                    values("0.00211442, -0.000608016, -0.00499974, -0.0151305, -0.0921376", \
                            "0.00199987, -0.000713956, -0.0050922, -0.0152044, -0.0921857", \
                            "0.00184715, -0.000844419, -0.00519554, -0.01528, -0.0922235", \
                            "0.00168529, -0.00100533, -0.00534573, -0.0153974, -0.0922681", \
                            "0.0018387, -0.000938194, -0.00536847, -0.0155149, -0.0923998");
                }
            }
            timing () {
                related_pin : "B1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_slew_load") {
                    values("0.140514, 0.189612, 0.266652, 0.441976, 1.76571", \
                            "0.159068, 0.209096, 0.287172, 0.463657, 1.78881", \
                            "0.190315, 0.240196, 0.318501, 0.495745, 1.82252", \
                            "0.258256, 0.307608, 0.38545, 0.562679, 1.89128", \
                            "0.600332, 0.691869, 0.811422, 1.03428, 2.38051");
                }
                rise_transition ("delay_slew_load") {
                    values("0.0999129, 0.164333, 0.266998, 0.502402, 2.28538", \
                            "0.100011, 0.16431, 0.267007, 0.502405, 2.28537", \
                            "0.0999788, 0.16437, 0.267018, 0.502389, 2.28538", \
                            "0.104665, 0.165837, 0.267088, 0.5024, 2.28537", \
                            "0.222535, 0.292797, 0.390441, 0.590068, 2.28537");
                }
                cell_fall ("delay_slew_load") {
                    values("0.0596491, 0.0805598, 0.112485, 0.184047, 0.719515", \
                            "0.0761552, 0.0972323, 0.129338, 0.20104, 0.736687", \
                            "0.103732, 0.124442, 0.156644, 0.228548, 0.764475", \
                            "0.154145, 0.182715, 0.219857, 0.291969, 0.828063", \
                            "0.306805, 0.376624, 0.467406, 0.628074, 1.31322");
                }
                fall_transition ("delay_slew_load") {
                    values("0.0495802, 0.0750733, 0.116175, 0.210691, 0.927625", \
                            "0.0492803, 0.0752553, 0.116282, 0.210712, 0.927645", \
                            "0.0526671, 0.0765583, 0.116249, 0.210767, 0.927664", \
                            "0.0771597, 0.101545, 0.134027, 0.2164, 0.927644", \
                            "0.211548, 0.265356, 0.329709, 0.438801, 1.00556");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_fall ("delay_slew_load") {
                    values("0.459696, 0.489222, 0.530537, 0.614308, 1.16566", \
                            "0.477032, 0.506546, 0.547808, 0.631598, 1.18295", \
                            "0.507358, 0.53689, 0.578216, 0.66198, 1.21333", \
                            "0.574668, 0.604186, 0.645491, 0.729267, 1.28062", \
                            "1.0402, 1.07172, 1.11498, 1.2012, 1.75534");
                }
                fall_transition ("delay_slew_load") {
                    values("0.0809554, 0.108861, 0.150221, 0.24118, 0.935048", \
                            "0.0810866, 0.108891, 0.150217, 0.241224, 0.935046", \
                            "0.0809519, 0.108884, 0.150174, 0.241207, 0.935044", \
                            "0.0810081, 0.108839, 0.150237, 0.241169, 0.935049", \
                            "0.088703, 0.116689, 0.157746, 0.247451, 0.93625");
                }
            }
        }
    }
    cell ("prstk_aoi21t_1") {
        area : 17.5168;
        cell_leakage_power : 6.45939;
        leakage_power () {
            value : 10.4656;
            when : "!A1&!A2&!B1&!SLEEP";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 4.48144;
            when : "!A1&!A2&!B1&SLEEP";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 7.01545;
            when : "!A1&!A2&B1&!SLEEP";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 4.48634;
            when : "!A1&!A2&B1&SLEEP";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 12.2616;
            when : "!A1&A2&!B1&!SLEEP";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 4.48171;
            when : "!A1&A2&!B1&SLEEP";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 7.40946;
            when : "!A1&A2&B1&!SLEEP";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 4.4864;
            when : "!A1&A2&B1&SLEEP";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 13.6935;
            when : "A1&!A2&!B1&!SLEEP";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 4.48332;
            when : "A1&!A2&!B1&SLEEP";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 7.40947;
            when : "A1&!A2&B1&!SLEEP";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 4.4864;
            when : "A1&!A2&B1&SLEEP";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 4.87562;
            when : "A1&A2&!B1&!SLEEP";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 4.43727;
            when : "A1&A2&!B1&SLEEP";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 4.46016;
            when : "A1&A2&B1&!SLEEP";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 4.41645;
            when : "A1&A2&B1&SLEEP";
            related_pg_pin : "VPWR";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
        pin ("A1") {
            direction : "input";
            capacitance : 0.00258023;
            rise_capacitance : 0.00259229;
            fall_capacitance : 0.00256817;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_transition : 1.5;
        }
        pin ("A2") {
            direction : "input";
            capacitance : 0.002385065;
            rise_capacitance : 0.00240125;
            fall_capacitance : 0.00236888;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_transition : 1.5;
        }
        pin ("B1") {
            direction : "input";
            capacitance : 0.002331505;
            rise_capacitance : 0.0023403;
            fall_capacitance : 0.00232271;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_transition : 1.5;
        }
        pin ("SLEEP") {
            direction : "input";
            capacitance : 0.00153205;
            rise_capacitance : 0.00152883;
            fall_capacitance : 0.00153527;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_transition : 1.5;
            internal_power () {
                rise_power ("energy_slew") {
                    values("0.00192567, 0.00187833, 0.00184666, 0.00177366, 0.0017401");
                }
                fall_power ("energy_slew") {
                    values("0.00781194, 0.00760483, 0.00753339, 0.00747977, 0.00740732");
                }
            }
        }
        pin ("Y") {
            direction : "output";
            function : "!((A1&A2)|B1)";
            max_capacitance : 0.0741677;
            max_transition : 2.30971;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                related_pin : "A1";
                rise_power ("energy_slew_load") {
                    values("0.0087016, 0.0114463, 0.0158536, 0.0259954, 0.102879", \
                            "0.00841198, 0.0112278, 0.0156831, 0.0258635, 0.102779", \
                            "0.00821642, 0.0110549, 0.0155475, 0.0257762, 0.102748", \
                            "0.00808219, 0.0108918, 0.0153792, 0.0256365, 0.102688", \
                            "0.00840209, 0.0110953, 0.0154536, 0.0255546, 0.102375");
                }
                fall_power ("energy_slew_load") {
                    values("0.00112861, -0.00157077, -0.00594741, -0.0160686, -0.093056", \
                            "0.000968417, -0.00162854, -0.00594331, -0.0160126, -0.0929518", \
                            "0.000783529, -0.00177462, -0.0060313, -0.0160404, -0.0929109", \
                            "0.000601209, -0.00199677, -0.0062387, -0.0161831, -0.0929397", \
                            "0.000597476, -0.00214904, -0.00652639, -0.0165723, -0.0931762");
                }
            }
            timing () {
                related_pin : "A1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_slew_load") {
                    values("0.110292, 0.160404, 0.23823, 0.414411, 1.74009", \
                            "0.12468, 0.175841, 0.254411, 0.431239, 1.75753", \
                            "0.152718, 0.204197, 0.283313, 0.460878, 1.78815", \
                            "0.223486, 0.273676, 0.352647, 0.530542, 1.85917", \
                            "0.562899, 0.676558, 0.818935, 1.06348, 2.40391");
                }
                rise_transition ("delay_slew_load") {
                    values("0.106673, 0.170048, 0.271791, 0.506386, 2.28929", \
                            "0.106829, 0.170079, 0.271823, 0.506378, 2.28929", \
                            "0.105447, 0.169997, 0.271813, 0.506388, 2.28929", \
                            "0.119056, 0.17453, 0.271481, 0.506344, 2.28929", \
                            "0.283987, 0.367122, 0.467718, 0.645633, 2.28928");
                }
                cell_fall ("delay_slew_load") {
                    values("0.0886822, 0.127502, 0.187551, 0.321923, 1.3253", \
                            "0.104237, 0.144509, 0.20543, 0.340444, 1.34439", \
                            "0.12617, 0.167029, 0.228646, 0.364359, 1.3691", \
                            "0.161774, 0.207519, 0.271645, 0.408459, 1.41492", \
                            "0.273144, 0.367828, 0.482919, 0.681772, 1.75302");
                }
                fall_transition ("delay_slew_load") {
                    values("0.0587782, 0.108837, 0.186906, 0.363154, 1.69916", \
                            "0.0588747, 0.108858, 0.186935, 0.36311, 1.69915", \
                            "0.0600628, 0.109022, 0.186812, 0.36303, 1.69916", \
                            "0.0703647, 0.117257, 0.19082, 0.363065, 1.69915", \
                            "0.164594, 0.230295, 0.312689, 0.475582, 1.7115");
                }
            }
            internal_power () {
                related_pin : "A2";
                rise_power ("energy_slew_load") {
                    values("0.0104007, 0.0131341, 0.0175337, 0.0276656, 0.104487", \
                            "0.0101691, 0.0129455, 0.0173715, 0.0275238, 0.104361", \
                            "0.0100224, 0.0128209, 0.0172733, 0.0274566, 0.104326", \
                            "0.00990312, 0.0126909, 0.0171475, 0.0273549, 0.104272", \
                            "0.0101653, 0.0128663, 0.0172271, 0.0273182, 0.104006");
                }
                fall_power ("energy_slew_load") {
                    values("0.00154833, -0.00115479, -0.00553342, -0.015656, -0.0926446", \
                            "0.00127086, -0.00131776, -0.00562868, -0.0156953, -0.0926323", \
                            "0.00108521, -0.00145933, -0.00570721, -0.0157104, -0.0925758", \
                            "0.000887234, -0.0016962, -0.005924, -0.0158592, -0.0926057", \
                            "0.000803193, -0.00192033, -0.00627594, -0.016297, -0.0928578");
                }
            }
            timing () {
                related_pin : "A2";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_slew_load") {
                    values("0.130599, 0.182609, 0.262105, 0.440083, 1.76887", \
                            "0.145994, 0.198503, 0.278353, 0.456645, 1.78574", \
                            "0.174732, 0.227587, 0.307855, 0.486609, 1.8163", \
                            "0.245248, 0.297445, 0.377796, 0.556892, 1.88747", \
                            "0.625274, 0.728635, 0.861704, 1.09599, 2.4333");
                }
                rise_transition ("delay_slew_load") {
                    values("0.127658, 0.190757, 0.292037, 0.526236, 2.30971", \
                            "0.128021, 0.190832, 0.292077, 0.526233, 2.30971", \
                            "0.127271, 0.190892, 0.292085, 0.526243, 2.30971", \
                            "0.132751, 0.191608, 0.291307, 0.526211, 2.30971", \
                            "0.294603, 0.374475, 0.473467, 0.652115, 2.30971");
                }
                cell_fall ("delay_slew_load") {
                    values("0.0964261, 0.135172, 0.195138, 0.329439, 1.3328", \
                            "0.111665, 0.151961, 0.212855, 0.347832, 1.35178", \
                            "0.131576, 0.172445, 0.234104, 0.369843, 1.37462", \
                            "0.167397, 0.21128, 0.274401, 0.411052, 1.41742", \
                            "0.285768, 0.361072, 0.456863, 0.635993, 1.69477");
                }
                fall_transition ("delay_slew_load") {
                    values("0.0586187, 0.108674, 0.186737, 0.363043, 1.69915", \
                            "0.0587033, 0.108716, 0.186795, 0.363016, 1.69915", \
                            "0.0594174, 0.108861, 0.186775, 0.362991, 1.69915", \
                            "0.0672566, 0.114509, 0.189317, 0.362925, 1.69915", \
                            "0.135, 0.192784, 0.27402, 0.445623, 1.71178");
                }
            }
            internal_power () {
                related_pin : "B1";
                rise_power ("energy_slew_load") {
                    values("0.0122656, 0.0150124, 0.0194175, 0.0295522, 0.106369", \
                            "0.0120396, 0.0148193, 0.0192478, 0.0294024, 0.106235", \
                            "0.011908, 0.0146916, 0.0191331, 0.0293084, 0.106166", \
                            "0.0118106, 0.0145884, 0.0190315, 0.0292226, 0.106115", \
                            "0.0117314, 0.0144841, 0.0188998, 0.0290582, 0.105833");
                }
                fall_power ("energy_slew_load") {
                    values("0.00399285, 0.00124558, -0.00316289, -0.0133061, -0.090324", \
                            "0.0039264, 0.00120205, -0.00318607, -0.0133087, -0.0903038", \
                            "0.00381579, 0.0011064, -0.0032641, -0.013365, -0.0903298", \
                            "0.00366319, 0.000960928, -0.00339354, -0.0134617, -0.0903665", \
                            "0.00356141, 0.000818846, -0.00357405, -0.0136745, -0.0905072");
                }
            }
            timing () {
                related_pin : "B1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_slew_load") {
                    values("0.161389, 0.213295, 0.292724, 0.470665, 1.79945", \
                            "0.180578, 0.232919, 0.312675, 0.490892, 1.81994", \
                            "0.212744, 0.265264, 0.345302, 0.523891, 1.85347", \
                            "0.281225, 0.33361, 0.413733, 0.592626, 1.92303", \
                            "0.656084, 0.740671, 0.854341, 1.07122, 2.41601");
                }
                rise_transition ("delay_slew_load") {
                    values("0.127872, 0.190921, 0.292141, 0.526271, 2.30971", \
                            "0.12788, 0.190904, 0.292125, 0.526275, 2.30971", \
                            "0.127787, 0.190864, 0.292145, 0.526277, 2.30971", \
                            "0.129165, 0.190697, 0.29196, 0.526256, 2.30971", \
                            "0.237694, 0.305876, 0.40275, 0.603664, 2.30971");
                }
                cell_fall ("delay_slew_load") {
                    values("0.10471, 0.136039, 0.183322, 0.287045, 1.04511", \
                            "0.122286, 0.153758, 0.201115, 0.30494, 1.0631", \
                            "0.144859, 0.176513, 0.224089, 0.328115, 1.08658", \
                            "0.185078, 0.218623, 0.266912, 0.371466, 1.13086", \
                            "0.349051, 0.408243, 0.487065, 0.635049, 1.46079");
                }
                fall_transition ("delay_slew_load") {
                    values("0.0734205, 0.1121, 0.171594, 0.304943, 1.31072", \
                            "0.0732217, 0.112043, 0.171584, 0.304923, 1.31072", \
                            "0.0731552, 0.111817, 0.171381, 0.304769, 1.31071", \
                            "0.0800385, 0.11686, 0.174178, 0.304992, 1.3107", \
                            "0.159579, 0.208624, 0.274275, 0.406174, 1.33601");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_fall ("delay_slew_load") {
                    values("0.377131, 0.413397, 0.465062, 0.572629, 1.33165", \
                            "0.392269, 0.428486, 0.480142, 0.587716, 1.34673", \
                            "0.422758, 0.459037, 0.510686, 0.618232, 1.37725", \
                            "0.49032, 0.5266, 0.578264, 0.685823, 1.44484", \
                            "0.924791, 0.964266, 1.01927, 1.13071, 1.89221");
                }
                fall_transition ("delay_slew_load") {
                    values("0.0952152, 0.133434, 0.190127, 0.316825, 1.31113", \
                            "0.095199, 0.133436, 0.190084, 0.316829, 1.31113", \
                            "0.0950846, 0.133519, 0.190126, 0.316793, 1.31113", \
                            "0.0951622, 0.133477, 0.190142, 0.316808, 1.31113", \
                            "0.107941, 0.14713, 0.203554, 0.328079, 1.31207");
                }
            }
        }
    }
    cell ("prstk_maj3b_1") {
        area : 25.024;
        cell_leakage_power : 6.93506;
        leakage_power () {
            value : 9.23115;
            when : "!A&!B&!C&!SLEEP";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 4.48172;
            when : "!A&!B&!C&SLEEP";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 16.8792;
            when : "!A&!B&C&!SLEEP";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 4.48526;
            when : "!A&!B&C&SLEEP";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 12.2618;
            when : "!A&B&!C&!SLEEP";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 4.48195;
            when : "!A&B&!C&SLEEP";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 5.38962;
            when : "!A&B&C&!SLEEP";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 4.48297;
            when : "!A&B&C&SLEEP";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 13.6937;
            when : "A&!B&!C&!SLEEP";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 4.48355;
            when : "A&!B&!C&SLEEP";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 4.8761;
            when : "A&!B&C&!SLEEP";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 4.43738;
            when : "A&!B&C&SLEEP";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 8.39103;
            when : "A&B&!C&!SLEEP";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 4.48672;
            when : "A&B&!C&SLEEP";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 4.48135;
            when : "A&B&C&!SLEEP";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 4.41748;
            when : "A&B&C&SLEEP";
            related_pg_pin : "VPWR";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.00499185;
            rise_capacitance : 0.00504228;
            fall_capacitance : 0.00494142;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_transition : 1.5;
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.00445038;
            rise_capacitance : 0.00447923;
            fall_capacitance : 0.00442153;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_transition : 1.5;
        }
        pin ("C") {
            direction : "input";
            capacitance : 0.00234251;
            rise_capacitance : 0.00235296;
            fall_capacitance : 0.00233206;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_transition : 1.5;
        }
        pin ("SLEEP") {
            direction : "input";
            capacitance : 0.001500095;
            rise_capacitance : 0.00149719;
            fall_capacitance : 0.001503;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_transition : 1.5;
            internal_power () {
                rise_power ("energy_slew") {
                    values("0.00148411, 0.00143314, 0.00140813, 0.00133196, 0.00130779");
                }
                fall_power ("energy_slew") {
                    values("0.00795346, 0.00775268, 0.00768603, 0.00763613, 0.00756423");
                }
            }
        }
        pin ("Y") {
            direction : "output";
            function : "!((A&B)|(A&C)|(B&C))";
            max_capacitance : 0.0741677;
            max_transition : 2.32392;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                related_pin : "A";
                rise_power ("energy_slew_load") {
                    values("0.0163435, 0.0190796, 0.0234788, 0.0336051, 0.110346", \
                            "0.0160016, 0.0188131, 0.0232652, 0.0334356, 0.110219", \
                            "0.0156805, 0.0185312, 0.0230361, 0.0332727, 0.110136", \
                            "0.0153851, 0.0182202, 0.0227377, 0.0330313, 0.110027", \
                            "0.0154747, 0.018194, 0.0225785, 0.0327127, 0.109538");
                }
                fall_power ("energy_slew_load") {
                    values("0.00135481, -0.00137842, -0.00578027, -0.0159216, -0.0929675", \
                            "0.00117219, -0.00148632, -0.00582296, -0.0158981, -0.0928619", \
                            "0.000863928, -0.00173592, -0.00600294, -0.0159967, -0.0928557", \
                            "0.000446551, -0.00212578, -0.00633612, -0.0162266, -0.0928983", \
                            "-3.84626e-05, -0.00272613, -0.00703711, -0.0169755, -0.0932939");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_slew_load") {
                    values("0.160791, 0.21483, 0.29622, 0.476448, 1.80945", \
                            "0.174789, 0.229762, 0.311898, 0.492716, 1.82594", \
                            "0.200514, 0.256143, 0.339096, 0.520958, 1.85553", \
                            "0.267457, 0.322786, 0.405996, 0.588784, 1.9257", \
                            "0.671849, 0.770188, 0.898224, 1.12664, 2.46798");
                }
                rise_transition ("delay_slew_load") {
                    values("0.140143, 0.203511, 0.304967, 0.539276, 2.32392", \
                            "0.140077, 0.203422, 0.304805, 0.538997, 2.32326", \
                            "0.140098, 0.203369, 0.304789, 0.538987, 2.32322", \
                            "0.140669, 0.20231, 0.304576, 0.538974, 2.32321", \
                            "0.293619, 0.372493, 0.471005, 0.651314, 2.3232");
                }
                cell_fall ("delay_slew_load") {
                    values("0.138162, 0.179428, 0.241328, 0.377895, 1.38657", \
                            "0.154567, 0.196863, 0.259585, 0.396844, 1.4059", \
                            "0.174914, 0.217769, 0.281222, 0.419388, 1.42963", \
                            "0.213685, 0.258175, 0.322286, 0.46181, 1.47449", \
                            "0.385097, 0.461742, 0.561804, 0.74772, 1.81262");
                }
                fall_transition ("delay_slew_load") {
                    values("0.0869383, 0.136753, 0.214599, 0.391643, 1.73174", \
                            "0.0868524, 0.136601, 0.214356, 0.391248, 1.73098", \
                            "0.0866584, 0.136498, 0.214284, 0.391176, 1.73093", \
                            "0.093344, 0.140509, 0.215686, 0.391121, 1.73092", \
                            "0.184511, 0.244002, 0.324662, 0.490089, 1.74099");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("energy_slew_load") {
                    values("0.0161572, 0.0189076, 0.0233123, 0.0334417, 0.110185", \
                            "0.0159115, 0.0186711, 0.0230844, 0.0332217, 0.109973", \
                            "0.0158166, 0.0185869, 0.0230117, 0.0331624, 0.109923", \
                            "0.0157107, 0.0184818, 0.0229145, 0.0330829, 0.109867", \
                            "0.0155853, 0.0183396, 0.0227553, 0.0329088, 0.109592");
                }
                fall_power ("energy_slew_load") {
                    values("0.000824322, -0.00192929, -0.006342, -0.0164902, -0.0935419", \
                            "0.000540483, -0.00219904, -0.00660101, -0.0167387, -0.093769", \
                            "0.000365217, -0.00234602, -0.00672326, -0.0168365, -0.0938396", \
                            "0.000196464, -0.00250257, -0.00685951, -0.0169421, -0.0938989", \
                            "1.0259e-05, -0.00271977, -0.00709989, -0.0171867, -0.094047");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_slew_load") {
                    values("0.164545, 0.218397, 0.299684, 0.479789, 1.81245", \
                            "0.184053, 0.23806, 0.319466, 0.499645, 1.83221", \
                            "0.214343, 0.268617, 0.350256, 0.530694, 1.86356", \
                            "0.279469, 0.333676, 0.415531, 0.596322, 1.92981", \
                            "0.658006, 0.742761, 0.856668, 1.07391, 2.4211");
                }
                rise_transition ("delay_slew_load") {
                    values("0.140039, 0.203453, 0.304846, 0.539087, 2.32355", \
                            "0.140068, 0.203403, 0.304781, 0.538979, 2.32322", \
                            "0.139761, 0.203335, 0.304759, 0.538979, 2.32321", \
                            "0.140666, 0.202901, 0.304411, 0.538966, 2.3232", \
                            "0.253936, 0.321518, 0.417518, 0.61737, 2.3232");
                }
                cell_fall ("delay_slew_load") {
                    values("0.128106, 0.169182, 0.230969, 0.367438, 1.37594", \
                            "0.143684, 0.184872, 0.246726, 0.383185, 1.3913", \
                            "0.164229, 0.205669, 0.267762, 0.404452, 1.4128", \
                            "0.203039, 0.245692, 0.308084, 0.445207, 1.45422", \
                            "0.357867, 0.422574, 0.510122, 0.681884, 1.73278");
                }
                fall_transition ("delay_slew_load") {
                    values("0.0871626, 0.137182, 0.215056, 0.391911, 1.73174", \
                            "0.0870477, 0.136996, 0.214803, 0.391543, 1.73098", \
                            "0.0868646, 0.136903, 0.214734, 0.391498, 1.73092", \
                            "0.0919982, 0.14018, 0.216204, 0.391467, 1.73092", \
                            "0.160028, 0.216161, 0.297071, 0.469731, 1.74255");
                }
            }
            internal_power () {
                related_pin : "C";
                rise_power ("energy_slew_load") {
                    values("0.0107052, 0.013437, 0.0178343, 0.0279616, 0.104733", \
                            "0.0105071, 0.0133015, 0.0177401, 0.0279003, 0.104698", \
                            "0.0103119, 0.0131337, 0.0176095, 0.0278159, 0.104666", \
                            "0.0101429, 0.0129471, 0.0174263, 0.0276672, 0.104599", \
                            "0.0103746, 0.0130765, 0.0174394, 0.0275365, 0.104241");
                }
                fall_power ("energy_slew_load") {
                    values("0.00218488, -0.000527553, -0.00491498, -0.0150432, -0.0920502", \
                            "0.0020841, -0.00058651, -0.00493261, -0.0150168, -0.0919764", \
                            "0.00195155, -0.000691358, -0.00500256, -0.0150449, -0.0919469", \
                            "0.00174589, -0.00089294, -0.00517944, -0.0151686, -0.09197", \
                            "0.00158074, -0.00114869, -0.00551603, -0.0155604, -0.0921994");
                }
            }
            timing () {
                related_pin : "C";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_slew_load") {
                    values("0.126127, 0.177801, 0.256945, 0.434554, 1.76272", \
                            "0.142392, 0.194838, 0.274579, 0.452684, 1.78134", \
                            "0.170334, 0.223241, 0.303558, 0.482393, 1.812", \
                            "0.240283, 0.292134, 0.372568, 0.551921, 1.883", \
                            "0.613094, 0.718168, 0.852755, 1.08873, 2.42743");
                }
                rise_transition ("delay_slew_load") {
                    values("0.124513, 0.187575, 0.289013, 0.523413, 2.30704", \
                            "0.124798, 0.187576, 0.289005, 0.523432, 2.30704", \
                            "0.123726, 0.187663, 0.289017, 0.523423, 2.30704", \
                            "0.129615, 0.188235, 0.288048, 0.523422, 2.30704", \
                            "0.290459, 0.371486, 0.471214, 0.6504, 2.30704");
                }
                cell_fall ("delay_slew_load") {
                    values("0.111382, 0.150971, 0.211426, 0.346275, 1.35136", \
                            "0.128059, 0.168283, 0.229235, 0.364571, 1.37018", \
                            "0.149548, 0.190083, 0.251462, 0.387298, 1.39361", \
                            "0.18801, 0.231616, 0.293869, 0.43058, 1.43837", \
                            "0.338795, 0.420235, 0.52457, 0.713951, 1.77788");
                }
                fall_transition ("delay_slew_load") {
                    values("0.0753774, 0.125244, 0.20311, 0.379753, 1.71802", \
                            "0.0756151, 0.125266, 0.20302, 0.37972, 1.71802", \
                            "0.0757716, 0.125253, 0.202988, 0.379661, 1.71802", \
                            "0.0849948, 0.131555, 0.205945, 0.379676, 1.71802", \
                            "0.181925, 0.243198, 0.324006, 0.487632, 1.72954");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_fall ("delay_slew_load") {
                    values("0.361231, 0.407041, 0.472442, 0.611185, 1.61913", \
                            "0.376541, 0.422346, 0.487729, 0.626472, 1.63442", \
                            "0.407299, 0.453083, 0.518491, 0.657221, 1.66517", \
                            "0.475017, 0.520822, 0.586226, 0.724966, 1.73291", \
                            "0.903982, 0.953442, 1.02224, 1.1643, 2.17339");
                }
                fall_transition ("delay_slew_load") {
                    values("0.105525, 0.154508, 0.22885, 0.398991, 1.73098", \
                            "0.105553, 0.154531, 0.228886, 0.399009, 1.73098", \
                            "0.10537, 0.154546, 0.228886, 0.399021, 1.73098", \
                            "0.105488, 0.154526, 0.228861, 0.399002, 1.73098", \
                            "0.117905, 0.167433, 0.240944, 0.407901, 1.7312");
                }
            }
        }
    }
}
