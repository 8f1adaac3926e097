/* Liberty forms that the reader must take */
library ("forms") {
    /* a comment
       over two lines */
    time_unit : "1ns";
    capacitive_load_unit (1, "pf");
    comment : "one string \
over two lines";
    lu_table_template ("delay_2x2") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.1, 0.2");
        index_2 ("0.001, 0.002");
    }
    cell ("forms_inv") {
        area : 1.5; /* trailing comment */
        pin ("A") { direction : input; capacitance : 0.002; }
        pin ("Y") {
            direction : output;
            function : "!A";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                cell_rise ("delay_2x2") {
                    values ("1, 2", \
                            "3, 4");
                }
            }
        }
    }
}
