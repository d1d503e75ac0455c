library ("garbled") {
    time_unit : "1ns";
    cell ("tiny_ff") {
        pin ("Q") {
            direction : "output";
            max_capacitance : 0.2;
            timing () {
                related_pin : "CLK";
                cell_rise ("del_2_2") {
                    index_1("0.1, x");
                    index_2("0.001, 0.1");
                    values("0.1, 0.2", "0.3, 0.4");
                }
            }
        }
    }
}
