/* prstk_tt_025C_1v80: made by prstk-char liberty --cell prstk_aoi21_1 --corner tt_025C_1v80 --corner ss_100C_1v60 */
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
}
