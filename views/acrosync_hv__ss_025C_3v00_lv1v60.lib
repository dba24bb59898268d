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
          values ("0.05864, 0.09798, 0.16411, 0.33059, 0.60622", \
                  "0.08907, 0.13453, 0.19988, 0.36670, 0.64284", \
                  "0.13315, 0.20435, 0.29254, 0.46101, 0.73645", \
                  "0.19927, 0.29525, 0.41965, 0.64826, 0.92904", \
                  "0.26455, 0.38268, 0.53272, 0.81820, 1.16060") ;
        }
        rise_transition (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.03857, 0.09066, 0.18185, 0.41633, 0.80711", \
                  "0.06178, 0.09956, 0.18215, 0.41633, 0.80711", \
                  "0.09555, 0.15371, 0.22357, 0.42345, 0.80711", \
                  "0.14724, 0.22382, 0.32548, 0.51111, 0.83693", \
                  "0.20122, 0.29157, 0.41315, 0.64378, 0.94086") ;
        }
        cell_fall (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.05192, 0.08535, 0.14099, 0.28100, 0.51296", \
                  "0.06948, 0.11398, 0.17049, 0.31104, 0.54343", \
                  "0.08321, 0.15089, 0.23609, 0.38913, 0.62111", \
                  "0.08634, 0.18029, 0.29910, 0.51985, 0.78095", \
                  "0.07567, 0.19221, 0.33829, 0.61117, 0.94393") ;
        }
        fall_transition (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.03018, 0.06988, 0.14070, 0.32283, 0.62640", \
                  "0.05204, 0.08335, 0.14356, 0.32283, 0.62639", \
                  "0.08818, 0.13735, 0.19818, 0.34094, 0.62645", \
                  "0.14441, 0.21140, 0.29766, 0.45633, 0.68701", \
                  "0.20078, 0.28510, 0.38908, 0.58739, 0.82628") ;
        }
      }
      internal_power () {
        related_pin : "A" ;
        related_pg_pin : VPWR ;
        rise_power (pwr_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.030737, 0.032136, 0.033147, 0.033909, 0.034236", \
                  "0.031089, 0.031409, 0.032109, 0.033105, 0.033723", \
                  "0.035150, 0.034026, 0.033349, 0.033189, 0.033489", \
                  "0.045436, 0.042661, 0.040139, 0.037356, 0.035823", \
                  "0.058823, 0.054686, 0.050556, 0.045219, 0.041328") ;
        }
        fall_power (pwr_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("-0.008367, -0.006839, -0.005885, -0.005235, -0.004970", \
                  "-0.008740, -0.007944, -0.006962, -0.005923, -0.005380", \
                  "-0.005258, -0.006120, -0.006365, -0.006037, -0.005593", \
                  "0.004793, 0.001913, -0.000465, -0.002673, -0.003695", \
                  "0.018125, 0.013731, 0.009397, 0.004349, 0.001071") ;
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
          values ("0.04653, 0.05675, 0.07436, 0.11799, 0.18840", \
                  "0.06884, 0.08604, 0.10951, 0.15394, 0.22400", \
                  "0.10373, 0.12829, 0.16353, 0.23352, 0.31907", \
                  "0.15829, 0.19233, 0.24003, 0.33502, 0.45812", \
                  "0.21346, 0.25578, 0.31487, 0.43059, 0.57939") ;
        }
        rise_transition (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.02398, 0.03522, 0.05801, 0.11663, 0.21433", \
                  "0.04507, 0.05880, 0.07459, 0.12148, 0.21433", \
                  "0.07067, 0.09078, 0.12007, 0.17618, 0.24833", \
                  "0.11508, 0.14110, 0.17823, 0.25593, 0.35568", \
                  "0.16117, 0.19360, 0.23852, 0.32893, 0.45080") ;
        }
        cell_fall (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.04100, 0.05007, 0.06518, 0.10204, 0.16124", \
                  "0.04988, 0.06612, 0.08877, 0.13143, 0.19072", \
                  "0.05398, 0.07792, 0.11162, 0.17846, 0.26172", \
                  "0.04505, 0.07872, 0.12580, 0.21798, 0.33543", \
                  "0.02438, 0.06614, 0.12457, 0.23864, 0.38248") ;
        }
        fall_transition (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.01987, 0.02783, 0.04452, 0.09004, 0.16592", \
                  "0.03802, 0.04963, 0.06548, 0.09919, 0.16710", \
                  "0.06739, 0.08454, 0.10891, 0.15703, 0.21584", \
                  "0.11452, 0.13929, 0.17289, 0.23866, 0.32393", \
                  "0.16233, 0.19419, 0.23712, 0.31814, 0.42117") ;
        }
      }
      internal_power () {
        related_pin : "A" ;
        related_pg_pin : VPWR ;
        rise_power (pwr_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.113551, 0.115909, 0.119245, 0.124185, 0.127617", \
                  "0.117850, 0.117729, 0.118144, 0.120168, 0.123153", \
                  "0.136768, 0.134415, 0.131782, 0.128427, 0.126627", \
                  "0.180882, 0.176078, 0.170010, 0.160419, 0.151629", \
                  "0.236487, 0.230014, 0.221289, 0.206361, 0.191436") ;
        }
        fall_power (pwr_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("-0.049010, -0.045887, -0.042005, -0.036924, -0.033800", \
                  "-0.047460, -0.046900, -0.045435, -0.041823, -0.038101", \
                  "-0.029986, -0.032274, -0.034551, -0.036676, -0.036830", \
                  "0.013644, 0.008646, 0.002250, -0.007523, -0.015489", \
                  "0.069152, 0.062427, 0.053212, 0.037187, 0.021807") ;
        }
      }
    }
  }
  cell (acrosync_hv__buf_2) {
    area : 13.6752 ;
    cell_leakage_power : 0.03135 ;
    leakage_power () {
      when : "!A" ;
      value : 0.02969 ;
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
      capacitance : 0.00302 ;
      rise_capacitance : 0.00302 ;
      fall_capacitance : 0.00302 ;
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
          values ("0.22083, 0.25367, 0.29782, 0.39036, 0.53151", \
                  "0.24897, 0.28177, 0.32581, 0.41818, 0.55933", \
                  "0.32026, 0.35350, 0.39754, 0.48939, 0.63016", \
                  "0.39907, 0.43565, 0.48541, 0.58263, 0.72442", \
                  "0.45108, 0.48994, 0.54355, 0.64669, 0.78999") ;
        }
        rise_transition (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.05557, 0.08402, 0.12584, 0.23341, 0.42237", \
                  "0.05557, 0.08403, 0.12591, 0.23347, 0.42238", \
                  "0.06110, 0.08894, 0.12959, 0.23503, 0.42284", \
                  "0.07857, 0.10816, 0.15054, 0.24990, 0.42994", \
                  "0.09407, 0.12354, 0.16838, 0.26568, 0.43900") ;
        }
        cell_fall (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.25379, 0.28601, 0.32987, 0.41748, 0.54211", \
                  "0.28830, 0.32044, 0.36417, 0.45166, 0.57630", \
                  "0.38205, 0.41373, 0.45697, 0.54405, 0.66867", \
                  "0.52915, 0.56404, 0.61063, 0.70211, 0.82866", \
                  "0.65773, 0.69551, 0.74555, 0.84235, 0.97232") ;
        }
        fall_transition (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.05830, 0.08273, 0.11845, 0.20219, 0.34429", \
                  "0.05831, 0.08275, 0.11852, 0.20226, 0.34431", \
                  "0.05933, 0.08381, 0.11962, 0.20305, 0.34468", \
                  "0.07927, 0.10288, 0.13787, 0.21732, 0.35263", \
                  "0.09564, 0.12011, 0.15591, 0.23428, 0.36589") ;
        }
      }
      internal_power () {
        related_pin : "A" ;
        related_pg_pin : VPWR ;
        rise_power (pwr_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.055068, 0.054689, 0.055374, 0.057306, 0.058941", \
                  "0.054355, 0.053944, 0.054520, 0.056271, 0.057915", \
                  "0.056982, 0.055716, 0.055396, 0.056130, 0.057441", \
                  "0.066712, 0.063435, 0.061750, 0.060894, 0.061266", \
                  "0.079093, 0.074009, 0.071130, 0.068943, 0.068340") ;
        }
        fall_power (pwr_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.080000, 0.078658, 0.079220, 0.081123, 0.082679", \
                  "0.079252, 0.077858, 0.078301, 0.080096, 0.081679", \
                  "0.080735, 0.078880, 0.078696, 0.079864, 0.081392", \
                  "0.091368, 0.087184, 0.085220, 0.084645, 0.085314", \
                  "0.103891, 0.098002, 0.094438, 0.092382, 0.092156") ;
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
          values ("0.21891, 0.22864, 0.24385, 0.27631, 0.32049", \
                  "0.24830, 0.25804, 0.27323, 0.30564, 0.34972", \
                  "0.32376, 0.33352, 0.34875, 0.38103, 0.42477", \
                  "0.41256, 0.42318, 0.43966, 0.47574, 0.52411", \
                  "0.47323, 0.48453, 0.50203, 0.54025, 0.59261") ;
        }
        rise_transition (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.05265, 0.06080, 0.07390, 0.10272, 0.14675", \
                  "0.05265, 0.06080, 0.07390, 0.10275, 0.14681", \
                  "0.05776, 0.06546, 0.07816, 0.10636, 0.14937", \
                  "0.07766, 0.08476, 0.09748, 0.12756, 0.16994", \
                  "0.09484, 0.10167, 0.11387, 0.14492, 0.18898") ;
        }
        cell_fall (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.25049, 0.26002, 0.27464, 0.30619, 0.34900", \
                  "0.28617, 0.29568, 0.31027, 0.34174, 0.38445", \
                  "0.38180, 0.39119, 0.40559, 0.43666, 0.47897", \
                  "0.53510, 0.54544, 0.56123, 0.59457, 0.63952", \
                  "0.66737, 0.67852, 0.69563, 0.73171, 0.78003") ;
        }
        fall_transition (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.05643, 0.06298, 0.07368, 0.09833, 0.13442", \
                  "0.05644, 0.06298, 0.07369, 0.09836, 0.13448", \
                  "0.05709, 0.06368, 0.07444, 0.09925, 0.13540", \
                  "0.07832, 0.08457, 0.09468, 0.11823, 0.15277", \
                  "0.09678, 0.10318, 0.11365, 0.13757, 0.17247") ;
        }
      }
      internal_power () {
        related_pin : "A" ;
        related_pg_pin : VPWR ;
        rise_power (pwr_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.227154, 0.224725, 0.223179, 0.223401, 0.226662", \
                  "0.224857, 0.222427, 0.220839, 0.220881, 0.223704", \
                  "0.235248, 0.231678, 0.228567, 0.225813, 0.225594", \
                  "0.275593, 0.267975, 0.259920, 0.251304, 0.246237", \
                  "0.322341, 0.312444, 0.300210, 0.285816, 0.276681") ;
        }
        fall_power (pwr_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.297202, 0.292582, 0.288349, 0.286988, 0.290120", \
                  "0.295092, 0.290439, 0.286124, 0.284494, 0.287220", \
                  "0.300225, 0.295162, 0.290163, 0.286768, 0.287452", \
                  "0.342681, 0.334833, 0.325059, 0.313776, 0.308466", \
                  "0.390924, 0.381447, 0.368370, 0.349704, 0.339012") ;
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
          values ("0.23505, 0.25220, 0.27744, 0.32881, 0.39904", \
                  "0.26406, 0.28120, 0.30642, 0.35770, 0.42782", \
                  "0.34112, 0.35814, 0.38311, 0.43398, 0.50369", \
                  "0.43798, 0.45686, 0.48447, 0.54107, 0.61477", \
                  "0.50622, 0.52645, 0.55590, 0.61694, 0.69566") ;
        }
        rise_transition (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.05596, 0.07008, 0.09175, 0.13955, 0.21740", \
                  "0.05597, 0.07009, 0.09176, 0.13960, 0.21745", \
                  "0.05965, 0.07323, 0.09447, 0.14164, 0.21871", \
                  "0.08034, 0.09334, 0.11535, 0.16291, 0.23508", \
                  "0.09764, 0.11045, 0.13248, 0.18235, 0.25345") ;
        }
        cell_fall (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.25157, 0.26874, 0.29394, 0.34578, 0.41615", \
                  "0.28753, 0.30467, 0.32982, 0.38154, 0.45182", \
                  "0.38302, 0.39995, 0.42477, 0.47594, 0.54585", \
                  "0.53433, 0.55296, 0.57967, 0.63421, 0.70664", \
                  "0.66331, 0.68348, 0.71242, 0.77108, 0.84737") ;
        }
        fall_transition (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.05614, 0.06885, 0.08872, 0.13246, 0.20180", \
                  "0.05613, 0.06886, 0.08873, 0.13252, 0.20186", \
                  "0.05683, 0.06959, 0.08958, 0.13344, 0.20256", \
                  "0.07689, 0.08899, 0.10812, 0.15047, 0.21569", \
                  "0.09452, 0.10701, 0.12649, 0.16953, 0.23296") ;
        }
      }
      internal_power () {
        related_pin : "A" ;
        related_pg_pin : VPWR ;
        rise_power (pwr_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.127078, 0.124834, 0.123986, 0.125082, 0.127788", \
                  "0.125709, 0.123458, 0.122568, 0.123471, 0.125949", \
                  "0.130240, 0.127249, 0.125351, 0.124485, 0.125508", \
                  "0.151858, 0.145450, 0.140377, 0.136008, 0.134265", \
                  "0.176566, 0.167979, 0.159879, 0.152466, 0.148461") ;
        }
        fall_power (pwr_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.156982, 0.154147, 0.153318, 0.155186, 0.158610", \
                  "0.155877, 0.153010, 0.152094, 0.153703, 0.156955", \
                  "0.158470, 0.155202, 0.153571, 0.153789, 0.156009", \
                  "0.179776, 0.173542, 0.168437, 0.164741, 0.164061", \
                  "0.204515, 0.196323, 0.188005, 0.180808, 0.177657") ;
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
      fall_capacitance : 0.00433 ;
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
          values ("0.08139, 0.12021, 0.18579, 0.35187, 0.62735", \
                  "0.11760, 0.15645, 0.22203, 0.38850, 0.66429", \
                  "0.17736, 0.23736, 0.31703, 0.48306, 0.75836", \
                  "0.26054, 0.34157, 0.45551, 0.67300, 0.95081", \
                  "0.34259, 0.44045, 0.57727, 0.84957, 1.18344") ;
        }
        rise_transition (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.06164, 0.11376, 0.20498, 0.43958, 0.83054", \
                  "0.07474, 0.11802, 0.20498, 0.43958, 0.83053", \
                  "0.12069, 0.17090, 0.23926, 0.44465, 0.83053", \
                  "0.17942, 0.24970, 0.34479, 0.52722, 0.85727", \
                  "0.23863, 0.32218, 0.43824, 0.66092, 0.95829") ;
        }
        cell_fall (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.08437, 0.13176, 0.21082, 0.41040, 0.74134", \
                  "0.09823, 0.14853, 0.22831, 0.42915, 0.76085", \
                  "0.11191, 0.17862, 0.27198, 0.47628, 0.80842", \
                  "0.11690, 0.20632, 0.32589, 0.56738, 0.90742", \
                  "0.10900, 0.21843, 0.36250, 0.64411, 1.02244") ;
        }
        fall_transition (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.05630, 0.11604, 0.22053, 0.48917, 0.93689", \
                  "0.06836, 0.12037, 0.22062, 0.48917, 0.93689", \
                  "0.10504, 0.15926, 0.24733, 0.49488, 0.93689", \
                  "0.16823, 0.22882, 0.32562, 0.55450, 0.95944", \
                  "0.23216, 0.30303, 0.40803, 0.65083, 1.03043") ;
        }
      }
      internal_power () {
        related_pin : "A" ;
        related_pg_pin : VPWR ;
        rise_power (pwr_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.047493, 0.048182, 0.048643, 0.048984, 0.049122", \
                  "0.046936, 0.047347, 0.047868, 0.048456, 0.048777", \
                  "0.049958, 0.049226, 0.048783, 0.048666, 0.048777", \
                  "0.059366, 0.057185, 0.054957, 0.052452, 0.051015", \
                  "0.072136, 0.068874, 0.065067, 0.059901, 0.056163") ;
        }
        fall_power (pwr_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("-0.006809, -0.005442, -0.004634, -0.004088, -0.003863", \
                  "-0.008207, -0.007066, -0.005947, -0.004859, -0.004309", \
                  "-0.006576, -0.006611, -0.006264, -0.005456, -0.004792", \
                  "0.001692, -0.000286, -0.001822, -0.003091, -0.003544", \
                  "0.014031, 0.010376, 0.006851, 0.002905, 0.000449") ;
        }
      }
      timing () {
        related_pin : "B" ;
        timing_sense : negative_unate ;
        timing_type : combinational ;
        cell_rise (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.06766, 0.10774, 0.17426, 0.34096, 0.61666", \
                  "0.10019, 0.14315, 0.20939, 0.37688, 0.65326", \
                  "0.14681, 0.21533, 0.30164, 0.47018, 0.74636", \
                  "0.21237, 0.30593, 0.42923, 0.65654, 0.93751", \
                  "0.27428, 0.39019, 0.54015, 0.82566, 1.16780") ;
        }
        rise_transition (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.04653, 0.09862, 0.18981, 0.42428, 0.81506", \
                  "0.06567, 0.10487, 0.18981, 0.42428, 0.81506", \
                  "0.10612, 0.16019, 0.22813, 0.43010, 0.81506", \
                  "0.16336, 0.23634, 0.33404, 0.51636, 0.84320", \
                  "0.22274, 0.30961, 0.42736, 0.65201, 0.94684") ;
        }
        cell_fall (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.07493, 0.12264, 0.20211, 0.40202, 0.73311", \
                  "0.09629, 0.14740, 0.22700, 0.42793, 0.75975", \
                  "0.11929, 0.19495, 0.29462, 0.49687, 0.82853", \
                  "0.13907, 0.23948, 0.37492, 0.63554, 0.97187", \
                  "0.14656, 0.26906, 0.43084, 0.74810, 1.14573") ;
        }
        fall_transition (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.05627, 0.11603, 0.22053, 0.48917, 0.93689", \
                  "0.07444, 0.12205, 0.22053, 0.48917, 0.93689", \
                  "0.11224, 0.17466, 0.25835, 0.49480, 0.93689", \
                  "0.17106, 0.24945, 0.35973, 0.58081, 0.96448", \
                  "0.23202, 0.32470, 0.45214, 0.71176, 1.06824") ;
        }
      }
      internal_power () {
        related_pin : "B" ;
        related_pg_pin : VPWR ;
        rise_power (pwr_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.037100, 0.038863, 0.040057, 0.040917, 0.041277", \
                  "0.036663, 0.037531, 0.038682, 0.040014, 0.040755", \
                  "0.039868, 0.039192, 0.039037, 0.039564, 0.040251", \
                  "0.049083, 0.046769, 0.044689, 0.042666, 0.041826", \
                  "0.061369, 0.057779, 0.054088, 0.049464, 0.046377") ;
        }
        fall_power (pwr_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("-0.007353, -0.005854, -0.004887, -0.004208, -0.003925", \
                  "-0.008168, -0.007222, -0.006138, -0.004996, -0.004394", \
                  "-0.005441, -0.005971, -0.005986, -0.005414, -0.004808", \
                  "0.003369, 0.001050, -0.000917, -0.002707, -0.003418", \
                  "0.015429, 0.011655, 0.007931, 0.003503, 0.000671") ;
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
          values ("0.11764, 0.18484, 0.29881, 0.58774, 1.06718", \
                  "0.14356, 0.21032, 0.32460, 0.61472, 1.09506", \
                  "0.17980, 0.26322, 0.38411, 0.67336, 1.15402", \
                  "0.24225, 0.34273, 0.48710, 0.79789, 1.27541", \
                  "0.31105, 0.42927, 0.59075, 0.93584, 1.42859") ;
        }
        rise_transition (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.08843, 0.17805, 0.33476, 0.73740, 1.40826", \
                  "0.09478, 0.17874, 0.33478, 0.73740, 1.40826", \
                  "0.13371, 0.21069, 0.34925, 0.73750, 1.40826", \
                  "0.19060, 0.27533, 0.41735, 0.77243, 1.41287", \
                  "0.25271, 0.33971, 0.48905, 0.84587, 1.45353") ;
        }
        cell_fall (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.07780, 0.11218, 0.16868, 0.30973, 0.54236", \
                  "0.10638, 0.14179, 0.19847, 0.33985, 0.57266", \
                  "0.14209, 0.19736, 0.27206, 0.41813, 0.65061", \
                  "0.16901, 0.24551, 0.35178, 0.55800, 0.81032", \
                  "0.17820, 0.27224, 0.40253, 0.65927, 0.98012") ;
        }
        fall_transition (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.05397, 0.09527, 0.16627, 0.34835, 0.65191", \
                  "0.06722, 0.10113, 0.16695, 0.34835, 0.65190", \
                  "0.11332, 0.15575, 0.21155, 0.36180, 0.65196", \
                  "0.17987, 0.23912, 0.31875, 0.46996, 0.70613", \
                  "0.24634, 0.32037, 0.41736, 0.60638, 0.84080") ;
        }
      }
      internal_power () {
        related_pin : "A" ;
        related_pg_pin : VPWR ;
        rise_power (pwr_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.050338, 0.051231, 0.051845, 0.052314, 0.052491", \
                  "0.049394, 0.050072, 0.050795, 0.051624, 0.052068", \
                  "0.050354, 0.050273, 0.050429, 0.050952, 0.051462", \
                  "0.057870, 0.056056, 0.054583, 0.053199, 0.052509", \
                  "0.069737, 0.066405, 0.063147, 0.059259, 0.056400") ;
        }
        fall_power (pwr_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("-0.001225, -0.000919, -0.000719, -0.000571, -0.000505", \
                  "-0.002400, -0.001984, -0.001592, -0.001212, -0.001013", \
                  "-0.000831, -0.001139, -0.001237, -0.001166, -0.001061", \
                  "0.007055, 0.005305, 0.003615, 0.001826, 0.000794", \
                  "0.018758, 0.015823, 0.012479, 0.008167, 0.005183") ;
        }
      }
      timing () {
        related_pin : "B" ;
        timing_sense : negative_unate ;
        timing_type : combinational ;
        cell_rise (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.09452, 0.16379, 0.27939, 0.56958, 1.04958", \
                  "0.12648, 0.19207, 0.30686, 0.59818, 1.07938", \
                  "0.18175, 0.27199, 0.39026, 0.67796, 1.15845", \
                  "0.26703, 0.38304, 0.54313, 0.85148, 1.32623", \
                  "0.35650, 0.49233, 0.68009, 1.05283, 1.53655") ;
        }
        rise_transition (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.08801, 0.17801, 0.33476, 0.73740, 1.40826", \
                  "0.09895, 0.17840, 0.33476, 0.73740, 1.40826", \
                  "0.13944, 0.22213, 0.35178, 0.73739, 1.40826", \
                  "0.18385, 0.29405, 0.44598, 0.77904, 1.40943", \
                  "0.23699, 0.35640, 0.53299, 0.88321, 1.45897") ;
        }
        cell_fall (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.06054, 0.09450, 0.15046, 0.29071, 0.52277", \
                  "0.08157, 0.12361, 0.17992, 0.32102, 0.55363", \
                  "0.09603, 0.16244, 0.24645, 0.39838, 0.63101", \
                  "0.09400, 0.18817, 0.30813, 0.52920, 0.78955", \
                  "0.07379, 0.19209, 0.34164, 0.61826, 0.95207") ;
        }
        fall_transition (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.03405, 0.07450, 0.14532, 0.32745, 0.63102", \
                  "0.05338, 0.08416, 0.14675, 0.32746, 0.63102", \
                  "0.09201, 0.13897, 0.19794, 0.34299, 0.63102", \
                  "0.15243, 0.21746, 0.30131, 0.45681, 0.68849", \
                  "0.21333, 0.29603, 0.39790, 0.59161, 0.82737") ;
        }
      }
      internal_power () {
        related_pin : "B" ;
        related_pg_pin : VPWR ;
        rise_power (pwr_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.035708, 0.037214, 0.038296, 0.039123, 0.039462", \
                  "0.035507, 0.036068, 0.036958, 0.038142, 0.038841", \
                  "0.038677, 0.037929, 0.037556, 0.037755, 0.038271", \
                  "0.047192, 0.045090, 0.043095, 0.040920, 0.039762", \
                  "0.058471, 0.055212, 0.051885, 0.047463, 0.043989") ;
        }
        fall_power (pwr_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("-0.006367, -0.004552, -0.003421, -0.002644, -0.002327", \
                  "-0.007295, -0.005895, -0.004503, -0.003162, -0.002491", \
                  "-0.005307, -0.005333, -0.004784, -0.003683, -0.002868", \
                  "0.002721, 0.000743, -0.000684, -0.001590, -0.001740", \
                  "0.014015, 0.010606, 0.007305, 0.003811, 0.001838") ;
        }
      }
    }
  }
}
