/* acrosync_hv -- tt_025C_3v30_lv1v80
   Characterised with ngspice on Magic-extracted netlists (C to ground and coupling, cthresh 0)
   of each cell placed between two tap cells; sky130A models, section 'tt'.
   Delays 50 %-50 %, transitions 20 %-80 % (slew_derate 1.0).  Index: input slew (ns) x load (pF).
   Internal energy: supply energy per output edge, less C_load*VPWR^2 on rising outputs. */
library (acrosync_hv__tt_025C_3v30_lv1v80) {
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
  voltage_map (VDDL, 1.80) ;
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
  default_fanout_load : 1.0 ;
  default_inout_pin_cap : 0.0 ;
  default_input_pin_cap : 0.0 ;
  default_output_pin_cap : 0.0 ;
  default_leakage_power_density : 0.0 ;
  default_cell_leakage_power : 0.0 ;
  lu_table_template (del_5x5) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
    index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
  }
  power_lut_template (pwr_5x5) {
    variable_1 : input_transition_time ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
    index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
  }
  cell (acrosync_hv__tap) {
    area : 3.9072 ;
    dont_use : true ;
    is_physical_only : true ;
    cell_leakage_power : 0.00000 ;
    pg_pin (VPWR) {
      pg_type : primary_power ;
      voltage_name : VPWR ;
    }
    pg_pin (VGND) {
      pg_type : primary_ground ;
      voltage_name : VGND ;
    }
  }
  cell (acrosync_hv__fill_1) {
    area : 1.9536 ;
    dont_use : true ;
    is_physical_only : true ;
    cell_leakage_power : 0.00000 ;
    pg_pin (VPWR) {
      pg_type : primary_power ;
      voltage_name : VPWR ;
    }
    pg_pin (VGND) {
      pg_type : primary_ground ;
      voltage_name : VGND ;
    }
  }
  cell (acrosync_hv__fill_2) {
    area : 3.9072 ;
    dont_use : true ;
    is_physical_only : true ;
    cell_leakage_power : 0.00000 ;
    pg_pin (VPWR) {
      pg_type : primary_power ;
      voltage_name : VPWR ;
    }
    pg_pin (VGND) {
      pg_type : primary_ground ;
      voltage_name : VGND ;
    }
  }
  cell (acrosync_hv__decap_4) {
    area : 7.8144 ;
    dont_use : true ;
    is_physical_only : true ;
    cell_leakage_power : 0.00000 ;
    pg_pin (VPWR) {
      pg_type : primary_power ;
      voltage_name : VPWR ;
    }
    pg_pin (VGND) {
      pg_type : primary_ground ;
      voltage_name : VGND ;
    }
  }
  cell (acrosync_hv__tieh) {
    area : 9.7680 ;
    cell_leakage_power : 0.00000 ;
    leakage_power () {
      value : 0.00000 ;
      related_pg_pin : VPWR ;
    }
    pg_pin (VPWR) {
      pg_type : primary_power ;
      voltage_name : VPWR ;
    }
    pg_pin (VGND) {
      pg_type : primary_ground ;
      voltage_name : VGND ;
    }
    pin (HI) {
      direction : output ;
      related_power_pin : VPWR ;
      related_ground_pin : VGND ;
      function : "1" ;
    }
  }
  cell (acrosync_hv__tiel) {
    area : 9.7680 ;
    cell_leakage_power : 0.00000 ;
    leakage_power () {
      value : 0.00000 ;
      related_pg_pin : VPWR ;
    }
    pg_pin (VPWR) {
      pg_type : primary_power ;
      voltage_name : VPWR ;
    }
    pg_pin (VGND) {
      pg_type : primary_ground ;
      voltage_name : VGND ;
    }
    pin (LO) {
      direction : output ;
      related_power_pin : VPWR ;
      related_ground_pin : VGND ;
      function : "0" ;
    }
  }
  cell (acrosync_hv__inv_1) {
    area : 5.8608 ;
    cell_leakage_power : 0.01681 ;
    leakage_power () {
      when : "!A" ;
      value : 0.02272 ;
      related_pg_pin : VPWR ;
    }
    leakage_power () {
      when : "A" ;
      value : 0.01091 ;
      related_pg_pin : VPWR ;
    }
    pg_pin (VPWR) {
      pg_type : primary_power ;
      voltage_name : VPWR ;
    }
    pg_pin (VGND) {
      pg_type : primary_ground ;
      voltage_name : VGND ;
    }
    pin (A) {
      direction : input ;
      related_power_pin : VPWR ;
      related_ground_pin : VGND ;
      capacitance : 0.00437 ;
      rise_capacitance : 0.00437 ;
      fall_capacitance : 0.00437 ;
      max_transition : 1.50 ;
    }
    pin (Y) {
      direction : output ;
      related_power_pin : VPWR ;
      related_ground_pin : VGND ;
      function : "!A" ;
      max_capacitance : 0.060 ;
      timing () {
        related_pin : "A" ;
        timing_sense : negative_unate ;
        timing_type : combinational ;
        cell_rise (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.04939, 0.08091, 0.13465, 0.27006, 0.49406", \
                  "0.07371, 0.11492, 0.16813, 0.30292, 0.52701", \
                  "0.11430, 0.17228, 0.24848, 0.39152, 0.61329", \
                  "0.17613, 0.25632, 0.35732, 0.55263, 0.79484", \
                  "0.23803, 0.33772, 0.46181, 0.69513, 0.99392") ;
        }
        rise_transition (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.03314, 0.07411, 0.14895, 0.34138, 0.66210", \
                  "0.05514, 0.08905, 0.15258, 0.34138, 0.66210", \
                  "0.08736, 0.13673, 0.20247, 0.35951, 0.66220", \
                  "0.14333, 0.20584, 0.29019, 0.45977, 0.71863", \
                  "0.20090, 0.27892, 0.37605, 0.57541, 0.83753") ;
        }
        cell_fall (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.04428, 0.07217, 0.11901, 0.23689, 0.43199", \
                  "0.05502, 0.09528, 0.14537, 0.26308, 0.45833", \
                  "0.06099, 0.11931, 0.19414, 0.33355, 0.52710", \
                  "0.05286, 0.13368, 0.23572, 0.42826, 0.66819", \
                  "0.03155, 0.13107, 0.25653, 0.49042, 0.78465") ;
        }
        fall_transition (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.02694, 0.05823, 0.11765, 0.27048, 0.52520", \
                  "0.04802, 0.07765, 0.12477, 0.27048, 0.52520", \
                  "0.08533, 0.12753, 0.18359, 0.30147, 0.52952", \
                  "0.14549, 0.20512, 0.27808, 0.42222, 0.61567", \
                  "0.20687, 0.28367, 0.37419, 0.54368, 0.76564") ;
        }
      }
      internal_power () {
        related_pin : "A" ;
        related_pg_pin : VPWR ;
        rise_power (pwr_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.037941, 0.039356, 0.040625, 0.041709, 0.042214", \
                  "0.040888, 0.040320, 0.040427, 0.041135, 0.041748", \
                  "0.052706, 0.049684, 0.047102, 0.044659, 0.043577", \
                  "0.079531, 0.073817, 0.067880, 0.060050, 0.054249", \
                  "0.113009, 0.105462, 0.096760, 0.084074, 0.073158") ;
        }
        fall_power (pwr_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("-0.011112, -0.009418, -0.008193, -0.007275, -0.006879", \
                  "-0.009286, -0.009272, -0.008687, -0.007788, -0.007229", \
                  "0.001714, -0.001297, -0.003445, -0.005089, -0.005746", \
                  "0.028142, 0.021879, 0.015558, 0.008153, 0.003243", \
                  "0.061435, 0.053094, 0.043446, 0.030128, 0.019865") ;
        }
      }
    }
  }
  cell (acrosync_hv__inv_4) {
    area : 15.6288 ;
    cell_leakage_power : 0.06725 ;
    leakage_power () {
      when : "!A" ;
      value : 0.09087 ;
      related_pg_pin : VPWR ;
    }
    leakage_power () {
      when : "A" ;
      value : 0.04364 ;
      related_pg_pin : VPWR ;
    }
    pg_pin (VPWR) {
      pg_type : primary_power ;
      voltage_name : VPWR ;
    }
    pg_pin (VGND) {
      pg_type : primary_ground ;
      voltage_name : VGND ;
    }
    pin (A) {
      direction : input ;
      related_power_pin : VPWR ;
      related_ground_pin : VGND ;
      capacitance : 0.01769 ;
      rise_capacitance : 0.01769 ;
      fall_capacitance : 0.01769 ;
      max_transition : 1.50 ;
    }
    pin (Y) {
      direction : output ;
      related_power_pin : VPWR ;
      related_ground_pin : VGND ;
      function : "!A" ;
      max_capacitance : 0.060 ;
      timing () {
        related_pin : "A" ;
        timing_sense : negative_unate ;
        timing_type : combinational ;
        cell_rise (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.03988, 0.04823, 0.06217, 0.09740, 0.15468", \
                  "0.05729, 0.07154, 0.09208, 0.13171, 0.18779", \
                  "0.09060, 0.11097, 0.13954, 0.19719, 0.27255", \
                  "0.14255, 0.17125, 0.21125, 0.28932, 0.38930", \
                  "0.19628, 0.23185, 0.28160, 0.37845, 0.50021") ;
        }
        rise_transition (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.02324, 0.03109, 0.04774, 0.09586, 0.17604", \
                  "0.03997, 0.05274, 0.07024, 0.10622, 0.17766", \
                  "0.06803, 0.08411, 0.10766, 0.15807, 0.22276", \
                  "0.11600, 0.13878, 0.17003, 0.23187, 0.31759", \
                  "0.16635, 0.19511, 0.23457, 0.30983, 0.40691") ;
        }
        cell_fall (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.03409, 0.04306, 0.05554, 0.08645, 0.13632", \
                  "0.03854, 0.05254, 0.07255, 0.11201, 0.16249", \
                  "0.03653, 0.05715, 0.08614, 0.14351, 0.21765", \
                  "0.01882, 0.04742, 0.08763, 0.16673, 0.26725", \
                  "-0.01030, 0.02481, 0.07430, 0.17167, 0.29507") ;
        }
        fall_transition (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.01959, 0.02547, 0.03798, 0.07549, 0.13916", \
                  "0.03582, 0.04617, 0.06101, 0.09023, 0.14375", \
                  "0.06744, 0.08267, 0.10347, 0.14549, 0.20111", \
                  "0.11893, 0.14157, 0.17186, 0.22874, 0.30118", \
                  "0.17270, 0.20181, 0.24096, 0.31358, 0.40156") ;
        }
      }
      internal_power () {
        related_pin : "A" ;
        related_pg_pin : VPWR ;
        rise_power (pwr_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.142617, 0.144399, 0.147468, 0.152975, 0.157453", \
                  "0.158483, 0.156735, 0.155148, 0.154341, 0.155585", \
                  "0.209940, 0.204628, 0.198031, 0.187852, 0.179226", \
                  "0.320984, 0.312543, 0.300792, 0.279850, 0.258308", \
                  "0.457195, 0.446846, 0.431828, 0.402887, 0.370409") ;
        }
        fall_power (pwr_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("-0.061309, -0.058425, -0.054417, -0.048452, -0.044336", \
                  "-0.049217, -0.050355, -0.050806, -0.049496, -0.046835", \
                  "0.000281, -0.005363, -0.012254, -0.021811, -0.028539", \
                  "0.110449, 0.101178, 0.088250, 0.065267, 0.042845", \
                  "0.246320, 0.234854, 0.218219, 0.186098, 0.150160") ;
        }
      }
    }
  }
  cell (acrosync_hv__buf_2) {
    area : 13.6752 ;
    cell_leakage_power : 0.05043 ;
    leakage_power () {
      when : "!A" ;
      value : 0.04451 ;
      related_pg_pin : VPWR ;
    }
    leakage_power () {
      when : "A" ;
      value : 0.05635 ;
      related_pg_pin : VPWR ;
    }
    pg_pin (VPWR) {
      pg_type : primary_power ;
      voltage_name : VPWR ;
    }
    pg_pin (VGND) {
      pg_type : primary_ground ;
      voltage_name : VGND ;
    }
    pin (A) {
      direction : input ;
      related_power_pin : VPWR ;
      related_ground_pin : VGND ;
      capacitance : 0.00310 ;
      rise_capacitance : 0.00310 ;
      fall_capacitance : 0.00310 ;
      max_transition : 1.50 ;
    }
    pin (X) {
      direction : output ;
      related_power_pin : VPWR ;
      related_ground_pin : VGND ;
      function : "A" ;
      max_capacitance : 0.060 ;
      timing () {
        related_pin : "A" ;
        timing_sense : positive_unate ;
        timing_type : combinational ;
        cell_rise (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.18120, 0.20586, 0.24108, 0.31607, 0.43059", \
                  "0.20651, 0.23112, 0.26620, 0.34095, 0.45541", \
                  "0.26450, 0.28974, 0.32545, 0.40026, 0.51392", \
                  "0.32125, 0.34893, 0.38723, 0.46612, 0.58057", \
                  "0.35623, 0.38637, 0.42711, 0.51070, 0.62696") ;
        }
        rise_transition (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.04550, 0.06842, 0.10379, 0.19210, 0.34670", \
                  "0.04550, 0.06845, 0.10389, 0.19220, 0.34673", \
                  "0.05421, 0.07617, 0.11089, 0.19612, 0.34795", \
                  "0.07120, 0.09227, 0.12750, 0.21038, 0.35619", \
                  "0.08844, 0.10935, 0.14448, 0.22665, 0.36640") ;
        }
        cell_fall (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.20415, 0.22969, 0.26518, 0.33805, 0.44234", \
                  "0.23663, 0.26210, 0.29742, 0.37013, 0.47442", \
                  "0.32297, 0.34858, 0.38348, 0.45566, 0.55965", \
                  "0.44763, 0.47583, 0.51353, 0.58990, 0.69630", \
                  "0.56678, 0.59710, 0.63735, 0.71709, 0.82576") ;
        }
        fall_transition (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.04932, 0.06872, 0.09861, 0.16899, 0.28790", \
                  "0.04932, 0.06875, 0.09870, 0.16909, 0.28794", \
                  "0.05512, 0.07365, 0.10254, 0.17139, 0.28901", \
                  "0.07247, 0.09171, 0.12021, 0.18721, 0.29981", \
                  "0.08820, 0.10819, 0.13663, 0.20216, 0.31104") ;
        }
      }
      internal_power () {
        related_pin : "A" ;
        related_pg_pin : VPWR ;
        rise_power (pwr_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.073079, 0.070721, 0.070330, 0.071607, 0.073174", \
                  "0.072921, 0.070484, 0.069874, 0.070782, 0.072296", \
                  "0.084026, 0.079505, 0.077026, 0.075623, 0.075870", \
                  "0.110589, 0.102556, 0.097321, 0.092753, 0.090671", \
                  "0.143476, 0.132925, 0.124794, 0.117282, 0.112870") ;
        }
        fall_power (pwr_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.106283, 0.102078, 0.100894, 0.101743, 0.102915", \
                  "0.106022, 0.101688, 0.100300, 0.100938, 0.102158", \
                  "0.114961, 0.109435, 0.106508, 0.105385, 0.105850", \
                  "0.141394, 0.132926, 0.126485, 0.121985, 0.120421", \
                  "0.172571, 0.162366, 0.152989, 0.145271, 0.141537") ;
        }
      }
    }
  }
  cell (acrosync_hv__buf_8) {
    area : 35.1648 ;
    cell_leakage_power : 0.16813 ;
    leakage_power () {
      when : "!A" ;
      value : 0.13271 ;
      related_pg_pin : VPWR ;
    }
    leakage_power () {
      when : "A" ;
      value : 0.20355 ;
      related_pg_pin : VPWR ;
    }
    pg_pin (VPWR) {
      pg_type : primary_power ;
      voltage_name : VPWR ;
    }
    pg_pin (VGND) {
      pg_type : primary_ground ;
      voltage_name : VGND ;
    }
    pin (A) {
      direction : input ;
      related_power_pin : VPWR ;
      related_ground_pin : VGND ;
      capacitance : 0.00899 ;
      rise_capacitance : 0.00899 ;
      fall_capacitance : 0.00899 ;
      max_transition : 1.50 ;
    }
    pin (X) {
      direction : output ;
      related_power_pin : VPWR ;
      related_ground_pin : VGND ;
      function : "A" ;
      max_capacitance : 0.060 ;
      timing () {
        related_pin : "A" ;
        timing_sense : positive_unate ;
        timing_type : combinational ;
        cell_rise (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.18599, 0.19321, 0.20445, 0.22969, 0.26550", \
                  "0.21227, 0.21949, 0.23071, 0.25591, 0.29159", \
                  "0.27581, 0.28328, 0.29474, 0.32003, 0.35586", \
                  "0.34237, 0.35062, 0.36327, 0.39041, 0.42874", \
                  "0.38740, 0.39625, 0.40990, 0.43899, 0.47926") ;
        }
        rise_transition (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.04525, 0.05091, 0.06088, 0.08529, 0.12232", \
                  "0.04526, 0.05090, 0.06089, 0.08532, 0.12240", \
                  "0.05373, 0.05900, 0.06831, 0.09190, 0.12786", \
                  "0.07243, 0.07755, 0.08636, 0.10912, 0.14539", \
                  "0.09034, 0.09540, 0.10417, 0.12606, 0.16238") ;
        }
        cell_fall (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.20636, 0.21398, 0.22567, 0.25096, 0.28636", \
                  "0.23962, 0.24723, 0.25889, 0.28409, 0.31936", \
                  "0.32832, 0.33595, 0.34756, 0.37237, 0.40707", \
                  "0.45736, 0.46573, 0.47859, 0.50582, 0.54276", \
                  "0.57799, 0.58687, 0.60061, 0.62977, 0.66888") ;
        }
        fall_transition (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.04894, 0.05426, 0.06282, 0.08282, 0.11349", \
                  "0.04894, 0.05426, 0.06283, 0.08286, 0.11357", \
                  "0.05387, 0.05890, 0.06709, 0.08638, 0.11632", \
                  "0.07349, 0.07870, 0.08708, 0.10595, 0.13483", \
                  "0.08989, 0.09516, 0.10384, 0.12323, 0.15166") ;
        }
      }
      internal_power () {
        related_pin : "A" ;
        related_pg_pin : VPWR ;
        rise_power (pwr_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.310639, 0.303194, 0.295861, 0.289743, 0.288872", \
                  "0.309832, 0.302366, 0.294957, 0.288502, 0.286879", \
                  "0.351427, 0.341695, 0.330518, 0.317737, 0.309807", \
                  "0.451902, 0.438613, 0.420146, 0.394502, 0.377009", \
                  "0.568696, 0.553710, 0.531369, 0.494307, 0.467181") ;
        }
        fall_power (pwr_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.405323, 0.396921, 0.386255, 0.374359, 0.371679", \
                  "0.404603, 0.396129, 0.385285, 0.372890, 0.369557", \
                  "0.435131, 0.425617, 0.413091, 0.396455, 0.388116", \
                  "0.536092, 0.523575, 0.505576, 0.475718, 0.454954", \
                  "0.647282, 0.633316, 0.612417, 0.573946, 0.541896") ;
        }
      }
    }
  }
  cell (acrosync_hv__clkbuf_4) {
    area : 19.5360 ;
    cell_leakage_power : 0.08407 ;
    leakage_power () {
      when : "!A" ;
      value : 0.06636 ;
      related_pg_pin : VPWR ;
    }
    leakage_power () {
      when : "A" ;
      value : 0.10178 ;
      related_pg_pin : VPWR ;
    }
    pg_pin (VPWR) {
      pg_type : primary_power ;
      voltage_name : VPWR ;
    }
    pg_pin (VGND) {
      pg_type : primary_ground ;
      voltage_name : VGND ;
    }
    pin (A) {
      direction : input ;
      related_power_pin : VPWR ;
      related_ground_pin : VGND ;
      capacitance : 0.00488 ;
      rise_capacitance : 0.00488 ;
      fall_capacitance : 0.00488 ;
      max_transition : 1.50 ;
    }
    pin (X) {
      direction : output ;
      related_power_pin : VPWR ;
      related_ground_pin : VGND ;
      function : "A" ;
      max_capacitance : 0.060 ;
      timing () {
        related_pin : "A" ;
        timing_sense : positive_unate ;
        timing_type : combinational ;
        cell_rise (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.19922, 0.21207, 0.23112, 0.27223, 0.32957", \
                  "0.22517, 0.23802, 0.25704, 0.29806, 0.35527", \
                  "0.29148, 0.30471, 0.32391, 0.36488, 0.42169", \
                  "0.36569, 0.38046, 0.40165, 0.44569, 0.50610", \
                  "0.41983, 0.43574, 0.45863, 0.50528, 0.56892") ;
        }
        rise_transition (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.04844, 0.05860, 0.07596, 0.11660, 0.18089", \
                  "0.04843, 0.05859, 0.07599, 0.11666, 0.18097", \
                  "0.05596, 0.06560, 0.08216, 0.12150, 0.18415", \
                  "0.07492, 0.08458, 0.10046, 0.13992, 0.20082", \
                  "0.09230, 0.10207, 0.11790, 0.15692, 0.21728") ;
        }
        cell_fall (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.20776, 0.22146, 0.24153, 0.28422, 0.34320", \
                  "0.24105, 0.25473, 0.27474, 0.31728, 0.37614", \
                  "0.32888, 0.34259, 0.36235, 0.40419, 0.46245", \
                  "0.45436, 0.46951, 0.49127, 0.53590, 0.59699", \
                  "0.56939, 0.58557, 0.60894, 0.65626, 0.71984") ;
        }
        fall_transition (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.04858, 0.05869, 0.07466, 0.11187, 0.17000", \
                  "0.04858, 0.05869, 0.07469, 0.11195, 0.17009", \
                  "0.05336, 0.06299, 0.07838, 0.11473, 0.17203", \
                  "0.07214, 0.08210, 0.09733, 0.13268, 0.18767", \
                  "0.08817, 0.09844, 0.11417, 0.14920, 0.20287") ;
        }
      }
      internal_power () {
        related_pin : "A" ;
        related_pg_pin : VPWR ;
        rise_power (pwr_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.174777, 0.168080, 0.163232, 0.160644, 0.161410", \
                  "0.174016, 0.167293, 0.162370, 0.159449, 0.159806", \
                  "0.194357, 0.185945, 0.178520, 0.171706, 0.168567", \
                  "0.247734, 0.235868, 0.222380, 0.208339, 0.199759", \
                  "0.308924, 0.295340, 0.277797, 0.256714, 0.243177") ;
        }
        fall_power (pwr_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.212572, 0.205769, 0.200299, 0.198375, 0.200025", \
                  "0.212154, 0.205281, 0.199646, 0.197279, 0.198594", \
                  "0.228220, 0.220283, 0.212855, 0.207170, 0.205665", \
                  "0.280609, 0.269379, 0.256263, 0.242539, 0.235393", \
                  "0.339461, 0.326496, 0.309827, 0.288954, 0.276688") ;
        }
      }
    }
  }
  cell (acrosync_hv__nand2_1) {
    area : 9.7680 ;
    cell_leakage_power : 0.02390 ;
    leakage_power () {
      when : "!A&!B" ;
      value : 0.01293 ;
      related_pg_pin : VPWR ;
    }
    leakage_power () {
      when : "!A&B" ;
      value : 0.03779 ;
      related_pg_pin : VPWR ;
    }
    leakage_power () {
      when : "A&!B" ;
      value : 0.02307 ;
      related_pg_pin : VPWR ;
    }
    leakage_power () {
      when : "A&B" ;
      value : 0.02182 ;
      related_pg_pin : VPWR ;
    }
    pg_pin (VPWR) {
      pg_type : primary_power ;
      voltage_name : VPWR ;
    }
    pg_pin (VGND) {
      pg_type : primary_ground ;
      voltage_name : VGND ;
    }
    pin (A) {
      direction : input ;
      related_power_pin : VPWR ;
      related_ground_pin : VGND ;
      capacitance : 0.00449 ;
      rise_capacitance : 0.00450 ;
      fall_capacitance : 0.00448 ;
      max_transition : 1.50 ;
    }
    pin (B) {
      direction : input ;
      related_power_pin : VPWR ;
      related_ground_pin : VGND ;
      capacitance : 0.00466 ;
      rise_capacitance : 0.00466 ;
      fall_capacitance : 0.00466 ;
      max_transition : 1.50 ;
    }
    pin (Y) {
      direction : output ;
      related_power_pin : VPWR ;
      related_ground_pin : VGND ;
      function : "!(A&B)" ;
      max_capacitance : 0.060 ;
      timing () {
        related_pin : "A" ;
        timing_sense : negative_unate ;
        timing_type : combinational ;
        cell_rise (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.06744, 0.09893, 0.15223, 0.28719, 0.51097", \
                  "0.09889, 0.13316, 0.18573, 0.32042, 0.54421", \
                  "0.15006, 0.19965, 0.26983, 0.40860, 0.63051", \
                  "0.22809, 0.29417, 0.38614, 0.57334, 0.81103", \
                  "0.30591, 0.38713, 0.49829, 0.72011, 1.01231") ;
        }
        rise_transition (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.05135, 0.09416, 0.16903, 0.36156, 0.68240", \
                  "0.07098, 0.10401, 0.17087, 0.36156, 0.68240", \
                  "0.11115, 0.15569, 0.21671, 0.37703, 0.68241", \
                  "0.17560, 0.23186, 0.31195, 0.47529, 0.73607", \
                  "0.24212, 0.31186, 0.40405, 0.59652, 0.85459") ;
        }
        cell_fall (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.06835, 0.10737, 0.17248, 0.33623, 0.60735", \
                  "0.07595, 0.11971, 0.18516, 0.34954, 0.62122", \
                  "0.08160, 0.13775, 0.21637, 0.38711, 0.65774", \
                  "0.07528, 0.15063, 0.25129, 0.45315, 0.73901", \
                  "0.05542, 0.14716, 0.26920, 0.50528, 0.82186") ;
        }
        fall_transition (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.04625, 0.09542, 0.18165, 0.40333, 0.77281", \
                  "0.06251, 0.10368, 0.18377, 0.40333, 0.77281", \
                  "0.10200, 0.14493, 0.21871, 0.41553, 0.77345", \
                  "0.17122, 0.22215, 0.29886, 0.48823, 0.81107", \
                  "0.23971, 0.30313, 0.39082, 0.58560, 0.89822") ;
        }
      }
      internal_power () {
        related_pin : "A" ;
        related_pg_pin : VPWR ;
        rise_power (pwr_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.058581, 0.059423, 0.060060, 0.060572, 0.060799", \
                  "0.059898, 0.059736, 0.059900, 0.060291, 0.060565", \
                  "0.070188, 0.067798, 0.065615, 0.063489, 0.062400", \
                  "0.095856, 0.091086, 0.085454, 0.077798, 0.072217", \
                  "0.128558, 0.122323, 0.114143, 0.101171, 0.090113") ;
        }
        fall_power (pwr_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("-0.009894, -0.008093, -0.006880, -0.005999, -0.005626", \
                  "-0.010122, -0.009277, -0.008184, -0.006911, -0.006191", \
                  "-0.001648, -0.003472, -0.004636, -0.005291, -0.005387", \
                  "0.023064, 0.017725, 0.012403, 0.006314, 0.002379", \
                  "0.055403, 0.047827, 0.038964, 0.026898, 0.017770") ;
        }
      }
      timing () {
        related_pin : "B" ;
        timing_sense : negative_unate ;
        timing_type : combinational ;
        cell_rise (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.05670, 0.08900, 0.14315, 0.27880, 0.50287", \
                  "0.08299, 0.12251, 0.17573, 0.31130, 0.53569", \
                  "0.12271, 0.17955, 0.25534, 0.39827, 0.62102", \
                  "0.17913, 0.25829, 0.36019, 0.55690, 0.79987", \
                  "0.23197, 0.33089, 0.45697, 0.69420, 0.99567") ;
        }
        rise_transition (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.03797, 0.08068, 0.15552, 0.34795, 0.66866", \
                  "0.06106, 0.09292, 0.15789, 0.34795, 0.66866", \
                  "0.09733, 0.14439, 0.20720, 0.36458, 0.66866", \
                  "0.15973, 0.22009, 0.30199, 0.46683, 0.72433", \
                  "0.22320, 0.29969, 0.39535, 0.58955, 0.84637") ;
        }
        cell_fall (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.06201, 0.10097, 0.16622, 0.33017, 0.60139", \
                  "0.07783, 0.12396, 0.18842, 0.35251, 0.62412", \
                  "0.09437, 0.15745, 0.24399, 0.41494, 0.68477", \
                  "0.10607, 0.19089, 0.30328, 0.52715, 0.81576", \
                  "0.10630, 0.21006, 0.34603, 0.60993, 0.95657") ;
        }
        fall_transition (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.04612, 0.09542, 0.18164, 0.40333, 0.77281", \
                  "0.06766, 0.10691, 0.18370, 0.40333, 0.77281", \
                  "0.10373, 0.15646, 0.23219, 0.41896, 0.77281", \
                  "0.16818, 0.23365, 0.32467, 0.52037, 0.82629", \
                  "0.23404, 0.31558, 0.42010, 0.63940, 0.94805") ;
        }
      }
      internal_power () {
        related_pin : "B" ;
        related_pg_pin : VPWR ;
        rise_power (pwr_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.045763, 0.047731, 0.049282, 0.050523, 0.051074", \
                  "0.047338, 0.047563, 0.048382, 0.049672, 0.050516", \
                  "0.057393, 0.055041, 0.053225, 0.051922, 0.051596", \
                  "0.081626, 0.076617, 0.071330, 0.064677, 0.060152", \
                  "0.112273, 0.105532, 0.097505, 0.085869, 0.076342") ;
        }
        fall_power (pwr_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("-0.010173, -0.008417, -0.007128, -0.006134, -0.005700", \
                  "-0.009248, -0.008876, -0.008043, -0.006899, -0.006200", \
                  "0.000013, -0.002261, -0.003898, -0.005005, -0.005286", \
                  "0.023591, 0.018225, 0.012849, 0.006448, 0.002257", \
                  "0.053867, 0.046392, 0.037829, 0.026084, 0.016926") ;
        }
      }
    }
  }
  cell (acrosync_hv__nor2_1) {
    area : 9.7680 ;
    cell_leakage_power : 0.02348 ;
    leakage_power () {
      when : "!A&!B" ;
      value : 0.04543 ;
      related_pg_pin : VPWR ;
    }
    leakage_power () {
      when : "!A&B" ;
      value : 0.01091 ;
      related_pg_pin : VPWR ;
    }
    leakage_power () {
      when : "A&!B" ;
      value : 0.02667 ;
      related_pg_pin : VPWR ;
    }
    leakage_power () {
      when : "A&B" ;
      value : 0.01091 ;
      related_pg_pin : VPWR ;
    }
    pg_pin (VPWR) {
      pg_type : primary_power ;
      voltage_name : VPWR ;
    }
    pg_pin (VGND) {
      pg_type : primary_ground ;
      voltage_name : VGND ;
    }
    pin (A) {
      direction : input ;
      related_power_pin : VPWR ;
      related_ground_pin : VGND ;
      capacitance : 0.00450 ;
      rise_capacitance : 0.00450 ;
      fall_capacitance : 0.00450 ;
      max_transition : 1.50 ;
    }
    pin (B) {
      direction : input ;
      related_power_pin : VPWR ;
      related_ground_pin : VGND ;
      capacitance : 0.00477 ;
      rise_capacitance : 0.00477 ;
      fall_capacitance : 0.00477 ;
      max_transition : 1.50 ;
    }
    pin (Y) {
      direction : output ;
      related_power_pin : VPWR ;
      related_ground_pin : VGND ;
      function : "!(A|B)" ;
      max_capacitance : 0.060 ;
      timing () {
        related_pin : "A" ;
        timing_sense : negative_unate ;
        timing_type : combinational ;
        cell_rise (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.09566, 0.14966, 0.24112, 0.47245, 0.85583", \
                  "0.11415, 0.16966, 0.26081, 0.49286, 0.87703", \
                  "0.14644, 0.21244, 0.31291, 0.54285, 0.92540", \
                  "0.21163, 0.29240, 0.40470, 0.65612, 1.03488", \
                  "0.27890, 0.37701, 0.50690, 0.77739, 1.17781") ;
        }
        rise_transition (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.07309, 0.14589, 0.27347, 0.60136, 1.14768", \
                  "0.08513, 0.15003, 0.27361, 0.60136, 1.14768", \
                  "0.12156, 0.18666, 0.29656, 0.60534, 1.14768", \
                  "0.18672, 0.24944, 0.36322, 0.65134, 1.16371", \
                  "0.25641, 0.32477, 0.43735, 0.72940, 1.21599") ;
        }
        cell_fall (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.06633, 0.09520, 0.14267, 0.26119, 0.45671", \
                  "0.08903, 0.12165, 0.16894, 0.28741, 0.48295", \
                  "0.11100, 0.15938, 0.22673, 0.35739, 0.55160", \
                  "0.12068, 0.18685, 0.27889, 0.46141, 0.69359", \
                  "0.11423, 0.19470, 0.30716, 0.52898, 0.81519") ;
        }
        fall_transition (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.04620, 0.08117, 0.14087, 0.29378, 0.54854", \
                  "0.06558, 0.09251, 0.14455, 0.29380, 0.54854", \
                  "0.11250, 0.14914, 0.20013, 0.31964, 0.55158", \
                  "0.18861, 0.23887, 0.30511, 0.44066, 0.63325", \
                  "0.26733, 0.33213, 0.41299, 0.57115, 0.78439") ;
        }
      }
      internal_power () {
        related_pin : "A" ;
        related_pg_pin : VPWR ;
        rise_power (pwr_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.062947, 0.064139, 0.065039, 0.065779, 0.066109", \
                  "0.062323, 0.062897, 0.063681, 0.064759, 0.065452", \
                  "0.069408, 0.067795, 0.066660, 0.065908, 0.065819", \
                  "0.093040, 0.088347, 0.083567, 0.077672, 0.073607", \
                  "0.124193, 0.117519, 0.109790, 0.098762, 0.089658") ;
        }
        fall_power (pwr_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("-0.002990, -0.002582, -0.002292, -0.002063, -0.001960", \
                  "-0.003128, -0.003009, -0.002799, -0.002538, -0.002391", \
                  "0.004419, 0.002712, 0.001246, -0.000189, -0.000998", \
                  "0.027203, 0.022831, 0.017892, 0.011530, 0.007059", \
                  "0.057738, 0.051537, 0.043669, 0.031789, 0.022216") ;
        }
      }
      timing () {
        related_pin : "B" ;
        timing_sense : negative_unate ;
        timing_type : combinational ;
        cell_rise (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.07657, 0.13159, 0.22427, 0.45673, 0.84066", \
                  "0.10589, 0.16003, 0.25038, 0.48243, 0.86695", \
                  "0.15829, 0.23132, 0.33280, 0.55848, 0.93974", \
                  "0.24806, 0.33988, 0.46704, 0.72782, 1.10064", \
                  "0.34203, 0.45360, 0.60075, 0.90319, 1.30626") ;
        }
        rise_transition (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.07253, 0.14583, 0.27347, 0.60136, 1.14768", \
                  "0.08956, 0.15065, 0.27344, 0.60136, 1.14768", \
                  "0.11934, 0.19792, 0.30210, 0.60336, 1.14768", \
                  "0.17117, 0.25529, 0.38589, 0.66610, 1.16159", \
                  "0.23087, 0.32364, 0.46174, 0.77007, 1.23577") ;
        }
        cell_fall (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.05199, 0.08039, 0.12756, 0.24566, 0.44087", \
                  "0.06570, 0.10439, 0.15356, 0.27190, 0.46742", \
                  "0.06842, 0.12697, 0.20231, 0.34098, 0.53545", \
                  "0.04738, 0.13053, 0.23639, 0.43314, 0.67434", \
                  "0.00763, 0.11107, 0.24308, 0.48666, 0.78656") ;
        }
        fall_transition (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.02880, 0.06219, 0.12161, 0.27444, 0.52916", \
                  "0.04943, 0.07749, 0.12658, 0.27444, 0.52916", \
                  "0.08869, 0.12983, 0.18464, 0.30266, 0.53258", \
                  "0.15345, 0.21246, 0.28443, 0.42564, 0.61748", \
                  "0.21965, 0.29670, 0.38709, 0.55363, 0.77123") ;
        }
      }
      internal_power () {
        related_pin : "B" ;
        related_pg_pin : VPWR ;
        rise_power (pwr_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.043910, 0.045579, 0.047009, 0.048236, 0.048804", \
                  "0.045740, 0.045634, 0.046118, 0.047230, 0.048078", \
                  "0.055268, 0.053067, 0.051144, 0.049484, 0.048979", \
                  "0.077566, 0.073070, 0.068356, 0.061971, 0.057288", \
                  "0.105882, 0.099538, 0.092503, 0.082064, 0.072861") ;
        }
        fall_power (pwr_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("-0.008494, -0.006415, -0.004949, -0.003850, -0.003380", \
                  "-0.007966, -0.006968, -0.005712, -0.004310, -0.003536", \
                  "-0.000113, -0.001749, -0.002560, -0.002775, -0.002667", \
                  "0.021611, 0.016785, 0.012104, 0.007108, 0.004026", \
                  "0.049843, 0.043004, 0.035099, 0.024686, 0.017134") ;
        }
      }
    }
  }
}
