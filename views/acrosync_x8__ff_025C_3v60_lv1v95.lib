/* acrosync_x8 -- ff_025C_3v60_lv1v95
   8-lane 1.8 V -> 3.3 V synchroniser bank (8 x acrosync_hv__sync2_1, Q[i] = D[i] two
   rising CLK edges later), characterised with ngspice on the Magic-extracted macro (C to
   ground and coupling, cthresh 0), one session per corner (flow/macro/char.tcl); sky130A
   models, section 'ff'.  CLK and D[i] swing 0..VDDL (1.95 V), slew 0.15 ns (20-80 %).
   CLK->Q[i]: rising_edge, 1-D tables over the load, CLK at 50 % of VDDL to Q at 50 % of VPWR,
   transitions 20-80 %.  setup_rising / hold_rising of D[i]: the edge captures the intended
   value (seen at Q one edge later), searched over the 8 lanes (3 rounds of 8 points, 12 / 11 ps);
   quoted: the passing end + 50 ps, checked on every lane at once; load
   0.012 pF.  Pin capacitance by charge over an edge (CLK: rise and fall; D: CLK low). */
library (acrosync_x8__ff_025C_3v60_lv1v95) {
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
  nom_voltage : 3.60 ;
  operating_conditions (ff_025C_3v60_lv1v95) {
    process : 1.0 ;
    temperature : 25 ;
    voltage : 3.60 ;
    tree_type : balanced_tree ;
  }
  default_operating_conditions : ff_025C_3v60_lv1v95 ;
  voltage_map (VPWR, 3.60) ;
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
    vil : 0.58 ;
    vih : 1.36 ;
    vimin : 0.00 ;
    vimax : 1.95 ;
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
      capacitance : 0.02042 ;
      rise_capacitance : 0.02042 ;
      fall_capacitance : 0.02001 ;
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
        rise_capacitance : 0.00841 ;
        fall_capacitance : 0.00940 ;
        max_transition : 1.50 ;
        timing () {
          related_pin : "CLK" ;
          timing_type : setup_rising ;
          rise_constraint (scalar) {
            values ("-1.8499") ;
          }
          fall_constraint (scalar) {
            values ("-0.2525") ;
          }
        }
        timing () {
          related_pin : "CLK" ;
          timing_type : hold_rising ;
          rise_constraint (scalar) {
            values ("1.9162") ;
          }
          fall_constraint (scalar) {
            values ("1.3017") ;
          }
        }
      }
      pin (D[1]) {
        related_power_pin : VPWR ;
        related_ground_pin : VGND ;
        input_voltage : vddl_in ;
        capacitance : 0.00806 ;
        rise_capacitance : 0.00704 ;
        fall_capacitance : 0.00806 ;
        max_transition : 1.50 ;
        timing () {
          related_pin : "CLK" ;
          timing_type : setup_rising ;
          rise_constraint (scalar) {
            values ("-1.8499") ;
          }
          fall_constraint (scalar) {
            values ("-0.2525") ;
          }
        }
        timing () {
          related_pin : "CLK" ;
          timing_type : hold_rising ;
          rise_constraint (scalar) {
            values ("1.9162") ;
          }
          fall_constraint (scalar) {
            values ("1.3017") ;
          }
        }
      }
      pin (D[2]) {
        related_power_pin : VPWR ;
        related_ground_pin : VGND ;
        input_voltage : vddl_in ;
        capacitance : 0.00807 ;
        rise_capacitance : 0.00707 ;
        fall_capacitance : 0.00807 ;
        max_transition : 1.50 ;
        timing () {
          related_pin : "CLK" ;
          timing_type : setup_rising ;
          rise_constraint (scalar) {
            values ("-1.8499") ;
          }
          fall_constraint (scalar) {
            values ("-0.2525") ;
          }
        }
        timing () {
          related_pin : "CLK" ;
          timing_type : hold_rising ;
          rise_constraint (scalar) {
            values ("1.9162") ;
          }
          fall_constraint (scalar) {
            values ("1.3017") ;
          }
        }
      }
      pin (D[3]) {
        related_power_pin : VPWR ;
        related_ground_pin : VGND ;
        input_voltage : vddl_in ;
        capacitance : 0.00806 ;
        rise_capacitance : 0.00707 ;
        fall_capacitance : 0.00806 ;
        max_transition : 1.50 ;
        timing () {
          related_pin : "CLK" ;
          timing_type : setup_rising ;
          rise_constraint (scalar) {
            values ("-1.8499") ;
          }
          fall_constraint (scalar) {
            values ("-0.2525") ;
          }
        }
        timing () {
          related_pin : "CLK" ;
          timing_type : hold_rising ;
          rise_constraint (scalar) {
            values ("1.9162") ;
          }
          fall_constraint (scalar) {
            values ("1.3017") ;
          }
        }
      }
      pin (D[4]) {
        related_power_pin : VPWR ;
        related_ground_pin : VGND ;
        input_voltage : vddl_in ;
        capacitance : 0.00806 ;
        rise_capacitance : 0.00707 ;
        fall_capacitance : 0.00806 ;
        max_transition : 1.50 ;
        timing () {
          related_pin : "CLK" ;
          timing_type : setup_rising ;
          rise_constraint (scalar) {
            values ("-1.8499") ;
          }
          fall_constraint (scalar) {
            values ("-0.2525") ;
          }
        }
        timing () {
          related_pin : "CLK" ;
          timing_type : hold_rising ;
          rise_constraint (scalar) {
            values ("1.9162") ;
          }
          fall_constraint (scalar) {
            values ("1.3017") ;
          }
        }
      }
      pin (D[5]) {
        related_power_pin : VPWR ;
        related_ground_pin : VGND ;
        input_voltage : vddl_in ;
        capacitance : 0.00806 ;
        rise_capacitance : 0.00707 ;
        fall_capacitance : 0.00806 ;
        max_transition : 1.50 ;
        timing () {
          related_pin : "CLK" ;
          timing_type : setup_rising ;
          rise_constraint (scalar) {
            values ("-1.8499") ;
          }
          fall_constraint (scalar) {
            values ("-0.2525") ;
          }
        }
        timing () {
          related_pin : "CLK" ;
          timing_type : hold_rising ;
          rise_constraint (scalar) {
            values ("1.9162") ;
          }
          fall_constraint (scalar) {
            values ("1.3017") ;
          }
        }
      }
      pin (D[6]) {
        related_power_pin : VPWR ;
        related_ground_pin : VGND ;
        input_voltage : vddl_in ;
        capacitance : 0.00807 ;
        rise_capacitance : 0.00707 ;
        fall_capacitance : 0.00807 ;
        max_transition : 1.50 ;
        timing () {
          related_pin : "CLK" ;
          timing_type : setup_rising ;
          rise_constraint (scalar) {
            values ("-1.8499") ;
          }
          fall_constraint (scalar) {
            values ("-0.2525") ;
          }
        }
        timing () {
          related_pin : "CLK" ;
          timing_type : hold_rising ;
          rise_constraint (scalar) {
            values ("1.9162") ;
          }
          fall_constraint (scalar) {
            values ("1.3017") ;
          }
        }
      }
      pin (D[7]) {
        related_power_pin : VPWR ;
        related_ground_pin : VGND ;
        input_voltage : vddl_in ;
        capacitance : 0.00844 ;
        rise_capacitance : 0.00744 ;
        fall_capacitance : 0.00844 ;
        max_transition : 1.50 ;
        timing () {
          related_pin : "CLK" ;
          timing_type : setup_rising ;
          rise_constraint (scalar) {
            values ("-1.8499") ;
          }
          fall_constraint (scalar) {
            values ("-0.2525") ;
          }
        }
        timing () {
          related_pin : "CLK" ;
          timing_type : hold_rising ;
          rise_constraint (scalar) {
            values ("1.9162") ;
          }
          fall_constraint (scalar) {
            values ("1.3017") ;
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
            values ("1.6246, 1.6475, 1.7291") ;
          }
          rise_transition (ldacrosync_x8) {
            values ("0.1920, 0.2340, 0.3360") ;
          }
          cell_fall (ldacrosync_x8) {
            values ("1.2943, 1.3322, 1.3800") ;
          }
          fall_transition (ldacrosync_x8) {
            values ("0.3503, 0.2958, 0.2880") ;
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
            values ("1.6219, 1.6443, 1.7230") ;
          }
          rise_transition (ldacrosync_x8) {
            values ("0.1924, 0.2309, 0.3347") ;
          }
          cell_fall (ldacrosync_x8) {
            values ("1.2702, 1.3193, 1.3732") ;
          }
          fall_transition (ldacrosync_x8) {
            values ("0.3715, 0.3303, 0.2895") ;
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
            values ("1.6245, 1.6474, 1.7291") ;
          }
          rise_transition (ldacrosync_x8) {
            values ("0.1917, 0.2335, 0.3358") ;
          }
          cell_fall (ldacrosync_x8) {
            values ("1.2943, 1.3323, 1.3800") ;
          }
          fall_transition (ldacrosync_x8) {
            values ("0.3502, 0.2952, 0.2878") ;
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
            values ("1.6246, 1.6474, 1.7291") ;
          }
          rise_transition (ldacrosync_x8) {
            values ("0.1917, 0.2335, 0.3358") ;
          }
          cell_fall (ldacrosync_x8) {
            values ("1.2945, 1.3324, 1.3800") ;
          }
          fall_transition (ldacrosync_x8) {
            values ("0.3499, 0.2949, 0.2878") ;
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
            values ("1.6246, 1.6474, 1.7291") ;
          }
          rise_transition (ldacrosync_x8) {
            values ("0.1917, 0.2335, 0.3358") ;
          }
          cell_fall (ldacrosync_x8) {
            values ("1.2945, 1.3324, 1.3800") ;
          }
          fall_transition (ldacrosync_x8) {
            values ("0.3499, 0.2949, 0.2878") ;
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
            values ("1.6246, 1.6474, 1.7291") ;
          }
          rise_transition (ldacrosync_x8) {
            values ("0.1917, 0.2335, 0.3358") ;
          }
          cell_fall (ldacrosync_x8) {
            values ("1.2945, 1.3324, 1.3800") ;
          }
          fall_transition (ldacrosync_x8) {
            values ("0.3499, 0.2949, 0.2878") ;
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
            values ("1.6246, 1.6474, 1.7291") ;
          }
          rise_transition (ldacrosync_x8) {
            values ("0.1917, 0.2335, 0.3358") ;
          }
          cell_fall (ldacrosync_x8) {
            values ("1.2945, 1.3324, 1.3800") ;
          }
          fall_transition (ldacrosync_x8) {
            values ("0.3499, 0.2950, 0.2878") ;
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
            values ("1.6246, 1.6475, 1.7291") ;
          }
          rise_transition (ldacrosync_x8) {
            values ("0.1920, 0.2340, 0.3360") ;
          }
          cell_fall (ldacrosync_x8) {
            values ("1.2941, 1.3321, 1.3799") ;
          }
          fall_transition (ldacrosync_x8) {
            values ("0.3506, 0.2961, 0.2880") ;
          }
        }
      }
    }
  }
}
