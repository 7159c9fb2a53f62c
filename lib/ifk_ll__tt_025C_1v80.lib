/* ifk_ll__tt_025C_1v80, written by cellchar from the extracted netlists */
library ("ifk_ll__tt_025C_1v80") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, "pf");
    nom_process : 1;
    nom_temperature : 25;
    nom_voltage : 1.8;
    operating_conditions ("tt_025C_1v80") {
        process : 1;
        temperature : 25;
        voltage : 1.8;
    }
    default_operating_conditions : "tt_025C_1v80";
    input_threshold_pct_rise : 50;
    output_threshold_pct_rise : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_upper_threshold_pct_rise : 80;
    input_threshold_pct_fall : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    default_max_transition : 1.5;
    default_cell_leakage_power : 0;
    default_fanout_load : 1;
    default_inout_pin_cap : 0;
    default_input_pin_cap : 0;
    default_output_pin_cap : 0;
    voltage_map ("VPWR", 1.8);
    voltage_map ("VGND", 0);
    voltage_map ("VPB", 1.8);
    voltage_map ("VNB", 0);
    lu_table_template ("delay_template") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
        index_2 ("0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481");
    }
    lu_table_template ("constraint_template") {
        variable_1 : related_pin_transition;
        variable_2 : constrained_pin_transition;
        index_1 ("0.01, 0.5, 1.5");
        index_2 ("0.01, 0.5, 1.5");
    }
    lu_table_template ("pulse_template") {
        variable_1 : related_pin_transition;
        index_1 ("0.01, 0.5, 1.5");
    }
    power_lut_template ("output_power_template") {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
        index_2 ("0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481");
    }
    power_lut_template ("input_power_template") {
        variable_1 : input_transition_time;
        index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
    }
    cell ("ifk_ll__dlrtp_1") {
        area : 17.5168;
        cell_leakage_power : 0.007226087;
        leakage_power () {
            value : 0.004532184;
            when : "RESET_B&!D&!GATE&!Q";
        }
        leakage_power () {
            value : 0.004536288;
            when : "RESET_B&D&!GATE&!Q";
        }
        leakage_power () {
            value : 0.009918324;
            when : "RESET_B&!D&!GATE&Q";
        }
        leakage_power () {
            value : 0.00991755;
            when : "RESET_B&D&!GATE&Q";
        }
        latch ("IQ", "IQ_N") {
            enable : "GATE";
            data_in : "D";
            clear : "!RESET_B";
        }
        pg_pin ("VGND") {
            pg_type : primary_ground;
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : pwell;
            voltage_name : "VNB";
            physical_connection : device_layer;
        }
        pg_pin ("VPB") {
            pg_type : nwell;
            voltage_name : "VPB";
            physical_connection : device_layer;
        }
        pg_pin ("VPWR") {
            pg_type : primary_power;
            voltage_name : "VPWR";
        }
        pin ("D") {
            direction : input;
            clock : false;
            capacitance : 0.001604502;
            rise_capacitance : 0.001627763;
            fall_capacitance : 0.001581242;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("input_power_template") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    values ("-0.002163388, -0.002196838, -0.002259314, -0.002271115, -0.002269106, -0.002261323, -0.002234543");
                }
                fall_power ("input_power_template") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    values ("0.002281253, 0.00229994, 0.002346472, 0.002379014, 0.002384767, 0.002398697, 0.002431534");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_type : setup_falling;
                rise_constraint ("constraint_template") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("0.2, 0.344, 0.488", \
                            "0.472, 0.536, 0.6", \
                            "1.176, 1.08, 1.016");
                }
                fall_constraint ("constraint_template") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("0.432, 0.608, 0.992", \
                            "0.264, 0.464, 0.832", \
                            "0.064, 0.256, 0.608");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_type : hold_falling;
                rise_constraint ("constraint_template") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("-0.156, -0.284, -0.412", \
                            "-0.316, -0.412, -0.508", \
                            "-0.476, -0.556, -0.62");
                }
                fall_constraint ("constraint_template") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("-0.32, -0.512, -0.864", \
                            "-0.16, -0.352, -0.704", \
                            "0.014, -0.162, -0.498");
                }
            }
        }
        pin ("GATE") {
            direction : input;
            clock : true;
            capacitance : 0.00373648;
            rise_capacitance : 0.003757029;
            fall_capacitance : 0.003715932;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("input_power_template") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    values ("-0.000768456, -0.000928872, -0.001017512, -0.001155726, -0.001269532, -0.00120943, -0.0007313244");
                }
                fall_power ("input_power_template") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    values ("0.01136752, 0.01138392, 0.01117551, 0.01110597, 0.01108848, 0.01122308, 0.01170855");
                }
            }
            timing () {
                related_pin : "GATE";
                related_output_pin : "Q";
                timing_type : min_pulse_width;
                rise_constraint ("pulse_template") {
                    index_1 ("0.01, 0.5, 1.5");
                    values ("0.42, 0.46, 0.652");
                }
            }
        }
        pin ("RESET_B") {
            direction : input;
            clock : false;
            capacitance : 0.001571586;
            rise_capacitance : 0.00157411;
            fall_capacitance : 0.001569062;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("input_power_template") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    values ("-0.002181468, -0.002212302, -0.002231138, -0.002239962, -0.002236633, -0.002223808, -0.002191532");
                }
                fall_power ("input_power_template") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    values ("0.002289993, 0.002367042, 0.002305402, 0.002303751, 0.002293499, 0.002295164, 0.002320915");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_type : recovery_falling;
                rise_constraint ("constraint_template") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("0.208, 0.336, 0.448", \
                            "0.464, 0.56, 0.64", \
                            "1.2, 1.168, 1.136");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_type : removal_falling;
                rise_constraint ("constraint_template") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("-0.16, -0.272, -0.368", \
                            "-0.32, -0.432, -0.512", \
                            "-0.48, -0.576, -0.64");
                }
            }
            timing () {
                related_pin : "RESET_B";
                related_output_pin : "Q";
                timing_type : min_pulse_width;
                fall_constraint ("pulse_template") {
                    index_1 ("0.01, 0.5, 1.5");
                    values ("0.244, 0.724, 1.46");
                }
            }
        }
        pin ("Q") {
            direction : output;
            function : "IQ";
            max_capacitance : 0.157481;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                related_pin : "GATE";
                rise_power ("output_power_template") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481");
                    values ("0.02067784, 0.02070486, 0.02089673, 0.02132829, 0.02103927, 0.02252415, 0.02192461", \
                            "0.02029254, 0.02030605, 0.02042281, 0.02088739, 0.02097092, 0.02224577, 0.02096828", \
                            "0.02009096, 0.02005906, 0.0201533, 0.02063181, 0.02065927, 0.02174624, 0.02084826", \
                            "0.01983021, 0.019867, 0.0199625, 0.02040011, 0.02031482, 0.02131515, 0.02069064", \
                            "0.01951443, 0.01948583, 0.01957228, 0.01998561, 0.01999895, 0.01954386, 0.02015855", \
                            "0.01929533, 0.01920451, 0.01929543, 0.01970335, 0.01978896, 0.01928005, 0.01970799", \
                            "0.01981437, 0.01965712, 0.01972756, 0.02023816, 0.02007371, 0.01971784, 0.01920551");
                }
                fall_power ("output_power_template") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481");
                    values ("0.02454235, 0.02453392, 0.02483327, 0.02464378, 0.02438372, 0.02289475, 0.02435156", \
                            "0.02425325, 0.02423454, 0.02446036, 0.02426235, 0.02440133, 0.023105, 0.02377905", \
                            "0.02409468, 0.02403227, 0.02424323, 0.02404023, 0.02432597, 0.02242019, 0.02238614", \
                            "0.02386675, 0.02383798, 0.02404933, 0.02391311, 0.02397783, 0.02235761, 0.02337263", \
                            "0.02359187, 0.02353151, 0.02376999, 0.02354298, 0.02368927, 0.02135065, 0.02119785", \
                            "0.02348695, 0.02341563, 0.02374962, 0.02342882, 0.02392733, 0.02093668, 0.02069673", \
                            "0.0238318, 0.0237375, 0.02420723, 0.02368357, 0.02417287, 0.02112885, 0.02164726");
                }
            }
            internal_power () {
                related_pin : "D";
                rise_power ("output_power_template") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481");
                    values ("0.01995306, 0.01963996, 0.01960888, 0.02068762, 0.02079438, 0.02164223, 0.02116167", \
                            "0.01989459, 0.01957989, 0.01946397, 0.0206136, 0.0207037, 0.02190882, 0.02075052", \
                            "0.01987811, 0.01955615, 0.01942439, 0.02047429, 0.02044372, 0.02188697, 0.02006658", \
                            "0.01984694, 0.01949833, 0.01927817, 0.0205318, 0.02031454, 0.02245792, 0.02034699", \
                            "0.01978828, 0.01935498, 0.01910378, 0.02045944, 0.02042024, 0.02143698, 0.0204674", \
                            "0.01964437, 0.01910927, 0.0187644, 0.02036658, 0.02012614, 0.02088886, 0.01997999", \
                            "0.01967991, 0.01885964, 0.01831731, 0.02048135, 0.01991582, 0.0213139, 0.01944512");
                }
                fall_power ("output_power_template") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481");
                    values ("0.02824191, 0.02780692, 0.02787577, 0.02824933, 0.02844353, 0.02751289, 0.02909595", \
                            "0.02827296, 0.0277925, 0.02792367, 0.02825045, 0.0283449, 0.02758622, 0.02971898", \
                            "0.02813634, 0.02769432, 0.02787529, 0.02813389, 0.02845155, 0.0274276, 0.02945929", \
                            "0.02801403, 0.02755249, 0.02774575, 0.0280529, 0.02835195, 0.02745617, 0.02896051", \
                            "0.02784112, 0.02732807, 0.02755203, 0.02783926, 0.02818044, 0.02735979, 0.02775229", \
                            "0.02769619, 0.02705702, 0.0273335, 0.0276508, 0.02796551, 0.02711345, 0.02706869", \
                            "0.02779044, 0.0268538, 0.02721861, 0.0275766, 0.02796033, 0.02659703, 0.02697457");
                }
            }
            internal_power () {
                related_pin : "RESET_B";
                rise_power ("output_power_template") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481");
                    values ("0.01992033, 0.02044571, 0.01942815, 0.01827834, 0.02131927, 0.02580111, 0.01771343", \
                            "0.01990094, 0.02037326, 0.01926271, 0.01823024, 0.02127523, 0.02512567, 0.01845585", \
                            "0.01985149, 0.0203098, 0.01912391, 0.01808834, 0.02098512, 0.02515174, 0.01744575", \
                            "0.01978742, 0.02028122, 0.01907876, 0.0180187, 0.02087249, 0.02588764, 0.01761886", \
                            "0.01965, 0.02021549, 0.01879199, 0.01757863, 0.02093772, 0.0251415, 0.01779273", \
                            "0.01942814, 0.02012643, 0.01832993, 0.01681072, 0.02066375, 0.02469761, 0.01671986", \
                            "0.01935135, 0.02031301, 0.01768126, 0.01551002, 0.02069284, 0.02618587, 0.01483417");
                }
                fall_power ("output_power_template") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481");
                    values ("0.0284866, 0.02854708, 0.02904811, 0.02842434, 0.02917034, 0.02793953, 0.028292", \
                            "0.02845615, 0.02852825, 0.02897123, 0.02840209, 0.0291159, 0.02809317, 0.02782404", \
                            "0.02832677, 0.02843501, 0.02888319, 0.0282411, 0.02893703, 0.02815371, 0.02689618", \
                            "0.02821602, 0.02833017, 0.02879231, 0.02811659, 0.02860287, 0.02864969, 0.02680925", \
                            "0.02808287, 0.02819464, 0.02870229, 0.02792119, 0.02873369, 0.0282144, 0.02710138", \
                            "0.02792012, 0.02804643, 0.02860441, 0.02755886, 0.02826755, 0.02717469, 0.02717174", \
                            "0.02818415, 0.02831194, 0.02900194, 0.02738118, 0.02831011, 0.02706251, 0.02755862");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_sense : non_unate;
                timing_type : rising_edge;
                cell_rise ("delay_template") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481");
                    values ("0.2004567, 0.2162452, 0.2500302, 0.3227912, 0.4839017, 0.8529517, 1.801517", \
                            "0.2045812, 0.2202197, 0.2537847, 0.3260357, 0.4871862, 0.8564762, 1.805041", \
                            "0.2147726, 0.2304511, 0.2640961, 0.3362271, 0.4963376, 0.8654076, 1.811673", \
                            "0.2386283, 0.2543268, 0.2880218, 0.3606228, 0.5210533, 0.8879233, 1.835788", \
                            "0.2941208, 0.3097293, 0.3433243, 0.4157453, 0.5766558, 0.9453258, 1.888491", \
                            "0.3898942, 0.4066727, 0.4421977, 0.5170687, 0.6790292, 1.048399, 1.994964", \
                            "0.50476, 0.5251885, 0.5660735, 0.6463245, 0.812715, 1.185785, 2.13645");
                }
                rise_transition ("delay_template") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481");
                    values ("0.0495327, 0.062577, 0.0940876, 0.174051, 0.358468, 0.843377, 2.15542", \
                            "0.0499821, 0.062472, 0.0940554, 0.173997, 0.358461, 0.843126, 2.15607", \
                            "0.0494159, 0.0627092, 0.0939171, 0.173464, 0.35811, 0.84241, 2.15465", \
                            "0.04959, 0.0627018, 0.0936626, 0.173693, 0.358317, 0.84301, 2.15583", \
                            "0.0499591, 0.0626642, 0.0936126, 0.173705, 0.358878, 0.843051, 2.15493", \
                            "0.0554119, 0.0684309, 0.0994951, 0.178469, 0.360712, 0.843396, 2.1557", \
                            "0.0705973, 0.0838101, 0.113705, 0.190236, 0.369125, 0.84796, 2.15561");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481");
                    values ("0.4447367, 0.4655252, 0.5079802, 0.5790112, 0.6944817, 0.9072517, 1.356717", \
                            "0.4504512, 0.4712097, 0.5132147, 0.5847057, 0.7005062, 0.9130762, 1.362641", \
                            "0.4621726, 0.4830211, 0.5250961, 0.5973871, 0.7122376, 0.9228076, 1.365973", \
                            "0.4833583, 0.5042268, 0.5465518, 0.6204328, 0.7358533, 0.9415233, 1.389288", \
                            "0.5105208, 0.5314193, 0.5738443, 0.6486653, 0.7659558, 0.9835258, 1.428891", \
                            "0.5404042, 0.5608127, 0.6027377, 0.6778687, 0.7964292, 1.009899, 1.447164", \
                            "0.55349, 0.5736685, 0.6148235, 0.6896445, 0.807615, 1.017985, 1.46215");
                }
                fall_transition ("delay_template") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481");
                    values ("0.0750636, 0.0883375, 0.112889, 0.152716, 0.231942, 0.426932, 0.948581", \
                            "0.0751256, 0.0884108, 0.113779, 0.153854, 0.232953, 0.428038, 0.950485", \
                            "0.0751058, 0.0884664, 0.114658, 0.155678, 0.233279, 0.427426, 0.946006", \
                            "0.0749202, 0.088647, 0.115269, 0.157045, 0.234211, 0.428709, 0.951109", \
                            "0.0749672, 0.0886568, 0.115567, 0.157694, 0.235158, 0.426515, 0.949319", \
                            "0.0725252, 0.0862475, 0.11415, 0.157884, 0.235667, 0.42657, 0.946838", \
                            "0.0717904, 0.085172, 0.112857, 0.157, 0.23468, 0.427824, 0.947906");
                }
            }
            timing () {
                related_pin : "D";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("delay_template") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481");
                    values ("0.2239167, 0.2396257, 0.2735857, 0.3483297, 0.5125767, 0.8816567, 1.829867", \
                            "0.2281612, 0.2441002, 0.2774302, 0.3521242, 0.5164512, 0.8851812, 1.833491", \
                            "0.2375626, 0.2532516, 0.2869616, 0.3619256, 0.5256326, 0.8956126, 1.842523", \
                            "0.2578183, 0.2734973, 0.3072573, 0.3820813, 0.5459983, 0.9141283, 1.866438", \
                            "0.3041508, 0.3198098, 0.3534898, 0.4282438, 0.5922808, 0.9611308, 1.908141", \
                            "0.3923342, 0.4090332, 0.4443832, 0.5211072, 0.6860442, 1.055404, 2.002914", \
                            "0.512, 0.531339, 0.570739, 0.652713, 0.82267, 1.19469, 2.1443");
                }
                rise_transition ("delay_template") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481");
                    values ("0.0499374, 0.0624681, 0.0940019, 0.177907, 0.361804, 0.843079, 2.15594", \
                            "0.0496749, 0.0625338, 0.0942832, 0.177869, 0.361955, 0.84359, 2.15556", \
                            "0.0497789, 0.062672, 0.094037, 0.178014, 0.361758, 0.843591, 2.15506", \
                            "0.0497992, 0.0627581, 0.0943241, 0.17802, 0.36189, 0.843495, 2.15452", \
                            "0.0499613, 0.062687, 0.0940906, 0.17808, 0.361557, 0.843663, 2.15503", \
                            "0.0538237, 0.0673443, 0.0987301, 0.181866, 0.363656, 0.843956, 2.15597", \
                            "0.0647129, 0.0784899, 0.109952, 0.192806, 0.371216, 0.846923, 2.15472");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481");
                    values ("0.4473367, 0.4682057, 0.5109357, 0.5906397, 0.7179867, 0.9338567, 1.385867", \
                            "0.4542112, 0.4750102, 0.5167502, 0.5964442, 0.7238212, 0.9404812, 1.394091", \
                            "0.4667226, 0.4876616, 0.5299816, 0.6088656, 0.7342926, 0.9512126, 1.402923", \
                            "0.4921183, 0.5130573, 0.5552873, 0.6347213, 0.7620083, 0.9726283, 1.427338", \
                            "0.5501408, 0.5710798, 0.6133298, 0.6927538, 0.8200908, 1.036031, 1.484541", \
                            "0.6878442, 0.7087432, 0.7509832, 0.8302772, 0.9577342, 1.174604, 1.625914", \
                            "0.98496, 1.007829, 1.053639, 1.138213, 1.26924, 1.48689, 1.9354");
                }
                fall_transition ("delay_template") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481");
                    values ("0.0749675, 0.0882856, 0.117272, 0.168383, 0.248239, 0.433464, 0.951842", \
                            "0.0747892, 0.088497, 0.117187, 0.168033, 0.248431, 0.435164, 0.948028", \
                            "0.0748684, 0.0884649, 0.117082, 0.168467, 0.248418, 0.435366, 0.949928", \
                            "0.0749078, 0.088501, 0.117276, 0.168446, 0.248425, 0.43428, 0.950072", \
                            "0.0749578, 0.0883551, 0.117112, 0.168445, 0.248292, 0.434228, 0.948519", \
                            "0.074913, 0.0882999, 0.11709, 0.168489, 0.248552, 0.435441, 0.948139", \
                            "0.0845608, 0.0989348, 0.128693, 0.17922, 0.255457, 0.435789, 0.953484");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_sense : positive_unate;
                timing_type : clear;
                cell_rise ("delay_template") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481");
                    values ("0.2302767, 0.2460057, 0.2798957, 0.3546397, 0.5190967, 0.8892567, 1.836667", \
                            "0.2351212, 0.2508702, 0.2844302, 0.3588842, 0.5232312, 0.8926812, 1.839991", \
                            "0.2455526, 0.2612816, 0.2950716, 0.3698656, 0.5325926, 0.9030126, 1.850323", \
                            "0.2638683, 0.2795573, 0.3133273, 0.3882913, 0.5528983, 0.9212283, 1.875438", \
                            "0.2995308, 0.3151998, 0.3489598, 0.4238438, 0.5883108, 0.9585308, 1.913541", \
                            "0.3649942, 0.3816532, 0.4170332, 0.4939272, 0.6592442, 1.030004, 1.978514", \
                            "0.45821, 0.477089, 0.516209, 0.598313, 0.76899, 1.14159, 2.0943");
                }
                rise_transition ("delay_template") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481");
                    values ("0.0495036, 0.0626363, 0.094362, 0.178073, 0.36175, 0.842545, 2.15446", \
                            "0.0499577, 0.0626709, 0.0941211, 0.178069, 0.361893, 0.843552, 2.15579", \
                            "0.0494746, 0.0627485, 0.0942308, 0.178118, 0.361675, 0.843608, 2.15502", \
                            "0.0497818, 0.0625375, 0.0941612, 0.178133, 0.361822, 0.843346, 2.15512", \
                            "0.0495148, 0.0627518, 0.0943962, 0.178065, 0.361798, 0.843681, 2.15534", \
                            "0.0537158, 0.0664917, 0.0985587, 0.181576, 0.363474, 0.84272, 2.1551", \
                            "0.0619065, 0.0762338, 0.108447, 0.192497, 0.371292, 0.846443, 2.15598");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481");
                    values ("0.2462467, 0.2602162, 0.2896212, 0.3457582, 0.4412617, 0.6247917, 1.061917", \
                            "0.2524112, 0.2662307, 0.2947057, 0.3503627, 0.4458962, 0.6290962, 1.066641", \
                            "0.2666226, 0.2805521, 0.3091771, 0.3643841, 0.4583776, 0.6407276, 1.071473", \
                            "0.2999483, 0.3139378, 0.3425928, 0.3981798, 0.4926933, 0.6726533, 1.101588", \
                            "0.3782008, 0.3920903, 0.4207753, 0.4763423, 0.5715158, 0.7551258, 1.176991", \
                            "0.5598542, 0.5737937, 0.6024687, 0.6578157, 0.7530092, 0.9358592, 1.356364", \
                            "0.90325, 0.9220895, 0.9593645, 1.026481, 1.131475, 1.320915, 1.75415");
                }
                fall_transition ("delay_template") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481");
                    values ("0.04667, 0.0560176, 0.0771717, 0.117715, 0.193277, 0.385305, 0.924101", \
                            "0.0466208, 0.0559697, 0.0768085, 0.117482, 0.193481, 0.384932, 0.920763", \
                            "0.0466301, 0.0559191, 0.0767997, 0.117476, 0.192625, 0.385442, 0.923414", \
                            "0.0466851, 0.0560422, 0.0769881, 0.11722, 0.192156, 0.3851, 0.923869", \
                            "0.0465506, 0.0559174, 0.0767892, 0.117332, 0.193513, 0.385446, 0.92167", \
                            "0.0477315, 0.0566333, 0.0775454, 0.118061, 0.193362, 0.384934, 0.925821", \
                            "0.0683959, 0.0794012, 0.102244, 0.141171, 0.208766, 0.393638, 0.927649");
                }
            }
        }
    }
}
