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
          values ("0.04318, 0.06908, 0.11403, 0.22778, 0.41592", \
                  "0.06406, 0.09992, 0.14630, 0.25839, 0.44604", \
                  "0.10229, 0.15272, 0.21746, 0.34375, 0.52751", \
                  "0.16033, 0.23130, 0.31936, 0.48539, 0.70095", \
                  "0.21929, 0.30751, 0.41686, 0.61792, 0.87334") ;
        }
        rise_transition (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.03024, 0.06243, 0.12578, 0.28869, 0.56020", \
                  "0.04982, 0.08141, 0.13326, 0.28869, 0.56020", \
                  "0.08516, 0.12612, 0.18490, 0.31649, 0.56409", \
                  "0.14417, 0.20092, 0.27110, 0.41956, 0.63709", \
                  "0.20567, 0.27769, 0.36405, 0.52939, 0.76237") ;
        }
        cell_fall (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.03832, 0.06259, 0.10300, 0.20492, 0.37359", \
                  "0.04514, 0.08115, 0.12734, 0.22825, 0.39662", \
                  "0.04617, 0.09811, 0.16427, 0.29120, 0.45901", \
                  "0.03133, 0.10273, 0.19321, 0.36333, 0.58000", \
                  "0.00390, 0.09130, 0.20204, 0.40934, 0.66894") ;
        }
        fall_transition (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.02507, 0.05021, 0.10119, 0.23313, 0.45303", \
                  "0.04570, 0.07306, 0.11248, 0.23340, 0.45303", \
                  "0.08551, 0.12335, 0.17249, 0.27504, 0.46439", \
                  "0.15048, 0.20612, 0.27149, 0.39690, 0.56757", \
                  "0.21839, 0.29045, 0.37392, 0.52205, 0.71794") ;
        }
      }
      internal_power () {
        related_pin : "A" ;
        related_pg_pin : VPWR ;
        rise_power (pwr_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.046605, 0.047736, 0.049091, 0.050436, 0.051113", \
                  "0.054457, 0.052486, 0.051400, 0.051080, 0.051275", \
                  "0.079924, 0.074297, 0.068841, 0.062438, 0.058414", \
                  "0.134694, 0.125649, 0.115100, 0.099727, 0.086738", \
                  "0.201794, 0.190688, 0.176508, 0.153518, 0.131810") ;
        }
        fall_power (pwr_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("-0.013863, -0.012240, -0.010859, -0.009720, -0.009201", \
                  "-0.007609, -0.009007, -0.009420, -0.009278, -0.009038", \
                  "0.016813, 0.010734, 0.005385, -0.000039, -0.003210", \
                  "0.070991, 0.060733, 0.048939, 0.032974, 0.020973", \
                  "0.137808, 0.125015, 0.108890, 0.083307, 0.061223") ;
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
      rise_capacitance : 0.01822 ;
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
          values ("0.03409, 0.04254, 0.05385, 0.08308, 0.13110", \
                  "0.05059, 0.06265, 0.08003, 0.11572, 0.16279", \
                  "0.08203, 0.10001, 0.12501, 0.17414, 0.23879", \
                  "0.13164, 0.15694, 0.19222, 0.26083, 0.34709", \
                  "0.18381, 0.21500, 0.25880, 0.34415, 0.45099") ;
        }
        rise_transition (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.02293, 0.02894, 0.04182, 0.08122, 0.14910", \
                  "0.03753, 0.04811, 0.06424, 0.09585, 0.15396", \
                  "0.06835, 0.08281, 0.10273, 0.14472, 0.20392", \
                  "0.11984, 0.14074, 0.16938, 0.22368, 0.29408", \
                  "0.17545, 0.20132, 0.23757, 0.30635, 0.39039") ;
        }
        cell_fall (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.02889, 0.03734, 0.04862, 0.07512, 0.11819", \
                  "0.03094, 0.04340, 0.06108, 0.09674, 0.14216", \
                  "0.02526, 0.04349, 0.06916, 0.11999, 0.18545", \
                  "0.00256, 0.02753, 0.06283, 0.13260, 0.22165", \
                  "-0.03114, -0.00076, 0.04238, 0.12781, 0.23672") ;
        }
        fall_transition (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.01898, 0.02418, 0.03424, 0.06510, 0.12007", \
                  "0.03526, 0.04441, 0.05758, 0.08448, 0.12842", \
                  "0.06935, 0.08355, 0.10255, 0.13911, 0.18872", \
                  "0.12640, 0.14754, 0.17583, 0.22808, 0.29168", \
                  "0.18773, 0.21462, 0.25119, 0.31878, 0.39901") ;
        }
      }
      internal_power () {
        related_pin : "A" ;
        related_pg_pin : VPWR ;
        rise_power (pwr_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.178345, 0.179065, 0.181217, 0.186401, 0.191462", \
                  "0.215203, 0.211119, 0.206557, 0.200984, 0.198295", \
                  "0.322316, 0.313679, 0.301939, 0.282042, 0.262840", \
                  "0.545440, 0.533311, 0.515502, 0.480740, 0.441418", \
                  "0.816296, 0.802062, 0.780638, 0.736510, 0.681926") ;
        }
        fall_power (pwr_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("-0.072902, -0.070775, -0.067182, -0.061012, -0.056242", \
                  "-0.040878, -0.044733, -0.048420, -0.051551, -0.052025", \
                  "0.063680, 0.054052, 0.041149, 0.020122, 0.002067", \
                  "0.285571, 0.271570, 0.251206, 0.211906, 0.168270", \
                  "0.555908, 0.539320, 0.514487, 0.463874, 0.401890") ;
        }
      }
    }
  }
  cell (acrosync_hv__buf_2) {
    area : 13.6752 ;
    cell_leakage_power : 0.11114 ;
    leakage_power () {
      when : "!A" ;
      value : 0.09085 ;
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
      capacitance : 0.00317 ;
      rise_capacitance : 0.00317 ;
      fall_capacitance : 0.00317 ;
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
          values ("0.15446, 0.17394, 0.20252, 0.26514, 0.36111", \
                  "0.17805, 0.19743, 0.22578, 0.28802, 0.38383", \
                  "0.22594, 0.24646, 0.27516, 0.33771, 0.43264", \
                  "0.27065, 0.29376, 0.32462, 0.38973, 0.48505", \
                  "0.29359, 0.31909, 0.35285, 0.42152, 0.51983") ;
        }
        rise_transition (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.03982, 0.05767, 0.08786, 0.16308, 0.29366", \
                  "0.03983, 0.05777, 0.08805, 0.16326, 0.29373", \
                  "0.05050, 0.06712, 0.09610, 0.16885, 0.29609", \
                  "0.06881, 0.08523, 0.11267, 0.18276, 0.30482", \
                  "0.08741, 0.10447, 0.13116, 0.20043, 0.31914") ;
        }
        cell_fall (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.17065, 0.19185, 0.22137, 0.28343, 0.37308", \
                  "0.20212, 0.22323, 0.25256, 0.31438, 0.40400", \
                  "0.28134, 0.30294, 0.33247, 0.39412, 0.48324", \
                  "0.39829, 0.42190, 0.45345, 0.51766, 0.60866", \
                  "0.51137, 0.53715, 0.57158, 0.63958, 0.73355") ;
        }
        fall_transition (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.04328, 0.05958, 0.08462, 0.14543, 0.24793", \
                  "0.04329, 0.05966, 0.08479, 0.14560, 0.24801", \
                  "0.05176, 0.06767, 0.09167, 0.15011, 0.25012", \
                  "0.06863, 0.08497, 0.10840, 0.16498, 0.26133", \
                  "0.08727, 0.10462, 0.12869, 0.18370, 0.27583") ;
        }
      }
      internal_power () {
        related_pin : "A" ;
        related_pg_pin : VPWR ;
        rise_power (pwr_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.096416, 0.090979, 0.088781, 0.088715, 0.089798", \
                  "0.098673, 0.093047, 0.090373, 0.089478, 0.090245", \
                  "0.124814, 0.115798, 0.109798, 0.104753, 0.102708", \
                  "0.181657, 0.168519, 0.157289, 0.146484, 0.139748", \
                  "0.249857, 0.234416, 0.218138, 0.201701, 0.190548") ;
        }
        fall_power (pwr_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.138535, 0.131329, 0.127151, 0.126061, 0.126381", \
                  "0.140172, 0.132768, 0.128226, 0.126713, 0.127021", \
                  "0.163432, 0.153934, 0.146416, 0.141265, 0.139529", \
                  "0.217491, 0.204878, 0.192326, 0.180975, 0.175064", \
                  "0.283719, 0.269075, 0.252441, 0.234535, 0.224040") ;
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
          values ("0.16321, 0.16911, 0.17814, 0.19810, 0.22752", \
                  "0.18748, 0.19337, 0.20239, 0.22230, 0.25155", \
                  "0.24200, 0.24825, 0.25774, 0.27804, 0.30726", \
                  "0.29767, 0.30458, 0.31517, 0.33753, 0.36816", \
                  "0.33275, 0.34019, 0.35173, 0.37623, 0.40911") ;
        }
        rise_transition (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.04119, 0.04557, 0.05304, 0.07265, 0.10447", \
                  "0.04118, 0.04556, 0.05306, 0.07273, 0.10461", \
                  "0.05167, 0.05582, 0.06283, 0.08100, 0.11162", \
                  "0.07067, 0.07476, 0.08182, 0.09881, 0.12791", \
                  "0.09014, 0.09417, 0.10138, 0.11856, 0.14630") ;
        }
        cell_fall (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.17632, 0.18266, 0.19242, 0.21358, 0.24331", \
                  "0.20815, 0.21448, 0.22422, 0.24528, 0.27486", \
                  "0.29005, 0.29651, 0.30639, 0.32752, 0.35686", \
                  "0.40939, 0.41638, 0.42715, 0.45004, 0.48105", \
                  "0.52411, 0.53157, 0.54321, 0.56805, 0.60141") ;
        }
        fall_transition (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.04389, 0.04847, 0.05578, 0.07243, 0.09848", \
                  "0.04392, 0.04848, 0.05578, 0.07251, 0.09862", \
                  "0.05195, 0.05633, 0.06337, 0.07934, 0.10417", \
                  "0.07000, 0.07442, 0.08163, 0.09767, 0.12148", \
                  "0.08915, 0.09363, 0.10112, 0.11782, 0.14138") ;
        }
      }
      internal_power () {
        related_pin : "A" ;
        related_pg_pin : VPWR ;
        rise_power (pwr_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.420901, 0.408816, 0.393469, 0.375746, 0.367510", \
                  "0.426564, 0.414421, 0.398941, 0.380617, 0.371009", \
                  "0.521802, 0.506898, 0.486158, 0.456163, 0.435352", \
                  "0.724810, 0.707134, 0.679928, 0.631044, 0.592135", \
                  "0.962510, 0.943301, 0.912863, 0.851191, 0.792904") ;
        }
        fall_power (pwr_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.540803, 0.528836, 0.512233, 0.486565, 0.472756", \
                  "0.545256, 0.533146, 0.516240, 0.489820, 0.474908", \
                  "0.625471, 0.611496, 0.591469, 0.557464, 0.532595", \
                  "0.820019, 0.802951, 0.777269, 0.728662, 0.683572", \
                  "1.049321, 1.030712, 1.001851, 0.943409, 0.881089") ;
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
          values ("0.17432, 0.18488, 0.20019, 0.23352, 0.28163", \
                  "0.19836, 0.20891, 0.22421, 0.25742, 0.30534", \
                  "0.25639, 0.26753, 0.28341, 0.31671, 0.36450", \
                  "0.32051, 0.33294, 0.35067, 0.38645, 0.43612", \
                  "0.36644, 0.37993, 0.39938, 0.43831, 0.49044") ;
        }
        rise_transition (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.04399, 0.05200, 0.06535, 0.09958, 0.15476", \
                  "0.04396, 0.05198, 0.06539, 0.09967, 0.15488", \
                  "0.05366, 0.06142, 0.07398, 0.10653, 0.15984", \
                  "0.07229, 0.08019, 0.09280, 0.12349, 0.17491", \
                  "0.09133, 0.09941, 0.11252, 0.14248, 0.19273") ;
        }
        cell_fall (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.17807, 0.18951, 0.20627, 0.24206, 0.29265", \
                  "0.20981, 0.22122, 0.23793, 0.27353, 0.32396", \
                  "0.29030, 0.30193, 0.31875, 0.35411, 0.40394", \
                  "0.40473, 0.41741, 0.43571, 0.47310, 0.52474", \
                  "0.51188, 0.52557, 0.54548, 0.58580, 0.63974") ;
        }
        fall_transition (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.04355, 0.05217, 0.06545, 0.09705, 0.14737", \
                  "0.04354, 0.05219, 0.06550, 0.09718, 0.14751", \
                  "0.05121, 0.05955, 0.07242, 0.10265, 0.15135", \
                  "0.06873, 0.07724, 0.09021, 0.11941, 0.16642", \
                  "0.08735, 0.09613, 0.10971, 0.13882, 0.18417") ;
        }
      }
      internal_power () {
        related_pin : "A" ;
        related_pg_pin : VPWR ;
        rise_power (pwr_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.236566, 0.225513, 0.214301, 0.205330, 0.202565", \
                  "0.238668, 0.227567, 0.216227, 0.206669, 0.203090", \
                  "0.286661, 0.273258, 0.257677, 0.240880, 0.230828", \
                  "0.392818, 0.376499, 0.354316, 0.324612, 0.304826", \
                  "0.517176, 0.499421, 0.473432, 0.431860, 0.402332") ;
        }
        fall_power (pwr_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.282163, 0.271847, 0.260592, 0.251576, 0.249788", \
                  "0.284342, 0.273866, 0.262355, 0.252626, 0.250209", \
                  "0.326367, 0.313988, 0.299273, 0.283101, 0.274893", \
                  "0.428238, 0.412499, 0.391777, 0.362938, 0.344755", \
                  "0.549389, 0.531796, 0.507132, 0.467442, 0.438977") ;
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
          values ("0.05775, 0.08398, 0.12867, 0.24199, 0.42990", \
                  "0.08534, 0.11642, 0.16046, 0.27270, 0.46018", \
                  "0.13325, 0.17535, 0.23531, 0.35699, 0.54106", \
                  "0.20664, 0.26430, 0.34333, 0.50180, 0.71329", \
                  "0.28089, 0.35185, 0.44867, 0.63768, 0.88681") ;
        }
        rise_transition (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.04467, 0.08022, 0.14362, 0.30662, 0.57824", \
                  "0.06699, 0.09478, 0.14892, 0.30662, 0.57824", \
                  "0.10912, 0.14584, 0.20061, 0.33216, 0.58146", \
                  "0.18151, 0.23073, 0.29605, 0.43786, 0.65370", \
                  "0.25620, 0.31993, 0.39952, 0.55694, 0.78209") ;
        }
        cell_fall (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.05701, 0.09003, 0.14538, 0.28440, 0.51429", \
                  "0.06120, 0.09877, 0.15514, 0.29382, 0.52382", \
                  "0.06271, 0.11165, 0.17893, 0.32546, 0.55270", \
                  "0.04929, 0.11469, 0.20278, 0.37655, 0.62036", \
                  "0.02175, 0.10119, 0.20787, 0.41472, 0.68523") ;
        }
        fall_transition (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.03972, 0.08102, 0.15454, 0.34360, 0.65869", \
                  "0.05823, 0.09287, 0.15895, 0.34360, 0.65869", \
                  "0.10313, 0.13834, 0.19892, 0.36164, 0.66213", \
                  "0.17760, 0.22419, 0.28980, 0.44483, 0.71089", \
                  "0.25322, 0.31208, 0.39161, 0.55402, 0.81280") ;
        }
      }
      internal_power () {
        related_pin : "A" ;
        related_pg_pin : VPWR ;
        rise_power (pwr_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.071281, 0.072122, 0.072853, 0.073498, 0.073800", \
                  "0.076707, 0.075428, 0.074673, 0.074261, 0.074149", \
                  "0.100230, 0.095410, 0.090355, 0.084402, 0.080622", \
                  "0.153746, 0.145836, 0.135570, 0.119761, 0.106740", \
                  "0.220108, 0.210440, 0.196933, 0.172980, 0.149994") ;
        }
        fall_power (pwr_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("-0.013378, -0.011272, -0.009678, -0.008415, -0.007856", \
                  "-0.010214, -0.010300, -0.009782, -0.008837, -0.008195", \
                  "0.011458, 0.006715, 0.002648, -0.001321, -0.003550", \
                  "0.064107, 0.054804, 0.044009, 0.029564, 0.018849", \
                  "0.130049, 0.118140, 0.102738, 0.078377, 0.057547") ;
        }
      }
      timing () {
        related_pin : "B" ;
        timing_sense : negative_unate ;
        timing_type : combinational ;
        cell_rise (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.04924, 0.07597, 0.12137, 0.23537, 0.42360", \
                  "0.07108, 0.10625, 0.15234, 0.26535, 0.45342", \
                  "0.10609, 0.15593, 0.22131, 0.34819, 0.53320", \
                  "0.15417, 0.22456, 0.31441, 0.48410, 0.70216", \
                  "0.19899, 0.28674, 0.39860, 0.60608, 0.86708") ;
        }
        rise_transition (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.03359, 0.06803, 0.13138, 0.29429, 0.56580", \
                  "0.05571, 0.08490, 0.13743, 0.29429, 0.56580", \
                  "0.09523, 0.13463, 0.19137, 0.32127, 0.56923", \
                  "0.16162, 0.21719, 0.28620, 0.43047, 0.64415", \
                  "0.22957, 0.30151, 0.38814, 0.55046, 0.77729") ;
        }
        cell_fall (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.05320, 0.08591, 0.14121, 0.28028, 0.51022", \
                  "0.06549, 0.10617, 0.16190, 0.30008, 0.52990", \
                  "0.07903, 0.13394, 0.20850, 0.35891, 0.58514", \
                  "0.08675, 0.16116, 0.25917, 0.45165, 0.70825", \
                  "0.08418, 0.17508, 0.29407, 0.52278, 0.82189") ;
        }
        fall_transition (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.04022, 0.08101, 0.15454, 0.34360, 0.65869", \
                  "0.06133, 0.09696, 0.15986, 0.34360, 0.65869", \
                  "0.10129, 0.14558, 0.21260, 0.36882, 0.66112", \
                  "0.17065, 0.22994, 0.30688, 0.47587, 0.73367", \
                  "0.24241, 0.31767, 0.41108, 0.59459, 0.86476") ;
        }
      }
      internal_power () {
        related_pin : "B" ;
        related_pg_pin : VPWR ;
        rise_power (pwr_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.055922, 0.057907, 0.059711, 0.061308, 0.062060", \
                  "0.061490, 0.060600, 0.060580, 0.061265, 0.061902", \
                  "0.083679, 0.078940, 0.074495, 0.069815, 0.067169", \
                  "0.133195, 0.125023, 0.115300, 0.101470, 0.090508", \
                  "0.194347, 0.184193, 0.170878, 0.149170, 0.129395") ;
        }
        fall_power (pwr_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("-0.013183, -0.011343, -0.009805, -0.008509, -0.007913", \
                  "-0.008608, -0.009322, -0.009255, -0.008627, -0.008098", \
                  "0.012452, 0.007547, 0.003210, -0.001171, -0.003594", \
                  "0.061111, 0.052015, 0.041675, 0.027776, 0.017252", \
                  "0.121773, 0.110121, 0.095421, 0.072619, 0.052936") ;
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
          values ("0.07970, 0.12455, 0.20055, 0.39239, 0.70995", \
                  "0.09343, 0.14158, 0.21631, 0.40790, 0.72583", \
                  "0.12930, 0.18320, 0.26490, 0.45451, 0.76805", \
                  "0.19349, 0.26373, 0.35852, 0.56239, 0.87393", \
                  "0.25860, 0.34443, 0.45791, 0.68313, 1.00971") ;
        }
        rise_transition (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.06227, 0.12323, 0.23052, 0.50636, 0.96600", \
                  "0.07852, 0.13097, 0.23179, 0.50636, 0.96600", \
                  "0.11709, 0.16838, 0.25960, 0.51538, 0.96601", \
                  "0.19228, 0.24346, 0.33176, 0.56848, 0.99203", \
                  "0.27038, 0.33006, 0.42198, 0.65387, 1.05244") ;
        }
        cell_fall (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.05777, 0.08257, 0.12350, 0.22584, 0.39477", \
                  "0.07546, 0.10550, 0.14724, 0.24901, 0.41765", \
                  "0.08856, 0.13194, 0.19228, 0.31249, 0.47935", \
                  "0.08673, 0.14527, 0.22743, 0.39002, 0.60146", \
                  "0.07025, 0.14056, 0.23991, 0.43772, 0.69192") ;
        }
        fall_transition (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.04134, 0.07088, 0.12250, 0.25461, 0.47459", \
                  "0.06431, 0.08757, 0.12997, 0.25469, 0.47459", \
                  "0.11653, 0.14776, 0.19198, 0.29206, 0.48417", \
                  "0.20492, 0.24972, 0.30621, 0.42116, 0.58576", \
                  "0.29896, 0.35803, 0.42938, 0.56172, 0.74477") ;
        }
      }
      internal_power () {
        related_pin : "A" ;
        related_pg_pin : VPWR ;
        rise_power (pwr_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.077115, 0.078611, 0.079856, 0.080950, 0.081464", \
                  "0.078711, 0.078616, 0.079013, 0.079967, 0.080737", \
                  "0.098736, 0.094634, 0.090918, 0.087019, 0.084859", \
                  "0.149529, 0.141552, 0.132268, 0.119081, 0.108428", \
                  "0.213192, 0.202942, 0.189788, 0.168689, 0.149155") ;
        }
        fall_power (pwr_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("-0.005235, -0.004804, -0.004470, -0.004187, -0.004056", \
                  "-0.002599, -0.003236, -0.003630, -0.003921, -0.004061", \
                  "0.016470, 0.012439, 0.008440, 0.003879, 0.000949", \
                  "0.065411, 0.057463, 0.047649, 0.033415, 0.022353", \
                  "0.128119, 0.117751, 0.103733, 0.080361, 0.059235") ;
        }
      }
      timing () {
        related_pin : "B" ;
        timing_sense : negative_unate ;
        timing_type : combinational ;
        cell_rise (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.06491, 0.10990, 0.18659, 0.37928, 0.69730", \
                  "0.09233, 0.13950, 0.21281, 0.40359, 0.72139", \
                  "0.14708, 0.20695, 0.29310, 0.47933, 0.79157", \
                  "0.23972, 0.31934, 0.42431, 0.64370, 0.95208", \
                  "0.33782, 0.43594, 0.56234, 0.81081, 1.15509") ;
        }
        rise_transition (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.06146, 0.12314, 0.23051, 0.50636, 0.96600", \
                  "0.08164, 0.13191, 0.23098, 0.50636, 0.96600", \
                  "0.10921, 0.17394, 0.26560, 0.51409, 0.96600", \
                  "0.16929, 0.23704, 0.34254, 0.58343, 0.99466", \
                  "0.23352, 0.31430, 0.42395, 0.68219, 1.07627") ;
        }
        cell_fall (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.04581, 0.07010, 0.11084, 0.21299, 0.38177", \
                  "0.05387, 0.08920, 0.13435, 0.23606, 0.40480", \
                  "0.04759, 0.10087, 0.16901, 0.29715, 0.46573", \
                  "0.01226, 0.08702, 0.18308, 0.36117, 0.58214", \
                  "-0.04206, 0.05000, 0.16871, 0.38998, 0.66073") ;
        }
        fall_transition (del_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.02593, 0.05338, 0.10469, 0.23663, 0.45653", \
                  "0.04683, 0.07348, 0.11355, 0.23663, 0.45653", \
                  "0.08879, 0.12610, 0.17467, 0.27639, 0.46671", \
                  "0.15918, 0.21493, 0.28027, 0.40375, 0.57153", \
                  "0.23288, 0.30628, 0.39065, 0.53789, 0.72964") ;
        }
      }
      internal_power () {
        related_pin : "B" ;
        related_pg_pin : VPWR ;
        rise_power (pwr_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("0.053463, 0.055099, 0.056789, 0.058421, 0.059231", \
                  "0.059102, 0.057963, 0.057574, 0.058054, 0.058752", \
                  "0.079513, 0.075308, 0.071134, 0.066305, 0.063526", \
                  "0.124724, 0.117193, 0.108777, 0.096347, 0.085795", \
                  "0.180864, 0.171010, 0.159105, 0.140404, 0.122450") ;
        }
        fall_power (pwr_5x5) {
          index_1 ("0.05, 0.15, 0.40, 0.90, 1.50") ;
          index_2 ("0.001, 0.005, 0.012, 0.030, 0.060") ;
          values ("-0.010663, -0.008476, -0.006746, -0.005353, -0.004727", \
                  "-0.007113, -0.006950, -0.006229, -0.005185, -0.004544", \
                  "0.011388, 0.007367, 0.004146, 0.001224, -0.000425", \
                  "0.055889, 0.047799, 0.038582, 0.026641, 0.018079", \
                  "0.111824, 0.101289, 0.087931, 0.067168, 0.049956") ;
        }
      }
    }
  }
}
