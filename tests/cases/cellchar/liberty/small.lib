/* constructs found in the kit files */
library ("small_lib") {
    technology (cmos);
    delay_model : table_lookup;
    time_unit : "1ns";
    capacitive_load_unit (1, pf);
    revision : 1.0
    comment : "a string with : ; , { } ( ) /* inside";
    define (sim_opt, timing, string);
    lu_table_template (del_2_3) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.5");
        index_2 ("0.0005, 0.0034, \
0.1575");
    }
    cell (small_inv) {
        area : 3.7536;   /* square microns */
        pin (A) {
            direction : input;
            capacitance : 0.0024;
        }
        pin ("Y") {
            direction : output;
            function : "!A";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                cell_rise (del_2_3) {
                    values ("0.0210, 0.0305, 0.1650", \
                            "0.0480, 0.0620, 0.2100");
                }
                cell_fall (del_2_3) {
                    values ("0.0180, 0.0260, 0.1100", "0.0410, 0.0540, 0.1500");
                }
            }
        }
    }
    cell (small_bus) {
        bus (data) {
            bus_type : bus4;
            pin (data[3:0]) { direction : input; }
        }
    }
}
