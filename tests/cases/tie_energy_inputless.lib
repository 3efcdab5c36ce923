/* a tie and a tap, neither with an input */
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
}
