library ("unterminated") {
    time_unit : "1ns";
    cell ("tiny_ff") {
        pin ("Q") {
            direction : "output";
            max_capacitance : 0.2;
        }
