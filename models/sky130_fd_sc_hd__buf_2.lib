library ("selvo_sky130_fd_sc_hd__buf_2") {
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
    lu_table_template ("selvo_delay_10x9") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
        index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9");
    }
    /* Written by selvo predict (make lib) from 286 direct ngspice runs of the A to X arc,
       in 2 rounds of 16 decks in all, with no fit,
       and one pin-capacitance run, on the netlist selvo extract made from the kit layout, C only.
       The grid is 10 by 9. Linear interpolation between written points misses the bench at
       the mid-point of every interval by at most 25% of the bound.
       Source hash 5eb770745c7a4432260c62f52757af0e99a4f09013e92c99dcbcba27dac1d932. */
    cell ("sky130_fd_sc_hd__buf_2") {
        area : 5.0048;
        cell_footprint : "sky130_fd_sc_hd__buf";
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
        pin ("A") {
            direction : "input";
            capacitance : 0.00192183;
            rise_capacitance : 0.00192272;
            fall_capacitance : 0.00192094;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("X") {
            direction : "output";
            max_transition : 1.5;
            max_capacitance : 0.283423;
            function : "A";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_type : "combinational";
                timing_sense : "positive_unate";
                cell_rise ("selvo_delay_10x9") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.185946, 0.282311, 0.428616, 0.650743, 0.987985, 1.5");
                    index_2 ("0.0005, 0.00146462, 0.00429024, 0.0125672, 0.0215088, 0.0368123, 0.0630043, 0.107832, 0.315867");
                    values ("0.0668465, 0.0718265, 0.0844887, 0.117182, 0.150922, 0.207861, 0.304663, 0.469871, 1.23556", \
                        "0.0715949, 0.0765744, 0.0892306, 0.121906, 0.155652, 0.212607, 0.30942, 0.474632, 1.24032", \
                        "0.0827427, 0.0877111, 0.100317, 0.132868, 0.166585, 0.223571, 0.320444, 0.485708, 1.25144", \
                        "0.107794, 0.112776, 0.125327, 0.157734, 0.191386, 0.248395, 0.345372, 0.510765, 1.27667", \
                        "0.125419, 0.130683, 0.14365, 0.176325, 0.209959, 0.266955, 0.363933, 0.52937, 1.29538", \
                        "0.145586, 0.151293, 0.16486, 0.197912, 0.231686, 0.288736, 0.385694, 0.55112, 1.31721", \
                        "0.167624, 0.174065, 0.188695, 0.222427, 0.256157, 0.313224, 0.410324, 0.575691, 1.3418", \
                        "0.190157, 0.19761, 0.214019, 0.24912, 0.282949, 0.339827, 0.436842, 0.602412, 1.36843", \
                        "0.210741, 0.219442, 0.238384, 0.276118, 0.31037, 0.367092, 0.463818, 0.629251, 1.39543", \
                        "0.225227, 0.235388, 0.25752, 0.299759, 0.335158, 0.391932, 0.488305, 0.653413, 1.41969");
                }
                rise_transition ("selvo_delay_10x9") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.185946, 0.282311, 0.428616, 0.650743, 0.987985, 1.5");
                    index_2 ("0.0005, 0.00146462, 0.00429024, 0.0125672, 0.0215088, 0.0368123, 0.0630043, 0.107832, 0.315867");
                    values ("0.0189228, 0.0236926, 0.037488, 0.0792775, 0.125642, 0.205688, 0.34301, 0.578095, 1.66906", \
                        "0.0189294, 0.0236942, 0.0374886, 0.0792797, 0.125643, 0.205688, 0.34301, 0.578095, 1.66906", \
                        "0.0189274, 0.023701, 0.0375186, 0.0793008, 0.125652, 0.205692, 0.343012, 0.578096, 1.66906", \
                        "0.0198716, 0.0244533, 0.0379609, 0.0794478, 0.125714, 0.205713, 0.343027, 0.578105, 1.66907", \
                        "0.0219127, 0.0263683, 0.0395218, 0.0801355, 0.126004, 0.205789, 0.343052, 0.57812, 1.66907", \
                        "0.0249983, 0.0292321, 0.0417294, 0.0814759, 0.126837, 0.206251, 0.343169, 0.578148, 1.66908", \
                        "0.0293861, 0.0335386, 0.045305, 0.0832919, 0.127959, 0.206955, 0.343683, 0.578358, 1.66908", \
                        "0.0351849, 0.0395625, 0.0508597, 0.0864852, 0.129744, 0.207817, 0.344322, 0.578871, 1.66908", \
                        "0.042516, 0.047415, 0.058989, 0.092024, 0.133018, 0.209292, 0.344933, 0.579502, 1.66942", \
                        "0.051638, 0.057319, 0.070034, 0.101196, 0.139111, 0.212328, 0.346033, 0.580035, 1.66998");
                }
                cell_fall ("selvo_delay_10x9") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.185946, 0.282311, 0.428616, 0.650743, 0.987985, 1.5");
                    index_2 ("0.0005, 0.00146462, 0.00429024, 0.0125672, 0.0215088, 0.0368123, 0.0630043, 0.107832, 0.315867");
                    values ("0.102636, 0.107383, 0.118119, 0.140159, 0.158868, 0.186917, 0.231062, 0.303854, 0.63818", \
                        "0.107772, 0.112512, 0.123241, 0.145287, 0.164001, 0.192054, 0.236202, 0.308995, 0.64332", \
                        "0.120639, 0.125368, 0.136067, 0.158077, 0.176792, 0.20485, 0.249001, 0.321796, 0.65612", \
                        "0.152135, 0.156849, 0.167506, 0.189469, 0.208185, 0.236267, 0.280437, 0.353242, 0.68759", \
                        "0.181544, 0.18624, 0.196871, 0.218839, 0.237606, 0.265744, 0.309936, 0.382754, 0.71711", \
                        "0.223667, 0.228699, 0.239871, 0.262265, 0.281164, 0.309405, 0.353635, 0.426453, 0.76081", \
                        "0.277538, 0.283249, 0.295833, 0.3203, 0.340206, 0.369308, 0.413997, 0.486856, 0.8211", \
                        "0.345627, 0.352169, 0.366589, 0.394049, 0.415487, 0.445935, 0.4918, 0.565396, 0.89942", \
                        "0.431531, 0.439029, 0.45564, 0.487106, 0.510938, 0.543459, 0.590857, 0.665138, 0.99974", \
                        "0.540404, 0.548955, 0.568048, 0.604356, 0.631504, 0.667294, 0.71718, 0.79279, 1.12766");
                }
                fall_transition ("selvo_delay_10x9") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.185946, 0.282311, 0.428616, 0.650743, 0.987985, 1.5");
                    index_2 ("0.0005, 0.00146462, 0.00429024, 0.0125672, 0.0215088, 0.0368123, 0.0630043, 0.107832, 0.315867");
                    values ("0.021056, 0.023887, 0.030792, 0.048031, 0.065527, 0.095254, 0.147263, 0.239108, 0.67656", \
                        "0.02105, 0.023882, 0.03079, 0.048031, 0.065526, 0.095253, 0.147261, 0.239107, 0.67656", \
                        "0.021056, 0.023888, 0.030813, 0.04808, 0.065564, 0.095275, 0.147271, 0.239112, 0.67656", \
                        "0.021072, 0.023921, 0.030875, 0.04824, 0.065785, 0.095394, 0.147318, 0.239129, 0.67657", \
                        "0.021225, 0.02408, 0.031053, 0.048374, 0.065867, 0.095585, 0.147404, 0.239176, 0.67659", \
                        "0.024091, 0.026796, 0.033249, 0.049655, 0.066774, 0.096312, 0.14791, 0.239358, 0.67662", \
                        "0.029075, 0.032011, 0.038743, 0.054661, 0.071013, 0.099503, 0.149756, 0.240069, 0.67662", \
                        "0.035624, 0.038898, 0.046233, 0.062083, 0.07776, 0.105208, 0.154232, 0.242782, 0.67677", \
                        "0.044008, 0.047675, 0.055911, 0.072576, 0.08769, 0.113672, 0.160485, 0.246998, 0.67799", \
                        "0.054484, 0.05857, 0.067904, 0.086267, 0.101588, 0.126225, 0.17042, 0.25316, 0.67994");
                }
            }
        }
    }
}
