/* ifk_ll__ss_100C_1v60, written by cellchar from the extracted netlists */
library ("ifk_ll__ss_100C_1v60") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, "pf");
    nom_process : 1;
    nom_temperature : 100;
    nom_voltage : 1.6;
    operating_conditions ("ss_100C_1v60") {
        process : 1;
        temperature : 100;
        voltage : 1.6;
    }
    default_operating_conditions : "ss_100C_1v60";
    input_threshold_pct_rise : 50;
    output_threshold_pct_rise : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_upper_threshold_pct_rise : 80;
    input_threshold_pct_fall : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    default_max_transition : 5;
    default_cell_leakage_power : 0;
    default_fanout_load : 1;
    default_inout_pin_cap : 0;
    default_input_pin_cap : 0;
    default_output_pin_cap : 0;
    voltage_map ("VPWR", 1.6);
    voltage_map ("VGND", 0);
    voltage_map ("VPB", 1.6);
    voltage_map ("VNB", 0);
    lu_table_template ("delay_template") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
        index_2 ("0.0005, 0.00147788, 0.00436826, 0.0129115, 0.0381633, 0.112802, 0.333415");
    }
    lu_table_template ("constraint_template") {
        variable_1 : related_pin_transition;
        variable_2 : constrained_pin_transition;
        index_1 ("0.01, 2.5, 5");
        index_2 ("0.01, 2.5, 5");
    }
    lu_table_template ("pulse_template") {
        variable_1 : related_pin_transition;
        index_1 ("0.01, 2.5, 5");
    }
    power_lut_template ("output_power_template") {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
        index_2 ("0.0005, 0.00147788, 0.00436826, 0.0129115, 0.0381633, 0.112802, 0.333415");
    }
    power_lut_template ("input_power_template") {
        variable_1 : input_transition_time;
        index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
    }
    cell ("ifk_ll__dlrtp_1") {
        area : 17.5168;
        cell_leakage_power : 0.01122604;
        leakage_power () {
            value : 0.01026682;
            when : "RESET_B&!D&!GATE&!Q";
        }
        leakage_power () {
            value : 0.0102753;
            when : "RESET_B&D&!GATE&!Q";
        }
        leakage_power () {
            value : 0.01218446;
            when : "RESET_B&!D&!GATE&Q";
        }
        leakage_power () {
            value : 0.0121776;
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
            capacitance : 0.001563458;
            rise_capacitance : 0.001582676;
            fall_capacitance : 0.001544239;
            max_transition : 5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("input_power_template") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    values ("-0.001703218, -0.001734512, -0.001773858, -0.001785744, -0.001790007, -0.001789709, -0.001781449");
                }
                fall_power ("input_power_template") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    values ("0.001732326, 0.00175076, 0.001795662, 0.001802744, 0.001808657, 0.001814667, 0.001827127");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_type : setup_falling;
                rise_constraint ("constraint_template") {
                    index_1 ("0.01, 2.5, 5");
                    index_2 ("0.01, 2.5, 5");
                    values ("0.368, 1.008, 1.36", \
                            "2.032, 2, 2.032", \
                            "3.792, 3.184, 3.088");
                }
                fall_constraint ("constraint_template") {
                    index_1 ("0.01, 2.5, 5");
                    index_2 ("0.01, 2.5, 5");
                    values ("0.768, 1.824, 2.688", \
                            "0.132, 1.12, 1.952", \
                            "-0.108, 0.724, 1.524");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_type : hold_falling;
                rise_constraint ("constraint_template") {
                    index_1 ("0.01, 2.5, 5");
                    index_2 ("0.01, 2.5, 5");
                    values ("-0.28, -0.856, -1.112", \
                            "-0.952, -1.304, -1.528", \
                            "-1.24, -1.592, -1.752");
                }
                fall_constraint ("constraint_template") {
                    index_1 ("0.01, 2.5, 5");
                    index_2 ("0.01, 2.5, 5");
                    values ("-0.592, -1.584, -2.384", \
                            "0.0135, -0.912, -1.648", \
                            "0.3815, -0.5465, -1.2505");
                }
            }
        }
        pin ("GATE") {
            direction : input;
            clock : true;
            capacitance : 0.003664062;
            rise_capacitance : 0.003680138;
            fall_capacitance : 0.003647987;
            max_transition : 5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("input_power_template") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    values ("-0.0003802451, -0.0004508078, -0.0005596713, -0.0006863342, -0.0007617306, -0.000562762, 0.0003727769");
                }
                fall_power ("input_power_template") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    values ("0.009139563, 0.009114029, 0.008989065, 0.008869761, 0.008872457, 0.009106794, 0.00998198");
                }
            }
            timing () {
                related_pin : "GATE";
                related_output_pin : "Q";
                timing_type : min_pulse_width;
                rise_constraint ("pulse_template") {
                    index_1 ("0.01, 2.5, 5");
                    values ("0.756, 1.444, 1.732");
                }
            }
        }
        pin ("RESET_B") {
            direction : input;
            clock : false;
            capacitance : 0.001532214;
            rise_capacitance : 0.001534569;
            fall_capacitance : 0.001529858;
            max_transition : 5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("input_power_template") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    values ("-0.001685193, -0.001721504, -0.001727762, -0.001726236, -0.001711781, -0.001666961, -0.001539707");
                }
                fall_power ("input_power_template") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    values ("0.001787439, 0.001820608, 0.001810518, 0.001792892, 0.001794491, 0.001830255, 0.001951157");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_type : recovery_falling;
                rise_constraint ("constraint_template") {
                    index_1 ("0.01, 2.5, 5");
                    index_2 ("0.01, 2.5, 5");
                    values ("0.384, 0.96, 1.248", \
                            "2.048, 2.144, 2.24", \
                            "3.808, 3.584, 3.488");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_type : removal_falling;
                rise_constraint ("constraint_template") {
                    index_1 ("0.01, 2.5, 5");
                    index_2 ("0.01, 2.5, 5");
                    values ("-0.288, -0.8, -1.056", \
                            "-0.928, -1.376, -1.6", \
                            "-1.216, -1.632, -1.856");
                }
            }
            timing () {
                related_pin : "RESET_B";
                related_output_pin : "Q";
                timing_type : min_pulse_width;
                fall_constraint ("pulse_template") {
                    index_1 ("0.01, 2.5, 5");
                    values ("0.436, 2.708, 4.084");
                }
            }
        }
        pin ("Q") {
            direction : output;
            function : "IQ";
            max_capacitance : 0.333415;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                related_pin : "GATE";
                rise_power ("output_power_template") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    index_2 ("0.0005, 0.00147788, 0.00436826, 0.0129115, 0.0381633, 0.112802, 0.333415");
                    values ("0.01683419, 0.0166237, 0.01687928, 0.01693231, 0.0178766, 0.01636671, 0.009728702", \
                            "0.01656737, 0.01648495, 0.01671814, 0.01679954, 0.01771631, 0.01627147, 0.009192298", \
                            "0.01635683, 0.01632495, 0.01651563, 0.01659746, 0.01735116, 0.01530008, 0.009240039", \
                            "0.01612899, 0.01610456, 0.01632497, 0.0165196, 0.01716134, 0.0159624, 0.009550739", \
                            "0.01578875, 0.01575648, 0.01599957, 0.0160848, 0.01661812, 0.01502402, 0.008408786", \
                            "0.01562492, 0.0155404, 0.01584912, 0.01585142, 0.01646651, 0.0145406, 0.005984989", \
                            "0.01646887, 0.0162566, 0.01680323, 0.0166321, 0.01753794, 0.01442167, 0.009026298");
                }
                fall_power ("output_power_template") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    index_2 ("0.0005, 0.00147788, 0.00436826, 0.0129115, 0.0381633, 0.112802, 0.333415");
                    values ("0.01901012, 0.01850212, 0.01907233, 0.01911088, 0.01966862, 0.02065348, 0.02604078", \
                            "0.01884736, 0.01846135, 0.0190022, 0.0190503, 0.01964363, 0.0205472, 0.02440467", \
                            "0.01870816, 0.01836465, 0.01889485, 0.01894168, 0.01924483, 0.02049565, 0.02458374", \
                            "0.0185235, 0.01815041, 0.01873894, 0.01885774, 0.01911888, 0.02034801, 0.02491793", \
                            "0.01829674, 0.01781315, 0.01851189, 0.01849578, 0.01858877, 0.02046373, 0.02400208", \
                            "0.01817524, 0.01738989, 0.01845888, 0.01832327, 0.01848084, 0.02069397, 0.02436596", \
                            "0.01816572, 0.0165411, 0.01869764, 0.01830084, 0.0184108, 0.02193924, 0.02637706");
                }
            }
            internal_power () {
                related_pin : "D";
                rise_power ("output_power_template") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    index_2 ("0.0005, 0.00147788, 0.00436826, 0.0129115, 0.0381633, 0.112802, 0.333415");
                    values ("0.01384257, 0.01435128, 0.01521212, 0.01637434, 0.02033781, 0.004421414, -0.006744682", \
                            "0.01379407, 0.01428781, 0.01506595, 0.01623004, 0.02032193, 0.00500277, -0.007530646", \
                            "0.01369994, 0.01421518, 0.01496317, 0.01612258, 0.02034509, 0.004275214, -0.006991718", \
                            "0.01351456, 0.01406868, 0.01486663, 0.01606544, 0.02063306, 0.004879346, -0.007490296", \
                            "0.01289027, 0.01357475, 0.01452196, 0.01591507, 0.02103638, 0.003071834, -0.00795101", \
                            "0.01093586, 0.01202127, 0.01349026, 0.01557834, 0.02262242, 1.421717e-05, -0.01144745", \
                            "0.005553461, 0.007844633, 0.01093603, 0.01515081, 0.02767332, -0.007949292, -0.01387542");
                }
                fall_power ("output_power_template") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    index_2 ("0.0005, 0.00147788, 0.00436826, 0.0129115, 0.0381633, 0.112802, 0.333415");
                    values ("0.02159905, 0.02120533, 0.0220863, 0.0220672, 0.02162663, 0.020047, -0.01549511", \
                            "0.02160314, 0.02121572, 0.02214344, 0.02213605, 0.02161251, 0.02005738, -0.01524193", \
                            "0.02155385, 0.02113126, 0.02213785, 0.02213128, 0.02153809, 0.01998193, -0.01570659", \
                            "0.02146695, 0.02099578, 0.02208591, 0.02203254, 0.02135745, 0.01992457, -0.01581182", \
                            "0.02133952, 0.02071577, 0.02204783, 0.02188141, 0.02107209, 0.01981468, -0.0175599", \
                            "0.02111049, 0.02007633, 0.02211813, 0.02167718, 0.02038258, 0.01882396, -0.01974868", \
                            "0.02072404, 0.018556, 0.02266112, 0.02155795, 0.01901116, 0.01715597, -0.02975264");
                }
            }
            internal_power () {
                related_pin : "RESET_B";
                rise_power ("output_power_template") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    index_2 ("0.0005, 0.00147788, 0.00436826, 0.0129115, 0.0381633, 0.112802, 0.333415");
                    values ("0.01618176, 0.0158181, 0.01601677, 0.01642641, 0.01799984, 0.01171593, 0.03454541", \
                            "0.01615621, 0.01577641, 0.01587341, 0.01631441, 0.01801957, 0.0122209, 0.03498743", \
                            "0.01612123, 0.01573185, 0.01579715, 0.01621674, 0.01796323, 0.01168445, 0.0352987", \
                            "0.01608563, 0.0156364, 0.01568112, 0.01612201, 0.01804307, 0.01256047, 0.03514293", \
                            "0.01598285, 0.01539376, 0.01542923, 0.01591979, 0.01807499, 0.01135664, 0.03629686", \
                            "0.01588929, 0.01490459, 0.01489889, 0.01558819, 0.01857621, 0.009925096, 0.03766575", \
                            "0.0161351, 0.01404994, 0.0139575, 0.01521405, 0.02035376, 0.007671482, 0.04656311");
                }
                fall_power ("output_power_template") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    index_2 ("0.0005, 0.00147788, 0.00436826, 0.0129115, 0.0381633, 0.112802, 0.333415");
                    values ("0.02251336, 0.02253564, 0.02261563, 0.02281684, 0.02255513, 0.02489514, 0.03096995", \
                            "0.02247061, 0.02247928, 0.02253936, 0.02276718, 0.02251924, 0.02553129, 0.02978928", \
                            "0.02238307, 0.02237883, 0.02244182, 0.02267552, 0.0224007, 0.02482341, 0.03101454", \
                            "0.02227379, 0.02226673, 0.02232194, 0.0225665, 0.02231328, 0.02553497, 0.03014183", \
                            "0.02213444, 0.02210563, 0.02213645, 0.0223742, 0.02203776, 0.02523947, 0.0318322", \
                            "0.02196063, 0.02186317, 0.02179784, 0.02201461, 0.02149091, 0.02525841, 0.03213209", \
                            "0.0223107, 0.02204227, 0.02176907, 0.02198242, 0.0208357, 0.02678801, 0.03407708");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_sense : non_unate;
                timing_type : rising_edge;
                cell_rise ("delay_template") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    index_2 ("0.0005, 0.00147788, 0.00436826, 0.0129115, 0.0381633, 0.112802, 0.333415");
                    values ("0.3585667, 0.3887347, 0.4592577, 0.6257517, 1.027972, 2.111367, 5.302417", \
                            "0.3645728, 0.3945307, 0.4644837, 0.6304477, 1.032828, 2.116323, 5.305773", \
                            "0.3831383, 0.4132062, 0.4833992, 0.6494532, 1.049963, 2.131858, 5.321208", \
                            "0.4376808, 0.4677988, 0.5380318, 0.7046058, 1.106066, 2.186561, 5.372411", \
                            "0.5917925, 0.6218305, 0.6919035, 0.8583875, 1.260238, 2.343133, 5.519082", \
                            "0.892065, 0.927023, 1.004816, 1.1803, 1.58883, 2.673825, 5.876875", \
                            "1.290033, 1.340951, 1.446994, 1.653808, 2.080538, 3.170433, 6.364583");
                }
                rise_transition ("delay_template") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    index_2 ("0.0005, 0.00147788, 0.00436826, 0.0129115, 0.0381633, 0.112802, 0.333415");
                    values ("0.082634, 0.106356, 0.169979, 0.350474, 0.822416, 2.27457, 6.65671", \
                            "0.0825388, 0.10625, 0.169989, 0.35065, 0.822116, 2.2753, 6.65634", \
                            "0.0826557, 0.106201, 0.170156, 0.350426, 0.821693, 2.27462, 6.65372", \
                            "0.082439, 0.106394, 0.170032, 0.350843, 0.822366, 2.27409, 6.65619", \
                            "0.083156, 0.106749, 0.17032, 0.351109, 0.822064, 2.27526, 6.65421", \
                            "0.102682, 0.126033, 0.18869, 0.366421, 0.82937, 2.2757, 6.65359", \
                            "0.15717, 0.186136, 0.250816, 0.417168, 0.852913, 2.28573, 6.66048");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    index_2 ("0.0005, 0.00147788, 0.00436826, 0.0129115, 0.0381633, 0.112802, 0.333415");
                    values ("0.8163167, 0.8567247, 0.9446277, 1.100222, 1.374272, 1.954167, 3.492117", \
                            "0.8264127, 0.8666307, 0.9541838, 1.110268, 1.384328, 1.963223, 3.483773", \
                            "0.8507483, 0.8909962, 0.9791992, 1.137293, 1.409263, 1.984858, 3.500408", \
                            "0.9046608, 0.9449288, 1.033422, 1.194236, 1.471566, 2.045861, 3.557911", \
                            "0.9936625, 1.03399, 1.122563, 1.284897, 1.562438, 2.135833, 3.644182", \
                            "1.119875, 1.159483, 1.247086, 1.4099, 1.68763, 2.269125, 3.744675", \
                            "1.228233, 1.267851, 1.355294, 1.518808, 1.796238, 2.375633, 3.910883");
                }
                fall_transition ("delay_template") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    index_2 ("0.0005, 0.00147788, 0.00436826, 0.0129115, 0.0381633, 0.112802, 0.333415");
                    values ("0.12399, 0.149128, 0.19991, 0.288497, 0.500849, 1.12263, 3.08059", \
                            "0.123993, 0.149224, 0.20149, 0.290485, 0.501152, 1.12251, 3.07485", \
                            "0.123962, 0.149255, 0.20321, 0.293065, 0.502875, 1.12138, 3.08015", \
                            "0.123836, 0.149385, 0.2049, 0.295941, 0.504199, 1.12376, 3.08145", \
                            "0.123886, 0.149372, 0.20581, 0.298118, 0.504699, 1.12386, 3.08136", \
                            "0.120688, 0.146301, 0.204215, 0.298236, 0.506128, 1.12539, 3.07599", \
                            "0.120478, 0.145944, 0.204262, 0.299446, 0.505607, 1.12384, 3.08101");
                }
            }
            timing () {
                related_pin : "D";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("delay_template") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    index_2 ("0.0005, 0.00147788, 0.00436826, 0.0129115, 0.0381633, 0.112802, 0.333415");
                    values ("0.3901367, 0.4216287, 0.4951707, 0.6717267, 1.080977, 2.165267, 5.355367", \
                            "0.3973928, 0.4286547, 0.5014668, 0.6772527, 1.086383, 2.171523, 5.361223", \
                            "0.4164283, 0.4476803, 0.5205122, 0.6968283, 1.103708, 2.188758, 5.377258", \
                            "0.4666608, 0.4976728, 0.5700048, 0.7455008, 1.154051, 2.234661, 5.427561", \
                            "0.6046725, 0.6352645, 0.7065765, 0.8806725, 1.288783, 2.372332, 5.549632", \
                            "0.899555, 0.933747, 1.010969, 1.192255, 1.605395, 2.691025, 5.889625", \
                            "1.342893, 1.389075, 1.486707, 1.693683, 2.126403, 3.216633, 6.410233");
                }
                rise_transition ("delay_template") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    index_2 ("0.0005, 0.00147788, 0.00436826, 0.0129115, 0.0381633, 0.112802, 0.333415");
                    values ("0.0826181, 0.106198, 0.170776, 0.361044, 0.826955, 2.27541, 6.65475", \
                            "0.0823698, 0.106199, 0.170724, 0.360948, 0.826239, 2.27492, 6.65706", \
                            "0.0826207, 0.106159, 0.170522, 0.360946, 0.826327, 2.27526, 6.65478", \
                            "0.0822935, 0.106113, 0.170624, 0.360805, 0.826926, 2.2754, 6.6574", \
                            "0.0828575, 0.106736, 0.170801, 0.361064, 0.826965, 2.27499, 6.65463", \
                            "0.0971422, 0.121505, 0.185787, 0.374183, 0.832554, 2.27579, 6.65412", \
                            "0.138849, 0.166215, 0.232046, 0.417456, 0.855875, 2.28147, 6.65843");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    index_2 ("0.0005, 0.00147788, 0.00436826, 0.0129115, 0.0381633, 0.112802, 0.333415");
                    values ("0.8193267, 0.8595787, 0.9488707, 1.124977, 1.419527, 2.003667, 3.519167", \
                            "0.8298128, 0.8700647, 0.9580168, 1.133683, 1.428313, 2.012823, 3.511623", \
                            "0.8543483, 0.8946402, 0.9829122, 1.158388, 1.449458, 2.035758, 3.549058", \
                            "0.9137208, 0.9540128, 1.042475, 1.218381, 1.512941, 2.086861, 3.600461", \
                            "1.076612, 1.116914, 1.205326, 1.381263, 1.675903, 2.261532, 3.740532", \
                            "1.543705, 1.584157, 1.672659, 1.848285, 2.142995, 2.729125, 4.238525", \
                            "2.637133, 2.688745, 2.799707, 3.010083, 3.335203, 3.943533, 5.474033");
                }
                fall_transition ("delay_template") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    index_2 ("0.0005, 0.00147788, 0.00436826, 0.0129115, 0.0381633, 0.112802, 0.333415");
                    values ("0.123583, 0.148939, 0.210281, 0.321852, 0.525638, 1.13135, 3.07835", \
                            "0.123688, 0.148807, 0.210352, 0.321829, 0.524764, 1.12829, 3.0828", \
                            "0.123577, 0.148984, 0.210279, 0.32212, 0.52564, 1.13132, 3.07635", \
                            "0.12359, 0.148899, 0.210263, 0.322235, 0.524992, 1.13082, 3.08291", \
                            "0.123679, 0.148885, 0.210315, 0.321975, 0.525875, 1.13046, 3.08148", \
                            "0.125586, 0.150494, 0.211269, 0.322836, 0.526099, 1.13046, 3.08236", \
                            "0.168155, 0.198543, 0.269232, 0.381844, 0.57054, 1.15433, 3.08409");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_sense : positive_unate;
                timing_type : clear;
                cell_rise ("delay_template") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    index_2 ("0.0005, 0.00147788, 0.00436826, 0.0129115, 0.0381633, 0.112802, 0.333415");
                    values ("0.4088867, 0.4391187, 0.5098207, 0.6829267, 1.091147, 2.176067, 5.369767", \
                            "0.4171527, 0.4471747, 0.5173667, 0.6897727, 1.097933, 2.183223, 5.376323", \
                            "0.4381183, 0.4682402, 0.5385622, 0.7115783, 1.116688, 2.202558, 5.394958", \
                            "0.4846908, 0.5148528, 0.5852648, 0.7585108, 1.167311, 2.245661, 5.447261", \
                            "0.5964625, 0.6266345, 0.6970265, 0.8701525, 1.278503, 2.364332, 5.551532", \
                            "0.834055, 0.867987, 0.944999, 1.126775, 1.540595, 2.627525, 5.825325", \
                            "1.223263, 1.267175, 1.361877, 1.567783, 2.002603, 3.094033, 6.293933");
                }
                rise_transition ("delay_template") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    index_2 ("0.0005, 0.00147788, 0.00436826, 0.0129115, 0.0381633, 0.112802, 0.333415");
                    values ("0.082628, 0.10633, 0.170767, 0.361028, 0.82675, 2.27543, 6.65738", \
                            "0.0825185, 0.106269, 0.170625, 0.361087, 0.826632, 2.27429, 6.65679", \
                            "0.0825789, 0.106207, 0.170772, 0.361012, 0.826952, 2.27542, 6.65447", \
                            "0.0825857, 0.106388, 0.170689, 0.361172, 0.826411, 2.27541, 6.65718", \
                            "0.0826297, 0.106625, 0.171013, 0.361146, 0.826587, 2.27512, 6.65471", \
                            "0.094981, 0.11999, 0.185554, 0.374644, 0.831961, 2.27479, 6.65512", \
                            "0.1291, 0.156731, 0.225055, 0.415107, 0.856281, 2.28008, 6.65807");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    index_2 ("0.0005, 0.00147788, 0.00436826, 0.0129115, 0.0381633, 0.112802, 0.333415");
                    values ("0.4371467, 0.4632927, 0.5239837, 0.6472817, 0.8752417, 1.406907, 2.937617", \
                            "0.4460327, 0.4721887, 0.5312297, 0.6539578, 0.8819778, 1.415243, 2.930073", \
                            "0.4714683, 0.4976342, 0.5570752, 0.6796133, 0.9043033, 1.436048, 2.963208", \
                            "0.5454008, 0.5716268, 0.6311478, 0.7541058, 0.9808758, 1.504861, 3.021111", \
                            "0.7577725, 0.7839785, 0.8434095, 0.9663175, 1.193997, 1.724782, 3.218082", \
                            "1.341285, 1.370401, 1.434372, 1.56058, 1.78973, 2.321725, 3.819875", \
                            "2.538843, 2.584819, 2.68354, 2.861578, 3.137568, 3.694933, 5.203783");
                }
                fall_transition ("delay_template") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
                    index_2 ("0.0005, 0.00147788, 0.00436826, 0.0129115, 0.0381633, 0.112802, 0.333415");
                    values ("0.0743751, 0.0921149, 0.138646, 0.228675, 0.430489, 1.06745, 3.06655", \
                            "0.0741262, 0.0922908, 0.138678, 0.228696, 0.429604, 1.06643, 3.0635", \
                            "0.0742987, 0.0923026, 0.138637, 0.228473, 0.430647, 1.0679, 3.06653", \
                            "0.0741698, 0.0922788, 0.138484, 0.228481, 0.430796, 1.06658, 3.06377", \
                            "0.0741106, 0.0922292, 0.138655, 0.228694, 0.42993, 1.06631, 3.06515", \
                            "0.0871211, 0.105002, 0.14931, 0.234348, 0.432383, 1.066, 3.06426", \
                            "0.148187, 0.174723, 0.23378, 0.321294, 0.494965, 1.09311, 3.06979");
                }
            }
        }
    }
}
