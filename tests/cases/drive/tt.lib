/* tt.lib  Drive comparison case, one adder arc and the inverter */
/* The adder's arc under the wrong when holds 9 ns everywhere, so picking it shows. */
library ("drive_tt") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit (1, "pf");
    default_operating_conditions : "tt_025C_1v80";
    lu_table_template ("delay_2x2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2");
        index_2 ("1, 2");
    }
    cell ("ha_fa_axa3_1") {
        area : 12.512;
        pin ("A") {
            direction : "input";
            capacitance : 0.0099;
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0026;
        }
        pin ("CIN") {
            direction : "input";
            capacitance : 0.0081;
        }
        pin ("COUT") {
            direction : "output";
            function : "(B&CIN) | (A&CIN) | (A&B)";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "B&!CIN";
                cell_rise ("delay_2x2") {
                    index_1 ("0.02, 0.15");
                    index_2 ("0.005, 0.015");
                    values ("9.0, 9.0", \
                            "9.0, 9.0");
                }
                cell_fall ("delay_2x2") {
                    index_1 ("0.02, 0.15");
                    index_2 ("0.005, 0.015");
                    values ("9.0, 9.0", \
                            "9.0, 9.0");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "!B&CIN";
                cell_rise ("delay_2x2") {
                    index_1 ("0.02, 0.15");
                    index_2 ("0.005, 0.015");
                    values ("0.10, 0.20", \
                            "0.16, 0.30");
                }
                cell_fall ("delay_2x2") {
                    index_1 ("0.02, 0.15");
                    index_2 ("0.005, 0.015");
                    values ("0.30, 0.40", \
                            "0.36, 0.50");
                }
            }
        }
    }
    cell ("ha_inv_1") {
        area : 3.7536;
        pin ("A") {
            direction : "input";
            capacitance : 0.00225;
            rise_capacitance : 0.0025;
            fall_capacitance : 0.0020;
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_2x2") {
                    index_1 ("0.02, 0.15");
                    index_2 ("0.005, 0.015");
                    values ("0.05, 0.08", \
                            "0.07, 0.10");
                }
                rise_transition ("delay_2x2") {
                    index_1 ("0.02, 0.15");
                    index_2 ("0.005, 0.015");
                    values ("0.04, 0.09", \
                            "0.05, 0.10");
                }
                cell_fall ("delay_2x2") {
                    index_1 ("0.02, 0.15");
                    index_2 ("0.005, 0.015");
                    values ("0.04, 0.06", \
                            "0.06, 0.08");
                }
                fall_transition ("delay_2x2") {
                    index_1 ("0.02, 0.15");
                    index_2 ("0.005, 0.015");
                    values ("0.03, 0.06", \
                            "0.04, 0.07");
                }
            }
        }
    }
}
