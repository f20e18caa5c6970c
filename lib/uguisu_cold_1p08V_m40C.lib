/* uguisu_cold_1p08V_m40C: written by python -m uguisu.characterise --out build/lib, from extracted netlists, with ngspice */
library (uguisu_cold_1p08V_m40C) {
  comment : "uguisu cells characterised at cold_1p08V_m40C (ss, 1.08 V, -40 C) on extracted netlists";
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
  nom_temperature : -40;
  nom_voltage : 1.08;
  operating_conditions (cold_1p08V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.08;
  }
  default_operating_conditions : cold_1p08V_m40C;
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
  lu_table_template (CONSTRAINT_4x4) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
    index_2 ("0.0186, 0.51636, 1.263, 2.5074");
  }
  lu_table_template (mpw_CONSTRAINT_4x4) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
  }
  /* uguisu_acff_1 is not in this file: CLK pulse pair at 0.0186 ns: no CLK-low pulse up to 20 ns writes every case, with the other level held 20 ns */
  cell (uguisu_half_c_1) {
    area : 7.2576;
    cell_leakage_power : 1.46119;
    leakage_power () {
      value : 2.51447;
      when : "!A & !B";
    }
    leakage_power () {
      value : 0.019256;
      when : "A & !B";
    }
    leakage_power () {
      value : 1.84986;
      when : "A & B";
    }
    pin (A) {
      direction : input;
      capacitance : 0.0012412;
      rise_capacitance : 0.00124099;
      rise_capacitance_range (0.00124099, 0.00124099);
      fall_capacitance : 0.0012414;
      fall_capacitance_range (0.0012414, 0.0012414);
      max_transition : 2.5074;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.000948826, -0.00102817, -0.00107924, -0.00107622, -0.00110348, -0.00111648, -0.00112759" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.000947986, 0.00102908, 0.00107441, 0.0010792, 0.00110219, 0.00111521, 0.00112639" \
          );
        }
      }
    }
    pin (B) {
      direction : input;
      capacitance : 0.00118478;
      rise_capacitance : 0.00118482;
      rise_capacitance_range (0.00118482, 0.00118482);
      fall_capacitance : 0.00118475;
      fall_capacitance_range (0.00118475, 0.00118475);
      max_transition : 2.5074;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-7.32917e-05, -5.62075e-05, -5.1987e-05, -4.78104e-05, -4.73486e-05, -4.42806e-05, -4.18652e-05" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "7.35397e-05, 5.61582e-05, 5.19707e-05, 4.80325e-05, 4.8042e-05, 4.48233e-05, 4.23203e-05" \
          );
        }
      }
    }
    pin (Y) {
      direction : output;
      function : "!A";
      three_state : "A & !B";
      capacitance : 0.00177415;
      rise_capacitance : 0.00177424;
      rise_capacitance_range (0.00177424, 0.00177424);
      fall_capacitance : 0.00177407;
      fall_capacitance_range (0.00177407, 0.00177407);
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.00284596, -0.00284596, -0.00284596, -0.00284596, -0.00284596, -0.00284596, -0.00284596", \
            "-0.0404146, -0.0404146, -0.0404146, -0.0404146, -0.0404146, -0.0404146, -0.0404146", \
            "-0.0771863, -0.0771863, -0.0771863, -0.0771863, -0.0771863, -0.0771863, -0.0771863", \
            "-0.151284, -0.151284, -0.151284, -0.151284, -0.151284, -0.151284, -0.151284", \
            "-0.299674, -0.299674, -0.299674, -0.299674, -0.299674, -0.299674, -0.299674", \
            "-0.596226, -0.596226, -0.596226, -0.596226, -0.596226, -0.596226, -0.596226", \
            "-1.1893, -1.1893, -1.1893, -1.1893, -1.1893, -1.1893, -1.1893" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0225687, 0.0225687, 0.0225687, 0.0225687, 0.0225687, 0.0225687, 0.0225687", \
            "0.0424408, 0.0424408, 0.0424408, 0.0424408, 0.0424408, 0.0424408, 0.0424408", \
            "0.0748031, 0.0748031, 0.0748031, 0.0748031, 0.0748031, 0.0748031, 0.0748031", \
            "0.140922, 0.140922, 0.140922, 0.140922, 0.140922, 0.140922, 0.140922", \
            "0.273134, 0.273134, 0.273134, 0.273134, 0.273134, 0.273134, 0.273134", \
            "0.537588, 0.537588, 0.537588, 0.537588, 0.537588, 0.537588, 0.537588", \
            "1.06664, 1.06664, 1.06664, 1.06664, 1.06664, 1.06664, 1.06664" \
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
            "0.024544, 0.116054, 0.179465, 0.285914, 0.464397, 0.76188, 1.25768", \
            "0.0610521, 0.157655, 0.22174, 0.328238, 0.506708, 0.804177, 1.29997", \
            "0.0870293, 0.198167, 0.262426, 0.368911, 0.547346, 0.844795, 1.34058", \
            "0.126869, 0.279527, 0.343736, 0.450221, 0.628587, 0.92599, 1.42176", \
            "0.184593, 0.423285, 0.505207, 0.613119, 0.791307, 1.08857, 1.58423", \
            "0.263585, 0.644094, 0.771787, 0.925641, 1.11671, 1.41365, 1.909", \
            "0.358922, 0.974301, 1.17719, 1.41928, 1.71154, 2.06415, 2.55935" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0165676, 0.146994, 0.237975, 0.387878, 0.639214, 1.05812, 1.75629", \
            "0.0286957, 0.147092, 0.237984, 0.387938, 0.639238, 1.05811, 1.7563", \
            "0.0427059, 0.148254, 0.237941, 0.38799, 0.639251, 1.05808, 1.7563", \
            "0.0671382, 0.165593, 0.243555, 0.387915, 0.639188, 1.05812, 1.75626", \
            "0.109118, 0.230463, 0.287791, 0.407553, 0.640507, 1.0581, 1.75628", \
            "0.180473, 0.360495, 0.425041, 0.514033, 0.698756, 1.06903, 1.7563", \
            "0.305814, 0.580718, 0.674214, 0.791528, 0.943772, 1.2234, 1.80619" \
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
            "-0.00677205, -0.00677205, -0.00677205, -0.00677205, -0.00677205, -0.00677205, -0.00677205", \
            "-0.0491728, -0.0491728, -0.0491728, -0.0491728, -0.0491728, -0.0491728, -0.0491728", \
            "-0.0910699, -0.0910699, -0.0910699, -0.0910699, -0.0910699, -0.0910699, -0.0910699", \
            "-0.175295, -0.175295, -0.175295, -0.175295, -0.175295, -0.175295, -0.175295", \
            "-0.343888, -0.343888, -0.343888, -0.343888, -0.343888, -0.343888, -0.343888", \
            "-0.681154, -0.681154, -0.681154, -0.681154, -0.681154, -0.681154, -0.681154", \
            "-1.35521, -1.35521, -1.35521, -1.35521, -1.35521, -1.35521, -1.35521" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0106808, 0.0106808, 0.0106808, 0.0106808, 0.0106808, 0.0106808, 0.0106808", \
            "0.0396071, 0.0396071, 0.0396071, 0.0396071, 0.0396071, 0.0396071, 0.0396071", \
            "0.0700536, 0.0700536, 0.0700536, 0.0700536, 0.0700536, 0.0700536, 0.0700536", \
            "0.131364, 0.131364, 0.131364, 0.131364, 0.131364, 0.131364, 0.131364", \
            "0.25396, 0.25396, 0.25396, 0.25396, 0.25396, 0.25396, 0.25396", \
            "0.499678, 0.499678, 0.499678, 0.499678, 0.499678, 0.499678, 0.499678", \
            "0.991013, 0.991013, 0.991013, 0.991013, 0.991013, 0.991013, 0.991013" \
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
            "0.0225624, 0.0986789, 0.151318, 0.24018, 0.389211, 0.637631, 1.05166", \
            "0.0598742, 0.141874, 0.195296, 0.284249, 0.433266, 0.681683, 1.09571", \
            "0.0868997, 0.183939, 0.237483, 0.326428, 0.475411, 0.723826, 1.13784", \
            "0.129245, 0.268226, 0.321927, 0.410789, 0.559722, 0.808074, 1.22207", \
            "0.19238, 0.413739, 0.48736, 0.579877, 0.728554, 0.976746, 1.39064", \
            "0.280779, 0.642222, 0.758905, 0.897895, 1.0665, 1.31409, 1.7276", \
            "0.391124, 0.992134, 1.18142, 1.40381, 1.66895, 1.98561, 2.40259" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0130008, 0.115408, 0.186782, 0.304211, 0.501315, 0.829735, 1.37721", \
            "0.0250166, 0.11543, 0.186769, 0.304232, 0.501319, 0.829743, 1.37721", \
            "0.0381305, 0.117417, 0.186733, 0.304277, 0.501322, 0.829759, 1.37719", \
            "0.0611707, 0.13623, 0.19377, 0.304691, 0.501289, 0.829767, 1.37722", \
            "0.101893, 0.200685, 0.241029, 0.327779, 0.504419, 0.829729, 1.37721", \
            "0.173105, 0.322779, 0.373548, 0.43865, 0.569444, 0.846786, 1.37721", \
            "0.299653, 0.533369, 0.608337, 0.701338, 0.819792, 1.01209, 1.44202" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00180275, 0.00180456, 0.00180456, 0.00180445, 0.00180437, 0.00180434, 0.00180442", \
            "0.00172192, 0.00172082, 0.00172261, 0.00172255, 0.00172249, 0.00172246, 0.00172244", \
            "0.00167643, 0.0016766, 0.00167689, 0.00167675, 0.00167669, 0.00167666, 0.00167664", \
            "0.00167166, 0.00167175, 0.00167191, 0.00167179, 0.00167172, 0.00167169, 0.00167167", \
            "0.00164865, 0.00165002, 0.00164902, 0.00164871, 0.00164862, 0.00164858, 0.00164856", \
            "0.00163521, 0.00163527, 0.00163589, 0.00163558, 0.0016353, 0.00163524, 0.00163521", \
            "0.00162404, 0.00162408, 0.00162409, 0.00162429, 0.00162441, 0.00162407, 0.0016239" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.000707519, 0.000707437, 0.00070743, 0.000707469, 0.000707492, 0.000707516, 0.000707521", \
            "0.000690486, 0.000690455, 0.000690442, 0.000690439, 0.00069044, 0.000690442, 0.000690446", \
            "0.000686217, 0.000686226, 0.000686223, 0.000686224, 0.000686223, 0.000686228, 0.000686226", \
            "0.000682038, 0.000682052, 0.000682052, 0.000682049, 0.000682048, 0.000682052, 0.000682051", \
            "0.000681603, 0.000681642, 0.000681592, 0.000681588, 0.000681587, 0.000681591, 0.000681589", \
            "0.000678536, 0.000678516, 0.000678527, 0.000678522, 0.00067852, 0.000678523, 0.000678525", \
            "0.000676111, 0.000676101, 0.000676101, 0.000676102, 0.000676106, 0.000676107, 0.00067611" \
          );
        }
      }
    }
  }
  cell (uguisu_clocked_half_c_1) {
    area : 10.8864;
    cell_leakage_power : 2.4325;
    leakage_power () {
      value : 2.47676;
      when : "!A & !B & !CLK & CLK_N";
    }
    leakage_power () {
      value : 4.94554;
      when : "!A & !B & CLK & !CLK_N";
    }
    leakage_power () {
      value : 4.21489;
      when : "!A & B & !CLK & CLK_N";
    }
    leakage_power () {
      value : 0.0153225;
      when : "A & !B & !CLK & CLK_N";
    }
    leakage_power () {
      value : 0.0724105;
      when : "A & !B & CLK & !CLK_N";
    }
    leakage_power () {
      value : 1.75347;
      when : "A & B & !CLK & CLK_N";
    }
    leakage_power () {
      value : 3.54912;
      when : "A & B & CLK & !CLK_N";
    }
    pin (A) {
      direction : input;
      capacitance : 0.00122477;
      rise_capacitance : 0.00122457;
      rise_capacitance_range (0.00120775, 0.00125819);
      fall_capacitance : 0.00122497;
      fall_capacitance_range (0.00120817, 0.00125856);
      max_transition : 2.5074;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00102011, -0.00106513, -0.00111264, -0.00110343, -0.00112646, -0.00113601, -0.00114424" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00102738, 0.0010744, 0.00111531, 0.00111394, 0.00113269, 0.00114147, 0.00114933" \
          );
        }
      }
    }
    pin (B) {
      direction : input;
      capacitance : 0.00116477;
      rise_capacitance : 0.0011648;
      rise_capacitance_range (0.00114802, 0.00119837);
      fall_capacitance : 0.00116473;
      fall_capacitance_range (0.00114792, 0.00119835);
      max_transition : 2.5074;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-1.88269e-05, -1.5278e-05, -1.42222e-05, -1.30285e-05, -1.25946e-05, -1.18815e-05, -1.12427e-05" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "1.89784e-05, 1.53523e-05, 1.43022e-05, 1.31299e-05, 1.28035e-05, 1.21287e-05, 1.1574e-05" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      capacitance : 0.00117559;
      rise_capacitance : 0.00117525;
      rise_capacitance_range (0.00109032, 0.00134026);
      fall_capacitance : 0.00117594;
      fall_capacitance_range (0.00109149, 0.00134021);
      max_transition : 2.5074;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.000250897, 0.000257518, 0.000265503, 0.000265253, 0.000265587, 0.00026627, 0.000266422" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.000240687, -0.000247868, -0.000256422, -0.000256266, -0.000256972, -0.000258042, -0.000258638" \
          );
        }
      }
    }
    pin (CLK_N) {
      direction : input;
      capacitance : 0.00128205;
      rise_capacitance : 0.00128219;
      rise_capacitance_range (0.00118005, 0.00144236);
      fall_capacitance : 0.00128191;
      fall_capacitance_range (0.00117921, 0.00144268);
      max_transition : 2.5074;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.000240687, -0.000247868, -0.000256422, -0.000256266, -0.000256972, -0.000258042, -0.000258638" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.000250897, 0.000257518, 0.000265503, 0.000265253, 0.000265587, 0.00026627, 0.000266422" \
          );
        }
      }
    }
    pin (Y) {
      direction : output;
      function : "!A";
      three_state : "!CLK | (A & !B)";
      capacitance : 0.00216684;
      rise_capacitance : 0.00217383;
      rise_capacitance_range (0.00179741, 0.00365302);
      fall_capacitance : 0.00215985;
      fall_capacitance_range (0.00179714, 0.00358403);
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0163233, 0.0163233, 0.0163233, 0.0163233, 0.0163233, 0.0163233, 0.0163233", \
            "-0.0215092, -0.0215092, -0.0215092, -0.0215092, -0.0215092, -0.0215092, -0.0215092", \
            "-0.0483358, -0.0483358, -0.0483358, -0.0483358, -0.0483358, -0.0483358, -0.0483358", \
            "-0.101905, -0.101905, -0.101905, -0.101905, -0.101905, -0.101905, -0.101905", \
            "-0.209089, -0.209089, -0.209089, -0.209089, -0.209089, -0.209089, -0.209089", \
            "-0.423017, -0.423017, -0.423017, -0.423017, -0.423017, -0.423017, -0.423017", \
            "-0.850998, -0.850998, -0.850998, -0.850998, -0.850998, -0.850998, -0.850998" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0165098, 0.0165098, 0.0165098, 0.0165098, 0.0165098, 0.0165098, 0.0165098", \
            "0.0426577, 0.0426577, 0.0426577, 0.0426577, 0.0426577, 0.0426577, 0.0426577", \
            "0.071978, 0.071978, 0.071978, 0.071978, 0.071978, 0.071978, 0.071978", \
            "0.134114, 0.134114, 0.134114, 0.134114, 0.134114, 0.134114, 0.134114", \
            "0.259615, 0.259615, 0.259615, 0.259615, 0.259615, 0.259615, 0.259615", \
            "0.510135, 0.510135, 0.510135, 0.510135, 0.510135, 0.510135, 0.510135", \
            "1.01188, 1.01188, 1.01188, 1.01188, 1.01188, 1.01188, 1.01188" \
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
            "0.0559349, 0.25703, 0.395743, 0.626313, 1.01222, 1.65523, 2.72674", \
            "0.0941966, 0.296093, 0.435731, 0.666353, 1.05225, 1.69525, 2.76678", \
            "0.127351, 0.330797, 0.470328, 0.700972, 1.08688, 1.72988, 2.80141", \
            "0.181821, 0.399172, 0.538838, 0.769516, 1.15547, 1.7985, 2.87004", \
            "0.266759, 0.534849, 0.675104, 0.906088, 1.29225, 1.9354, 3.00701", \
            "0.394145, 0.774367, 0.940484, 1.17752, 1.56461, 2.20831, 3.28024", \
            "0.572414, 1.15517, 1.38448, 1.687, 2.10603, 2.75224, 3.8256" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0415679, 0.311312, 0.498825, 0.808467, 1.32708, 2.1912, 3.63139", \
            "0.0423969, 0.311352, 0.498775, 0.808522, 1.32704, 2.19123, 3.63141", \
            "0.0487168, 0.311328, 0.498797, 0.808501, 1.32708, 2.19123, 3.63139", \
            "0.0655996, 0.312202, 0.498814, 0.808489, 1.32708, 2.19123, 3.63138", \
            "0.0978128, 0.333992, 0.505999, 0.808468, 1.32708, 2.19121, 3.63139", \
            "0.154039, 0.418545, 0.56671, 0.837915, 1.33075, 2.19123, 3.6314", \
            "0.254781, 0.593171, 0.749921, 0.989527, 1.41943, 2.21507, 3.63138" \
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
            "2.42171e-05, 2.42171e-05, 2.42171e-05, 2.42171e-05, 2.42171e-05, 2.42171e-05, 2.42171e-05", \
            "-0.0340158, -0.0340158, -0.0340158, -0.0340158, -0.0340158, -0.0340158, -0.0340158", \
            "-0.0664937, -0.0664937, -0.0664937, -0.0664937, -0.0664937, -0.0664937, -0.0664937", \
            "-0.13172, -0.13172, -0.13172, -0.13172, -0.13172, -0.13172, -0.13172", \
            "-0.262267, -0.262267, -0.262267, -0.262267, -0.262267, -0.262267, -0.262267", \
            "-0.523014, -0.523014, -0.523014, -0.523014, -0.523014, -0.523014, -0.523014", \
            "-1.04461, -1.04461, -1.04461, -1.04461, -1.04461, -1.04461, -1.04461" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0215211, 0.0215211, 0.0215211, 0.0215211, 0.0215211, 0.0215211, 0.0215211", \
            "0.0408117, 0.0408117, 0.0408117, 0.0408117, 0.0408117, 0.0408117, 0.0408117", \
            "0.0713413, 0.0713413, 0.0713413, 0.0713413, 0.0713413, 0.0713413, 0.0713413", \
            "0.133166, 0.133166, 0.133166, 0.133166, 0.133166, 0.133166, 0.133166", \
            "0.257275, 0.257275, 0.257275, 0.257275, 0.257275, 0.257275, 0.257275", \
            "0.504992, 0.504992, 0.504992, 0.504992, 0.504992, 0.504992, 0.504992", \
            "1.00074, 1.00074, 1.00074, 1.00074, 1.00074, 1.00074, 1.00074" \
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
            "0.0443682, 0.191327, 0.292117, 0.460183, 0.741546, 1.21032, 1.99145", \
            "0.0840473, 0.231823, 0.333678, 0.501877, 0.78324, 1.25201, 2.03314", \
            "0.118204, 0.269035, 0.370802, 0.538999, 0.820375, 1.28915, 2.07028", \
            "0.174463, 0.343135, 0.445068, 0.613323, 0.894747, 1.36355, 2.1447", \
            "0.263413, 0.488695, 0.593156, 0.761758, 1.0434, 1.51234, 2.29357", \
            "0.398652, 0.736954, 0.873022, 1.05698, 1.33961, 1.80911, 2.59067", \
            "0.59066, 1.1336, 1.33373, 1.58707, 1.92307, 2.4008, 3.18381" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0296734, 0.218664, 0.350109, 0.56728, 0.930818, 1.53668, 2.54641", \
            "0.0312007, 0.218719, 0.350172, 0.567293, 0.930793, 1.53669, 2.5464", \
            "0.0389443, 0.218718, 0.350152, 0.567221, 0.930806, 1.53668, 2.54638", \
            "0.0562449, 0.221777, 0.350197, 0.567286, 0.930764, 1.53669, 2.5464", \
            "0.0885316, 0.251129, 0.364325, 0.569138, 0.93083, 1.53666, 2.5464", \
            "0.145657, 0.343383, 0.440579, 0.613979, 0.943286, 1.53668, 2.5464", \
            "0.249421, 0.520408, 0.630665, 0.793202, 1.06325, 1.58609, 2.54905" \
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
            "-0.00649264, -0.00649264, -0.00649264, -0.00649264, -0.00649264, -0.00649264, -0.00649264", \
            "-0.0411513, -0.0411513, -0.0411513, -0.0411513, -0.0411513, -0.0411513, -0.0411513", \
            "-0.0756769, -0.0756769, -0.0756769, -0.0756769, -0.0756769, -0.0756769, -0.0756769", \
            "-0.145015, -0.145015, -0.145015, -0.145015, -0.145015, -0.145015, -0.145015", \
            "-0.284394, -0.284394, -0.284394, -0.284394, -0.284394, -0.284394, -0.284394", \
            "-0.562361, -0.562361, -0.562361, -0.562361, -0.562361, -0.562361, -0.562361", \
            "-1.11833, -1.11833, -1.11833, -1.11833, -1.11833, -1.11833, -1.11833" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00618043, 0.00618043, 0.00618043, 0.00618043, 0.00618043, 0.00618043, 0.00618043", \
            "0.0380003, 0.0380003, 0.0380003, 0.0380003, 0.0380003, 0.0380003, 0.0380003", \
            "0.0695039, 0.0695039, 0.0695039, 0.0695039, 0.0695039, 0.0695039, 0.0695039", \
            "0.132922, 0.132922, 0.132922, 0.132922, 0.132922, 0.132922, 0.132922", \
            "0.260343, 0.260343, 0.260343, 0.260343, 0.260343, 0.260343, 0.260343", \
            "0.514392, 0.514392, 0.514392, 0.514392, 0.514392, 0.514392, 0.514392", \
            "1.02342, 1.02342, 1.02342, 1.02342, 1.02342, 1.02342, 1.02342" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.00320681, -0.00320681, -0.00320681, -0.00320681, -0.00320681, -0.00320681, -0.00320681", \
            "-0.0318795, -0.0318795, -0.0318795, -0.0318795, -0.0318795, -0.0318795, -0.0318795", \
            "-0.060737, -0.060737, -0.060737, -0.060737, -0.060737, -0.060737, -0.060737", \
            "-0.119481, -0.119481, -0.119481, -0.119481, -0.119481, -0.119481, -0.119481", \
            "-0.23706, -0.23706, -0.23706, -0.23706, -0.23706, -0.23706, -0.23706", \
            "-0.472022, -0.472022, -0.472022, -0.472022, -0.472022, -0.472022, -0.472022", \
            "-0.941943, -0.941943, -0.941943, -0.941943, -0.941943, -0.941943, -0.941943" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00583928, 0.00583928, 0.00583928, 0.00583928, 0.00583928, 0.00583928, 0.00583928", \
            "0.0365301, 0.0365301, 0.0365301, 0.0365301, 0.0365301, 0.0365301, 0.0365301", \
            "0.0682971, 0.0682971, 0.0682971, 0.0682971, 0.0682971, 0.0682971, 0.0682971", \
            "0.133845, 0.133845, 0.133845, 0.133845, 0.133845, 0.133845, 0.133845", \
            "0.264725, 0.264725, 0.264725, 0.264725, 0.264725, 0.264725, 0.264725", \
            "0.525806, 0.525806, 0.525806, 0.525806, 0.525806, 0.525806, 0.525806", \
            "1.0489, 1.0489, 1.0489, 1.0489, 1.0489, 1.0489, 1.0489" \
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
            "0.0344973, 0.23563, 0.374247, 0.604796, 0.990706, 1.63371, 2.70523", \
            "0.0696074, 0.272027, 0.411259, 0.641809, 1.02769, 1.67068, 2.74221", \
            "0.0964089, 0.307786, 0.447112, 0.677636, 1.06351, 1.70649, 2.77799", \
            "0.137099, 0.379702, 0.51892, 0.74933, 1.13512, 1.77805, 2.84952", \
            "0.195721, 0.524202, 0.663165, 0.893153, 1.27865, 1.9214, 2.99276", \
            "0.274366, 0.766806, 0.946013, 1.18167, 1.56616, 2.20824, 3.27918", \
            "0.367456, 1.12424, 1.3908, 1.7221, 2.14408, 2.78384, 3.85319" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0402203, 0.311297, 0.498817, 0.808487, 1.32707, 2.19121, 3.6314", \
            "0.0489579, 0.31135, 0.498698, 0.808539, 1.32705, 2.19124, 3.6314", \
            "0.064909, 0.31134, 0.498821, 0.808451, 1.32708, 2.19122, 3.63139", \
            "0.0935605, 0.314222, 0.498823, 0.808486, 1.32708, 2.19123, 3.63139", \
            "0.142698, 0.352977, 0.512277, 0.808588, 1.32706, 2.19124, 3.63139", \
            "0.226291, 0.483075, 0.607523, 0.854741, 1.332, 2.19123, 3.6314", \
            "0.37063, 0.727783, 0.87461, 1.07947, 1.46353, 2.22335, 3.6314" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0271787, 0.173844, 0.274599, 0.44272, 0.724084, 1.19286, 1.97399", \
            "0.0632284, 0.212634, 0.314101, 0.48222, 0.763571, 1.23233, 2.01346", \
            "0.0899362, 0.250573, 0.352135, 0.520244, 0.801576, 1.27032, 2.05144", \
            "0.131164, 0.326857, 0.428322, 0.5963, 0.877552, 1.34625, 2.12734", \
            "0.192132, 0.476035, 0.58134, 0.748846, 1.02981, 1.49833, 2.27931", \
            "0.276356, 0.715466, 0.866316, 1.0549, 1.33477, 1.80259, 2.58316", \
            "0.379, 1.0781, 1.309, 1.58999, 1.94077, 2.41313, 3.19202" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0273621, 0.218717, 0.350042, 0.567257, 0.930828, 1.53667, 2.5464", \
            "0.039375, 0.218662, 0.35017, 0.567293, 0.930796, 1.53669, 2.5464", \
            "0.0552366, 0.21852, 0.350167, 0.567243, 0.930796, 1.53669, 2.54638", \
            "0.0831287, 0.226334, 0.350473, 0.567293, 0.930796, 1.53669, 2.5464", \
            "0.131926, 0.274045, 0.37444, 0.570737, 0.930803, 1.53668, 2.54638", \
            "0.215845, 0.403527, 0.485316, 0.637207, 0.949347, 1.53669, 2.5464", \
            "0.362441, 0.631407, 0.738599, 0.884119, 1.11684, 1.60527, 2.54938" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00362379, 0.00360649, 0.00361897, 0.00362922, 0.00363798, 0.00364356, 0.00364328", \
            "0.00356586, 0.00354064, 0.00355234, 0.00356217, 0.00357071, 0.00357614, 0.00357625", \
            "0.0035193, 0.00349359, 0.00350369, 0.00351312, 0.00352171, 0.0035272, 0.00352733", \
            "0.00351708, 0.00348807, 0.00349759, 0.00350755, 0.00351622, 0.00352187, 0.00352206", \
            "0.0035001, 0.0034665, 0.00347527, 0.0034848, 0.00349361, 0.0034996, 0.00350012", \
            "0.00349725, 0.00345852, 0.00346561, 0.00347443, 0.00348344, 0.0034901, 0.00349138", \
            "0.00350012, 0.00345629, 0.00346117, 0.00346811, 0.00347667, 0.00348446, 0.00348732" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.000929667, 0.000920576, 0.000925817, 0.000932031, 0.000938552, 0.000945219, 0.000951962", \
            "0.000922313, 0.000912275, 0.000917789, 0.00092377, 0.000930139, 0.000936711, 0.000943397", \
            "0.000920931, 0.000909865, 0.000915272, 0.000921236, 0.00092756, 0.000934106, 0.000940774", \
            "0.000920385, 0.000907746, 0.000913019, 0.00091882, 0.00092507, 0.000931566, 0.000938208", \
            "0.000922203, 0.000907028, 0.000911909, 0.000917498, 0.000923596, 0.000929993, 0.00093657", \
            "0.000925714, 0.000907571, 0.000911567, 0.000916556, 0.00092236, 0.000928573, 0.000935021", \
            "0.000930912, 0.000910159, 0.000912976, 0.000916856, 0.000921794, 0.000927592, 0.000933818" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.000929574, 0.000917764, 0.000921658, 0.000926552, 0.000930841, 0.000933559, 0.000933564", \
            "0.000906726, 0.000894391, 0.00089933, 0.000904237, 0.000908515, 0.000911248, 0.000911264", \
            "0.000893941, 0.000881093, 0.0008858, 0.000890677, 0.000894977, 0.000897745, 0.000897789", \
            "0.000891607, 0.000877504, 0.000882124, 0.000886967, 0.000891319, 0.000894163, 0.00089427", \
            "0.000891786, 0.000875535, 0.000879973, 0.000884731, 0.000889159, 0.00089216, 0.000892426", \
            "0.000893896, 0.000873519, 0.000878506, 0.00088334, 0.000887852, 0.00089119, 0.000891819", \
            "0.000898568, 0.00087241, 0.000877362, 0.000882959, 0.000888212, 0.000892056, 0.000893536" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.000347167, 0.000341732, 0.000343316, 0.000346133, 0.000349283, 0.000352548, 0.000355878", \
            "0.000346963, 0.000341682, 0.000344514, 0.000347468, 0.000350625, 0.000353894, 0.000357227", \
            "0.000341825, 0.000336418, 0.000339026, 0.000341968, 0.000345109, 0.000348368, 0.000351694", \
            "0.000344211, 0.000338094, 0.000340672, 0.000343546, 0.00034665, 0.000349886, 0.000353197", \
            "0.000346109, 0.000338637, 0.00034131, 0.000344076, 0.000347108, 0.000350296, 0.000353579", \
            "0.000348256, 0.000338309, 0.00034109, 0.000344162, 0.000347078, 0.000350176, 0.000353398", \
            "0.00035144, 0.000338635, 0.000341128, 0.00034407, 0.000347433, 0.000350519, 0.000353632" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK_N";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.000929574, 0.000917764, 0.000921658, 0.000926552, 0.000930841, 0.000933559, 0.000933564", \
            "0.000906726, 0.000894391, 0.00089933, 0.000904237, 0.000908515, 0.000911248, 0.000911264", \
            "0.000893941, 0.000881093, 0.0008858, 0.000890677, 0.000894977, 0.000897745, 0.000897789", \
            "0.000891607, 0.000877504, 0.000882124, 0.000886967, 0.000891319, 0.000894163, 0.00089427", \
            "0.000891786, 0.000875535, 0.000879973, 0.000884731, 0.000889159, 0.00089216, 0.000892426", \
            "0.000893896, 0.000873519, 0.000878506, 0.00088334, 0.000887852, 0.00089119, 0.000891819", \
            "0.000898568, 0.00087241, 0.000877362, 0.000882959, 0.000888212, 0.000892056, 0.000893536" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.000347167, 0.000341732, 0.000343316, 0.000346133, 0.000349283, 0.000352548, 0.000355878", \
            "0.000346963, 0.000341682, 0.000344514, 0.000347468, 0.000350625, 0.000353894, 0.000357227", \
            "0.000341825, 0.000336418, 0.000339026, 0.000341968, 0.000345109, 0.000348368, 0.000351694", \
            "0.000344211, 0.000338094, 0.000340672, 0.000343546, 0.00034665, 0.000349886, 0.000353197", \
            "0.000346109, 0.000338637, 0.00034131, 0.000344076, 0.000347108, 0.000350296, 0.000353579", \
            "0.000348256, 0.000338309, 0.00034109, 0.000344162, 0.000347078, 0.000350176, 0.000353398", \
            "0.00035144, 0.000338635, 0.000341128, 0.00034407, 0.000347433, 0.000350519, 0.000353632" \
          );
        }
      }
    }
  }
}
