/* acrosync_x8 -- ss_025C_3v00_lv1v60
   8-lane 1.8 V -> 3.3 V synchroniser bank (8 x acrosync_hv__sync2_1, Q[i] = D[i] two
   rising CLK edges later), characterised with ngspice on the Magic-extracted macro (C to
   ground and coupling, cthresh 0), one session per corner (flow/macro/char.tcl); sky130A
   models, section 'ss'.  CLK and D[i] swing 0..VDDL (1.60 V), slew 0.15 ns (20-80 %).
   CLK->Q[i]: rising_edge, 1-D tables over the load, CLK at 50 % of VDDL to Q at 50 % of VPWR,
   transitions 20-80 %.  setup_rising / hold_rising of D[i]: the edge captures the intended
   value (seen at Q one edge later), searched over the 8 lanes (3 rounds of 8 points, 12 / 11 ps);
   quoted: the passing end + 50 ps, checked on every lane at once; load
   0.012 pF.  Pin capacitance by charge over an edge (CLK: rise and fall; D: CLK low). */
library (acrosync_x8__ss_025C_3v00_lv1v60) {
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
  nom_voltage : 3.00 ;
  operating_conditions (ss_025C_3v00_lv1v60) {
    process : 1.0 ;
    temperature : 25 ;
    voltage : 3.00 ;
    tree_type : balanced_tree ;
  }
  default_operating_conditions : ss_025C_3v00_lv1v60 ;
  voltage_map (VPWR, 3.00) ;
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
    vil : 0.48 ;
    vih : 1.12 ;
    vimin : 0.00 ;
    vimax : 1.60 ;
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
      capacitance : 0.01968 ;
      rise_capacitance : 0.01968 ;
      fall_capacitance : 0.01800 ;
      max_transition : 1.50 ;
    }
    bus (D) {
      bus_type : bus8 ;
      direction : input ;
      pin (D[0]) {
        related_power_pin : VPWR ;
        related_ground_pin : VGND ;
        input_voltage : vddl_in ;
        capacitance : 0.00911 ;
        rise_capacitance : 0.00911 ;
        fall_capacitance : 0.00893 ;
        max_transition : 1.50 ;
        timing () {
          related_pin : "CLK" ;
          timing_type : setup_rising ;
          rise_constraint (scalar) {
            values ("-2.8759") ;
          }
          fall_constraint (scalar) {
            values ("-0.5323") ;
          }
        }
        timing () {
          related_pin : "CLK" ;
          timing_type : hold_rising ;
          rise_constraint (scalar) {
            values ("3.0795") ;
          }
          fall_constraint (scalar) {
            values ("2.4979") ;
          }
        }
      }
      pin (D[1]) {
        related_power_pin : VPWR ;
        related_ground_pin : VGND ;
        input_voltage : vddl_in ;
        capacitance : 0.00777 ;
        rise_capacitance : 0.00777 ;
        fall_capacitance : 0.00753 ;
        max_transition : 1.50 ;
        timing () {
          related_pin : "CLK" ;
          timing_type : setup_rising ;
          rise_constraint (scalar) {
            values ("-2.8759") ;
          }
          fall_constraint (scalar) {
            values ("-0.5323") ;
          }
        }
        timing () {
          related_pin : "CLK" ;
          timing_type : hold_rising ;
          rise_constraint (scalar) {
            values ("3.0795") ;
          }
          fall_constraint (scalar) {
            values ("2.4979") ;
          }
        }
      }
      pin (D[2]) {
        related_power_pin : VPWR ;
        related_ground_pin : VGND ;
        input_voltage : vddl_in ;
        capacitance : 0.00783 ;
        rise_capacitance : 0.00783 ;
        fall_capacitance : 0.00752 ;
        max_transition : 1.50 ;
        timing () {
          related_pin : "CLK" ;
          timing_type : setup_rising ;
          rise_constraint (scalar) {
            values ("-2.8759") ;
          }
          fall_constraint (scalar) {
            values ("-0.5323") ;
          }
        }
        timing () {
          related_pin : "CLK" ;
          timing_type : hold_rising ;
          rise_constraint (scalar) {
            values ("3.0795") ;
          }
          fall_constraint (scalar) {
            values ("2.4979") ;
          }
        }
      }
      pin (D[3]) {
        related_power_pin : VPWR ;
        related_ground_pin : VGND ;
        input_voltage : vddl_in ;
        capacitance : 0.00783 ;
        rise_capacitance : 0.00783 ;
        fall_capacitance : 0.00752 ;
        max_transition : 1.50 ;
        timing () {
          related_pin : "CLK" ;
          timing_type : setup_rising ;
          rise_constraint (scalar) {
            values ("-2.8759") ;
          }
          fall_constraint (scalar) {
            values ("-0.5323") ;
          }
        }
        timing () {
          related_pin : "CLK" ;
          timing_type : hold_rising ;
          rise_constraint (scalar) {
            values ("3.0795") ;
          }
          fall_constraint (scalar) {
            values ("2.4979") ;
          }
        }
      }
      pin (D[4]) {
        related_power_pin : VPWR ;
        related_ground_pin : VGND ;
        input_voltage : vddl_in ;
        capacitance : 0.00783 ;
        rise_capacitance : 0.00783 ;
        fall_capacitance : 0.00752 ;
        max_transition : 1.50 ;
        timing () {
          related_pin : "CLK" ;
          timing_type : setup_rising ;
          rise_constraint (scalar) {
            values ("-2.8759") ;
          }
          fall_constraint (scalar) {
            values ("-0.5323") ;
          }
        }
        timing () {
          related_pin : "CLK" ;
          timing_type : hold_rising ;
          rise_constraint (scalar) {
            values ("3.0795") ;
          }
          fall_constraint (scalar) {
            values ("2.4979") ;
          }
        }
      }
      pin (D[5]) {
        related_power_pin : VPWR ;
        related_ground_pin : VGND ;
        input_voltage : vddl_in ;
        capacitance : 0.00783 ;
        rise_capacitance : 0.00783 ;
        fall_capacitance : 0.00752 ;
        max_transition : 1.50 ;
        timing () {
          related_pin : "CLK" ;
          timing_type : setup_rising ;
          rise_constraint (scalar) {
            values ("-2.8759") ;
          }
          fall_constraint (scalar) {
            values ("-0.5323") ;
          }
        }
        timing () {
          related_pin : "CLK" ;
          timing_type : hold_rising ;
          rise_constraint (scalar) {
            values ("3.0795") ;
          }
          fall_constraint (scalar) {
            values ("2.4979") ;
          }
        }
      }
      pin (D[6]) {
        related_power_pin : VPWR ;
        related_ground_pin : VGND ;
        input_voltage : vddl_in ;
        capacitance : 0.00783 ;
        rise_capacitance : 0.00783 ;
        fall_capacitance : 0.00752 ;
        max_transition : 1.50 ;
        timing () {
          related_pin : "CLK" ;
          timing_type : setup_rising ;
          rise_constraint (scalar) {
            values ("-2.8759") ;
          }
          fall_constraint (scalar) {
            values ("-0.5323") ;
          }
        }
        timing () {
          related_pin : "CLK" ;
          timing_type : hold_rising ;
          rise_constraint (scalar) {
            values ("3.0795") ;
          }
          fall_constraint (scalar) {
            values ("2.4979") ;
          }
        }
      }
      pin (D[7]) {
        related_power_pin : VPWR ;
        related_ground_pin : VGND ;
        input_voltage : vddl_in ;
        capacitance : 0.00814 ;
        rise_capacitance : 0.00814 ;
        fall_capacitance : 0.00796 ;
        max_transition : 1.50 ;
        timing () {
          related_pin : "CLK" ;
          timing_type : setup_rising ;
          rise_constraint (scalar) {
            values ("-2.8759") ;
          }
          fall_constraint (scalar) {
            values ("-0.5323") ;
          }
        }
        timing () {
          related_pin : "CLK" ;
          timing_type : hold_rising ;
          rise_constraint (scalar) {
            values ("3.0795") ;
          }
          fall_constraint (scalar) {
            values ("2.4979") ;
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
            values ("2.6909, 2.8370, 3.0528") ;
          }
          rise_transition (ldacrosync_x8) {
            values ("0.4745, 0.5989, 0.6114") ;
          }
          cell_fall (ldacrosync_x8) {
            values ("2.1077, 2.1444, 2.3535") ;
          }
          fall_transition (ldacrosync_x8) {
            values ("0.3708, 0.4146, 0.6569") ;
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
            values ("2.6677, 2.7867, 3.0290") ;
          }
          rise_transition (ldacrosync_x8) {
            values ("0.4184, 0.5818, 0.6275") ;
          }
          cell_fall (ldacrosync_x8) {
            values ("2.1049, 2.1366, 2.3198") ;
          }
          fall_transition (ldacrosync_x8) {
            values ("0.3669, 0.4048, 0.6480") ;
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
            values ("2.6909, 2.8375, 3.0533") ;
          }
          rise_transition (ldacrosync_x8) {
            values ("0.4745, 0.5991, 0.6108") ;
          }
          cell_fall (ldacrosync_x8) {
            values ("2.1075, 2.1442, 2.3537") ;
          }
          fall_transition (ldacrosync_x8) {
            values ("0.3706, 0.4144, 0.6570") ;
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
            values ("2.6912, 2.8381, 3.0535") ;
          }
          rise_transition (ldacrosync_x8) {
            values ("0.4750, 0.5992, 0.6106") ;
          }
          cell_fall (ldacrosync_x8) {
            values ("2.1075, 2.1442, 2.3540") ;
          }
          fall_transition (ldacrosync_x8) {
            values ("0.3706, 0.4145, 0.6570") ;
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
            values ("2.6912, 2.8381, 3.0535") ;
          }
          rise_transition (ldacrosync_x8) {
            values ("0.4750, 0.5992, 0.6106") ;
          }
          cell_fall (ldacrosync_x8) {
            values ("2.1075, 2.1442, 2.3540") ;
          }
          fall_transition (ldacrosync_x8) {
            values ("0.3706, 0.4145, 0.6570") ;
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
            values ("2.6912, 2.8381, 3.0535") ;
          }
          rise_transition (ldacrosync_x8) {
            values ("0.4750, 0.5992, 0.6106") ;
          }
          cell_fall (ldacrosync_x8) {
            values ("2.1075, 2.1442, 2.3540") ;
          }
          fall_transition (ldacrosync_x8) {
            values ("0.3706, 0.4145, 0.6570") ;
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
            values ("2.6912, 2.8380, 3.0535") ;
          }
          rise_transition (ldacrosync_x8) {
            values ("0.4750, 0.5992, 0.6106") ;
          }
          cell_fall (ldacrosync_x8) {
            values ("2.1075, 2.1442, 2.3539") ;
          }
          fall_transition (ldacrosync_x8) {
            values ("0.3706, 0.4145, 0.6570") ;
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
            values ("2.6909, 2.8370, 3.0528") ;
          }
          rise_transition (ldacrosync_x8) {
            values ("0.4745, 0.5989, 0.6114") ;
          }
          cell_fall (ldacrosync_x8) {
            values ("2.1077, 2.1443, 2.3533") ;
          }
          fall_transition (ldacrosync_x8) {
            values ("0.3708, 0.4146, 0.6568") ;
          }
        }
      }
    }
  }
}
