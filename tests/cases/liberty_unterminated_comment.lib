/* the comment on line 7 is never closed */
library ("garbled") {
    cell ("TOY") {
        pin ("Y") {
            direction : "output";
            timing () {
                related_pin : "A"; /* timing from A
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
