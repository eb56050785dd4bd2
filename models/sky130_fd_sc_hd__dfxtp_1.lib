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
    lu_table_template ("selvo_constraint_18x17") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18");
        index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17");
    }
    lu_table_template ("selvo_delay_7x7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7");
        index_2 ("1, 2, 3, 4, 5, 6, 7");
    }
    /* Written by selvo predict (make lib) from 12 clock-to-Q runs of ngspice
       (budget 12, seed 1), 132 points of setup and hold
       searches under the pushout 0.1 criterion in 2 rounds
       (528 searches, 4.2 probes a search on average, stop width 0.0200 ps, time step 4 ps),
       and one pin-capacitance run per input pin and side state, on the netlist selvo extract made
       from the kit layout, C only.
       Source hash 515823dd76e5d88214c005db6fa4a8b7e2e205608ee62a7a741075fee8ceef7c.
       Linear interpolation between written delay and slew points is within 30% of the bound.
       Setup and hold are a cross approximation on 18 by 17 values, skeleton rows at related slews 0.01, 0.0707107, 0.5, 1.5 ns and columns at constrained slews 0.01, 0.0707107, 0.5, 1.5 ns, with 8 check nodes. The axes come from cells/dfxtp_1.axes. Their study found linear interpolation within 0.64 ps along the related slew and 0.65 ps along the constrained slew on every written line.
       setup_rise: rank 3, worst check error -0.32 ps, skeleton residual -0.32 ps, spreading factor 6.56.
       setup_fall: rank 2, worst check error 0.40 ps, skeleton residual 0.56 ps, spreading factor 3.91.
       hold_rise: rank 2, worst check error 0.66 ps, skeleton residual -0.66 ps, spreading factor 4.17.
       Left out, since no rank of the cross approximation holds the bound:
       hold_fall refused, worst check error -0.96 ps, skeleton residual -0.67 ps and spreading 9.21 at rank 3. */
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
                rise_constraint ("selvo_constraint_18x17") {
                    index_1 ("0.01, 0.0265915, 0.0433625, 0.0707107, 0.115307, 0.147245, 0.18803, 0.240112, 0.306619, 0.391548, 0.5, 0.573601, 0.658037, 0.866025, 0.993505, 1.13975, 1.30753, 1.5");
                    index_2 ("0.01, 0.0265915, 0.0707107, 0.115307, 0.18803, 0.240112, 0.306619, 0.391548, 0.5, 0.573601, 0.658037, 0.754902, 0.866025, 0.993505, 1.13975, 1.30753, 1.5");
                    values ("0.072676, 0.078658, 0.094007, 0.107625, 0.127458, 0.139463, 0.152728, 0.167222, 0.182998, 0.19222, 0.201685, 0.211135, 0.220574, 0.229806, 0.238705, 0.247042, 0.254521", \
                        "0.065773, 0.071788, 0.087075, 0.100879, 0.120654, 0.132816, 0.146131, 0.160673, 0.176457, 0.18564, 0.195089, 0.204528, 0.213931, 0.223159, 0.232031, 0.240338, 0.247782", \
                        "0.058816, 0.0648006, 0.080151, 0.0941954, 0.114154, 0.126177, 0.139466, 0.153976, 0.169743, 0.178862, 0.188275, 0.197691, 0.207078, 0.216266, 0.225103, 0.23337, 0.240756", \
                        "0.049141, 0.055255, 0.070569, 0.084331, 0.104106, 0.115983, 0.129164, 0.143561, 0.159034, 0.168105, 0.17739, 0.186688, 0.195948, 0.205021, 0.213742, 0.221907, 0.229233", \
                        "0.03693, 0.0430957, 0.058513, 0.0720188, 0.0913017, 0.1028, 0.115461, 0.129305, 0.144188, 0.153016, 0.161984, 0.171002, 0.179966, 0.188783, 0.197235, 0.205144, 0.212222", \
                        "0.030398, 0.0365978, 0.051987, 0.0652297, 0.0841885, 0.0954801, 0.107892, 0.121441, 0.135936, 0.144592, 0.153338, 0.162132, 0.170772, 0.179447, 0.187658, 0.195324, 0.202172", \
                        "0.023962, 0.03001, 0.045491, 0.058518, 0.077467, 0.0882416, 0.10041, 0.113655, 0.127754, 0.136192, 0.144686, 0.153219, 0.16168, 0.169976, 0.17789, 0.185247, 0.191789", \
                        "0.017654, 0.0238315, 0.039089, 0.0519718, 0.0702953, 0.0812245, 0.0931765, 0.106133, 0.119863, 0.128061, 0.136299, 0.144559, 0.152739, 0.160728, 0.168321, 0.175338, 0.181533", \
                        "0.011512, 0.0176415, 0.032803, 0.0456035, 0.0636477, 0.074426, 0.0861794, 0.0988652, 0.11226, 0.120211, 0.128202, 0.136199, 0.144104, 0.151792, 0.15907, 0.165752, 0.171598", \
                        "0.005628, 0.0117049, 0.026761, 0.0395055, 0.0572994, 0.0679336, 0.0795008, 0.0919429, 0.105046, 0.112779, 0.120558, 0.12833, 0.136003, 0.143441, 0.150457, 0.156863, 0.162422", \
                        "0.000137, 0.006051, 0.021054, 0.034036, 0.051596, 0.062058, 0.073321, 0.085415, 0.098296, 0.105764, 0.113346, 0.120934, 0.128411, 0.135663, 0.142475, 0.148666, 0.153962", \
                        "-0.002641, 0.00332113, 0.018155, 0.0308557, 0.048286, 0.0586989, 0.069988, 0.0820841, 0.094799, 0.102223, 0.109717, 0.117196, 0.124564, 0.131682, 0.138365, 0.144425, 0.149624", \
                        "-0.005101, 0.00080783, 0.015542, 0.028233, 0.0455353, 0.0558707, 0.0670644, 0.0790434, 0.091634, 0.0989513, 0.10635, 0.113733, 0.121001, 0.128014, 0.134589, 0.140538, 0.145621", \
                        "-0.008681, -0.00288, 0.011657, 0.0242828, 0.041292, 0.0515069, 0.0625168, 0.0742708, 0.086619, 0.093738, 0.100958, 0.108155, 0.115232, 0.122045, 0.128414, 0.134152, 0.139018", \
                        "-0.009503, -0.00374683, 0.010683, 0.0232465, 0.0401524, 0.0502642, 0.0611891, 0.0728363, 0.085066, 0.0920927, 0.0992269, 0.106331, 0.113314, 0.120026, 0.126292, 0.131924, 0.136682", \
                        "-0.009494, -0.00379753, 0.010516, 0.0230134, 0.0397857, 0.0498326, 0.0606817, 0.0722296, 0.084352, 0.0912866, 0.0983383, 0.105351, 0.112242, 0.118851, 0.125014, 0.130538, 0.135186", \
                        "-0.008457, -0.00280538, 0.01141, 0.0237902, 0.0404229, 0.0504101, 0.0611906, 0.0726436, 0.084652, 0.091505, 0.0984746, 0.105392, 0.112189, 0.118688, 0.124742, 0.130151, 0.134684", \
                        "-0.006155, -0.000501, 0.013534, 0.025604, 0.042093, 0.052047, 0.062853, 0.074303, 0.086189, 0.093005, 0.099904, 0.106722, 0.113425, 0.119798, 0.125734, 0.131018, 0.135454");
                }
                fall_constraint ("selvo_constraint_18x17") {
                    index_1 ("0.01, 0.0265915, 0.0433625, 0.0707107, 0.115307, 0.147245, 0.18803, 0.240112, 0.306619, 0.391548, 0.5, 0.573601, 0.658037, 0.866025, 0.993505, 1.13975, 1.30753, 1.5");
                    index_2 ("0.01, 0.0265915, 0.0707107, 0.115307, 0.18803, 0.240112, 0.306619, 0.391548, 0.5, 0.573601, 0.658037, 0.754902, 0.866025, 0.993505, 1.13975, 1.30753, 1.5");
                    values ("0.113457, 0.119928, 0.139491, 0.160145, 0.194368, 0.21883, 0.249631, 0.288333, 0.335202, 0.365395, 0.398306, 0.434153, 0.473241, 0.515785, 0.562035, 0.612179, 0.666421", \
                        "0.10679, 0.113253, 0.132856, 0.153478, 0.187745, 0.212352, 0.243359, 0.281889, 0.328666, 0.35877, 0.391625, 0.427443, 0.466685, 0.509043, 0.555322, 0.605541, 0.659897", \
                        "0.100955, 0.107447, 0.127003, 0.147678, 0.181964, 0.206522, 0.237469, 0.275898, 0.322599, 0.352616, 0.385422, 0.42119, 0.4602, 0.5027, 0.548944, 0.599142, 0.653487", \
                        "0.092193, 0.098644, 0.118244, 0.138928, 0.17329, 0.197938, 0.229022, 0.267184, 0.313572, 0.343497, 0.376125, 0.411737, 0.450573, 0.492916, 0.539021, 0.589094, 0.643354", \
                        "0.078803, 0.0853457, 0.104768, 0.125678, 0.159893, 0.184323, 0.215005, 0.252998, 0.299587, 0.328995, 0.361572, 0.397102, 0.435879, 0.478158, 0.524206, 0.574253, 0.628385", \
                        "0.070104, 0.0764913, 0.095862, 0.11689, 0.151098, 0.175492, 0.206086, 0.243927, 0.290217, 0.319681, 0.352186, 0.387642, 0.426366, 0.468566, 0.514565, 0.564582, 0.618776", \
                        "0.059991, 0.066341, 0.085782, 0.106793, 0.140601, 0.165359, 0.195858, 0.233534, 0.279425, 0.309025, 0.341454, 0.376834, 0.41547, 0.457624, 0.503575, 0.553571, 0.607866", \
                        "0.048651, 0.0548894, 0.074469, 0.0954692, 0.129677, 0.153996, 0.18439, 0.22188, 0.267334, 0.297078, 0.329423, 0.364717, 0.403274, 0.445359, 0.491259, 0.54123, 0.595637", \
                        "0.036179, 0.0423579, 0.062044, 0.0830397, 0.117246, 0.141519, 0.171794, 0.209077, 0.254109, 0.283948, 0.316198, 0.351395, 0.389862, 0.431868, 0.477706, 0.527646, 0.582148", \
                        "0.022483, 0.0287083, 0.048554, 0.0694962, 0.103695, 0.127915, 0.158058, 0.195111, 0.239791, 0.269615, 0.301757, 0.336845, 0.375209, 0.417123, 0.462889, 0.512789, 0.567339", \
                        "0.007519, 0.014115, 0.033911, 0.054616, 0.088612, 0.112727, 0.142746, 0.179454, 0.224285, 0.253504, 0.285579, 0.320597, 0.358917, 0.400818, 0.446609, 0.496636, 0.551251", \
                        "-0.001364, 0.00506795, 0.02524, 0.046053, 0.0802507, 0.104387, 0.134311, 0.170978, 0.215201, 0.244871, 0.276838, 0.311747, 0.349945, 0.391714, 0.43737, 0.487218, 0.541811", \
                        "-0.010504, -0.00394966, 0.016342, 0.0371196, 0.0713243, 0.0954344, 0.125281, 0.161808, 0.205951, 0.235485, 0.267392, 0.30224, 0.340383, 0.382105, 0.42773, 0.477568, 0.532157", \
                        "-0.029144, -0.022326, -0.001911, 0.0189016, 0.053304, 0.0771654, 0.106849, 0.143085, 0.187245, 0.216306, 0.248083, 0.282802, 0.320826, 0.362445, 0.407996, 0.457806, 0.512304", \
                        "-0.038316, -0.0313988, -0.010964, 0.0099055, 0.0441141, 0.0681309, 0.0977272, 0.133811, 0.178003, 0.20679, 0.238497, 0.273144, 0.3111, 0.35266, 0.398164, 0.447948, 0.502378", \
                        "-0.047156, -0.0401693, -0.019729, 0.00119787, 0.0353976, 0.0593773, 0.0888846, 0.124816, 0.16899, 0.19755, 0.229184, 0.263755, 0.301641, 0.343136, 0.388588, 0.43834, 0.492713", \
                        "-0.055423, -0.0484148, -0.027994, -0.00700086, 0.0271802, 0.0511178, 0.0805327, 0.11631, 0.160413, 0.188792, 0.220347, 0.254837, 0.292644, 0.334067, 0.379456, 0.429163, 0.483483", \
                        "-0.062869, -0.056016, -0.035471, -0.014338, 0.019915, 0.043815, 0.073091, 0.10878, 0.152488, 0.181046, 0.212496, 0.246874, 0.284561, 0.325853, 0.371109, 0.420657, 0.474902");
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
