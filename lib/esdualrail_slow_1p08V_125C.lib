/* esdualrail_slow_1p08V_125C: written by esdualrail.liberty from ngspice runs on the netlists of signoff extract; do not edit. */
library (esdualrail_slow_1p08V_125C) {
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
  nom_voltage : 1.08;
  nom_temperature : 125;
  operating_conditions (slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : slow_1p08V_125C;
  voltage_map (VDD, 1.08);
  voltage_map (VSS, 0);
  lu_table_template (delay_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
  }
  power_lut_template (energy_5x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
  }
  power_lut_template (energy_5) {
    variable_1 : input_transition_time;
    index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
  }
  cell (dr_and2) {
    area : 43.5456;
    cell_leakage_power : 14337;
    leakage_power () {
      when : "!PC&!A_T&!A_F&!B_T&!B_F";
      value : 983.858;
    }
    leakage_power () {
      when : "!PC&!A_T&!A_F&!B_T&B_F";
      value : 1058.77;
    }
    leakage_power () {
      when : "!PC&!A_T&!A_F&B_T&!B_F";
      value : 984.848;
    }
    leakage_power () {
      when : "!PC&!A_T&A_F&!B_T&!B_F";
      value : 1058.77;
    }
    leakage_power () {
      when : "!PC&!A_T&A_F&!B_T&B_F";
      value : 1060.34;
    }
    leakage_power () {
      when : "!PC&!A_T&A_F&B_T&!B_F";
      value : 1059.01;
    }
    leakage_power () {
      when : "!PC&A_T&!A_F&!B_T&!B_F";
      value : 985.905;
    }
    leakage_power () {
      when : "!PC&A_T&!A_F&!B_T&B_F";
      value : 1059.06;
    }
    leakage_power () {
      when : "!PC&A_T&!A_F&B_T&!B_F";
      value : 1056.6;
    }
    leakage_power () {
      when : "PC&!A_T&!A_F&!B_T&!B_F";
      value : 60576.2;
    }
    leakage_power () {
      when : "PC&!A_T&!A_F&!B_T&B_F";
      value : 904.645;
    }
    leakage_power () {
      when : "PC&!A_T&!A_F&B_T&!B_F";
      value : 61181.1;
    }
    leakage_power () {
      when : "PC&!A_T&A_F&!B_T&!B_F";
      value : 904.645;
    }
    leakage_power () {
      when : "PC&!A_T&A_F&!B_T&B_F";
      value : 904.644;
    }
    leakage_power () {
      when : "PC&!A_T&A_F&B_T&!B_F";
      value : 1510.45;
    }
    leakage_power () {
      when : "PC&A_T&!A_F&!B_T&!B_F";
      value : 61064.2;
    }
    leakage_power () {
      when : "PC&A_T&!A_F&!B_T&B_F";
      value : 1393.64;
    }
    leakage_power () {
      when : "PC&A_T&!A_F&B_T&!B_F";
      value : 60319.8;
    }
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (PC) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      clock : true;
      capacitance : 0.00303263;
      min_pulse_width_low : 3.306;
      internal_power () {
        rise_power (energy_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ("-0.00106879, -0.0012209, -0.00128359, -0.00128639, -0.00128699");
        }
        fall_power (energy_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ("0.00122646, 0.00133453, 0.00139054, 0.00139195, 0.00139164");
        }
      }
    }
    pin (A_T) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00179122;
    }
    pin (A_F) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00173436;
    }
    pin (B_T) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00201007;
    }
    pin (B_F) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00210095;
    }
    pin (X_T) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "(PC&A_T&B_T)";
      max_capacitance : 0.3;
      timing () {
        related_pin : "PC";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.188975, 0.30953, 0.490669, 0.988498, 1.50598", \
            "0.254388, 0.374922, 0.556083, 1.05394, 1.57141", \
            "0.380243, 0.505295, 0.687065, 1.18497, 1.70251", \
            "0.478905, 0.613783, 0.797533, 1.296, 1.81343", \
            "0.585653, 0.746229, 0.935748, 1.43446, 1.95283" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0444853, 0.172848, 0.423807, 1.13562, 1.87554", \
            "0.0443899, 0.172873, 0.423749, 1.13559, 1.87558", \
            "0.0490876, 0.176016, 0.424837, 1.13568, 1.87543", \
            "0.058465, 0.183619, 0.428017, 1.1361, 1.87614", \
            "0.0801862, 0.204877, 0.436988, 1.13862, 1.8779" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.138284, 0.248883, 0.417099, 0.871665, 1.34841", \
            "0.208932, 0.318448, 0.486559, 0.941093, 1.41747", \
            "0.397953, 0.512484, 0.679234, 1.14066, 1.60814", \
            "0.563325, 0.69162, 0.859278, 1.31852, 1.78555", \
            "0.793302, 0.945472, 1.12951, 1.57704, 2.04375" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0380679, 0.151926, 0.366142, 0.974737, 1.60121", \
            "0.037229, 0.151551, 0.365816, 0.974355, 1.60045", \
            "0.0498973, 0.153181, 0.36464, 0.972341, 1.59916", \
            "0.0682725, 0.16439, 0.375084, 0.971559, 1.59097", \
            "0.0950957, 0.193255, 0.388685, 0.964132, 1.59142" \
          );
        }
      }
      timing () {
        related_pin : "A_T";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.160068, 0.28078, 0.46201, 0.959859, 1.47733", \
            "0.221556, 0.342, 0.523362, 1.02125, 1.53867", \
            "0.370287, 0.500264, 0.682344, 1.18006, 1.69779", \
            "0.476157, 0.626245, 0.809198, 1.30749, 1.82517", \
            "0.569123, 0.760102, 0.94844, 1.44451, 1.96268" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.04443, 0.173211, 0.423744, 1.13556, 1.87562", \
            "0.0444514, 0.173254, 0.423428, 1.13535, 1.87574", \
            "0.0613087, 0.179119, 0.42462, 1.13422, 1.87577", \
            "0.0861646, 0.193465, 0.430516, 1.13713, 1.87614", \
            "0.126524, 0.232778, 0.443915, 1.1409, 1.88022" \
          );
        }
      }
      timing () {
        related_pin : "B_T";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.165307, 0.285941, 0.467228, 0.965044, 1.48248", \
            "0.227727, 0.348243, 0.529469, 1.02724, 1.5452", \
            "0.376422, 0.504602, 0.686592, 1.18431, 1.70215", \
            "0.496884, 0.641466, 0.824987, 1.32286, 1.84051", \
            "0.621747, 0.800994, 0.989699, 1.48663, 2.00415" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0444241, 0.173204, 0.423323, 1.13525, 1.87577", \
            "0.0444554, 0.173223, 0.423629, 1.13522, 1.87538", \
            "0.056044, 0.177453, 0.424337, 1.13468, 1.87566", \
            "0.0754284, 0.189895, 0.428861, 1.13572, 1.87601", \
            "0.109633, 0.220502, 0.440297, 1.13911, 1.87864" \
          );
        }
      }
      internal_power () {
        related_pin : "PC";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00266885, 0.0027775, 0.0026002, 0.00292326, 0.00207316", \
            "0.00249803, 0.00259689, 0.00242533, 0.00275343, 0.00190109", \
            "0.00249956, 0.00253444, 0.00238548, 0.0027296, 0.00173914", \
            "0.002665, 0.00268893, 0.00257454, 0.00285888, 0.00161398", \
            "0.00322814, 0.00315293, 0.00293527, 0.00333954, 0.00182073" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.011327, 0.0115916, 0.0116529, 0.0116808, 0.0117416", \
            "0.011179, 0.0114122, 0.0114883, 0.0115273, 0.0115911", \
            "0.0112188, 0.0113246, 0.0114172, 0.0114893, 0.0115738", \
            "0.0114481, 0.0114354, 0.0115068, 0.0115879, 0.0116963", \
            "0.0121332, 0.0119219, 0.0119551, 0.0120273, 0.0121609" \
          );
        }
      }
      internal_power () {
        related_pin : "A_T";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00325357, 0.00336476, 0.00321643, 0.00354528, 0.00281179", \
            "0.00325306, 0.00332356, 0.0031923, 0.00353777, 0.0027056", \
            "0.00330846, 0.00323636, 0.00308288, 0.00349575, 0.00244219", \
            "0.00344139, 0.00327576, 0.00313054, 0.00345418, 0.00228024", \
            "0.00377462, 0.00335644, 0.00308481, 0.00344256, 0.001846" \
          );
        }
      }
      internal_power () {
        related_pin : "B_T";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00326204, 0.00336125, 0.00321634, 0.00355551, 0.00283515", \
            "0.00326092, 0.00336402, 0.00317033, 0.00355343, 0.00265945", \
            "0.00329664, 0.00325746, 0.00310045, 0.00351554, 0.00247237", \
            "0.00338909, 0.00330482, 0.00314123, 0.00348396, 0.00228772", \
            "0.00363701, 0.0033418, 0.00311108, 0.00346811, 0.00181217" \
          );
        }
      }
    }
    pin (X_F) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "(PC&(A_F|B_F))";
      max_capacitance : 0.3;
      timing () {
        related_pin : "PC";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.136061, 0.245736, 0.425361, 0.922893, 1.44052", \
            "0.204089, 0.313627, 0.493318, 0.99093, 1.50856", \
            "0.335626, 0.451878, 0.632041, 1.12961, 1.64732", \
            "0.435164, 0.565157, 0.746528, 1.24412, 1.76175", \
            "0.536999, 0.698555, 0.885299, 1.38269, 1.90064" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0344756, 0.165109, 0.41953, 1.13189, 1.87218", \
            "0.0346107, 0.16543, 0.419646, 1.13192, 1.87185", \
            "0.0427917, 0.167949, 0.420389, 1.1319, 1.87147", \
            "0.0573204, 0.176697, 0.422491, 1.13238, 1.87234", \
            "0.0842861, 0.204566, 0.431743, 1.13491, 1.87409" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.145424, 0.251577, 0.417039, 0.869751, 1.34615", \
            "0.215398, 0.321308, 0.486736, 0.939469, 1.41583", \
            "0.403078, 0.515603, 0.68062, 1.14099, 1.60853", \
            "0.565946, 0.69435, 0.860395, 1.31866, 1.7857", \
            "0.792873, 0.946143, 1.13076, 1.57888, 2.04562" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.037213, 0.14852, 0.362554, 0.973229, 1.60151", \
            "0.0366991, 0.148414, 0.362263, 0.973204, 1.60097", \
            "0.0495178, 0.151067, 0.361804, 0.97241, 1.60009", \
            "0.0680845, 0.16234, 0.372519, 0.972585, 1.59163", \
            "0.0952894, 0.192371, 0.391816, 0.965003, 1.59165" \
          );
        }
      }
      timing () {
        related_pin : "A_F";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.113264, 0.22283, 0.402437, 0.899966, 1.41742", \
            "0.182861, 0.292193, 0.471969, 0.96966, 1.4872", \
            "0.330295, 0.452102, 0.631854, 1.12917, 1.64689", \
            "0.432914, 0.577332, 0.757356, 1.2541, 1.77151", \
            "0.523506, 0.711903, 0.897471, 1.392, 1.90908" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.034424, 0.165153, 0.41868, 1.13165, 1.87212", \
            "0.0347188, 0.165224, 0.419372, 1.13202, 1.87199", \
            "0.0557538, 0.170427, 0.420693, 1.13164, 1.87207", \
            "0.0805579, 0.185166, 0.424829, 1.13323, 1.87198", \
            "0.120494, 0.225625, 0.437517, 1.13599, 1.87485" \
          );
        }
      }
      timing () {
        related_pin : "B_F";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.114406, 0.224009, 0.403623, 0.901186, 1.41872", \
            "0.183677, 0.293021, 0.472765, 0.970318, 1.48812", \
            "0.331429, 0.453114, 0.633095, 1.13032, 1.64802", \
            "0.434189, 0.578395, 0.758524, 1.25546, 1.77286", \
            "0.524816, 0.713183, 0.898765, 1.39339, 1.91067" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0344097, 0.165047, 0.419405, 1.13201, 1.87206", \
            "0.0347697, 0.16485, 0.419515, 1.13151, 1.87182", \
            "0.0557174, 0.170481, 0.419939, 1.13099, 1.87212", \
            "0.0804634, 0.185033, 0.42503, 1.13199, 1.87261", \
            "0.120136, 0.225548, 0.437639, 1.13575, 1.87505" \
          );
        }
      }
      internal_power () {
        related_pin : "PC";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00250396, 0.00264024, 0.00243213, 0.00274323, 0.00202053", \
            "0.00233922, 0.00244086, 0.00224807, 0.00257713, 0.00181111", \
            "0.00233297, 0.00238074, 0.00219888, 0.00255642, 0.00156579", \
            "0.00251957, 0.00251918, 0.0024582, 0.00268957, 0.00159402", \
            "0.00312457, 0.00303205, 0.00283546, 0.00321512, 0.00181984" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0105418, 0.0108065, 0.0108678, 0.0108938, 0.0109463", \
            "0.0104093, 0.0106437, 0.0107191, 0.0107559, 0.010814", \
            "0.010553, 0.0106595, 0.0107516, 0.0108204, 0.010905", \
            "0.0109179, 0.010902, 0.0109721, 0.0110505, 0.0111491", \
            "0.011875, 0.0116467, 0.0116764, 0.0117472, 0.01187" \
          );
        }
      }
      internal_power () {
        related_pin : "A_F";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00318472, 0.00333244, 0.00310125, 0.00344546, 0.00273618", \
            "0.00317, 0.00327248, 0.00307267, 0.00343221, 0.00266318", \
            "0.00321482, 0.00315934, 0.00300723, 0.00338497, 0.00242616", \
            "0.00334173, 0.00317849, 0.00308938, 0.00334576, 0.00220987", \
            "0.0036609, 0.0032685, 0.00296062, 0.00336534, 0.00189955" \
          );
        }
      }
      internal_power () {
        related_pin : "B_F";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00318726, 0.00334161, 0.00311501, 0.00345565, 0.00273346", \
            "0.00317363, 0.00328728, 0.00310145, 0.0034392, 0.0026625", \
            "0.00321948, 0.00315972, 0.00297315, 0.00339703, 0.00248519", \
            "0.00334636, 0.00318604, 0.00310994, 0.00335128, 0.00216338", \
            "0.00366639, 0.0032753, 0.00299055, 0.00336958, 0.00188617" \
          );
        }
      }
    }
  }
  cell (dr_tap) {
    area : 10.8864;
    cell_leakage_power : 0;
    dont_touch : true;
    dont_use : true;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
  }
}
