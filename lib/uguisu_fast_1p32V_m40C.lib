/* uguisu_fast_1p32V_m40C: written by python -m uguisu.characterise --out build/lib, from extracted netlists, with ngspice */
library (uguisu_fast_1p32V_m40C) {
  comment : "uguisu cells characterised at fast_1p32V_m40C (ff, 1.32 V, -40 C) on extracted netlists";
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
  nom_voltage : 1.32;
  operating_conditions (fast_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : fast_1p32V_m40C;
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
    cell_leakage_power : 74.4283;
    leakage_power () {
      value : 65.702;
      when : "!A & !B";
    }
    leakage_power () {
      value : 6.3921;
      when : "A & !B";
    }
    leakage_power () {
      value : 151.191;
      when : "A & B";
    }
    pin (A) {
      direction : input;
      capacitance : 0.00136133;
      rise_capacitance : 0.00136106;
      rise_capacitance_range (0.00136106, 0.00136106);
      fall_capacitance : 0.0013616;
      fall_capacitance_range (0.0013616, 0.0013616);
      max_transition : 2.5074;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00171835, -0.0018426, -0.0019168, -0.00190734, -0.00194776, -0.00196607, -0.00198209" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00171876, 0.00184452, 0.00191012, 0.0019131, 0.00194685, 0.00196453, 0.00198048" \
          );
        }
      }
    }
    pin (B) {
      direction : input;
      capacitance : 0.00129863;
      rise_capacitance : 0.00129867;
      rise_capacitance_range (0.00129867, 0.00129867);
      fall_capacitance : 0.00129859;
      fall_capacitance_range (0.00129859, 0.00129859);
      max_transition : 2.5074;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-8.00255e-05, -5.71274e-05, -5.18438e-05, -4.65937e-05, -4.63377e-05, -4.23732e-05, -3.92402e-05" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "8.05542e-05, 5.7081e-05, 5.18461e-05, 4.69433e-05, 4.74147e-05, 4.31956e-05, 3.99504e-05" \
          );
        }
      }
    }
    pin (Y) {
      direction : output;
      function : "!A";
      three_state : "A & !B";
      capacitance : 0.00167569;
      rise_capacitance : 0.00167579;
      rise_capacitance_range (0.00167579, 0.00167579);
      fall_capacitance : 0.00167559;
      fall_capacitance_range (0.00167559, 0.00167559);
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.00137902, -0.00137902, -0.00137902, -0.00137902, -0.00137902, -0.00137902, -0.00137902", \
            "-0.0237399, -0.0237399, -0.0237399, -0.0237399, -0.0237399, -0.0237399, -0.0237399", \
            "-0.0461093, -0.0461093, -0.0461093, -0.0461093, -0.0461093, -0.0461093, -0.0461093", \
            "-0.0910188, -0.0910188, -0.0910188, -0.0910188, -0.0910188, -0.0910188, -0.0910188", \
            "-0.180934, -0.180934, -0.180934, -0.180934, -0.180934, -0.180934, -0.180934", \
            "-0.360598, -0.360598, -0.360598, -0.360598, -0.360598, -0.360598, -0.360598", \
            "-0.720073, -0.720073, -0.720073, -0.720073, -0.720073, -0.720073, -0.720073" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0119978, 0.0119978, 0.0119978, 0.0119978, 0.0119978, 0.0119978, 0.0119978", \
            "0.0552296, 0.0552296, 0.0552296, 0.0552296, 0.0552296, 0.0552296, 0.0552296", \
            "0.0997296, 0.0997296, 0.0997296, 0.0997296, 0.0997296, 0.0997296, 0.0997296", \
            "0.189236, 0.189236, 0.189236, 0.189236, 0.189236, 0.189236, 0.189236", \
            "0.368571, 0.368571, 0.368571, 0.368571, 0.368571, 0.368571, 0.368571", \
            "0.727341, 0.727341, 0.727341, 0.727341, 0.727341, 0.727341, 0.727341", \
            "1.44471, 1.44471, 1.44471, 1.44471, 1.44471, 1.44471, 1.44471" \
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
            "0.0135662, 0.0524659, 0.0791519, 0.124197, 0.19949, 0.32521, 0.534687", \
            "0.0227046, 0.0846054, 0.111707, 0.156771, 0.23206, 0.357776, 0.567252", \
            "0.0211192, 0.111206, 0.143172, 0.18847, 0.263859, 0.389509, 0.598996", \
            "0.00687132, 0.144613, 0.191745, 0.24978, 0.327062, 0.452906, 0.662412", \
            "-0.041222, 0.176253, 0.248538, 0.3362, 0.443929, 0.579244, 0.789194", \
            "-0.170459, 0.179213, 0.293187, 0.42935, 0.594385, 0.794679, 1.04077", \
            "-0.485764, 0.0842641, 0.266964, 0.48332, 0.742478, 1.05241, 1.4261" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0091445, 0.0648917, 0.104926, 0.170904, 0.28141, 0.465747, 0.773038", \
            "0.0257148, 0.0718059, 0.107028, 0.170957, 0.281406, 0.465751, 0.773033", \
            "0.0389099, 0.0901313, 0.119905, 0.176127, 0.281577, 0.465723, 0.773102", \
            "0.0619726, 0.131904, 0.160477, 0.2051, 0.294977, 0.466728, 0.77305", \
            "0.102148, 0.20279, 0.240168, 0.289913, 0.362058, 0.503999, 0.780084", \
            "0.170412, 0.321803, 0.374877, 0.442721, 0.532675, 0.654638, 0.875712", \
            "0.291588, 0.524486, 0.603093, 0.70061, 0.825382, 0.987716, 1.20483" \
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
            "-0.00401038, -0.00401038, -0.00401038, -0.00401038, -0.00401038, -0.00401038, -0.00401038", \
            "-0.0315669, -0.0315669, -0.0315669, -0.0315669, -0.0315669, -0.0315669, -0.0315669", \
            "-0.0589476, -0.0589476, -0.0589476, -0.0589476, -0.0589476, -0.0589476, -0.0589476", \
            "-0.113933, -0.113933, -0.113933, -0.113933, -0.113933, -0.113933, -0.113933", \
            "-0.223833, -0.223833, -0.223833, -0.223833, -0.223833, -0.223833, -0.223833", \
            "-0.443924, -0.443924, -0.443924, -0.443924, -0.443924, -0.443924, -0.443924", \
            "-0.883787, -0.883787, -0.883787, -0.883787, -0.883787, -0.883787, -0.883787" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0105703, 0.0105703, 0.0105703, 0.0105703, 0.0105703, 0.0105703, 0.0105703", \
            "0.0518959, 0.0518959, 0.0518959, 0.0518959, 0.0518959, 0.0518959, 0.0518959", \
            "0.0934999, 0.0934999, 0.0934999, 0.0934999, 0.0934999, 0.0934999, 0.0934999", \
            "0.176924, 0.176924, 0.176924, 0.176924, 0.176924, 0.176924, 0.176924", \
            "0.344012, 0.344012, 0.344012, 0.344012, 0.344012, 0.344012, 0.344012", \
            "0.677531, 0.677531, 0.677531, 0.677531, 0.677531, 0.677531, 0.677531", \
            "1.34547, 1.34547, 1.34547, 1.34547, 1.34547, 1.34547, 1.34547" \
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
            "0.012968, 0.0454601, 0.067773, 0.105298, 0.168446, 0.273659, 0.448992", \
            "0.024352, 0.079574, 0.102284, 0.139931, 0.202965, 0.308106, 0.48347", \
            "0.0255944, 0.106665, 0.135015, 0.173376, 0.236456, 0.341663, 0.516976", \
            "0.0173025, 0.143156, 0.185272, 0.237085, 0.303463, 0.408687, 0.583988", \
            "-0.0191891, 0.18355, 0.24899, 0.327518, 0.423737, 0.54269, 0.718148", \
            "-0.126077, 0.207973, 0.312671, 0.436266, 0.584576, 0.763604, 0.982812", \
            "-0.400567, 0.159056, 0.330454, 0.530284, 0.76649, 1.04605, 1.3807" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00779143, 0.0518683, 0.0840142, 0.135969, 0.223695, 0.369972, 0.613957", \
            "0.0228873, 0.0595078, 0.0865241, 0.136101, 0.223565, 0.369921, 0.613972", \
            "0.0353269, 0.0778491, 0.0998183, 0.142271, 0.224394, 0.369995, 0.613938", \
            "0.057171, 0.115453, 0.138824, 0.172534, 0.240036, 0.372566, 0.613896", \
            "0.0965654, 0.180811, 0.211825, 0.252238, 0.307913, 0.413292, 0.625014", \
            "0.163876, 0.29271, 0.336485, 0.392309, 0.465637, 0.564248, 0.72623", \
            "0.28508, 0.487549, 0.55229, 0.632543, 0.7349, 0.867711, 1.04426" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00252457, 0.0025309, 0.00252317, 0.00252172, 0.00252124, 0.002521, 0.00252093", \
            "0.00239886, 0.00239808, 0.00240225, 0.00240096, 0.00240033, 0.00240006, 0.00239998", \
            "0.00233333, 0.00233717, 0.00233794, 0.00233541, 0.00233448, 0.00233413, 0.00233404", \
            "0.00233041, 0.00233085, 0.0023365, 0.00233353, 0.00233148, 0.00233088, 0.00233073", \
            "0.00229667, 0.00229632, 0.00229674, 0.00229916, 0.00229868, 0.00229722, 0.00229685", \
            "0.00227857, 0.00227833, 0.00227835, 0.00227842, 0.00227932, 0.00228002, 0.00227917", \
            "0.0022626, 0.0022623, 0.00226233, 0.00226236, 0.0022624, 0.00226269, 0.00226345" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.000916319, 0.000916051, 0.000916089, 0.000916176, 0.000916263, 0.000916363, 0.000916495", \
            "0.000893414, 0.000893391, 0.000893404, 0.000893398, 0.00089344, 0.000893502, 0.000893612", \
            "0.000888146, 0.000888187, 0.000888152, 0.000888127, 0.000888164, 0.000888223, 0.000888331", \
            "0.000882899, 0.000882835, 0.000882947, 0.000882897, 0.000882916, 0.000882976, 0.000883086", \
            "0.000882662, 0.000882579, 0.000882593, 0.000882636, 0.000882671, 0.000882727, 0.000882836", \
            "0.000878809, 0.000878629, 0.000878642, 0.000878664, 0.000878706, 0.000878776, 0.000878881", \
            "0.000875816, 0.000875529, 0.000875541, 0.000875561, 0.000875596, 0.000875658, 0.000875771" \
          );
        }
      }
    }
  }
  cell (uguisu_clocked_half_c_1) {
    area : 10.8864;
    cell_leakage_power : 110.818;
    leakage_power () {
      value : 61.6832;
      when : "!A & !B & !CLK & CLK_N";
    }
    leakage_power () {
      value : 123.135;
      when : "!A & !B & CLK & !CLK_N";
    }
    leakage_power () {
      value : 185.461;
      when : "!A & B & !CLK & CLK_N";
    }
    leakage_power () {
      value : 2.71187;
      when : "A & !B & !CLK & CLK_N";
    }
    leakage_power () {
      value : 13.0134;
      when : "A & !B & CLK & !CLK_N";
    }
    leakage_power () {
      value : 124.746;
      when : "A & B & !CLK & CLK_N";
    }
    leakage_power () {
      value : 264.972;
      when : "A & B & CLK & !CLK_N";
    }
    pin (A) {
      direction : input;
      capacitance : 0.00134936;
      rise_capacitance : 0.00134836;
      rise_capacitance_range (0.00133633, 0.00137241);
      fall_capacitance : 0.00135036;
      fall_capacitance_range (0.00133907, 0.00137287);
      max_transition : 2.5074;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00178513, -0.00186278, -0.00193374, -0.00191715, -0.00195207, -0.0019661, -0.00197851" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00180678, 0.00187685, 0.00193709, 0.00193211, 0.00195974, 0.00197253, 0.00198393" \
          );
        }
      }
    }
    pin (B) {
      direction : input;
      capacitance : 0.00128438;
      rise_capacitance : 0.00128533;
      rise_capacitance_range (0.00127281, 0.00131036);
      fall_capacitance : 0.00128342;
      fall_capacitance_range (0.00127074, 0.00130878);
      max_transition : 2.5074;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-2.17234e-05, -1.54433e-05, -1.41156e-05, -1.2666e-05, -1.23519e-05, -1.16738e-05, -1.11214e-05" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "2.32723e-05, 1.63846e-05, 1.49773e-05, 1.34361e-05, 1.30558e-05, 1.22035e-05, 1.15016e-05" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      capacitance : 0.00122342;
      rise_capacitance : 0.00122318;
      rise_capacitance_range (0.00109922, 0.00144453);
      fall_capacitance : 0.00122366;
      fall_capacitance_range (0.00110036, 0.00144447);
      max_transition : 2.5074;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.000396996, 0.00041037, 0.000420905, 0.00042007, 0.000420426, 0.000421465, 0.000421766" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.000387109, -0.000400733, -0.00041198, -0.000410242, -0.000410615, -0.000411469, -0.0004118" \
          );
        }
      }
    }
    pin (CLK_N) {
      direction : input;
      capacitance : 0.00135549;
      rise_capacitance : 0.00135544;
      rise_capacitance_range (0.00118836, 0.00155098);
      fall_capacitance : 0.00135553;
      fall_capacitance_range (0.00118779, 0.00155137);
      max_transition : 2.5074;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.000387109, -0.000400733, -0.00041198, -0.000410242, -0.000410615, -0.000411469, -0.0004118" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.000396996, 0.00041037, 0.000420905, 0.00042007, 0.000420426, 0.000421465, 0.000421766" \
          );
        }
      }
    }
    pin (Y) {
      direction : output;
      function : "!A";
      three_state : "!CLK | (A & !B)";
      capacitance : 0.0021395;
      rise_capacitance : 0.00214176;
      rise_capacitance_range (0.00169869, 0.003887);
      fall_capacitance : 0.00213724;
      fall_capacitance_range (0.0016984, 0.00386538);
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00581162, 0.00581162, 0.00581162, 0.00581162, 0.00581162, 0.00581162, 0.00581162", \
            "-0.00424394, -0.00424394, -0.00424394, -0.00424394, -0.00424394, -0.00424394, -0.00424394", \
            "-0.0133956, -0.0133956, -0.0133956, -0.0133956, -0.0133956, -0.0133956, -0.0133956", \
            "-0.03177, -0.03177, -0.03177, -0.03177, -0.03177, -0.03177, -0.03177", \
            "-0.0684995, -0.0684995, -0.0684995, -0.0684995, -0.0684995, -0.0684995, -0.0684995", \
            "-0.141754, -0.141754, -0.141754, -0.141754, -0.141754, -0.141754, -0.141754", \
            "-0.288423, -0.288423, -0.288423, -0.288423, -0.288423, -0.288423, -0.288423" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0158138, 0.0158138, 0.0158138, 0.0158138, 0.0158138, 0.0158138, 0.0158138", \
            "0.0496649, 0.0496649, 0.0496649, 0.0496649, 0.0496649, 0.0496649, 0.0496649", \
            "0.0895304, 0.0895304, 0.0895304, 0.0895304, 0.0895304, 0.0895304, 0.0895304", \
            "0.170101, 0.170101, 0.170101, 0.170101, 0.170101, 0.170101, 0.170101", \
            "0.331833, 0.331833, 0.331833, 0.331833, 0.331833, 0.331833, 0.331833", \
            "0.654971, 0.654971, 0.654971, 0.654971, 0.654971, 0.654971, 0.654971", \
            "1.30139, 1.30139, 1.30139, 1.30139, 1.30139, 1.30139, 1.30139" \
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
            "0.0265225, 0.107506, 0.163254, 0.256247, 0.411711, 0.670815, 1.10265", \
            "0.0432144, 0.130384, 0.186592, 0.279526, 0.434999, 0.694115, 1.12596", \
            "0.0493549, 0.151467, 0.207968, 0.300976, 0.456507, 0.715666, 1.14755", \
            "0.0489072, 0.185772, 0.249271, 0.343467, 0.499357, 0.758684, 1.19065", \
            "0.0241898, 0.225625, 0.308528, 0.421507, 0.584036, 0.844183, 1.2766", \
            "-0.0652382, 0.249124, 0.368718, 0.521684, 0.726524, 1.01197, 1.44689", \
            "-0.31382, 0.192799, 0.378219, 0.605738, 0.89242, 1.2644, 1.77092" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0191594, 0.13411, 0.213763, 0.345486, 0.565849, 0.933178, 1.54539", \
            "0.0288891, 0.134652, 0.213653, 0.345438, 0.565826, 0.933183, 1.54539", \
            "0.0401044, 0.141094, 0.216173, 0.345337, 0.565763, 0.93318, 1.54539", \
            "0.0614435, 0.166015, 0.233232, 0.353101, 0.56638, 0.933129, 1.54535", \
            "0.0996619, 0.222768, 0.28885, 0.394978, 0.588837, 0.937551, 1.54539", \
            "0.164276, 0.32543, 0.399667, 0.511101, 0.68764, 0.99803, 1.56487", \
            "0.278371, 0.507563, 0.600266, 0.728844, 0.920278, 1.21838, 1.71595" \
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
            "0.00121335, 0.00121335, 0.00121335, 0.00121335, 0.00121335, 0.00121335, 0.00121335", \
            "-0.0140791, -0.0140791, -0.0140791, -0.0140791, -0.0140791, -0.0140791, -0.0140791", \
            "-0.0289798, -0.0289798, -0.0289798, -0.0289798, -0.0289798, -0.0289798, -0.0289798", \
            "-0.0588527, -0.0588527, -0.0588527, -0.0588527, -0.0588527, -0.0588527, -0.0588527", \
            "-0.11872, -0.11872, -0.11872, -0.11872, -0.11872, -0.11872, -0.11872", \
            "-0.23823, -0.23823, -0.23823, -0.23823, -0.23823, -0.23823, -0.23823", \
            "-0.477303, -0.477303, -0.477303, -0.477303, -0.477303, -0.477303, -0.477303" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0191556, 0.0191556, 0.0191556, 0.0191556, 0.0191556, 0.0191556, 0.0191556", \
            "0.0482543, 0.0482543, 0.0482543, 0.0482543, 0.0482543, 0.0482543, 0.0482543", \
            "0.0866459, 0.0866459, 0.0866459, 0.0866459, 0.0866459, 0.0866459, 0.0866459", \
            "0.164133, 0.164133, 0.164133, 0.164133, 0.164133, 0.164133, 0.164133", \
            "0.319253, 0.319253, 0.319253, 0.319253, 0.319253, 0.319253, 0.319253", \
            "0.629057, 0.629057, 0.629057, 0.629057, 0.629057, 0.629057, 0.629057", \
            "1.24887, 1.24887, 1.24887, 1.24887, 1.24887, 1.24887, 1.24887" \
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
            "0.0227183, 0.0855204, 0.128445, 0.200319, 0.32054, 0.52088, 0.854761", \
            "0.0414559, 0.111576, 0.155104, 0.226943, 0.347189, 0.547543, 0.881436", \
            "0.0499725, 0.135962, 0.179992, 0.251961, 0.372281, 0.572679, 0.906598", \
            "0.054542, 0.174438, 0.22686, 0.301617, 0.42227, 0.622848, 0.956873", \
            "0.0408918, 0.223254, 0.294769, 0.389215, 0.521171, 0.722736, 1.05722", \
            "-0.0267096, 0.265883, 0.37321, 0.50693, 0.680568, 0.915376, 1.25624", \
            "-0.233397, 0.250188, 0.421605, 0.62807, 0.882054, 1.20149, 1.62269" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0145257, 0.0999167, 0.159552, 0.25716, 0.420922, 0.693813, 1.14875", \
            "0.0244312, 0.101359, 0.159546, 0.257107, 0.420939, 0.693784, 1.14877", \
            "0.035326, 0.109203, 0.163235, 0.257505, 0.420942, 0.693772, 1.14877", \
            "0.0559018, 0.135518, 0.183016, 0.267882, 0.422988, 0.693766, 1.14878", \
            "0.0931408, 0.19033, 0.239304, 0.315316, 0.451519, 0.702661, 1.14879", \
            "0.157401, 0.290587, 0.34699, 0.429323, 0.558211, 0.774726, 1.17981", \
            "0.273894, 0.469616, 0.543196, 0.642048, 0.784314, 1.00184, 1.35315" \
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
            "-0.00246808, -0.00246808, -0.00246808, -0.00246808, -0.00246808, -0.00246808, -0.00246808", \
            "-0.0201577, -0.0201577, -0.0201577, -0.0201577, -0.0201577, -0.0201577, -0.0201577", \
            "-0.0378737, -0.0378737, -0.0378737, -0.0378737, -0.0378737, -0.0378737, -0.0378737", \
            "-0.0733637, -0.0733637, -0.0733637, -0.0733637, -0.0733637, -0.0733637, -0.0733637", \
            "-0.144202, -0.144202, -0.144202, -0.144202, -0.144202, -0.144202, -0.144202", \
            "-0.286435, -0.286435, -0.286435, -0.286435, -0.286435, -0.286435, -0.286435", \
            "-0.570474, -0.570474, -0.570474, -0.570474, -0.570474, -0.570474, -0.570474" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00809228, 0.00809228, 0.00809228, 0.00809228, 0.00809228, 0.00809228, 0.00809228", \
            "0.048231, 0.048231, 0.048231, 0.048231, 0.048231, 0.048231, 0.048231", \
            "0.0885967, 0.0885967, 0.0885967, 0.0885967, 0.0885967, 0.0885967, 0.0885967", \
            "0.169514, 0.169514, 0.169514, 0.169514, 0.169514, 0.169514, 0.169514", \
            "0.332037, 0.332037, 0.332037, 0.332037, 0.332037, 0.332037, 0.332037", \
            "0.656136, 0.656136, 0.656136, 0.656136, 0.656136, 0.656136, 0.656136", \
            "1.30456, 1.30456, 1.30456, 1.30456, 1.30456, 1.30456, 1.30456" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "5.58841e-05, 5.58841e-05, 5.58841e-05, 5.58841e-05, 5.58841e-05, 5.58841e-05, 5.58841e-05", \
            "-0.0113877, -0.0113877, -0.0113877, -0.0113877, -0.0113877, -0.0113877, -0.0113877", \
            "-0.0233949, -0.0233949, -0.0233949, -0.0233949, -0.0233949, -0.0233949, -0.0233949", \
            "-0.0475477, -0.0475477, -0.0475477, -0.0475477, -0.0475477, -0.0475477, -0.0475477", \
            "-0.0963116, -0.0963116, -0.0963116, -0.0963116, -0.0963116, -0.0963116, -0.0963116", \
            "-0.193366, -0.193366, -0.193366, -0.193366, -0.193366, -0.193366, -0.193366", \
            "-0.387628, -0.387628, -0.387628, -0.387628, -0.387628, -0.387628, -0.387628" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00741459, 0.00741459, 0.00741459, 0.00741459, 0.00741459, 0.00741459, 0.00741459", \
            "0.0480809, 0.0480809, 0.0480809, 0.0480809, 0.0480809, 0.0480809, 0.0480809", \
            "0.0896516, 0.0896516, 0.0896516, 0.0896516, 0.0896516, 0.0896516, 0.0896516", \
            "0.174239, 0.174239, 0.174239, 0.174239, 0.174239, 0.174239, 0.174239", \
            "0.343364, 0.343364, 0.343364, 0.343364, 0.343364, 0.343364, 0.343364", \
            "0.681719, 0.681719, 0.681719, 0.681719, 0.681719, 0.681719, 0.681719", \
            "1.35802, 1.35802, 1.35802, 1.35802, 1.35802, 1.35802, 1.35802" \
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
            "0.0167835, 0.0976707, 0.153676, 0.246482, 0.40198, 0.661093, 1.09293", \
            "0.0276766, 0.124518, 0.180575, 0.273366, 0.428815, 0.687919, 1.11976", \
            "0.0265895, 0.150893, 0.207074, 0.299862, 0.455251, 0.71433, 1.14616", \
            "0.0127072, 0.193244, 0.259552, 0.352881, 0.508215, 0.767205, 1.19896", \
            "-0.0352727, 0.23609, 0.33245, 0.453486, 0.614308, 0.873225, 1.3048", \
            "-0.164628, 0.252768, 0.397057, 0.575091, 0.799313, 1.08491, 1.51665", \
            "-0.48149, 0.174291, 0.395227, 0.664362, 0.997733, 1.41208, 1.9345" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0192027, 0.134068, 0.213939, 0.345422, 0.565803, 0.93315, 1.54537", \
            "0.0369451, 0.135049, 0.213936, 0.345368, 0.565771, 0.933163, 1.54538", \
            "0.051958, 0.145935, 0.217235, 0.345308, 0.56573, 0.933175, 1.54539", \
            "0.0783166, 0.183776, 0.243172, 0.355719, 0.566059, 0.933183, 1.54539", \
            "0.122792, 0.261846, 0.323484, 0.417542, 0.59722, 0.936876, 1.54538", \
            "0.198787, 0.392405, 0.4717, 0.580687, 0.73808, 1.02183, 1.56656", \
            "0.33198, 0.611848, 0.720166, 0.863284, 1.05845, 1.33225, 1.77989" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0147541, 0.0772886, 0.12045, 0.192309, 0.312527, 0.512864, 0.84673", \
            "0.0269631, 0.106862, 0.150092, 0.221936, 0.342133, 0.542456, 0.876321", \
            "0.0280689, 0.135682, 0.179282, 0.251026, 0.371191, 0.571492, 0.90535", \
            "0.0191692, 0.178391, 0.234958, 0.309325, 0.429397, 0.629612, 0.963399", \
            "-0.0186256, 0.226374, 0.309872, 0.413554, 0.546077, 0.746153, 1.07976", \
            "-0.128172, 0.259612, 0.386855, 0.541812, 0.73455, 0.976858, 1.3127", \
            "-0.407325, 0.220401, 0.420168, 0.659279, 0.950902, 1.30862, 1.75435" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0149995, 0.100108, 0.159524, 0.257248, 0.420826, 0.69387, 1.14878", \
            "0.0328323, 0.10215, 0.159706, 0.257246, 0.420866, 0.69386, 1.14874", \
            "0.0475916, 0.114999, 0.165092, 0.257606, 0.420936, 0.693795, 1.14876", \
            "0.073166, 0.153403, 0.194188, 0.272712, 0.422936, 0.69386, 1.14879", \
            "0.117941, 0.224867, 0.27227, 0.339663, 0.462994, 0.704088, 1.1488", \
            "0.194582, 0.346016, 0.408175, 0.492273, 0.610599, 0.803788, 1.18684", \
            "0.329543, 0.553415, 0.639467, 0.752332, 0.904267, 1.11328, 1.42477" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00592714, 0.00590228, 0.00592518, 0.00594035, 0.00595547, 0.00597159, 0.00598829", \
            "0.00579912, 0.00575754, 0.00577293, 0.00578639, 0.00580137, 0.00581739, 0.00583403", \
            "0.0057304, 0.00568921, 0.00570103, 0.00571388, 0.0057286, 0.00574444, 0.00576099", \
            "0.0057313, 0.00568703, 0.00569803, 0.0057097, 0.00572386, 0.00573939, 0.00575573", \
            "0.00570719, 0.00565808, 0.00566764, 0.00567876, 0.00569145, 0.00570627, 0.00572221", \
            "0.00570345, 0.00565028, 0.00565633, 0.00566537, 0.00567727, 0.00569063, 0.00570572", \
            "0.00570685, 0.00565129, 0.00565451, 0.00566004, 0.00566851, 0.00567988, 0.00569362" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00133244, 0.00131614, 0.00132141, 0.00132835, 0.00133585, 0.00134363, 0.00135159", \
            "0.00132106, 0.00130455, 0.00131017, 0.00131655, 0.00132362, 0.00133113, 0.00133893", \
            "0.00131958, 0.00130217, 0.00130757, 0.0013138, 0.00132078, 0.00132822, 0.00133598", \
            "0.00131941, 0.00130047, 0.00130554, 0.0013115, 0.00131829, 0.00132561, 0.00133329", \
            "0.00132213, 0.00130132, 0.00130556, 0.00131093, 0.00131734, 0.00132442, 0.00133194", \
            "0.00132701, 0.00130427, 0.00130734, 0.00131165, 0.00131719, 0.00132373, 0.00133094", \
            "0.00133384, 0.00130986, 0.00131165, 0.00131453, 0.00131872, 0.00132416, 0.00133065" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00148141, 0.00146055, 0.00146405, 0.00147074, 0.00147829, 0.00148625, 0.00149446", \
            "0.00143122, 0.00141063, 0.00141645, 0.00142307, 0.00143051, 0.00143843, 0.00144662", \
            "0.00141482, 0.00139418, 0.00139955, 0.00140599, 0.00141331, 0.00142117, 0.00142931", \
            "0.00141278, 0.00139089, 0.00139639, 0.0014023, 0.00140938, 0.00141709, 0.00142514", \
            "0.00141325, 0.00138729, 0.00139386, 0.00140021, 0.00140663, 0.00141403, 0.00142191", \
            "0.00141601, 0.00138429, 0.00139008, 0.00139711, 0.00140464, 0.00141155, 0.00141907", \
            "0.00142214, 0.00138344, 0.00138887, 0.0013953, 0.00140276, 0.00141083, 0.00141829" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.000505671, 0.000496341, 0.000496414, 0.000499135, 0.000502609, 0.000506326, 0.000510202", \
            "0.000504619, 0.000495965, 0.000498815, 0.000501935, 0.000505431, 0.000509164, 0.000513049", \
            "0.000497663, 0.000489112, 0.000491664, 0.000494707, 0.000498162, 0.000501868, 0.000505736", \
            "0.000500709, 0.000491184, 0.000494079, 0.000497015, 0.000500374, 0.000504022, 0.000507853", \
            "0.000503087, 0.000491786, 0.000494612, 0.000497925, 0.00050126, 0.00050479, 0.000508549", \
            "0.000505645, 0.000491702, 0.00049432, 0.000497458, 0.000501067, 0.000504753, 0.000508371", \
            "0.000509401, 0.000492251, 0.000494757, 0.000497705, 0.000501078, 0.000504828, 0.000508819" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK_N";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00148141, 0.00146055, 0.00146405, 0.00147074, 0.00147829, 0.00148625, 0.00149446", \
            "0.00143122, 0.00141063, 0.00141645, 0.00142307, 0.00143051, 0.00143843, 0.00144662", \
            "0.00141482, 0.00139418, 0.00139955, 0.00140599, 0.00141331, 0.00142117, 0.00142931", \
            "0.00141278, 0.00139089, 0.00139639, 0.0014023, 0.00140938, 0.00141709, 0.00142514", \
            "0.00141325, 0.00138729, 0.00139386, 0.00140021, 0.00140663, 0.00141403, 0.00142191", \
            "0.00141601, 0.00138429, 0.00139008, 0.00139711, 0.00140464, 0.00141155, 0.00141907", \
            "0.00142214, 0.00138344, 0.00138887, 0.0013953, 0.00140276, 0.00141083, 0.00141829" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.000505671, 0.000496341, 0.000496414, 0.000499135, 0.000502609, 0.000506326, 0.000510202", \
            "0.000504619, 0.000495965, 0.000498815, 0.000501935, 0.000505431, 0.000509164, 0.000513049", \
            "0.000497663, 0.000489112, 0.000491664, 0.000494707, 0.000498162, 0.000501868, 0.000505736", \
            "0.000500709, 0.000491184, 0.000494079, 0.000497015, 0.000500374, 0.000504022, 0.000507853", \
            "0.000503087, 0.000491786, 0.000494612, 0.000497925, 0.00050126, 0.00050479, 0.000508549", \
            "0.000505645, 0.000491702, 0.00049432, 0.000497458, 0.000501067, 0.000504753, 0.000508371", \
            "0.000509401, 0.000492251, 0.000494757, 0.000497705, 0.000501078, 0.000504828, 0.000508819" \
          );
        }
      }
    }
  }
}
