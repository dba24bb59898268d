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
          values ("0.04939, 0.08091, 0.13463, 0.27003, 0.49402", \
                  "0.07370, 0.11492, 0.16813, 0.30291, 0.52699", \
                  "0.11429, 0.17227, 0.24848, 0.39152, 0.61329", \
                  "0.17613, 0.25632, 0.35732, 0.55263, 0.79485", \
                  "0.23804, 0.33772, 0.46181, 0.69513, 0.99393") ;
        }
        rise_transition (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.03327, 0.07412, 0.14898, 0.34140, 0.66211", \
                  "0.05533, 0.08916, 0.15263, 0.34140, 0.66211", \
                  "0.08752, 0.13681, 0.20251, 0.35953, 0.66221", \
                  "0.14343, 0.20590, 0.29022, 0.45978, 0.71864", \
                  "0.20100, 0.27895, 0.37605, 0.57542, 0.83753") ;
        }
        cell_fall (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.04427, 0.07216, 0.11899, 0.23686, 0.43197", \
                  "0.05498, 0.09526, 0.14537, 0.26307, 0.45832", \
                  "0.06096, 0.11930, 0.19413, 0.33354, 0.52710", \
                  "0.05282, 0.13365, 0.23571, 0.42825, 0.66819", \
                  "0.03156, 0.13108, 0.25654, 0.49042, 0.78465") ;
        }
        fall_transition (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.02712, 0.05827, 0.11770, 0.27050, 0.52521", \
                  "0.04818, 0.07775, 0.12483, 0.27049, 0.52522", \
                  "0.08547, 0.12760, 0.18365, 0.30150, 0.52953", \
                  "0.14555, 0.20513, 0.27813, 0.42224, 0.61568", \
                  "0.20693, 0.28373, 0.37423, 0.54370, 0.76565") ;
        }
      }
      internal_power () {
        related_pin : "A" ;
        related_pg_pin : VPWR ;
        rise_power (pwr_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.037927, 0.039341, 0.040605, 0.041686, 0.042187", \
                  "0.040893, 0.040315, 0.040424, 0.041131, 0.041742", \
                  "0.052705, 0.049681, 0.047102, 0.044659, 0.043577", \
                  "0.079526, 0.073820, 0.067884, 0.060053, 0.054249", \
                  "0.113008, 0.105467, 0.096764, 0.084074, 0.073161") ;
        }
        fall_power (pwr_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("-0.011085, -0.009409, -0.008187, -0.007267, -0.006872", \
                  "-0.009292, -0.009260, -0.008684, -0.007781, -0.007227", \
                  "0.001717, -0.001296, -0.003445, -0.005087, -0.005746", \
                  "0.028129, 0.021871, 0.015560, 0.008154, 0.003244", \
                  "0.061430, 0.053100, 0.043450, 0.030127, 0.019865") ;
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
          values ("0.03989, 0.04825, 0.06219, 0.09740, 0.15466", \
                  "0.05729, 0.07153, 0.09208, 0.13172, 0.18779", \
                  "0.09056, 0.11094, 0.13953, 0.19717, 0.27255", \
                  "0.14253, 0.17123, 0.21124, 0.28931, 0.38930", \
                  "0.19631, 0.23186, 0.28160, 0.37844, 0.50021") ;
        }
        rise_transition (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.02359, 0.03130, 0.04783, 0.09589, 0.17607", \
                  "0.04016, 0.05289, 0.07030, 0.10625, 0.17770", \
                  "0.06825, 0.08427, 0.10777, 0.15813, 0.22279", \
                  "0.11619, 0.13894, 0.17009, 0.23189, 0.31762", \
                  "0.16650, 0.19515, 0.23461, 0.30985, 0.40692") ;
        }
        cell_fall (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.03406, 0.04306, 0.05555, 0.08645, 0.13630", \
                  "0.03850, 0.05253, 0.07254, 0.11200, 0.16248", \
                  "0.03649, 0.05712, 0.08611, 0.14349, 0.21764", \
                  "0.01874, 0.04738, 0.08761, 0.16673, 0.26725", \
                  "-0.01030, 0.02482, 0.07431, 0.17168, 0.29507") ;
        }
        fall_transition (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.01979, 0.02572, 0.03819, 0.07556, 0.13920", \
                  "0.03611, 0.04633, 0.06119, 0.09034, 0.14378", \
                  "0.06756, 0.08279, 0.10358, 0.14558, 0.20115", \
                  "0.11903, 0.14160, 0.17191, 0.22878, 0.30122", \
                  "0.17278, 0.20189, 0.24102, 0.31362, 0.40159") ;
        }
      }
      internal_power () {
        related_pin : "A" ;
        related_pg_pin : VPWR ;
        rise_power (pwr_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.142581, 0.144289, 0.147394, 0.152909, 0.157374", \
                  "0.158488, 0.156749, 0.155157, 0.154321, 0.155569", \
                  "0.209941, 0.204628, 0.198017, 0.187856, 0.179223", \
                  "0.320951, 0.312533, 0.300798, 0.279863, 0.258317", \
                  "0.457205, 0.446846, 0.431835, 0.402904, 0.370425") ;
        }
        fall_power (pwr_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("-0.061075, -0.058320, -0.054337, -0.048437, -0.044308", \
                  "-0.049171, -0.050375, -0.050801, -0.049488, -0.046809", \
                  "0.000301, -0.005353, -0.012241, -0.021803, -0.028528", \
                  "0.110403, 0.101136, 0.088227, 0.065281, 0.042847", \
                  "0.246283, 0.234856, 0.218233, 0.186110, 0.150163") ;
        }
      }
    }
  }
  cell (acrosync_hv__buf_2) {
    area : 13.6752 ;
    cell_leakage_power : 0.05020 ;
    leakage_power () {
      when : "!A" ;
      value : 0.04404 ;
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
      capacitance : 0.00346 ;
      rise_capacitance : 0.00346 ;
      fall_capacitance : 0.00346 ;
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
          values ("0.16514, 0.18918, 0.22323, 0.29671, 0.41068", \
                  "0.19093, 0.21488, 0.24871, 0.32190, 0.43583", \
                  "0.24522, 0.27000, 0.30487, 0.37846, 0.49162", \
                  "0.29717, 0.32423, 0.36183, 0.43891, 0.55248", \
                  "0.32833, 0.35782, 0.39783, 0.47972, 0.59490") ;
        }
        rise_transition (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.04215, 0.06471, 0.09930, 0.18833, 0.34435", \
                  "0.04217, 0.06473, 0.09944, 0.18843, 0.34437", \
                  "0.05121, 0.07321, 0.10729, 0.19268, 0.34565", \
                  "0.06692, 0.08813, 0.12282, 0.20519, 0.35254", \
                  "0.08300, 0.10396, 0.13906, 0.22061, 0.36179") ;
        }
        cell_fall (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.18402, 0.20850, 0.24262, 0.31294, 0.41552", \
                  "0.21691, 0.24127, 0.27520, 0.34535, 0.44796", \
                  "0.30033, 0.32512, 0.35916, 0.42913, 0.53148", \
                  "0.41744, 0.44472, 0.48122, 0.55526, 0.65980", \
                  "0.53005, 0.55953, 0.59861, 0.67605, 0.78241") ;
        }
        fall_transition (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.04412, 0.06307, 0.09229, 0.16249, 0.28276", \
                  "0.04409, 0.06313, 0.09241, 0.16259, 0.28281", \
                  "0.05138, 0.06966, 0.09770, 0.16560, 0.28401", \
                  "0.06721, 0.08584, 0.11379, 0.18000, 0.29393", \
                  "0.08233, 0.10180, 0.12960, 0.19394, 0.30344") ;
        }
      }
      internal_power () {
        related_pin : "A" ;
        related_pg_pin : VPWR ;
        rise_power (pwr_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.070145, 0.068730, 0.068978, 0.070801, 0.072534", \
                  "0.070119, 0.068565, 0.068467, 0.069841, 0.071547", \
                  "0.081890, 0.078113, 0.076101, 0.075200, 0.075755", \
                  "0.109592, 0.102489, 0.097983, 0.094093, 0.092512", \
                  "0.144422, 0.134696, 0.127590, 0.120988, 0.117239") ;
        }
        fall_power (pwr_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.105918, 0.103127, 0.103027, 0.104597, 0.105994", \
                  "0.105766, 0.102772, 0.102411, 0.103740, 0.105244", \
                  "0.116500, 0.111803, 0.109623, 0.109095, 0.109871", \
                  "0.144012, 0.136323, 0.131027, 0.127466, 0.126435", \
                  "0.177553, 0.167979, 0.159834, 0.153316, 0.150271") ;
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
          values ("0.18598, 0.19320, 0.20445, 0.22969, 0.26549", \
                  "0.21228, 0.21949, 0.23072, 0.25592, 0.29160", \
                  "0.27578, 0.28326, 0.29473, 0.32003, 0.35586", \
                  "0.34245, 0.35069, 0.36334, 0.39049, 0.42882", \
                  "0.38754, 0.39637, 0.40998, 0.43907, 0.47935") ;
        }
        rise_transition (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.04548, 0.05111, 0.06098, 0.08538, 0.12237", \
                  "0.04553, 0.05112, 0.06109, 0.08544, 0.12247", \
                  "0.05401, 0.05924, 0.06846, 0.09197, 0.12790", \
                  "0.07258, 0.07769, 0.08644, 0.10918, 0.14547", \
                  "0.09048, 0.09554, 0.10422, 0.12613, 0.16243") ;
        }
        cell_fall (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.20633, 0.21394, 0.22563, 0.25092, 0.28633", \
                  "0.23961, 0.24721, 0.25887, 0.28408, 0.31935", \
                  "0.32829, 0.33595, 0.34755, 0.37235, 0.40707", \
                  "0.45719, 0.46561, 0.47850, 0.50574, 0.54271", \
                  "0.57805, 0.58689, 0.60060, 0.62973, 0.66883") ;
        }
        fall_transition (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.04902, 0.05435, 0.06296, 0.08292, 0.11358", \
                  "0.04902, 0.05435, 0.06296, 0.08296, 0.11366", \
                  "0.05404, 0.05908, 0.06725, 0.08651, 0.11640", \
                  "0.07366, 0.07882, 0.08719, 0.10601, 0.13492", \
                  "0.08996, 0.09525, 0.10392, 0.12328, 0.15171") ;
        }
      }
      internal_power () {
        related_pin : "A" ;
        related_pg_pin : VPWR ;
        rise_power (pwr_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.310629, 0.303234, 0.295931, 0.289786, 0.288905", \
                  "0.309844, 0.302389, 0.295020, 0.288568, 0.286938", \
                  "0.351427, 0.341702, 0.330551, 0.317731, 0.309824", \
                  "0.451859, 0.438547, 0.420146, 0.394528, 0.377055", \
                  "0.568649, 0.553628, 0.531218, 0.494211, 0.467138") ;
        }
        fall_power (pwr_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.405369, 0.396894, 0.386212, 0.374375, 0.371663", \
                  "0.404646, 0.396152, 0.385344, 0.372897, 0.369620", \
                  "0.435042, 0.425608, 0.413147, 0.396485, 0.388130", \
                  "0.535854, 0.523390, 0.505435, 0.475616, 0.454895", \
                  "0.647262, 0.633254, 0.612345, 0.573840, 0.541820") ;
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
          values ("0.19921, 0.21206, 0.23112, 0.27223, 0.32957", \
                  "0.22516, 0.23803, 0.25706, 0.29807, 0.35529", \
                  "0.29145, 0.30470, 0.32391, 0.36488, 0.42170", \
                  "0.36578, 0.38054, 0.40174, 0.44578, 0.50619", \
                  "0.41997, 0.43588, 0.45877, 0.50541, 0.56905") ;
        }
        rise_transition (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.04865, 0.05879, 0.07606, 0.11668, 0.18094", \
                  "0.04868, 0.05873, 0.07613, 0.11672, 0.18099", \
                  "0.05624, 0.06568, 0.08231, 0.12154, 0.18418", \
                  "0.07513, 0.08473, 0.10050, 0.13998, 0.20086", \
                  "0.09238, 0.10218, 0.11798, 0.15697, 0.21731") ;
        }
        cell_fall (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.20775, 0.22141, 0.24149, 0.28420, 0.34317", \
                  "0.24107, 0.25470, 0.27472, 0.31728, 0.37613", \
                  "0.32887, 0.34257, 0.36234, 0.40418, 0.46245", \
                  "0.45421, 0.46940, 0.49119, 0.53586, 0.59696", \
                  "0.56941, 0.58557, 0.60890, 0.65621, 0.71983") ;
        }
        fall_transition (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.04879, 0.05879, 0.07481, 0.11194, 0.17004", \
                  "0.04879, 0.05880, 0.07484, 0.11203, 0.17014", \
                  "0.05352, 0.06311, 0.07851, 0.11483, 0.17208", \
                  "0.07229, 0.08222, 0.09743, 0.13276, 0.18772", \
                  "0.08830, 0.09853, 0.11424, 0.14921, 0.20292") ;
        }
      }
      internal_power () {
        related_pin : "A" ;
        related_pg_pin : VPWR ;
        rise_power (pwr_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.174768, 0.168086, 0.163269, 0.160670, 0.161436", \
                  "0.174022, 0.167318, 0.162409, 0.159482, 0.159839", \
                  "0.194365, 0.185961, 0.178527, 0.171722, 0.168581", \
                  "0.247742, 0.235847, 0.222384, 0.208372, 0.199779", \
                  "0.308895, 0.295294, 0.277761, 0.256694, 0.243170") ;
        }
        fall_power (pwr_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.212604, 0.205742, 0.200314, 0.198361, 0.200027", \
                  "0.212195, 0.205310, 0.199629, 0.197313, 0.198586", \
                  "0.228186, 0.220290, 0.212865, 0.207173, 0.205650", \
                  "0.280502, 0.269295, 0.256196, 0.242522, 0.235384", \
                  "0.339425, 0.326456, 0.309769, 0.288907, 0.276685") ;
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
          values ("0.06744, 0.09891, 0.15221, 0.28716, 0.51093", \
                  "0.09887, 0.13316, 0.18573, 0.32042, 0.54420", \
                  "0.15004, 0.19964, 0.26983, 0.40860, 0.63051", \
                  "0.22806, 0.29415, 0.38612, 0.57333, 0.81103", \
                  "0.30588, 0.38713, 0.49828, 0.72010, 1.01231") ;
        }
        rise_transition (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.05146, 0.09422, 0.16906, 0.36157, 0.68240", \
                  "0.07110, 0.10409, 0.17092, 0.36157, 0.68240", \
                  "0.11127, 0.15574, 0.21676, 0.37706, 0.68242", \
                  "0.17565, 0.23191, 0.31197, 0.47530, 0.73608", \
                  "0.24215, 0.31190, 0.40408, 0.59653, 0.85461") ;
        }
        cell_fall (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.06839, 0.10739, 0.17249, 0.33623, 0.60734", \
                  "0.07597, 0.11972, 0.18517, 0.34955, 0.62122", \
                  "0.08160, 0.13775, 0.21637, 0.38711, 0.65774", \
                  "0.07526, 0.15061, 0.25129, 0.45314, 0.73901", \
                  "0.05541, 0.14716, 0.26920, 0.50528, 0.82186") ;
        }
        fall_transition (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.04634, 0.09548, 0.18166, 0.40336, 0.77282", \
                  "0.06264, 0.10375, 0.18379, 0.40336, 0.77281", \
                  "0.10209, 0.14495, 0.21875, 0.41556, 0.77346", \
                  "0.17127, 0.22218, 0.29895, 0.48825, 0.81108", \
                  "0.23977, 0.30319, 0.39088, 0.58559, 0.89823") ;
        }
      }
      internal_power () {
        related_pin : "A" ;
        related_pg_pin : VPWR ;
        rise_power (pwr_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.058542, 0.059381, 0.060012, 0.060522, 0.060740", \
                  "0.059872, 0.059704, 0.059867, 0.060255, 0.060525", \
                  "0.070162, 0.067773, 0.065588, 0.063459, 0.062363", \
                  "0.095818, 0.091049, 0.085419, 0.077761, 0.072181", \
                  "0.128514, 0.122284, 0.114103, 0.101129, 0.090067") ;
        }
        fall_power (pwr_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("-0.009872, -0.008082, -0.006871, -0.005992, -0.005622", \
                  "-0.010128, -0.009268, -0.008181, -0.006909, -0.006190", \
                  "-0.001647, -0.003468, -0.004636, -0.005290, -0.005388", \
                  "0.023065, 0.017722, 0.012404, 0.006315, 0.002380", \
                  "0.055401, 0.047821, 0.038963, 0.026899, 0.017772") ;
        }
      }
      timing () {
        related_pin : "B" ;
        timing_sense : negative_unate ;
        timing_type : combinational ;
        cell_rise (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.05675, 0.08899, 0.14313, 0.27877, 0.50284", \
                  "0.08299, 0.12251, 0.17574, 0.31129, 0.53568", \
                  "0.12269, 0.17954, 0.25533, 0.39827, 0.62102", \
                  "0.17913, 0.25828, 0.36018, 0.55690, 0.79987", \
                  "0.23198, 0.33088, 0.45696, 0.69419, 0.99566") ;
        }
        rise_transition (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.03801, 0.08074, 0.15554, 0.34796, 0.66867", \
                  "0.06120, 0.09300, 0.15793, 0.34796, 0.66867", \
                  "0.09746, 0.14447, 0.20723, 0.36461, 0.66867", \
                  "0.15982, 0.22013, 0.30203, 0.46685, 0.72433", \
                  "0.22328, 0.29973, 0.39538, 0.58958, 0.84639") ;
        }
        cell_fall (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.06205, 0.10097, 0.16621, 0.33015, 0.60137", \
                  "0.07783, 0.12396, 0.18842, 0.35251, 0.62412", \
                  "0.09437, 0.15743, 0.24399, 0.41494, 0.68477", \
                  "0.10603, 0.19086, 0.30328, 0.52713, 0.81576", \
                  "0.10626, 0.21008, 0.34604, 0.60992, 0.95656") ;
        }
        fall_transition (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.04614, 0.09547, 0.18166, 0.40335, 0.77282", \
                  "0.06777, 0.10697, 0.18373, 0.40335, 0.77282", \
                  "0.10383, 0.15652, 0.23221, 0.41898, 0.77282", \
                  "0.16823, 0.23370, 0.32470, 0.52040, 0.82630", \
                  "0.23409, 0.31564, 0.42014, 0.63942, 0.94807") ;
        }
      }
      internal_power () {
        related_pin : "B" ;
        related_pg_pin : VPWR ;
        rise_power (pwr_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.045749, 0.047715, 0.049263, 0.050500, 0.051051", \
                  "0.047341, 0.047556, 0.048377, 0.049668, 0.050510", \
                  "0.057394, 0.055041, 0.053226, 0.051925, 0.051599", \
                  "0.081624, 0.076619, 0.071331, 0.064677, 0.060152", \
                  "0.112273, 0.105536, 0.097509, 0.085869, 0.076345") ;
        }
        fall_power (pwr_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("-0.010189, -0.008415, -0.007120, -0.006127, -0.005695", \
                  "-0.009237, -0.008872, -0.008043, -0.006896, -0.006199", \
                  "0.000010, -0.002261, -0.003898, -0.005006, -0.005287", \
                  "0.023584, 0.018220, 0.012849, 0.006449, 0.002258", \
                  "0.053858, 0.046398, 0.037834, 0.026084, 0.016927") ;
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
          values ("0.09567, 0.14962, 0.24108, 0.47240, 0.85578", \
                  "0.11417, 0.16965, 0.26078, 0.49282, 0.87698", \
                  "0.14645, 0.21244, 0.31289, 0.54282, 0.92536", \
                  "0.21164, 0.29239, 0.40470, 0.65611, 1.03485", \
                  "0.27891, 0.37702, 0.50690, 0.77740, 1.17779") ;
        }
        rise_transition (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.07313, 0.14590, 0.27351, 0.60138, 1.14769", \
                  "0.08523, 0.15007, 0.27363, 0.60137, 1.14769", \
                  "0.12164, 0.18673, 0.29661, 0.60537, 1.14769", \
                  "0.18679, 0.24953, 0.36327, 0.65137, 1.16372", \
                  "0.25651, 0.32481, 0.43744, 0.72942, 1.21600") ;
        }
        cell_fall (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.06628, 0.09517, 0.14264, 0.26116, 0.45668", \
                  "0.08897, 0.12163, 0.16893, 0.28741, 0.48294", \
                  "0.11095, 0.15937, 0.22671, 0.35739, 0.55160", \
                  "0.12059, 0.18680, 0.27884, 0.46138, 0.69358", \
                  "0.11416, 0.19465, 0.30715, 0.52898, 0.81517") ;
        }
        fall_transition (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.04630, 0.08124, 0.14089, 0.29379, 0.54855", \
                  "0.06578, 0.09260, 0.14462, 0.29382, 0.54854", \
                  "0.11261, 0.14921, 0.20019, 0.31966, 0.55158", \
                  "0.18865, 0.23888, 0.30513, 0.44068, 0.63326", \
                  "0.26735, 0.33214, 0.41300, 0.57117, 0.78439") ;
        }
      }
      internal_power () {
        related_pin : "A" ;
        related_pg_pin : VPWR ;
        rise_power (pwr_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.062921, 0.064116, 0.065018, 0.065753, 0.066066", \
                  "0.062316, 0.062890, 0.063673, 0.064746, 0.065416", \
                  "0.069412, 0.067797, 0.066661, 0.065901, 0.065779", \
                  "0.093046, 0.088362, 0.083575, 0.077672, 0.073524", \
                  "0.124212, 0.117536, 0.109814, 0.098772, 0.089407") ;
        }
        fall_power (pwr_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("-0.003000, -0.002587, -0.002295, -0.002066, -0.001965", \
                  "-0.003128, -0.003019, -0.002811, -0.002550, -0.002402", \
                  "0.004406, 0.002700, 0.001233, -0.000201, -0.001013", \
                  "0.027184, 0.022811, 0.017870, 0.011513, 0.007043", \
                  "0.057719, 0.051517, 0.043648, 0.031771, 0.022196") ;
        }
      }
      timing () {
        related_pin : "B" ;
        timing_sense : negative_unate ;
        timing_type : combinational ;
        cell_rise (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.07663, 0.13160, 0.22426, 0.45671, 0.84064", \
                  "0.10591, 0.16005, 0.25038, 0.48243, 0.86694", \
                  "0.15829, 0.23131, 0.33280, 0.55849, 0.93974", \
                  "0.24806, 0.33986, 0.46704, 0.72782, 1.10063", \
                  "0.34203, 0.45359, 0.60074, 0.90320, 1.30627") ;
        }
        rise_transition (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.07253, 0.14586, 0.27351, 0.60137, 1.14769", \
                  "0.08962, 0.15069, 0.27347, 0.60137, 1.14769", \
                  "0.11942, 0.19796, 0.30214, 0.60338, 1.14769", \
                  "0.17123, 0.25533, 0.38592, 0.66612, 1.16160", \
                  "0.23094, 0.32368, 0.46176, 0.77008, 1.23577") ;
        }
        cell_fall (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.05202, 0.08039, 0.12754, 0.24564, 0.44084", \
                  "0.06568, 0.10438, 0.15356, 0.27189, 0.46741", \
                  "0.06841, 0.12695, 0.20231, 0.34098, 0.53545", \
                  "0.04736, 0.13051, 0.23638, 0.43314, 0.67434", \
                  "0.00762, 0.11108, 0.24309, 0.48666, 0.78657") ;
        }
        fall_transition (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.02903, 0.06221, 0.12165, 0.27446, 0.52917", \
                  "0.04962, 0.07759, 0.12662, 0.27446, 0.52917", \
                  "0.08881, 0.12985, 0.18470, 0.30269, 0.53260", \
                  "0.15349, 0.21248, 0.28443, 0.42565, 0.61749", \
                  "0.21971, 0.29674, 0.38711, 0.55364, 0.77125") ;
        }
      }
      internal_power () {
        related_pin : "B" ;
        related_pg_pin : VPWR ;
        rise_power (pwr_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.043896, 0.045568, 0.046999, 0.048220, 0.048767", \
                  "0.045736, 0.045631, 0.046117, 0.047223, 0.048051", \
                  "0.055267, 0.053066, 0.051145, 0.049484, 0.048949", \
                  "0.077561, 0.073073, 0.068356, 0.061971, 0.057199", \
                  "0.105883, 0.099543, 0.092507, 0.082064, 0.072537") ;
        }
        fall_power (pwr_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("-0.008466, -0.006402, -0.004944, -0.003852, -0.003388", \
                  "-0.007965, -0.006970, -0.005712, -0.004311, -0.003540", \
                  "-0.000118, -0.001750, -0.002558, -0.002777, -0.002669", \
                  "0.021600, 0.016775, 0.012100, 0.007108, 0.004026", \
                  "0.049836, 0.043007, 0.035103, 0.024684, 0.017134") ;
        }
      }
    }
  }
  cell (acrosync_hv__lsclk_1) {
    area : 33.2112 ;
    is_level_shifter : true ;
    level_shifter_type : LH ;
    input_voltage_range (1.65, 3.30) ;
    output_voltage_range (3.30, 3.30) ;
    cell_leakage_power : 0.11076 ;
    leakage_power () {
      when : "!A" ;
      value : 0.10526 ;
      related_pg_pin : VPWR ;
    }
    leakage_power () {
      when : "A" ;
      value : 0.11627 ;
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
      capacitance : 0.01051 ;
      rise_capacitance : 0.01051 ;
      fall_capacitance : 0.01051 ;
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
          values ("0.55438, 0.59591, 0.65813, 0.81123, 1.06307", \
                  "0.60038, 0.64191, 0.70415, 0.85724, 1.10908", \
                  "0.72887, 0.77039, 0.83264, 0.98574, 1.23758", \
                  "0.96921, 1.01076, 1.07299, 1.22609, 1.47793", \
                  "1.23931, 1.28084, 1.34308, 1.49616, 1.74801") ;
        }
        rise_transition (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.05892, 0.10132, 0.17922, 0.39130, 0.75017", \
                  "0.05895, 0.10134, 0.17925, 0.39131, 0.75017", \
                  "0.05892, 0.10131, 0.17924, 0.39131, 0.75017", \
                  "0.05897, 0.10134, 0.17924, 0.39131, 0.75017", \
                  "0.05901, 0.10137, 0.17927, 0.39132, 0.75017") ;
        }
        cell_fall (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.68298, 0.72189, 0.77626, 0.89854, 1.09466", \
                  "0.73364, 0.77253, 0.82686, 0.94913, 1.14525", \
                  "0.87973, 0.91859, 0.97291, 1.09516, 1.29128", \
                  "1.18518, 1.22404, 1.27834, 1.40060, 1.59671", \
                  "1.54905, 1.58790, 1.64218, 1.76443, 1.96055") ;
        }
        fall_transition (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.05376, 0.08653, 0.14033, 0.28465, 0.53562", \
                  "0.05368, 0.08640, 0.14018, 0.28463, 0.53560", \
                  "0.05350, 0.08628, 0.14014, 0.28458, 0.53560", \
                  "0.05347, 0.08624, 0.14008, 0.28457, 0.53559", \
                  "0.05344, 0.08620, 0.14002, 0.28456, 0.53558") ;
        }
      }
      internal_power () {
        related_pin : "A" ;
        related_pg_pin : VPWR ;
        rise_power (pwr_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.177674, 0.177629, 0.178308, 0.179639, 0.180589", \
                  "0.179212, 0.179174, 0.179854, 0.181187, 0.182137", \
                  "0.192250, 0.192208, 0.192894, 0.194228, 0.195179", \
                  "0.218997, 0.218970, 0.219651, 0.220984, 0.221932", \
                  "0.249583, 0.249543, 0.250216, 0.251539, 0.252473") ;
        }
        fall_power (pwr_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.208557, 0.208330, 0.208957, 0.210006, 0.210670", \
                  "0.205430, 0.205222, 0.205864, 0.206918, 0.207581", \
                  "0.203140, 0.202950, 0.203598, 0.204658, 0.205321", \
                  "0.201640, 0.201463, 0.202112, 0.203179, 0.203841", \
                  "0.204133, 0.203953, 0.204600, 0.205667, 0.206347") ;
        }
      }
    }
  }
  cell (acrosync_hv__lsbuf_1) {
    area : 37.1184 ;
    is_level_shifter : true ;
    level_shifter_type : LH ;
    input_voltage_range (1.65, 3.30) ;
    output_voltage_range (3.30, 3.30) ;
    cell_leakage_power : 0.12758 ;
    leakage_power () {
      when : "!A" ;
      value : 0.11617 ;
      related_pg_pin : VPWR ;
    }
    leakage_power () {
      when : "A" ;
      value : 0.13899 ;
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
      capacitance : 0.01051 ;
      rise_capacitance : 0.01051 ;
      fall_capacitance : 0.01051 ;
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
          values ("0.59516, 0.62165, 0.65958, 0.74134, 0.86880", \
                  "0.64119, 0.66769, 0.70562, 0.78737, 0.91484", \
                  "0.76972, 0.79622, 0.83414, 0.91591, 1.04338", \
                  "1.01004, 1.03655, 1.07449, 1.15626, 1.28372", \
                  "1.28015, 1.30666, 1.34459, 1.42636, 1.55382") ;
        }
        rise_transition (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.05396, 0.07857, 0.11689, 0.21489, 0.38850", \
                  "0.05382, 0.07850, 0.11689, 0.21489, 0.38851", \
                  "0.05379, 0.07848, 0.11687, 0.21488, 0.38850", \
                  "0.05386, 0.07850, 0.11689, 0.21490, 0.38851", \
                  "0.05390, 0.07855, 0.11694, 0.21493, 0.38853") ;
        }
        cell_fall (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.73074, 0.75674, 0.79270, 0.86678, 0.97211", \
                  "0.78121, 0.80723, 0.84317, 0.91725, 1.02257", \
                  "0.92716, 0.95315, 0.98910, 1.06318, 1.16850", \
                  "1.23254, 1.25852, 1.29446, 1.36854, 1.47386", \
                  "1.59614, 1.62214, 1.65808, 1.73215, 1.83747") ;
        }
        fall_transition (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.05693, 0.07591, 0.10547, 0.17535, 0.29287", \
                  "0.05679, 0.07576, 0.10533, 0.17530, 0.29285", \
                  "0.05672, 0.07571, 0.10531, 0.17524, 0.29281", \
                  "0.05663, 0.07559, 0.10526, 0.17522, 0.29280", \
                  "0.05661, 0.07559, 0.10518, 0.17520, 0.29280") ;
        }
      }
      internal_power () {
        related_pin : "A" ;
        related_pg_pin : VPWR ;
        rise_power (pwr_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.216624, 0.213659, 0.212375, 0.212490, 0.213767", \
                  "0.218175, 0.215218, 0.213939, 0.214061, 0.215335", \
                  "0.231232, 0.228271, 0.226994, 0.227123, 0.228406", \
                  "0.257961, 0.255011, 0.253737, 0.253859, 0.255136", \
                  "0.288540, 0.285569, 0.284282, 0.284384, 0.285651") ;
        }
        fall_power (pwr_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.249038, 0.243893, 0.241453, 0.241170, 0.242016", \
                  "0.245892, 0.240778, 0.238359, 0.238106, 0.238970", \
                  "0.243587, 0.238501, 0.236093, 0.235864, 0.236741", \
                  "0.242081, 0.236995, 0.234601, 0.234399, 0.235270", \
                  "0.244507, 0.239418, 0.237032, 0.236824, 0.237693") ;
        }
      }
    }
  }
}
