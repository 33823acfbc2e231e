/* unit_ps.lib  Ring prediction case, times in picoseconds */
library ("rings_ours") {
    delay_model : "table_lookup";
    time_unit : "1ps";
    voltage_unit : "1V";
    capacitive_load_unit (1, "pf");
    lu_table_template ("delay_2x2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2");
        index_2 ("1, 2");
    }
    cell ("test_adder") {
        area : 1;
        pin ("A") {
            direction : "input";
            capacitance : 0.002;
            rise_capacitance : 0.0021;
            fall_capacitance : 0.0019;
        }
        pin ("CIN") {
            direction : "input";
            capacitance : 0.0029;
            rise_capacitance : 0.0030;
            fall_capacitance : 0.0028;
        }
        pin ("COUT") {
            direction : "output";
            function : "(A&CIN)";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_2x2") {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.0005, 0.01");
                    values ("0.535, 1.01", \
                            "1.025, 1.5");
                }
                rise_transition ("delay_2x2") {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.0005, 0.01");
                    values ("0.535, 1.01", \
                            "1.025, 1.5");
                }
                cell_fall ("delay_2x2") {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.0005, 0.01");
                    values ("0.535, 1.01", \
                            "1.025, 1.5");
                }
                fall_transition ("delay_2x2") {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.0005, 0.01");
                    values ("0.535, 1.01", \
                            "1.025, 1.5");
                }
            }
            timing () {
                related_pin : "CIN";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_2x2") {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.0005, 0.01");
                    values ("0.112, 0.302", \
                            "0.21, 0.4");
                }
                rise_transition ("delay_2x2") {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.0005, 0.01");
                    values ("0.0525, 0.29", \
                            "0.0525, 0.29");
                }
                cell_fall ("delay_2x2") {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.0005, 0.01");
                    values ("0.0885, 0.231", \
                            "0.1375, 0.28");
                }
                fall_transition ("delay_2x2") {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.0005, 0.01");
                    values ("0.036, 0.15", \
                            "0.036, 0.15");
                }
            }
        }
    }
    cell ("test_inv") {
        area : 1;
        pin ("A") {
            direction : "input";
            capacitance : 0.0023;
            rise_capacitance : 0.0024;
            fall_capacitance : 0.0022;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_2x2") {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.0005, 0.01");
                    values ("0.0218, 0.1358", \
                            "0.061, 0.175");
                }
                rise_transition ("delay_2x2") {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.0005, 0.01");
                    values ("0.035, 0.32", \
                            "0.035, 0.32");
                }
                cell_fall ("delay_2x2") {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.0005, 0.01");
                    values ("0.0139, 0.0804", \
                            "0.0335, 0.1");
                }
                fall_transition ("delay_2x2") {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.0005, 0.01");
                    values ("0.019, 0.152", \
                            "0.019, 0.152");
                }
            }
        }
    }
}
