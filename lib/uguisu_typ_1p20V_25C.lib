/* uguisu_typ_1p20V_25C: written by python -m uguisu.characterise --out build/lib, from extracted netlists, with ngspice */
library (uguisu_typ_1p20V_25C) {
  comment : "uguisu cells characterised at typ_1p20V_25C (tt, 1.2 V, 25 C) on extracted netlists";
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
  nom_temperature : 25;
  nom_voltage : 1.2;
  operating_conditions (typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : typ_1p20V_25C;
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
    cell_leakage_power : 44.6433;
    leakage_power () {
      value : 37.4812;
      when : "!A & !B";
    }
    leakage_power () {
      value : 17.9342;
      when : "A & !B";
    }
    leakage_power () {
      value : 78.5144;
      when : "A & B";
    }
    pin (A) {
      direction : input;
      capacitance : 0.00130054;
      rise_capacitance : 0.00130027;
      rise_capacitance_range (0.00130027, 0.00130027);
      fall_capacitance : 0.0013008;
      fall_capacitance_range (0.0013008, 0.0013008);
      max_transition : 2.5074;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00130247, -0.00141538, -0.00147945, -0.00147576, -0.00151088, -0.00152813, -0.00154326" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00130268, 0.00141719, 0.00147401, 0.00148021, 0.00151003, 0.00152693, 0.00154218" \
          );
        }
      }
    }
    pin (B) {
      direction : input;
      capacitance : 0.00123891;
      rise_capacitance : 0.00123895;
      rise_capacitance_range (0.00123895, 0.00123895);
      fall_capacitance : 0.00123886;
      fall_capacitance_range (0.00123886, 0.00123886);
      max_transition : 2.5074;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-7.54486e-05, -5.42694e-05, -4.93039e-05, -4.43657e-05, -4.3754e-05, -3.99712e-05, -3.68906e-05" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "7.59465e-05, 5.42415e-05, 4.93165e-05, 4.46659e-05, 4.46561e-05, 4.06869e-05, 3.75213e-05" \
          );
        }
      }
    }
    pin (Y) {
      direction : output;
      function : "!A";
      three_state : "A & !B";
      capacitance : 0.00173504;
      rise_capacitance : 0.00173513;
      rise_capacitance_range (0.00173513, 0.00173513);
      fall_capacitance : 0.00173494;
      fall_capacitance_range (0.00173494, 0.00173494);
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.000566879, -0.000566879, -0.000566879, -0.000566879, -0.000566879, -0.000566879, -0.000566879", \
            "-0.0271333, -0.0271333, -0.0271333, -0.0271333, -0.0271333, -0.0271333, -0.0271333", \
            "-0.0532142, -0.0532142, -0.0532142, -0.0532142, -0.0532142, -0.0532142, -0.0532142", \
            "-0.105822, -0.105822, -0.105822, -0.105822, -0.105822, -0.105822, -0.105822", \
            "-0.211231, -0.211231, -0.211231, -0.211231, -0.211231, -0.211231, -0.211231", \
            "-0.421754, -0.421754, -0.421754, -0.421754, -0.421754, -0.421754, -0.421754", \
            "-0.843011, -0.843011, -0.843011, -0.843011, -0.843011, -0.843011, -0.843011" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0210571, 0.0210571, 0.0210571, 0.0210571, 0.0210571, 0.0210571, 0.0210571", \
            "0.0525818, 0.0525818, 0.0525818, 0.0525818, 0.0525818, 0.0525818, 0.0525818", \
            "0.0943385, 0.0943385, 0.0943385, 0.0943385, 0.0943385, 0.0943385, 0.0943385", \
            "0.178707, 0.178707, 0.178707, 0.178707, 0.178707, 0.178707, 0.178707", \
            "0.3479, 0.3479, 0.3479, 0.3479, 0.3479, 0.3479, 0.3479", \
            "0.686199, 0.686199, 0.686199, 0.686199, 0.686199, 0.686199, 0.686199", \
            "1.36286, 1.36286, 1.36286, 1.36286, 1.36286, 1.36286, 1.36286" \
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
            "0.0180325, 0.0789682, 0.12132, 0.19228, 0.311112, 0.509224, 0.839453", \
            "0.037953, 0.113634, 0.156402, 0.227263, 0.346112, 0.544234, 0.874454", \
            "0.0456581, 0.147426, 0.190365, 0.261324, 0.380138, 0.578235, 0.908465", \
            "0.0486961, 0.2032, 0.257088, 0.329238, 0.448111, 0.646213, 0.976445", \
            "0.0322976, 0.275534, 0.357521, 0.457417, 0.583852, 0.782207, 1.11247", \
            "-0.0385228, 0.352653, 0.481074, 0.63514, 0.822963, 1.05291, 1.38397", \
            "-0.24685, 0.393691, 0.599107, 0.842713, 1.13553, 1.48763, 1.91536" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0118996, 0.10106, 0.1636, 0.266291, 0.438993, 0.726645, 1.20623", \
            "0.0290545, 0.102289, 0.163407, 0.266573, 0.439055, 0.72674, 1.20623", \
            "0.0434862, 0.113587, 0.167748, 0.266394, 0.439024, 0.726657, 1.20622", \
            "0.0689341, 0.151654, 0.194315, 0.27843, 0.439787, 0.72668, 1.2062", \
            "0.113338, 0.229883, 0.275393, 0.34091, 0.47366, 0.732571, 1.2062", \
            "0.189461, 0.361732, 0.424157, 0.505566, 0.616116, 0.821422, 1.23301", \
            "0.325898, 0.586489, 0.676685, 0.790643, 0.938985, 1.13596, 1.45186" \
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
            "-0.00478671, -0.00478671, -0.00478671, -0.00478671, -0.00478671, -0.00478671, -0.00478671", \
            "-0.0376676, -0.0376676, -0.0376676, -0.0376676, -0.0376676, -0.0376676, -0.0376676", \
            "-0.0703095, -0.0703095, -0.0703095, -0.0703095, -0.0703095, -0.0703095, -0.0703095", \
            "-0.135857, -0.135857, -0.135857, -0.135857, -0.135857, -0.135857, -0.135857", \
            "-0.266862, -0.266862, -0.266862, -0.266862, -0.266862, -0.266862, -0.266862", \
            "-0.529121, -0.529121, -0.529121, -0.529121, -0.529121, -0.529121, -0.529121", \
            "-1.05339, -1.05339, -1.05339, -1.05339, -1.05339, -1.05339, -1.05339" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0107162, 0.0107162, 0.0107162, 0.0107162, 0.0107162, 0.0107162, 0.0107162", \
            "0.0489293, 0.0489293, 0.0489293, 0.0489293, 0.0489293, 0.0489293, 0.0489293", \
            "0.0874796, 0.0874796, 0.0874796, 0.0874796, 0.0874796, 0.0874796, 0.0874796", \
            "0.164972, 0.164972, 0.164972, 0.164972, 0.164972, 0.164972, 0.164972", \
            "0.321063, 0.321063, 0.321063, 0.321063, 0.321063, 0.321063, 0.321063", \
            "0.632167, 0.632167, 0.632167, 0.632167, 0.632167, 0.632167, 0.632167", \
            "1.2545, 1.2545, 1.2545, 1.2545, 1.2545, 1.2545, 1.2545" \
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
            "0.0165095, 0.0648391, 0.0982902, 0.154725, 0.249297, 0.406991, 0.669863", \
            "0.0370585, 0.101168, 0.135088, 0.191455, 0.286073, 0.443771, 0.706618", \
            "0.0462877, 0.136304, 0.170756, 0.227189, 0.321724, 0.479382, 0.742226", \
            "0.0529488, 0.19167, 0.238831, 0.298576, 0.393042, 0.550628, 0.813421", \
            "0.0443492, 0.266823, 0.339612, 0.427436, 0.535941, 0.693382, 0.956007", \
            "-0.0110126, 0.355354, 0.470902, 0.608021, 0.77374, 0.975078, 1.24123", \
            "-0.189872, 0.424744, 0.613574, 0.834181, 1.09597, 1.40753, 1.78299" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00927387, 0.0750851, 0.121514, 0.198018, 0.326101, 0.539776, 0.895918", \
            "0.0254029, 0.0777778, 0.121904, 0.198178, 0.326191, 0.539814, 0.895907", \
            "0.0390042, 0.0901179, 0.128082, 0.198704, 0.32619, 0.539732, 0.8959", \
            "0.0631166, 0.128773, 0.157106, 0.214335, 0.329061, 0.539731, 0.89588", \
            "0.106973, 0.200678, 0.235654, 0.281875, 0.370071, 0.551641, 0.895875", \
            "0.183673, 0.32437, 0.373255, 0.436096, 0.519451, 0.653149, 0.937911", \
            "0.321369, 0.541131, 0.61229, 0.701236, 0.816289, 0.966959, 1.17868" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00214892, 0.00215311, 0.00215365, 0.0021524, 0.00215198, 0.0021517, 0.00215147", \
            "0.00203448, 0.00203345, 0.00203578, 0.00203544, 0.00203522, 0.00203505, 0.00203489", \
            "0.00197764, 0.00197847, 0.00197883, 0.00197835, 0.00197809, 0.00197792, 0.00197775", \
            "0.00197141, 0.00197266, 0.00197303, 0.00197204, 0.00197167, 0.00197147, 0.0019713", \
            "0.00194157, 0.00194184, 0.00194327, 0.00194267, 0.00194183, 0.00194152, 0.00194132", \
            "0.00192422, 0.00192432, 0.00192434, 0.00192486, 0.00192509, 0.00192446, 0.00192417", \
            "0.00190879, 0.00190895, 0.00190895, 0.00190894, 0.00190904, 0.00190933, 0.00190876" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.000823629, 0.000823414, 0.000823461, 0.00082356, 0.000823687, 0.000823855, 0.000824118", \
            "0.000802468, 0.000802402, 0.000802411, 0.000802457, 0.000802552, 0.0008027, 0.00080295", \
            "0.00079752, 0.000797432, 0.000797453, 0.000797511, 0.000797594, 0.000797739, 0.000797988", \
            "0.000792634, 0.000792527, 0.000792544, 0.000792577, 0.00079266, 0.000792807, 0.000793054", \
            "0.000792108, 0.000791883, 0.000791936, 0.000791983, 0.000792059, 0.000792206, 0.000792454", \
            "0.000788421, 0.000788125, 0.000788154, 0.000788207, 0.0007883, 0.000788442, 0.000788689", \
            "0.000785589, 0.0007851, 0.000785127, 0.000785174, 0.000785256, 0.000785404, 0.000785645" \
          );
        }
      }
    }
  }
  cell (uguisu_clocked_half_c_1) {
    area : 10.8864;
    cell_leakage_power : 41.7328;
    leakage_power () {
      value : 22.7945;
      when : "!A & !B & !CLK & CLK_N";
    }
    leakage_power () {
      value : 53.574;
      when : "!A & !B & CLK & !CLK_N";
    }
    leakage_power () {
      value : 59.9663;
      when : "!A & B & !CLK & CLK_N";
    }
    leakage_power () {
      value : 4.45997;
      when : "A & !B & !CLK & CLK_N";
    }
    leakage_power () {
      value : 22.6673;
      when : "A & !B & CLK & !CLK_N";
    }
    leakage_power () {
      value : 35.4273;
      when : "A & B & !CLK & CLK_N";
    }
    leakage_power () {
      value : 93.24;
      when : "A & B & CLK & !CLK_N";
    }
    pin (A) {
      direction : input;
      capacitance : 0.00128846;
      rise_capacitance : 0.00128739;
      rise_capacitance_range (0.00127418, 0.00131379);
      fall_capacitance : 0.00128952;
      fall_capacitance_range (0.00127716, 0.00131414);
      max_transition : 2.5074;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.0013774, -0.00144334, -0.00150349, -0.00149231, -0.0015221, -0.001535, -0.00154634" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00138818, 0.00144771, 0.00149902, 0.00149765, 0.00152218, 0.00153488, 0.00154634" \
          );
        }
      }
    }
    pin (B) {
      direction : input;
      capacitance : 0.00122406;
      rise_capacitance : 0.00122519;
      rise_capacitance_range (0.00121184, 0.00125187);
      fall_capacitance : 0.00122293;
      fall_capacitance_range (0.00120947, 0.00124983);
      max_transition : 2.5074;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-2.03482e-05, -1.46212e-05, -1.33352e-05, -1.19747e-05, -1.16362e-05, -1.10103e-05, -1.05214e-05" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "2.17321e-05, 1.55825e-05, 1.42322e-05, 1.27799e-05, 1.2345e-05, 1.15024e-05, 1.07978e-05" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      capacitance : 0.00119715;
      rise_capacitance : 0.00119685;
      rise_capacitance_range (0.00109338, 0.0013875);
      fall_capacitance : 0.00119745;
      fall_capacitance_range (0.00109471, 0.00138746);
      max_transition : 2.5074;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.000319649, 0.00033026, 0.000339655, 0.000339001, 0.000339283, 0.000340041, 0.000340137" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.000310535, -0.000320824, -0.00033099, -0.000329729, -0.000330405, -0.000331405, -0.000331978" \
          );
        }
      }
    }
    pin (CLK_N) {
      direction : input;
      capacitance : 0.00132309;
      rise_capacitance : 0.00132313;
      rise_capacitance_range (0.00117916, 0.0014932);
      fall_capacitance : 0.00132306;
      fall_capacitance_range (0.00117824, 0.00149354);
      max_transition : 2.5074;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.000310535, -0.000320824, -0.00033099, -0.000329729, -0.000330405, -0.000331405, -0.000331978" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.000319649, 0.00033026, 0.000339655, 0.000339001, 0.000339283, 0.000340041, 0.000340137" \
          );
        }
      }
    }
    pin (Y) {
      direction : output;
      function : "!A";
      three_state : "!CLK | (A & !B)";
      capacitance : 0.00217808;
      rise_capacitance : 0.00218165;
      rise_capacitance_range (0.00175824, 0.00384867);
      fall_capacitance : 0.00217451;
      fall_capacitance_range (0.00175797, 0.00381391);
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0155012, 0.0155012, 0.0155012, 0.0155012, 0.0155012, 0.0155012, 0.0155012", \
            "-0.00666282, -0.00666282, -0.00666282, -0.00666282, -0.00666282, -0.00666282, -0.00666282", \
            "-0.0203181, -0.0203181, -0.0203181, -0.0203181, -0.0203181, -0.0203181, -0.0203181", \
            "-0.0475988, -0.0475988, -0.0475988, -0.0475988, -0.0475988, -0.0475988, -0.0475988", \
            "-0.102186, -0.102186, -0.102186, -0.102186, -0.102186, -0.102186, -0.102186", \
            "-0.211214, -0.211214, -0.211214, -0.211214, -0.211214, -0.211214, -0.211214", \
            "-0.429191, -0.429191, -0.429191, -0.429191, -0.429191, -0.429191, -0.429191" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.014842, 0.014842, 0.014842, 0.014842, 0.014842, 0.014842, 0.014842", \
            "0.0491139, 0.0491139, 0.0491139, 0.0491139, 0.0491139, 0.0491139, 0.0491139", \
            "0.0867905, 0.0867905, 0.0867905, 0.0867905, 0.0867905, 0.0867905, 0.0867905", \
            "0.163983, 0.163983, 0.163983, 0.163983, 0.163983, 0.163983, 0.163983", \
            "0.319163, 0.319163, 0.319163, 0.319163, 0.319163, 0.319163, 0.319163", \
            "0.629757, 0.629757, 0.629757, 0.629757, 0.629757, 0.629757, 0.629757", \
            "1.25104, 1.25104, 1.25104, 1.25104, 1.25104, 1.25104, 1.25104" \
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
            "0.0387208, 0.167789, 0.256878, 0.404818, 0.6525, 1.06519, 1.75298", \
            "0.0640861, 0.195315, 0.284815, 0.432769, 0.680447, 1.09314, 1.78093", \
            "0.0796357, 0.219948, 0.309571, 0.457586, 0.705292, 1.118, 1.8058", \
            "0.0974338, 0.268389, 0.358561, 0.506797, 0.75464, 1.16743, 1.85528", \
            "0.10724, 0.345339, 0.451596, 0.604337, 0.852845, 1.266, 1.95406", \
            "0.0815024, 0.44196, 0.585517, 0.777253, 1.04662, 1.46161, 2.15062", \
            "-0.050408, 0.525563, 0.739357, 1.00807, 1.36022, 1.84004, 2.54062" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0294695, 0.209615, 0.334819, 0.541424, 0.887454, 1.46405, 2.42503", \
            "0.0355453, 0.209714, 0.334863, 0.541475, 0.887484, 1.46407, 2.42504", \
            "0.0461574, 0.210831, 0.334869, 0.541479, 0.887486, 1.46407, 2.42504", \
            "0.0671226, 0.224713, 0.340318, 0.541678, 0.887485, 1.46407, 2.42504", \
            "0.106612, 0.276451, 0.377619, 0.560792, 0.890475, 1.46406, 2.42504", \
            "0.175239, 0.383042, 0.488188, 0.65225, 0.944995, 1.48005, 2.42503", \
            "0.298111, 0.578295, 0.699311, 0.877088, 1.15438, 1.62048, 2.48421" \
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
            "0.00110861, 0.00110861, 0.00110861, 0.00110861, 0.00110861, 0.00110861, 0.00110861", \
            "-0.0204985, -0.0204985, -0.0204985, -0.0204985, -0.0204985, -0.0204985, -0.0204985", \
            "-0.0413918, -0.0413918, -0.0413918, -0.0413918, -0.0413918, -0.0413918, -0.0413918", \
            "-0.0833109, -0.0833109, -0.0833109, -0.0833109, -0.0833109, -0.0833109, -0.0833109", \
            "-0.167261, -0.167261, -0.167261, -0.167261, -0.167261, -0.167261, -0.167261", \
            "-0.334985, -0.334985, -0.334985, -0.334985, -0.334985, -0.334985, -0.334985", \
            "-0.670388, -0.670388, -0.670388, -0.670388, -0.670388, -0.670388, -0.670388" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0197005, 0.0197005, 0.0197005, 0.0197005, 0.0197005, 0.0197005, 0.0197005", \
            "0.047296, 0.047296, 0.047296, 0.047296, 0.047296, 0.047296, 0.047296", \
            "0.0843023, 0.0843023, 0.0843023, 0.0843023, 0.0843023, 0.0843023, 0.0843023", \
            "0.159098, 0.159098, 0.159098, 0.159098, 0.159098, 0.159098, 0.159098", \
            "0.308912, 0.308912, 0.308912, 0.308912, 0.308912, 0.308912, 0.308912", \
            "0.608045, 0.608045, 0.608045, 0.608045, 0.608045, 0.608045, 0.608045", \
            "1.20667, 1.20667, 1.20667, 1.20667, 1.20667, 1.20667, 1.20667" \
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
            "0.0304122, 0.122051, 0.184827, 0.289687, 0.46515, 0.757535, 1.24475", \
            "0.0573089, 0.152558, 0.215975, 0.320833, 0.49631, 0.788679, 1.27591", \
            "0.0744383, 0.181048, 0.244643, 0.34957, 0.525092, 0.81748, 1.30472", \
            "0.095764, 0.235686, 0.301562, 0.40677, 0.582443, 0.874939, 1.36222", \
            "0.113365, 0.319532, 0.404156, 0.520201, 0.69678, 0.989662, 1.47718", \
            "0.103732, 0.429961, 0.551925, 0.707918, 0.917781, 1.21754, 1.70608", \
            "0.00444212, 0.542543, 0.733563, 0.966276, 1.25867, 1.63897, 2.16056" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.020298, 0.142192, 0.226915, 0.36637, 0.600194, 0.989813, 1.6391", \
            "0.0277372, 0.142265, 0.22697, 0.366504, 0.600232, 0.989806, 1.6391", \
            "0.0385604, 0.145068, 0.227086, 0.366493, 0.60021, 0.989768, 1.63908", \
            "0.0595246, 0.16376, 0.236971, 0.368253, 0.600165, 0.989804, 1.63909", \
            "0.0977265, 0.218918, 0.28365, 0.397081, 0.609509, 0.989765, 1.63907", \
            "0.167191, 0.32495, 0.396067, 0.503658, 0.683045, 1.02283, 1.64209", \
            "0.292682, 0.518383, 0.605426, 0.727068, 0.910178, 1.20081, 1.73947" \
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
            "-0.00375102, -0.00375102, -0.00375102, -0.00375102, -0.00375102, -0.00375102, -0.00375102", \
            "-0.027167, -0.027167, -0.027167, -0.027167, -0.027167, -0.027167, -0.027167", \
            "-0.0506204, -0.0506204, -0.0506204, -0.0506204, -0.0506204, -0.0506204, -0.0506204", \
            "-0.097606, -0.097606, -0.097606, -0.097606, -0.097606, -0.097606, -0.097606", \
            "-0.191735, -0.191735, -0.191735, -0.191735, -0.191735, -0.191735, -0.191735", \
            "-0.379906, -0.379906, -0.379906, -0.379906, -0.379906, -0.379906, -0.379906", \
            "-0.756523, -0.756523, -0.756523, -0.756523, -0.756523, -0.756523, -0.756523" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00776982, 0.00776982, 0.00776982, 0.00776982, 0.00776982, 0.00776982, 0.00776982", \
            "0.0458864, 0.0458864, 0.0458864, 0.0458864, 0.0458864, 0.0458864, 0.0458864", \
            "0.0847013, 0.0847013, 0.0847013, 0.0847013, 0.0847013, 0.0847013, 0.0847013", \
            "0.16209, 0.16209, 0.16209, 0.16209, 0.16209, 0.16209, 0.16209", \
            "0.316992, 0.316992, 0.316992, 0.316992, 0.316992, 0.316992, 0.316992", \
            "0.626973, 0.626973, 0.626973, 0.626973, 0.626973, 0.626973, 0.626973", \
            "1.24689, 1.24689, 1.24689, 1.24689, 1.24689, 1.24689, 1.24689" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.000185588, -0.000185588, -0.000185588, -0.000185588, -0.000185588, -0.000185588, -0.000185588", \
            "-0.01581, -0.01581, -0.01581, -0.01581, -0.01581, -0.01581, -0.01581", \
            "-0.0321307, -0.0321307, -0.0321307, -0.0321307, -0.0321307, -0.0321307, -0.0321307", \
            "-0.0650029, -0.0650029, -0.0650029, -0.0650029, -0.0650029, -0.0650029, -0.0650029", \
            "-0.131044, -0.131044, -0.131044, -0.131044, -0.131044, -0.131044, -0.131044", \
            "-0.263177, -0.263177, -0.263177, -0.263177, -0.263177, -0.263177, -0.263177", \
            "-0.52724, -0.52724, -0.52724, -0.52724, -0.52724, -0.52724, -0.52724" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00705617, 0.00705617, 0.00705617, 0.00705617, 0.00705617, 0.00705617, 0.00705617", \
            "0.0449554, 0.0449554, 0.0449554, 0.0449554, 0.0449554, 0.0449554, 0.0449554", \
            "0.0851379, 0.0851379, 0.0851379, 0.0851379, 0.0851379, 0.0851379, 0.0851379", \
            "0.165487, 0.165487, 0.165487, 0.165487, 0.165487, 0.165487, 0.165487", \
            "0.32777, 0.32777, 0.32777, 0.32777, 0.32777, 0.32777, 0.32777", \
            "0.652257, 0.652257, 0.652257, 0.652257, 0.652257, 0.652257, 0.652257", \
            "1.30084, 1.30084, 1.30084, 1.30084, 1.30084, 1.30084, 1.30084" \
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
            "0.0238344, 0.152859, 0.24204, 0.390025, 0.637687, 1.05038, 1.73816", \
            "0.0449784, 0.182082, 0.271382, 0.419317, 0.666947, 1.07964, 1.76741", \
            "0.0534252, 0.210778, 0.300174, 0.448056, 0.69565, 1.10833, 1.79609", \
            "0.0570168, 0.268404, 0.357834, 0.505592, 0.753128, 1.16572, 1.85345", \
            "0.0409241, 0.355561, 0.469703, 0.62109, 0.868389, 1.28077, 1.96834", \
            "-0.0305797, 0.450966, 0.619585, 0.829714, 1.09911, 1.51118, 2.19827", \
            "-0.241305, 0.513986, 0.769996, 1.08378, 1.47582, 1.96929, 2.65938" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.028282, 0.209658, 0.334884, 0.541496, 0.887494, 1.46408, 2.42503", \
            "0.0449926, 0.209716, 0.334863, 0.541507, 0.887483, 1.46409, 2.42503", \
            "0.0615704, 0.21183, 0.334796, 0.541469, 0.887446, 1.46409, 2.42501", \
            "0.0907656, 0.235211, 0.343309, 0.54157, 0.887472, 1.46405, 2.42504", \
            "0.141336, 0.312429, 0.400335, 0.569028, 0.890114, 1.46407, 2.42502", \
            "0.227723, 0.457959, 0.55815, 0.702142, 0.968129, 1.48208, 2.42503", \
            "0.38023, 0.703746, 0.835349, 1.01366, 1.26471, 1.68124, 2.4979" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0189466, 0.110465, 0.173483, 0.278341, 0.453814, 0.746172, 1.2334", \
            "0.0401761, 0.142246, 0.205464, 0.310273, 0.485745, 0.778105, 1.26531", \
            "0.0493886, 0.173491, 0.236762, 0.341542, 0.516944, 0.809284, 1.29648", \
            "0.0553376, 0.233429, 0.299561, 0.404119, 0.579411, 0.871656, 1.3588", \
            "0.0451578, 0.3174, 0.411542, 0.529959, 0.704804, 0.996734, 1.48366", \
            "-0.0133317, 0.415982, 0.558246, 0.732559, 0.95177, 1.2475, 1.73368", \
            "-0.19767, 0.49674, 0.718812, 0.985603, 1.31298, 1.71825, 2.23582" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0192906, 0.142176, 0.226911, 0.366507, 0.600224, 0.989787, 1.63909", \
            "0.0374171, 0.14227, 0.226698, 0.366393, 0.600131, 0.98978, 1.63908", \
            "0.0537729, 0.14805, 0.227591, 0.366445, 0.600217, 0.989819, 1.6391", \
            "0.0824634, 0.177395, 0.243209, 0.369261, 0.600138, 0.989775, 1.63907", \
            "0.133251, 0.254524, 0.310299, 0.410903, 0.612677, 0.989814, 1.6391", \
            "0.220488, 0.388425, 0.459904, 0.558533, 0.715617, 1.03352, 1.64137", \
            "0.375304, 0.619743, 0.716472, 0.845142, 1.02183, 1.277, 1.77214" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00480322, 0.00477465, 0.0047934, 0.00480852, 0.00482355, 0.00483749, 0.00484962", \
            "0.00470312, 0.00466129, 0.00467704, 0.00469129, 0.00470617, 0.00472026, 0.00473196", \
            "0.00464346, 0.0046013, 0.00461439, 0.00462824, 0.004643, 0.00465705, 0.00466877", \
            "0.00464056, 0.00459445, 0.00460656, 0.00462008, 0.00463459, 0.00464857, 0.00466032", \
            "0.00461865, 0.00456812, 0.00457816, 0.00459048, 0.00460447, 0.00461833, 0.00463017", \
            "0.00461458, 0.00455776, 0.00456559, 0.00457625, 0.00458891, 0.00460245, 0.00461452", \
            "0.00461722, 0.00455693, 0.00456127, 0.0045684, 0.00457851, 0.00459101, 0.00460348" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00119075, 0.00117451, 0.00118117, 0.00118927, 0.00119788, 0.00120679, 0.00121589", \
            "0.00118097, 0.00116415, 0.00117088, 0.00117851, 0.00118678, 0.00119547, 0.00120445", \
            "0.00117976, 0.00116179, 0.00116842, 0.00117593, 0.0011841, 0.00119273, 0.00120167", \
            "0.0011801, 0.00116014, 0.00116646, 0.0011737, 0.00118171, 0.00119024, 0.0011991", \
            "0.00118353, 0.00116085, 0.00116635, 0.00117308, 0.00118077, 0.00118909, 0.00119781", \
            "0.0011893, 0.00116373, 0.00116794, 0.00117355, 0.00118049, 0.00118838, 0.00119685", \
            "0.0011974, 0.00116959, 0.00117219, 0.00117619, 0.00118171, 0.00118858, 0.00119651" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00123553, 0.0012155, 0.0012204, 0.00122757, 0.00123506, 0.00124209, 0.00124789", \
            "0.00119472, 0.00117414, 0.00118057, 0.00118766, 0.00119506, 0.00120206, 0.00120785", \
            "0.00117958, 0.00115855, 0.00116463, 0.00117162, 0.00117897, 0.00118595, 0.00119175", \
            "0.0011777, 0.0011552, 0.00116103, 0.00116779, 0.00117503, 0.00118199, 0.0011878", \
            "0.00117874, 0.00115332, 0.00115935, 0.0011656, 0.00117261, 0.00117952, 0.00118537", \
            "0.00118242, 0.00115066, 0.00115732, 0.00116448, 0.00117119, 0.00117797, 0.00118394", \
            "0.00118928, 0.00115027, 0.00115638, 0.0011636, 0.00117148, 0.00117859, 0.0011847" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.000456751, 0.000447755, 0.00044921, 0.000452731, 0.000456829, 0.000461151, 0.000465626", \
            "0.000455886, 0.000447193, 0.000450667, 0.000454415, 0.000458519, 0.000462845, 0.000467322", \
            "0.000450026, 0.000441192, 0.000444394, 0.000448095, 0.000452161, 0.000456461, 0.000460921", \
            "0.000453087, 0.000443393, 0.000446577, 0.000450162, 0.000454151, 0.000458399, 0.000462827", \
            "0.0004557, 0.000443996, 0.000447461, 0.000451091, 0.000454928, 0.000459077, 0.000463441", \
            "0.00045887, 0.00044407, 0.00044733, 0.000451134, 0.000455228, 0.000459193, 0.000463434", \
            "0.000463268, 0.000444916, 0.000447938, 0.000451464, 0.0004555, 0.000459899, 0.000464006" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK_N";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00123553, 0.0012155, 0.0012204, 0.00122757, 0.00123506, 0.00124209, 0.00124789", \
            "0.00119472, 0.00117414, 0.00118057, 0.00118766, 0.00119506, 0.00120206, 0.00120785", \
            "0.00117958, 0.00115855, 0.00116463, 0.00117162, 0.00117897, 0.00118595, 0.00119175", \
            "0.0011777, 0.0011552, 0.00116103, 0.00116779, 0.00117503, 0.00118199, 0.0011878", \
            "0.00117874, 0.00115332, 0.00115935, 0.0011656, 0.00117261, 0.00117952, 0.00118537", \
            "0.00118242, 0.00115066, 0.00115732, 0.00116448, 0.00117119, 0.00117797, 0.00118394", \
            "0.00118928, 0.00115027, 0.00115638, 0.0011636, 0.00117148, 0.00117859, 0.0011847" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.000456751, 0.000447755, 0.00044921, 0.000452731, 0.000456829, 0.000461151, 0.000465626", \
            "0.000455886, 0.000447193, 0.000450667, 0.000454415, 0.000458519, 0.000462845, 0.000467322", \
            "0.000450026, 0.000441192, 0.000444394, 0.000448095, 0.000452161, 0.000456461, 0.000460921", \
            "0.000453087, 0.000443393, 0.000446577, 0.000450162, 0.000454151, 0.000458399, 0.000462827", \
            "0.0004557, 0.000443996, 0.000447461, 0.000451091, 0.000454928, 0.000459077, 0.000463441", \
            "0.00045887, 0.00044407, 0.00044733, 0.000451134, 0.000455228, 0.000459193, 0.000463434", \
            "0.000463268, 0.000444916, 0.000447938, 0.000451464, 0.0004555, 0.000459899, 0.000464006" \
          );
        }
      }
    }
  }
}
