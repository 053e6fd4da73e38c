library (query_ps_ff) {
  time_unit : "1ps" ;
  capacitive_load_unit (1, ff) ;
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
          index_1 ("43, 200, 400") ;
          index_2 ("10, 32.3, 53.9") ;
          values ("20, 31, 60", "27, 40, 71", "41, 58, 95") ;
        }
        rise_transition (t) {
          index_1 ("43, 200, 400") ;
          index_2 ("10, 32.3, 53.9") ;
          values ("12, 25, 61", "18, 30, 66", "30, 41, 78") ;
        }
        cell_fall (t) {
          index_1 ("43, 200, 400") ;
          index_2 ("10, 32.3, 53.9") ;
          values ("17, 26, 52", "24, 34, 61", "36, 50, 83") ;
        }
        fall_transition (t) {
          index_1 ("43, 200, 400") ;
          index_2 ("10, 32.3, 53.9") ;
          values ("10, 20, 49", "15, 26, 54", "26, 36, 66") ;
        }
      }
    }
  }
}
