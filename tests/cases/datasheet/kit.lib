library ("case_kit") {
    /* the threshold attributes of the kit's Liberty, and one cell with two 3 x 3 delay tables */
    time_unit : "1ns";
    capacitive_load_unit(1.0000000000, "pf");
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall :  80.00000000;
    slew_upper_threshold_pct_rise :  80.00000000;
    cell ("case_inv_1") {
        area : 3.7536;
        pin ("A") {
            direction : "input";
            capacitance : 0.0023;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                cell_fall ("del_1_3_3") {
                    index_1("0.0100000000, 0.1224740000, 1.5000000000");
                    index_2("0.0005000000, 0.0060896500, 0.0741677000");
                    values("0.0200000000, 0.0400000000, 0.3000000000", \
                        "0.0300000000, 0.0984017000, 0.3500000000", \
                        "0.1000000000, 0.2000000000, 0.8000000000");
                }
                cell_rise ("del_1_3_3") {
                    index_1("0.0100000000, 0.1224740000, 1.5000000000");
                    index_2("0.0005000000, 0.0060896500, 0.0741677000");
                    values("0.0500000000, 0.1000000000, 1.0000000000", \
                        "0.0700000000, 0.1953203000, 1.1000000000", \
                        "0.3000000000, 0.5000000000, 1.6000000000");
                }
                related_pin : "A";
                timing_sense : "negative_unate";
            }
        }
    }
}
