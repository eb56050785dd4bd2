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
    lu_table_template ("selvo_constraint_15x16") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15");
        index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16");
    }
    lu_table_template ("selvo_delay_7x7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7");
        index_2 ("1, 2, 3, 4, 5, 6, 7");
    }
    /* Written by selvo predict (make lib) from 12 clock-to-Q runs of ngspice
       (budget 12, seed 1), 279 points of setup and hold
       searches under the pushout 0.1 criterion in 6 rounds
       (1116 searches, 5.9 probes a search on average, stop width 0.0200 ps, time step 4 ps),
       and one pin-capacitance run per input pin and side state, on the netlist selvo extract made
       from the kit layout, C only.
       Source hash 6c14223869f130314172d9c43c90a4d72aef909a12aff00638e4df486321d591.
       Linear interpolation between written delay and slew points is within 30% of the bound.
       Setup and hold are a cross approximation on 15 by 16 values, skeleton rows at related slews 0.01, 0.0707107, 0.5, 0.866025, 1.5 ns and columns at constrained slews 0.01, 0.0707107, 0.5, 0.866025, 1.5 ns; linear interpolation misses the searched mid-points by at most 0.79 ps along the related slew and 0.68 ps along the constrained slew.
       setup_rise: rank 2, worst check error -0.36 ps, spreading factor 3.87.
       setup_fall: rank 2, worst check error 0.35 ps, spreading factor 4.18.
       hold_rise: rank 2, worst check error 0.49 ps, spreading factor 3.85.
       hold_fall: rank 3, worst check error 0.26 ps, spreading factor 7.91. */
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
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("selvo_constraint_15x16") {
                    index_1 ("0.01, 0.0265915, 0.0707107, 0.115307, 0.147245, 0.18803, 0.240112, 0.306619, 0.391548, 0.5, 0.658037, 0.866025, 1.13975, 1.30753, 1.5");
                    index_2 ("0.01, 0.0707107, 0.115307, 0.18803, 0.240112, 0.306619, 0.391548, 0.5, 0.573601, 0.658037, 0.754902, 0.866025, 0.993505, 1.13975, 1.30753, 1.5");
                    values ("0.0726724, 0.0939894, 0.107632, 0.12745, 0.139464, 0.152719, 0.167235, 0.183003, 0.192233, 0.201665, 0.211111, 0.220582, 0.2298, 0.238713, 0.247055, 0.254523", \
                        "0.0657575, 0.0870843, 0.100674, 0.120719, 0.132721, 0.145996, 0.160717, 0.176456, 0.185507, 0.194956, 0.204426, 0.213923, 0.223129, 0.232059, 0.240408, 0.247788", \
                        "0.04917, 0.0705644, 0.0843384, 0.104114, 0.115998, 0.129169, 0.143572, 0.15904, 0.168081, 0.177385, 0.186706, 0.195959, 0.205034, 0.213771, 0.221906, 0.229241", \
                        "0.0369235, 0.0585036, 0.0722428, 0.0917087, 0.103424, 0.116271, 0.130205, 0.144187, 0.153805, 0.162677, 0.171541, 0.179923, 0.188901, 0.197076, 0.20462, 0.212219", \
                        "0.0303878, 0.0519801, 0.0654565, 0.0846064, 0.0961222, 0.108727, 0.122369, 0.135945, 0.145405, 0.154052, 0.162684, 0.170774, 0.179559, 0.187481, 0.194767, 0.202173", \
                        "0.0239512, 0.0454951, 0.0587081, 0.077502, 0.0887948, 0.101133, 0.114455, 0.127753, 0.136885, 0.145291, 0.153677, 0.161499, 0.170038, 0.177693, 0.184711, 0.191787", \
                        "0.0176549, 0.0390837, 0.0521015, 0.0705514, 0.0816286, 0.0937077, 0.106721, 0.119854, 0.128562, 0.136733, 0.14488, 0.152509, 0.160741, 0.168137, 0.174894, 0.181533", \
                        "0.0115192, 0.0328191, 0.0456868, 0.0638184, 0.0746955, 0.0865336, 0.099257, 0.112257, 0.120543, 0.128494, 0.136414, 0.143954, 0.151802, 0.158951, 0.16546, 0.171594", \
                        "0.00562178, 0.0267515, 0.0398998, 0.0574093, 0.0681182, 0.0797504, 0.0919125, 0.105044, 0.11302, 0.120775, 0.128495, 0.135915, 0.143459, 0.150385, 0.156667, 0.162424", \
                        "0.000144563, 0.021066, 0.0340287, 0.0516055, 0.0620489, 0.0733146, 0.0854217, 0.0982937, 0.105763, 0.113347, 0.120936, 0.128421, 0.135658, 0.142477, 0.148659, 0.153969", \
                        "-0.00510942, 0.0155375, 0.0282465, 0.0456108, 0.0560026, 0.0672478, 0.0792493, 0.0916318, 0.0991347, 0.106524, 0.113869, 0.120993, 0.128044, 0.134556, 0.140417, 0.145612", \
                        "-0.00867363, 0.0116542, 0.024208, 0.0412817, 0.0515034, 0.0625361, 0.0742965, 0.0866164, 0.0937794, 0.101012, 0.108201, 0.115258, 0.122066, 0.128434, 0.134173, 0.139012", \
                        "-0.00949395, 0.0105083, 0.0229477, 0.0397242, 0.0497572, 0.0605959, 0.0721399, 0.0843465, 0.0912121, 0.0982886, 0.105317, 0.11228, 0.118855, 0.125053, 0.130612, 0.13519", \
                        "-0.00845921, 0.0113988, 0.0236686, 0.0402646, 0.0501912, 0.0609191, 0.0723503, 0.0846443, 0.0912485, 0.0982629, 0.105231, 0.112212, 0.118658, 0.12481, 0.130333, 0.134692", \
                        "-0.00614471, 0.0135285, 0.0255984, 0.042095, 0.0520504, 0.0628551, 0.0743001, 0.086186, 0.093, 0.0999092, 0.106721, 0.113427, 0.119801, 0.125736, 0.131016, 0.135445");
                }
                fall_constraint ("selvo_constraint_15x16") {
                    index_1 ("0.01, 0.0265915, 0.0707107, 0.115307, 0.147245, 0.18803, 0.240112, 0.306619, 0.391548, 0.5, 0.658037, 0.866025, 1.13975, 1.30753, 1.5");
                    index_2 ("0.01, 0.0707107, 0.115307, 0.18803, 0.240112, 0.306619, 0.391548, 0.5, 0.573601, 0.658037, 0.754902, 0.866025, 0.993505, 1.13975, 1.30753, 1.5");
                    values ("0.113465, 0.139494, 0.16014, 0.194363, 0.218829, 0.24962, 0.28834, 0.335199, 0.365404, 0.398307, 0.434149, 0.47324, 0.515786, 0.562034, 0.612183, 0.666422", \
                        "0.106794, 0.132846, 0.153497, 0.187786, 0.212378, 0.243375, 0.281808, 0.328662, 0.358814, 0.391663, 0.427481, 0.466691, 0.509098, 0.555382, 0.605608, 0.659895", \
                        "0.0921964, 0.118243, 0.138936, 0.173294, 0.197949, 0.229016, 0.267191, 0.31358, 0.343503, 0.376124, 0.411732, 0.450568, 0.492919, 0.539025, 0.589094, 0.643357", \
                        "0.0788082, 0.104768, 0.125709, 0.159916, 0.184352, 0.215019, 0.253018, 0.299578, 0.329008, 0.361578, 0.397105, 0.435973, 0.478175, 0.524231, 0.574287, 0.628384", \
                        "0.0701043, 0.095864, 0.11692, 0.151117, 0.175516, 0.206093, 0.243935, 0.29022, 0.319675, 0.352173, 0.387624, 0.426369, 0.46856, 0.514565, 0.564592, 0.618773", \
                        "0.0599853, 0.0857825, 0.106818, 0.141012, 0.165374, 0.195854, 0.233525, 0.27943, 0.308997, 0.341418, 0.376791, 0.415396, 0.457592, 0.503551, 0.553556, 0.607875", \
                        "0.0486592, 0.0744583, 0.0954918, 0.129682, 0.154002, 0.184372, 0.221851, 0.267333, 0.297019, 0.329354, 0.364638, 0.40309, 0.445285, 0.491191, 0.541169, 0.595637", \
                        "0.0361742, 0.0620404, 0.0830536, 0.117236, 0.141507, 0.171755, 0.209018, 0.254113, 0.283846, 0.316083, 0.351267, 0.389511, 0.431738, 0.47758, 0.527525, 0.582141", \
                        "0.0224846, 0.0485551, 0.0691647, 0.103683, 0.127898, 0.15801, 0.19471, 0.239792, 0.269487, 0.301615, 0.336686, 0.374748, 0.416959, 0.462728, 0.512633, 0.567339", \
                        "0.00752018, 0.0339179, 0.0546239, 0.0886057, 0.112729, 0.142749, 0.179453, 0.224291, 0.253511, 0.285581, 0.320597, 0.358922, 0.400822, 0.446612, 0.496634, 0.55125", \
                        "-0.0105136, 0.0163384, 0.0371586, 0.0713334, 0.0954382, 0.125252, 0.161743, 0.205955, 0.235359, 0.267255, 0.302088, 0.340006, 0.381957, 0.427594, 0.477447, 0.532158", \
                        "-0.0291392, -0.00191528, 0.0191758, 0.0532974, 0.0773409, 0.106931, 0.143056, 0.187261, 0.216102, 0.247856, 0.28255, 0.320588, 0.362241, 0.40786, 0.457755, 0.512301", \
                        "-0.0471484, -0.0197303, 0.00130709, 0.0354787, 0.0594559, 0.0889326, 0.124824, 0.16899, 0.197499, 0.229131, 0.263693, 0.301674, 0.343098, 0.388579, 0.438363, 0.492712", \
                        "-0.0554274, -0.0280002, -0.00688088, 0.0272734, 0.0512098, 0.0805952, 0.116332, 0.160416, 0.188757, 0.220313, 0.254797, 0.29279, 0.334057, 0.37948, 0.429225, 0.483476", \
                        "-0.0628696, -0.0354733, -0.0143484, 0.0199181, 0.0438116, 0.0730878, 0.108776, 0.152485, 0.181038, 0.212498, 0.246871, 0.284565, 0.325853, 0.371111, 0.420658, 0.474895");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("selvo_constraint_15x16") {
                    index_1 ("0.01, 0.0265915, 0.0707107, 0.115307, 0.147245, 0.18803, 0.240112, 0.306619, 0.391548, 0.5, 0.658037, 0.866025, 1.13975, 1.30753, 1.5");
                    index_2 ("0.01, 0.0707107, 0.115307, 0.18803, 0.240112, 0.306619, 0.391548, 0.5, 0.573601, 0.658037, 0.754902, 0.866025, 0.993505, 1.13975, 1.30753, 1.5");
                    values ("-0.0313716, -0.0526572, -0.0661664, -0.0832324, -0.0930429, -0.103629, -0.11481, -0.12628, -0.132729, -0.139012, -0.145069, -0.150696, -0.155725, -0.159938, -0.163037, -0.164731", \
                        "-0.026162, -0.0475094, -0.0609159, -0.0779604, -0.0876507, -0.0981276, -0.109186, -0.120673, -0.127032, -0.133301, -0.139342, -0.145044, -0.150029, -0.154278, -0.15743, -0.159108", \
                        "-0.0143755, -0.0359973, -0.0492074, -0.0657472, -0.0752131, -0.0854597, -0.096333, -0.107541, -0.113863, -0.120063, -0.126034, -0.13166, -0.136694, -0.140979, -0.144208, -0.146075", \
                        "-0.0057671, -0.0272284, -0.0397337, -0.056266, -0.0657707, -0.0759977, -0.0867992, -0.0978071, -0.104144, -0.110258, -0.116153, -0.121588, -0.12665, -0.13088, -0.134095, -0.136098", \
                        "-0.000972294, -0.0223097, -0.0346752, -0.0511255, -0.0605888, -0.0707592, -0.0814957, -0.0925151, -0.0987329, -0.104812, -0.110674, -0.116066, -0.121128, -0.125356, -0.128587, -0.130586", \
                        "0.00404934, -0.017125, -0.0293739, -0.0457491, -0.0551753, -0.0652931, -0.0759684, -0.0869687, -0.0931044, -0.0991503, -0.104982, -0.110377, -0.115399, -0.119626, -0.122876, -0.124864", \
                        "0.00926457, -0.0117043, -0.0238656, -0.0401749, -0.0495694, -0.0596401, -0.0702597, -0.0812303, -0.0873032, -0.0933196, -0.0991238, -0.104524, -0.10951, -0.113739, -0.117012, -0.119008", \
                        "0.0145636, -0.00618019, -0.018271, -0.0345185, -0.0438839, -0.05391, -0.0644764, -0.0754411, -0.0814311, -0.0874194, -0.0931974, -0.0985891, -0.103555, -0.107789, -0.111085, -0.113092", \
                        "0.0197373, -0.000758987, -0.0132775, -0.0289734, -0.0383087, -0.0482892, -0.0590492, -0.0697441, -0.0756666, -0.0816263, -0.0873778, -0.0927657, -0.0977059, -0.101943, -0.105262, -0.107286", \
                        "0.0244947, 0.00425116, -0.00812721, -0.0244263, -0.0336201, -0.0434617, -0.0538133, -0.0644707, -0.0704583, -0.0763521, -0.0820569, -0.0874229, -0.0923148, -0.096528, -0.0998255, -0.101962", \
                        "0.0288025, 0.00885121, -0.00310964, -0.0191748, -0.0284527, -0.0383484, -0.0487609, -0.0595901, -0.0654598, -0.0713663, -0.0770682, -0.0824644, -0.0873397, -0.0915805, -0.0949381, -0.0970318", \
                        "0.0312296, 0.0115528, -0.000443627, -0.0164973, -0.0257767, -0.0356253, -0.0459946, -0.0566266, -0.0625904, -0.0684624, -0.0741257, -0.0794627, -0.0843215, -0.088538, -0.0918768, -0.0940634", \
                        "0.0305825, 0.0111573, -0.000844635, -0.0167888, -0.0259996, -0.0358181, -0.0461469, -0.0567364, -0.0627102, -0.0685701, -0.0742274, -0.0795824, -0.0844261, -0.0886431, -0.0919901, -0.0942247", \
                        "0.0285966, 0.00930288, -0.00274218, -0.0186499, -0.0278374, -0.0376358, -0.0479455, -0.0584334, -0.0644794, -0.0703277, -0.0759735, -0.0812985, -0.0861451, -0.0903456, -0.0936725, -0.0959637", \
                        "0.0252292, 0.00604212, -0.00552752, -0.0212267, -0.0305053, -0.04042, -0.0508423, -0.0615388, -0.0675348, -0.0734203, -0.0790937, -0.0844332, -0.0893068, -0.093521, -0.0968764, -0.0991287");
                }
                fall_constraint ("selvo_constraint_15x16") {
                    index_1 ("0.01, 0.0265915, 0.0707107, 0.115307, 0.147245, 0.18803, 0.240112, 0.306619, 0.391548, 0.5, 0.658037, 0.866025, 1.13975, 1.30753, 1.5");
                    index_2 ("0.01, 0.0707107, 0.115307, 0.18803, 0.240112, 0.306619, 0.391548, 0.5, 0.573601, 0.658037, 0.754902, 0.866025, 0.993505, 1.13975, 1.30753, 1.5");
                    values ("-0.0335311, -0.0596051, -0.0804497, -0.113991, -0.137122, -0.16529, -0.198439, -0.237081, -0.261454, -0.287823, -0.316616, -0.347624, -0.381235, -0.417486, -0.456574, -0.498571", \
                        "-0.028088, -0.0540633, -0.0748776, -0.10813, -0.13131, -0.159555, -0.192937, -0.231688, -0.256109, -0.282604, -0.31149, -0.342631, -0.376401, -0.412808, -0.452124, -0.494413", \
                        "-0.0150205, -0.0403913, -0.0608315, -0.0941725, -0.117358, -0.145674, -0.179179, -0.218298, -0.243038, -0.269898, -0.299087, -0.330772, -0.365088, -0.402126, -0.442289, -0.485682", \
                        "-0.00261965, -0.0282105, -0.0494804, -0.0826925, -0.105703, -0.133829, -0.167319, -0.206071, -0.231236, -0.258314, -0.287765, -0.320099, -0.354854, -0.392655, -0.43373, -0.478246", \
                        "0.00576306, -0.0201215, -0.0414143, -0.0745473, -0.097513, -0.125607, -0.159167, -0.197979, -0.223284, -0.250538, -0.280161, -0.312815, -0.347896, -0.386113, -0.427711, -0.472865", \
                        "0.015625, -0.0107504, -0.0319647, -0.0650736, -0.0880213, -0.116109, -0.149754, -0.188677, -0.214119, -0.241547, -0.271354, -0.304335, -0.339702, -0.378321, -0.420414, -0.466142", \
                        "0.0268337, -0.000133679, -0.0212097, -0.0543553, -0.0773133, -0.105416, -0.139156, -0.178366, -0.203797, -0.231381, -0.261369, -0.294501, -0.330236, -0.369206, -0.411722, -0.457956", \
                        "0.0391579, 0.0116599, -0.00929885, -0.0425509, -0.0655553, -0.0937081, -0.127564, -0.167081, -0.192539, -0.220277, -0.250458, -0.283751, -0.319798, -0.359095, -0.401993, -0.448668", \
                        "0.052717, 0.0247727, 0.00382912, -0.029458, -0.05252, -0.080726, -0.114564, -0.154481, -0.179987, -0.207851, -0.238207, -0.271648, -0.307909, -0.347474, -0.390673, -0.437683", \
                        "0.0670854, 0.0389221, 0.0177874, -0.0157547, -0.0388216, -0.0670031, -0.10099, -0.14097, -0.166488, -0.194433, -0.224957, -0.25844, -0.294982, -0.334825, -0.378307, -0.425672", \
                        "0.083812, 0.055631, 0.0347801, 0.0010952, -0.0220689, -0.050351, -0.0844773, -0.124915, -0.150385, -0.178454, -0.209133, -0.242619, -0.27941, -0.319442, -0.363159, -0.410835", \
                        "0.100433, 0.0724656, 0.051279, 0.0174561, -0.00571334, -0.0339628, -0.0680813, -0.10837, -0.134003, -0.162053, -0.192758, -0.226389, -0.263111, -0.303313, -0.347245, -0.395224", \
                        "0.116018, 0.0884005, 0.0673879, 0.0336747, 0.0105868, -0.0175609, -0.0516282, -0.0920527, -0.117727, -0.145848, -0.176678, -0.21038, -0.247208, -0.287537, -0.331604, -0.379749", \
                        "0.12297, 0.0955639, 0.0745147, 0.040909, 0.0179069, -0.0101362, -0.0441233, -0.0844184, -0.110132, -0.138236, -0.169055, -0.202813, -0.239619, -0.280004, -0.324155, -0.372428", \
                        "0.129089, 0.101902, 0.0811627, 0.0477594, 0.0248529, -0.00309242, -0.0370129, -0.0773896, -0.103045, -0.131179, -0.162026, -0.195772, -0.232655, -0.273061, -0.317253, -0.365592");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            max_transition : 1.5;
            max_capacitance : 0.141426;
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
