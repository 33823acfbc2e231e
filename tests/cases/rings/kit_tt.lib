/* kit_tt.lib  Ring prediction case, the enable gate */
/* Tables indexed by load first, then slew; each is exactly a + b slew + c load. */
library ("rings_kit") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit (1, "pf");
    lu_table_template ("delay_2x2") {
        variable_1 : "total_output_net_capacitance";
        variable_2 : "input_net_transition";
        index_1 ("1, 2");
        index_2 ("1, 2");
    }
    cell ("test_nand2") {
        area : 1;
        pin ("A") {
            direction : "input";
            capacitance : 0.0019;
            rise_capacitance : 0.0020;
            fall_capacitance : 0.0018;
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0024;
            rise_capacitance : 0.0025;
            fall_capacitance : 0.0023;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)|(!B)";
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_2x2") {
                    index_1 ("0.0005, 0.01");
                    index_2 ("0.01, 0.5");
                    values ("0.535, 1.025", \
                            "1.01, 1.5");
                }
                rise_transition ("delay_2x2") {
                    index_1 ("0.0005, 0.01");
                    index_2 ("0.01, 0.5");
                    values ("0.535, 1.025", \
                            "1.01, 1.5");
                }
                cell_fall ("delay_2x2") {
                    index_1 ("0.0005, 0.01");
                    index_2 ("0.01, 0.5");
                    values ("0.535, 1.025", \
                            "1.01, 1.5");
                }
                fall_transition ("delay_2x2") {
                    index_1 ("0.0005, 0.01");
                    index_2 ("0.01, 0.5");
                    values ("0.535, 1.025", \
                            "1.01, 1.5");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_2x2") {
                    index_1 ("0.0005, 0.01");
                    index_2 ("0.01, 0.5");
                    values ("0.026, 0.075", \
                            "0.121, 0.17");
                }
                rise_transition ("delay_2x2") {
                    index_1 ("0.0005, 0.01");
                    index_2 ("0.01, 0.5");
                    values ("0.03, 0.03", \
                            "0.22, 0.22");
                }
                cell_fall ("delay_2x2") {
                    index_1 ("0.0005, 0.01");
                    index_2 ("0.01, 0.5");
                    values ("0.0185, 0.043", \
                            "0.0755, 0.1");
                }
                fall_transition ("delay_2x2") {
                    index_1 ("0.0005, 0.01");
                    index_2 ("0.01, 0.5");
                    values ("0.015, 0.015", \
                            "0.11, 0.11");
                }
            }
        }
    }
}
