/* esdualrail_typ_1p20V_25C: written by esdualrail.liberty from ngspice runs on the netlists of signoff extract; do not edit. */
library (esdualrail_typ_1p20V_25C) {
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
  nom_voltage : 1.2;
  nom_temperature : 25;
  operating_conditions (typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : typ_1p20V_25C;
  voltage_map (VDD, 1.2);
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
    cell_leakage_power : 535408;
    leakage_power () {
      when : "!PC&!A_T&!A_F&!B_T&!B_F";
      value : 172.751;
    }
    leakage_power () {
      when : "!PC&!A_T&!A_F&!B_T&B_F";
      value : 184.634;
    }
    leakage_power () {
      when : "!PC&!A_T&!A_F&B_T&!B_F";
      value : 169.503;
    }
    leakage_power () {
      when : "!PC&!A_T&A_F&!B_T&!B_F";
      value : 184.634;
    }
    leakage_power () {
      when : "!PC&!A_T&A_F&!B_T&B_F";
      value : 184.33;
    }
    leakage_power () {
      when : "!PC&!A_T&A_F&B_T&!B_F";
      value : 184.626;
    }
    leakage_power () {
      when : "!PC&A_T&!A_F&!B_T&!B_F";
      value : 172.812;
    }
    leakage_power () {
      when : "!PC&A_T&!A_F&!B_T&B_F";
      value : 184.54;
    }
    leakage_power () {
      when : "!PC&A_T&!A_F&B_T&!B_F";
      value : 184.265;
    }
    leakage_power () {
      when : "PC&!A_T&!A_F&!B_T&!B_F";
      value : 2.36318e+06;
    }
    leakage_power () {
      when : "PC&!A_T&!A_F&!B_T&B_F";
      value : 3804.18;
    }
    leakage_power () {
      when : "PC&!A_T&!A_F&B_T&!B_F";
      value : 2.40529e+06;
    }
    leakage_power () {
      when : "PC&!A_T&A_F&!B_T&!B_F";
      value : 3804.22;
    }
    leakage_power () {
      when : "PC&!A_T&A_F&!B_T&B_F";
      value : 3804.24;
    }
    leakage_power () {
      when : "PC&!A_T&A_F&B_T&!B_F";
      value : 45898;
    }
    leakage_power () {
      when : "PC&A_T&!A_F&!B_T&!B_F";
      value : 2.40492e+06;
    }
    leakage_power () {
      when : "PC&A_T&!A_F&!B_T&B_F";
      value : 45539.4;
    }
    leakage_power () {
      when : "PC&A_T&!A_F&B_T&!B_F";
      value : 2.35949e+06;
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
      capacitance : 0.003144;
      min_pulse_width_low : 2.224;
      internal_power () {
        rise_power (energy_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ("-0.00139682, -0.00160932, -0.00165157, -0.0016576, -0.00167406");
        }
        fall_power (energy_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ("0.00157229, 0.0017357, 0.00176951, 0.00177339, 0.0017882");
        }
      }
    }
    pin (A_T) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00182621;
    }
    pin (A_F) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00177545;
    }
    pin (B_T) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00206021;
    }
    pin (B_F) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00214745;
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
            "0.11594, 0.192551, 0.308173, 0.625753, 0.956373", \
            "0.171604, 0.248141, 0.363695, 0.681554, 1.01191", \
            "0.254165, 0.337142, 0.453895, 0.772038, 1.10223", \
            "0.304261, 0.398705, 0.517664, 0.835828, 1.16654", \
            "0.335283, 0.455016, 0.583159, 0.903596, 1.23429" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0273145, 0.110841, 0.27317, 0.735407, 1.21437", \
            "0.0275153, 0.111077, 0.27358, 0.734951, 1.21396", \
            "0.033548, 0.115452, 0.275767, 0.734538, 1.21339", \
            "0.0436657, 0.124706, 0.2789, 0.73484, 1.21393", \
            "0.063884, 0.150296, 0.292748, 0.74054, 1.21734" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0902083, 0.158193, 0.259087, 0.530785, 0.811412", \
            "0.158658, 0.225433, 0.326068, 0.597697, 0.878334", \
            "0.301116, 0.377211, 0.47781, 0.748795, 1.03265", \
            "0.418556, 0.50629, 0.608302, 0.879361, 1.16446", \
            "0.582883, 0.688252, 0.794759, 1.07364, 1.35302" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0238632, 0.092276, 0.220891, 0.583174, 0.965492", \
            "0.0235057, 0.0917803, 0.220441, 0.582942, 0.965468", \
            "0.0383741, 0.0981146, 0.221864, 0.58701, 0.965109", \
            "0.0518611, 0.108671, 0.226343, 0.589159, 0.965844", \
            "0.0706353, 0.12804, 0.236242, 0.595183, 0.970531" \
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
            "0.0972833, 0.173939, 0.289616, 0.60725, 0.937845", \
            "0.156073, 0.2327, 0.3484, 0.666209, 0.996701", \
            "0.251533, 0.341303, 0.457909, 0.776035, 1.1063", \
            "0.294442, 0.40335, 0.521269, 0.838804, 1.16943", \
            "0.280242, 0.420794, 0.549169, 0.863734, 1.19339" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.027348, 0.110753, 0.273055, 0.735412, 1.21435", \
            "0.02851, 0.111187, 0.273657, 0.733703, 1.21354", \
            "0.0474248, 0.120149, 0.276374, 0.735611, 1.21385", \
            "0.067676, 0.137697, 0.282034, 0.736806, 1.21551", \
            "0.100496, 0.178746, 0.301045, 0.739917, 1.21823" \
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
            "0.100933, 0.177562, 0.293228, 0.610852, 0.941519", \
            "0.156973, 0.233693, 0.349416, 0.667104, 0.997818", \
            "0.256108, 0.343848, 0.460645, 0.778478, 1.109", \
            "0.311707, 0.415799, 0.534376, 0.851796, 1.18226", \
            "0.322712, 0.456101, 0.583502, 0.899393, 1.22941" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0273874, 0.110893, 0.273251, 0.73539, 1.21437", \
            "0.0281948, 0.111077, 0.273329, 0.735365, 1.21437", \
            "0.0422956, 0.118728, 0.275663, 0.735963, 1.21436", \
            "0.0591414, 0.132753, 0.280824, 0.736252, 1.21509", \
            "0.0873855, 0.166724, 0.296478, 0.739525, 1.21731" \
          );
        }
      }
      internal_power () {
        related_pin : "PC";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00326715, 0.00338488, 0.00315277, 0.00321929, 0.00352899", \
            "0.0030545, 0.00312932, 0.00287565, 0.00300139, 0.00331018", \
            "0.00326748, 0.00330872, 0.00298408, 0.00315355, 0.00347085", \
            "0.00393911, 0.00381653, 0.00369753, 0.00363671, 0.00399244", \
            "0.00598601, 0.00555113, 0.00521734, 0.00545361, 0.00573627" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0143639, 0.0146929, 0.0147749, 0.0148144, 0.0148246", \
            "0.0142198, 0.0144656, 0.0145784, 0.0146463, 0.0146657", \
            "0.0147552, 0.0147373, 0.0148364, 0.0149369, 0.0149733", \
            "0.0157933, 0.0155235, 0.0155704, 0.0156633, 0.0157055", \
            "0.0182776, 0.0176178, 0.0175688, 0.0176211, 0.0176607" \
          );
        }
      }
      internal_power () {
        related_pin : "A_T";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00404004, 0.00417534, 0.00395395, 0.00403266, 0.00434615", \
            "0.00405156, 0.0040829, 0.00388541, 0.00401096, 0.00433191", \
            "0.00430803, 0.00409208, 0.00376277, 0.00394592, 0.00428877", \
            "0.00473718, 0.00415386, 0.00390789, 0.00385675, 0.00423278", \
            "0.00567286, 0.00446186, 0.00390455, 0.00403693, 0.00434917" \
          );
        }
      }
      internal_power () {
        related_pin : "B_T";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00405379, 0.00418571, 0.00397085, 0.00405132, 0.00436809", \
            "0.00405946, 0.00412202, 0.00392836, 0.00403085, 0.00435356", \
            "0.00423502, 0.00410539, 0.00379887, 0.0039819, 0.00432107", \
            "0.00456393, 0.00413909, 0.00395486, 0.00390231, 0.00427657", \
            "0.00530998, 0.00436078, 0.00387058, 0.00405391, 0.00435745" \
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
            "0.0846427, 0.154597, 0.269258, 0.586616, 0.917303", \
            "0.14312, 0.213342, 0.328103, 0.645608, 0.976179", \
            "0.22887, 0.308018, 0.423462, 0.741103, 1.07137", \
            "0.27786, 0.371763, 0.488965, 0.806649, 1.13689", \
            "0.305635, 0.427559, 0.55406, 0.872736, 1.20342" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.021461, 0.106474, 0.270857, 0.73267, 1.212", \
            "0.0223694, 0.106464, 0.270886, 0.733277, 1.21224", \
            "0.0320962, 0.111168, 0.271762, 0.732423, 1.21171", \
            "0.0454655, 0.122601, 0.275454, 0.733663, 1.21281", \
            "0.0675463, 0.153787, 0.289294, 0.737249, 1.21475" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.094542, 0.159734, 0.258812, 0.529251, 0.809427", \
            "0.162208, 0.227106, 0.326098, 0.596521, 0.876696", \
            "0.303313, 0.378672, 0.478212, 0.748036, 1.03066", \
            "0.418483, 0.506634, 0.607749, 0.877451, 1.1615", \
            "0.58234, 0.68821, 0.794195, 1.07112, 1.35115" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0232466, 0.0904227, 0.218584, 0.581382, 0.965074", \
            "0.0231537, 0.0900742, 0.218295, 0.581296, 0.965199", \
            "0.0380697, 0.0970057, 0.219987, 0.585683, 0.964794", \
            "0.0514673, 0.107882, 0.224369, 0.588071, 0.965866", \
            "0.0699312, 0.127624, 0.234209, 0.595227, 0.97181" \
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
            "0.0705117, 0.140387, 0.255027, 0.572357, 0.903062", \
            "0.133931, 0.204617, 0.319352, 0.636847, 0.967546", \
            "0.224868, 0.310686, 0.425415, 0.742795, 1.07315", \
            "0.265686, 0.372263, 0.488342, 0.804622, 1.13485", \
            "0.25075, 0.391093, 0.518341, 0.832312, 1.16129" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0214196, 0.106465, 0.270861, 0.732738, 1.21203", \
            "0.0246799, 0.10672, 0.271029, 0.732584, 1.21196", \
            "0.0442919, 0.114999, 0.272631, 0.733655, 1.21225", \
            "0.0641222, 0.133041, 0.278058, 0.734287, 1.21319", \
            "0.0962064, 0.174923, 0.297038, 0.736704, 1.21472" \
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
            "0.0711468, 0.141052, 0.255735, 0.573152, 0.903722", \
            "0.134487, 0.205174, 0.319961, 0.637512, 0.96818", \
            "0.225573, 0.311355, 0.426255, 0.743702, 1.07391", \
            "0.266559, 0.372983, 0.489114, 0.805626, 1.13579", \
            "0.251827, 0.392053, 0.519314, 0.833284, 1.16274" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0214038, 0.106372, 0.270881, 0.733267, 1.21226", \
            "0.0245584, 0.106635, 0.270576, 0.733138, 1.21221", \
            "0.0439833, 0.114883, 0.272603, 0.733364, 1.21185", \
            "0.0635587, 0.132385, 0.277648, 0.733641, 1.21262", \
            "0.0957017, 0.173891, 0.296463, 0.737754, 1.21545" \
          );
        }
      }
      internal_power () {
        related_pin : "PC";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00304237, 0.00321014, 0.00292012, 0.00299125, 0.00330336", \
            "0.00282201, 0.00293241, 0.00266663, 0.00276514, 0.00308252", \
            "0.00307519, 0.00309158, 0.00284318, 0.00293098, 0.0032645", \
            "0.00380614, 0.00364971, 0.00347158, 0.00348152, 0.00382238", \
            "0.00604253, 0.00559072, 0.00523564, 0.00543616, 0.00574539" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0132603, 0.0135927, 0.013675, 0.0137131, 0.0137218", \
            "0.0131724, 0.0134223, 0.0135341, 0.0135999, 0.0136176", \
            "0.0139031, 0.0138914, 0.0139914, 0.0140885, 0.0141225", \
            "0.0151706, 0.0149051, 0.0149538, 0.0150442, 0.015084", \
            "0.0179549, 0.0173051, 0.0172577, 0.0173077, 0.0173457" \
          );
        }
      }
      internal_power () {
        related_pin : "A_F";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00394111, 0.00412172, 0.00384158, 0.00390353, 0.00421661", \
            "0.00393679, 0.00397792, 0.00375481, 0.00387198, 0.00419417", \
            "0.00417159, 0.00395724, 0.00366676, 0.00380218, 0.00414712", \
            "0.0045815, 0.00403336, 0.00379398, 0.00373171, 0.00409779", \
            "0.00549022, 0.00435881, 0.00377917, 0.0039075, 0.00423083" \
          );
        }
      }
      internal_power () {
        related_pin : "B_F";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00394921, 0.0041266, 0.00386089, 0.00392887, 0.00424139", \
            "0.00394716, 0.00401016, 0.00376909, 0.00389343, 0.00421676", \
            "0.00418011, 0.00396074, 0.00364431, 0.00382762, 0.00417043", \
            "0.00458592, 0.00404487, 0.00378766, 0.00375838, 0.00411825", \
            "0.00548591, 0.00435855, 0.00379981, 0.00392408, 0.00424995" \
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
