/* a small library that reads cleanly, its table indices given in the table */
library ("good") {
    lu_table_template ("delay_2x3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2");
        index_2("1, 2, 3");
    }
    cell ("TOY") {
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                related_pin : "A";
                cell_rise ("delay_2x3") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.01, 0.1");
                    values("0.01, 0.02, 0.03", \
                        "0.04, 0.05, 0.06");
                }
            }
        }
    }
}
