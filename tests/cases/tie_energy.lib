/* a tie, a tap and a cell with an input but no internal-power table */
library ("tie_energy") {
    cell ("TIE") {
        area : 7.5072;
        pin ("HI") {
            direction : "output";
            function : "1";
        }
        pin ("LO") {
            direction : "output";
            function : "0";
        }
    }
    cell ("TAP") {
        area : 1.8768;
    }
    cell ("TOY") {
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
        }
    }
}
