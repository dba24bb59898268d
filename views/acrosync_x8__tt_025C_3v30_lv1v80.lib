/* acrosync_x8 -- tt_025C_3v30_lv1v80
   8-lane 1.8 V -> 3.3 V synchroniser bank (8 x acrosync_hv__sync2_1, Q[i] = D[i] two
   rising CLK edges later), characterised with ngspice on the Magic-extracted macro (C to
   ground and coupling, cthresh 0), one session per corner (flow/macro/char.tcl); sky130A
   models, section 'tt'.  CLK and D[i] swing 0..VDDL (1.80 V), slew 0.15 ns (20-80 %).
   CLK->Q[i]: rising_edge, 1-D tables over the load, CLK at 50 % of VDDL to Q at 50 % of VPWR,
   transitions 20-80 %.  setup_rising / hold_rising of D[i]: the edge captures the intended
   value (seen at Q one edge later), searched over the 8 lanes (3 rounds of 8 points, 12 / 11 ps);
   quoted: the passing end + 50 ps, checked on every lane at once; load
   0.012 pF.  Pin capacitance by charge over an edge (CLK: rise and fall; D: CLK low). */
library (acrosync_x8__tt_025C_3v30_lv1v80) {
  technology (cmos) ;
  delay_model : table_lookup ;
  time_unit : "1ns" ;
  voltage_unit : "1V" ;
  current_unit : "1mA" ;
  pulling_resistance_unit : "1kohm" ;
  leakage_power_unit : "1nW" ;
  capacitive_load_unit (1, pf) ;
  nom_process : 1.0 ;
  nom_temperature : 25 ;
  nom_voltage : 3.30 ;
  operating_conditions (tt_025C_3v30_lv1v80) {
    process : 1.0 ;
    temperature : 25 ;
    voltage : 3.30 ;
    tree_type : balanced_tree ;
  }
  default_operating_conditions : tt_025C_3v30_lv1v80 ;
  voltage_map (VPWR, 3.30) ;
  voltage_map (VGND, 0.00) ;
  input_threshold_pct_rise : 50 ;
  input_threshold_pct_fall : 50 ;
  output_threshold_pct_rise : 50 ;
  output_threshold_pct_fall : 50 ;
  slew_lower_threshold_pct_rise : 20 ;
  slew_lower_threshold_pct_fall : 20 ;
  slew_upper_threshold_pct_rise : 80 ;
  slew_upper_threshold_pct_fall : 80 ;
  slew_derate_from_library : 1.0 ;
  default_max_transition : 1.50 ;
  lu_table_template (ldacrosync_x8) {
    variable_1 : total_output_net_capacitance ;
    index_1 ("0.005, 0.012, 0.030") ;
  }
  type (bus8) {
    base_type : array ;
    data_type : bit ;
    bit_width : 8 ;
    bit_from : 7 ;
    bit_to : 0 ;
    downto : true ;
  }
  input_voltage (vddl_in) {
    vil : 0.54 ;
    vih : 1.26 ;
    vimin : 0.00 ;
    vimax : 1.80 ;
  }
  cell (acrosync_x8) {
    area : 2047.3728 ;
    is_macro_cell : true ;
    pg_pin (VPWR) {
      pg_type : primary_power ;
      voltage_name : VPWR ;
    }
    pg_pin (VGND) {
      pg_type : primary_ground ;
      voltage_name : VGND ;
    }
    pin (CLK) {
      direction : input ;
      clock : true ;
      related_power_pin : VPWR ;
      related_ground_pin : VGND ;
      input_voltage : vddl_in ;
      capacitance : 0.02003 ;
      rise_capacitance : 0.02003 ;
      fall_capacitance : 0.01928 ;
      max_transition : 1.50 ;
    }
    bus (D) {
      bus_type : bus8 ;
      direction : input ;
      pin (D[0]) {
        related_power_pin : VPWR ;
        related_ground_pin : VGND ;
        input_voltage : vddl_in ;
        capacitance : 0.00940 ;
        rise_capacitance : 0.00857 ;
        fall_capacitance : 0.00940 ;
        max_transition : 1.50 ;
        timing () {
          related_pin : "CLK" ;
          timing_type : setup_rising ;
          rise_constraint (scalar) {
            values ("-2.2929") ;
          }
          fall_constraint (scalar) {
            values ("-0.3108") ;
          }
        }
        timing () {
          related_pin : "CLK" ;
          timing_type : hold_rising ;
          rise_constraint (scalar) {
            values ("2.3223") ;
          }
          fall_constraint (scalar) {
            values ("1.6529") ;
          }
        }
      }
      pin (D[1]) {
        related_power_pin : VPWR ;
        related_ground_pin : VGND ;
        input_voltage : vddl_in ;
        capacitance : 0.00801 ;
        rise_capacitance : 0.00718 ;
        fall_capacitance : 0.00801 ;
        max_transition : 1.50 ;
        timing () {
          related_pin : "CLK" ;
          timing_type : setup_rising ;
          rise_constraint (scalar) {
            values ("-2.2929") ;
          }
          fall_constraint (scalar) {
            values ("-0.3108") ;
          }
        }
        timing () {
          related_pin : "CLK" ;
          timing_type : hold_rising ;
          rise_constraint (scalar) {
            values ("2.3223") ;
          }
          fall_constraint (scalar) {
            values ("1.6529") ;
          }
        }
      }
      pin (D[2]) {
        related_power_pin : VPWR ;
        related_ground_pin : VGND ;
        input_voltage : vddl_in ;
        capacitance : 0.00802 ;
        rise_capacitance : 0.00728 ;
        fall_capacitance : 0.00802 ;
        max_transition : 1.50 ;
        timing () {
          related_pin : "CLK" ;
          timing_type : setup_rising ;
          rise_constraint (scalar) {
            values ("-2.2929") ;
          }
          fall_constraint (scalar) {
            values ("-0.3108") ;
          }
        }
        timing () {
          related_pin : "CLK" ;
          timing_type : hold_rising ;
          rise_constraint (scalar) {
            values ("2.3223") ;
          }
          fall_constraint (scalar) {
            values ("1.6529") ;
          }
        }
      }
      pin (D[3]) {
        related_power_pin : VPWR ;
        related_ground_pin : VGND ;
        input_voltage : vddl_in ;
        capacitance : 0.00802 ;
        rise_capacitance : 0.00728 ;
        fall_capacitance : 0.00802 ;
        max_transition : 1.50 ;
        timing () {
          related_pin : "CLK" ;
          timing_type : setup_rising ;
          rise_constraint (scalar) {
            values ("-2.2929") ;
          }
          fall_constraint (scalar) {
            values ("-0.3108") ;
          }
        }
        timing () {
          related_pin : "CLK" ;
          timing_type : hold_rising ;
          rise_constraint (scalar) {
            values ("2.3223") ;
          }
          fall_constraint (scalar) {
            values ("1.6529") ;
          }
        }
      }
      pin (D[4]) {
        related_power_pin : VPWR ;
        related_ground_pin : VGND ;
        input_voltage : vddl_in ;
        capacitance : 0.00802 ;
        rise_capacitance : 0.00728 ;
        fall_capacitance : 0.00802 ;
        max_transition : 1.50 ;
        timing () {
          related_pin : "CLK" ;
          timing_type : setup_rising ;
          rise_constraint (scalar) {
            values ("-2.2929") ;
          }
          fall_constraint (scalar) {
            values ("-0.3108") ;
          }
        }
        timing () {
          related_pin : "CLK" ;
          timing_type : hold_rising ;
          rise_constraint (scalar) {
            values ("2.3223") ;
          }
          fall_constraint (scalar) {
            values ("1.6529") ;
          }
        }
      }
      pin (D[5]) {
        related_power_pin : VPWR ;
        related_ground_pin : VGND ;
        input_voltage : vddl_in ;
        capacitance : 0.00802 ;
        rise_capacitance : 0.00728 ;
        fall_capacitance : 0.00802 ;
        max_transition : 1.50 ;
        timing () {
          related_pin : "CLK" ;
          timing_type : setup_rising ;
          rise_constraint (scalar) {
            values ("-2.2929") ;
          }
          fall_constraint (scalar) {
            values ("-0.3108") ;
          }
        }
        timing () {
          related_pin : "CLK" ;
          timing_type : hold_rising ;
          rise_constraint (scalar) {
            values ("2.3223") ;
          }
          fall_constraint (scalar) {
            values ("1.6529") ;
          }
        }
      }
      pin (D[6]) {
        related_power_pin : VPWR ;
        related_ground_pin : VGND ;
        input_voltage : vddl_in ;
        capacitance : 0.00802 ;
        rise_capacitance : 0.00728 ;
        fall_capacitance : 0.00802 ;
        max_transition : 1.50 ;
        timing () {
          related_pin : "CLK" ;
          timing_type : setup_rising ;
          rise_constraint (scalar) {
            values ("-2.2929") ;
          }
          fall_constraint (scalar) {
            values ("-0.3108") ;
          }
        }
        timing () {
          related_pin : "CLK" ;
          timing_type : hold_rising ;
          rise_constraint (scalar) {
            values ("2.3223") ;
          }
          fall_constraint (scalar) {
            values ("1.6529") ;
          }
        }
      }
      pin (D[7]) {
        related_power_pin : VPWR ;
        related_ground_pin : VGND ;
        input_voltage : vddl_in ;
        capacitance : 0.00843 ;
        rise_capacitance : 0.00760 ;
        fall_capacitance : 0.00843 ;
        max_transition : 1.50 ;
        timing () {
          related_pin : "CLK" ;
          timing_type : setup_rising ;
          rise_constraint (scalar) {
            values ("-2.2929") ;
          }
          fall_constraint (scalar) {
            values ("-0.3108") ;
          }
        }
        timing () {
          related_pin : "CLK" ;
          timing_type : hold_rising ;
          rise_constraint (scalar) {
            values ("2.3223") ;
          }
          fall_constraint (scalar) {
            values ("1.6529") ;
          }
        }
      }
    }
    bus (Q) {
      bus_type : bus8 ;
      direction : output ;
      pin (Q[0]) {
        related_power_pin : VPWR ;
        related_ground_pin : VGND ;
        max_capacitance : 0.030 ;
        timing () {
          related_pin : "CLK" ;
          timing_type : rising_edge ;
          cell_rise (ldacrosync_x8) {
            values ("2.0459, 2.1001, 2.1853") ;
          }
          rise_transition (ldacrosync_x8) {
            values ("0.3918, 0.3534, 0.3930") ;
          }
          cell_fall (ldacrosync_x8) {
            values ("1.5563, 1.5739, 1.6569") ;
          }
          fall_transition (ldacrosync_x8) {
            values ("0.2620, 0.2833, 0.4241") ;
          }
        }
      }
      pin (Q[1]) {
        related_power_pin : VPWR ;
        related_ground_pin : VGND ;
        max_capacitance : 0.030 ;
        timing () {
          related_pin : "CLK" ;
          timing_type : rising_edge ;
          cell_rise (ldacrosync_x8) {
            values ("2.0158, 2.0832, 2.1730") ;
          }
          rise_transition (ldacrosync_x8) {
            values ("0.4008, 0.3766, 0.3874") ;
          }
          cell_fall (ldacrosync_x8) {
            values ("1.5549, 1.5720, 1.6502") ;
          }
          fall_transition (ldacrosync_x8) {
            values ("0.2616, 0.2822, 0.4187") ;
          }
        }
      }
      pin (Q[2]) {
        related_power_pin : VPWR ;
        related_ground_pin : VGND ;
        max_capacitance : 0.030 ;
        timing () {
          related_pin : "CLK" ;
          timing_type : rising_edge ;
          cell_rise (ldacrosync_x8) {
            values ("2.0463, 2.1004, 2.1855") ;
          }
          rise_transition (ldacrosync_x8) {
            values ("0.3915, 0.3525, 0.3928") ;
          }
          cell_fall (ldacrosync_x8) {
            values ("1.5561, 1.5737, 1.6566") ;
          }
          fall_transition (ldacrosync_x8) {
            values ("0.2618, 0.2831, 0.4238") ;
          }
        }
      }
      pin (Q[3]) {
        related_power_pin : VPWR ;
        related_ground_pin : VGND ;
        max_capacitance : 0.030 ;
        timing () {
          related_pin : "CLK" ;
          timing_type : rising_edge ;
          cell_rise (ldacrosync_x8) {
            values ("2.0465, 2.1005, 2.1856") ;
          }
          rise_transition (ldacrosync_x8) {
            values ("0.3913, 0.3522, 0.3928") ;
          }
          cell_fall (ldacrosync_x8) {
            values ("1.5561, 1.5737, 1.6566") ;
          }
          fall_transition (ldacrosync_x8) {
            values ("0.2618, 0.2831, 0.4238") ;
          }
        }
      }
      pin (Q[4]) {
        related_power_pin : VPWR ;
        related_ground_pin : VGND ;
        max_capacitance : 0.030 ;
        timing () {
          related_pin : "CLK" ;
          timing_type : rising_edge ;
          cell_rise (ldacrosync_x8) {
            values ("2.0465, 2.1005, 2.1856") ;
          }
          rise_transition (ldacrosync_x8) {
            values ("0.3913, 0.3522, 0.3928") ;
          }
          cell_fall (ldacrosync_x8) {
            values ("1.5561, 1.5737, 1.6566") ;
          }
          fall_transition (ldacrosync_x8) {
            values ("0.2618, 0.2831, 0.4238") ;
          }
        }
      }
      pin (Q[5]) {
        related_power_pin : VPWR ;
        related_ground_pin : VGND ;
        max_capacitance : 0.030 ;
        timing () {
          related_pin : "CLK" ;
          timing_type : rising_edge ;
          cell_rise (ldacrosync_x8) {
            values ("2.0465, 2.1005, 2.1856") ;
          }
          rise_transition (ldacrosync_x8) {
            values ("0.3913, 0.3522, 0.3928") ;
          }
          cell_fall (ldacrosync_x8) {
            values ("1.5561, 1.5737, 1.6566") ;
          }
          fall_transition (ldacrosync_x8) {
            values ("0.2618, 0.2831, 0.4238") ;
          }
        }
      }
      pin (Q[6]) {
        related_power_pin : VPWR ;
        related_ground_pin : VGND ;
        max_capacitance : 0.030 ;
        timing () {
          related_pin : "CLK" ;
          timing_type : rising_edge ;
          cell_rise (ldacrosync_x8) {
            values ("2.0465, 2.1005, 2.1856") ;
          }
          rise_transition (ldacrosync_x8) {
            values ("0.3914, 0.3523, 0.3928") ;
          }
          cell_fall (ldacrosync_x8) {
            values ("1.5561, 1.5737, 1.6566") ;
          }
          fall_transition (ldacrosync_x8) {
            values ("0.2618, 0.2831, 0.4238") ;
          }
        }
      }
      pin (Q[7]) {
        related_power_pin : VPWR ;
        related_ground_pin : VGND ;
        max_capacitance : 0.030 ;
        timing () {
          related_pin : "CLK" ;
          timing_type : rising_edge ;
          cell_rise (ldacrosync_x8) {
            values ("2.0457, 2.1000, 2.1852") ;
          }
          rise_transition (ldacrosync_x8) {
            values ("0.3919, 0.3536, 0.3929") ;
          }
          cell_fall (ldacrosync_x8) {
            values ("1.5563, 1.5739, 1.6568") ;
          }
          fall_transition (ldacrosync_x8) {
            values ("0.2620, 0.2833, 0.4240") ;
          }
        }
      }
    }
  }
}
