/* A hand-written library for the Liberty reader's tests.
   It uses each construct of the grammar once or more. */
library ("small_lib") {
    define(def_sim_opt,library,string);
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    capacitive_load_unit(1.0000000000, "pf");
    voltage_map("VPWR", 1.8);
    voltage_map("VSS", 0.0);
    default_wire_load_mode : top;   // a bare word
    nom_voltage \
        : 1.8 ;
    operating_conditions ("tt") {
        voltage : 1.8;
        temperature : 25.0;
    }
    lu_table_template ("del_1_2_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2");
        index_2("1, 2, 3");
    }
    cell ("inv_1") {
        area : 3.75;
        pin ("A") {
            direction : "input";
            capacitance : 0.0023;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_rise ("del_1_2_3") {
                    index_1("0.01, 1.5");
                    index_2("0.0005, 0.01, 0.1");
                    values("0.02, 0.05, 0.31", \
                        "0.40, 0.44, 0.70");
                }
            }
        }
    }
}
