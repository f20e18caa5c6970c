/* uguisu_slow_1p08V_125C: written by python -m uguisu.characterise --out build/lib, from extracted netlists, with ngspice */
library (uguisu_slow_1p08V_125C) {
  comment : "uguisu cells characterised at slow_1p08V_125C (ss, 1.08 V, 125 C) on extracted netlists";
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.08;
  operating_conditions (slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : slow_1p08V_125C;
  lu_table_template (TIMING_DELAY_7x7ds1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (POWER_7x7ds1) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (passive_POWER_7x1ds1) {
    variable_1 : input_transition_time;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
  }
  cell (uguisu_half_c_1) {
    area : 7.2576;
    cell_leakage_power : 243.234;
    leakage_power () {
      value : 131.915;
      when : "!A & !B";
    }
    leakage_power () {
      value : 122.793;
      when : "A & !B";
    }
    leakage_power () {
      value : 474.996;
      when : "A & B";
    }
    pin (A) {
      direction : input;
      capacitance : 0.00124628;
      rise_capacitance : 0.0012459;
      rise_capacitance_range (0.0012459, 0.0012459);
      fall_capacitance : 0.00124666;
      fall_capacitance_range (0.00124666, 0.00124666);
      max_transition : 2.5074;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.000981256, -0.00107225, -0.00112691, -0.001128, -0.00115861, -0.0011752, -0.00118989" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.000984348, 0.00107513, 0.00112379, 0.00113227, 0.00115886, 0.0011756, 0.00119103" \
          );
        }
      }
    }
    pin (B) {
      direction : input;
      capacitance : 0.00118516;
      rise_capacitance : 0.00118524;
      rise_capacitance_range (0.00118524, 0.00118524);
      fall_capacitance : 0.00118507;
      fall_capacitance_range (0.00118507, 0.00118507);
      max_transition : 2.5074;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-6.92825e-05, -4.96438e-05, -4.47519e-05, -3.99178e-05, -3.87654e-05, -3.49379e-05, -3.16134e-05" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "6.9939e-05, 4.97584e-05, 4.49164e-05, 4.03171e-05, 3.96861e-05, 3.58044e-05, 3.25904e-05" \
          );
        }
      }
    }
    pin (Y) {
      direction : output;
      function : "!A";
      three_state : "A & !B";
      capacitance : 0.00181478;
      rise_capacitance : 0.00181487;
      rise_capacitance_range (0.00181487, 0.00181487);
      fall_capacitance : 0.00181468;
      fall_capacitance_range (0.00181468, 0.00181468);
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00122706, 0.00122706, 0.00122706, 0.00122706, 0.00122706, 0.00122706, 0.00122706", \
            "-0.0294212, -0.0294212, -0.0294212, -0.0294212, -0.0294212, -0.0294212, -0.0294212", \
            "-0.0591999, -0.0591999, -0.0591999, -0.0591999, -0.0591999, -0.0591999, -0.0591999", \
            "-0.118965, -0.118965, -0.118965, -0.118965, -0.118965, -0.118965, -0.118965", \
            "-0.23868, -0.23868, -0.23868, -0.23868, -0.23868, -0.23868, -0.23868", \
            "-0.477949, -0.477949, -0.477949, -0.477949, -0.477949, -0.477949, -0.477949", \
            "-0.956481, -0.956481, -0.956481, -0.956481, -0.956481, -0.956481, -0.956481" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0197733, 0.0197733, 0.0197733, 0.0197733, 0.0197733, 0.0197733, 0.0197733", \
            "0.0522703, 0.0522703, 0.0522703, 0.0522703, 0.0522703, 0.0522703, 0.0522703", \
            "0.0925311, 0.0925311, 0.0925311, 0.0925311, 0.0925311, 0.0925311, 0.0925311", \
            "0.173944, 0.173944, 0.173944, 0.173944, 0.173944, 0.173944, 0.173944", \
            "0.337235, 0.337235, 0.337235, 0.337235, 0.337235, 0.337235, 0.337235", \
            "0.6641, 0.6641, 0.6641, 0.6641, 0.6641, 0.6641, 0.6641", \
            "1.31776, 1.31776, 1.31776, 1.31776, 1.31776, 1.31776, 1.31776" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : three_state_enable;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0242128, 0.120015, 0.186584, 0.297771, 0.484022, 0.794534, 1.31203", \
            "0.0531902, 0.15653, 0.223488, 0.334682, 0.520963, 0.831428, 1.34893", \
            "0.0692912, 0.192173, 0.259273, 0.370444, 0.556686, 0.86718, 1.38467", \
            "0.0869772, 0.262938, 0.330777, 0.441928, 0.628167, 0.938626, 1.4561", \
            "0.0961736, 0.373485, 0.467376, 0.584894, 0.771221, 1.08162, 1.59906", \
            "0.0678065, 0.517225, 0.664176, 0.840713, 1.05647, 1.36729, 1.88468", \
            "-0.070635, 0.673267, 0.909287, 1.18867, 1.52434, 1.92855, 2.45586" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0178268, 0.156322, 0.25284, 0.412054, 0.678787, 1.12349, 1.86464", \
            "0.0334316, 0.15622, 0.25261, 0.411983, 0.678809, 1.12346, 1.86465", \
            "0.0498342, 0.159281, 0.252872, 0.412091, 0.678817, 1.1235, 1.86466", \
            "0.078895, 0.1842, 0.26345, 0.412735, 0.678827, 1.1235, 1.86466", \
            "0.129876, 0.264856, 0.323857, 0.44478, 0.68415, 1.12348, 1.86466", \
            "0.219455, 0.414713, 0.487824, 0.584877, 0.770582, 1.14912, 1.86463", \
            "0.382487, 0.672766, 0.77605, 0.908231, 1.08276, 1.36445, 1.95676" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : three_state_disable;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.00413225, -0.00413225, -0.00413225, -0.00413225, -0.00413225, -0.00413225, -0.00413225", \
            "-0.0402127, -0.0402127, -0.0402127, -0.0402127, -0.0402127, -0.0402127, -0.0402127", \
            "-0.0757559, -0.0757559, -0.0757559, -0.0757559, -0.0757559, -0.0757559, -0.0757559", \
            "-0.147133, -0.147133, -0.147133, -0.147133, -0.147133, -0.147133, -0.147133", \
            "-0.290559, -0.290559, -0.290559, -0.290559, -0.290559, -0.290559, -0.290559", \
            "-0.576732, -0.576732, -0.576732, -0.576732, -0.576732, -0.576732, -0.576732", \
            "-1.14932, -1.14932, -1.14932, -1.14932, -1.14932, -1.14932, -1.14932" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0240555, 0.0240555, 0.0240555, 0.0240555, 0.0240555, 0.0240555, 0.0240555", \
            "0.0475551, 0.0475551, 0.0475551, 0.0475551, 0.0475551, 0.0475551, 0.0475551", \
            "0.0845262, 0.0845262, 0.0845262, 0.0845262, 0.0845262, 0.0845262, 0.0845262", \
            "0.15914, 0.15914, 0.15914, 0.15914, 0.15914, 0.15914, 0.15914", \
            "0.307844, 0.307844, 0.307844, 0.307844, 0.307844, 0.307844, 0.307844", \
            "0.605838, 0.605838, 0.605838, 0.605838, 0.605838, 0.605838, 0.605838", \
            "1.20174, 1.20174, 1.20174, 1.20174, 1.20174, 1.20174, 1.20174" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : three_state_enable;
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0221167, 0.103345, 0.15971, 0.254185, 0.41246, 0.676282, 1.116", \
            "0.0510699, 0.140765, 0.197611, 0.292047, 0.450315, 0.714146, 1.15386", \
            "0.0678125, 0.177383, 0.234249, 0.328726, 0.486963, 0.750752, 1.19046", \
            "0.0875811, 0.249084, 0.307824, 0.402092, 0.560235, 0.823957, 1.26362", \
            "0.101982, 0.358804, 0.44451, 0.549377, 0.707154, 0.970644, 1.41015", \
            "0.0861062, 0.506622, 0.641609, 0.802957, 0.999592, 1.2643, 1.70323", \
            "-0.0250522, 0.679145, 0.897874, 1.15491, 1.4622, 1.8309, 2.29103" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0141749, 0.124678, 0.201629, 0.328498, 0.540983, 0.895455, 1.48619", \
            "0.0298951, 0.124563, 0.201362, 0.328324, 0.541064, 0.895477, 1.48621", \
            "0.0455871, 0.129196, 0.201751, 0.328498, 0.541058, 0.895427, 1.48618", \
            "0.0738423, 0.156415, 0.215593, 0.33036, 0.541076, 0.89546, 1.4862", \
            "0.124264, 0.236237, 0.280053, 0.368126, 0.550686, 0.895477, 1.4862", \
            "0.214083, 0.379226, 0.438652, 0.515856, 0.647203, 0.932189, 1.48692", \
            "0.377047, 0.63, 0.714784, 0.822444, 0.963167, 1.16546, 1.60369" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00177867, 0.00178154, 0.00178158, 0.00178111, 0.00178028, 0.00177897, 0.00177698", \
            "0.00168791, 0.00168721, 0.00168858, 0.00168804, 0.00168722, 0.00168593, 0.00168379", \
            "0.00163909, 0.00163959, 0.00163957, 0.00163901, 0.0016382, 0.0016369, 0.00163476", \
            "0.00163035, 0.00163102, 0.00163084, 0.00163024, 0.00162941, 0.00162811, 0.00162597", \
            "0.00160325, 0.001605, 0.00160425, 0.00160338, 0.0016025, 0.00160119, 0.00159905", \
            "0.00158539, 0.00158666, 0.00158669, 0.00158633, 0.00158524, 0.00158387, 0.00158172", \
            "0.00156824, 0.00157034, 0.00157005, 0.00156966, 0.00156908, 0.00156748, 0.00156519" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.000737956, 0.000737264, 0.000737614, 0.000738215, 0.00073918, 0.000740771, 0.000743395", \
            "0.00071846, 0.000717754, 0.000718071, 0.00071864, 0.000719583, 0.000721156, 0.000723778", \
            "0.00071369, 0.000712869, 0.0007132, 0.00071377, 0.00071471, 0.000716281, 0.0007189", \
            "0.000709128, 0.000708077, 0.000708415, 0.000708971, 0.000709911, 0.00071148, 0.000714098", \
            "0.000708528, 0.000707031, 0.000707348, 0.000707897, 0.000708832, 0.000710398, 0.000713011", \
            "0.000705813, 0.000703378, 0.0007037, 0.000704245, 0.000705166, 0.000706723, 0.000709326", \
            "0.000704773, 0.00070051, 0.0007008, 0.000701307, 0.000702201, 0.000703728, 0.000706313" \
          );
        }
      }
    }
  }
  cell (uguisu_clocked_half_c_1) {
    area : 10.8864;
    cell_leakage_power : 169.837;
    leakage_power () {
      value : 36.6868;
      when : "!A & !B & !CLK & CLK_N";
    }
    leakage_power () {
      value : 124.669;
      when : "!A & !B & CLK & !CLK_N";
    }
    leakage_power () {
      value : 132.074;
      when : "!A & B & !CLK & CLK_N";
    }
    leakage_power () {
      value : 31.3641;
      when : "A & !B & !CLK & CLK_N";
    }
    leakage_power () {
      value : 118.38;
      when : "A & !B & CLK & !CLK_N";
    }
    leakage_power () {
      value : 115.24;
      when : "A & B & !CLK & CLK_N";
    }
    leakage_power () {
      value : 630.446;
      when : "A & B & CLK & !CLK_N";
    }
    pin (A) {
      direction : input;
      capacitance : 0.0012351;
      rise_capacitance : 0.00123333;
      rise_capacitance_range (0.00121975, 0.00126046);
      fall_capacitance : 0.00123687;
      fall_capacitance_range (0.00122485, 0.00126083);
      max_transition : 2.5074;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00105445, -0.00110455, -0.00115449, -0.00114767, -0.00117302, -0.00118488, -0.00119546" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0010697, 0.00111096, 0.00115313, 0.00115352, 0.00117454, 0.0011864, 0.00119733" \
          );
        }
      }
    }
    pin (B) {
      direction : input;
      capacitance : 0.00117118;
      rise_capacitance : 0.00117303;
      rise_capacitance_range (0.00115959, 0.00119988);
      fall_capacitance : 0.00116933;
      fall_capacitance_range (0.00115548, 0.00119703);
      max_transition : 2.5074;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-1.90507e-05, -1.36818e-05, -1.23302e-05, -1.09923e-05, -1.06083e-05, -1.00519e-05, -9.68425e-06" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "2.1623e-05, 1.51067e-05, 1.36245e-05, 1.21054e-05, 1.1536e-05, 1.06226e-05, 9.85341e-06" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      capacitance : 0.00117199;
      rise_capacitance : 0.0011716;
      rise_capacitance_range (0.00108484, 0.00133555);
      fall_capacitance : 0.00117239;
      fall_capacitance_range (0.00108658, 0.00133552);
      max_transition : 2.5074;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.000256939, 0.000263061, 0.000271354, 0.000270826, 0.000271071, 0.000271581, 0.000271521" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.000249939, -0.000255165, -0.000264204, -0.000263123, -0.000263819, -0.000264764, -0.000265455" \
          );
        }
      }
    }
    pin (CLK_N) {
      direction : input;
      capacitance : 0.00129304;
      rise_capacitance : 0.00129317;
      rise_capacitance_range (0.00116948, 0.00144103);
      fall_capacitance : 0.00129291;
      fall_capacitance_range (0.00116801, 0.00144135);
      max_transition : 2.5074;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.000249939, -0.000255165, -0.000264204, -0.000263123, -0.000263819, -0.000264764, -0.000265455" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.000256939, 0.000263061, 0.000271354, 0.000270826, 0.000271071, 0.000271581, 0.000271521" \
          );
        }
      }
    }
    pin (Y) {
      direction : output;
      function : "!A";
      three_state : "!CLK | (A & !B)";
      capacitance : 0.00224182;
      rise_capacitance : 0.00224448;
      rise_capacitance_range (0.00183841, 0.00384305);
      fall_capacitance : 0.00223916;
      fall_capacitance_range (0.00183814, 0.00381735);
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0170601, 0.0170601, 0.0170601, 0.0170601, 0.0170601, 0.0170601, 0.0170601", \
            "-0.00663672, -0.00663672, -0.00663672, -0.00663672, -0.00663672, -0.00663672, -0.00663672", \
            "-0.0243325, -0.0243325, -0.0243325, -0.0243325, -0.0243325, -0.0243325, -0.0243325", \
            "-0.059388, -0.059388, -0.059388, -0.059388, -0.059388, -0.059388, -0.059388", \
            "-0.129454, -0.129454, -0.129454, -0.129454, -0.129454, -0.129454, -0.129454", \
            "-0.26923, -0.26923, -0.26923, -0.26923, -0.26923, -0.26923, -0.26923", \
            "-0.548757, -0.548757, -0.548757, -0.548757, -0.548757, -0.548757, -0.548757" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0108335, 0.0108335, 0.0108335, 0.0108335, 0.0108335, 0.0108335, 0.0108335", \
            "0.0540565, 0.0540565, 0.0540565, 0.0540565, 0.0540565, 0.0540565, 0.0540565", \
            "0.0895965, 0.0895965, 0.0895965, 0.0895965, 0.0895965, 0.0895965, 0.0895965", \
            "0.166091, 0.166091, 0.166091, 0.166091, 0.166091, 0.166091, 0.166091", \
            "0.32135, 0.32135, 0.32135, 0.32135, 0.32135, 0.32135, 0.32135", \
            "0.632188, 0.632188, 0.632188, 0.632188, 0.632188, 0.632188, 0.632188", \
            "1.25421, 1.25421, 1.25421, 1.25421, 1.25421, 1.25421, 1.25421" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : three_state_enable;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0565787, 0.260103, 0.400588, 0.633624, 1.02362, 1.67349, 2.75649", \
            "0.087916, 0.292038, 0.433008, 0.666028, 1.05603, 1.70589, 2.78889", \
            "0.111831, 0.319555, 0.460603, 0.693631, 1.08366, 1.73352, 2.81653", \
            "0.145143, 0.373473, 0.514708, 0.747851, 1.13793, 1.78784, 2.87087", \
            "0.183237, 0.47767, 0.621806, 0.855496, 1.24588, 1.89598, 2.97911", \
            "0.206361, 0.63565, 0.81678, 1.06822, 1.46014, 2.11107, 3.19468", \
            "0.156694, 0.833787, 1.09056, 1.42342, 1.87732, 2.53825, 3.62406" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0455359, 0.325026, 0.519204, 0.83986, 1.37661, 2.27116, 3.76181", \
            "0.0476228, 0.325024, 0.519107, 0.83979, 1.37665, 2.27116, 3.76181", \
            "0.0573146, 0.325058, 0.519087, 0.839819, 1.37666, 2.27115, 3.76181", \
            "0.0786646, 0.328784, 0.519174, 0.839858, 1.37665, 2.27114, 3.76181", \
            "0.120455, 0.363027, 0.53569, 0.84199, 1.37664, 2.27116, 3.7618", \
            "0.198371, 0.472576, 0.6241, 0.89409, 1.39106, 2.27116, 3.7618", \
            "0.340517, 0.687571, 0.851806, 1.10353, 1.53012, 2.32837, 3.7648" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : three_state_disable;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00446793, 0.00446793, 0.00446793, 0.00446793, 0.00446793, 0.00446793, 0.00446793", \
            "-0.0220895, -0.0220895, -0.0220895, -0.0220895, -0.0220895, -0.0220895, -0.0220895", \
            "-0.0465248, -0.0465248, -0.0465248, -0.0465248, -0.0465248, -0.0465248, -0.0465248", \
            "-0.0954445, -0.0954445, -0.0954445, -0.0954445, -0.0954445, -0.0954445, -0.0954445", \
            "-0.193429, -0.193429, -0.193429, -0.193429, -0.193429, -0.193429, -0.193429", \
            "-0.389061, -0.389061, -0.389061, -0.389061, -0.389061, -0.389061, -0.389061", \
            "-0.780326, -0.780326, -0.780326, -0.780326, -0.780326, -0.780326, -0.780326" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0187607, 0.0187607, 0.0187607, 0.0187607, 0.0187607, 0.0187607, 0.0187607", \
            "0.0479881, 0.0479881, 0.0479881, 0.0479881, 0.0479881, 0.0479881, 0.0479881", \
            "0.0840551, 0.0840551, 0.0840551, 0.0840551, 0.0840551, 0.0840551, 0.0840551", \
            "0.157372, 0.157372, 0.157372, 0.157372, 0.157372, 0.157372, 0.157372", \
            "0.304695, 0.304695, 0.304695, 0.304695, 0.304695, 0.304695, 0.304695", \
            "0.598764, 0.598764, 0.598764, 0.598764, 0.598764, 0.598764, 0.598764", \
            "1.18717, 1.18717, 1.18717, 1.18717, 1.18717, 1.18717, 1.18717" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : three_state_enable;
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0453215, 0.198187, 0.303018, 0.477259, 0.768862, 1.25471, 2.06432", \
            "0.0781626, 0.231737, 0.337169, 0.511437, 0.803058, 1.2889, 2.09852", \
            "0.103397, 0.262422, 0.367946, 0.542266, 0.833883, 1.31975, 2.12937", \
            "0.139967, 0.323397, 0.429165, 0.603587, 0.895299, 1.3812, 2.19085", \
            "0.185026, 0.43789, 0.550808, 0.725814, 1.01786, 1.50395, 2.31373", \
            "0.224134, 0.609989, 0.762009, 0.965322, 1.26145, 1.74845, 2.55872", \
            "0.208599, 0.836296, 1.06392, 1.34871, 1.72188, 2.23438, 3.04697" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0334335, 0.234415, 0.373894, 0.604218, 0.989809, 1.63232, 2.70303", \
            "0.0366012, 0.23442, 0.37392, 0.604226, 0.989796, 1.63232, 2.70301", \
            "0.0473247, 0.23438, 0.373803, 0.604252, 0.989828, 1.6323, 2.70303", \
            "0.0694709, 0.2414, 0.374829, 0.604196, 0.989777, 1.63233, 2.703", \
            "0.111993, 0.284051, 0.399216, 0.610816, 0.989808, 1.63231, 2.70302", \
            "0.189404, 0.397404, 0.502557, 0.678863, 1.01731, 1.63365, 2.70303", \
            "0.332289, 0.612621, 0.731088, 0.906806, 1.18829, 1.72231, 2.7188" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : negative_unate;
        timing_type : three_state_disable;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.00411069, -0.00411069, -0.00411069, -0.00411069, -0.00411069, -0.00411069, -0.00411069", \
            "-0.0306427, -0.0306427, -0.0306427, -0.0306427, -0.0306427, -0.0306427, -0.0306427", \
            "-0.0573194, -0.0573194, -0.0573194, -0.0573194, -0.0573194, -0.0573194, -0.0573194", \
            "-0.111012, -0.111012, -0.111012, -0.111012, -0.111012, -0.111012, -0.111012", \
            "-0.21825, -0.21825, -0.21825, -0.21825, -0.21825, -0.21825, -0.21825", \
            "-0.43308, -0.43308, -0.43308, -0.43308, -0.43308, -0.43308, -0.43308", \
            "-0.862452, -0.862452, -0.862452, -0.862452, -0.862452, -0.862452, -0.862452" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0148161, 0.0148161, 0.0148161, 0.0148161, 0.0148161, 0.0148161, 0.0148161", \
            "0.0442366, 0.0442366, 0.0442366, 0.0442366, 0.0442366, 0.0442366, 0.0442366", \
            "0.0815591, 0.0815591, 0.0815591, 0.0815591, 0.0815591, 0.0815591, 0.0815591", \
            "0.156792, 0.156792, 0.156792, 0.156792, 0.156792, 0.156792, 0.156792", \
            "0.308527, 0.308527, 0.308527, 0.308527, 0.308527, 0.308527, 0.308527", \
            "0.611096, 0.611096, 0.611096, 0.611096, 0.611096, 0.611096, 0.611096", \
            "1.21605, 1.21605, 1.21605, 1.21605, 1.21605, 1.21605, 1.21605" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.000179644, -0.000179644, -0.000179644, -0.000179644, -0.000179644, -0.000179644, -0.000179644", \
            "-0.0190056, -0.0190056, -0.0190056, -0.0190056, -0.0190056, -0.0190056, -0.0190056", \
            "-0.0387068, -0.0387068, -0.0387068, -0.0387068, -0.0387068, -0.0387068, -0.0387068", \
            "-0.07918, -0.07918, -0.07918, -0.07918, -0.07918, -0.07918, -0.07918", \
            "-0.159809, -0.159809, -0.159809, -0.159809, -0.159809, -0.159809, -0.159809", \
            "-0.321382, -0.321382, -0.321382, -0.321382, -0.321382, -0.321382, -0.321382", \
            "-0.6448, -0.6448, -0.6448, -0.6448, -0.6448, -0.6448, -0.6448" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00707906, 0.00707906, 0.00707906, 0.00707906, 0.00707906, 0.00707906, 0.00707906", \
            "0.0442022, 0.0442022, 0.0442022, 0.0442022, 0.0442022, 0.0442022, 0.0442022", \
            "0.083384, 0.083384, 0.083384, 0.083384, 0.083384, 0.083384, 0.083384", \
            "0.164003, 0.164003, 0.164003, 0.164003, 0.164003, 0.164003, 0.164003", \
            "0.325376, 0.325376, 0.325376, 0.325376, 0.325376, 0.325376, 0.325376", \
            "0.647745, 0.647745, 0.647745, 0.647745, 0.647745, 0.647745, 0.647745", \
            "1.2936, 1.2936, 1.2936, 1.2936, 1.2936, 1.2936, 1.2936" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        timing_type : three_state_enable;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0347022, 0.2382, 0.378717, 0.611736, 1.00173, 1.6516, 2.7346", \
            "0.0630439, 0.268832, 0.409604, 0.6426, 1.03258, 1.68244, 2.76544", \
            "0.0801738, 0.299006, 0.439851, 0.672803, 1.06278, 1.71262, 2.7956", \
            "0.0986771, 0.359659, 0.500408, 0.733285, 1.12317, 1.77297, 2.85592", \
            "0.107851, 0.478563, 0.622062, 0.854623, 1.24425, 1.89388, 2.97672", \
            "0.07861, 0.645007, 0.844978, 1.09781, 1.48683, 2.13587, 3.21831", \
            "-0.0639124, 0.828457, 1.13026, 1.50183, 1.97007, 2.62147, 3.70262" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.043925, 0.325066, 0.51921, 0.839864, 1.37662, 2.27115, 3.76181", \
            "0.0563002, 0.325009, 0.519174, 0.839833, 1.37664, 2.27116, 3.7618", \
            "0.0749269, 0.325081, 0.519071, 0.839808, 1.37666, 2.27115, 3.76181", \
            "0.108786, 0.33232, 0.519079, 0.839857, 1.37661, 2.27116, 3.76181", \
            "0.167959, 0.387711, 0.545247, 0.842309, 1.37662, 2.27116, 3.7618", \
            "0.270678, 0.545543, 0.675988, 0.918586, 1.39441, 2.27116, 3.7618", \
            "0.454834, 0.828102, 0.98944, 1.21432, 1.59164, 2.34404, 3.76262" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0273343, 0.179951, 0.284892, 0.459171, 0.750779, 1.23663, 2.04624", \
            "0.0561549, 0.212551, 0.317805, 0.492035, 0.783636, 1.26947, 2.07908", \
            "0.0731906, 0.244568, 0.349868, 0.524083, 0.815633, 1.30146, 2.11105", \
            "0.0928511, 0.309111, 0.414204, 0.588224, 0.879672, 1.36541, 2.17497", \
            "0.105948, 0.428035, 0.543772, 0.717125, 1.00814, 1.49362, 2.30301", \
            "0.0874314, 0.589878, 0.760774, 0.973424, 1.266, 1.75047, 2.55923", \
            "-0.0288377, 0.778521, 1.0415, 1.36076, 1.75789, 2.2671, 3.07347" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0309795, 0.234397, 0.373916, 0.604192, 0.989794, 1.63233, 2.70302", \
            "0.0467812, 0.234408, 0.373916, 0.604232, 0.989801, 1.63231, 2.70301", \
            "0.0656289, 0.234312, 0.373787, 0.604244, 0.989824, 1.63231, 2.70303", \
            "0.0993125, 0.248357, 0.37593, 0.604249, 0.989816, 1.6323, 2.70302", \
            "0.158437, 0.313678, 0.414575, 0.614879, 0.989804, 1.63233, 2.70303", \
            "0.261779, 0.467871, 0.561168, 0.713802, 1.02963, 1.63375, 2.70303", \
            "0.446348, 0.736468, 0.858055, 1.02375, 1.26775, 1.75735, 2.72269" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00380459, 0.00377182, 0.00378705, 0.00379772, 0.00380252, 0.00379651, 0.00377144", \
            "0.00373654, 0.00369507, 0.00370962, 0.00372007, 0.00372484, 0.00371866, 0.00369403", \
            "0.00368711, 0.00364453, 0.00365703, 0.00366767, 0.00367268, 0.0036668, 0.00364237", \
            "0.00368284, 0.00363632, 0.00364853, 0.00365919, 0.00366478, 0.0036595, 0.00363555", \
            "0.00366474, 0.00361277, 0.00362381, 0.00363476, 0.00364138, 0.0036375, 0.0036147", \
            "0.00366146, 0.00360331, 0.00361231, 0.00362277, 0.00363101, 0.00362997, 0.00361019", \
            "0.00366354, 0.00360183, 0.00360722, 0.0036151, 0.00362419, 0.00362781, 0.00361443" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00108096, 0.00106416, 0.00107307, 0.00108333, 0.00109451, 0.00110662, 0.00111998", \
            "0.00107333, 0.00105503, 0.00106394, 0.00107392, 0.00108491, 0.0010969, 0.00111018", \
            "0.00107258, 0.00105268, 0.00106148, 0.0010713, 0.0010822, 0.00109413, 0.00110739", \
            "0.00107378, 0.00105109, 0.00105957, 0.00106918, 0.00107991, 0.00109173, 0.00110491", \
            "0.0010787, 0.00105169, 0.00105946, 0.00106862, 0.00107904, 0.00109064, 0.00110369", \
            "0.00108702, 0.00105468, 0.00106095, 0.00106907, 0.00107888, 0.00109009, 0.00110286", \
            "0.0010992, 0.00106133, 0.00106553, 0.00107173, 0.0010801, 0.0010905, 0.00110277" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00102123, 0.0010017, 0.00100701, 0.00101229, 0.00101482, 0.00101197, 0.00100005", \
            "0.000994815, 0.00097427, 0.000980592, 0.00098593, 0.000988569, 0.000985828, 0.000973976", \
            "0.000981255, 0.000959998, 0.000966063, 0.000971449, 0.000974209, 0.000971608, 0.000959846", \
            "0.000979557, 0.000956649, 0.000962618, 0.000968101, 0.000971112, 0.000968806, 0.000957272", \
            "0.000980908, 0.000955414, 0.00096108, 0.000966659, 0.000970144, 0.000968483, 0.000957539", \
            "0.000984922, 0.000954355, 0.000960891, 0.000966666, 0.000970912, 0.000970564, 0.000961001", \
            "0.000991915, 0.0009542, 0.000960882, 0.000968047, 0.000973784, 0.000975619, 0.000969065" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.000421472, 0.000412448, 0.000415784, 0.000420647, 0.000426126, 0.000432111, 0.000438749", \
            "0.000421197, 0.000411825, 0.000416379, 0.000421308, 0.000426766, 0.000432736, 0.000439365", \
            "0.000416315, 0.000406539, 0.000410825, 0.000415704, 0.000421123, 0.000427069, 0.000433682", \
            "0.000419573, 0.00040859, 0.000412767, 0.000417535, 0.000422877, 0.000428771, 0.000435351", \
            "0.000422821, 0.000409685, 0.000413822, 0.00041838, 0.000423573, 0.000429366, 0.000435879", \
            "0.000427218, 0.00041007, 0.000414443, 0.000419179, 0.000424098, 0.0004297, 0.000436085", \
            "0.000433749, 0.000411327, 0.000415326, 0.000420062, 0.000425391, 0.000430732, 0.000436879" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK_N";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00102123, 0.0010017, 0.00100701, 0.00101229, 0.00101482, 0.00101197, 0.00100005", \
            "0.000994815, 0.00097427, 0.000980592, 0.00098593, 0.000988569, 0.000985828, 0.000973976", \
            "0.000981255, 0.000959998, 0.000966063, 0.000971449, 0.000974209, 0.000971608, 0.000959846", \
            "0.000979557, 0.000956649, 0.000962618, 0.000968101, 0.000971112, 0.000968806, 0.000957272", \
            "0.000980908, 0.000955414, 0.00096108, 0.000966659, 0.000970144, 0.000968483, 0.000957539", \
            "0.000984922, 0.000954355, 0.000960891, 0.000966666, 0.000970912, 0.000970564, 0.000961001", \
            "0.000991915, 0.0009542, 0.000960882, 0.000968047, 0.000973784, 0.000975619, 0.000969065" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.000421472, 0.000412448, 0.000415784, 0.000420647, 0.000426126, 0.000432111, 0.000438749", \
            "0.000421197, 0.000411825, 0.000416379, 0.000421308, 0.000426766, 0.000432736, 0.000439365", \
            "0.000416315, 0.000406539, 0.000410825, 0.000415704, 0.000421123, 0.000427069, 0.000433682", \
            "0.000419573, 0.00040859, 0.000412767, 0.000417535, 0.000422877, 0.000428771, 0.000435351", \
            "0.000422821, 0.000409685, 0.000413822, 0.00041838, 0.000423573, 0.000429366, 0.000435879", \
            "0.000427218, 0.00041007, 0.000414443, 0.000419179, 0.000424098, 0.0004297, 0.000436085", \
            "0.000433749, 0.000411327, 0.000415326, 0.000420062, 0.000425391, 0.000430732, 0.000436879" \
          );
        }
      }
    }
  }
}
