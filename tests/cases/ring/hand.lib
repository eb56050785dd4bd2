/* made-up tables for the OpenSTA chain tests and the ring hand calculation, taken from no simulation and no shipped library */
library ("hand") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1.0, "pf");
    nom_process : 1.0;
    nom_temperature : 25.0;
    nom_voltage : 1.8;
    operating_conditions ("tt") {
        process : 1.0;
        temperature : 25.0;
        voltage : 1.8;
    }
    default_operating_conditions : "tt";
    input_threshold_pct_rise : 50.0;
    input_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    output_threshold_pct_fall : 50.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_upper_threshold_pct_rise : 80.0;
    slew_upper_threshold_pct_fall : 80.0;
    slew_derate_from_library : 1.0;
    lu_table_template ("hand_delay_3x3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.1, 1.0");
        index_2 ("0.001, 0.01, 0.1");
    }
    cell ("sky130_fd_sc_hd__inv_2") {
        area : 4.0;
        pin ("A") {
            direction : input;
            capacitance : 0.0025;
            rise_capacitance : 0.003;
            fall_capacitance : 0.002;
        }
        pin ("Y") {
            direction : output;
            function : "!A";
            timing () {
                related_pin : "A";
                timing_type : combinational;
                timing_sense : negative_unate;
                cell_rise ("hand_delay_3x3") {
                    index_1 ("0.01, 0.1, 1.0");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.010, 0.040, 0.320", \
                            "0.016, 0.048, 0.330", \
                            "0.050, 0.090, 0.390");
                }
                rise_transition ("hand_delay_3x3") {
                    index_1 ("0.01, 0.1, 1.0");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.012, 0.060, 0.540", \
                            "0.013, 0.061, 0.541", \
                            "0.022, 0.070, 0.550");
                }
                cell_fall ("hand_delay_3x3") {
                    index_1 ("0.01, 0.1, 1.0");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.008, 0.030, 0.240", \
                            "0.014, 0.037, 0.250", \
                            "0.045, 0.075, 0.300");
                }
                fall_transition ("hand_delay_3x3") {
                    index_1 ("0.01, 0.1, 1.0");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.009, 0.045, 0.400", \
                            "0.010, 0.046, 0.401", \
                            "0.018, 0.054, 0.409");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__buf_2") {
        area : 5.0;
        pin ("A") {
            direction : input;
            capacitance : 0.0016;
            rise_capacitance : 0.002;
            fall_capacitance : 0.0012;
        }
        pin ("X") {
            direction : output;
            function : "A";
            timing () {
                related_pin : "A";
                timing_type : combinational;
                timing_sense : positive_unate;
                cell_rise ("hand_delay_3x3") {
                    index_1 ("0.01, 0.1, 1.0");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.030, 0.050, 0.220", \
                            "0.040, 0.061, 0.232", \
                            "0.090, 0.112, 0.285");
                }
                rise_transition ("hand_delay_3x3") {
                    index_1 ("0.01, 0.1, 1.0");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.015, 0.045, 0.360", \
                            "0.016, 0.046, 0.361", \
                            "0.025, 0.055, 0.370");
                }
                cell_fall ("hand_delay_3x3") {
                    index_1 ("0.01, 0.1, 1.0");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.035, 0.056, 0.200", \
                            "0.046, 0.068, 0.213", \
                            "0.100, 0.125, 0.270");
                }
                fall_transition ("hand_delay_3x3") {
                    index_1 ("0.01, 0.1, 1.0");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.011, 0.035, 0.290", \
                            "0.012, 0.036, 0.291", \
                            "0.020, 0.044, 0.300");
                }
            }
        }
    }
}
