library ("selvo_sky130_fd_sc_hd__inv_2") {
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
    lu_table_template ("selvo_delay_14x16") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14");
        index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16");
    }
    /* Written by selvo predict (make lib) from 784 direct ngspice runs of the A to Y arc,
       in 3 rounds of 24 decks in all, with no fit,
       and one pin-capacitance run, on the netlist selvo extract made from the kit layout, C only.
       The grid is 14 by 16. Linear interpolation between written points misses the bench at
       the mid-point of every interval by at most 29% of the bound.
       Source hash 9069ab6b02a2fcaca786e38939d4dfc6a1788fae21cbdd86a636095d5bf29755. */
    cell ("sky130_fd_sc_hd__inv_2") {
        area : 3.7536;
        cell_footprint : "sky130_fd_sc_hd__inv";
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
            capacitance : 0.00469949;
            rise_capacitance : 0.00469882;
            fall_capacitance : 0.00470015;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            max_transition : 1.5;
            max_capacitance : 0.279913;
            function : "!A";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_type : "combinational";
                timing_sense : "negative_unate";
                cell_rise ("selvo_delay_14x16") {
                    index_1 ("0.01, 0.0230506, 0.0349964, 0.0531329, 0.0806684, 0.122474, 0.185946, 0.282311, 0.428616, 0.650743, 0.801826, 0.987985, 1.21736, 1.5");
                    index_2 ("0.0005, 0.00147641, 0.00253703, 0.00332572, 0.00435958, 0.00571483, 0.00749139, 0.00982022, 0.012873, 0.0168748, 0.0221207, 0.0380118, 0.0653186, 0.112242, 0.192874, 0.331431");
                    values ("0.0192087, 0.0233532, 0.0277003, 0.0308607, 0.034938, 0.040199, 0.047, 0.055814, 0.067267, 0.082181, 0.101642, 0.16035, 0.260974, 0.433715, 0.730443, 1.24028", \
                        "0.0248088, 0.0287462, 0.032971, 0.036081, 0.040126, 0.045383, 0.052212, 0.061083, 0.072615, 0.087624, 0.107186, 0.166079, 0.266847, 0.439686, 0.736477, 1.24634", \
                        "0.030345, 0.034155, 0.038285, 0.041341, 0.045336, 0.050547, 0.057343, 0.066198, 0.077734, 0.092767, 0.112367, 0.171361, 0.272225, 0.44514, 0.741983, 1.25189", \
                        "0.037493, 0.042341, 0.046655, 0.049652, 0.05358, 0.058723, 0.065456, 0.074259, 0.085759, 0.100779, 0.120388, 0.179452, 0.280418, 0.453425, 0.750337, 1.26028", \
                        "0.046478, 0.052559, 0.058162, 0.061878, 0.066331, 0.071486, 0.078136, 0.086855, 0.098277, 0.113244, 0.132816, 0.191886, 0.29293, 0.466036, 0.763033, 1.27305", \
                        "0.057958, 0.065668, 0.07274, 0.077411, 0.082982, 0.089576, 0.097344, 0.106356, 0.117683, 0.132545, 0.152031, 0.211006, 0.31206, 0.485246, 0.782338, 1.29243", \
                        "0.072588, 0.0824, 0.091389, 0.097312, 0.10436, 0.11268, 0.122425, 0.133785, 0.146983, 0.162263, 0.181623, 0.240384, 0.341342, 0.514542, 0.81171, 1.32189", \
                        "0.091373, 0.103794, 0.115213, 0.122742, 0.131701, 0.14226, 0.154605, 0.16894, 0.185512, 0.204601, 0.226584, 0.285452, 0.386153, 0.559239, 0.856423, 1.36666", \
                        "0.115942, 0.131444, 0.145814, 0.155334, 0.166688, 0.180093, 0.195771, 0.213965, 0.234942, 0.259027, 0.286608, 0.354307, 0.454736, 0.627563, 0.924626, 1.43488", \
                        "0.148854, 0.167866, 0.185675, 0.197556, 0.211798, 0.22869, 0.248521, 0.271587, 0.298213, 0.328755, 0.363643, 0.448658, 0.55942, 0.731787, 1.02852, 1.53864", \
                        "0.169579, 0.190511, 0.210213, 0.223405, 0.239268, 0.258139, 0.280358, 0.306268, 0.336228, 0.370628, 0.409927, 0.5055, 0.629109, 0.8029, 1.09938, 1.60932", \
                        "0.193962, 0.216933, 0.238648, 0.253239, 0.270834, 0.291834, 0.316646, 0.34567, 0.379318, 0.418026, 0.462286, 0.569849, 0.708403, 0.890712, 1.18684, 1.69654", \
                        "0.22278, 0.247923, 0.271779, 0.287858, 0.307299, 0.330578, 0.358177, 0.390581, 0.428272, 0.47175, 0.521551, 0.642675, 0.798307, 0.998845, 1.29481, 1.80416", \
                        "0.25699, 0.284445, 0.310581, 0.328244, 0.349652, 0.37536, 0.405943, 0.441982, 0.484064, 0.532773, 0.588716, 0.725079, 0.90015, 1.12464, 1.42809, 1.93696");
                }
                rise_transition ("selvo_delay_14x16") {
                    index_1 ("0.01, 0.0230506, 0.0349964, 0.0531329, 0.0806684, 0.122474, 0.185946, 0.282311, 0.428616, 0.650743, 0.801826, 0.987985, 1.21736, 1.5");
                    index_2 ("0.0005, 0.00147641, 0.00253703, 0.00332572, 0.00435958, 0.00571483, 0.00749139, 0.00982022, 0.012873, 0.0168748, 0.0221207, 0.0380118, 0.0653186, 0.112242, 0.192874, 0.331431");
                    values ("0.0132372, 0.018361, 0.0239277, 0.028064, 0.033489, 0.040599, 0.049916, 0.062131, 0.078141, 0.099129, 0.12664, 0.209976, 0.353179, 0.599251, 1.0221, 1.74871", \
                        "0.013254, 0.018361, 0.023923, 0.028067, 0.03349, 0.040595, 0.049914, 0.062131, 0.078142, 0.099128, 0.12664, 0.209976, 0.353179, 0.599251, 1.0221, 1.74871", \
                        "0.014998, 0.0192, 0.024179, 0.028072, 0.033489, 0.0406, 0.049915, 0.062133, 0.078142, 0.099129, 0.126641, 0.209977, 0.35318, 0.599252, 1.0221, 1.74871", \
                        "0.018869, 0.022257, 0.026527, 0.029956, 0.034676, 0.041147, 0.049989, 0.062142, 0.078146, 0.099133, 0.126643, 0.209981, 0.353181, 0.599252, 1.0221, 1.74871", \
                        "0.024139, 0.028424, 0.031903, 0.034735, 0.038767, 0.044462, 0.052402, 0.06339, 0.078488, 0.099152, 0.126658, 0.209984, 0.353185, 0.599255, 1.0221, 1.74871", \
                        "0.030789, 0.035844, 0.040609, 0.043839, 0.047503, 0.052168, 0.058929, 0.068586, 0.082183, 0.101103, 0.127127, 0.210002, 0.353194, 0.599259, 1.0221, 1.74872", \
                        "0.039733, 0.045978, 0.051719, 0.055541, 0.060169, 0.06575, 0.072407, 0.080397, 0.092021, 0.108746, 0.132327, 0.210433, 0.353216, 0.599264, 1.02211, 1.74871", \
                        "0.051302, 0.059273, 0.066491, 0.07123, 0.076877, 0.083592, 0.091552, 0.101002, 0.112224, 0.126216, 0.146621, 0.217215, 0.353374, 0.599298, 1.02213, 1.74873", \
                        "0.065941, 0.076243, 0.085548, 0.091611, 0.098776, 0.10718, 0.116997, 0.128459, 0.141878, 0.157698, 0.176336, 0.23726, 0.361323, 0.599313, 1.02213, 1.74873", \
                        "0.084559, 0.097671, 0.109668, 0.117517, 0.126783, 0.1376, 0.150117, 0.164549, 0.181154, 0.200346, 0.222644, 0.2803, 0.388661, 0.607232, 1.02213, 1.74873", \
                        "0.095865, 0.11049, 0.12401, 0.132907, 0.143439, 0.155754, 0.169995, 0.186355, 0.205075, 0.226515, 0.251186, 0.313467, 0.413912, 0.620612, 1.02247, 1.74872", \
                        "0.108902, 0.125081, 0.140205, 0.150228, 0.16215, 0.17614, 0.192353, 0.210956, 0.232176, 0.256338, 0.283892, 0.352331, 0.449925, 0.643241, 1.02856, 1.74873", \
                        "0.124068, 0.141823, 0.158604, 0.169814, 0.183224, 0.199044, 0.217459, 0.238639, 0.262781, 0.290152, 0.321199, 0.397073, 0.499289, 0.67822, 1.04452, 1.74872", \
                        "0.141866, 0.161205, 0.179677, 0.192113, 0.207083, 0.224859, 0.245673, 0.269729, 0.29721, 0.328345, 0.363516, 0.448413, 0.56038, 0.72921, 1.07394, 1.75218");
                }
                cell_fall ("selvo_delay_14x16") {
                    index_1 ("0.01, 0.0230506, 0.0349964, 0.0531329, 0.0806684, 0.122474, 0.185946, 0.282311, 0.428616, 0.650743, 0.801826, 0.987985, 1.21736, 1.5");
                    index_2 ("0.0005, 0.00147641, 0.00253703, 0.00332572, 0.00435958, 0.00571483, 0.00749139, 0.00982022, 0.012873, 0.0168748, 0.0221207, 0.0380118, 0.0653186, 0.112242, 0.192874, 0.331431");
                    values ("0.0112267, 0.0130094, 0.0148677, 0.0162197, 0.0179605, 0.0202143, 0.0231359, 0.0269348, 0.031887, 0.0383547, 0.0468106, 0.0723734, 0.116245, 0.191601, 0.321071, 0.543538", \
                        "0.0151699, 0.0174616, 0.0195525, 0.0209127, 0.0226712, 0.0249505, 0.0279023, 0.0317335, 0.0367176, 0.0432146, 0.0516962, 0.0772986, 0.121197, 0.196569, 0.326048, 0.54852", \
                        "0.0174781, 0.0203677, 0.0230301, 0.0247947, 0.0268987, 0.029391, 0.0323433, 0.0361806, 0.041174, 0.0476828, 0.0561778, 0.081803, 0.125718, 0.201102, 0.330588, 0.553065", \
                        "0.0199254, 0.0235605, 0.0269198, 0.029143, 0.0317966, 0.0349386, 0.0386296, 0.0429533, 0.0480145, 0.0545198, 0.063017, 0.0886568, 0.132587, 0.207981, 0.337475, 0.559957", \
                        "0.022333, 0.0269087, 0.0311405, 0.0339411, 0.0372862, 0.0412458, 0.0458956, 0.0513168, 0.0576196, 0.0649165, 0.0734982, 0.0991163, 0.143044, 0.218442, 0.34794, 0.570425", \
                        "0.024329, 0.0301065, 0.0354427, 0.0389742, 0.0431898, 0.0481812, 0.0540366, 0.060862, 0.0687816, 0.0779141, 0.0884531, 0.115113, 0.158988, 0.234361, 0.363851, 0.586331", \
                        "0.0252772, 0.0325847, 0.0393224, 0.0437822, 0.0491044, 0.0553985, 0.0627836, 0.071385, 0.0813553, 0.0928409, 0.106033, 0.138572, 0.183336, 0.258617, 0.388054, 0.610507", \
                        "0.0241257, 0.0333618, 0.0418784, 0.0475148, 0.0542384, 0.0621877, 0.0715117, 0.0823664, 0.0949237, 0.109394, 0.125992, 0.166713, 0.219986, 0.295626, 0.424913, 0.647278", \
                        "0.0191859, 0.0308371, 0.0415883, 0.0487041, 0.0571974, 0.0672403, 0.0790169, 0.092726, 0.10858, 0.126823, 0.147743, 0.198948, 0.265517, 0.352192, 0.481181, 0.703325", \
                        "0.0078156, 0.0224556, 0.0359836, 0.0449466, 0.0556516, 0.0683203, 0.0831855, 0.10049, 0.120511, 0.143548, 0.16994, 0.23441, 0.317968, 0.426148, 0.56711, 0.788713", \
                        "-0.0014824, 0.014891, 0.0300397, 0.0400839, 0.0520879, 0.0663001, 0.082985, 0.102421, 0.124915, 0.150795, 0.180448, 0.252856, 0.346579, 0.467606, 0.624314, 0.846994", \
                        "-0.0140686, 0.0042113, 0.0211501, 0.0323922, 0.0458368, 0.0617667, 0.080479, 0.102293, 0.12755, 0.156628, 0.189941, 0.271283, 0.376417, 0.511972, 0.686991, 0.919019", \
                        "-0.030801, -0.010436, 0.008474, 0.021039, 0.036079, 0.053913, 0.07488, 0.099342, 0.127682, 0.160331, 0.197758, 0.289138, 0.407167, 0.559076, 0.754765, 1.00805", \
                        "-0.052745, -0.030105, -0.009034, 0.004988, 0.021787, 0.041729, 0.065196, 0.092599, 0.124377, 0.161012, 0.203034, 0.305702, 0.438242, 0.608602, 0.827615, 1.11028");
                }
                fall_transition ("selvo_delay_14x16") {
                    index_1 ("0.01, 0.0230506, 0.0349964, 0.0531329, 0.0806684, 0.122474, 0.185946, 0.282311, 0.428616, 0.650743, 0.801826, 0.987985, 1.21736, 1.5");
                    index_2 ("0.0005, 0.00147641, 0.00253703, 0.00332572, 0.00435958, 0.00571483, 0.00749139, 0.00982022, 0.012873, 0.0168748, 0.0221207, 0.0380118, 0.0653186, 0.112242, 0.192874, 0.331431");
                    values ("0.0053246, 0.0073617, 0.0095932, 0.0112577, 0.0134354, 0.0162876, 0.0200334, 0.0249533, 0.0313932, 0.0398436, 0.0509219, 0.0844815, 0.142153, 0.241256, 0.411554, 0.704194", \
                        "0.0075547, 0.0089415, 0.0106736, 0.0120688, 0.0139652, 0.0165543, 0.0200986, 0.0249533, 0.0313941, 0.0398439, 0.050922, 0.0844813, 0.142153, 0.241256, 0.411554, 0.704195", \
                        "0.0095957, 0.0114945, 0.0132775, 0.0143861, 0.0159716, 0.0182258, 0.021363, 0.0256985, 0.0316872, 0.0398529, 0.0509219, 0.0844839, 0.142154, 0.241257, 0.411555, 0.704194", \
                        "0.0124324, 0.0147156, 0.0168786, 0.0183297, 0.0201164, 0.0221982, 0.0248167, 0.0285554, 0.0338259, 0.0412319, 0.0514699, 0.0844897, 0.14216, 0.241261, 0.411556, 0.704195", \
                        "0.0163081, 0.0191189, 0.0217324, 0.0234859, 0.0256089, 0.0281494, 0.0312258, 0.0348661, 0.0392838, 0.0456686, 0.0547291, 0.0851881, 0.142169, 0.24127, 0.411563, 0.704199", \
                        "0.0215248, 0.0250385, 0.0282655, 0.0304046, 0.0329825, 0.0360615, 0.0397126, 0.0440731, 0.0492535, 0.0552907, 0.0629372, 0.0898384, 0.142819, 0.24129, 0.411575, 0.704204", \
                        "0.0285186, 0.032947, 0.0369753, 0.0396398, 0.0428172, 0.0465905, 0.0510474, 0.0563051, 0.0625004, 0.0697932, 0.0783735, 0.101782, 0.149042, 0.241669, 0.411603, 0.704223", \
                        "0.0379052, 0.0434992, 0.0485764, 0.0519133, 0.0558835, 0.0605723, 0.0660871, 0.0725405, 0.0800791, 0.0888752, 0.0991748, 0.125312, 0.165883, 0.249338, 0.411667, 0.704253", \
                        "0.0505859, 0.0576406, 0.0640446, 0.0682466, 0.0732352, 0.0791119, 0.0859896, 0.0940052, 0.103311, 0.11411, 0.126641, 0.158112, 0.200699, 0.272295, 0.419952, 0.704265", \
                        "0.06785, 0.0767161, 0.0847839, 0.0900774, 0.0963624, 0.103754, 0.112393, 0.122422, 0.134031, 0.147412, 0.16286, 0.201285, 0.252582, 0.322066, 0.450664, 0.711713", \
                        "0.0787462, 0.0886734, 0.09772, 0.103661, 0.110715, 0.119014, 0.128706, 0.139947, 0.152942, 0.167907, 0.185127, 0.22774, 0.284316, 0.36021, 0.479439, 0.726162", \
                        "0.0915392, 0.102633, 0.112771, 0.119438, 0.127353, 0.136671, 0.14755, 0.160169, 0.174733, 0.19148, 0.210718, 0.258109, 0.32073, 0.404158, 0.520867, 0.751374", \
                        "0.106597, 0.118972, 0.130321, 0.137795, 0.146677, 0.157137, 0.169354, 0.183518, 0.199855, 0.218632, 0.240151, 0.293022, 0.36244, 0.454448, 0.578168, 0.79078", \
                        "0.124385, 0.138146, 0.150829, 0.159201, 0.169163, 0.180902, 0.194618, 0.210525, 0.228871, 0.249932, 0.274041, 0.333103, 0.41031, 0.512063, 0.647872, 0.848823");
                }
            }
        }
    }
}
