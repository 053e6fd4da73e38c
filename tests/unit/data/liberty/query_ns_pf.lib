library (query_ns_pf) {
  time_unit : "1ns" ;
  capacitive_load_unit (1, pf) ;
  lu_table_template (t) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
  }
  cell (sky130_fd_sc_hd__q1) {
    pin (A) { direction : input ; }
    pin (B) { direction : input ; }
    pin (Y) {
      direction : output ;
      function : "(!A&!B)" ;
      timing () {
        related_pin : "A" ;
        when : "!B" ;
        cell_rise (t) {
          index_1 ("0.043, 0.2, 0.4") ;
          index_2 ("0.01, 0.0323, 0.0539") ;
          values ("0.020, 0.031, 0.060", "0.027, 0.040, 0.071", "0.041, 0.058, 0.095") ;
        }
        rise_transition (t) {
          index_1 ("0.043, 0.2, 0.4") ;
          index_2 ("0.01, 0.0323, 0.0539") ;
          values ("0.012, 0.025, 0.061", "0.018, 0.030, 0.066", "0.030, 0.041, 0.078") ;
        }
        cell_fall (t) {
          index_1 ("0.043, 0.2, 0.4") ;
          index_2 ("0.01, 0.0323, 0.0539") ;
          values ("0.017, 0.026, 0.052", "0.024, 0.034, 0.061", "0.036, 0.050, 0.083") ;
        }
        fall_transition (t) {
          index_1 ("0.043, 0.2, 0.4") ;
          index_2 ("0.01, 0.0323, 0.0539") ;
          values ("0.010, 0.020, 0.049", "0.015, 0.026, 0.054", "0.026, 0.036, 0.066") ;
        }
      }
    }
  }
}
