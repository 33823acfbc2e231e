/* garbled.lib  Drive comparison case, cut off inside a group */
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
   