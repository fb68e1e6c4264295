library (standby_case) {
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    cell ("case_a21") {
        leakage_power () {
            value : 0.0010000;
            when : "!A1&!A2&!B1";
        }
        leakage_power () {
            value : 0.0010010;
            when : "!A1&!A2&B1";
        }
        leakage_power () {
            value : 0.0010100;
            when : "!A1&A2&!B1";
        }
        leakage_power () {
            value : 0.0010110;
            when : "!A1&A2&B1";
        }
        leakage_power () {
            value : 0.0011000;
            when : "A1&!A2&!B1";
        }
        leakage_power () {
            value : 0.0011010;
            when : "A1&!A2&B1";
        }
        leakage_power () {
            value : 0.0011100;
            when : "A1&A2&!B1";
        }
        leakage_power () {
            value : 0.0011110;
            when : "A1&A2&B1";
        }
        area : 5.0000000000;
        cell_leakage_power : 0.0010555000;
        pin ("Y") {
            direction : "output";
            function : "(!A1&!B1) | (!A2&!B1)";
        }
    }
    cell ("case_other") {
        leakage_power () {
            value : 9.0000000000;
            when : "A1&A2&B1";
        }
        cell_leakage_power : 9.0000000000;
    }
}
