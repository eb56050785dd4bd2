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
       Source hash 90e2c8b2bfb983efd2b3d79345534a31a2945319bc88a588a4c3b4308d22b057.
       Linear interpolation between written delay and slew points is within 30% of the bound.
       Setup and hold are a cross approximation on 17 by 13 values, skeleton rows at related slews 0.01, 0.0707107, 0.5, 0.866025, 1.5 ns and columns at constrained slews 0.01, 0.0707107, 0.5, 0.866025, 1.5 ns; linear interpolation misses the searched mid-points by at most 0.72 ps along the related slew and 0.80 ps along the constrained slew.
       setup_rise: rank 2, worst check error 0.45 ps, spreading factor 3.84.
       setup_fall: rank 2, worst check error -0.42 ps, spreading factor 4.19.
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
                    values ("0.203266, 0.208742, 0.223204, 0.23448, 0.247712, 0.254971, 0.262509, 0.270043, 0.277264, 0.284557, 0.290207, 0.293173, 0.291955", \
                        "0.19643, 0.201894, 0.216356, 0.227624, 0.240803, 0.248059, 0.255606, 0.263264, 0.270484, 0.277697, 0.283407, 0.286394, 0.285168", \
                        "0.178768, 0.184245, 0.198708, 0.209978, 0.223234, 0.230513, 0.2381, 0.245624, 0.252856, 0.260145, 0.265782, 0.268752, 0.267551", \
                        "0.163189, 0.16856, 0.183059, 0.194519, 0.207937, 0.215292, 0.222883, 0.230375, 0.237138, 0.244668, 0.250044, 0.25291, 0.251842", \
                        "0.153841, 0.159181, 0.173687, 0.185161, 0.198617, 0.205985, 0.213573, 0.22104, 0.227653, 0.235234, 0.240515, 0.243335, 0.242283", \
                        "0.144019, 0.149295, 0.163727, 0.175183, 0.188618, 0.195966, 0.203519, 0.210929, 0.217411, 0.224963, 0.230138, 0.232892, 0.231813", \
                        "0.13372, 0.138931, 0.153259, 0.164631, 0.177995, 0.185296, 0.192785, 0.200111, 0.206467, 0.213933, 0.218998, 0.221662, 0.220516", \
                        "0.123111, 0.128256, 0.142442, 0.153673, 0.166918, 0.174146, 0.181544, 0.188759, 0.195045, 0.202323, 0.207273, 0.209826, 0.208533", \
                        "0.112298, 0.11751, 0.131392, 0.142412, 0.155482, 0.162606, 0.169883, 0.176513, 0.183205, 0.190214, 0.195046, 0.197465, 0.195966", \
                        "0.10121, 0.106288, 0.120009, 0.130739, 0.143426, 0.15042, 0.157539, 0.164462, 0.170926, 0.17743, 0.182317, 0.184602, 0.182812", \
                        "0.0879734, 0.0928545, 0.106348, 0.116867, 0.129463, 0.136311, 0.143273, 0.149997, 0.156196, 0.16248, 0.167069, 0.169132, 0.167075", \
                        "0.0808764, 0.0856602, 0.0989508, 0.109367, 0.12182, 0.128585, 0.135453, 0.142072, 0.14823, 0.154325, 0.158834, 0.1608, 0.158623", \
                        "0.0732473, 0.0779276, 0.0910483, 0.101487, 0.113808, 0.120504, 0.127241, 0.133707, 0.139711, 0.145675, 0.150061, 0.151844, 0.14961", \
                        "0.0651236, 0.0696928, 0.0825481, 0.0927398, 0.104885, 0.111471, 0.118135, 0.124525, 0.130527, 0.136278, 0.140615, 0.142364, 0.139974", \
                        "0.0563096, 0.0607273, 0.073302, 0.0834039, 0.0953771, 0.101863, 0.108412, 0.114674, 0.120542, 0.126145, 0.130384, 0.132013, 0.129556", \
                        "0.0466974, 0.0509357, 0.0631874, 0.0732035, 0.0849862, 0.0913612, 0.0977845, 0.103905, 0.109595, 0.115067, 0.119195, 0.120695, 0.118199", \
                        "0.0361633, 0.0401528, 0.0520765, 0.0619311, 0.0736145, 0.0798621, 0.0861807, 0.0921725, 0.0975417, 0.102967, 0.106875, 0.108267, 0.105709");
                }
                fall_constraint ("selvo_constraint_17x13") {
                    index_1 ("0.01, 0.0265915, 0.0707107, 0.115307, 0.147245, 0.18803, 0.240112, 0.306619, 0.391548, 0.5, 0.658037, 0.754902, 0.866025, 0.993505, 1.13975, 1.30753, 1.5");
                    index_2 ("0.01, 0.0265915, 0.0707107, 0.115307, 0.18803, 0.240112, 0.306619, 0.391548, 0.5, 0.658037, 0.866025, 1.13975, 1.5");
                    values ("0.0329811, 0.0389634, 0.0578192, 0.0777982, 0.108398, 0.12771, 0.149954, 0.175594, 0.205154, 0.243826, 0.289271, 0.342845, 0.406345", \
                        "0.0271364, 0.03308, 0.0517437, 0.0719137, 0.102563, 0.121884, 0.144085, 0.169405, 0.198963, 0.237716, 0.283013, 0.336512, 0.400048", \
                        "0.00794583, 0.013997, 0.0330059, 0.053043, 0.0835944, 0.102864, 0.12505, 0.15063, 0.180103, 0.218662, 0.263984, 0.317439, 0.380875", \
                        "-0.0126581, -0.00644158, 0.0127539, 0.0326339, 0.0633263, 0.0826667, 0.104896, 0.130499, 0.159993, 0.198508, 0.243741, 0.297157, 0.360486", \
                        "-0.0273719, -0.0211508, -0.00196522, 0.0179427, 0.048639, 0.067979, 0.09021, 0.11581, 0.145333, 0.183777, 0.228971, 0.282333, 0.345583", \
                        "-0.0456303, -0.0394574, -0.0203601, -0.000358099, 0.03033, 0.0496613, 0.071885, 0.097471, 0.127035, 0.165357, 0.21049, 0.263754, 0.326871", \
                        "-0.0675879, -0.0614614, -0.0424666, -0.0223708, 0.00829525, 0.0276084, 0.0498143, 0.0753731, 0.104988, 0.143135, 0.188165, 0.241302, 0.304234", \
                        "-0.0930313, -0.0869359, -0.0680242, -0.0478549, -0.0172141, 0.00207813, 0.0242636, 0.0497912, 0.07942, 0.117411, 0.162366, 0.215312, 0.278018", \
                        "-0.122241, -0.116295, -0.0972953, -0.0770965, -0.0464837, -0.0272148, -0.00505192, 0.0208618, 0.0500174, 0.0878983, 0.132764, 0.185498, 0.24798", \
                        "-0.155587, -0.149661, -0.130679, -0.110374, -0.0795233, -0.0601844, -0.0380799, -0.0126766, 0.0164212, 0.0543955, 0.098905, 0.151379, 0.213713", \
                        "-0.198689, -0.192676, -0.173812, -0.153629, -0.123089, -0.10388, -0.0817762, -0.0563746, -0.0270297, 0.0106615, 0.0551695, 0.107475, 0.169495", \
                        "-0.222815, -0.216817, -0.197943, -0.177767, -0.14724, -0.128045, -0.105953, -0.0805729, -0.0513003, -0.0136503, 0.0307591, 0.0829431, 0.144838", \
                        "-0.248809, -0.242898, -0.223939, -0.203765, -0.173161, -0.153905, -0.131787, -0.106449, -0.077469, -0.0397451, 0.00443218, 0.0564848, 0.118301", \
                        "-0.2768, -0.270874, -0.251975, -0.231813, -0.201315, -0.182149, -0.160082, -0.134748, -0.105691, -0.0680735, -0.0239205, 0.028036, 0.0897087", \
                        "-0.307072, -0.301199, -0.282282, -0.262123, -0.231635, -0.212481, -0.190424, -0.165109, -0.136188, -0.0985603, -0.0545492, -0.00270148, 0.0588745", \
                        "-0.339877, -0.334046, -0.315092, -0.294942, -0.264454, -0.245306, -0.223252, -0.197951, -0.16917, -0.131514, -0.0876259, -0.0358936, 0.0255894", \
                        "-0.375417, -0.36956, -0.350682, -0.330583, -0.300276, -0.281228, -0.259186, -0.233862, -0.204932, -0.167387, -0.123486, -0.0718131, -0.0104642");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_type : "hold_falling";
                rise_constraint ("selvo_constraint_17x13") {
                    index_1 ("0.01, 0.0265915, 0.0707107, 0.115307, 0.147245, 0.18803, 0.240112, 0.306619, 0.391548, 0.5, 0.658037, 0.754902, 0.866025, 0.993505, 1.13975, 1.30753, 1.5");
                    index_2 ("0.01, 0.0265915, 0.0707107, 0.115307, 0.18803, 0.240112, 0.306619, 0.391548, 0.5, 0.658037, 0.866025, 1.13975, 1.5");
                    values ("-0.192236, -0.197863, -0.212666, -0.224119, -0.237564, -0.244927, -0.252498, -0.260155, -0.267393, -0.274708, -0.280398, -0.283416, -0.282154", \
                        "-0.185589, -0.191183, -0.206034, -0.217631, -0.231121, -0.238502, -0.246096, -0.253494, -0.260719, -0.268139, -0.273764, -0.276696, -0.275513", \
                        "-0.167871, -0.173507, -0.18832, -0.199772, -0.213213, -0.220589, -0.228252, -0.235849, -0.243066, -0.250412, -0.256097, -0.259089, -0.257858", \
                        "-0.151675, -0.157222, -0.172102, -0.183738, -0.19732, -0.204743, -0.212374, -0.219972, -0.226882, -0.234412, -0.239955, -0.24287, -0.241747", \
                        "-0.141544, -0.147103, -0.162009, -0.173642, -0.187254, -0.194689, -0.202332, -0.209935, -0.216901, -0.224371, -0.229866, -0.232801, -0.231636", \
                        "-0.130226, -0.135795, -0.150719, -0.162303, -0.175918, -0.183353, -0.190993, -0.198584, -0.205534, -0.212987, -0.218473, -0.221367, -0.220154", \
                        "-0.117612, -0.123182, -0.138093, -0.149642, -0.163252, -0.170682, -0.178313, -0.185889, -0.192912, -0.200245, -0.205725, -0.208567, -0.207219", \
                        "-0.10362, -0.10923, -0.124161, -0.135603, -0.149191, -0.156605, -0.164219, -0.171766, -0.178887, -0.186055, -0.191515, -0.194302, -0.192778", \
                        "-0.0879829, -0.0935889, -0.108552, -0.119903, -0.133471, -0.14087, -0.148464, -0.156202, -0.163232, -0.170199, -0.175652, -0.178364, -0.176622", \
                        "-0.0701294, -0.0757102, -0.0907544, -0.102405, -0.1161, -0.123555, -0.131107, -0.138506, -0.145501, -0.15244, -0.157711, -0.160206, -0.158378", \
                        "-0.0465084, -0.0521666, -0.067133, -0.0784616, -0.0921054, -0.0995349, -0.107154, -0.114667, -0.122176, -0.128824, -0.134281, -0.136848, -0.134688", \
                        "-0.0328822, -0.0385047, -0.0534661, -0.0648807, -0.0785896, -0.0860512, -0.0937, -0.101234, -0.108764, -0.115413, -0.120864, -0.123413, -0.121218", \
                        "-0.0178101, -0.023251, -0.0383179, -0.050215, -0.064188, -0.0717126, -0.0793818, -0.0868716, -0.0939038, -0.100844, -0.106076, -0.108443, -0.106413", \
                        "-0.00112043, -0.00659311, -0.0215008, -0.0332041, -0.0470894, -0.0546388, -0.0623716, -0.0699665, -0.0773924, -0.084221, -0.0896513, -0.0921788, -0.0900723", \
                        "0.0174213, 0.0120472, -0.00282744, -0.0146929, -0.028677, -0.0362753, -0.0440548, -0.0516827, -0.0589641, -0.0659771, -0.0713868, -0.073908, -0.0719294", \
                        "0.0380056, 0.0327477, 0.0179274, 0.00590145, -0.00817289, -0.015815, -0.0236356, -0.0312896, -0.0383884, -0.0456083, -0.0509754, -0.0534982, -0.0516859", \
                        "0.0609009, 0.0556355, 0.040979, 0.0292344, 0.0152538, 0.00761484, -0.000264325, -0.00803192, -0.0153687, -0.0226142, -0.0281459, -0.0308387, -0.0290676");
                }
                fall_constraint ("selvo_constraint_17x13") {
                    index_1 ("0.01, 0.0265915, 0.0707107, 0.115307, 0.147245, 0.18803, 0.240112, 0.306619, 0.391548, 0.5, 0.658037, 0.754902, 0.866025, 0.993505, 1.13975, 1.30753, 1.5");
                    index_2 ("0.01, 0.0265915, 0.0707107, 0.115307, 0.18803, 0.240112, 0.306619, 0.391548, 0.5, 0.658037, 0.866025, 1.13975, 1.5");
                    values ("-0.0228271, -0.0288967, -0.048042, -0.0684311, -0.0993851, -0.118952, -0.14138, -0.167172, -0.196948, -0.235867, -0.281539, -0.335299, -0.39906", \
                        "-0.0166613, -0.022752, -0.041978, -0.0625328, -0.0935733, -0.11314, -0.135541, -0.161017, -0.190757, -0.229768, -0.275272, -0.328983, -0.39277", \
                        "0.00314941, -0.0031733, -0.0228857, -0.0434465, -0.074463, -0.0940256, -0.11643, -0.142197, -0.17189, -0.210701, -0.256273, -0.309959, -0.373626", \
                        "0.0236633, 0.017239, -0.00241735, -0.0228092, -0.0539578, -0.0735793, -0.0960573, -0.121876, -0.151756, -0.190458, -0.236034, -0.289697, -0.353269", \
                        "0.0383414, 0.0319748, 0.0123869, -0.00809385, -0.0392528, -0.0588761, -0.081361, -0.107184, -0.137077, -0.175736, -0.221292, -0.27489, -0.338386", \
                        "0.0565923, 0.0502828, 0.0307797, 0.0102108, -0.0209439, -0.0405586, -0.0630399, -0.0888538, -0.118782, -0.157331, -0.202801, -0.256325, -0.319699", \
                        "0.0785325, 0.0722895, 0.0528738, 0.0322321, 0.00109701, -0.0184983, -0.0409647, -0.0667556, -0.0966726, -0.135112, -0.18047, -0.233866, -0.297072", \
                        "0.103982, 0.0977668, 0.0783981, 0.0577206, 0.0266037, 0.00702809, -0.0154243, -0.0411922, -0.0710894, -0.109418, -0.154674, -0.207909, -0.270917", \
                        "0.133257, 0.127133, 0.1077, 0.0870156, 0.0559149, 0.0363588, 0.0139191, -0.0121857, -0.0416716, -0.0799125, -0.125061, -0.178117, -0.240918", \
                        "0.166785, 0.1607, 0.141238, 0.120522, 0.0891259, 0.0695732, 0.0471388, 0.0214516, -0.00800053, -0.0463116, -0.0911805, -0.143994, -0.206646", \
                        "0.210291, 0.204114, 0.184717, 0.164053, 0.132965, 0.113441, 0.0910132, 0.0653018, 0.0356288, -0.00248374, -0.0473386, -0.10003, -0.162413", \
                        "0.234632, 0.228475, 0.209062, 0.188394, 0.157299, 0.137779, 0.115347, 0.0896377, 0.0600275, 0.0219242, -0.0228522, -0.0754478, -0.137729", \
                        "0.260901, 0.254823, 0.235334, 0.214671, 0.183531, 0.163906, 0.141415, 0.115709, 0.0863305, 0.0481534, 0.00352888, -0.04896, -0.111168", \
                        "0.289285, 0.283171, 0.263706, 0.243021, 0.211892, 0.192369, 0.169914, 0.144194, 0.11471, 0.0766014, 0.031992, -0.0204379, -0.082543", \
                        "0.319972, 0.313901, 0.294411, 0.273699, 0.242542, 0.22301, 0.200536, 0.174802, 0.145399, 0.107255, 0.0627246, 0.0103704, -0.0516664", \
                        "0.353241, 0.347191, 0.327641, 0.306925, 0.27573, 0.256186, 0.233686, 0.207931, 0.178616, 0.140419, 0.0959682, 0.043683, -0.0182948", \
                        "0.389331, 0.383246, 0.363745, 0.343013, 0.31193, 0.292445, 0.269947, 0.244142, 0.214663, 0.176508, 0.132015, 0.0797545, 0.0178632");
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
