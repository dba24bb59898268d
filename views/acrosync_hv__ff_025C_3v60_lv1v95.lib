/* acrosync_hv -- ff_025C_3v60_lv1v95
   Characterised with ngspice on Magic-extracted netlists (C to ground and coupling, cthresh 0)
   of each cell placed between two tap cells; sky130A models, section 'ff'.
   Delays 50 %-50 %, transitions 20 %-80 % (slew_derate 1.0).  Index: input slew (ns) x load (pF).
   Internal energy: supply energy per output edge, less C_load*VPWR^2 on rising outputs. */
library (acrosync_hv__ff_025C_3v60_lv1v95) {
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
  voltage_map (VDDL, 1.95) ;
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
    cell_leakage_power : -0.00000 ;
    leakage_power () {
      value : -0.00000 ;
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
    cell_leakage_power : -0.00000 ;
    leakage_power () {
      value : -0.00000 ;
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
    cell_leakage_power : 0.03611 ;
    leakage_power () {
      when : "!A" ;
      value : 0.05914 ;
      related_pg_pin : VPWR ;
    }
    leakage_power () {
      when : "A" ;
      value : 0.01308 ;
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
          values ("0.04319, 0.06907, 0.11402, 0.22775, 0.41590", \
                  "0.06404, 0.09991, 0.14631, 0.25838, 0.44603", \
                  "0.10226, 0.15270, 0.21744, 0.34375, 0.52751", \
                  "0.16033, 0.23129, 0.31935, 0.48539, 0.70096", \
                  "0.21929, 0.30751, 0.41686, 0.61792, 0.87335") ;
        }
        rise_transition (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.03035, 0.06250, 0.12581, 0.28869, 0.56021", \
                  "0.05001, 0.08154, 0.13332, 0.28871, 0.56021", \
                  "0.08522, 0.12621, 0.18498, 0.31650, 0.56410", \
                  "0.14430, 0.20097, 0.27110, 0.41958, 0.63710", \
                  "0.20580, 0.27770, 0.36407, 0.52941, 0.76238") ;
        }
        cell_fall (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.03831, 0.06259, 0.10299, 0.20489, 0.37357", \
                  "0.04510, 0.08113, 0.12733, 0.22824, 0.39662", \
                  "0.04614, 0.09808, 0.16426, 0.29119, 0.45901", \
                  "0.03127, 0.10274, 0.19321, 0.36333, 0.58000", \
                  "0.00392, 0.09131, 0.20205, 0.40934, 0.66894") ;
        }
        fall_transition (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.02532, 0.05033, 0.10124, 0.23314, 0.45305", \
                  "0.04595, 0.07321, 0.11254, 0.23344, 0.45305", \
                  "0.08564, 0.12343, 0.17255, 0.27508, 0.46441", \
                  "0.15053, 0.20617, 0.27152, 0.39693, 0.56759", \
                  "0.21846, 0.29048, 0.37396, 0.52207, 0.71796") ;
        }
      }
      internal_power () {
        related_pin : "A" ;
        related_pg_pin : VPWR ;
        rise_power (pwr_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.046583, 0.047722, 0.049069, 0.050407, 0.051080", \
                  "0.054465, 0.052485, 0.051395, 0.051077, 0.051268", \
                  "0.079923, 0.074292, 0.068841, 0.062435, 0.058410", \
                  "0.134695, 0.125655, 0.115105, 0.099731, 0.086746", \
                  "0.201792, 0.190690, 0.176515, 0.153522, 0.131814") ;
        }
        fall_power (pwr_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("-0.013860, -0.012204, -0.010841, -0.009714, -0.009196", \
                  "-0.007604, -0.008999, -0.009416, -0.009269, -0.009031", \
                  "0.016818, 0.010732, 0.005387, -0.000036, -0.003208", \
                  "0.070976, 0.060735, 0.048946, 0.032975, 0.020975", \
                  "0.137808, 0.125020, 0.108894, 0.083308, 0.061223") ;
        }
      }
    }
  }
  cell (acrosync_hv__inv_4) {
    area : 15.6288 ;
    cell_leakage_power : 0.14444 ;
    leakage_power () {
      when : "!A" ;
      value : 0.23655 ;
      related_pg_pin : VPWR ;
    }
    leakage_power () {
      when : "A" ;
      value : 0.05233 ;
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
      capacitance : 0.01822 ;
      rise_capacitance : 0.01821 ;
      fall_capacitance : 0.01822 ;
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
          values ("0.03410, 0.04254, 0.05385, 0.08308, 0.13108", \
                  "0.05055, 0.06265, 0.08001, 0.11572, 0.16279", \
                  "0.08200, 0.09998, 0.12499, 0.17413, 0.23878", \
                  "0.13160, 0.15694, 0.19223, 0.26082, 0.34709", \
                  "0.18383, 0.21500, 0.25879, 0.34415, 0.45099") ;
        }
        rise_transition (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.02329, 0.02917, 0.04192, 0.08128, 0.14913", \
                  "0.03783, 0.04831, 0.06433, 0.09594, 0.15402", \
                  "0.06863, 0.08301, 0.10287, 0.14482, 0.20396", \
                  "0.11994, 0.14091, 0.16944, 0.22370, 0.29409", \
                  "0.17558, 0.20140, 0.23761, 0.30638, 0.39040") ;
        }
        cell_fall (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.02885, 0.03734, 0.04862, 0.07512, 0.11818", \
                  "0.03088, 0.04338, 0.06106, 0.09673, 0.14215", \
                  "0.02524, 0.04346, 0.06914, 0.11996, 0.18543", \
                  "0.00251, 0.02751, 0.06283, 0.13261, 0.22164", \
                  "-0.03116, -0.00074, 0.04240, 0.12782, 0.23672") ;
        }
        fall_transition (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.01951, 0.02432, 0.03447, 0.06518, 0.12011", \
                  "0.03555, 0.04457, 0.05772, 0.08461, 0.12847", \
                  "0.06947, 0.08369, 0.10264, 0.13915, 0.18877", \
                  "0.12650, 0.14761, 0.17592, 0.22814, 0.29172", \
                  "0.18783, 0.21472, 0.25123, 0.31881, 0.39904") ;
        }
      }
      internal_power () {
        related_pin : "A" ;
        related_pg_pin : VPWR ;
        rise_power (pwr_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.178388, 0.178939, 0.181157, 0.186325, 0.191369", \
                  "0.215238, 0.211159, 0.206575, 0.200963, 0.198281", \
                  "0.322352, 0.313668, 0.301918, 0.282031, 0.262836", \
                  "0.545411, 0.533308, 0.515513, 0.480755, 0.441439", \
                  "0.816289, 0.802055, 0.780638, 0.736524, 0.681944") ;
        }
        fall_power (pwr_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("-0.072976, -0.070786, -0.067093, -0.060895, -0.056183", \
                  "-0.040808, -0.044731, -0.048388, -0.051520, -0.052006", \
                  "0.063690, 0.054069, 0.041158, 0.020129, 0.002080", \
                  "0.285518, 0.271522, 0.251216, 0.211931, 0.168282", \
                  "0.555880, 0.539320, 0.514494, 0.463889, 0.401897") ;
        }
      }
    }
  }
  cell (acrosync_hv__buf_2) {
    area : 13.6752 ;
    cell_leakage_power : 0.10937 ;
    leakage_power () {
      when : "!A" ;
      value : 0.08730 ;
      related_pg_pin : VPWR ;
    }
    leakage_power () {
      when : "A" ;
      value : 0.13143 ;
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
      capacitance : 0.00355 ;
      rise_capacitance : 0.00355 ;
      fall_capacitance : 0.00355 ;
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
          values ("0.14147, 0.16049, 0.18847, 0.24998, 0.34554", \
                  "0.16559, 0.18444, 0.21208, 0.27313, 0.36850", \
                  "0.21005, 0.23007, 0.25831, 0.31982, 0.41445", \
                  "0.25088, 0.27350, 0.30381, 0.36800, 0.46276", \
                  "0.27090, 0.29587, 0.32892, 0.39669, 0.49426") ;
        }
        rise_transition (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.03672, 0.05465, 0.08444, 0.15995, 0.29167", \
                  "0.03686, 0.05486, 0.08473, 0.16017, 0.29175", \
                  "0.04768, 0.06436, 0.09308, 0.16578, 0.29403", \
                  "0.06495, 0.08125, 0.10880, 0.17879, 0.30179", \
                  "0.08211, 0.09913, 0.12593, 0.19536, 0.31525") ;
        }
        cell_fall (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.15531, 0.17570, 0.20427, 0.26448, 0.35283", \
                  "0.18722, 0.20746, 0.23574, 0.29569, 0.38400", \
                  "0.26298, 0.28392, 0.31259, 0.37292, 0.46085", \
                  "0.37399, 0.39698, 0.42764, 0.49025, 0.57971", \
                  "0.48098, 0.50616, 0.53971, 0.60612, 0.69853") ;
        }
        fall_transition (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.03890, 0.05481, 0.07954, 0.14017, 0.24376", \
                  "0.03907, 0.05487, 0.07981, 0.14037, 0.24384", \
                  "0.04810, 0.06356, 0.08742, 0.14550, 0.24615", \
                  "0.06422, 0.08015, 0.10300, 0.15899, 0.25599", \
                  "0.08181, 0.09877, 0.12226, 0.17682, 0.26961") ;
        }
      }
      internal_power () {
        related_pin : "A" ;
        related_pg_pin : VPWR ;
        rise_power (pwr_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.091407, 0.087439, 0.086272, 0.087127, 0.088607", \
                  "0.094525, 0.090212, 0.088335, 0.088160, 0.089294", \
                  "0.122069, 0.114077, 0.108955, 0.104738, 0.103270", \
                  "0.181869, 0.169596, 0.159661, 0.150041, 0.144194", \
                  "0.253979, 0.239208, 0.224464, 0.209707, 0.199742") ;
        }
        fall_power (pwr_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.136717, 0.130999, 0.128652, 0.128826, 0.129661", \
                  "0.139113, 0.133075, 0.130235, 0.129872, 0.130731", \
                  "0.164989, 0.156393, 0.150187, 0.146210, 0.145114", \
                  "0.222434, 0.210518, 0.199407, 0.189723, 0.184764", \
                  "0.293166, 0.279070, 0.263708, 0.247964, 0.238755") ;
        }
      }
    }
  }
  cell (acrosync_hv__buf_8) {
    area : 35.1648 ;
    cell_leakage_power : 0.36110 ;
    leakage_power () {
      when : "!A" ;
      value : 0.22294 ;
      related_pg_pin : VPWR ;
    }
    leakage_power () {
      when : "A" ;
      value : 0.49927 ;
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
      capacitance : 0.00926 ;
      rise_capacitance : 0.00926 ;
      fall_capacitance : 0.00926 ;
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
          values ("0.16320, 0.16910, 0.17813, 0.19811, 0.22753", \
                  "0.18750, 0.19338, 0.20241, 0.22231, 0.25157", \
                  "0.24198, 0.24824, 0.25772, 0.27804, 0.30726", \
                  "0.29774, 0.30464, 0.31523, 0.33761, 0.36824", \
                  "0.33276, 0.34018, 0.35172, 0.37621, 0.40909") ;
        }
        rise_transition (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.04141, 0.04584, 0.05316, 0.07279, 0.10455", \
                  "0.04133, 0.04585, 0.05326, 0.07286, 0.10465", \
                  "0.05191, 0.05591, 0.06298, 0.08116, 0.11172", \
                  "0.07090, 0.07496, 0.08190, 0.09891, 0.12797", \
                  "0.09036, 0.09433, 0.10147, 0.11868, 0.14637") ;
        }
        cell_fall (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.17626, 0.18261, 0.19237, 0.21355, 0.24329", \
                  "0.20813, 0.21446, 0.22420, 0.24527, 0.27486", \
                  "0.29005, 0.29650, 0.30637, 0.32751, 0.35686", \
                  "0.40941, 0.41637, 0.42711, 0.44998, 0.48100", \
                  "0.52416, 0.53159, 0.54321, 0.56803, 0.60138") ;
        }
        fall_transition (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.04421, 0.04869, 0.05597, 0.07255, 0.09859", \
                  "0.04416, 0.04864, 0.05600, 0.07265, 0.09869", \
                  "0.05217, 0.05653, 0.06349, 0.07948, 0.10426", \
                  "0.07015, 0.07456, 0.08175, 0.09777, 0.12158", \
                  "0.08918, 0.09367, 0.10123, 0.11786, 0.14144") ;
        }
      }
      internal_power () {
        related_pin : "A" ;
        related_pg_pin : VPWR ;
        rise_power (pwr_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.420901, 0.408805, 0.393556, 0.375808, 0.367571", \
                  "0.426604, 0.414428, 0.399042, 0.380664, 0.371077", \
                  "0.521806, 0.506938, 0.486173, 0.456246, 0.435398", \
                  "0.724943, 0.707083, 0.679878, 0.631055, 0.592157", \
                  "0.962467, 0.943186, 0.912679, 0.851008, 0.792734") ;
        }
        fall_power (pwr_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.540749, 0.528775, 0.512194, 0.486612, 0.472766", \
                  "0.545252, 0.533146, 0.516316, 0.489838, 0.474988", \
                  "0.625525, 0.611557, 0.591430, 0.557579, 0.532634", \
                  "0.820019, 0.802894, 0.777150, 0.728546, 0.683478", \
                  "1.049324, 1.030669, 1.001794, 0.943294, 0.881024") ;
        }
      }
    }
  }
  cell (acrosync_hv__clkbuf_4) {
    area : 19.5360 ;
    cell_leakage_power : 0.18053 ;
    leakage_power () {
      when : "!A" ;
      value : 0.11144 ;
      related_pg_pin : VPWR ;
    }
    leakage_power () {
      when : "A" ;
      value : 0.24963 ;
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
      capacitance : 0.00502 ;
      rise_capacitance : 0.00502 ;
      fall_capacitance : 0.00502 ;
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
          values ("0.17431, 0.18487, 0.20019, 0.23353, 0.28163", \
                  "0.19836, 0.20891, 0.22421, 0.25743, 0.30535", \
                  "0.25637, 0.26751, 0.28340, 0.31671, 0.36451", \
                  "0.32061, 0.33304, 0.35075, 0.38654, 0.43622", \
                  "0.36646, 0.37993, 0.39937, 0.43830, 0.49045") ;
        }
        rise_transition (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.04429, 0.05217, 0.06554, 0.09966, 0.15480", \
                  "0.04432, 0.05218, 0.06555, 0.09978, 0.15493", \
                  "0.05398, 0.06159, 0.07408, 0.10661, 0.15989", \
                  "0.07245, 0.08038, 0.09288, 0.12358, 0.17498", \
                  "0.09144, 0.09960, 0.11264, 0.14255, 0.19278") ;
        }
        cell_fall (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.17802, 0.18948, 0.20623, 0.24203, 0.29263", \
                  "0.20978, 0.22120, 0.23792, 0.27353, 0.32396", \
                  "0.29029, 0.30191, 0.31875, 0.35411, 0.40394", \
                  "0.40473, 0.41738, 0.43565, 0.47306, 0.52471", \
                  "0.51191, 0.52559, 0.54545, 0.58577, 0.63972") ;
        }
        fall_transition (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.04371, 0.05235, 0.06563, 0.09713, 0.14743", \
                  "0.04383, 0.05235, 0.06560, 0.09727, 0.14755", \
                  "0.05145, 0.05969, 0.07250, 0.10273, 0.15143", \
                  "0.06889, 0.07738, 0.09035, 0.11949, 0.16648", \
                  "0.08738, 0.09622, 0.10977, 0.13889, 0.18423") ;
        }
      }
      internal_power () {
        related_pin : "A" ;
        related_pg_pin : VPWR ;
        rise_power (pwr_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.236573, 0.225492, 0.214326, 0.205373, 0.202597", \
                  "0.238690, 0.227555, 0.216248, 0.206708, 0.203126", \
                  "0.286657, 0.273272, 0.257706, 0.240883, 0.230846", \
                  "0.392828, 0.376495, 0.354308, 0.324619, 0.304844", \
                  "0.517151, 0.499338, 0.473353, 0.431762, 0.402268") ;
        }
        fall_power (pwr_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.282136, 0.271817, 0.260596, 0.251586, 0.249805", \
                  "0.284352, 0.273911, 0.262346, 0.252671, 0.250224", \
                  "0.326394, 0.314008, 0.299280, 0.283102, 0.274920", \
                  "0.428227, 0.412427, 0.391723, 0.362880, 0.344735", \
                  "0.549356, 0.531774, 0.507074, 0.467406, 0.438962") ;
        }
      }
    }
  }
  cell (acrosync_hv__nand2_1) {
    area : 9.7680 ;
    cell_leakage_power : 0.04421 ;
    leakage_power () {
      when : "!A&!B" ;
      value : 0.01892 ;
      related_pg_pin : VPWR ;
    }
    leakage_power () {
      when : "!A&B" ;
      value : 0.07182 ;
      related_pg_pin : VPWR ;
    }
    leakage_power () {
      when : "A&!B" ;
      value : 0.05991 ;
      related_pg_pin : VPWR ;
    }
    leakage_power () {
      when : "A&B" ;
      value : 0.02617 ;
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
      capacitance : 0.00463 ;
      rise_capacitance : 0.00464 ;
      fall_capacitance : 0.00462 ;
      max_transition : 1.50 ;
    }
    pin (B) {
      direction : input ;
      related_power_pin : VPWR ;
      related_ground_pin : VGND ;
      capacitance : 0.00480 ;
      rise_capacitance : 0.00480 ;
      fall_capacitance : 0.00480 ;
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
          values ("0.05777, 0.08397, 0.12866, 0.24196, 0.42986", \
                  "0.08532, 0.11642, 0.16047, 0.27269, 0.46017", \
                  "0.13323, 0.17534, 0.23531, 0.35700, 0.54106", \
                  "0.20661, 0.26427, 0.34333, 0.50180, 0.71328", \
                  "0.28088, 0.35184, 0.44867, 0.63767, 0.88681") ;
        }
        rise_transition (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.04486, 0.08025, 0.14365, 0.30663, 0.57825", \
                  "0.06716, 0.09483, 0.14895, 0.30663, 0.57824", \
                  "0.10928, 0.14589, 0.20066, 0.33218, 0.58148", \
                  "0.18156, 0.23080, 0.29608, 0.43789, 0.65371", \
                  "0.25629, 0.31997, 0.39955, 0.55696, 0.78210") ;
        }
        cell_fall (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.05709, 0.09006, 0.14539, 0.28440, 0.51428", \
                  "0.06121, 0.09878, 0.15515, 0.29383, 0.52382", \
                  "0.06270, 0.11164, 0.17893, 0.32546, 0.55270", \
                  "0.04928, 0.11468, 0.20278, 0.37655, 0.62036", \
                  "0.02175, 0.10118, 0.20787, 0.41473, 0.68523") ;
        }
        fall_transition (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.03982, 0.08109, 0.15457, 0.34362, 0.65870", \
                  "0.05836, 0.09295, 0.15898, 0.34361, 0.65869", \
                  "0.10327, 0.13842, 0.19896, 0.36167, 0.66214", \
                  "0.17768, 0.22422, 0.28984, 0.44486, 0.71090", \
                  "0.25330, 0.31213, 0.39166, 0.55402, 0.81281") ;
        }
      }
      internal_power () {
        related_pin : "A" ;
        related_pg_pin : VPWR ;
        rise_power (pwr_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.071236, 0.072075, 0.072799, 0.073436, 0.073732", \
                  "0.076687, 0.075394, 0.074638, 0.074221, 0.074106", \
                  "0.100204, 0.095385, 0.090329, 0.084373, 0.080586", \
                  "0.153704, 0.145795, 0.135535, 0.119725, 0.106697", \
                  "0.220069, 0.210398, 0.196894, 0.172937, 0.149944") ;
        }
        fall_power (pwr_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("-0.013422, -0.011284, -0.009680, -0.008415, -0.007854", \
                  "-0.010208, -0.010304, -0.009776, -0.008837, -0.008192", \
                  "0.011464, 0.006718, 0.002648, -0.001323, -0.003549", \
                  "0.064111, 0.054801, 0.044010, 0.029565, 0.018850", \
                  "0.130045, 0.118135, 0.102738, 0.078377, 0.057549") ;
        }
      }
      timing () {
        related_pin : "B" ;
        timing_sense : negative_unate ;
        timing_type : combinational ;
        cell_rise (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.04924, 0.07599, 0.12136, 0.23534, 0.42357", \
                  "0.07107, 0.10625, 0.15234, 0.26535, 0.45341", \
                  "0.10606, 0.15591, 0.22130, 0.34820, 0.53320", \
                  "0.15418, 0.22454, 0.31439, 0.48410, 0.70216", \
                  "0.19899, 0.28673, 0.39859, 0.60607, 0.86708") ;
        }
        rise_transition (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.03371, 0.06809, 0.13140, 0.29430, 0.56580", \
                  "0.05586, 0.08501, 0.13748, 0.29430, 0.56581", \
                  "0.09541, 0.13475, 0.19143, 0.32131, 0.56925", \
                  "0.16173, 0.21726, 0.28623, 0.43049, 0.64417", \
                  "0.22960, 0.30157, 0.38817, 0.55049, 0.77730") ;
        }
        cell_fall (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.05324, 0.08593, 0.14120, 0.28026, 0.51020", \
                  "0.06547, 0.10617, 0.16191, 0.30008, 0.52990", \
                  "0.07903, 0.13393, 0.20849, 0.35891, 0.58514", \
                  "0.08671, 0.16115, 0.25917, 0.45164, 0.70824", \
                  "0.08414, 0.17508, 0.29408, 0.52278, 0.82188") ;
        }
        fall_transition (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.04035, 0.08107, 0.15455, 0.34361, 0.65869", \
                  "0.06154, 0.09705, 0.15992, 0.34361, 0.65870", \
                  "0.10143, 0.14564, 0.21266, 0.36885, 0.66113", \
                  "0.17071, 0.23000, 0.30695, 0.47590, 0.73369", \
                  "0.24244, 0.31772, 0.41114, 0.59462, 0.86478") ;
        }
      }
      internal_power () {
        related_pin : "B" ;
        related_pg_pin : VPWR ;
        rise_power (pwr_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.055908, 0.057888, 0.059688, 0.061279, 0.062028", \
                  "0.061494, 0.060599, 0.060575, 0.061261, 0.061895", \
                  "0.083678, 0.078934, 0.074494, 0.069815, 0.067169", \
                  "0.133193, 0.125027, 0.115304, 0.101470, 0.090508", \
                  "0.194346, 0.184195, 0.170884, 0.149170, 0.129395") ;
        }
        fall_power (pwr_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("-0.013183, -0.011348, -0.009805, -0.008507, -0.007910", \
                  "-0.008601, -0.009320, -0.009246, -0.008625, -0.008094", \
                  "0.012457, 0.007546, 0.003210, -0.001170, -0.003594", \
                  "0.061100, 0.052014, 0.041681, 0.027776, 0.017252", \
                  "0.121763, 0.110129, 0.095429, 0.072621, 0.052936") ;
        }
      }
    }
  }
  cell (acrosync_hv__nor2_1) {
    area : 9.7680 ;
    cell_leakage_power : 0.04423 ;
    leakage_power () {
      when : "!A&!B" ;
      value : 0.11828 ;
      related_pg_pin : VPWR ;
    }
    leakage_power () {
      when : "!A&B" ;
      value : 0.01308 ;
      related_pg_pin : VPWR ;
    }
    leakage_power () {
      when : "A&!B" ;
      value : 0.03252 ;
      related_pg_pin : VPWR ;
    }
    leakage_power () {
      when : "A&B" ;
      value : 0.01304 ;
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
      capacitance : 0.00465 ;
      rise_capacitance : 0.00465 ;
      fall_capacitance : 0.00465 ;
      max_transition : 1.50 ;
    }
    pin (B) {
      direction : input ;
      related_power_pin : VPWR ;
      related_ground_pin : VGND ;
      capacitance : 0.00492 ;
      rise_capacitance : 0.00492 ;
      fall_capacitance : 0.00492 ;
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
          values ("0.07972, 0.12453, 0.20053, 0.39236, 0.70991", \
                  "0.09347, 0.14159, 0.21630, 0.40788, 0.72580", \
                  "0.12929, 0.18320, 0.26489, 0.45450, 0.76803", \
                  "0.19350, 0.26374, 0.35855, 0.56239, 0.87392", \
                  "0.25861, 0.34444, 0.45791, 0.68315, 1.00971") ;
        }
        rise_transition (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.06232, 0.12326, 0.23055, 0.50638, 0.96600", \
                  "0.07860, 0.13099, 0.23184, 0.50638, 0.96600", \
                  "0.11719, 0.16847, 0.25966, 0.51540, 0.96601", \
                  "0.19239, 0.24351, 0.33184, 0.56849, 0.99204", \
                  "0.27049, 0.33010, 0.42203, 0.65390, 1.05245") ;
        }
        cell_fall (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.05773, 0.08254, 0.12348, 0.22582, 0.39475", \
                  "0.07540, 0.10547, 0.14724, 0.24900, 0.41765", \
                  "0.08854, 0.13191, 0.19226, 0.31248, 0.47934", \
                  "0.08667, 0.14520, 0.22739, 0.39000, 0.60145", \
                  "0.07019, 0.14052, 0.23990, 0.43773, 0.69192") ;
        }
        fall_transition (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.04152, 0.07096, 0.12256, 0.25462, 0.47460", \
                  "0.06457, 0.08765, 0.13006, 0.25471, 0.47460", \
                  "0.11665, 0.14785, 0.19204, 0.29208, 0.48419", \
                  "0.20494, 0.24975, 0.30622, 0.42118, 0.58577", \
                  "0.29900, 0.35807, 0.42940, 0.56175, 0.74478") ;
        }
      }
      internal_power () {
        related_pin : "A" ;
        related_pg_pin : VPWR ;
        rise_power (pwr_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.077103, 0.078597, 0.079843, 0.080928, 0.081439", \
                  "0.078709, 0.078612, 0.079010, 0.079956, 0.080719", \
                  "0.098741, 0.094636, 0.090921, 0.087016, 0.084845", \
                  "0.149541, 0.141570, 0.132291, 0.119088, 0.108407", \
                  "0.213208, 0.202961, 0.189809, 0.168707, 0.149090") ;
        }
        fall_power (pwr_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("-0.005260, -0.004819, -0.004474, -0.004193, -0.004063", \
                  "-0.002609, -0.003247, -0.003635, -0.003929, -0.004072", \
                  "0.016460, 0.012432, 0.008429, 0.003868, 0.000936", \
                  "0.065396, 0.057441, 0.047624, 0.033398, 0.022337", \
                  "0.128100, 0.117730, 0.103716, 0.080347, 0.059217") ;
        }
      }
      timing () {
        related_pin : "B" ;
        timing_sense : negative_unate ;
        timing_type : combinational ;
        cell_rise (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.06496, 0.10991, 0.18659, 0.37926, 0.69728", \
                  "0.09234, 0.13953, 0.21281, 0.40359, 0.72138", \
                  "0.14706, 0.20694, 0.29309, 0.47933, 0.79157", \
                  "0.23971, 0.31933, 0.42431, 0.64371, 0.95209", \
                  "0.33783, 0.43594, 0.56234, 0.81081, 1.15510") ;
        }
        rise_transition (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.06151, 0.12318, 0.23055, 0.50638, 0.96600", \
                  "0.08176, 0.13197, 0.23104, 0.50638, 0.96600", \
                  "0.10930, 0.17400, 0.26566, 0.51411, 0.96600", \
                  "0.16940, 0.23710, 0.34257, 0.58345, 0.99467", \
                  "0.23356, 0.31433, 0.42396, 0.68220, 1.07628") ;
        }
        cell_fall (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.04583, 0.07010, 0.11083, 0.21297, 0.38174", \
                  "0.05385, 0.08919, 0.13436, 0.23606, 0.40479", \
                  "0.04756, 0.10085, 0.16900, 0.29714, 0.46573", \
                  "0.01224, 0.08703, 0.18307, 0.36117, 0.58214", \
                  "-0.04204, 0.05001, 0.16871, 0.38998, 0.66073") ;
        }
        fall_transition (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.02607, 0.05342, 0.10474, 0.23664, 0.45654", \
                  "0.04703, 0.07358, 0.11360, 0.23664, 0.45654", \
                  "0.08889, 0.12615, 0.17475, 0.27642, 0.46672", \
                  "0.15924, 0.21496, 0.28030, 0.40377, 0.57155", \
                  "0.23295, 0.30630, 0.39067, 0.53790, 0.72965") ;
        }
      }
      internal_power () {
        related_pin : "B" ;
        related_pg_pin : VPWR ;
        rise_power (pwr_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.053442, 0.055085, 0.056778, 0.058403, 0.059206", \
                  "0.059100, 0.057959, 0.057574, 0.058050, 0.058741", \
                  "0.079507, 0.075304, 0.071134, 0.066301, 0.063518", \
                  "0.124723, 0.117198, 0.108778, 0.096350, 0.085777", \
                  "0.180864, 0.171015, 0.159113, 0.140404, 0.122357") ;
        }
        fall_power (pwr_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("-0.010661, -0.008445, -0.006732, -0.005347, -0.004725", \
                  "-0.007107, -0.006936, -0.006226, -0.005186, -0.004545", \
                  "0.011386, 0.007368, 0.004142, 0.001224, -0.000425", \
                  "0.055876, 0.047796, 0.038581, 0.026641, 0.018079", \
                  "0.111826, 0.101293, 0.087934, 0.067168, 0.049956") ;
        }
      }
    }
  }
  cell (acrosync_hv__lsclk_1) {
    area : 33.2112 ;
    is_level_shifter : true ;
    level_shifter_type : LH ;
    input_voltage_range (1.65, 3.60) ;
    output_voltage_range (3.60, 3.60) ;
    cell_leakage_power : 0.23492 ;
    leakage_power () {
      when : "!A" ;
      value : 0.23473 ;
      related_pg_pin : VPWR ;
    }
    leakage_power () {
      when : "A" ;
      value : 0.23512 ;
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
    pg_pin (VDDL) {
      pg_type : primary_power ;
      voltage_name : VDDL ;
      std_cell_main_rail : false ;
    }
    pin (A) {
      direction : input ;
      related_power_pin : VDDL ;
      related_ground_pin : VGND ;
      capacitance : 0.01091 ;
      rise_capacitance : 0.01091 ;
      fall_capacitance : 0.01091 ;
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
          values ("0.44476, 0.47881, 0.53052, 0.65825, 0.86885", \
                  "0.48576, 0.51983, 0.57153, 0.69927, 0.90987", \
                  "0.59222, 0.62628, 0.67800, 0.80573, 1.01633", \
                  "0.77363, 0.80769, 0.85940, 0.98712, 1.19773", \
                  "0.96819, 1.00225, 1.05393, 1.18162, 1.39223") ;
        }
        rise_transition (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.04890, 0.08525, 0.15098, 0.32968, 0.63243", \
                  "0.04884, 0.08528, 0.15096, 0.32968, 0.63243", \
                  "0.04892, 0.08527, 0.15098, 0.32967, 0.63243", \
                  "0.04887, 0.08531, 0.15101, 0.32969, 0.63243", \
                  "0.04902, 0.08536, 0.15103, 0.32967, 0.63243") ;
        }
        cell_fall (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.47852, 0.51101, 0.55735, 0.66252, 0.83182", \
                  "0.52842, 0.56090, 0.60723, 0.71239, 0.88170", \
                  "0.66714, 0.69963, 0.74595, 0.85110, 1.02041", \
                  "0.93993, 0.97241, 1.01870, 1.12385, 1.29315", \
                  "1.22418, 1.25662, 1.30288, 1.40802, 1.57733") ;
        }
        fall_transition (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.04483, 0.07295, 0.11965, 0.24461, 0.46146", \
                  "0.04490, 0.07287, 0.11957, 0.24457, 0.46146", \
                  "0.04486, 0.07281, 0.11955, 0.24455, 0.46146", \
                  "0.04479, 0.07276, 0.11954, 0.24454, 0.46146", \
                  "0.04498, 0.07289, 0.11961, 0.24455, 0.46146") ;
        }
      }
      internal_power () {
        related_pin : "A" ;
        related_pg_pin : VPWR ;
        rise_power (pwr_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.220242, 0.219436, 0.219712, 0.220892, 0.221879", \
                  "0.224292, 0.223491, 0.223769, 0.224950, 0.225936", \
                  "0.245181, 0.244382, 0.244663, 0.245848, 0.246834", \
                  "0.281498, 0.280675, 0.280937, 0.282107, 0.283093", \
                  "0.321178, 0.320332, 0.320551, 0.321703, 0.322693") ;
        }
        fall_power (pwr_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.239000, 0.237874, 0.238180, 0.239035, 0.239618", \
                  "0.236324, 0.235216, 0.235531, 0.236401, 0.236980", \
                  "0.234237, 0.233145, 0.233470, 0.234339, 0.234924", \
                  "0.238251, 0.237154, 0.237459, 0.238334, 0.238926", \
                  "0.243973, 0.242806, 0.243062, 0.243914, 0.244514") ;
        }
      }
    }
  }
  cell (acrosync_hv__lsbuf_1) {
    area : 37.1184 ;
    is_level_shifter : true ;
    level_shifter_type : LH ;
    input_voltage_range (1.65, 3.60) ;
    output_voltage_range (3.60, 3.60) ;
    cell_leakage_power : 0.27104 ;
    leakage_power () {
      when : "!A" ;
      value : 0.24783 ;
      related_pg_pin : VPWR ;
    }
    leakage_power () {
      when : "A" ;
      value : 0.29425 ;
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
    pg_pin (VDDL) {
      pg_type : primary_power ;
      voltage_name : VDDL ;
      std_cell_main_rail : false ;
    }
    pin (A) {
      direction : input ;
      related_power_pin : VDDL ;
      related_ground_pin : VGND ;
      capacitance : 0.01091 ;
      rise_capacitance : 0.01091 ;
      fall_capacitance : 0.01092 ;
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
          values ("0.48104, 0.50174, 0.53231, 0.60011, 0.70632", \
                  "0.52211, 0.54281, 0.57337, 0.64118, 0.74738", \
                  "0.62857, 0.64928, 0.67985, 0.74766, 0.85386", \
                  "0.80996, 0.83068, 0.86125, 0.92905, 1.03525", \
                  "1.00443, 1.02514, 1.05571, 1.12349, 1.22967") ;
        }
        rise_transition (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.04672, 0.06570, 0.09846, 0.18171, 0.32788", \
                  "0.04675, 0.06580, 0.09849, 0.18170, 0.32789", \
                  "0.04668, 0.06576, 0.09848, 0.18172, 0.32789", \
                  "0.04674, 0.06581, 0.09853, 0.18175, 0.32790", \
                  "0.04682, 0.06581, 0.09855, 0.18177, 0.32789") ;
        }
        cell_fall (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.51740, 0.53895, 0.56884, 0.63166, 0.72207", \
                  "0.56724, 0.58876, 0.61865, 0.68148, 0.77189", \
                  "0.70591, 0.72742, 0.75731, 0.82013, 0.91054", \
                  "0.97828, 0.99980, 1.02969, 1.09251, 1.18291", \
                  "1.26218, 1.28369, 1.31356, 1.37634, 1.46674") ;
        }
        fall_transition (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.04933, 0.06534, 0.09007, 0.15040, 0.25189", \
                  "0.04936, 0.06529, 0.09000, 0.15036, 0.25186", \
                  "0.04931, 0.06527, 0.08994, 0.15032, 0.25184", \
                  "0.04923, 0.06525, 0.08987, 0.15029, 0.25184", \
                  "0.04927, 0.06521, 0.08996, 0.15035, 0.25186") ;
        }
      }
      internal_power () {
        related_pin : "A" ;
        related_pg_pin : VPWR ;
        rise_power (pwr_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.274028, 0.267981, 0.264704, 0.262987, 0.263372", \
                  "0.278094, 0.272066, 0.268790, 0.267073, 0.267466", \
                  "0.299004, 0.292966, 0.289696, 0.287986, 0.288378", \
                  "0.335281, 0.329227, 0.325933, 0.324187, 0.324551", \
                  "0.374868, 0.368795, 0.365472, 0.363668, 0.364000") ;
        }
        fall_power (pwr_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.296227, 0.288278, 0.282621, 0.280119, 0.279905", \
                  "0.293549, 0.285596, 0.279981, 0.277491, 0.277300", \
                  "0.291427, 0.283517, 0.277888, 0.275446, 0.275249", \
                  "0.295255, 0.287324, 0.281718, 0.279234, 0.279056", \
                  "0.300722, 0.292775, 0.287136, 0.284576, 0.284373") ;
        }
      }
    }
  }
}
