library ("selvo_sky130_fd_sc_hd__dfxtp_1") {
    define (def_sim_opt, library, string);
    define (default_arc_mode, library, string);
    define (default_constraint_arc_mode, library, string);
    define (leakage_sim_opt, library, string);
    define (min_pulse_width_mode, library, string);
    define (simulator, library, string);
    define (switching_power_split_model, library, string);
    define (sim_opt, timing, string);
    define (violation_delay_degrade_pct, timing, string);
    technology ("cmos");
    delay_model : "table_lookup";
    bus_naming_style : "%s[%d]";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1.0000000000, "pf");
    revision : 1.0000000000;
    default_cell_leakage_power : 0.0000000000;
    default_fanout_load : 1.0000000000;
    default_inout_pin_cap : 0.0000000000;
    default_input_pin_cap : 0.0000000000;
    default_max_transition : 1.5000000000;
    default_output_pin_cap : 0.0000000000;
    default_arc_mode : "worst_edges";
    default_constraint_arc_mode : "worst";
    default_leakage_power_density : 0.0000000000;
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8000000000;
        process : 1.0000000000;
        temperature : 25.000000000;
        tree_type : "balanced_tree";
    }
    library_features ("report_delay_calculation");
    voltage_map ("VSS", 0.0000000000);
    voltage_map ("KAPWR", 1.8000000000);
    voltage_map ("LOWLVPWR", 1.8000000000);
    voltage_map ("VGND", 0.0000000000);
    voltage_map ("VNB", 0.0000000000);
    voltage_map ("VPB", 1.8000000000);
    voltage_map ("VPWR", 1.8000000000);
    voltage_map ("VPWRIN", 1.8000000000);
    in_place_swap_mode : "match_footprint";
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    min_pulse_width_mode : "max";
    nom_process : 1.0000000000;
    nom_temperature : 25.000000000;
    nom_voltage : 1.8000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    simulation : "true";
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall : 80.00000000;
    slew_upper_threshold_pct_rise : 80.00000000;
    switching_power_split_model : "true";
    lu_table_template ("selvo_delay_7x7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7");
        index_2 ("1, 2, 3, 4, 5, 6, 7");
    }
    /* Written by selvo predict (make lib) from 12 clock-to-Q runs of ngspice
       and 12 points of setup and hold searches under the pushout 0.1
       criterion (budget 12, seed 1, 10.6 probes a search on average),
       and one pin-capacitance run per input pin and side state, on the netlist selvo extract made
       from the kit layout, C only.
       Source hash e58544dadad9b9ac06082bcf79cd9f3b0c810d68914d09383f8b246f62f3faa1.
       Linear interpolation between written points is within 30% of the bound.
       Left out, since no accepted fit holds the bound:
       setup_rise refused, training residual 22.3 ps, leave-one-out error 37.6 ps.
       setup_fall refused, training residual 28.5 ps, leave-one-out error 36.7 ps.
       hold_rise refused, training residual 17.6 ps, leave-one-out error 25.4 ps.
       hold_fall refused, training residual 26.9 ps, leave-one-out error 44.9 ps. */
    cell ("sky130_fd_sc_hd__dfxtp_1") {
        area : 20.0192;
        cell_footprint : "sky130_fd_sc_hd__dfxtp";
        ff ("IQ", "IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
            physical_connection : "device_layer";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
            physical_connection : "device_layer";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        pin ("CLK") {
            direction : "input";
            clock : "true";
            capacitance : 0.00203716;
            rise_capacitance : 0.0020382;
            fall_capacitance : 0.00203612;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.00182953;
            rise_capacitance : 0.00182941;
            fall_capacitance : 0.00182964;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Q") {
            direction : "output";
            max_transition : 1.5;
            max_capacitance : 0.162058;
            function : "IQ";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                timing_sense : "non_unate";
                cell_rise ("selvo_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values ("0.272751, 0.280264, 0.29811, 0.341913, 0.452071, 0.734351, 1.47122", \
                        "0.271373, 0.278885, 0.296726, 0.340518, 0.450647, 0.732851, 1.46952", \
                        "0.285214, 0.292724, 0.310561, 0.354342, 0.464442, 0.746569, 1.48304", \
                        "0.314271, 0.32178, 0.339612, 0.383382, 0.493453, 0.775505, 1.51178", \
                        "0.358547, 0.366054, 0.383882, 0.427641, 0.537683, 0.819658, 1.55573", \
                        "0.41804, 0.425546, 0.44337, 0.487117, 0.59713, 0.879029, 1.6149", \
                        "0.492751, 0.500255, 0.518075, 0.561811, 0.671795, 0.953618, 1.68929");
                }
                rise_transition ("selvo_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values ("0.0256248, 0.03304, 0.0538541, 0.110605, 0.262665, 0.664951, 1.71418", \
                        "0.0256598, 0.0330767, 0.0538952, 0.110657, 0.262748, 0.665112, 1.71455", \
                        "0.0256853, 0.0331038, 0.0539266, 0.1107, 0.262821, 0.665264, 1.71491", \
                        "0.0257011, 0.0331213, 0.0539485, 0.110734, 0.262884, 0.665406, 1.71525", \
                        "0.0257074, 0.0331293, 0.0539608, 0.110757, 0.262938, 0.665538, 1.71559", \
                        "0.0257041, 0.0331276, 0.0539636, 0.110772, 0.262982, 0.665661, 1.71592", \
                        "0.0256912, 0.0331164, 0.0539567, 0.110776, 0.263017, 0.665775, 1.71624");
                }
                cell_fall ("selvo_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values ("0.287675, 0.293374, 0.304582, 0.327971, 0.379936, 0.503429, 0.823109", \
                        "0.287377, 0.293077, 0.304285, 0.327678, 0.379651, 0.503164, 0.822898", \
                        "0.301239, 0.306939, 0.318149, 0.341545, 0.393525, 0.517059, 0.836846", \
                        "0.329261, 0.334961, 0.346172, 0.36957, 0.421559, 0.545113, 0.864954", \
                        "0.371442, 0.377142, 0.388355, 0.411756, 0.463752, 0.587327, 0.907222", \
                        "0.427783, 0.433484, 0.444697, 0.468102, 0.520106, 0.643701, 0.96365", \
                        "0.498283, 0.503985, 0.515199, 0.538607, 0.590619, 0.714234, 1.03424");
                }
                fall_transition ("selvo_delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values ("0.0184323, 0.0218896, 0.0306362, 0.0531048, 0.111625, 0.26695, 0.69465", \
                        "0.0183823, 0.0218354, 0.0305712, 0.0530114, 0.111458, 0.266587, 0.693775", \
                        "0.0183535, 0.0218025, 0.0305274, 0.0529392, 0.111311, 0.266245, 0.692921", \
                        "0.018346, 0.0217909, 0.0305049, 0.0528883, 0.111185, 0.265924, 0.692089", \
                        "0.0183598, 0.0218005, 0.0305037, 0.0528586, 0.111081, 0.265625, 0.691278", \
                        "0.0183948, 0.0218313, 0.0305237, 0.0528502, 0.110998, 0.265347, 0.690488", \
                        "0.018451, 0.0218835, 0.030565, 0.052863, 0.110937, 0.26509, 0.689719");
                }
            }
        }
    }
}
