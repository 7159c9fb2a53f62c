library (case_tt) {
    delay_model : table_lookup;
    time_unit : "1ns";
    capacitive_load_unit (1, pf);

    lu_table_template (delay_3x3) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.1, 1.0");
        index_2 ("0.0005, 0.001, 0.004");
    }
    /* the load comes first in this one */
    lu_table_template (delay_load_first) {
        variable_1 : total_output_net_capacitance;
        variable_2 : input_net_transition;
        index_1 ("0.0005, 0.001, 0.004");
        index_2 ("0.01, 0.1, 1.0");
    }
    lu_table_template (constraint_2x2) {
        variable_1 : related_pin_transition;
        variable_2 : constrained_pin_transition;
        index_1 ("0.01, 0.5");
        index_2 ("0.01, 0.5");
    }
    lu_table_template (pulse_2) {
        variable_1 : related_pin_transition;
        index_1 ("0.01, 0.5");
    }

    cell (case_dlrtp) {
        latch (IQ, IQ_N) {
            clear : "!RESET_B";
            data_in : "D";
            enable : "GATE";
        }
        pin (D) {
            direction : input;
            capacitance : 0.0018;
            timing () {
                related_pin : "GATE";
                timing_type : setup_falling;
                rise_constraint (constraint_2x2) {
                    values ("0.2217266, 0.3053366", "0.3362611, 0.4100000");
                }
                fall_constraint (constraint_2x2) {
                    values ("0.0386211, 0.1991354", "0.3692201, 0.4000000");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_type : hold_falling;
                rise_constraint (constraint_2x2) {
                    values ("-0.2091816, -0.2940124", "-0.3249368, -0.3500000");
                }
                fall_constraint (constraint_2x2) {
                    values ("-0.0260762, -0.1878112", "-0.3591165, -0.3700000");
                }
            }
        }
        pin (GATE) {
            direction : input;
            clock : true;
            capacitance : 0.0018;
            timing () {
                related_pin : "GATE";
                timing_type : min_pulse_width;
                rise_constraint (pulse_2) {
                    values ("0.1818682, 0.8333333");
                }
            }
        }
        pin (RESET_B) {
            direction : input;
            capacitance : 0.0024;
            timing () {
                related_pin : "GATE";
                timing_type : recovery_falling;
                rise_constraint (constraint_2x2) {
                    values ("-0.0382832, 0.0148092", "0.0042298, 0.0100000");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_type : removal_falling;
                rise_constraint (constraint_2x2) {
                    values ("0.0520488, 0.0001771", "0.0095358, 0.0090000");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_type : min_pulse_width;
                fall_constraint (pulse_2) {
                    values ("0.1093665, 0.8333333");
                }
            }
        }
        pin (Q) {
            direction : output;
            function : "IQ";
            timing () {
                related_pin : "D";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise (delay_3x3) {
                    values ("0.3280582, 0.3357398, 0.3526594", \
                            "0.3910958, 0.4864164, 0.5314283", \
                            "1.1000000, 1.2000000, 1.3743807");
                }
                cell_fall (delay_3x3) {
                    values ("0.2059938, 0.2114576, 0.2228863", \
                            "0.2459647, 0.2959996, 0.3191275", \
                            "0.6000000, 0.7000000, 0.7398180");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_sense : non_unate;
                timing_type : rising_edge;
                cell_rise (delay_3x3) {
                    values ("0.2880133, 0.2958067, 0.3129016", \
                            "0.3514175, 0.4467258, 0.4923842", \
                            "1.0000000, 1.1000000, 1.3328452");
                }
                cell_fall (delay_3x3) {
                    values ("0.2517718, 0.2573070, 0.2687941", \
                            "0.2920043, 0.3420734, 0.3651640", \
                            "0.7000000, 0.7500000, 0.7861600");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_sense : positive_unate;
                timing_type : clear;
                cell_fall (delay_3x3) {
                    values ("0.0879041, 0.0935910, 0.1054650", \
                            "0.1294876, 0.1826043, 0.2062859", \
                            "0.5000000, 0.6000000, 0.6256982");
                }
            }
        }
    }

    cell (case_dlclkp) {
        clock_gating_integrated_cell : latch_posedge;
        pin (CLK) {
            direction : input;
            clock : true;
            capacitance : 0.0017;
            timing () {
                related_pin : "CLK";
                timing_type : min_pulse_width;
                fall_constraint (pulse_2) {
                    values ("0.1521000, 0.7000000");
                }
            }
        }
        pin (GATE) {
            direction : input;
            capacitance : 0.0017;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint (constraint_2x2) {
                    values ("0.0820000, 0.1400000", "0.2000000, 0.2600000");
                }
                fall_constraint (constraint_2x2) {
                    values ("0.1130000, 0.1700000", "0.2300000, 0.2900000");
                }
            }
        }
        pin (GCLK) {
            direction : output;
            state_function : "CLK*M0";
            timing () {
                related_pin : "CLK";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise (delay_load_first) {
                    values ("0.1100000, 0.1200000, 0.1300000", \
                            "0.1400000, 0.1500000, 0.1600000", \
                            "0.1700000, 0.1812345, 0.1900000");
                }
                cell_fall (delay_load_first) {
                    values ("0.1000000, 0.1050000, 0.1100000", \
                            "0.1150000, 0.1200000, 0.1250000", \
                            "0.1300000, 0.1356789, 0.1400000");
                }
            }
        }
        pin (M0) {
            direction : internal;
        }
    }

    cell (case_buf) {
        pin (A) {
            direction : input;
            capacitance : 0.0015;
        }
        pin (X) {
            direction : output;
            function : "A";
            timing () {
                related_pin : "A";
                cell_rise (scalar) {
                    values ("0.0500000");
                }
                cell_fall (scalar) {
                    values ("0.0400000");
                }
            }
        }
    }
}
