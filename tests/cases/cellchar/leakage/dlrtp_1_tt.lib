/* the leakage groups of ifk_ll__dlrtp_1 as cellchar wrote them at tt_025C_1v80 */
library ("ifk_ll__tt_025C_1v80") {
    technology ("cmos");
    delay_model : "table_lookup";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    nom_process : 1;
    nom_temperature : 25;
    nom_voltage : 1.8;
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
    }
}
