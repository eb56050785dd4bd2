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
       Source hash 57f3fa7c6c0ee7afb6dc129932a0333667ee1951d32fede11c2da287f7876859.
       Linear interpolation between written delay and slew points is within 30% of the bound.
       Setup and hold are a cross approximation on 15 by 16 values, skeleton rows at related slews 0.01, 0.0707107, 0.5, 0.866025, 1.5 ns and columns at constrained slews 0.01, 0.0707107, 0.5, 0.866025, 1.5 ns; linear interpolation misses the searched mid-points by at most 0.79 ps along the related slew and 0.70 ps along the constrained slew.
       setup_rise: rank 2, worst check error -0.35 ps, spreading factor 3.87.
       setup_fall: rank 2, worst check error 0.35 ps, spreading factor 4.18.
       hold_rise: rank 2, worst check error 0.49 ps, spreading factor 3.85.
       hold_fall: rank 3, worst check error 0.25 ps, spreading factor 8.02. */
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
                    values ("0.072674, 0.094017, 0.107636, 0.12746, 0.139468, 0.152733, 0.16723, 0.183013, 0.192224, 0.201662, 0.211113, 0.220583, 0.229798, 0.238727, 0.247044, 0.254521", \
                        "0.065774, 0.087078, 0.100669, 0.120729, 0.132724, 0.146006, 0.1607, 0.176462, 0.185503, 0.194956, 0.204419, 0.21393, 0.223125, 0.232052, 0.240402, 0.247785", \
                        "0.049147, 0.070567, 0.084339, 0.104119, 0.115992, 0.129167, 0.143561, 0.159042, 0.168082, 0.177384, 0.186683, 0.195954, 0.205024, 0.213733, 0.221903, 0.229236", \
                        "0.036928, 0.058537, 0.0722583, 0.0917229, 0.103432, 0.116282, 0.130203, 0.144189, 0.153805, 0.162675, 0.171535, 0.179923, 0.188896, 0.197068, 0.204612, 0.212216", \
                        "0.030382, 0.051984, 0.0654581, 0.084609, 0.0961214, 0.108731, 0.122363, 0.135939, 0.145404, 0.154049, 0.16268, 0.170773, 0.179556, 0.187476, 0.194764, 0.202181", \
                        "0.023963, 0.04549, 0.0587153, 0.0775078, 0.0887971, 0.101138, 0.114451, 0.127757, 0.136884, 0.145287, 0.153671, 0.161499, 0.170033, 0.177686, 0.184705, 0.191785", \
                        "0.017659, 0.039089, 0.0521103, 0.0705584, 0.0816331, 0.0937152, 0.10672, 0.119857, 0.128565, 0.136733, 0.144879, 0.152519, 0.160741, 0.168135, 0.174894, 0.181533", \
                        "0.011514, 0.032803, 0.0456842, 0.0638142, 0.0746903, 0.0865315, 0.0992476, 0.112257, 0.12054, 0.128487, 0.136407, 0.143952, 0.151796, 0.158944, 0.165454, 0.171591", \
                        "0.005621, 0.026753, 0.0399, 0.0574138, 0.0681219, 0.0797562, 0.091912, 0.105056, 0.113025, 0.120775, 0.128495, 0.135916, 0.14346, 0.150385, 0.156669, 0.162428", \
                        "0.000142, 0.021054, 0.03403, 0.051604, 0.062056, 0.073317, 0.085421, 0.098294, 0.105762, 0.113342, 0.120937, 0.128419, 0.135656, 0.142476, 0.148662, 0.15397", \
                        "-0.005099, 0.015535, 0.0282563, 0.0456149, 0.0560064, 0.0672522, 0.0792475, 0.091631, 0.0991382, 0.106521, 0.113867, 0.120988, 0.128041, 0.134552, 0.140416, 0.145621", \
                        "-0.008686, 0.011662, 0.024208, 0.041283, 0.051502, 0.06254, 0.074289, 0.08662, 0.093792, 0.101012, 0.108201, 0.115263, 0.122066, 0.128445, 0.134172, 0.13902", \
                        "-0.009489, 0.010509, 0.0229584, 0.0397289, 0.0497623, 0.0606014, 0.07214, 0.084357, 0.0912181, 0.0982878, 0.105318, 0.112284, 0.118855, 0.125053, 0.130614, 0.13519", \
                        "-0.008462, 0.011406, 0.0236779, 0.0402683, 0.0501954, 0.0609238, 0.0723497, 0.084653, 0.0912539, 0.0982618, 0.105232, 0.112215, 0.118658, 0.12481, 0.130334, 0.134692", \
                        "-0.006145, 0.013531, 0.025609, 0.042094, 0.052048, 0.062857, 0.0743, 0.086188, 0.092996, 0.099906, 0.106724, 0.113424, 0.119803, 0.125733, 0.131016, 0.135454");
                }
                fall_constraint ("selvo_constraint_15x16") {
                    index_1 ("0.01, 0.0265915, 0.0707107, 0.115307, 0.147245, 0.18803, 0.240112, 0.306619, 0.391548, 0.5, 0.658037, 0.866025, 1.13975, 1.30753, 1.5");
                    index_2 ("0.01, 0.0707107, 0.115307, 0.18803, 0.240112, 0.306619, 0.391548, 0.5, 0.573601, 0.658037, 0.754902, 0.866025, 0.993505, 1.13975, 1.30753, 1.5");
                    values ("0.113465, 0.13949, 0.160143, 0.194366, 0.218831, 0.249633, 0.28833, 0.335201, 0.365395, 0.398304, 0.43415, 0.473247, 0.515784, 0.562035, 0.612183, 0.666423", \
                        "0.106789, 0.132855, 0.153498, 0.187789, 0.212379, 0.243385, 0.281799, 0.328664, 0.358808, 0.391661, 0.427483, 0.466685, 0.509101, 0.555384, 0.605612, 0.659907", \
                        "0.092189, 0.118242, 0.13894, 0.173288, 0.19794, 0.229016, 0.267189, 0.313577, 0.343496, 0.376113, 0.411729, 0.450567, 0.49292, 0.53902, 0.589091, 0.643356", \
                        "0.078805, 0.104762, 0.125709, 0.159914, 0.184349, 0.215024, 0.253013, 0.299581, 0.329001, 0.361573, 0.397105, 0.435963, 0.478177, 0.524232, 0.574289, 0.628394", \
                        "0.070106, 0.095863, 0.116926, 0.15112, 0.175517, 0.206101, 0.243934, 0.290222, 0.31967, 0.352168, 0.387625, 0.426366, 0.46856, 0.514564, 0.56459, 0.618774", \
                        "0.059983, 0.085783, 0.106822, 0.141013, 0.165373, 0.19586, 0.233523, 0.279432, 0.308991, 0.341412, 0.376791, 0.415388, 0.45759, 0.503548, 0.553552, 0.607875", \
                        "0.04866, 0.074463, 0.0955, 0.129687, 0.154004, 0.184382, 0.221853, 0.267336, 0.297017, 0.32935, 0.364641, 0.40309, 0.445286, 0.49119, 0.541168, 0.595636", \
                        "0.03618, 0.062043, 0.0830624, 0.117242, 0.14151, 0.171764, 0.209022, 0.254112, 0.283844, 0.316079, 0.35127, 0.389511, 0.431738, 0.477578, 0.527522, 0.58214", \
                        "0.022484, 0.048556, 0.069165, 0.103686, 0.127899, 0.158017, 0.19471, 0.239793, 0.269486, 0.301611, 0.336691, 0.374751, 0.41696, 0.462729, 0.512632, 0.567338", \
                        "0.007525, 0.033907, 0.054623, 0.088612, 0.112732, 0.142749, 0.179461, 0.224281, 0.253506, 0.285578, 0.3206, 0.358919, 0.400822, 0.446612, 0.496639, 0.551251", \
                        "-0.010516, 0.016338, 0.0371638, 0.0713356, 0.0954382, 0.125257, 0.161748, 0.205955, 0.235359, 0.26725, 0.302093, 0.340004, 0.381958, 0.427594, 0.477445, 0.532158", \
                        "-0.029143, -0.001902, 0.019179, 0.053301, 0.077341, 0.106944, 0.143058, 0.187244, 0.216103, 0.247856, 0.28255, 0.320591, 0.362242, 0.407859, 0.457744, 0.5123", \
                        "-0.047157, -0.019729, 0.00131245, 0.0354814, 0.0594568, 0.0889374, 0.124833, 0.168991, 0.197505, 0.229129, 0.263703, 0.301685, 0.343104, 0.388584, 0.438367, 0.492713", \
                        "-0.055429, -0.028002, -0.00687466, 0.0272765, 0.0512108, 0.0805995, 0.116341, 0.160417, 0.188762, 0.220309, 0.254805, 0.292791, 0.33406, 0.379482, 0.429224, 0.483476", \
                        "-0.062871, -0.035472, -0.014337, 0.019918, 0.043811, 0.073088, 0.108785, 0.152486, 0.181044, 0.212487, 0.246883, 0.284563, 0.325853, 0.371111, 0.420657, 0.474896");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("selvo_constraint_15x16") {
                    index_1 ("0.01, 0.0265915, 0.0707107, 0.115307, 0.147245, 0.18803, 0.240112, 0.306619, 0.391548, 0.5, 0.658037, 0.866025, 1.13975, 1.30753, 1.5");
                    index_2 ("0.01, 0.0707107, 0.115307, 0.18803, 0.240112, 0.306619, 0.391548, 0.5, 0.573601, 0.658037, 0.754902, 0.866025, 0.993505, 1.13975, 1.30753, 1.5");
                    values ("-0.03137, -0.052654, -0.066165, -0.083227, -0.093043, -0.10362, -0.114811, -0.126272, -0.132729, -0.139013, -0.145069, -0.150698, -0.155741, -0.159937, -0.163037, -0.164742", \
                        "-0.026144, -0.047506, -0.060915, -0.0779516, -0.0876462, -0.0981194, -0.109186, -0.120672, -0.127034, -0.133304, -0.139351, -0.145045, -0.150043, -0.154284, -0.157436, -0.159125", \
                        "-0.014376, -0.036006, -0.049198, -0.065748, -0.075213, -0.08546, -0.096333, -0.107548, -0.113863, -0.120063, -0.126047, -0.131661, -0.136693, -0.14098, -0.144208, -0.146076", \
                        "-0.005764, -0.027221, -0.0397281, -0.0562615, -0.0657694, -0.0759935, -0.086798, -0.097819, -0.104146, -0.110258, -0.116157, -0.121587, -0.126654, -0.130881, -0.134096, -0.136098", \
                        "-0.000972, -0.022312, -0.0346729, -0.051123, -0.0605889, -0.0707563, -0.0814942, -0.092515, -0.098735, -0.104811, -0.110676, -0.116066, -0.121129, -0.125355, -0.128584, -0.130587", \
                        "0.004049, -0.017112, -0.0293668, -0.0457422, -0.0551714, -0.0652872, -0.0759635, -0.086968, -0.093105, -0.0991479, -0.104983, -0.110376, -0.115397, -0.119624, -0.122872, -0.124864", \
                        "0.009264, -0.011705, -0.023864, -0.0401723, -0.0495694, -0.0596382, -0.0702573, -0.08123, -0.0873066, -0.0933189, -0.0991253, -0.104525, -0.109507, -0.113738, -0.117008, -0.119007", \
                        "0.014564, -0.006179, -0.0182688, -0.0345152, -0.0438833, -0.0539081, -0.0644732, -0.075441, -0.0814352, -0.0874188, -0.0931988, -0.098589, -0.103552, -0.107788, -0.111082, -0.113092", \
                        "0.019746, -0.000759, -0.013277, -0.0289703, -0.0383093, -0.0482902, -0.059049, -0.069744, -0.0756765, -0.0816314, -0.087385, -0.092784, -0.0977083, -0.10195, -0.105266, -0.107286", \
                        "0.024499, 0.004251, -0.008127, -0.024419, -0.03362, -0.043461, -0.053813, -0.06447, -0.070468, -0.076352, -0.082057, -0.087424, -0.092296, -0.096528, -0.099826, -0.101962", \
                        "0.028802, 0.008851, -0.0031097, -0.0191726, -0.0284532, -0.0383491, -0.0487576, -0.05959, -0.0654669, -0.0713667, -0.0770695, -0.082465, -0.0873332, -0.0915809, -0.0949347, -0.097032", \
                        "0.03123, 0.011553, -0.000444, -0.016495, -0.025777, -0.035625, -0.045985, -0.056626, -0.0626, -0.068463, -0.074126, -0.079462, -0.084322, -0.088538, -0.091867, -0.094063", \
                        "0.030582, 0.011163, -0.000842701, -0.0167848, -0.0259984, -0.0358176, -0.0461422, -0.056736, -0.0627167, -0.0685698, -0.0742279, -0.079582, -0.0844186, -0.0886432, -0.0919865, -0.094225", \
                        "0.028596, 0.009321, -0.00273496, -0.018641, -0.0278315, -0.0376305, -0.0479365, -0.058433, -0.0644813, -0.0703232, -0.07597, -0.081288, -0.0861342, -0.0903418, -0.0936651, -0.095964", \
                        "0.025229, 0.006042, -0.005527, -0.021227, -0.030505, -0.04042, -0.050842, -0.061538, -0.067535, -0.07342, -0.079094, -0.084434, -0.089307, -0.093521, -0.096876, -0.099129");
                }
                fall_constraint ("selvo_constraint_15x16") {
                    index_1 ("0.01, 0.0265915, 0.0707107, 0.115307, 0.147245, 0.18803, 0.240112, 0.306619, 0.391548, 0.5, 0.658037, 0.866025, 1.13975, 1.30753, 1.5");
                    index_2 ("0.01, 0.0707107, 0.115307, 0.18803, 0.240112, 0.306619, 0.391548, 0.5, 0.573601, 0.658037, 0.754902, 0.866025, 0.993505, 1.13975, 1.30753, 1.5");
                    values ("-0.033526, -0.05962, -0.08045, -0.113979, -0.137131, -0.165297, -0.19844, -0.237079, -0.261452, -0.287821, -0.316621, -0.347639, -0.381255, -0.417446, -0.45657, -0.498629", \
                        "-0.028115, -0.054091, -0.074872, -0.108134, -0.131331, -0.159568, -0.192936, -0.231685, -0.256106, -0.282593, -0.311488, -0.342613, -0.376387, -0.412762, -0.452066, -0.494391", \
                        "-0.015032, -0.040392, -0.060819, -0.094169, -0.117358, -0.145665, -0.179185, -0.218297, -0.243044, -0.269898, -0.299107, -0.330769, -0.36509, -0.402183, -0.442278, -0.485682", \
                        "-0.002623, -0.028176, -0.0494569, -0.0826726, -0.105665, -0.133794, -0.167303, -0.206056, -0.231217, -0.258296, -0.287754, -0.320098, -0.354832, -0.392672, -0.433712, -0.478245", \
                        "0.005769, -0.020123, -0.0414064, -0.0745459, -0.0974826, -0.125583, -0.159166, -0.198, -0.223281, -0.250535, -0.280162, -0.312817, -0.34788, -0.386152, -0.427704, -0.472862", \
                        "0.015629, -0.010743, -0.0319561, -0.0650654, -0.0879725, -0.116064, -0.149735, -0.18868, -0.214094, -0.241524, -0.271334, -0.304317, -0.339672, -0.378363, -0.420413, -0.466153", \
                        "0.026844, -0.00013, -0.021199, -0.0543487, -0.0772663, -0.105376, -0.139142, -0.178365, -0.20378, -0.231366, -0.261356, -0.294502, -0.330211, -0.369252, -0.411722, -0.457955", \
                        "0.039154, 0.011649, -0.0093031, -0.0425529, -0.065516, -0.0936725, -0.127551, -0.167071, -0.192518, -0.220258, -0.250441, -0.283751, -0.319774, -0.35914, -0.401998, -0.448676", \
                        "0.052714, 0.024787, 0.003828, -0.0294531, -0.0524852, -0.0806981, -0.114565, -0.154481, -0.179976, -0.207842, -0.238202, -0.271646, -0.307893, -0.347508, -0.39067, -0.437679", \
                        "0.067083, 0.038923, 0.017787, -0.015753, -0.038799, -0.066991, -0.10099, -0.140967, -0.166487, -0.194434, -0.224957, -0.258466, -0.29498, -0.334826, -0.378308, -0.425674", \
                        "0.083791, 0.055632, 0.0347696, 0.0010915, -0.02206, -0.0503439, -0.0844752, -0.124904, -0.150379, -0.178449, -0.209134, -0.24262, -0.279414, -0.319462, -0.363168, -0.410852", \
                        "0.100436, 0.072477, 0.051274, 0.017458, -0.005713, -0.033971, -0.068081, -0.108366, -0.134, -0.162052, -0.192769, -0.226377, -0.263119, -0.303325, -0.347233, -0.395223", \
                        "0.116009, 0.088401, 0.0673774, 0.033677, 0.0105857, -0.0175611, -0.0516213, -0.092037, -0.117717, -0.145838, -0.176678, -0.210369, -0.247221, -0.287534, -0.331612, -0.379766", \
                        "0.122965, 0.095567, 0.0745073, 0.0409119, 0.0179053, -0.0101387, -0.0441188, -0.084406, -0.110126, -0.138229, -0.169057, -0.202804, -0.23963, -0.279996, -0.324154, -0.372428", \
                        "0.129087, 0.101899, 0.08116, 0.047761, 0.024851, -0.003091, -0.037013, -0.077387, -0.103048, -0.131179, -0.162035, -0.195771, -0.232674, -0.273065, -0.317267, -0.365592");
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
