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
    lu_table_template ("selvo_constraint_19x16") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18, 19");
        index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16");
    }
    lu_table_template ("selvo_delay_8x7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8");
        index_2 ("1, 2, 3, 4, 5, 6, 7");
    }
    /* Written by selvo predict (make lib) from 12 GATE-to-Q and 12 D-to-Q runs of ngspice
       (budget 12, seed 1), 132 points of setup and hold
       searches under the pushout 0.1 criterion in 2 rounds
       (528 searches, 5.2 probes a search on average, stop width 0.0200 ps, time step 4 ps),
       and one pin-capacitance run per input pin and side state, on the netlist selvo extract made
       from the kit layout, C only.
       Source hash 10bbb4100c70a60d0445d8cf86b68e445246a15152870e7ee264dbcfa966d221.
       Linear interpolation between written delay and slew points is within 30% of the bound.
       Setup and hold are a cross approximation on 19 by 16 values, skeleton rows at related slews 0.01, 0.0707107, 0.5, 1.5 ns and columns at constrained slews 0.01, 0.0707107, 0.5, 1.5 ns, with 8 check nodes. The axes come from cells/dlxtp_1.axes. Their study found linear interpolation within 0.44 ps along the related slew and 0.67 ps along the constrained slew on every written line.
       setup_rise: rank 2, worst check error 0.62 ps, skeleton residual 0.59 ps, spreading factor 3.99.
       setup_fall: rank 2, worst check error -0.44 ps, skeleton residual -0.54 ps, spreading factor 3.81.
       hold_rise: rank 2, worst check error 0.75 ps, skeleton residual 0.73 ps, spreading factor 3.99.
       hold_fall: rank 2, worst check error 0.42 ps, skeleton residual 0.42 ps, spreading factor 3.80. */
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
                rise_constraint ("selvo_constraint_19x16") {
                    index_1 ("0.01, 0.0265915, 0.0707107, 0.115307, 0.147245, 0.18803, 0.240112, 0.306619, 0.391548, 0.442464, 0.5, 0.573601, 0.658037, 0.754902, 0.866025, 0.993505, 1.13975, 1.30753, 1.5");
                    index_2 ("0.01, 0.0265915, 0.0707107, 0.115307, 0.18803, 0.240112, 0.306619, 0.391548, 0.5, 0.573601, 0.658037, 0.866025, 0.993505, 1.13975, 1.30753, 1.5");
                    values ("0.203264, 0.208739, 0.223196, 0.234476, 0.247704, 0.254973, 0.262507, 0.270045, 0.277264, 0.281056, 0.284553, 0.290208, 0.29211, 0.293171, 0.293188, 0.291958", \
                        "0.196426, 0.201896, 0.216367, 0.227619, 0.240883, 0.248049, 0.255591, 0.263124, 0.270485, 0.274158, 0.277673, 0.283409, 0.285277, 0.286374, 0.286439, 0.285166", \
                        "0.178766, 0.184243, 0.198703, 0.20998, 0.223221, 0.230514, 0.238101, 0.245631, 0.252852, 0.256638, 0.260144, 0.265779, 0.267684, 0.26875, 0.268784, 0.267552", \
                        "0.163181, 0.168546, 0.183059, 0.194509, 0.207928, 0.215296, 0.222905, 0.230407, 0.23712, 0.241277, 0.244716, 0.250222, 0.252036, 0.252986, 0.252872, 0.251851", \
                        "0.153834, 0.159163, 0.173683, 0.185149, 0.19861, 0.205992, 0.213603, 0.221083, 0.227644, 0.231886, 0.235297, 0.240523, 0.242525, 0.243434, 0.243272, 0.242284", \
                        "0.144018, 0.149447, 0.163736, 0.175176, 0.188, 0.195978, 0.203557, 0.210981, 0.217409, 0.221671, 0.225039, 0.230407, 0.232145, 0.233008, 0.232801, 0.231812", \
                        "0.133717, 0.138913, 0.153259, 0.164615, 0.177985, 0.1853, 0.192819, 0.200159, 0.206464, 0.210696, 0.214009, 0.219278, 0.220967, 0.221783, 0.22153, 0.220512", \
                        "0.123105, 0.128237, 0.142445, 0.153656, 0.166907, 0.174147, 0.18158, 0.18881, 0.195052, 0.199158, 0.202405, 0.207556, 0.209192, 0.209958, 0.209662, 0.208541", \
                        "0.112294, 0.117363, 0.131395, 0.142387, 0.155459, 0.162593, 0.169907, 0.176996, 0.183216, 0.187112, 0.19028, 0.195293, 0.19687, 0.197585, 0.197248, 0.195967", \
                        "0.106821, 0.111849, 0.125764, 0.136634, 0.149596, 0.156666, 0.163907, 0.170915, 0.177137, 0.1809, 0.184024, 0.188961, 0.190506, 0.191194, 0.190838, 0.189462", \
                        "0.101203, 0.106277, 0.120003, 0.130739, 0.143423, 0.150414, 0.157549, 0.16445, 0.170925, 0.174319, 0.17742, 0.182315, 0.183877, 0.184607, 0.184315, 0.182815", \
                        "0.094713, 0.0996572, 0.11333, 0.123924, 0.136645, 0.143574, 0.150659, 0.15749, 0.163706, 0.167187, 0.170213, 0.174982, 0.176458, 0.177088, 0.17669, 0.175108", \
                        "0.087956, 0.0928327, 0.10634, 0.116807, 0.129391, 0.13624, 0.143237, 0.149967, 0.156192, 0.159502, 0.162474, 0.167149, 0.168585, 0.169182, 0.168761, 0.16706", \
                        "0.080872, 0.085649, 0.098948, 0.109307, 0.121743, 0.128506, 0.135408, 0.142031, 0.148211, 0.151392, 0.154305, 0.15888, 0.160274, 0.160837, 0.160391, 0.158619", \
                        "0.073249, 0.077953, 0.091064, 0.101283, 0.113814, 0.120247, 0.127053, 0.133565, 0.139707, 0.142747, 0.145599, 0.150069, 0.151419, 0.151946, 0.151473, 0.14961", \
                        "0.065109, 0.069686, 0.082563, 0.0926703, 0.104794, 0.111374, 0.118074, 0.124466, 0.130516, 0.133452, 0.136239, 0.140595, 0.141898, 0.142385, 0.141883, 0.139978", \
                        "0.056294, 0.0607193, 0.073313, 0.0833271, 0.0952763, 0.101754, 0.108341, 0.114603, 0.120538, 0.12338, 0.126095, 0.130329, 0.131581, 0.132025, 0.131492, 0.129561", \
                        "0.046696, 0.0509315, 0.063184, 0.0731205, 0.0848749, 0.0912391, 0.0977001, 0.103819, 0.109604, 0.112364, 0.115, 0.1191, 0.120296, 0.120693, 0.120126, 0.118193", \
                        "0.036156, 0.040131, 0.052086, 0.061934, 0.073599, 0.079852, 0.086196, 0.092171, 0.097549, 0.100437, 0.102966, 0.106883, 0.107976, 0.108265, 0.107592, 0.105714");
                }
                fall_constraint ("selvo_constraint_19x16") {
                    index_1 ("0.01, 0.0265915, 0.0707107, 0.115307, 0.147245, 0.18803, 0.240112, 0.306619, 0.391548, 0.442464, 0.5, 0.573601, 0.658037, 0.754902, 0.866025, 0.993505, 1.13975, 1.30753, 1.5");
                    index_2 ("0.01, 0.0265915, 0.0707107, 0.115307, 0.18803, 0.240112, 0.306619, 0.391548, 0.5, 0.573601, 0.658037, 0.866025, 0.993505, 1.13975, 1.30753, 1.5");
                    values ("0.032972, 0.038965, 0.057824, 0.077801, 0.108406, 0.127707, 0.149956, 0.175592, 0.205154, 0.22372, 0.24383, 0.28927, 0.314945, 0.342853, 0.373194, 0.406349", \
                        "0.027134, 0.033084, 0.051744, 0.0719182, 0.102285, 0.12187, 0.144076, 0.169657, 0.198962, 0.217659, 0.237722, 0.283011, 0.308677, 0.336537, 0.366855, 0.400051", \
                        "0.007944, 0.013998, 0.033005, 0.05304, 0.083605, 0.102853, 0.125049, 0.150621, 0.180103, 0.198613, 0.218666, 0.264003, 0.289585, 0.317446, 0.347774, 0.380877", \
                        "-0.012663, -0.00643037, 0.012759, 0.0326377, 0.0633264, 0.0826446, 0.104877, 0.130477, 0.159988, 0.178465, 0.198507, 0.243789, 0.269362, 0.297179, 0.327455, 0.360486", \
                        "-0.027379, -0.0211394, -0.001958, 0.0179454, 0.048636, 0.0679535, 0.0901863, 0.115784, 0.145326, 0.163748, 0.183774, 0.228971, 0.254565, 0.282354, 0.312603, 0.345585", \
                        "-0.045626, -0.039658, -0.020359, -0.000351636, 0.03077, 0.0496351, 0.0718588, 0.0974416, 0.127042, 0.145353, 0.165352, 0.210521, 0.236029, 0.263772, 0.293973, 0.326869", \
                        "-0.067604, -0.0614555, -0.042469, -0.0223774, 0.00827684, 0.0275662, 0.0497713, 0.0753273, 0.104981, 0.12316, 0.143117, 0.188185, 0.213634, 0.241312, 0.271445, 0.304226", \
                        "-0.093027, -0.0869241, -0.06803, -0.0478604, -0.017237, 0.00202962, 0.0242116, 0.0497346, 0.079414, 0.0974718, 0.11738, 0.162327, 0.187706, 0.215306, 0.245358, 0.278019", \
                        "-0.122255, -0.116156, -0.097282, -0.0771067, -0.046517, -0.0272755, -0.0051189, 0.0203676, 0.05002, 0.0679979, 0.0878503, 0.132661, 0.157962, 0.185474, 0.215434, 0.24798", \
                        "-0.138371, -0.13229, -0.113433, -0.0932488, -0.0626777, -0.04345, -0.0213074, 0.00415903, 0.033776, 0.0517305, 0.0715523, 0.116288, 0.141545, 0.169009, 0.198918, 0.231411", \
                        "-0.15559, -0.149663, -0.130677, -0.110368, -0.079522, -0.060187, -0.03808, -0.012682, 0.016421, 0.034661, 0.054393, 0.098899, 0.124051, 0.151381, 0.18119, 0.213713", \
                        "-0.176365, -0.170303, -0.151451, -0.131277, -0.100747, -0.0815508, -0.0594394, -0.0340182, -0.004495, 0.0134183, 0.0331697, 0.0777321, 0.102888, 0.130241, 0.160033, 0.192406", \
                        "-0.198708, -0.192668, -0.173814, -0.153649, -0.123141, -0.103961, -0.0818664, -0.05647, -0.027028, -0.0091093, 0.0106021, 0.0550658, 0.0801647, 0.107453, 0.137179, 0.169497", \
                        "-0.222815, -0.216798, -0.19794, -0.177779, -0.14729, -0.128125, -0.106045, -0.0806707, -0.051308, -0.033384, -0.0137124, 0.0306521, 0.0556934, 0.0829177, 0.112577, 0.144839", \
                        "-0.248805, -0.242893, -0.223929, -0.203782, -0.173156, -0.154161, -0.132095, -0.106743, -0.07747, -0.0595324, -0.0399021, 0.00435908, 0.0293403, 0.0564975, 0.0860872, 0.118294", \
                        "-0.276817, -0.270857, -0.251979, -0.231829, -0.201374, -0.182238, -0.160185, -0.134855, -0.10569, -0.0877221, -0.0681347, -0.023981, 0.000937689, 0.0280251, 0.0575423, 0.0897", \
                        "-0.307104, -0.301183, -0.282279, -0.26214, -0.231697, -0.212572, -0.190528, -0.165216, -0.136187, -0.118158, -0.0986126, -0.0545656, -0.0297094, -0.00269184, 0.0267534, 0.058875", \
                        "-0.339881, -0.334011, -0.315085, -0.294944, -0.264507, -0.245391, -0.223352, -0.198055, -0.169169, -0.151067, -0.131564, -0.0876236, -0.0628298, -0.0358822, -0.00650877, 0.025582", \
                        "-0.375433, -0.369564, -0.350682, -0.330586, -0.300281, -0.281223, -0.259176, -0.233868, -0.204924, -0.186872, -0.167384, -0.123484, -0.098726, -0.071813, -0.042493, -0.010466");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_type : "hold_falling";
                rise_constraint ("selvo_constraint_19x16") {
                    index_1 ("0.01, 0.0265915, 0.0707107, 0.115307, 0.147245, 0.18803, 0.240112, 0.306619, 0.391548, 0.442464, 0.5, 0.573601, 0.658037, 0.754902, 0.866025, 0.993505, 1.13975, 1.30753, 1.5");
                    index_2 ("0.01, 0.0265915, 0.0707107, 0.115307, 0.18803, 0.240112, 0.306619, 0.391548, 0.5, 0.573601, 0.658037, 0.866025, 0.993505, 1.13975, 1.30753, 1.5");
                    values ("-0.19225, -0.19786, -0.21268, -0.224128, -0.237559, -0.244928, -0.252496, -0.260149, -0.267407, -0.271215, -0.27471, -0.280407, -0.282309, -0.283412, -0.283435, -0.28216", \
                        "-0.18558, -0.191183, -0.206021, -0.217592, -0.230894, -0.238443, -0.246042, -0.253639, -0.260717, -0.264632, -0.268118, -0.273764, -0.275645, -0.276702, -0.276694, -0.275516", \
                        "-0.167872, -0.173507, -0.188335, -0.19977, -0.213216, -0.220582, -0.228249, -0.235859, -0.243079, -0.246892, -0.250415, -0.256106, -0.258024, -0.259099, -0.259119, -0.257857", \
                        "-0.151654, -0.157223, -0.172124, -0.183694, -0.197253, -0.204675, -0.212313, -0.21993, -0.226897, -0.230932, -0.234411, -0.240034, -0.241895, -0.242924, -0.242881, -0.241753", \
                        "-0.141554, -0.147112, -0.162006, -0.173597, -0.187182, -0.194617, -0.202266, -0.20989, -0.216899, -0.220894, -0.224371, -0.229878, -0.231843, -0.232863, -0.23281, -0.231637", \
                        "-0.130226, -0.135848, -0.150708, -0.162244, -0.17561, -0.183262, -0.190908, -0.198522, -0.205544, -0.209506, -0.212973, -0.21857, -0.220416, -0.221425, -0.221361, -0.220145", \
                        "-0.117612, -0.123202, -0.138106, -0.149579, -0.16315, -0.170576, -0.178212, -0.185809, -0.192906, -0.196761, -0.200214, -0.205786, -0.207618, -0.208614, -0.208537, -0.207221", \
                        "-0.103624, -0.109255, -0.124165, -0.13553, -0.149074, -0.156484, -0.164101, -0.171671, -0.178892, -0.182578, -0.186012, -0.19155, -0.193366, -0.194347, -0.194257, -0.192784", \
                        "-0.087973, -0.093648, -0.108563, -0.119811, -0.133325, -0.140717, -0.148313, -0.155854, -0.163226, -0.166709, -0.170123, -0.175623, -0.177421, -0.178384, -0.178279, -0.176621", \
                        "-0.079366, -0.0850583, -0.099973, -0.111182, -0.12469, -0.132079, -0.139669, -0.1472, -0.154663, -0.158037, -0.161442, -0.166926, -0.168716, -0.16967, -0.169557, -0.167798", \
                        "-0.070118, -0.0757, -0.090756, -0.102415, -0.116103, -0.123554, -0.131106, -0.138514, -0.14549, -0.14913, -0.152444, -0.157721, -0.159388, -0.160198, -0.159947, -0.158384", \
                        "-0.058854, -0.0645702, -0.079493, -0.090667, -0.104199, -0.111599, -0.119197, -0.126725, -0.134364, -0.137545, -0.140938, -0.146397, -0.148172, -0.149107, -0.148973, -0.147026", \
                        "-0.046506, -0.0522117, -0.06713, -0.0783368, -0.091906, -0.099326, -0.106942, -0.11448, -0.122186, -0.125308, -0.1287, -0.134153, -0.135922, -0.136847, -0.1367, -0.134688", \
                        "-0.032882, -0.0385566, -0.053466, -0.0647485, -0.0783775, -0.0858292, -0.0934747, -0.101035, -0.108769, -0.111886, -0.115281, -0.120736, -0.1225, -0.123415, -0.123254, -0.121221", \
                        "-0.017811, -0.023244, -0.038319, -0.0497181, -0.064175, -0.0709176, -0.0786023, -0.086193, -0.093918, -0.0970797, -0.100481, -0.105941, -0.107701, -0.108607, -0.108429, -0.106416", \
                        "-0.001107, -0.00664738, -0.021503, -0.033048, -0.0468442, -0.0543851, -0.0621157, -0.0697423, -0.077393, -0.080671, -0.0840802, -0.0895482, -0.0913045, -0.0921991, -0.0920038, -0.090071", \
                        "0.01742, 0.0119789, -0.00283, -0.0145319, -0.0284196, -0.0360093, -0.0437862, -0.0514483, -0.058967, -0.0624172, -0.0658331, -0.0713065, -0.0730578, -0.0739397, -0.0737247, -0.071921", \
                        "0.038009, 0.0326802, 0.017927, 0.0060718, -0.00790469, -0.0155414, -0.0233625, -0.0310569, -0.03839, -0.0420602, -0.0454803, -0.0509546, -0.0526985, -0.0535656, -0.0533288, -0.051695", \
                        "0.060902, 0.055626, 0.040981, 0.029229, 0.015255, 0.007605, -0.000264, -0.008035, -0.015378, -0.01915, -0.022604, -0.028154, -0.029936, -0.030845, -0.03064, -0.02908");
                }
                fall_constraint ("selvo_constraint_19x16") {
                    index_1 ("0.01, 0.0265915, 0.0707107, 0.115307, 0.147245, 0.18803, 0.240112, 0.306619, 0.391548, 0.442464, 0.5, 0.573601, 0.658037, 0.754902, 0.866025, 0.993505, 1.13975, 1.30753, 1.5");
                    index_2 ("0.01, 0.0265915, 0.0707107, 0.115307, 0.18803, 0.240112, 0.306619, 0.391548, 0.5, 0.573601, 0.658037, 0.866025, 0.993505, 1.13975, 1.30753, 1.5");
                    values ("-0.022829, -0.028912, -0.048058, -0.06842, -0.09939, -0.118944, -0.141389, -0.167183, -0.196953, -0.215621, -0.235841, -0.281545, -0.307293, -0.335306, -0.365797, -0.399067", \
                        "-0.016672, -0.022735, -0.04196, -0.0625188, -0.093268, -0.113135, -0.135547, -0.161291, -0.190765, -0.209606, -0.229777, -0.275264, -0.301062, -0.329024, -0.359471, -0.392797", \
                        "0.003162, -0.003178, -0.022879, -0.043418, -0.074462, -0.094019, -0.116435, -0.142198, -0.171897, -0.190534, -0.210703, -0.256272, -0.281992, -0.309961, -0.34041, -0.373636", \
                        "0.023663, 0.0172225, -0.002422, -0.0227938, -0.0539544, -0.0735579, -0.0960401, -0.121858, -0.151757, -0.170251, -0.190437, -0.236027, -0.261736, -0.289695, -0.32014, -0.353272", \
                        "0.038343, 0.0319622, 0.012391, -0.00807557, -0.0392457, -0.0588498, -0.0813378, -0.107161, -0.137089, -0.155539, -0.175713, -0.221283, -0.246955, -0.274889, -0.305305, -0.338396", \
                        "0.056587, 0.050474, 0.030785, 0.0102286, -0.021358, -0.0405292, -0.0630117, -0.0888256, -0.118771, -0.137159, -0.157306, -0.202789, -0.228436, -0.256322, -0.286687, -0.319707", \
                        "0.078523, 0.0722652, 0.052869, 0.0322387, 0.00109703, -0.0184747, -0.0409396, -0.0667303, -0.096679, -0.114986, -0.135091, -0.180467, -0.206052, -0.233866, -0.264154, -0.297073", \
                        "0.103986, 0.097756, 0.078405, 0.0577395, 0.0266181, 0.00706825, -0.0153804, -0.041149, -0.071086, -0.0893232, -0.109384, -0.154643, -0.180161, -0.207899, -0.238102, -0.270916", \
                        "0.133247, 0.127032, 0.107697, 0.0870231, 0.0559217, 0.036395, 0.0139627, -0.0117832, -0.04168, -0.0598691, -0.0798805, -0.12501, -0.150455, -0.178106, -0.208217, -0.240925", \
                        "0.149441, 0.143234, 0.123896, 0.103226, 0.0721345, 0.0526195, 0.0301951, 0.00446039, -0.025399, -0.0435793, -0.0635645, -0.108626, -0.13403, -0.161636, -0.191697, -0.224355", \
                        "0.166786, 0.160694, 0.141221, 0.120527, 0.089134, 0.06957, 0.047139, 0.021454, -0.007997, -0.026405, -0.046319, -0.091185, -0.116492, -0.14399, -0.173966, -0.206652", \
                        "0.187714, 0.181513, 0.162154, 0.141495, 0.110414, 0.0909195, 0.0685053, 0.0427875, 0.013002, -0.00516074, -0.0250916, -0.0700067, -0.0953273, -0.122835, -0.152789, -0.18534", \
                        "0.210292, 0.204094, 0.184716, 0.164062, 0.13298, 0.113493, 0.0910805, 0.0653672, 0.035624, 0.0174626, -0.00244057, -0.0472792, -0.0725556, -0.100011, -0.129909, -0.162406", \
                        "0.234621, 0.228445, 0.209054, 0.188392, 0.157306, 0.137826, 0.115411, 0.0896993, 0.060018, 0.0418356, 0.0219599, -0.0228021, -0.0480342, -0.0754372, -0.105279, -0.137731", \
                        "0.260902, 0.254825, 0.235336, 0.214659, 0.18353, 0.164082, 0.14166, 0.115943, 0.086314, 0.0681106, 0.0482592, 0.00356793, -0.0216229, -0.0489766, -0.0787645, -0.111175", \
                        "0.289287, 0.283146, 0.263702, 0.24302, 0.211903, 0.192423, 0.16999, 0.144264, 0.114702, 0.09646, 0.0766322, 0.0320116, 0.00686189, -0.0204421, -0.0501761, -0.082551", \
                        "0.319973, 0.31387, 0.2944, 0.273691, 0.242549, 0.223063, 0.200614, 0.174874, 0.14539, 0.127089, 0.107283, 0.0627291, 0.0376186, 0.0103626, -0.0193195, -0.05167", \
                        "0.35323, 0.347161, 0.327649, 0.306916, 0.275739, 0.256244, 0.233771, 0.208009, 0.178611, 0.160235, 0.140448, 0.095956, 0.0708822, 0.0436719, 0.0140391, -0.018295", \
                        "0.389332, 0.383248, 0.363746, 0.343015, 0.311931, 0.292447, 0.269949, 0.244138, 0.214665, 0.196303, 0.17651, 0.132018, 0.106953, 0.079759, 0.050158, 0.017868");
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
