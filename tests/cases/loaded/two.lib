/* a library of one made-up cell of two outputs, written for the tests of prstk-char loaded */
library ("two_tt") {
    time_unit : "1ns";
    capacitive_load_unit (1, "pf");
    lu_table_template ("delay_slew_load") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.1, 1.5");
        index_2 ("0.0005, 0.006, 0.07");
    }
    cell ("two_cell") {
        area : 10;
        pin ("A") {
            direction : "input";
            capacitance : 0.0021;
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0032;
        }
        pin ("X") {
            direction : "output";
            function : "A&B";
            max_capacitance : 0.07;
        }
        pin ("Y") {
            direction : "output";
            function : "A^B";
            max_capacitance : 0.065;
            timing () {
                related_pin : "A";
                timing_sense : "non_unate";
                cell_rise ("delay_slew_load") {
                    values("0.11, 0.12, 0.13", \
                           "0.21, 0.22, 0.23", \
                           "0.31, 0.32, 0.33");
                }
                rise_transition ("delay_slew_load") {
                    index_1 ("0.02, 0.2, 2.0");
                    values("0.011, 0.012, 0.013", \
                           "0.021, 0.022, 0.023", \
                           "0.031, 0.032, 0.033");
                }
            }
            timing () {
                related_pin : "B";
                cell_fall ("delay_slew_load") {
                    values("0.41, 0.42, 0.43", "0.51, 0.52, 0.53", "0.61, 0.62, 0.63");
                }
            }
        }
    }
}
