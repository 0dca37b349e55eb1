/* one_arc.lib  Liberty case without the arc from B */
library ("zo_nand2_case__tt_025C_1v80") {
    time_unit : "1ns";
    capacitive_load_unit (1, pf);
    lu_table_template ("delay_3x3") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.1, 1.0");
        index_2 ("0.001, 0.01, 0.1");
    }
    cell ("zo_nand2_case") {
        area : 3.7536;
        pin ("A") { direction : input; capacitance : 0.002; }
        pin ("B") { direction : input; capacitance : 0.002; }
        pin ("Y") {
            direction : output;
            function : "!(A&B)";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                cell_rise ("delay_3x3") {
                    index_1 ("0.01, 0.1, 1.0");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.011, 0.012, 0.013", \
                            "0.021, 0.0222, 0.023", \
                            "0.031, 0.032, 0.033");
                }
                cell_fall ("delay_3x3") {
                    index_1 ("0.01, 0.1, 1.0");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.111, 0.112, 0.113", \
                            "0.121, 0.1222, 0.123", \
                            "0.131, 0.132, 0.133");
                }
                rise_transition ("delay_3x3") {
                    index_1 ("0.01, 0.1, 1.0");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.01, 0.02, 0.03", \
                            "0.01, 0.02, 0.03", \
                            "0.01, 0.02, 0.03");
                }
                fall_transition ("delay_3x3") {
                    index_1 ("0.01, 0.1, 1.0");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.01, 0.02, 0.03", \
                            "0.01, 0.02, 0.03", \
                            "0.01, 0.02, 0.03");
                }
            }
        }
    }
}
