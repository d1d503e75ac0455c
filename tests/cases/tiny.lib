library ("tiny") {
    /* units and thresholds,
       with a comment across lines */
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0, "pf");
    default_max_transition : 1.5;
    in_place_swap_mode : match_footprint;
    input_threshold_pct_fall : 50.0;
    input_threshold_pct_rise : 50.0;
    output_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    slew_derate_from_library : 1.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_upper_threshold_pct_fall : 80.0;
    slew_upper_threshold_pct_rise : 80.0;
    nom_process : 1.0;
    nom_temperature : 25.0;
    nom_voltage : 1.8;
    lu_table_template ("del_2_2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2");
        index_2("1, 2");
    }
    normalized_driver_waveform ("driver_waveform_template") {
        index_1("0.01, 1.5");
        index_2("0.0, 0.5, 1.0");
        driver_waveform_name : "ramp";
        values("0.0, 0.008, 0.016", \
            "0.0, 1.25, 2.5");
    }
    cell ("tiny_ff") {
        pin ("Q") {
            direction : "output";
            max_capacitance : 0.2;
            timing () {
                cell_rise ("del_2_2") {
                    values("0.1, 0.2", \
                           "0.3, 0.4");
                }
                related_pin : "CLK";
            }
        }
    }
    cell ("tiny_latch") {
        pin ("Q") {
            direction : "output";
            max_capacitance : 0.3;
            timing () {
                cell_rise ("del_2_2") {
                    index_1("0.01, 1.5");
                    index_2("0.001, 0.1");
                    values("0.1, 0.2", "0.3");
                }
                related_pin : "GATE";
            }
        }
    }
}
