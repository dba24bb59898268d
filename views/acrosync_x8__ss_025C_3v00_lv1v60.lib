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
    area : 2016.1152 ;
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
      capacitance : 0.02000 ;
      rise_capacitance : 0.02000 ;
      fall_capacitance : 0.01842 ;
      max_transition : 1.50 ;
    }
    bus (D) {
      bus_type : bus8 ;
      direction : input ;
      pin (D[0]) {
        related_power_pin : VPWR ;
        related_ground_pin : VGND ;
        input_voltage : vddl_in ;
        capacitance : 0.00915 ;
        rise_capacitance : 0.00915 ;
        fall_capacitance : 0.00888 ;
        max_transition : 1.50 ;
        timing () {
          related_pin : "CLK" ;
          timing_type : setup_rising ;
          rise_constraint (scalar) {
            values ("-2.8759") ;
          }
          fall_constraint (scalar) {
            values ("-0.5206") ;
          }
        }
        timing () {
          related_pin : "CLK" ;
          timing_type : hold_rising ;
          rise_constraint (scalar) {
            values ("3.0027") ;
          }
          fall_constraint (scalar) {
            values ("2.4869") ;
          }
        }
      }
      pin (D[1]) {
        related_power_pin : VPWR ;
        related_ground_pin : VGND ;
        input_voltage : vddl_in ;
        capacitance : 0.00788 ;
        rise_capacitance : 0.00788 ;
        fall_capacitance : 0.00749 ;
        max_transition : 1.50 ;
        timing () {
          related_pin : "CLK" ;
          timing_type : setup_rising ;
          rise_constraint (scalar) {
            values ("-2.8759") ;
          }
          fall_constraint (scalar) {
            values ("-0.5206") ;
          }
        }
        timing () {
          related_pin : "CLK" ;
          timing_type : hold_rising ;
          rise_constraint (scalar) {
            values ("3.0027") ;
          }
          fall_constraint (scalar) {
            values ("2.4869") ;
          }
        }
      }
      pin (D[2]) {
        related_power_pin : VPWR ;
        related_ground_pin : VGND ;
        input_voltage : vddl_in ;
        capacitance : 0.00789 ;
        rise_capacitance : 0.00789 ;
        fall_capacitance : 0.00749 ;
        max_transition : 1.50 ;
        timing () {
          related_pin : "CLK" ;
          timing_type : setup_rising ;
          rise_constraint (scalar) {
            values ("-2.8759") ;
          }
          fall_constraint (scalar) {
            values ("-0.5206") ;
          }
        }
        timing () {
          related_pin : "CLK" ;
          timing_type : hold_rising ;
          rise_constraint (scalar) {
            values ("3.0027") ;
          }
          fall_constraint (scalar) {
            values ("2.4869") ;
          }
        }
      }
      pin (D[3]) {
        related_power_pin : VPWR ;
        related_ground_pin : VGND ;
        input_voltage : vddl_in ;
        capacitance : 0.00789 ;
        rise_capacitance : 0.00789 ;
        fall_capacitance : 0.00749 ;
        max_transition : 1.50 ;
        timing () {
          related_pin : "CLK" ;
          timing_type : setup_rising ;
          rise_constraint (scalar) {
            values ("-2.8759") ;
          }
          fall_constraint (scalar) {
            values ("-0.5206") ;
          }
        }
        timing () {
          related_pin : "CLK" ;
          timing_type : hold_rising ;
          rise_constraint (scalar) {
            values ("3.0027") ;
          }
          fall_constraint (scalar) {
            values ("2.4869") ;
          }
        }
      }
      pin (D[4]) {
        related_power_pin : VPWR ;
        related_ground_pin : VGND ;
        input_voltage : vddl_in ;
        capacitance : 0.00789 ;
        rise_capacitance : 0.00789 ;
        fall_capacitance : 0.00749 ;
        max_transition : 1.50 ;
        timing () {
          related_pin : "CLK" ;
          timing_type : setup_rising ;
          rise_constraint (scalar) {
            values ("-2.8759") ;
          }
          fall_constraint (scalar) {
            values ("-0.5206") ;
          }
        }
        timing () {
          related_pin : "CLK" ;
          timing_type : hold_rising ;
          rise_constraint (scalar) {
            values ("3.0027") ;
          }
          fall_constraint (scalar) {
            values ("2.4869") ;
          }
        }
      }
      pin (D[5]) {
        related_power_pin : VPWR ;
        related_ground_pin : VGND ;
        input_voltage : vddl_in ;
        capacitance : 0.00789 ;
        rise_capacitance : 0.00789 ;
        fall_capacitance : 0.00749 ;
        max_transition : 1.50 ;
        timing () {
          related_pin : "CLK" ;
          timing_type : setup_rising ;
          rise_constraint (scalar) {
            values ("-2.8759") ;
          }
          fall_constraint (scalar) {
            values ("-0.5206") ;
          }
        }
        timing () {
          related_pin : "CLK" ;
          timing_type : hold_rising ;
          rise_constraint (scalar) {
            values ("3.0027") ;
          }
          fall_constraint (scalar) {
            values ("2.4869") ;
          }
        }
      }
      pin (D[6]) {
        related_power_pin : VPWR ;
        related_ground_pin : VGND ;
        input_voltage : vddl_in ;
        capacitance : 0.00789 ;
        rise_capacitance : 0.00789 ;
        fall_capacitance : 0.00749 ;
        max_transition : 1.50 ;
        timing () {
          related_pin : "CLK" ;
          timing_type : setup_rising ;
          rise_constraint (scalar) {
            values ("-2.8759") ;
          }
          fall_constraint (scalar) {
            values ("-0.5206") ;
          }
        }
        timing () {
          related_pin : "CLK" ;
          timing_type : hold_rising ;
          rise_constraint (scalar) {
            values ("3.0027") ;
          }
          fall_constraint (scalar) {
            values ("2.4869") ;
          }
        }
      }
      pin (D[7]) {
        related_power_pin : VPWR ;
        related_ground_pin : VGND ;
        input_voltage : vddl_in ;
        capacitance : 0.00818 ;
        rise_capacitance : 0.00818 ;
        fall_capacitance : 0.00791 ;
        max_transition : 1.50 ;
        timing () {
          related_pin : "CLK" ;
          timing_type : setup_rising ;
          rise_constraint (scalar) {
            values ("-2.8759") ;
          }
          fall_constraint (scalar) {
            values ("-0.5206") ;
          }
        }
        timing () {
          related_pin : "CLK" ;
          timing_type : hold_rising ;
          rise_constraint (scalar) {
            values ("3.0027") ;
          }
          fall_constraint (scalar) {
            values ("2.4869") ;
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
            values ("2.6846, 2.8298, 3.0503") ;
          }
          rise_transition (ldacrosync_x8) {
            values ("0.4601, 0.6222, 0.6155") ;
          }
          cell_fall (ldacrosync_x8) {
            values ("2.1076, 2.1422, 2.3449") ;
          }
          fall_transition (ldacrosync_x8) {
            values ("0.3696, 0.4119, 0.6556") ;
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
            values ("2.6667, 2.7879, 3.0304") ;
          }
          rise_transition (ldacrosync_x8) {
            values ("0.4124, 0.6047, 0.6282") ;
          }
          cell_fall (ldacrosync_x8) {
            values ("2.1053, 2.1363, 2.3198") ;
          }
          fall_transition (ldacrosync_x8) {
            values ("0.3665, 0.4044, 0.6484") ;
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
            values ("2.6841, 2.8300, 3.0507") ;
          }
          rise_transition (ldacrosync_x8) {
            values ("0.4593, 0.6224, 0.6149") ;
          }
          cell_fall (ldacrosync_x8) {
            values ("2.1073, 2.1419, 2.3450") ;
          }
          fall_transition (ldacrosync_x8) {
            values ("0.3693, 0.4115, 0.6556") ;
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
            values ("2.6844, 2.8306, 3.0509") ;
          }
          rise_transition (ldacrosync_x8) {
            values ("0.4598, 0.6225, 0.6147") ;
          }
          cell_fall (ldacrosync_x8) {
            values ("2.1073, 2.1419, 2.3452") ;
          }
          fall_transition (ldacrosync_x8) {
            values ("0.3693, 0.4116, 0.6557") ;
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
            values ("2.6844, 2.8306, 3.0509") ;
          }
          rise_transition (ldacrosync_x8) {
            values ("0.4598, 0.6225, 0.6147") ;
          }
          cell_fall (ldacrosync_x8) {
            values ("2.1073, 2.1419, 2.3452") ;
          }
          fall_transition (ldacrosync_x8) {
            values ("0.3693, 0.4116, 0.6557") ;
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
            values ("2.6844, 2.8306, 3.0509") ;
          }
          rise_transition (ldacrosync_x8) {
            values ("0.4598, 0.6225, 0.6147") ;
          }
          cell_fall (ldacrosync_x8) {
            values ("2.1073, 2.1419, 2.3452") ;
          }
          fall_transition (ldacrosync_x8) {
            values ("0.3693, 0.4116, 0.6557") ;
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
            values ("2.6844, 2.8305, 3.0509") ;
          }
          rise_transition (ldacrosync_x8) {
            values ("0.4598, 0.6225, 0.6147") ;
          }
          cell_fall (ldacrosync_x8) {
            values ("2.1073, 2.1419, 2.3452") ;
          }
          fall_transition (ldacrosync_x8) {
            values ("0.3693, 0.4115, 0.6557") ;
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
            values ("2.6847, 2.8300, 3.0503") ;
          }
          rise_transition (ldacrosync_x8) {
            values ("0.4603, 0.6223, 0.6154") ;
          }
          cell_fall (ldacrosync_x8) {
            values ("2.1076, 2.1422, 2.3447") ;
          }
          fall_transition (ldacrosync_x8) {
            values ("0.3696, 0.4118, 0.6555") ;
          }
        }
      }
    }
  }
}
