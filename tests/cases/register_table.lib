library ("register_table") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0, "pf");
    nom_voltage : 1.8;
    power_lut_template ("energy_3") {
        variable_1 : "input_transition_time";
        index_1("1, 2, 3");
    }
    power_lut_template ("energy_3x3") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    cell ("table_ff") {
        leakage_power () {
            value : 8.0;
            when : "CLK&D";
        }
        leakage_power () {
            value : 4.0;
            when : "!CLK&D";
        }
        leakage_power () {
            value : 2.0;
            when : "!D";
        }
        cell_leakage_power : 5.0;
        pin ("CLK") {
            direction : "input";
            internal_power () {
                when : "D";
                rise_power ("energy_3") {
                    index_1("0.1, 0.2, 0.4");
                    values("5.0, 6.0, 10.0");
                }
                fall_power ("energy_3") {
                    index_1("0.1, 0.2, 0.4");
                    values("1.0, 1.0, 1.0");
                }
            }
            internal_power () {
                when : "!D";
                rise_power ("energy_3") {
                    index_1("0.1, 0.2, 0.4");
                    values("2.0, 2.0, 2.0");
                }
                fall_power ("energy_3") {
                    index_1("0.1, 0.2, 0.4");
                    values("3.0, 3.0, 3.0");
                }
            }
        }
        pin ("D") {
            direction : "input";
        }
        pin ("Q") {
            direction : "output";
            max_capacitance : 4.0;
            internal_power () {
                related_pin : "CLK";
                rise_power ("energy_3x3") {
                    index_1("0.1, 0.2, 0.4");
                    index_2("1.0, 2.0, 4.0");
                    values("1.0, 2.0, 4.0", \
                           "3.0, 7.0, 8.0", \
                           "6.0, 9.0, 15.0");
                }
                fall_power ("energy_3x3") {
                    index_1("0.1, 0.2, 0.4");
                    index_2("1.0, 2.0, 4.0");
                    values("0.0, 0.0, 0.0", \
                           "0.0, 0.0, 0.0", \
                           "0.0, 0.0, 0.0");
                }
            }
        }
    }
}
