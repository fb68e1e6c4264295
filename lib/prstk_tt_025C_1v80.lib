/* prstk_tt_025C_1v80: made by prstk-char liberty --cell prstk_aoi21_1 --cell prstk_aoi21t_1 --corner tt_025C_1v80 --corner ss_100C_1v60 */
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
        area : 20.0192;
        cell_leakage_power : 1.24079;
        leakage_power () {
            value : 0.249359;
            when : "!A1&!A2&!B1&!SLEEP";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 0.189025;
            when : "!A1&!A2&!B1&SLEEP";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 0.217453;
            when : "!A1&!A2&B1&!SLEEP";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 0.209738;
            when : "!A1&!A2&B1&SLEEP";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 0.388327;
            when : "!A1&A2&!B1&!SLEEP";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 0.196691;
            when : "!A1&A2&!B1&SLEEP";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 2.9836;
            when : "!A1&A2&B1&!SLEEP";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 0.220132;
            when : "!A1&A2&B1&SLEEP";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 0.388919;
            when : "A1&!A2&!B1&!SLEEP";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 0.197542;
            when : "A1&!A2&!B1&SLEEP";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 2.98371;
            when : "A1&!A2&B1&!SLEEP";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 0.220385;
            when : "A1&!A2&B1&SLEEP";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 5.48021;
            when : "A1&A2&!B1&!SLEEP";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 0.217098;
            when : "A1&A2&!B1&SLEEP";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 5.46642;
            when : "A1&A2&B1&!SLEEP";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 0.244063;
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
            capacitance : 0.002637005;
            rise_capacitance : 0.00264691;
            fall_capacitance : 0.0026271;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_transition : 1.5;
        }
        pin ("A2") {
            direction : "input";
            capacitance : 0.002370285;
            rise_capacitance : 0.00238323;
            fall_capacitance : 0.00235734;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_transition : 1.5;
        }
        pin ("B1") {
            direction : "input";
            capacitance : 0.00250085;
            rise_capacitance : 0.00250225;
            fall_capacitance : 0.00249945;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_transition : 1.5;
        }
        pin ("SLEEP") {
            direction : "input";
            capacitance : 0.001509915;
            rise_capacitance : 0.00150771;
            fall_capacitance : 0.00151212;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_transition : 1.5;
            internal_power () {
                rise_power ("energy_slew") {
                    values("0.00393498, 0.00384188, 0.00389826, 0.00380896, 0.00436138");
                }
                fall_power ("energy_slew") {
                    values("0.0106224, 0.0103218, 0.0102603, 0.0102067, 0.0103392");
                }
            }
        }
        pin ("Y") {
            direction : "output";
            function : "!((A1&A2)|B1)";
            max_capacitance : 0.0741677;
            max_transition : 1.66083;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                related_pin : "A1";
                rise_power ("energy_slew_load") {
                    values("0.0123679, 0.0158584, 0.0214419, 0.0342757, 0.131692", \
                            "0.0119184, 0.0154966, 0.0211752, 0.0341198, 0.131676", \
                            "0.0117096, 0.0152725, 0.0209603, 0.0339524, 0.131643", \
                            "0.0116508, 0.0151608, 0.0207943, 0.0337481, 0.131531", \
                            "0.0129226, 0.0162617, 0.0216823, 0.034298, 0.131407");
                }
                fall_power ("energy_slew_load") {
                    values("0.00491564, 0.00145887, -0.00409669, -0.0169191, -0.114365", \
                            "0.00460106, 0.00130778, -0.00413315, -0.0168532, -0.114194", \
                            "0.00437678, 0.00105752, -0.00432228, -0.0169624, -0.114197", \
                            "0.00412606, 0.000795984, -0.00460209, -0.0171876, -0.114257", \
                            "0.00472459, 0.00114135, -0.00450775, -0.0173638, -0.114526");
                }
            }
            timing () {
                related_pin : "A1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_slew_load") {
                    values("0.0997582, 0.133877, 0.187689, 0.309696, 1.22257", \
                            "0.114444, 0.149235, 0.203807, 0.326731, 1.24081", \
                            "0.14261, 0.17708, 0.231601, 0.354849, 1.27003", \
                            "0.211049, 0.245649, 0.298981, 0.421465, 1.33717", \
                            "0.525073, 0.602904, 0.707882, 0.899367, 1.85647");
                }
                rise_transition ("delay_slew_load") {
                    values("0.108715, 0.153382, 0.224882, 0.389045, 1.63727", \
                            "0.108738, 0.153574, 0.224997, 0.389093, 1.63728", \
                            "0.10858, 0.152943, 0.224918, 0.389109, 1.63728", \
                            "0.128927, 0.165387, 0.228904, 0.388653, 1.63727", \
                            "0.291762, 0.3522, 0.430978, 0.574068, 1.64532");
                }
                cell_fall ("delay_slew_load") {
                    values("0.0465014, 0.0643643, 0.0924314, 0.155211, 0.616339", \
                            "0.0598354, 0.0782641, 0.106749, 0.169927, 0.631379", \
                            "0.0750452, 0.0964044, 0.125878, 0.189566, 0.65173", \
                            "0.0965618, 0.125503, 0.162955, 0.233649, 0.698427", \
                            "0.104437, 0.176132, 0.264597, 0.414753, 1.0478");
                }
                fall_transition ("delay_slew_load") {
                    values("0.0506685, 0.075755, 0.113558, 0.197792, 0.815953", \
                            "0.0514657, 0.0760111, 0.113643, 0.197888, 0.815967", \
                            "0.0597574, 0.080835, 0.11575, 0.197678, 0.815947", \
                            "0.0810654, 0.102324, 0.134092, 0.206922, 0.815885", \
                            "0.219835, 0.252156, 0.297421, 0.384149, 0.902494");
                }
            }
            internal_power () {
                related_pin : "A2";
                rise_power ("energy_slew_load") {
                    values("0.0141854, 0.0176502, 0.0232173, 0.0360369, 0.133417", \
                            "0.0138654, 0.0173822, 0.0229979, 0.0358698, 0.133314", \
                            "0.0137272, 0.0172478, 0.022878, 0.035782, 0.133297", \
                            "0.0136779, 0.0171727, 0.0227784, 0.0356695, 0.133239", \
                            "0.0148636, 0.0182196, 0.0236518, 0.0362719, 0.133283");
                }
                fall_power ("energy_slew_load") {
                    values("0.00579493, 0.00233189, -0.00323245, -0.0160553, -0.113501", \
                            "0.00537376, 0.00210971, -0.00332193, -0.0160311, -0.113363", \
                            "0.00518491, 0.00187807, -0.00350206, -0.01614, -0.113376", \
                            "0.00491348, 0.00159355, -0.00379817, -0.0163763, -0.113444", \
                            "0.00525671, 0.00172406, -0.00387795, -0.0166809, -0.113754");
                }
            }
            timing () {
                related_pin : "A2";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_slew_load") {
                    values("0.118652, 0.152818, 0.20671, 0.328826, 1.2421", \
                            "0.134499, 0.169016, 0.223261, 0.34579, 1.25961", \
                            "0.163145, 0.197582, 0.25187, 0.374608, 1.28899", \
                            "0.232462, 0.265945, 0.319659, 0.441988, 1.35661", \
                            "0.576432, 0.647512, 0.7456, 0.928626, 1.87745");
                }
                rise_transition ("delay_slew_load") {
                    values("0.125667, 0.170164, 0.241472, 0.405387, 1.65377", \
                            "0.125652, 0.170239, 0.241472, 0.405378, 1.65377", \
                            "0.124732, 0.169901, 0.241357, 0.405358, 1.65377", \
                            "0.139156, 0.177633, 0.24336, 0.405053, 1.65377", \
                            "0.304867, 0.362937, 0.439687, 0.581186, 1.66083");
                }
                cell_fall ("delay_slew_load") {
                    values("0.0519069, 0.0701939, 0.0986685, 0.161972, 0.623435", \
                            "0.0646737, 0.0835358, 0.112412, 0.176044, 0.637797", \
                            "0.0782643, 0.0985299, 0.127842, 0.191841, 0.654054", \
                            "0.0973739, 0.121949, 0.156087, 0.224709, 0.688743", \
                            "0.104162, 0.164212, 0.238783, 0.366047, 0.949211");
                }
                fall_transition ("delay_slew_load") {
                    values("0.0514354, 0.0770386, 0.115031, 0.19906, 0.816091", \
                            "0.0517214, 0.0771081, 0.11499, 0.199011, 0.81608", \
                            "0.0567498, 0.0797119, 0.11605, 0.198822, 0.816074", \
                            "0.0713741, 0.0937013, 0.12796, 0.205308, 0.816048", \
                            "0.190468, 0.218231, 0.2577, 0.337558, 0.882593");
                }
            }
            internal_power () {
                related_pin : "B1";
                rise_power ("energy_slew_load") {
                    values("0.0171941, 0.0206804, 0.0262626, 0.0390945, 0.136484", \
                            "0.0169021, 0.0204273, 0.0260544, 0.038944, 0.136418", \
                            "0.0168014, 0.0203152, 0.0259399, 0.0388428, 0.13638", \
                            "0.0167344, 0.0202333, 0.0258414, 0.0387307, 0.136313", \
                            "0.0168976, 0.020354, 0.0259091, 0.038714, 0.136115");
                }
                fall_power ("energy_slew_load") {
                    values("0.00831063, 0.00484585, -0.000733145, -0.0135729, -0.111051", \
                            "0.0081561, 0.00470961, -0.000842459, -0.0136448, -0.111066", \
                            "0.00800612, 0.00454238, -0.000976189, -0.0137375, -0.111103", \
                            "0.00779595, 0.00437058, -0.00114367, -0.0138792, -0.111164", \
                            "0.0081847, 0.00465974, -0.000965388, -0.0138451, -0.111259");
                }
            }
            timing () {
                related_pin : "B1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_slew_load") {
                    values("0.141739, 0.175986, 0.229932, 0.352096, 1.26542", \
                            "0.160946, 0.195445, 0.249727, 0.37234, 1.28635", \
                            "0.190834, 0.225283, 0.279569, 0.402337, 1.31694", \
                            "0.254317, 0.288566, 0.342698, 0.465379, 1.38048", \
                            "0.58702, 0.648366, 0.73365, 0.898025, 1.84846");
                }
                rise_transition ("delay_slew_load") {
                    values("0.125655, 0.170178, 0.241471, 0.405378, 1.65377", \
                            "0.125683, 0.170187, 0.24152, 0.405413, 1.65377", \
                            "0.125679, 0.170208, 0.241503, 0.405402, 1.65377", \
                            "0.131465, 0.173468, 0.24231, 0.405271, 1.65377", \
                            "0.254857, 0.302401, 0.371288, 0.515322, 1.66044");
                }
                cell_fall ("delay_slew_load") {
                    values("0.0514209, 0.0653909, 0.086569, 0.132941, 0.462799", \
                            "0.0651176, 0.0791493, 0.100413, 0.146854, 0.476781", \
                            "0.0828483, 0.0977769, 0.119322, 0.165998, 0.496353", \
                            "0.111559, 0.130668, 0.157091, 0.209049, 0.542153", \
                            "0.166802, 0.212248, 0.273034, 0.383099, 0.872422");
                }
                fall_transition ("delay_slew_load") {
                    values("0.0505421, 0.0689094, 0.0964953, 0.156787, 0.593004", \
                            "0.0503377, 0.068761, 0.0964493, 0.156788, 0.593008", \
                            "0.055305, 0.0719236, 0.0980504, 0.156736, 0.592942", \
                            "0.0728427, 0.0896157, 0.114003, 0.166812, 0.592843", \
                            "0.190046, 0.217952, 0.255246, 0.324602, 0.706325");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_fall ("delay_slew_load") {
                    values("0.263968, 0.282583, 0.308573, 0.36067, 0.69405", \
                            "0.279475, 0.297986, 0.324036, 0.376123, 0.709506", \
                            "0.305886, 0.32447, 0.350476, 0.40257, 0.735949", \
                            "0.365025, 0.383559, 0.409593, 0.461679, 0.795058", \
                            "0.710492, 0.732181, 0.761922, 0.819233, 1.16");
                }
                fall_transition ("delay_slew_load") {
                    values("0.0693632, 0.0886451, 0.115932, 0.172359, 0.591469", \
                            "0.0694154, 0.0886867, 0.11588, 0.172326, 0.591467", \
                            "0.0694082, 0.0886725, 0.115923, 0.172334, 0.59147", \
                            "0.0694204, 0.0886834, 0.115893, 0.172303, 0.591468", \
                            "0.0871582, 0.107332, 0.135263, 0.190875, 0.598182");
                }
            }
        }
    }
}
