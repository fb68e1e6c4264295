/* prstk_ss_100C_1v60: made by prstk-char liberty --cell prstk_aoi21_1 --cell prstk_aoi21t_1 --corner tt_025C_1v80 --corner ss_100C_1v60 */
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
        area : 20.0192;
        cell_leakage_power : 10.0298;
        leakage_power () {
            value : 10.7364;
            when : "!A1&!A2&!B1&!SLEEP";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 6.97204;
            when : "!A1&!A2&!B1&SLEEP";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 11.4474;
            when : "!A1&!A2&B1&!SLEEP";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 9.83502;
            when : "!A1&!A2&B1&SLEEP";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 12.8519;
            when : "!A1&A2&!B1&!SLEEP";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 7.0587;
            when : "!A1&A2&!B1&SLEEP";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 11.8413;
            when : "!A1&A2&B1&!SLEEP";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 9.91301;
            when : "!A1&A2&B1&SLEEP";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 14.1877;
            when : "A1&!A2&!B1&!SLEEP";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 7.57444;
            when : "A1&!A2&!B1&SLEEP";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 11.8414;
            when : "A1&!A2&B1&!SLEEP";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 10.3648;
            when : "A1&!A2&B1&SLEEP";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 9.30781;
            when : "A1&A2&!B1&!SLEEP";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 8.79913;
            when : "A1&A2&!B1&SLEEP";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 8.89203;
            when : "A1&A2&B1&!SLEEP";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 8.85315;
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
            capacitance : 0.002586025;
            rise_capacitance : 0.00259696;
            fall_capacitance : 0.00257509;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_transition : 1.5;
        }
        pin ("A2") {
            direction : "input";
            capacitance : 0.00231676;
            rise_capacitance : 0.00232884;
            fall_capacitance : 0.00230468;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_transition : 1.5;
        }
        pin ("B1") {
            direction : "input";
            capacitance : 0.00245032;
            rise_capacitance : 0.00245418;
            fall_capacitance : 0.00244646;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_transition : 1.5;
        }
        pin ("SLEEP") {
            direction : "input";
            capacitance : 0.00146522;
            rise_capacitance : 0.00146273;
            fall_capacitance : 0.00146771;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_transition : 1.5;
            internal_power () {
                rise_power ("energy_slew") {
                    values("0.00321869, 0.00317494, 0.00313795, 0.00310306, 0.00306294");
                }
                fall_power ("energy_slew") {
                    values("0.00861888, 0.00845847, 0.00838578, 0.00832799, 0.00825268");
                }
            }
        }
        pin ("Y") {
            direction : "output";
            function : "!((A1&A2)|B1)";
            max_capacitance : 0.0741677;
            max_transition : 2.36031;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                related_pin : "A1";
                rise_power ("energy_slew_load") {
                    values("0.0101194, 0.0128608, 0.0172608, 0.0273909, 0.104148", \
                            "0.00989022, 0.0126913, 0.0171445, 0.0273272, 0.104139", \
                            "0.00971061, 0.0125293, 0.0170122, 0.027241, 0.104123", \
                            "0.00956441, 0.0123633, 0.0168402, 0.0270898, 0.104055", \
                            "0.00981461, 0.0125236, 0.0168922, 0.0269934, 0.103668");
                }
                fall_power ("energy_slew_load") {
                    values("0.00397822, 0.00124522, -0.00314922, -0.0132791, -0.0902719", \
                            "0.0037853, 0.00115997, -0.00316326, -0.0132332, -0.0901688", \
                            "0.00363107, 0.00103154, -0.00325094, -0.0132752, -0.0901523", \
                            "0.00341941, 0.000812656, -0.00344718, -0.0134106, -0.0901782", \
                            "0.00336728, 0.000637248, -0.00373128, -0.0137753, -0.0903971");
                }
            }
            timing () {
                related_pin : "A1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_slew_load") {
                    values("0.150243, 0.199449, 0.277268, 0.454126, 1.78053", \
                            "0.165842, 0.215901, 0.294536, 0.472238, 1.79961", \
                            "0.194296, 0.244541, 0.323588, 0.501986, 1.83055", \
                            "0.264897, 0.31436, 0.393012, 0.571543, 1.90155", \
                            "0.663911, 0.758842, 0.885068, 1.11243, 2.44569");
                }
                rise_transition ("delay_slew_load") {
                    values("0.155748, 0.219787, 0.321998, 0.556498, 2.33759", \
                            "0.156055, 0.22006, 0.322155, 0.556589, 2.33759", \
                            "0.155766, 0.220089, 0.322256, 0.556642, 2.33759", \
                            "0.162069, 0.221065, 0.321419, 0.556572, 2.33759", \
                            "0.349877, 0.418037, 0.507998, 0.679931, 2.33746");
                }
                cell_fall ("delay_slew_load") {
                    values("0.0799673, 0.110567, 0.158375, 0.26555, 1.05487", \
                            "0.0960693, 0.127485, 0.175866, 0.283556, 1.07328", \
                            "0.117656, 0.149496, 0.198399, 0.306587, 1.0969", \
                            "0.156188, 0.194521, 0.247257, 0.356494, 1.14856", \
                            "0.28343, 0.371316, 0.479734, 0.664865, 1.54842");
                }
                fall_transition ("delay_slew_load") {
                    values("0.0898148, 0.132534, 0.196523, 0.338894, 1.39067", \
                            "0.0899382, 0.132831, 0.196781, 0.339113, 1.39068", \
                            "0.092517, 0.133376, 0.196719, 0.339042, 1.39067", \
                            "0.111901, 0.146695, 0.203859, 0.339697, 1.39063", \
                            "0.262013, 0.305338, 0.366831, 0.491917, 1.41447");
                }
            }
            internal_power () {
                related_pin : "A2";
                rise_power ("energy_slew_load") {
                    values("0.0115755, 0.0143084, 0.018702, 0.028823, 0.10552", \
                            "0.0113767, 0.0141392, 0.018557, 0.0287008, 0.105419", \
                            "0.0112624, 0.0140401, 0.018477, 0.0286466, 0.105397", \
                            "0.0111538, 0.0139279, 0.0183687, 0.0285558, 0.105345", \
                            "0.011365, 0.0140778, 0.0184462, 0.0285358, 0.105048");
                }
                fall_power ("energy_slew_load") {
                    values("0.00463038, 0.00190414, -0.00248539, -0.0126124, -0.0896024", \
                            "0.00444486, 0.0018064, -0.00252466, -0.0126011, -0.0895428", \
                            "0.00427864, 0.00167802, -0.00260616, -0.012631, -0.0895096", \
                            "0.00405654, 0.00145208, -0.00280627, -0.0127696, -0.0895389", \
                            "0.0039168, 0.00120182, -0.00315037, -0.0131768, -0.0897691");
                }
            }
            timing () {
                related_pin : "A2";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_slew_load") {
                    values("0.177714, 0.227278, 0.305474, 0.482756, 1.81025", \
                            "0.193881, 0.243816, 0.322322, 0.499942, 1.82783", \
                            "0.223354, 0.273463, 0.352237, 0.530225, 1.85872", \
                            "0.294102, 0.343973, 0.422628, 0.600769, 1.93005", \
                            "0.725121, 0.811489, 0.92922, 1.14643, 2.47602");
                }
                rise_transition ("delay_slew_load") {
                    values("0.178986, 0.242781, 0.344634, 0.578797, 2.3603", \
                            "0.179088, 0.242831, 0.344706, 0.578795, 2.36031", \
                            "0.17893, 0.242757, 0.344679, 0.578811, 2.3603", \
                            "0.180728, 0.242073, 0.344213, 0.578671, 2.3603", \
                            "0.360563, 0.426926, 0.515703, 0.689763, 2.36023");
                }
                cell_fall ("delay_slew_load") {
                    values("0.0890052, 0.120236, 0.168724, 0.276695, 1.06639", \
                            "0.105368, 0.137379, 0.186419, 0.29478, 1.08483", \
                            "0.12557, 0.157918, 0.207408, 0.31622, 1.10681", \
                            "0.160941, 0.196816, 0.248423, 0.357889, 1.14973", \
                            "0.286432, 0.356458, 0.445208, 0.604827, 1.46886");
                }
                fall_transition ("delay_slew_load") {
                    values("0.0908374, 0.13461, 0.198788, 0.340781, 1.39081", \
                            "0.0908998, 0.134695, 0.198818, 0.34072, 1.3908", \
                            "0.0918339, 0.134729, 0.198715, 0.340644, 1.39079", \
                            "0.104574, 0.142997, 0.20312, 0.341055, 1.39076", \
                            "0.216954, 0.258095, 0.318675, 0.449085, 1.41495");
                }
            }
            internal_power () {
                related_pin : "B1";
                rise_power ("energy_slew_load") {
                    values("0.0138679, 0.0166109, 0.0210112, 0.031137, 0.107829", \
                            "0.0137014, 0.0164742, 0.0209031, 0.0310598, 0.107787", \
                            "0.0136083, 0.0163829, 0.0208194, 0.0309935, 0.10775", \
                            "0.0135293, 0.0162987, 0.0207335, 0.0309155, 0.107703", \
                            "0.013464, 0.0162128, 0.0206224, 0.0307672, 0.107371");
                }
                fall_power ("energy_slew_load") {
                    values("0.00692995, 0.00416149, -0.000263207, -0.010422, -0.0874514", \
                            "0.0067463, 0.00402459, -0.000358268, -0.0104726, -0.0874489", \
                            "0.00665485, 0.00394274, -0.000431567, -0.0105352, -0.0874931", \
                            "0.00649849, 0.00380166, -0.000556996, -0.010632, -0.0875328", \
                            "0.00639299, 0.00365431, -0.00073512, -0.0108347, -0.0876694");
                }
            }
            timing () {
                related_pin : "B1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_slew_load") {
                    values("0.21113, 0.260778, 0.339009, 0.516329, 1.84386", \
                            "0.231306, 0.281309, 0.359909, 0.537658, 1.86575", \
                            "0.264569, 0.314638, 0.393403, 0.571466, 1.9002", \
                            "0.334612, 0.384572, 0.463312, 0.641505, 1.97106", \
                            "0.744614, 0.817284, 0.9208, 1.12683, 2.46482");
                }
                rise_transition ("delay_slew_load") {
                    values("0.179016, 0.242767, 0.344659, 0.578767, 2.36031", \
                            "0.179115, 0.242855, 0.344724, 0.578806, 2.36031", \
                            "0.179161, 0.242924, 0.344764, 0.578844, 2.36031", \
                            "0.179167, 0.242732, 0.344643, 0.57882, 2.36031", \
                            "0.290802, 0.353592, 0.44627, 0.64575, 2.36023");
                }
                cell_fall ("delay_slew_load") {
                    values("0.0862135, 0.109088, 0.143956, 0.220422, 0.765439", \
                            "0.102896, 0.12588, 0.160858, 0.237412, 0.782493", \
                            "0.125079, 0.148163, 0.183274, 0.259966, 0.805246", \
                            "0.169941, 0.195944, 0.232978, 0.31013, 0.856473", \
                            "0.349729, 0.404159, 0.476825, 0.609355, 1.25814");
                }
                fall_transition ("delay_slew_load") {
                    values("0.0827686, 0.114617, 0.161223, 0.260994, 0.983687", \
                            "0.0827242, 0.114787, 0.161392, 0.261138, 0.983718", \
                            "0.0835494, 0.114796, 0.161112, 0.260945, 0.98368", \
                            "0.0974487, 0.125369, 0.167717, 0.262519, 0.983535", \
                            "0.221624, 0.257248, 0.306329, 0.402835, 1.03228");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_fall ("delay_slew_load") {
                    values("0.457297, 0.48705, 0.529073, 0.613602, 1.16236", \
                            "0.474582, 0.504321, 0.54632, 0.630871, 1.17964", \
                            "0.505, 0.534748, 0.57675, 0.661297, 1.21006", \
                            "0.572317, 0.602069, 0.644101, 0.728623, 1.27739", \
                            "1.03466, 1.06644, 1.11074, 1.19827, 1.7494");
                }
                fall_transition ("delay_slew_load") {
                    values("0.111703, 0.143312, 0.18834, 0.28167, 0.979373", \
                            "0.111491, 0.143283, 0.188309, 0.281685, 0.979382", \
                            "0.111661, 0.143336, 0.188347, 0.281678, 0.979377", \
                            "0.111705, 0.143287, 0.188331, 0.281662, 0.979376", \
                            "0.123155, 0.154977, 0.200049, 0.291961, 0.98095");
                }
            }
        }
    }
}
