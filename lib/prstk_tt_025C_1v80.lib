/* prstk_tt_025C_1v80: made by prstk-char liberty --cell prstk_aoi21_1 --cell prstk_aoi21t_1 --cell prstk_maj3b_1 --corner tt_025C_1v80 --corner ss_100C_1v60 */
/* formatted from the JSON of prstk-char measure under build/char; do not edit */
library ("prstk_tt_025C_1v80") {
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
    default_operating_conditions : "tt_025C_1v80";
    nom_process : 1;
    nom_temperature : 25;
    nom_voltage : 1.8;
    operating_conditions ("tt_025C_1v80") {
        process : 1;
        temperature : 25;
        voltage : 1.8;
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
    voltage_map ("VPWR", 1.8);
    voltage_map ("VGND", 0);
    voltage_map ("VPB", 1.8);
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
        cell_leakage_power : 1.2519;
        leakage_power () {
            value : 0.286259;
            when : "!A1&!A2&!B1&!SLEEP";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 0.188682;
            when : "!A1&!A2&!B1&SLEEP";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 0.21522;
            when : "!A1&!A2&B1&!SLEEP";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 0.211546;
            when : "!A1&!A2&B1&SLEEP";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 0.473117;
            when : "!A1&A2&!B1&!SLEEP";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 0.197195;
            when : "!A1&A2&!B1&SLEEP";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 2.98161;
            when : "!A1&A2&B1&!SLEEP";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 0.222856;
            when : "!A1&A2&B1&SLEEP";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 0.430529;
            when : "A1&!A2&!B1&!SLEEP";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 0.202316;
            when : "A1&!A2&!B1&SLEEP";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 2.98166;
            when : "A1&!A2&B1&!SLEEP";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 0.224805;
            when : "A1&!A2&B1&SLEEP";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 5.4785;
            when : "A1&A2&!B1&!SLEEP";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 0.221668;
            when : "A1&A2&!B1&SLEEP";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 5.46426;
            when : "A1&A2&B1&!SLEEP";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 0.250108;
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
            capacitance : 0.00270702;
            rise_capacitance : 0.00270238;
            fall_capacitance : 0.00271166;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_transition : 1.5;
        }
        pin ("A2") {
            direction : "input";
            capacitance : 0.002659015;
            rise_capacitance : 0.00267162;
            fall_capacitance : 0.00264641;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_transition : 1.5;
        }
        pin ("B1") {
            direction : "input";
            capacitance : 0.002408035;
            rise_capacitance : 0.00240056;
            fall_capacitance : 0.00241551;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_transition : 1.5;
        }
        pin ("SLEEP") {
            direction : "input";
            capacitance : 0.001519755;
            rise_capacitance : 0.00151918;
            fall_capacitance : 0.00152033;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_transition : 1.5;
            internal_power () {
                rise_power ("energy_slew") {
                    values("0.00238254, 0.00234341, 0.00233445, 0.00226405, 0.00272928");
                }
                fall_power ("energy_slew") {
                    values("0.013247, 0.0129451, 0.0128804, 0.0128264, 0.0129604");
                }
            }
        }
        pin ("Y") {
            direction : "output";
            function : "!((A1&A2)|B1)";
            max_capacitance : 0.0741677;
            max_transition : 1.61141;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                related_pin : "A1";
                rise_power ("energy_slew_load") {
                    values("0.00917528, 0.0128736, 0.0185539, 0.031454, 0.128961", \
                            "0.00864306, 0.0123897, 0.0182215, 0.0313078, 0.129034", \
                            "0.00851024, 0.0121446, 0.0179284, 0.0310597, 0.128983", \
                            "0.00857941, 0.0120849, 0.0177401, 0.030769, 0.128816", \
                            "0.0102437, 0.0134448, 0.0187831, 0.0313396, 0.128517");
                }
                fall_power ("energy_slew_load") {
                    values("-0.00123227, -0.00455518, -0.0100502, -0.0228322, -0.120248", \
                            "-0.00155205, -0.00474106, -0.0101327, -0.0228161, -0.120131", \
                            "-0.00176074, -0.0049976, -0.0103476, -0.0229407, -0.120135", \
                            "-0.00185224, -0.00520842, -0.0106079, -0.0231725, -0.120203", \
                            "-0.000322536, -0.00412178, -0.00994879, -0.0229916, -0.120386");
                }
            }
            timing () {
                related_pin : "A1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_slew_load") {
                    values("0.0504447, 0.0851165, 0.138269, 0.2588, 1.16914", \
                            "0.0643867, 0.0992433, 0.15364, 0.275768, 1.18802", \
                            "0.0931007, 0.126869, 0.180679, 0.303102, 1.21702", \
                            "0.142305, 0.190532, 0.247784, 0.368903, 1.28363", \
                            "0.35937, 0.46752, 0.598666, 0.818301, 1.80127");
                }
                rise_transition ("delay_slew_load") {
                    values("0.0533055, 0.0982268, 0.169833, 0.334386, 1.58353", \
                            "0.0520979, 0.097987, 0.169795, 0.334405, 1.58352", \
                            "0.0609074, 0.0995258, 0.169515, 0.334404, 1.58352", \
                            "0.0888775, 0.12599, 0.182133, 0.334636, 1.58353", \
                            "0.213458, 0.292623, 0.385592, 0.540462, 1.59509");
                }
                cell_fall ("delay_slew_load") {
                    values("0.0276971, 0.0444874, 0.0707638, 0.130902, 0.586947", \
                            "0.0411785, 0.0584832, 0.0852926, 0.145904, 0.602406", \
                            "0.0547067, 0.0790541, 0.108123, 0.168929, 0.625839", \
                            "0.0677508, 0.104995, 0.148827, 0.222221, 0.679289", \
                            "0.0376981, 0.124133, 0.226579, 0.397061, 1.08463");
                }
                fall_transition ("delay_slew_load") {
                    values("0.0272026, 0.0489794, 0.0840574, 0.164744, 0.778289", \
                            "0.0293231, 0.0493301, 0.0839972, 0.164783, 0.778282", \
                            "0.041318, 0.0606788, 0.0891112, 0.164855, 0.778284", \
                            "0.0642247, 0.0892162, 0.121093, 0.184276, 0.77827", \
                            "0.179283, 0.234894, 0.299788, 0.407547, 0.916581");
                }
            }
            internal_power () {
                related_pin : "A2";
                rise_power ("energy_slew_load") {
                    values("0.01232, 0.0158315, 0.0214255, 0.0342666, 0.131701", \
                            "0.0118197, 0.01544, 0.0211481, 0.0341109, 0.131684", \
                            "0.0116403, 0.0152246, 0.0209308, 0.0339421, 0.131653", \
                            "0.0116532, 0.0151473, 0.0207824, 0.0337409, 0.131544", \
                            "0.0131223, 0.0164076, 0.0217848, 0.0343588, 0.131435");
                }
                fall_power ("energy_slew_load") {
                    values("-0.00117455, -0.00460524, -0.0101547, -0.0229715, -0.120414", \
                            "-0.00163008, -0.00483364, -0.0102514, -0.0229582, -0.120297", \
                            "-0.00185077, -0.00508579, -0.010446, -0.0230669, -0.120295", \
                            "-0.00203289, -0.00534938, -0.0107318, -0.0232999, -0.120359", \
                            "-0.00124079, -0.00488716, -0.0105719, -0.0234504, -0.120624");
                }
            }
            timing () {
                related_pin : "A2";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_slew_load") {
                    values("0.0716126, 0.105106, 0.15786, 0.278212, 1.18853", \
                            "0.0856844, 0.120026, 0.17372, 0.295098, 1.20663", \
                            "0.114047, 0.147805, 0.201395, 0.323125, 1.2358", \
                            "0.174623, 0.215116, 0.268686, 0.389685, 1.30292", \
                            "0.434833, 0.526799, 0.644984, 0.851502, 1.82229");
                }
                rise_transition ("delay_slew_load") {
                    values("0.0694353, 0.114435, 0.186245, 0.35115, 1.60113", \
                            "0.0689665, 0.114359, 0.186248, 0.35118, 1.60112", \
                            "0.0719543, 0.114247, 0.186139, 0.351181, 1.60113", \
                            "0.098322, 0.133953, 0.194552, 0.351049, 1.60113", \
                            "0.230991, 0.305898, 0.3956, 0.548188, 1.61141");
                }
                cell_fall ("delay_slew_load") {
                    values("0.0364082, 0.0528362, 0.0790056, 0.139059, 0.595016", \
                            "0.0492864, 0.0667541, 0.0934171, 0.153886, 0.61023", \
                            "0.0632786, 0.0849328, 0.113706, 0.174692, 0.631628", \
                            "0.0802376, 0.112231, 0.151033, 0.220996, 0.680117", \
                            "0.0625344, 0.14407, 0.239535, 0.39619, 1.03402");
                }
                fall_transition ("delay_slew_load") {
                    values("0.0271766, 0.0488471, 0.083957, 0.164674, 0.77827", \
                            "0.0286923, 0.0492127, 0.0839954, 0.164707, 0.778265", \
                            "0.0376866, 0.0561036, 0.0873078, 0.164907, 0.778263", \
                            "0.0576418, 0.0790057, 0.109409, 0.177075, 0.778256", \
                            "0.171368, 0.212394, 0.26437, 0.356501, 0.86994");
                }
            }
            internal_power () {
                related_pin : "B1";
                rise_power ("energy_slew_load") {
                    values("0.0147269, 0.0183054, 0.02395, 0.0368348, 0.134312", \
                            "0.0141691, 0.0178041, 0.023546, 0.0365667, 0.134239", \
                            "0.0139891, 0.0175699, 0.023282, 0.0363249, 0.134159", \
                            "0.0138892, 0.0174184, 0.0230755, 0.0360565, 0.133981", \
                            "0.0140806, 0.0175228, 0.023078, 0.035902, 0.133477");
                }
                fall_power ("energy_slew_load") {
                    values("0.00214629, -0.00128374, -0.00682426, -0.0196346, -0.117081", \
                            "0.00193657, -0.00145554, -0.00696495, -0.0197431, -0.117145", \
                            "0.00181593, -0.00160926, -0.0071198, -0.0198594, -0.117195", \
                            "0.00161909, -0.00179968, -0.00729803, -0.020014, -0.117259", \
                            "0.00268746, -0.000925495, -0.00664873, -0.0196587, -0.117276");
                }
            }
            timing () {
                related_pin : "B1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_slew_load") {
                    values("0.0955067, 0.129487, 0.182614, 0.303297, 1.21395", \
                            "0.112362, 0.14686, 0.200794, 0.322643, 1.235", \
                            "0.14101, 0.175015, 0.228699, 0.350749, 1.26453", \
                            "0.199396, 0.236686, 0.290245, 0.411831, 1.32648", \
                            "0.463725, 0.543229, 0.644929, 0.82615, 1.79135");
                }
                rise_transition ("delay_slew_load") {
                    values("0.0692679, 0.114368, 0.186239, 0.351181, 1.60113", \
                            "0.0694158, 0.114375, 0.186258, 0.35117, 1.60112", \
                            "0.0699375, 0.114464, 0.186251, 0.351174, 1.60113", \
                            "0.0833121, 0.122995, 0.190025, 0.351223, 1.60113", \
                            "0.201911, 0.257088, 0.331031, 0.478054, 1.61013");
                }
                cell_fall ("delay_slew_load") {
                    values("0.0360513, 0.0488495, 0.0682663, 0.111575, 0.434766", \
                            "0.0514023, 0.0641627, 0.0836587, 0.127079, 0.450414", \
                            "0.0729692, 0.0884462, 0.108594, 0.151928, 0.475356", \
                            "0.100375, 0.123683, 0.153987, 0.208236, 0.532482", \
                            "0.129425, 0.184292, 0.256365, 0.385434, 0.939091");
                }
                fall_transition ("delay_slew_load") {
                    values("0.030281, 0.045569, 0.0700251, 0.126589, 0.558194", \
                            "0.0308387, 0.045487, 0.0700568, 0.12668, 0.558217", \
                            "0.041492, 0.0545556, 0.0750899, 0.127414, 0.558205", \
                            "0.0637254, 0.0826458, 0.106323, 0.150818, 0.558123", \
                            "0.173898, 0.219045, 0.272911, 0.362363, 0.746406");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_fall ("delay_slew_load") {
                    values("0.265869, 0.28457, 0.310244, 0.361453, 0.69535", \
                            "0.281388, 0.29998, 0.325718, 0.376894, 0.710784", \
                            "0.307779, 0.326409, 0.352107, 0.403307, 0.737203", \
                            "0.366923, 0.385496, 0.411228, 0.462406, 0.796298", \
                            "0.71664, 0.738876, 0.768428, 0.824535, 1.16546");
                }
                fall_transition ("delay_slew_load") {
                    values("0.0517513, 0.0681559, 0.0925249, 0.146323, 0.563253", \
                            "0.0515227, 0.068281, 0.0925822, 0.146371, 0.563265", \
                            "0.0516963, 0.0682116, 0.0925387, 0.146338, 0.563254", \
                            "0.051582, 0.0682639, 0.0925715, 0.146363, 0.563261", \
                            "0.0643382, 0.0818024, 0.106454, 0.158787, 0.56727");
                }
            }
        }
    }
    cell ("prstk_aoi21t_1") {
        area : 17.5168;
        cell_leakage_power : 1.21861;
        leakage_power () {
            value : 0.236311;
            when : "!A1&!A2&!B1&!SLEEP";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 0.177255;
            when : "!A1&!A2&!B1&SLEEP";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 0.215445;
            when : "!A1&!A2&B1&!SLEEP";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 0.173614;
            when : "!A1&!A2&B1&SLEEP";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 0.36422;
            when : "!A1&A2&!B1&!SLEEP";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 0.180517;
            when : "!A1&A2&!B1&SLEEP";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 2.98182;
            when : "!A1&A2&B1&!SLEEP";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 0.174627;
            when : "!A1&A2&B1&SLEEP";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 0.368747;
            when : "A1&!A2&!B1&!SLEEP";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 0.180849;
            when : "A1&!A2&!B1&SLEEP";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 2.98165;
            when : "A1&!A2&B1&!SLEEP";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 0.174593;
            when : "A1&!A2&B1&SLEEP";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 5.47852;
            when : "A1&A2&!B1&!SLEEP";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 0.173155;
            when : "A1&A2&!B1&SLEEP";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 5.46438;
            when : "A1&A2&B1&!SLEEP";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 0.172033;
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
            capacitance : 0.0026372;
            rise_capacitance : 0.00264949;
            fall_capacitance : 0.00262491;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_transition : 1.5;
        }
        pin ("A2") {
            direction : "input";
            capacitance : 0.00244158;
            rise_capacitance : 0.00245684;
            fall_capacitance : 0.00242632;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_transition : 1.5;
        }
        pin ("B1") {
            direction : "input";
            capacitance : 0.002396915;
            rise_capacitance : 0.00241072;
            fall_capacitance : 0.00238311;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_transition : 1.5;
        }
        pin ("SLEEP") {
            direction : "input";
            capacitance : 0.001570855;
            rise_capacitance : 0.00156249;
            fall_capacitance : 0.00157922;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_transition : 1.5;
            internal_power () {
                rise_power ("energy_slew") {
                    values("0.00227421, 0.0021856, 0.00217953, 0.00211303, 0.00274136");
                }
                fall_power ("energy_slew") {
                    values("0.0097473, 0.0094101, 0.00935949, 0.00930902, 0.00949673");
                }
            }
        }
        pin ("Y") {
            direction : "output";
            function : "!((A1&A2)|B1)";
            max_capacitance : 0.0741677;
            max_transition : 1.6301;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                related_pin : "A1";
                rise_power ("energy_slew_load") {
                    values("0.0108967, 0.0143856, 0.0199705, 0.0328104, 0.13029", \
                            "0.0103603, 0.013962, 0.019645, 0.0325782, 0.130154", \
                            "0.0101607, 0.0137379, 0.019436, 0.032426, 0.130121", \
                            "0.0101373, 0.0136377, 0.019277, 0.0322361, 0.130031", \
                            "0.0115354, 0.0148299, 0.020214, 0.0328005, 0.129955");
                }
                fall_power ("energy_slew_load") {
                    values("0.00139054, -0.00201965, -0.00755292, -0.0203583, -0.117792", \
                            "0.00109463, -0.00211964, -0.00752915, -0.02023, -0.117563", \
                            "0.000869061, -0.00237239, -0.0077312, -0.0203493, -0.117575", \
                            "0.000690508, -0.0026368, -0.00802471, -0.020592, -0.117644", \
                            "0.00123074, -0.00237105, -0.00802176, -0.0208645, -0.117968");
                }
            }
            timing () {
                related_pin : "A1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_slew_load") {
                    values("0.0763091, 0.110734, 0.16421, 0.285333, 1.19688", \
                            "0.0901148, 0.125375, 0.179665, 0.301593, 1.21401", \
                            "0.118184, 0.15312, 0.207435, 0.32978, 1.24318", \
                            "0.181143, 0.220893, 0.274662, 0.396465, 1.31047", \
                            "0.453269, 0.542565, 0.658131, 0.861668, 1.83015");
                }
                rise_transition ("delay_slew_load") {
                    values("0.0763583, 0.120592, 0.191719, 0.356031, 1.60588", \
                            "0.0761243, 0.120579, 0.191734, 0.356057, 1.60587", \
                            "0.0778561, 0.120118, 0.191645, 0.356049, 1.60588", \
                            "0.102958, 0.137845, 0.198897, 0.355816, 1.60588", \
                            "0.237397, 0.310309, 0.398565, 0.550105, 1.61573");
                }
                cell_fall ("delay_slew_load") {
                    values("0.0511531, 0.0730251, 0.106862, 0.182331, 0.743055", \
                            "0.0643454, 0.0872864, 0.121756, 0.197712, 0.758896", \
                            "0.0787473, 0.103871, 0.139029, 0.215526, 0.777393", \
                            "0.0975064, 0.128738, 0.17015, 0.251701, 0.815612", \
                            "0.0888793, 0.167352, 0.261348, 0.417971, 1.11081");
                }
                fall_transition ("delay_slew_load") {
                    values("0.0327113, 0.0607945, 0.104925, 0.204255, 0.955377", \
                            "0.0332372, 0.0609337, 0.104907, 0.204166, 0.955384", \
                            "0.0379398, 0.0635985, 0.105771, 0.204105, 0.955376", \
                            "0.0497414, 0.077237, 0.118181, 0.209922, 0.955388", \
                            "0.148543, 0.1968, 0.254778, 0.357392, 1.01099");
                }
            }
            internal_power () {
                related_pin : "A2";
                rise_power ("energy_slew_load") {
                    values("0.0131163, 0.0165799, 0.0221507, 0.0349781, 0.132411", \
                            "0.0127188, 0.0162612, 0.0218915, 0.0347717, 0.132258", \
                            "0.0125582, 0.0160985, 0.0217481, 0.0346699, 0.132233", \
                            "0.0125239, 0.016017, 0.0216326, 0.0345416, 0.132172", \
                            "0.0138198, 0.017141, 0.0225424, 0.0351356, 0.132202");
                }
                fall_power ("energy_slew_load") {
                    values("0.00190265, -0.00150484, -0.00703769, -0.0198436, -0.117277", \
                            "0.00150779, -0.00168998, -0.00709337, -0.0197907, -0.117121", \
                            "0.00123196, -0.00198608, -0.00733116, -0.0199388, -0.117154", \
                            "0.00103359, -0.00227246, -0.00764018, -0.0201829, -0.117216", \
                            "0.00139403, -0.00216404, -0.00777553, -0.0205708, -0.117583");
                }
            }
            timing () {
                related_pin : "A2";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_slew_load") {
                    values("0.0917169, 0.127054, 0.181402, 0.303496, 1.2167", \
                            "0.106754, 0.142586, 0.197403, 0.319928, 1.23361", \
                            "0.134949, 0.170787, 0.225724, 0.348557, 1.26285", \
                            "0.202168, 0.238949, 0.293192, 0.415757, 1.3304", \
                            "0.506568, 0.588001, 0.696005, 0.890734, 1.85109");
                }
                rise_transition ("delay_slew_load") {
                    values("0.0925259, 0.136408, 0.207237, 0.371259, 1.62144", \
                            "0.0926247, 0.136483, 0.207225, 0.371291, 1.62144", \
                            "0.0919214, 0.135806, 0.207247, 0.371287, 1.62144", \
                            "0.111649, 0.14807, 0.211577, 0.371153, 1.62144", \
                            "0.252309, 0.321293, 0.40679, 0.556476, 1.6301");
                }
                cell_fall ("delay_slew_load") {
                    values("0.0558746, 0.0777471, 0.111532, 0.186956, 0.747659", \
                            "0.0680072, 0.0909807, 0.125474, 0.201426, 0.762606", \
                            "0.0821266, 0.106345, 0.141295, 0.217746, 0.779581", \
                            "0.100891, 0.128591, 0.167455, 0.247365, 0.810635", \
                            "0.0991928, 0.162953, 0.241191, 0.374055, 1.03141");
                }
                fall_transition ("delay_slew_load") {
                    values("0.0325402, 0.06066, 0.104785, 0.204172, 0.955382", \
                            "0.0327867, 0.0607623, 0.104746, 0.204143, 0.955375", \
                            "0.0363088, 0.0625738, 0.105322, 0.204059, 0.955381", \
                            "0.0447487, 0.0716328, 0.113804, 0.208193, 0.955377", \
                            "0.126696, 0.167246, 0.21837, 0.315429, 1.00178");
                }
            }
            internal_power () {
                related_pin : "B1";
                rise_power ("energy_slew_load") {
                    values("0.0155847, 0.0190737, 0.024657, 0.0374914, 0.134929", \
                            "0.0151679, 0.0187027, 0.0243306, 0.037211, 0.1347", \
                            "0.0150479, 0.0185721, 0.0242041, 0.0371088, 0.134658", \
                            "0.0149621, 0.0184716, 0.0240875, 0.0369862, 0.134596", \
                            "0.0151454, 0.0185949, 0.0241469, 0.0369551, 0.134423");
                }
                fall_power ("energy_slew_load") {
                    values("0.00473865, 0.0012526, -0.00433112, -0.0171742, -0.11465", \
                            "0.00464138, 0.00121134, -0.00432078, -0.0171097, -0.114522", \
                            "0.00445427, 0.00104568, -0.00446563, -0.0172263, -0.114594", \
                            "0.00429036, 0.000869126, -0.00464053, -0.0173685, -0.11465", \
                            "0.0046048, 0.00108181, -0.00453771, -0.0174052, -0.114779");
                }
            }
            timing () {
                related_pin : "B1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_slew_load") {
                    values("0.112858, 0.148171, 0.202483, 0.324561, 1.23776", \
                            "0.130949, 0.166609, 0.221312, 0.343772, 1.25741", \
                            "0.159988, 0.195667, 0.250426, 0.373138, 1.28733", \
                            "0.221507, 0.258011, 0.312728, 0.435523, 1.35036", \
                            "0.521556, 0.592297, 0.686018, 0.859287, 1.8182");
                }
                rise_transition ("delay_slew_load") {
                    values("0.092703, 0.136534, 0.207334, 0.371308, 1.62144", \
                            "0.092539, 0.136495, 0.207322, 0.37132, 1.62144", \
                            "0.0923167, 0.136355, 0.207309, 0.371305, 1.62144", \
                            "0.101136, 0.141928, 0.209399, 0.371265, 1.62144", \
                            "0.217227, 0.269694, 0.342344, 0.489355, 1.62947");
                }
                cell_fall ("delay_slew_load") {
                    values("0.0611846, 0.0795836, 0.106886, 0.166659, 0.601102", \
                            "0.0750782, 0.0936047, 0.121051, 0.180927, 0.615488", \
                            "0.0910167, 0.109929, 0.13755, 0.197649, 0.632557", \
                            "0.11539, 0.137424, 0.168506, 0.231906, 0.668349", \
                            "0.16067, 0.209757, 0.274158, 0.389746, 0.939571");
                }
                fall_transition ("delay_slew_load") {
                    values("0.0423533, 0.0644739, 0.0983977, 0.174567, 0.748994", \
                            "0.0421338, 0.0643123, 0.0982788, 0.174525, 0.748987", \
                            "0.0441373, 0.0657509, 0.0988746, 0.174343, 0.748985", \
                            "0.0537082, 0.0760085, 0.108412, 0.180085, 0.749013", \
                            "0.142102, 0.178515, 0.224284, 0.306982, 0.818487");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_fall ("delay_slew_load") {
                    values("0.212, 0.233677, 0.264205, 0.326986, 0.76254", \
                            "0.226655, 0.24829, 0.278815, 0.341581, 0.77714", \
                            "0.253339, 0.275011, 0.305537, 0.368318, 0.80387", \
                            "0.311968, 0.333669, 0.364229, 0.427031, 0.862592", \
                            "0.619759, 0.645748, 0.68098, 0.749551, 1.19115");
                }
                fall_transition ("delay_slew_load") {
                    values("0.0567773, 0.0788251, 0.111327, 0.18338, 0.749445", \
                            "0.0567444, 0.0787533, 0.111357, 0.183348, 0.749448", \
                            "0.0567729, 0.0788189, 0.111331, 0.183378, 0.749445", \
                            "0.057006, 0.0789992, 0.111516, 0.183466, 0.749452", \
                            "0.0737962, 0.0975509, 0.130266, 0.199994, 0.753752");
                }
            }
        }
    }
    cell ("prstk_maj3b_1") {
        area : 25.024;
        cell_leakage_power : 1.21755;
        leakage_power () {
            value : 0.116519;
            when : "!A&!B&!C&!SLEEP";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 0.174495;
            when : "!A&!B&!C&SLEEP";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 0.384764;
            when : "!A&!B&C&!SLEEP";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 0.18362;
            when : "!A&!B&C&SLEEP";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 0.364129;
            when : "!A&B&!C&!SLEEP";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 0.180273;
            when : "!A&B&!C&SLEEP";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 2.90034;
            when : "!A&B&C&!SLEEP";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 0.174425;
            when : "!A&B&C&SLEEP";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 0.368558;
            when : "A&!B&!C&!SLEEP";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 0.180668;
            when : "A&!B&!C&SLEEP";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 5.47812;
            when : "A&!B&C&!SLEEP";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 0.173097;
            when : "A&!B&C&SLEEP";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 2.98764;
            when : "A&B&!C&!SLEEP";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 0.176421;
            when : "A&B&!C&SLEEP";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 5.46556;
            when : "A&B&C&!SLEEP";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 0.172162;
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
            capacitance : 0.00509916;
            rise_capacitance : 0.00514039;
            fall_capacitance : 0.00505793;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_transition : 1.5;
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.00455681;
            rise_capacitance : 0.0045878;
            fall_capacitance : 0.00452582;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_transition : 1.5;
        }
        pin ("C") {
            direction : "input";
            capacitance : 0.002401815;
            rise_capacitance : 0.0024148;
            fall_capacitance : 0.00238883;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_transition : 1.5;
        }
        pin ("SLEEP") {
            direction : "input";
            capacitance : 0.00153837;
            rise_capacitance : 0.00152975;
            fall_capacitance : 0.00154699;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_transition : 1.5;
            internal_power () {
                rise_power ("energy_slew") {
                    values("0.00169986, 0.00164054, 0.00161313, 0.00154876, 0.00219781");
                }
                fall_power ("energy_slew") {
                    values("0.00990698, 0.0095827, 0.00953708, 0.00948548, 0.00968023");
                }
            }
        }
        pin ("Y") {
            direction : "output";
            function : "!((A&B)|(A&C)|(B&C))";
            max_capacitance : 0.0741677;
            max_transition : 1.63978;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                related_pin : "A";
                rise_power ("energy_slew_load") {
                    values("0.0208866, 0.0243609, 0.0299371, 0.0427646, 0.140151", \
                            "0.0201119, 0.0237275, 0.0294243, 0.0423673, 0.139882", \
                            "0.0196867, 0.0233026, 0.0290423, 0.0420817, 0.139779", \
                            "0.019466, 0.0230109, 0.0286943, 0.0417259, 0.139614", \
                            "0.0205764, 0.0239295, 0.0293655, 0.0420106, 0.139275");
                }
                fall_power ("energy_slew_load") {
                    values("0.00151916, -0.00195431, -0.00753673, -0.0203796, -0.117874", \
                            "0.000995891, -0.00231078, -0.00774145, -0.0204322, -0.117752", \
                            "0.000544055, -0.00270374, -0.00805068, -0.0206287, -0.117784", \
                            "2.53322e-05, -0.00324028, -0.00855893, -0.0210248, -0.11789", \
                            "-8.203e-06, -0.00348719, -0.00903413, -0.0217442, -0.118465");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_slew_load") {
                    values("0.11515, 0.151767, 0.207308, 0.330731, 1.24631", \
                            "0.12706, 0.164668, 0.221135, 0.345476, 1.26188", \
                            "0.152766, 0.190375, 0.247187, 0.372341, 1.29032", \
                            "0.219641, 0.256185, 0.312412, 0.437399, 1.35688", \
                            "0.545837, 0.623339, 0.727157, 0.916615, 1.87423");
                }
                rise_transition ("delay_slew_load") {
                    values("0.101901, 0.146066, 0.217046, 0.381134, 1.63204", \
                            "0.101909, 0.145985, 0.216933, 0.380962, 1.63164", \
                            "0.101028, 0.145985, 0.216919, 0.380955, 1.63164", \
                            "0.114736, 0.153357, 0.219032, 0.380955, 1.63164", \
                            "0.256016, 0.32329, 0.407489, 0.556391, 1.63888");
                }
                cell_fall ("delay_slew_load") {
                    values("0.0776585, 0.101393, 0.136414, 0.213083, 0.776466", \
                            "0.0908762, 0.115302, 0.150942, 0.228175, 0.792045", \
                            "0.106435, 0.130944, 0.167032, 0.244937, 0.809774", \
                            "0.131477, 0.160342, 0.200353, 0.281047, 0.848154", \
                            "0.184216, 0.245926, 0.325615, 0.467234, 1.14436");
                }
                fall_transition ("delay_slew_load") {
                    values("0.0498072, 0.0774737, 0.121054, 0.22017, 0.972926", \
                            "0.0495989, 0.077359, 0.12088, 0.22002, 0.972576", \
                            "0.0515359, 0.0782629, 0.120891, 0.219956, 0.972573", \
                            "0.0623234, 0.089586, 0.130115, 0.224033, 0.972578", \
                            "0.159707, 0.20328, 0.258792, 0.361075, 1.02372");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("energy_slew_load") {
                    values("0.0205739, 0.0240626, 0.0296453, 0.0424767, 0.139868", \
                            "0.0201854, 0.0236875, 0.0292851, 0.0421328, 0.139547", \
                            "0.0200866, 0.0236025, 0.0292191, 0.0420953, 0.139553", \
                            "0.0199814, 0.023489, 0.0291008, 0.0419854, 0.139499", \
                            "0.0201887, 0.0236264, 0.0291667, 0.0419597, 0.139356");
                }
                fall_power ("energy_slew_load") {
                    values("-0.000228516, -0.00370545, -0.00928376, -0.0221185, -0.119583", \
                            "-0.000292891, -0.00372172, -0.00926537, -0.0220717, -0.11951", \
                            "-0.000474647, -0.0038709, -0.00937909, -0.0221467, -0.119536", \
                            "-0.000611147, -0.00402245, -0.00952739, -0.0222626, -0.119581", \
                            "-0.000479535, -0.0039795, -0.00956947, -0.0223927, -0.119704");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_slew_load") {
                    values("0.116971, 0.153269, 0.208612, 0.331891, 1.24717", \
                            "0.134576, 0.171211, 0.226796, 0.350272, 1.26572", \
                            "0.161819, 0.198565, 0.254302, 0.378018, 1.29385", \
                            "0.222471, 0.259632, 0.315368, 0.439321, 1.35577", \
                            "0.531931, 0.600912, 0.69309, 0.864915, 1.82347");
                }
                rise_transition ("delay_slew_load") {
                    values("0.102077, 0.146071, 0.216936, 0.380981, 1.63172", \
                            "0.101938, 0.146043, 0.216923, 0.380976, 1.63164", \
                            "0.101148, 0.145798, 0.216897, 0.380973, 1.63164", \
                            "0.110005, 0.151219, 0.21902, 0.380893, 1.63164", \
                            "0.228997, 0.281007, 0.353069, 0.499451, 1.63978");
                }
                cell_fall ("delay_slew_load") {
                    values("0.0718501, 0.0941475, 0.12812, 0.203699, 0.765116", \
                            "0.0861265, 0.108667, 0.142809, 0.218527, 0.780078", \
                            "0.104346, 0.127124, 0.161436, 0.237353, 0.799153", \
                            "0.130251, 0.155594, 0.192408, 0.270054, 0.832544", \
                            "0.170705, 0.222689, 0.290487, 0.412355, 1.05716");
                }
                fall_transition ("delay_slew_load") {
                    values("0.0428696, 0.0707281, 0.114444, 0.213643, 0.965662", \
                            "0.0428789, 0.0706861, 0.114437, 0.213613, 0.965666", \
                            "0.0443616, 0.0714354, 0.114511, 0.213592, 0.965662", \
                            "0.0515557, 0.0787776, 0.120654, 0.216474, 0.965662", \
                            "0.128521, 0.166936, 0.217327, 0.315821, 1.00904");
                }
            }
            internal_power () {
                related_pin : "C";
                rise_power ("energy_slew_load") {
                    values("0.0135759, 0.0170441, 0.0226154, 0.0354409, 0.132841", \
                            "0.0131314, 0.0167095, 0.0223722, 0.0352823, 0.132773", \
                            "0.0128935, 0.0164642, 0.0221516, 0.0351242, 0.132736", \
                            "0.0128192, 0.0163224, 0.0219603, 0.0349141, 0.132637", \
                            "0.0140769, 0.0174016, 0.0228079, 0.0354102, 0.132516");
                }
                fall_power ("energy_slew_load") {
                    values("0.00257394, -0.00086115, -0.00641474, -0.0192319, -0.116683", \
                            "0.00231374, -0.00102417, -0.0064871, -0.019213, -0.116562", \
                            "0.00211822, -0.00120001, -0.00662291, -0.0192919, -0.116552", \
                            "0.00187571, -0.0014752, -0.00689527, -0.0195093, -0.116613", \
                            "0.00218434, -0.00136102, -0.00697686, -0.0197973, -0.116917");
                }
            }
            timing () {
                related_pin : "C";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_slew_load") {
                    values("0.0888338, 0.124021, 0.178175, 0.300045, 1.21287", \
                            "0.103614, 0.139574, 0.194447, 0.317029, 1.23062", \
                            "0.131061, 0.167032, 0.222081, 0.345167, 1.25979", \
                            "0.197572, 0.234815, 0.288859, 0.411635, 1.32703", \
                            "0.495557, 0.578485, 0.68789, 0.884226, 1.84638");
                }
                rise_transition ("delay_slew_load") {
                    values("0.0898858, 0.13385, 0.204861, 0.369089, 1.61936", \
                            "0.0900043, 0.133952, 0.204884, 0.369062, 1.61936", \
                            "0.0891799, 0.132958, 0.204867, 0.369058, 1.61935", \
                            "0.10951, 0.145784, 0.209108, 0.368813, 1.61935", \
                            "0.248183, 0.318114, 0.404399, 0.554747, 1.62796");
                }
                cell_fall ("delay_slew_load") {
                    values("0.0631148, 0.0856737, 0.119785, 0.19545, 0.756979", \
                            "0.0768122, 0.0997721, 0.134241, 0.21027, 0.772213", \
                            "0.0922586, 0.11613, 0.150901, 0.227335, 0.789879", \
                            "0.115873, 0.144542, 0.184119, 0.264088, 0.828342", \
                            "0.145783, 0.212113, 0.29632, 0.443097, 1.12517");
                }
                fall_transition ("delay_slew_load") {
                    values("0.0428547, 0.070608, 0.114271, 0.213534, 0.965657", \
                            "0.0429055, 0.070604, 0.11425, 0.213483, 0.965662", \
                            "0.0456269, 0.0723632, 0.11476, 0.213422, 0.965653", \
                            "0.0581506, 0.0854306, 0.12597, 0.21865, 0.965668", \
                            "0.159255, 0.204361, 0.260673, 0.362877, 1.01973");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_fall ("delay_slew_load") {
                    values("0.201683, 0.228576, 0.266297, 0.344982, 0.908344", \
                            "0.216523, 0.243458, 0.281164, 0.359845, 0.923207", \
                            "0.243376, 0.27029, 0.308004, 0.386683, 0.950044", \
                            "0.301754, 0.328739, 0.366494, 0.445197, 1.00856", \
                            "0.603089, 0.635056, 0.677733, 0.761724, 1.32927");
                }
                fall_transition ("delay_slew_load") {
                    values("0.0619658, 0.0897249, 0.131461, 0.226312, 0.972691", \
                            "0.0618354, 0.0897777, 0.131455, 0.226278, 0.97269", \
                            "0.061931, 0.0897498, 0.131464, 0.226303, 0.972691", \
                            "0.0622195, 0.0900203, 0.131661, 0.226398, 0.972692", \
                            "0.07863, 0.107507, 0.148718, 0.239886, 0.975259");
                }
            }
        }
    }
}
