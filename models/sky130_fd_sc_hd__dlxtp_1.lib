library ("selvo_sky130_fd_sc_hd__dlxtp_1") {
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
    lu_table_template ("selvo_constraint_17x13") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17");
        index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13");
    }
    lu_table_template ("selvo_delay_8x7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8");
        index_2 ("1, 2, 3, 4, 5, 6, 7");
    }
    /* Written by selvo predict (make lib) from 12 GATE-to-Q and 12 D-to-Q runs of ngspice
       (budget 12, seed 1), 269 points of setup and hold
       searches under the pushout 0.1 criterion in 6 rounds
       (1076 searches, 8.0 probes a search on average, stop width 0.0200 ps, time step 4 ps),
       and one pin-capacitance run per input pin and side state, on the netlist selvo extract made
       from the kit layout, C only.
       Source hash 1f7a02cbfd59a641d76c02f86314c6ab8c691aa3f88fd2de3e4e12ecd653543d.
       Linear interpolation between written delay and slew points is within 30% of the bound.
       Setup and hold are a cross approximation on 17 by 13 values, skeleton rows at related slews 0.01, 0.0707107, 0.5, 0.866025, 1.5 ns and columns at constrained slews 0.01, 0.0707107, 0.5, 0.866025, 1.5 ns; linear interpolation misses the searched mid-points by at most 0.72 ps along the related slew and 0.80 ps along the constrained slew.
       setup_rise: rank 2, worst check error 0.44 ps, spreading factor 3.84.
       setup_fall: rank 2, worst check error -0.43 ps, spreading factor 4.19.
       hold_rise: rank 2, worst check error 0.22 ps, spreading factor 3.95.
       hold_fall: rank 2, worst check error 0.36 ps, spreading factor 4.19. */
    cell ("sky130_fd_sc_hd__dlxtp_1") {
        area : 15.0144;
        cell_footprint : "sky130_fd_sc_hd__dlxtp";
        latch ("IQ", "IQ_N") {
            enable : "GATE";
            data_in : "D";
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
        pin ("D") {
            direction : "input";
            capacitance : 0.0020442;
            rise_capacitance : 0.00204484;
            fall_capacitance : 0.00204355;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "GATE";
                timing_type : "setup_falling";
                rise_constraint ("selvo_constraint_17x13") {
                    index_1 ("0.01, 0.0265915, 0.0707107, 0.115307, 0.147245, 0.18803, 0.240112, 0.306619, 0.391548, 0.5, 0.658037, 0.754902, 0.866025, 0.993505, 1.13975, 1.30753, 1.5");
                    index_2 ("0.01, 0.0265915, 0.0707107, 0.115307, 0.18803, 0.240112, 0.306619, 0.391548, 0.5, 0.658037, 0.866025, 1.13975, 1.5");
                    values ("0.203265, 0.208742, 0.223204, 0.234481, 0.247712, 0.254975, 0.26251, 0.270043, 0.277264, 0.284558, 0.290208, 0.293171, 0.291956", \
                        "0.196429, 0.201896, 0.216363, 0.227626, 0.240806, 0.248064, 0.255612, 0.263264, 0.270495, 0.277701, 0.283408, 0.286397, 0.285168", \
                        "0.178767, 0.184242, 0.198713, 0.209976, 0.22323, 0.230513, 0.238104, 0.245627, 0.252856, 0.260145, 0.265782, 0.268752, 0.267551", \
                        "0.163188, 0.168566, 0.183076, 0.194522, 0.207933, 0.21529, 0.222887, 0.23037, 0.23712, 0.244664, 0.250043, 0.252902, 0.251842", \
                        "0.153842, 0.159176, 0.173679, 0.18516, 0.198611, 0.205983, 0.21358, 0.221038, 0.227644, 0.235236, 0.240515, 0.243335, 0.242297", \
                        "0.144018, 0.149295, 0.163732, 0.175184, 0.188613, 0.195965, 0.203527, 0.210927, 0.217412, 0.224964, 0.230139, 0.232891, 0.231814", \
                        "0.13372, 0.138931, 0.153262, 0.164632, 0.177989, 0.185294, 0.192794, 0.200108, 0.206469, 0.213935, 0.219, 0.221661, 0.220516", \
                        "0.123106, 0.128252, 0.142442, 0.153673, 0.166909, 0.174141, 0.181552, 0.188756, 0.195045, 0.202325, 0.207275, 0.209825, 0.208535", \
                        "0.112295, 0.117502, 0.131396, 0.142412, 0.155472, 0.1626, 0.169892, 0.176513, 0.183208, 0.190213, 0.195048, 0.197461, 0.195958", \
                        "0.101204, 0.106285, 0.120019, 0.130739, 0.143424, 0.150412, 0.157549, 0.164447, 0.170917, 0.17743, 0.182318, 0.184599, 0.182813", \
                        "0.087963, 0.0928463, 0.106346, 0.116863, 0.129446, 0.136299, 0.143278, 0.149987, 0.156194, 0.162475, 0.167069, 0.169124, 0.167061", \
                        "0.08087, 0.0856546, 0.098951, 0.109364, 0.121802, 0.128572, 0.135458, 0.14206, 0.148211, 0.154318, 0.158833, 0.16079, 0.158619", \
                        "0.07325, 0.077944, 0.091056, 0.101495, 0.113801, 0.120505, 0.127268, 0.133712, 0.13972, 0.145686, 0.150079, 0.15185, 0.149607", \
                        "0.065109, 0.0696846, 0.082554, 0.0927372, 0.104869, 0.111461, 0.118145, 0.124518, 0.130516, 0.136278, 0.140623, 0.14236, 0.139973", \
                        "0.056294, 0.0607197, 0.07331, 0.0834036, 0.0953629, 0.101855, 0.108426, 0.114671, 0.120545, 0.126151, 0.130391, 0.132015, 0.129558", \
                        "0.04669, 0.0509301, 0.063189, 0.0732048, 0.0849722, 0.0913537, 0.0977994, 0.103902, 0.1096, 0.115073, 0.119203, 0.120697, 0.1182", \
                        "0.036154, 0.04014, 0.052084, 0.061934, 0.073595, 0.079854, 0.086188, 0.092172, 0.097545, 0.102969, 0.106883, 0.108266, 0.105709");
                }
                fall_constraint ("selvo_constraint_17x13") {
                    index_1 ("0.01, 0.0265915, 0.0707107, 0.115307, 0.147245, 0.18803, 0.240112, 0.306619, 0.391548, 0.5, 0.658037, 0.754902, 0.866025, 0.993505, 1.13975, 1.30753, 1.5");
                    index_2 ("0.01, 0.0265915, 0.0707107, 0.115307, 0.18803, 0.240112, 0.306619, 0.391548, 0.5, 0.658037, 0.866025, 1.13975, 1.5");
                    values ("0.032989, 0.038965, 0.057824, 0.077805, 0.108399, 0.12771, 0.149955, 0.175595, 0.205155, 0.243826, 0.289271, 0.342845, 0.406345", \
                        "0.027134, 0.03308, 0.051744, 0.0719149, 0.102559, 0.121879, 0.144084, 0.169404, 0.19896, 0.237712, 0.283014, 0.336506, 0.400037", \
                        "0.007954, 0.013993, 0.032996, 0.053048, 0.083593, 0.102863, 0.125057, 0.150618, 0.180114, 0.218665, 0.263985, 0.317439, 0.380875", \
                        "-0.012662, -0.00644664, 0.012755, 0.0326356, 0.0633237, 0.0826632, 0.104897, 0.130493, 0.159994, 0.198508, 0.243742, 0.297157, 0.360486", \
                        "-0.027374, -0.0211501, -0.001953, 0.0179492, 0.0486405, 0.0679792, 0.090214, 0.115807, 0.145333, 0.183778, 0.228971, 0.282332, 0.345583", \
                        "-0.045626, -0.0394578, -0.020359, -0.000352644, 0.0303307, 0.0496609, 0.0718882, 0.0974674, 0.127036, 0.165358, 0.210491, 0.263754, 0.326871", \
                        "-0.067597, -0.0614669, -0.042465, -0.0223693, 0.00829294, 0.0276056, 0.0498155, 0.0753688, 0.104989, 0.143137, 0.188176, 0.241306, 0.304234", \
                        "-0.093036, -0.0869405, -0.068024, -0.0478537, -0.0172175, 0.00207383, 0.0242626, 0.0497846, 0.07942, 0.117408, 0.162357, 0.215308, 0.278018", \
                        "-0.122253, -0.116294, -0.097284, -0.0770936, -0.0464854, -0.0272174, -0.00505163, 0.020862, 0.050018, 0.0878967, 0.132756, 0.185495, 0.24798", \
                        "-0.155593, -0.149663, -0.130679, -0.110372, -0.079521, -0.060186, -0.038079, -0.012677, 0.016421, 0.054396, 0.098905, 0.151379, 0.213713", \
                        "-0.198693, -0.192678, -0.173812, -0.153626, -0.12309, -0.103882, -0.0817751, -0.0563766, -0.02703, 0.0106616, 0.05517, 0.107474, 0.169496", \
                        "-0.222812, -0.216815, -0.197945, -0.17776, -0.147239, -0.128045, -0.105951, -0.0805733, -0.051301, -0.01365, 0.030759, 0.082941, 0.144838", \
                        "-0.24881, -0.242896, -0.223937, -0.20376, -0.17316, -0.153905, -0.131785, -0.106448, -0.077467, -0.039744, 0.004433, 0.056485, 0.118301", \
                        "-0.276804, -0.270872, -0.251974, -0.231807, -0.201314, -0.182149, -0.160081, -0.134749, -0.105691, -0.0680761, -0.02392, 0.0280294, 0.089699", \
                        "-0.307072, -0.301193, -0.28228, -0.262114, -0.23163, -0.212477, -0.190419, -0.165105, -0.136178, -0.0985576, -0.054549, -0.00270179, 0.058874", \
                        "-0.339882, -0.334043, -0.315088, -0.294934, -0.264451, -0.245304, -0.223249, -0.197948, -0.16917, -0.131513, -0.087625, -0.0358957, 0.025589", \
                        "-0.375435, -0.369561, -0.350678, -0.330578, -0.300277, -0.281227, -0.259185, -0.233861, -0.20493, -0.167386, -0.123476, -0.071813, -0.010465");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_type : "hold_falling";
                rise_constraint ("selvo_constraint_17x13") {
                    index_1 ("0.01, 0.0265915, 0.0707107, 0.115307, 0.147245, 0.18803, 0.240112, 0.306619, 0.391548, 0.5, 0.658037, 0.754902, 0.866025, 0.993505, 1.13975, 1.30753, 1.5");
                    index_2 ("0.01, 0.0265915, 0.0707107, 0.115307, 0.18803, 0.240112, 0.306619, 0.391548, 0.5, 0.658037, 0.866025, 1.13975, 1.5");
                    values ("-0.19225, -0.19786, -0.21268, -0.224128, -0.237559, -0.244928, -0.252483, -0.260149, -0.267407, -0.27471, -0.280394, -0.283399, -0.28216", \
                        "-0.18558, -0.191173, -0.206008, -0.21762, -0.231102, -0.238483, -0.246077, -0.253501, -0.260717, -0.268138, -0.27376, -0.276686, -0.275516", \
                        "-0.167872, -0.173507, -0.188322, -0.19977, -0.213203, -0.220582, -0.228249, -0.235846, -0.243079, -0.250415, -0.256093, -0.259099, -0.257857", \
                        "-0.151654, -0.157213, -0.172124, -0.18374, -0.197314, -0.204739, -0.212369, -0.219975, -0.226897, -0.234422, -0.239957, -0.242873, -0.241753", \
                        "-0.141541, -0.147093, -0.162006, -0.173641, -0.187243, -0.194681, -0.202322, -0.209931, -0.216899, -0.224373, -0.229872, -0.232796, -0.231637", \
                        "-0.130214, -0.135777, -0.150708, -0.162297, -0.175904, -0.183342, -0.190982, -0.19858, -0.205544, -0.212989, -0.218482, -0.221366, -0.220145", \
                        "-0.117612, -0.123177, -0.138094, -0.149642, -0.163242, -0.170673, -0.178303, -0.185883, -0.192906, -0.200243, -0.205721, -0.20856, -0.207221", \
                        "-0.103624, -0.109228, -0.124165, -0.135608, -0.149187, -0.156605, -0.164217, -0.171769, -0.178892, -0.186061, -0.191527, -0.194305, -0.192784", \
                        "-0.087973, -0.093584, -0.108563, -0.119903, -0.133461, -0.140864, -0.148458, -0.156199, -0.163226, -0.170198, -0.175658, -0.178361, -0.176621", \
                        "-0.070118, -0.0757, -0.090743, -0.102415, -0.116103, -0.123542, -0.131106, -0.138514, -0.14549, -0.152444, -0.157721, -0.160198, -0.158371", \
                        "-0.046506, -0.0521621, -0.06713, -0.0784614, -0.0920972, -0.0995337, -0.107152, -0.114668, -0.122186, -0.128827, -0.134288, -0.136852, -0.134688", \
                        "-0.032882, -0.0385033, -0.053466, -0.0648815, -0.0785818, -0.0860508, -0.0936991, -0.101234, -0.108769, -0.115414, -0.120868, -0.123416, -0.121221", \
                        "-0.017811, -0.023253, -0.038319, -0.05021, -0.064171, -0.071703, -0.079377, -0.086871, -0.093905, -0.100846, -0.106078, -0.108445, -0.106416", \
                        "-0.001107, -0.00658657, -0.021503, -0.0331992, -0.0470769, -0.0546359, -0.0623687, -0.0699633, -0.077393, -0.0842182, -0.089654, -0.0921815, -0.090071", \
                        "0.01742, 0.0120436, -0.00283, -0.0146934, -0.028668, -0.0362759, -0.0440544, -0.0516801, -0.058967, -0.0659722, -0.071391, -0.0739089, -0.071921", \
                        "0.038021, 0.0327548, 0.017927, 0.00590658, -0.0081617, -0.0158164, -0.0236379, -0.0312905, -0.03839, -0.0456094, -0.050982, -0.0535087, -0.051695", \
                        "0.060902, 0.055638, 0.040981, 0.029241, 0.015267, 0.007605, -0.000264, -0.008023, -0.015366, -0.022604, -0.028154, -0.030845, -0.029067");
                }
                fall_constraint ("selvo_constraint_17x13") {
                    index_1 ("0.01, 0.0265915, 0.0707107, 0.115307, 0.147245, 0.18803, 0.240112, 0.306619, 0.391548, 0.5, 0.658037, 0.754902, 0.866025, 0.993505, 1.13975, 1.30753, 1.5");
                    index_2 ("0.01, 0.0265915, 0.0707107, 0.115307, 0.18803, 0.240112, 0.306619, 0.391548, 0.5, 0.658037, 0.866025, 1.13975, 1.5");
                    values ("-0.022829, -0.028899, -0.048045, -0.06842, -0.09939, -0.118944, -0.141389, -0.167183, -0.196953, -0.235841, -0.281545, -0.335306, -0.399067", \
                        "-0.016672, -0.022739, -0.04196, -0.0625103, -0.0935755, -0.113135, -0.135542, -0.161017, -0.190765, -0.229761, -0.27526, -0.32899, -0.392797", \
                        "0.003162, -0.003178, -0.022854, -0.043405, -0.074462, -0.094019, -0.116423, -0.142185, -0.171897, -0.210703, -0.256272, -0.309961, -0.373636", \
                        "0.023663, 0.017234, -0.002409, -0.0227901, -0.0539588, -0.0735736, -0.0960545, -0.121871, -0.151757, -0.190444, -0.236038, -0.28969, -0.353259", \
                        "0.038343, 0.0319707, 0.012391, -0.00807613, -0.0392551, -0.0588725, -0.0813606, -0.107183, -0.137089, -0.175728, -0.221282, -0.27489, -0.338396", \
                        "0.056599, 0.0502856, 0.030785, 0.010233, -0.020941, -0.0405505, -0.063035, -0.0888488, -0.118771, -0.157321, -0.202806, -0.256324, -0.319707", \
                        "0.078523, 0.0722789, 0.052869, 0.0322409, 0.00108956, -0.0185001, -0.040968, -0.0667581, -0.096667, -0.135106, -0.180482, -0.233864, -0.297073", \
                        "0.103986, 0.0977679, 0.078405, 0.0577376, 0.0266051, 0.00703395, -0.0154202, -0.0411887, -0.071086, -0.109409, -0.154684, -0.207906, -0.270916", \
                        "0.133259, 0.127144, 0.107697, 0.0870254, 0.0559124, 0.036361, 0.0139211, -0.012185, -0.04168, -0.0799036, -0.125056, -0.178109, -0.240912", \
                        "0.166786, 0.160706, 0.141221, 0.120527, 0.089134, 0.06957, 0.047151, 0.021466, -0.007997, -0.046319, -0.091172, -0.14399, -0.206652", \
                        "0.210292, 0.20412, 0.184728, 0.164067, 0.132971, 0.11345, 0.0910226, 0.0653084, 0.035636, -0.00247297, -0.047337, -0.100018, -0.162406", \
                        "0.234633, 0.228472, 0.209054, 0.188396, 0.157295, 0.137778, 0.115347, 0.0896347, 0.060018, 0.021925, -0.022853, -0.0754442, -0.137731", \
                        "0.260902, 0.254826, 0.235336, 0.214671, 0.183527, 0.163911, 0.141419, 0.115704, 0.086314, 0.048162, 0.003527, -0.048947, -0.111175", \
                        "0.289287, 0.283175, 0.263702, 0.243025, 0.211893, 0.192371, 0.169919, 0.144194, 0.114714, 0.0766017, 0.03199, -0.0204343, -0.082551", \
                        "0.319973, 0.313902, 0.2944, 0.273698, 0.242541, 0.22301, 0.200539, 0.1748, 0.145403, 0.107254, 0.062723, 0.0103769, -0.05167", \
                        "0.353242, 0.347202, 0.327649, 0.30693, 0.275737, 0.256192, 0.233696, 0.207934, 0.178623, 0.140423, 0.095969, 0.043693, -0.018295", \
                        "0.389332, 0.383248, 0.363746, 0.343015, 0.311931, 0.292447, 0.269949, 0.244138, 0.214665, 0.17651, 0.132018, 0.079759, 0.017868");
                }
            }
        }
        pin ("GATE") {
            direction : "input";
            clock : "true";
            capacitance : 0.0019826;
            rise_capacitance : 0.00198353;
            fall_capacitance : 0.00198167;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Q") {
            direction : "output";
            max_transition : 1.5;
            max_capacitance : 0.14145;
            function : "IQ";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "GATE";
                timing_type : "rising_edge";
                timing_sense : "non_unate";
                cell_rise ("selvo_delay_8x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 0.987985, 1.5");
                    index_2 ("0.0005, 0.00130797, 0.00342157, 0.00895062, 0.0234143, 0.0612504, 0.160227");
                    values ("0.284141, 0.291262, 0.308459, 0.351157, 0.459303, 0.737547, 1.46526", \
                        "0.287209, 0.294334, 0.311541, 0.354263, 0.462474, 0.740889, 1.46905", \
                        "0.300355, 0.307483, 0.3247, 0.367447, 0.475723, 0.754308, 1.48291", \
                        "0.323579, 0.330711, 0.347937, 0.390709, 0.499051, 0.777805, 1.50685", \
                        "0.356881, 0.364017, 0.381253, 0.42405, 0.532456, 0.811381, 1.54087", \
                        "0.400261, 0.407401, 0.424646, 0.467468, 0.575939, 0.855034, 1.58497", \
                        "0.425731, 0.432872, 0.450122, 0.492956, 0.60146, 0.88064, 1.6108", \
                        "0.45372, 0.460862, 0.478117, 0.520964, 0.6295, 0.908765, 1.63915");
                }
                rise_transition ("selvo_delay_8x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 0.987985, 1.5");
                    index_2 ("0.0005, 0.00130797, 0.00342157, 0.00895062, 0.0234143, 0.0612504, 0.160227");
                    values ("0.0257166, 0.0329877, 0.0535277, 0.109677, 0.260208, 0.658067, 1.69301", \
                        "0.0258199, 0.0330941, 0.0536422, 0.109813, 0.2604, 0.658405, 1.69373", \
                        "0.0258857, 0.033163, 0.0537193, 0.109912, 0.260554, 0.658705, 1.69441", \
                        "0.0259141, 0.0331946, 0.0537591, 0.109973, 0.260671, 0.658968, 1.69506", \
                        "0.0259052, 0.0331888, 0.0537614, 0.109997, 0.26075, 0.659194, 1.69566", \
                        "0.0258588, 0.0331455, 0.0537263, 0.109983, 0.260793, 0.659382, 1.69623", \
                        "0.0258216, 0.0331099, 0.0536948, 0.109962, 0.2608, 0.659462, 1.69651", \
                        "0.0257751, 0.0330649, 0.0536539, 0.109932, 0.260797, 0.659533, 1.69677");
                }
                cell_fall ("selvo_delay_8x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 0.987985, 1.5");
                    index_2 ("0.0005, 0.00130797, 0.00342157, 0.00895062, 0.0234143, 0.0612504, 0.160227");
                    values ("0.258898, 0.264388, 0.275162, 0.297618, 0.34758, 0.467411, 0.786112", \
                        "0.263934, 0.269427, 0.280211, 0.302692, 0.35272, 0.472723, 0.791875", \
                        "0.277705, 0.283203, 0.293996, 0.316502, 0.366596, 0.486772, 0.806374", \
                        "0.300213, 0.305714, 0.316517, 0.339048, 0.389208, 0.509556, 0.829609", \
                        "0.331457, 0.336962, 0.347775, 0.370331, 0.420557, 0.541077, 0.86158", \
                        "0.371438, 0.376946, 0.387768, 0.41035, 0.460641, 0.581333, 0.902287", \
                        "0.394704, 0.400214, 0.411041, 0.433635, 0.483959, 0.604738, 0.925917", \
                        "0.420154, 0.425665, 0.436498, 0.459104, 0.509462, 0.630326, 0.95173");
                }
                fall_transition ("selvo_delay_8x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 0.987985, 1.5");
                    index_2 ("0.0005, 0.00130797, 0.00342157, 0.00895062, 0.0234143, 0.0612504, 0.160227");
                    values ("0.0179682, 0.0213576, 0.030019, 0.0523919, 0.110779, 0.265488, 0.688442", \
                        "0.0179627, 0.0213472, 0.0299958, 0.0523351, 0.110634, 0.265115, 0.687468", \
                        "0.0179641, 0.0213437, 0.0299795, 0.0522853, 0.110497, 0.264748, 0.686501", \
                        "0.0179725, 0.0213472, 0.0299702, 0.0522425, 0.110366, 0.264388, 0.685542", \
                        "0.0179878, 0.0213576, 0.0299678, 0.0522065, 0.110243, 0.264035, 0.684589", \
                        "0.01801, 0.021375, 0.0299723, 0.0521775, 0.110126, 0.263689, 0.683643", \
                        "0.0180237, 0.0213862, 0.0299772, 0.0521657, 0.11007, 0.263519, 0.683172", \
                        "0.0180392, 0.0213992, 0.0299838, 0.0521555, 0.110016, 0.26335, 0.682704");
                }
            }
            timing () {
                related_pin : "D";
                timing_type : "combinational";
                timing_sense : "positive_unate";
                cell_rise ("selvo_delay_8x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 0.987985, 1.5");
                    index_2 ("0.0005, 0.00130797, 0.00342157, 0.00895062, 0.0234143, 0.0612504, 0.160227");
                    values ("0.311168, 0.318534, 0.336075, 0.37919, 0.487673, 0.765722, 1.49219", \
                        "0.31244, 0.319811, 0.337362, 0.380504, 0.489058, 0.767296, 1.49425", \
                        "0.325259, 0.332634, 0.350196, 0.393365, 0.501991, 0.780416, 1.50786", \
                        "0.345068, 0.352446, 0.370018, 0.413215, 0.521913, 0.800524, 1.52846", \
                        "0.367307, 0.374689, 0.392272, 0.435496, 0.544265, 0.823064, 1.55149", \
                        "0.387418, 0.394805, 0.412398, 0.455649, 0.56449, 0.843476, 1.57239", \
                        "0.395252, 0.40264, 0.420238, 0.463504, 0.57238, 0.85146, 1.58062", \
                        "0.400844, 0.408235, 0.425838, 0.469117, 0.57803, 0.857203, 1.58661");
                }
                rise_transition ("selvo_delay_8x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 0.987985, 1.5");
                    index_2 ("0.0005, 0.00130797, 0.00342157, 0.00895062, 0.0234143, 0.0612504, 0.160227");
                    values ("0.0256928, 0.0329836, 0.0535559, 0.10976, 0.260382, 0.658399, 1.69362", \
                        "0.0256453, 0.0329383, 0.0535166, 0.109736, 0.260398, 0.658521, 1.69402", \
                        "0.0256894, 0.0329846, 0.0535688, 0.109803, 0.260506, 0.658735, 1.69451", \
                        "0.0257696, 0.0330671, 0.0536571, 0.109907, 0.26065, 0.658984, 1.69504", \
                        "0.0258303, 0.0331301, 0.053726, 0.109991, 0.260775, 0.659215, 1.69554", \
                        "0.0258161, 0.0331181, 0.0537199, 0.110001, 0.260824, 0.65937, 1.69597", \
                        "0.0257635, 0.0330666, 0.0536714, 0.10996, 0.260804, 0.659402, 1.69614", \
                        "0.0256713, 0.0329756, 0.0535834, 0.10988, 0.260744, 0.659394, 1.69627");
                }
                cell_fall ("selvo_delay_8x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 0.987985, 1.5");
                    index_2 ("0.0005, 0.00130797, 0.00342157, 0.00895062, 0.0234143, 0.0612504, 0.160227");
                    values ("0.210871, 0.215502, 0.225148, 0.246437, 0.296047, 0.418044, 0.738656", \
                        "0.218454, 0.223082, 0.232722, 0.253994, 0.303561, 0.425446, 0.745764", \
                        "0.231229, 0.235854, 0.245488, 0.266744, 0.316268, 0.43804, 0.758063", \
                        "0.262127, 0.26675, 0.276377, 0.297616, 0.347097, 0.468757, 0.788486", \
                        "0.324078, 0.328699, 0.33832, 0.359543, 0.408981, 0.530528, 0.849962", \
                        "0.430013, 0.434632, 0.444246, 0.465453, 0.514848, 0.636282, 0.955422", \
                        "0.503516, 0.508133, 0.517744, 0.538943, 0.588316, 0.709694, 1.02869", \
                        "0.592863, 0.597479, 0.607088, 0.628278, 0.67763, 0.798951, 1.1178");
                }
                fall_transition ("selvo_delay_8x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 0.987985, 1.5");
                    index_2 ("0.0005, 0.00130797, 0.00342157, 0.00895062, 0.0234143, 0.0612504, 0.160227");
                    values ("0.0175352, 0.020891, 0.0295134, 0.0518598, 0.110275, 0.265051, 0.687018", \
                        "0.0180324, 0.021385, 0.0299988, 0.0523229, 0.11068, 0.265303, 0.686871", \
                        "0.0180826, 0.0214319, 0.0300372, 0.052339, 0.110638, 0.265109, 0.686278", \
                        "0.0178908, 0.0212369, 0.0298337, 0.0521132, 0.110354, 0.264672, 0.685443", \
                        "0.0176622, 0.021005, 0.0295934, 0.0518506, 0.110033, 0.264199, 0.68457", \
                        "0.017602, 0.0209415, 0.0295213, 0.0517563, 0.10988, 0.263894, 0.683867", \
                        "0.017699, 0.021037, 0.0296125, 0.0518364, 0.109931, 0.263869, 0.683642", \
                        "0.0179151, 0.0212514, 0.0298227, 0.0520354, 0.110101, 0.263962, 0.683536");
                }
            }
        }
    }
}
