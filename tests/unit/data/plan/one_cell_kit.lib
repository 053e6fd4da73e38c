/* The kit's layout for one cell, cut down by hand. The grids and the table
   values are made up: only the structure follows the kit. */
library ("one_cell_kit") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit(1.0000000000, "pf");
    lu_table_template ("del_1_3_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    cell ("sky130_fd_sc_hd__lpflow_clkinvkapwr_2") {
        always_on : "true";
        pg_pin ("KAPWR") {
            pg_type : "backup_power";
            voltage_name : "KAPWR";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pin ("A") {
            clock : "false";
            direction : "input";
            related_ground_pin : "VGND";
            related_power_pin : "KAPWR";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            power_down_function : "(!KAPWR+VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "KAPWR";
            timing () {
                cell_fall ("del_1_3_3") {
                    index_1("0.0100000000, 0.0500000000, 0.2500000000");
                    index_2("0.0010000000, 0.0100000000, 0.1000000000");
                    values("0.0210000000, 0.0640000000, 0.4700000000", \
                           "0.0330000000, 0.0790000000, 0.4900000000", \
                           "0.0620000000, 0.1180000000, 0.5400000000");
                }
                cell_rise ("del_1_3_3") {
                    index_1("0.0100000000, 0.0500000000, 0.2500000000");
                    index_2("0.0010000000, 0.0100000000, 0.1000000000");
                    values("0.0180000000, 0.0560000000, 0.4100000000", \
                           "0.0290000000, 0.0700000000, 0.4300000000", \
                           "0.0570000000, 0.1060000000, 0.4800000000");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.0500000000, 0.2500000000");
                    index_2("0.0010000000, 0.0100000000, 0.1000000000");
                    values("0.0120000000, 0.0710000000, 0.6600000000", \
                           "0.0190000000, 0.0740000000, 0.6700000000", \
                           "0.0450000000, 0.0880000000, 0.6800000000");
                }
                related_pin : "A";
                rise_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.0500000000, 0.2500000000");
                    index_2("0.0010000000, 0.0100000000, 0.1000000000");
                    values("0.0110000000, 0.0650000000, 0.6100000000", \
                           "0.0170000000, 0.0680000000, 0.6200000000", \
                           "0.0420000000, 0.0810000000, 0.6300000000");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
