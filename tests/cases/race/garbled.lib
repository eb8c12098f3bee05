/* Race bench test case: a tt library cut off inside a hold table */
library ("anshift_tt") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit(1.0, "pf");
    input_threshold_pct_rise : 50.0;
    input_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    output_threshold_pct_fall : 50.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_upper_threshold_pct_rise : 80.0;
    slew_upper_threshold_pct_fall : 80.0;
    slew_derate_from_library : 1.0;
    nom_voltage : 1.8;
    nom_temperature : 25.0;
    lu_table_template ("vio_3_3") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    cell ("anshift_testdff_1") {
        area : 16.2656;
        ff ("IQ", "IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
        }
        pin ("CLK") {
            direction : "input";
            clock : "true";
            capacitance : 0.0017;
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.0018;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("vio_3_3") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.1, 0.1, 0.1", "0.1, 0.1, 0.1", "0.1, 0.1, 0.1");
                }
                fall_constraint ("vio_3_3") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.1, 0.1, 0.1", "0.1, 0.1, 0.1", "0.1, 0.1, 0.1");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                rise_constraint ("vio_3_3") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values( \
                        "0.0200000000, 0.0100000000, -0.0300000000", \
                        "0.0600000000, 0.0400000000, 0.0000000000", \
