/* acrosync_hv -- ss_025C_3v00_lv1v60
   Characterised with ngspice on Magic-extracted netlists (C to ground and coupling, cthresh 0)
   of each cell placed between two tap cells; sky130A models, section 'ss'.
   Delays 50 %-50 %, transitions 20 %-80 % (slew_derate 1.0).  Index: input slew (ns) x load (pF).
   Internal energy: supply energy per output edge, less C_load*VPWR^2 on rising outputs. */
library (acrosync_hv__ss_025C_3v00_lv1v60) {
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
  voltage_map (VDDL, 1.60) ;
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
    cell_leakage_power : 0.01050 ;
    leakage_power () {
      when : "!A" ;
      value : 0.01200 ;
      related_pg_pin : VPWR ;
    }
    leakage_power () {
      when : "A" ;
      value : 0.00900 ;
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
      capacitance : 0.00423 ;
      rise_capacitance : 0.00423 ;
      fall_capacitance : 0.00423 ;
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
          values ("0.05864, 0.09797, 0.16408, 0.33056, 0.60618", \
                  "0.08906, 0.13454, 0.19988, 0.36669, 0.64282", \
                  "0.13314, 0.20435, 0.29254, 0.46102, 0.73644", \
                  "0.19925, 0.29523, 0.41964, 0.64825, 0.92903", \
                  "0.26455, 0.38268, 0.53271, 0.81820, 1.16060") ;
        }
        rise_transition (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.03868, 0.09071, 0.18187, 0.41634, 0.80711", \
                  "0.06195, 0.09958, 0.18219, 0.41634, 0.80712", \
                  "0.09569, 0.15378, 0.22359, 0.42347, 0.80711", \
                  "0.14732, 0.22389, 0.32553, 0.51112, 0.83693", \
                  "0.20129, 0.29159, 0.41316, 0.64379, 0.94086") ;
        }
        cell_fall (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.05194, 0.08534, 0.14096, 0.28097, 0.51292", \
                  "0.06945, 0.11396, 0.17049, 0.31104, 0.54341", \
                  "0.08320, 0.15088, 0.23608, 0.38913, 0.62110", \
                  "0.08629, 0.18026, 0.29907, 0.51984, 0.78095", \
                  "0.07565, 0.19221, 0.33830, 0.61116, 0.94393") ;
        }
        fall_transition (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.03038, 0.06993, 0.14074, 0.32284, 0.62640", \
                  "0.05220, 0.08343, 0.14360, 0.32285, 0.62640", \
                  "0.08829, 0.13742, 0.19823, 0.34097, 0.62646", \
                  "0.14446, 0.21144, 0.29768, 0.45635, 0.68701", \
                  "0.20081, 0.28515, 0.38912, 0.58740, 0.82629") ;
        }
      }
      internal_power () {
        related_pin : "A" ;
        related_pg_pin : VPWR ;
        rise_power (pwr_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.030720, 0.032122, 0.033130, 0.033888, 0.034215", \
                  "0.031092, 0.031405, 0.032105, 0.033102, 0.033717", \
                  "0.035151, 0.034029, 0.033349, 0.033189, 0.033489", \
                  "0.045432, 0.042659, 0.040139, 0.037356, 0.035820", \
                  "0.058824, 0.054690, 0.050559, 0.045222, 0.041325") ;
        }
        fall_power (pwr_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("-0.008383, -0.006835, -0.005877, -0.005226, -0.004963", \
                  "-0.008734, -0.007945, -0.006956, -0.005922, -0.005380", \
                  "-0.005258, -0.006120, -0.006364, -0.006036, -0.005594", \
                  "0.004790, 0.001909, -0.000466, -0.002673, -0.003695", \
                  "0.018119, 0.013729, 0.009397, 0.004348, 0.001071") ;
        }
      }
    }
  }
  cell (acrosync_hv__inv_4) {
    area : 15.6288 ;
    cell_leakage_power : 0.04201 ;
    leakage_power () {
      when : "!A" ;
      value : 0.04801 ;
      related_pg_pin : VPWR ;
    }
    leakage_power () {
      when : "A" ;
      value : 0.03601 ;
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
      capacitance : 0.01714 ;
      rise_capacitance : 0.01714 ;
      fall_capacitance : 0.01714 ;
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
          values ("0.04658, 0.05679, 0.07434, 0.11797, 0.18838", \
                  "0.06883, 0.08602, 0.10950, 0.15395, 0.22400", \
                  "0.10372, 0.12828, 0.16353, 0.23351, 0.31907", \
                  "0.15825, 0.19231, 0.24001, 0.33500, 0.45810", \
                  "0.21345, 0.25578, 0.31487, 0.43058, 0.57939") ;
        }
        rise_transition (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.02414, 0.03531, 0.05805, 0.11666, 0.21435", \
                  "0.04529, 0.05896, 0.07470, 0.12155, 0.21435", \
                  "0.07079, 0.09085, 0.12010, 0.17624, 0.24836", \
                  "0.11520, 0.14118, 0.17830, 0.25599, 0.35571", \
                  "0.16128, 0.19368, 0.23855, 0.32894, 0.45081") ;
        }
        cell_fall (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.04099, 0.05009, 0.06518, 0.10202, 0.16122", \
                  "0.04984, 0.06609, 0.08875, 0.13142, 0.19072", \
                  "0.05398, 0.07790, 0.11159, 0.17845, 0.26171", \
                  "0.04499, 0.07869, 0.12577, 0.21797, 0.33541", \
                  "0.02435, 0.06614, 0.12457, 0.23865, 0.38248") ;
        }
        fall_transition (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.02014, 0.02803, 0.04458, 0.09010, 0.16596", \
                  "0.03816, 0.04983, 0.06563, 0.09929, 0.16714", \
                  "0.06751, 0.08461, 0.10898, 0.15708, 0.21589", \
                  "0.11457, 0.13934, 0.17294, 0.23870, 0.32397", \
                  "0.16243, 0.19428, 0.23718, 0.31818, 0.42118") ;
        }
      }
      internal_power () {
        related_pin : "A" ;
        related_pg_pin : VPWR ;
        rise_power (pwr_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.113460, 0.115850, 0.119184, 0.124125, 0.127545", \
                  "0.117845, 0.117735, 0.118132, 0.120156, 0.123138", \
                  "0.136774, 0.134417, 0.131786, 0.128430, 0.126627", \
                  "0.180857, 0.176066, 0.170006, 0.160419, 0.151626", \
                  "0.236484, 0.230019, 0.221307, 0.206373, 0.191445") ;
        }
        fall_power (pwr_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("-0.049060, -0.045953, -0.042009, -0.036900, -0.033762", \
                  "-0.047479, -0.046882, -0.045394, -0.041822, -0.038088", \
                  "-0.029976, -0.032273, -0.034545, -0.036656, -0.036825", \
                  "0.013625, 0.008633, 0.002238, -0.007518, -0.015488", \
                  "0.069129, 0.062414, 0.053206, 0.037190, 0.021801") ;
        }
      }
    }
  }
  cell (acrosync_hv__buf_2) {
    area : 13.6752 ;
    cell_leakage_power : 0.03133 ;
    leakage_power () {
      when : "!A" ;
      value : 0.02965 ;
      related_pg_pin : VPWR ;
    }
    leakage_power () {
      when : "A" ;
      value : 0.03301 ;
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
      capacitance : 0.00337 ;
      rise_capacitance : 0.00337 ;
      fall_capacitance : 0.00337 ;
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
          values ("0.20035, 0.23168, 0.27392, 0.36441, 0.50482", \
                  "0.22891, 0.26018, 0.30226, 0.39256, 0.53299", \
                  "0.29723, 0.32958, 0.37228, 0.46221, 0.60227", \
                  "0.36861, 0.40444, 0.45255, 0.54725, 0.68807", \
                  "0.41606, 0.45414, 0.50627, 0.60618, 0.74787") ;
        }
        rise_transition (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.05154, 0.07855, 0.11982, 0.22872, 0.41944", \
                  "0.05156, 0.07858, 0.11991, 0.22878, 0.41945", \
                  "0.05821, 0.08525, 0.12487, 0.23065, 0.41990", \
                  "0.07376, 0.10310, 0.14411, 0.24378, 0.42619", \
                  "0.08802, 0.11759, 0.16093, 0.25752, 0.43336") ;
        }
        cell_fall (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.22655, 0.25729, 0.29889, 0.38307, 0.50543", \
                  "0.26142, 0.29206, 0.33349, 0.41756, 0.53994", \
                  "0.35471, 0.38492, 0.42590, 0.50962, 0.63201", \
                  "0.49051, 0.52426, 0.56927, 0.65772, 0.78244", \
                  "0.61075, 0.64731, 0.69568, 0.78893, 0.91607") ;
        }
        fall_transition (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.05201, 0.07561, 0.11015, 0.19396, 0.33771", \
                  "0.05205, 0.07560, 0.11020, 0.19402, 0.33773", \
                  "0.05502, 0.07797, 0.11215, 0.19515, 0.33819", \
                  "0.07373, 0.09676, 0.13061, 0.20951, 0.34638", \
                  "0.08856, 0.11248, 0.14711, 0.22411, 0.35714") ;
        }
      }
      internal_power () {
        related_pin : "A" ;
        related_pg_pin : VPWR ;
        rise_power (pwr_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.053680, 0.053785, 0.054846, 0.057042, 0.058683", \
                  "0.052817, 0.052858, 0.053751, 0.055743, 0.057426", \
                  "0.055709, 0.054762, 0.054670, 0.055644, 0.057060", \
                  "0.065501, 0.062819, 0.061482, 0.060987, 0.061578", \
                  "0.078492, 0.074167, 0.071751, 0.070005, 0.069702") ;
        }
        fall_power (pwr_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.080922, 0.080538, 0.081663, 0.083890, 0.085462", \
                  "0.080084, 0.079615, 0.080567, 0.082675, 0.084317", \
                  "0.082297, 0.081101, 0.081240, 0.082668, 0.084282", \
                  "0.093201, 0.089691, 0.088243, 0.088090, 0.088990", \
                  "0.106308, 0.101120, 0.098286, 0.096808, 0.096914") ;
        }
      }
    }
  }
  cell (acrosync_hv__buf_8) {
    area : 35.1648 ;
    cell_leakage_power : 0.10503 ;
    leakage_power () {
      when : "!A" ;
      value : 0.09603 ;
      related_pg_pin : VPWR ;
    }
    leakage_power () {
      when : "A" ;
      value : 0.11402 ;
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
      capacitance : 0.00872 ;
      rise_capacitance : 0.00872 ;
      fall_capacitance : 0.00872 ;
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
          values ("0.21890, 0.22864, 0.24385, 0.27630, 0.32049", \
                  "0.24831, 0.25805, 0.27324, 0.30565, 0.34973", \
                  "0.32378, 0.33354, 0.34876, 0.38106, 0.42481", \
                  "0.41256, 0.42317, 0.43965, 0.47574, 0.52411", \
                  "0.47330, 0.48460, 0.50211, 0.54034, 0.59272") ;
        }
        rise_transition (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.05282, 0.06093, 0.07405, 0.10280, 0.14681", \
                  "0.05289, 0.06089, 0.07406, 0.10280, 0.14687", \
                  "0.05786, 0.06557, 0.07826, 0.10646, 0.14944", \
                  "0.07782, 0.08479, 0.09760, 0.12764, 0.16998", \
                  "0.09486, 0.10178, 0.11398, 0.14497, 0.18903") ;
        }
        cell_fall (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.25043, 0.25997, 0.27459, 0.30614, 0.34897", \
                  "0.28616, 0.29565, 0.31024, 0.34172, 0.38443", \
                  "0.38172, 0.39114, 0.40555, 0.43662, 0.47894", \
                  "0.53513, 0.54537, 0.56113, 0.59447, 0.63945", \
                  "0.66740, 0.67858, 0.69561, 0.73169, 0.77997") ;
        }
        fall_transition (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.05660, 0.06308, 0.07374, 0.09840, 0.13445", \
                  "0.05652, 0.06310, 0.07381, 0.09845, 0.13455", \
                  "0.05724, 0.06376, 0.07450, 0.09935, 0.13547", \
                  "0.07839, 0.08467, 0.09476, 0.11828, 0.15283", \
                  "0.09689, 0.10325, 0.11368, 0.13763, 0.17247") ;
        }
      }
      internal_power () {
        related_pin : "A" ;
        related_pg_pin : VPWR ;
        rise_power (pwr_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.227190, 0.224775, 0.223221, 0.223434, 0.226692", \
                  "0.224872, 0.222457, 0.220866, 0.220926, 0.223731", \
                  "0.235273, 0.231705, 0.228600, 0.225864, 0.225636", \
                  "0.275527, 0.267924, 0.259881, 0.251304, 0.246255", \
                  "0.322311, 0.312381, 0.300171, 0.285810, 0.276702") ;
        }
        fall_power (pwr_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.297191, 0.292579, 0.288345, 0.286992, 0.290102", \
                  "0.295108, 0.290430, 0.286161, 0.284490, 0.287234", \
                  "0.300189, 0.295150, 0.290106, 0.286700, 0.287378", \
                  "0.342681, 0.334749, 0.324942, 0.313689, 0.308466", \
                  "0.390855, 0.381411, 0.368301, 0.349659, 0.338976") ;
        }
      }
    }
  }
  cell (acrosync_hv__clkbuf_4) {
    area : 19.5360 ;
    cell_leakage_power : 0.05251 ;
    leakage_power () {
      when : "!A" ;
      value : 0.04802 ;
      related_pg_pin : VPWR ;
    }
    leakage_power () {
      when : "A" ;
      value : 0.05701 ;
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
      capacitance : 0.00473 ;
      rise_capacitance : 0.00473 ;
      fall_capacitance : 0.00473 ;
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
          values ("0.23504, 0.25220, 0.27744, 0.32882, 0.39903", \
                  "0.26406, 0.28121, 0.30644, 0.35773, 0.42784", \
                  "0.34115, 0.35816, 0.38315, 0.43403, 0.50373", \
                  "0.43797, 0.45684, 0.48446, 0.54107, 0.61478", \
                  "0.50632, 0.52656, 0.55600, 0.61706, 0.69580") ;
        }
        rise_transition (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.05619, 0.07026, 0.09187, 0.13962, 0.21742", \
                  "0.05617, 0.07026, 0.09186, 0.13968, 0.21748", \
                  "0.05982, 0.07338, 0.09456, 0.14169, 0.21873", \
                  "0.08053, 0.09348, 0.11544, 0.16297, 0.23512", \
                  "0.09774, 0.11054, 0.13254, 0.18240, 0.25346") ;
        }
        cell_fall (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.25151, 0.26870, 0.29390, 0.34574, 0.41611", \
                  "0.28751, 0.30464, 0.32980, 0.38152, 0.45181", \
                  "0.38295, 0.39990, 0.42472, 0.47591, 0.54582", \
                  "0.53437, 0.55288, 0.57959, 0.63416, 0.70660", \
                  "0.66335, 0.68348, 0.71238, 0.77103, 0.84738") ;
        }
        fall_transition (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.05629, 0.06900, 0.08883, 0.13252, 0.20184", \
                  "0.05625, 0.06893, 0.08880, 0.13258, 0.20189", \
                  "0.05699, 0.06974, 0.08968, 0.13349, 0.20260", \
                  "0.07696, 0.08904, 0.10819, 0.15054, 0.21573", \
                  "0.09460, 0.10708, 0.12651, 0.16954, 0.23300") ;
        }
      }
      internal_power () {
        related_pin : "A" ;
        related_pg_pin : VPWR ;
        rise_power (pwr_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.127089, 0.124859, 0.124015, 0.125106, 0.127809", \
                  "0.125718, 0.123483, 0.122595, 0.123492, 0.125967", \
                  "0.130263, 0.127268, 0.125378, 0.124509, 0.125532", \
                  "0.151826, 0.145424, 0.140365, 0.136017, 0.134277", \
                  "0.176558, 0.167959, 0.159891, 0.152481, 0.148479") ;
        }
        fall_power (pwr_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.156981, 0.154163, 0.153309, 0.155172, 0.158607", \
                  "0.155875, 0.153029, 0.152083, 0.153714, 0.156960", \
                  "0.158471, 0.155164, 0.153553, 0.153760, 0.155983", \
                  "0.179784, 0.173485, 0.168396, 0.164741, 0.164045", \
                  "0.204490, 0.196280, 0.187955, 0.180797, 0.177663") ;
        }
      }
    }
  }
  cell (acrosync_hv__nand2_1) {
    area : 9.7680 ;
    cell_leakage_power : 0.01629 ;
    leakage_power () {
      when : "!A&!B" ;
      value : 0.00978 ;
      related_pg_pin : VPWR ;
    }
    leakage_power () {
      when : "!A&B" ;
      value : 0.02522 ;
      related_pg_pin : VPWR ;
    }
    leakage_power () {
      when : "A&!B" ;
      value : 0.01217 ;
      related_pg_pin : VPWR ;
    }
    leakage_power () {
      when : "A&B" ;
      value : 0.01801 ;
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
      capacitance : 0.00434 ;
      rise_capacitance : 0.00435 ;
      fall_capacitance : 0.00432 ;
      max_transition : 1.50 ;
    }
    pin (B) {
      direction : input ;
      related_power_pin : VPWR ;
      related_ground_pin : VGND ;
      capacitance : 0.00452 ;
      rise_capacitance : 0.00452 ;
      fall_capacitance : 0.00452 ;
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
          values ("0.08137, 0.12019, 0.18576, 0.35184, 0.62730", \
                  "0.11760, 0.15645, 0.22202, 0.38849, 0.66428", \
                  "0.17734, 0.23735, 0.31703, 0.48306, 0.75835", \
                  "0.26052, 0.34156, 0.45550, 0.67299, 0.95081", \
                  "0.34255, 0.44042, 0.57726, 0.84956, 1.18344") ;
        }
        rise_transition (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.06170, 0.11380, 0.20499, 0.43958, 0.83054", \
                  "0.07482, 0.11809, 0.20501, 0.43959, 0.83053", \
                  "0.12079, 0.17094, 0.23930, 0.44466, 0.83054", \
                  "0.17952, 0.24973, 0.34483, 0.52723, 0.85728", \
                  "0.23867, 0.32221, 0.43826, 0.66093, 0.95830") ;
        }
        cell_fall (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.08439, 0.13177, 0.21083, 0.41040, 0.74133", \
                  "0.09825, 0.14854, 0.22831, 0.42915, 0.76085", \
                  "0.11191, 0.17862, 0.27199, 0.47628, 0.80842", \
                  "0.11688, 0.20630, 0.32588, 0.56738, 0.90742", \
                  "0.10898, 0.21843, 0.36250, 0.64410, 1.02244") ;
        }
        fall_transition (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.05638, 0.11608, 0.22054, 0.48919, 0.93689", \
                  "0.06846, 0.12043, 0.22064, 0.48919, 0.93689", \
                  "0.10512, 0.15929, 0.24737, 0.49490, 0.93689", \
                  "0.16828, 0.22887, 0.32565, 0.55452, 0.95945", \
                  "0.23223, 0.30309, 0.40811, 0.65085, 1.03044") ;
        }
      }
      internal_power () {
        related_pin : "A" ;
        related_pg_pin : VPWR ;
        rise_power (pwr_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.047457, 0.048142, 0.048600, 0.048936, 0.049068", \
                  "0.046906, 0.047318, 0.047837, 0.048423, 0.048738", \
                  "0.049933, 0.049202, 0.048757, 0.048636, 0.048741", \
                  "0.059337, 0.057155, 0.054927, 0.052416, 0.050976", \
                  "0.072093, 0.068832, 0.065026, 0.059859, 0.056115") ;
        }
        fall_power (pwr_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("-0.006806, -0.005437, -0.004627, -0.004080, -0.003858", \
                  "-0.008205, -0.007066, -0.005947, -0.004858, -0.004309", \
                  "-0.006573, -0.006610, -0.006263, -0.005455, -0.004794", \
                  "0.001691, -0.000287, -0.001822, -0.003090, -0.003543", \
                  "0.014023, 0.010374, 0.006849, 0.002904, 0.000450") ;
        }
      }
      timing () {
        related_pin : "B" ;
        timing_sense : negative_unate ;
        timing_type : combinational ;
        cell_rise (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.06767, 0.10772, 0.17422, 0.34093, 0.61662", \
                  "0.10018, 0.14315, 0.20939, 0.37687, 0.65325", \
                  "0.14680, 0.21533, 0.30163, 0.47018, 0.74635", \
                  "0.21238, 0.30592, 0.42922, 0.65654, 0.93751", \
                  "0.27428, 0.39017, 0.54014, 0.82566, 1.16780") ;
        }
        rise_transition (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.04660, 0.09865, 0.18983, 0.42429, 0.81507", \
                  "0.06573, 0.10496, 0.18982, 0.42429, 0.81507", \
                  "0.10623, 0.16026, 0.22817, 0.43012, 0.81507", \
                  "0.16342, 0.23639, 0.33408, 0.51638, 0.84320", \
                  "0.22281, 0.30966, 0.42739, 0.65203, 0.94685") ;
        }
        cell_fall (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.07495, 0.12264, 0.20209, 0.40200, 0.73308", \
                  "0.09629, 0.14740, 0.22699, 0.42792, 0.75974", \
                  "0.11929, 0.19494, 0.29462, 0.49687, 0.82852", \
                  "0.13903, 0.23945, 0.37489, 0.63554, 0.97187", \
                  "0.14652, 0.26905, 0.43084, 0.74808, 1.14572") ;
        }
        fall_transition (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.05634, 0.11606, 0.22056, 0.48918, 0.93689", \
                  "0.07458, 0.12210, 0.22056, 0.48919, 0.93689", \
                  "0.11233, 0.17472, 0.25837, 0.49481, 0.93689", \
                  "0.17112, 0.24950, 0.35976, 0.58084, 0.96449", \
                  "0.23204, 0.32473, 0.45217, 0.71178, 1.06825") ;
        }
      }
      internal_power () {
        related_pin : "B" ;
        related_pg_pin : VPWR ;
        rise_power (pwr_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.037088, 0.038849, 0.040040, 0.040896, 0.041256", \
                  "0.036662, 0.037527, 0.038678, 0.040008, 0.040746", \
                  "0.039869, 0.039193, 0.039037, 0.039564, 0.040251", \
                  "0.049081, 0.046767, 0.044688, 0.042666, 0.041829", \
                  "0.061370, 0.057782, 0.054089, 0.049467, 0.046374") ;
        }
        fall_power (pwr_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("-0.007351, -0.005849, -0.004880, -0.004200, -0.003920", \
                  "-0.008169, -0.007220, -0.006137, -0.004996, -0.004395", \
                  "-0.005440, -0.005973, -0.005987, -0.005413, -0.004809", \
                  "0.003367, 0.001048, -0.000917, -0.002707, -0.003417", \
                  "0.015422, 0.011653, 0.007931, 0.003503, 0.000672") ;
        }
      }
    }
  }
  cell (acrosync_hv__nor2_1) {
    area : 9.7680 ;
    cell_leakage_power : 0.01587 ;
    leakage_power () {
      when : "!A&!B" ;
      value : 0.02400 ;
      related_pg_pin : VPWR ;
    }
    leakage_power () {
      when : "!A&B" ;
      value : 0.00900 ;
      related_pg_pin : VPWR ;
    }
    leakage_power () {
      when : "A&!B" ;
      value : 0.02146 ;
      related_pg_pin : VPWR ;
    }
    leakage_power () {
      when : "A&B" ;
      value : 0.00900 ;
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
      capacitance : 0.00434 ;
      rise_capacitance : 0.00434 ;
      fall_capacitance : 0.00434 ;
      max_transition : 1.50 ;
    }
    pin (B) {
      direction : input ;
      related_power_pin : VPWR ;
      related_ground_pin : VGND ;
      capacitance : 0.00462 ;
      rise_capacitance : 0.00462 ;
      fall_capacitance : 0.00462 ;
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
          values ("0.11760, 0.18478, 0.29874, 0.58767, 1.06709", \
                  "0.14353, 0.21028, 0.32454, 0.61466, 1.09497", \
                  "0.17975, 0.26316, 0.38406, 0.67330, 1.15395", \
                  "0.24223, 0.34269, 0.48706, 0.79783, 1.27534", \
                  "0.31106, 0.42926, 0.59072, 0.93581, 1.42854") ;
        }
        rise_transition (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.08844, 0.17807, 0.33479, 0.73742, 1.40826", \
                  "0.09487, 0.17875, 0.33481, 0.73742, 1.40826", \
                  "0.13380, 0.21075, 0.34930, 0.73751, 1.40826", \
                  "0.19070, 0.27540, 0.41741, 0.77246, 1.41288", \
                  "0.25280, 0.33976, 0.48907, 0.84589, 1.45356") ;
        }
        cell_fall (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.07775, 0.11215, 0.16865, 0.30970, 0.54232", \
                  "0.10633, 0.14178, 0.19846, 0.33984, 0.57264", \
                  "0.14204, 0.19733, 0.27204, 0.41813, 0.65059", \
                  "0.16894, 0.24546, 0.35174, 0.55798, 0.81032", \
                  "0.17810, 0.27217, 0.40250, 0.65924, 0.98010") ;
        }
        fall_transition (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.05406, 0.09530, 0.16630, 0.34837, 0.65190", \
                  "0.06733, 0.10119, 0.16699, 0.34837, 0.65190", \
                  "0.11340, 0.15580, 0.21158, 0.36182, 0.65195", \
                  "0.17994, 0.23915, 0.31876, 0.46998, 0.70614", \
                  "0.24633, 0.32036, 0.41737, 0.60638, 0.84081") ;
        }
      }
      internal_power () {
        related_pin : "A" ;
        related_pg_pin : VPWR ;
        rise_power (pwr_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.050315, 0.051212, 0.051825, 0.052290, 0.052386", \
                  "0.049382, 0.050060, 0.050782, 0.051609, 0.051954", \
                  "0.050351, 0.050268, 0.050423, 0.050943, 0.051303", \
                  "0.057874, 0.056060, 0.054582, 0.053196, 0.052161", \
                  "0.069750, 0.066421, 0.063158, 0.059259, 0.055452") ;
        }
        fall_power (pwr_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("-0.001236, -0.000928, -0.000727, -0.000578, -0.000516", \
                  "-0.002414, -0.001995, -0.001603, -0.001221, -0.001031", \
                  "-0.000843, -0.001153, -0.001249, -0.001181, -0.001080", \
                  "0.007038, 0.005288, 0.003596, 0.001810, 0.000778", \
                  "0.018734, 0.015798, 0.012457, 0.008146, 0.005163") ;
        }
      }
      timing () {
        related_pin : "B" ;
        timing_sense : negative_unate ;
        timing_type : combinational ;
        cell_rise (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.09452, 0.16378, 0.27937, 0.56956, 1.04955", \
                  "0.12648, 0.19207, 0.30685, 0.59817, 1.07936", \
                  "0.18174, 0.27199, 0.39026, 0.67796, 1.15844", \
                  "0.26702, 0.38303, 0.54312, 0.85148, 1.32622", \
                  "0.35650, 0.49233, 0.68008, 1.05283, 1.53655") ;
        }
        rise_transition (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.08805, 0.17803, 0.33479, 0.73742, 1.40826", \
                  "0.09898, 0.17844, 0.33478, 0.73742, 1.40826", \
                  "0.13950, 0.22215, 0.35181, 0.73741, 1.40826", \
                  "0.18393, 0.29410, 0.44601, 0.77906, 1.40944", \
                  "0.23707, 0.35643, 0.53302, 0.88323, 1.45897") ;
        }
        cell_fall (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.06056, 0.09448, 0.15044, 0.29068, 0.52273", \
                  "0.08155, 0.12360, 0.17992, 0.32101, 0.55362", \
                  "0.09601, 0.16243, 0.24644, 0.39838, 0.63101", \
                  "0.09398, 0.18816, 0.30813, 0.52919, 0.78955", \
                  "0.07375, 0.19208, 0.34163, 0.61826, 0.95207") ;
        }
        fall_transition (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.03410, 0.07455, 0.14534, 0.32747, 0.63103", \
                  "0.05348, 0.08428, 0.14679, 0.32747, 0.63102", \
                  "0.09210, 0.13903, 0.19797, 0.34302, 0.63102", \
                  "0.15248, 0.21749, 0.30134, 0.45683, 0.68851", \
                  "0.21334, 0.29605, 0.39790, 0.59162, 0.82738") ;
        }
      }
      internal_power () {
        related_pin : "B" ;
        related_pg_pin : VPWR ;
        rise_power (pwr_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.035699, 0.037205, 0.038287, 0.039108, 0.039369", \
                  "0.035503, 0.036066, 0.036956, 0.038139, 0.038742", \
                  "0.038677, 0.037931, 0.037557, 0.037755, 0.038121", \
                  "0.047190, 0.045088, 0.043092, 0.040917, 0.039393", \
                  "0.058469, 0.055213, 0.051884, 0.047463, 0.042870") ;
        }
        fall_power (pwr_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("-0.006375, -0.004563, -0.003424, -0.002652, -0.002339", \
                  "-0.007280, -0.005900, -0.004504, -0.003164, -0.002495", \
                  "-0.005308, -0.005338, -0.004785, -0.003683, -0.002871", \
                  "0.002721, 0.000740, -0.000684, -0.001591, -0.001740", \
                  "0.014007, 0.010601, 0.007302, 0.003811, 0.001838") ;
        }
      }
    }
  }
  cell (acrosync_hv__lsclk_1) {
    area : 33.2112 ;
    is_level_shifter : true ;
    level_shifter_type : LH ;
    input_voltage_range (1.65, 3.00) ;
    output_voltage_range (3.00, 3.00) ;
    cell_leakage_power : 0.07040 ;
    leakage_power () {
      when : "!A" ;
      value : 0.06486 ;
      related_pg_pin : VPWR ;
    }
    leakage_power () {
      when : "A" ;
      value : 0.07593 ;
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
      capacitance : 0.01006 ;
      rise_capacitance : 0.01006 ;
      fall_capacitance : 0.01006 ;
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
          values ("0.75427, 0.80613, 0.88344, 1.07297, 1.38425", \
                  "0.80669, 0.85855, 0.93587, 1.12539, 1.43668", \
                  "0.95440, 1.00624, 1.08357, 1.27309, 1.58438", \
                  "1.26867, 1.32051, 1.39783, 1.58735, 1.89864", \
                  "1.64446, 1.69629, 1.77361, 1.96314, 2.27443") ;
        }
        rise_transition (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.07294, 0.12392, 0.21954, 0.47920, 0.91807", \
                  "0.07293, 0.12393, 0.21954, 0.47920, 0.91807", \
                  "0.07287, 0.12391, 0.21952, 0.47920, 0.91807", \
                  "0.07285, 0.12384, 0.21952, 0.47920, 0.91807", \
                  "0.07284, 0.12383, 0.21951, 0.47920, 0.91807") ;
        }
        cell_fall (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("1.36679, 1.41541, 1.48143, 1.62782, 1.86141", \
                  "1.41220, 1.46071, 1.52666, 1.67301, 1.90660", \
                  "1.56165, 1.61010, 1.67598, 1.82231, 2.05589", \
                  "1.88964, 1.93805, 2.00389, 2.15020, 2.38379", \
                  "2.29396, 2.34234, 2.40817, 2.55446, 2.78805") ;
        }
        fall_transition (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.07029, 0.10861, 0.17147, 0.34183, 0.63999", \
                  "0.07001, 0.10823, 0.17118, 0.34172, 0.63997", \
                  "0.06970, 0.10798, 0.17097, 0.34163, 0.63995", \
                  "0.06943, 0.10780, 0.17086, 0.34158, 0.63993", \
                  "0.06936, 0.10770, 0.17078, 0.34155, 0.63993") ;
        }
      }
      internal_power () {
        related_pin : "A" ;
        related_pg_pin : VPWR ;
        rise_power (pwr_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.144155, 0.144603, 0.145468, 0.146754, 0.147582", \
                  "0.144461, 0.144908, 0.145776, 0.147060, 0.147888", \
                  "0.150124, 0.150568, 0.151437, 0.152724, 0.153546", \
                  "0.167919, 0.168368, 0.169240, 0.170529, 0.171324", \
                  "0.190573, 0.191022, 0.191895, 0.193182, 0.193716") ;
        }
        fall_power (pwr_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.200311, 0.200411, 0.201056, 0.202119, 0.202840", \
                  "0.196159, 0.196283, 0.196947, 0.198015, 0.198734", \
                  "0.192989, 0.193128, 0.193807, 0.194880, 0.195598", \
                  "0.190962, 0.191112, 0.191796, 0.192876, 0.193619", \
                  "0.189835, 0.189994, 0.190681, 0.191758, 0.192765") ;
        }
      }
    }
  }
  cell (acrosync_hv__lsbuf_1) {
    area : 37.1184 ;
    is_level_shifter : true ;
    level_shifter_type : LH ;
    input_voltage_range (1.65, 3.00) ;
    output_voltage_range (3.00, 3.00) ;
    cell_leakage_power : 0.08090 ;
    leakage_power () {
      when : "!A" ;
      value : 0.07387 ;
      related_pg_pin : VPWR ;
    }
    leakage_power () {
      when : "A" ;
      value : 0.08794 ;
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
      capacitance : 0.01006 ;
      rise_capacitance : 0.01006 ;
      fall_capacitance : 0.01006 ;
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
          values ("0.80124, 0.83691, 0.88479, 0.98643, 1.14443", \
                  "0.85367, 0.88934, 0.93722, 1.03886, 1.19686", \
                  "1.00142, 1.03707, 1.08495, 1.18659, 1.34459", \
                  "1.31569, 1.35135, 1.39921, 1.50085, 1.65886", \
                  "1.69149, 1.72714, 1.77500, 1.87665, 2.03465") ;
        }
        rise_transition (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.06649, 0.09710, 0.14242, 0.26215, 0.47506", \
                  "0.06654, 0.09708, 0.14242, 0.26216, 0.47506", \
                  "0.06653, 0.09708, 0.14240, 0.26214, 0.47506", \
                  "0.06642, 0.09705, 0.14236, 0.26214, 0.47504", \
                  "0.06643, 0.09705, 0.14236, 0.26213, 0.47504") ;
        }
        cell_fall (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("1.43009, 1.46301, 1.50784, 1.59734, 1.72347", \
                  "1.47503, 1.50795, 1.55275, 1.64224, 1.76836", \
                  "1.62415, 1.65703, 1.70183, 1.79131, 1.91743", \
                  "1.95193, 1.98480, 2.02959, 2.11906, 2.24518", \
                  "2.35612, 2.38899, 2.43378, 2.52325, 2.64936") ;
        }
        fall_transition (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.06971, 0.09328, 0.12882, 0.21140, 0.35119", \
                  "0.06936, 0.09302, 0.12865, 0.21125, 0.35113", \
                  "0.06915, 0.09283, 0.12850, 0.21114, 0.35108", \
                  "0.06909, 0.09271, 0.12839, 0.21108, 0.35104", \
                  "0.06896, 0.09265, 0.12834, 0.21104, 0.35102") ;
        }
      }
      internal_power () {
        related_pin : "A" ;
        related_pg_pin : VPWR ;
        rise_power (pwr_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.171908, 0.171033, 0.171055, 0.172263, 0.173901", \
                  "0.172217, 0.171344, 0.171365, 0.172575, 0.174213", \
                  "0.177898, 0.177023, 0.177045, 0.178257, 0.179898", \
                  "0.195703, 0.194831, 0.194856, 0.196077, 0.197721", \
                  "0.218357, 0.217483, 0.217512, 0.218730, 0.220374") ;
        }
        fall_power (pwr_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.227346, 0.224830, 0.224211, 0.224974, 0.226300", \
                  "0.223191, 0.220699, 0.220117, 0.220915, 0.222257", \
                  "0.220017, 0.217549, 0.216990, 0.217815, 0.219171", \
                  "0.217986, 0.215536, 0.214989, 0.215831, 0.217195", \
                  "0.216855, 0.214415, 0.213888, 0.214736, 0.216097") ;
        }
      }
    }
  }
}
