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
    cell_leakage_power : 353528;
    leakage_power () {
      when : "!PC&!A_T&!A_F&!B_T&!B_F";
      value : 160.236;
    }
    leakage_power () {
      when : "!PC&!A_T&!A_F&!B_T&B_F";
      value : 184.742;
    }
    leakage_power () {
      when : "!PC&!A_T&!A_F&B_T&!B_F";
      value : 156.321;
    }
    leakage_power () {
      when : "!PC&!A_T&A_F&!B_T&!B_F";
      value : 184.742;
    }
    leakage_power () {
      when : "!PC&!A_T&A_F&!B_T&B_F";
      value : 184.683;
    }
    leakage_power () {
      when : "!PC&!A_T&A_F&B_T&!B_F";
      value : 184.734;
    }
    leakage_power () {
      when : "!PC&A_T&!A_F&!B_T&!B_F";
      value : 160.608;
    }
    leakage_power () {
      when : "!PC&A_T&!A_F&!B_T&B_F";
      value : 184.648;
    }
    leakage_power () {
      when : "!PC&A_T&!A_F&B_T&!B_F";
      value : 184.028;
    }
    leakage_power () {
      when : "PC&!A_T&!A_F&!B_T&!B_F";
      value : 1.5829e+06;
    }
    leakage_power () {
      when : "PC&!A_T&!A_F&!B_T&B_F";
      value : 475.415;
    }
    leakage_power () {
      when : "PC&!A_T&!A_F&B_T&!B_F";
      value : 1.59022e+06;
    }
    leakage_power () {
      when : "PC&!A_T&A_F&!B_T&!B_F";
      value : 475.413;
    }
    leakage_power () {
      when : "PC&!A_T&A_F&!B_T&B_F";
      value : 475.414;
    }
    leakage_power () {
      when : "PC&!A_T&A_F&B_T&!B_F";
      value : 7841.21;
    }
    leakage_power () {
      when : "PC&A_T&!A_F&!B_T&!B_F";
      value : 1.58971e+06;
    }
    leakage_power () {
      when : "PC&A_T&!A_F&!B_T&B_F";
      value : 7331.33;
    }
    leakage_power () {
      when : "PC&A_T&!A_F&B_T&!B_F";
      value : 1.58249e+06;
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
      capacitance : 0.0044091;
      min_pulse_width_low : 3.249;
      internal_power () {
        rise_power (energy_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ("-0.00140465, -0.00163636, -0.00164173, -0.00163844, -0.00165569");
        }
        fall_power (energy_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ("0.00173776, 0.00185903, 0.00184516, 0.00183519, 0.00184432");
        }
      }
    }
    pin (A_T) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00180799;
    }
    pin (A_F) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0017826;
    }
    pin (B_T) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00206881;
    }
    pin (B_F) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00249232;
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
            "0.0938923, 0.163045, 0.267303, 0.554689, 0.853775", \
            "0.140257, 0.209784, 0.314064, 0.601336, 0.900606", \
            "0.191042, 0.26492, 0.370225, 0.658254, 0.957182", \
            "0.205697, 0.288595, 0.395754, 0.684068, 0.983505", \
            "0.169388, 0.275896, 0.391369, 0.683732, 0.984071" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0235901, 0.0990174, 0.246439, 0.664032, 1.09868", \
            "0.0241655, 0.0992217, 0.246428, 0.664662, 1.09779", \
            "0.0278471, 0.101954, 0.247808, 0.664416, 1.09909", \
            "0.0355235, 0.108591, 0.250038, 0.664606, 1.09873", \
            "0.0528385, 0.129772, 0.263562, 0.672416, 1.10228" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.104183, 0.214259, 0.392967, 0.879555, 1.38787", \
            "0.172025, 0.28043, 0.458945, 0.945572, 1.45369", \
            "0.327454, 0.440955, 0.618862, 1.11005, 1.61262", \
            "0.464933, 0.5867, 0.764537, 1.25515, 1.75742", \
            "0.671705, 0.807856, 0.987641, 1.47792, 1.98026" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0298846, 0.156407, 0.391197, 1.05296, 1.7387", \
            "0.028999, 0.155667, 0.390703, 1.05248, 1.73828", \
            "0.0410066, 0.15765, 0.390912, 1.05189, 1.73707", \
            "0.0525741, 0.162346, 0.393209, 1.05218, 1.73646", \
            "0.0679317, 0.173661, 0.403985, 1.05335, 1.73204" \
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
            "0.0864903, 0.155716, 0.259961, 0.547405, 0.846309", \
            "0.145845, 0.215709, 0.320066, 0.607559, 0.906456", \
            "0.234729, 0.321513, 0.427089, 0.714789, 1.01381", \
            "0.270728, 0.379841, 0.488244, 0.775289, 1.07457", \
            "0.244885, 0.389928, 0.512316, 0.797695, 1.09579" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0235305, 0.0991037, 0.246447, 0.663133, 1.09898", \
            "0.0256221, 0.0993821, 0.246468, 0.663046, 1.099", \
            "0.0453049, 0.109568, 0.249751, 0.66539, 1.09851", \
            "0.0652202, 0.128772, 0.255998, 0.666071, 1.10049", \
            "0.0979508, 0.171176, 0.277777, 0.669189, 1.10301" \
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
            "0.0874317, 0.156643, 0.260898, 0.548282, 0.84747", \
            "0.143504, 0.213261, 0.31758, 0.605005, 0.904207", \
            "0.236167, 0.319477, 0.425075, 0.7124, 1.01141", \
            "0.2843, 0.386564, 0.494944, 0.781861, 1.08074", \
            "0.282498, 0.417906, 0.537727, 0.823973, 1.12243" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0235678, 0.0990929, 0.246454, 0.664375, 1.09835", \
            "0.0250758, 0.099313, 0.246493, 0.664382, 1.09833", \
            "0.0399045, 0.107564, 0.248412, 0.664689, 1.09849", \
            "0.0571869, 0.122715, 0.254342, 0.664724, 1.09984", \
            "0.0856337, 0.158495, 0.272341, 0.669302, 1.10016" \
          );
        }
      }
      internal_power () {
        related_pin : "PC";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00308428, 0.00316452, 0.00287092, 0.00276417, 0.00316004", \
            "0.00286842, 0.00291891, 0.00267235, 0.00254391, 0.0029458", \
            "0.00330147, 0.0033527, 0.00315907, 0.00296748, 0.00338025", \
            "0.00429594, 0.00427839, 0.00407085, 0.00399905, 0.00427053", \
            "0.00690754, 0.00675381, 0.00650251, 0.00645261, 0.00693873" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0151865, 0.0155174, 0.0156069, 0.0156474, 0.0156588", \
            "0.0149065, 0.0151602, 0.0152752, 0.0153435, 0.0153636", \
            "0.0155184, 0.0155908, 0.0157038, 0.0158075, 0.0158452", \
            "0.0166403, 0.0165729, 0.0166509, 0.0167568, 0.016802", \
            "0.0194389, 0.0191646, 0.0191827, 0.0192683, 0.0193158" \
          );
        }
      }
      internal_power () {
        related_pin : "A_T";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0037091, 0.00379279, 0.00351018, 0.00341525, 0.00381173", \
            "0.00369663, 0.00372176, 0.00347448, 0.00339894, 0.00379902", \
            "0.0038618, 0.00374516, 0.00348572, 0.00337542, 0.00379329", \
            "0.00416081, 0.00378219, 0.0035389, 0.00337966, 0.00374166", \
            "0.00481679, 0.00399222, 0.00354638, 0.003466, 0.00392584" \
          );
        }
      }
      internal_power () {
        related_pin : "B_T";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0037761, 0.00387225, 0.00359997, 0.00349181, 0.00388895", \
            "0.00376476, 0.00381131, 0.00357114, 0.00347733, 0.00387817", \
            "0.00387625, 0.00381824, 0.00355123, 0.00345694, 0.0038734", \
            "0.0041023, 0.0038357, 0.00364142, 0.00344023, 0.0038348", \
            "0.00463514, 0.00397664, 0.00358042, 0.00355627, 0.0040121" \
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
            "0.0668778, 0.129025, 0.23253, 0.519748, 0.818668", \
            "0.115095, 0.178082, 0.281675, 0.568967, 0.867842", \
            "0.168076, 0.237427, 0.34157, 0.629062, 0.928312", \
            "0.180244, 0.262644, 0.368321, 0.656022, 0.955383", \
            "0.137534, 0.247763, 0.362061, 0.6526, 0.952103" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0178028, 0.0950526, 0.243759, 0.662719, 1.09693", \
            "0.0188467, 0.0952591, 0.244055, 0.662683, 1.09705", \
            "0.0253283, 0.0981267, 0.245399, 0.663487, 1.09699", \
            "0.0366025, 0.107394, 0.247691, 0.663821, 1.09769", \
            "0.056363, 0.136495, 0.260276, 0.668243, 1.10101" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.113173, 0.219132, 0.395202, 0.880161, 1.38913", \
            "0.180158, 0.285619, 0.461758, 0.9465, 1.45572", \
            "0.337693, 0.448778, 0.624898, 1.11586, 1.61843", \
            "0.475781, 0.595256, 0.771181, 1.26201, 1.7643", \
            "0.687034, 0.820365, 0.999168, 1.4903, 1.99268" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0292724, 0.153961, 0.388814, 1.05181, 1.73886", \
            "0.0287552, 0.153576, 0.388701, 1.05166, 1.73869", \
            "0.0404799, 0.155578, 0.388912, 1.0515, 1.73812", \
            "0.0517722, 0.160985, 0.391194, 1.05221, 1.73741", \
            "0.0669246, 0.171599, 0.403234, 1.05365, 1.73258" \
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
            "0.0603231, 0.122436, 0.225937, 0.513151, 0.812081", \
            "0.123284, 0.18735, 0.29088, 0.578129, 0.877186", \
            "0.206996, 0.289196, 0.392984, 0.679795, 0.978768", \
            "0.24024, 0.346111, 0.452446, 0.738465, 1.03718", \
            "0.212477, 0.356056, 0.476669, 0.761291, 1.05886" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0177675, 0.0946579, 0.243597, 0.661938, 1.09697", \
            "0.0220967, 0.0954308, 0.243872, 0.662346, 1.09681", \
            "0.0418934, 0.104298, 0.245648, 0.663421, 1.09646", \
            "0.0616134, 0.123676, 0.25186, 0.662833, 1.09785", \
            "0.0939793, 0.167067, 0.273216, 0.665534, 1.09992" \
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
            "0.0605671, 0.122673, 0.22618, 0.513415, 0.812441", \
            "0.123351, 0.187497, 0.29103, 0.578285, 0.877362", \
            "0.206529, 0.288914, 0.392774, 0.679753, 0.978647", \
            "0.239598, 0.345562, 0.451923, 0.737971, 1.03685", \
            "0.21123, 0.35504, 0.475745, 0.760383, 1.05802" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.017756, 0.0950557, 0.243746, 0.662742, 1.09677", \
            "0.0221136, 0.0954304, 0.244009, 0.662611, 1.09659", \
            "0.0418893, 0.104412, 0.245823, 0.663461, 1.09644", \
            "0.0616276, 0.123607, 0.251881, 0.662898, 1.09699", \
            "0.0936952, 0.166803, 0.273077, 0.665634, 1.10005" \
          );
        }
      }
      internal_power () {
        related_pin : "PC";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00296321, 0.00306218, 0.00272013, 0.00260761, 0.00300844", \
            "0.00274181, 0.00280767, 0.00250644, 0.00239973, 0.00280437", \
            "0.00318962, 0.00322312, 0.0030941, 0.00283582, 0.00325718", \
            "0.00423515, 0.00421203, 0.00400548, 0.00397812, 0.004193", \
            "0.00704266, 0.00687931, 0.0065566, 0.00654858, 0.00704005" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0145119, 0.0148384, 0.014931, 0.0149719, 0.0149832", \
            "0.0142795, 0.0145334, 0.0146482, 0.0147149, 0.0147344", \
            "0.0150252, 0.015104, 0.0152195, 0.0153213, 0.0153577", \
            "0.0163476, 0.0162846, 0.0163661, 0.0164717, 0.0165158", \
            "0.0194674, 0.0191993, 0.0192204, 0.0193093, 0.0193568" \
          );
        }
      }
      internal_power () {
        related_pin : "A_F";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00366395, 0.00375185, 0.00344584, 0.00331576, 0.00371838", \
            "0.00362685, 0.00368454, 0.00341099, 0.00329567, 0.00370358", \
            "0.00376486, 0.00362614, 0.0034168, 0.00326554, 0.00368809", \
            "0.0040469, 0.00368825, 0.00344548, 0.00329924, 0.00364228", \
            "0.00468727, 0.00392334, 0.00344008, 0.00336391, 0.00384393" \
          );
        }
      }
      internal_power () {
        related_pin : "B_F";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0037039, 0.00381578, 0.00346478, 0.00337133, 0.00377043", \
            "0.00366728, 0.00372701, 0.00346563, 0.00334574, 0.00375473", \
            "0.00380745, 0.00365584, 0.00345346, 0.00331318, 0.00373715", \
            "0.00409135, 0.00373315, 0.00349042, 0.00335754, 0.00368229", \
            "0.004731, 0.00396784, 0.00348528, 0.00341065, 0.00389219" \
          );
        }
      }
    }
  }
  cell (dr_xor2) {
    area : 68.9472;
    cell_leakage_power : 364423;
    leakage_power () {
      when : "!PC&!A_T&!A_F&!B_T&!B_F";
      value : 158.679;
    }
    leakage_power () {
      when : "!PC&!A_T&!A_F&!B_T&B_F";
      value : 154.923;
    }
    leakage_power () {
      when : "!PC&!A_T&!A_F&B_T&!B_F";
      value : 154.923;
    }
    leakage_power () {
      when : "!PC&!A_T&A_F&!B_T&!B_F";
      value : 160.377;
    }
    leakage_power () {
      when : "!PC&!A_T&A_F&!B_T&B_F";
      value : 184.466;
    }
    leakage_power () {
      when : "!PC&!A_T&A_F&B_T&!B_F";
      value : 184.466;
    }
    leakage_power () {
      when : "!PC&A_T&!A_F&!B_T&!B_F";
      value : 160.377;
    }
    leakage_power () {
      when : "!PC&A_T&!A_F&!B_T&B_F";
      value : 184.466;
    }
    leakage_power () {
      when : "!PC&A_T&!A_F&B_T&!B_F";
      value : 184.466;
    }
    leakage_power () {
      when : "PC&!A_T&!A_F&!B_T&!B_F";
      value : 1955.23;
    }
    leakage_power () {
      when : "PC&!A_T&!A_F&!B_T&B_F";
      value : 65209.9;
    }
    leakage_power () {
      when : "PC&!A_T&!A_F&B_T&!B_F";
      value : 65212.7;
    }
    leakage_power () {
      when : "PC&!A_T&A_F&!B_T&!B_F";
      value : 64086.4;
    }
    leakage_power () {
      when : "PC&!A_T&A_F&!B_T&B_F";
      value : 1.57433e+06;
    }
    leakage_power () {
      when : "PC&!A_T&A_F&B_T&!B_F";
      value : 1.57444e+06;
    }
    leakage_power () {
      when : "PC&A_T&!A_F&!B_T&!B_F";
      value : 64084.8;
    }
    leakage_power () {
      when : "PC&A_T&!A_F&!B_T&B_F";
      value : 1.57442e+06;
    }
    leakage_power () {
      when : "PC&A_T&!A_F&B_T&!B_F";
      value : 1.57434e+06;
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
      capacitance : 0.00435387;
      min_pulse_width_low : 3.413;
      internal_power () {
        rise_power (energy_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ("-0.00134007, -0.0015955, -0.00163866, -0.00162659, -0.00163535");
        }
        fall_power (energy_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ("0.00174005, 0.00184892, 0.00185925, 0.00183815, 0.00184072");
        }
      }
    }
    pin (A_T) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00368828;
    }
    pin (A_F) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00308323;
    }
    pin (B_T) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00394092;
    }
    pin (B_F) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00454829;
    }
    pin (X_T) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "(PC&(A_T&B_F|A_F&B_T))";
      max_capacitance : 0.3;
      timing () {
        related_pin : "PC";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.115474, 0.19366, 0.299597, 0.587314, 0.886263", \
            "0.169507, 0.247642, 0.353689, 0.641372, 0.940366", \
            "0.243416, 0.325367, 0.432472, 0.720725, 1.01983", \
            "0.28215, 0.370768, 0.479745, 0.768414, 1.06774", \
            "0.282722, 0.390146, 0.506797, 0.798391, 1.09844" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0289503, 0.103776, 0.248014, 0.664595, 1.09909", \
            "0.029162, 0.103889, 0.247962, 0.663888, 1.09906", \
            "0.0320831, 0.106758, 0.249197, 0.665204, 1.09848", \
            "0.0372667, 0.111868, 0.251917, 0.664489, 1.09873", \
            "0.0504968, 0.128793, 0.263184, 0.670665, 1.1017" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.12864, 0.245694, 0.426637, 0.915981, 1.42732", \
            "0.196929, 0.312252, 0.492706, 0.982592, 1.49282", \
            "0.373633, 0.494566, 0.673502, 1.16874, 1.67132", \
            "0.532251, 0.664867, 0.844242, 1.33766, 1.84001", \
            "0.769489, 0.920045, 1.11278, 1.59555, 2.09798" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0348073, 0.159507, 0.394751, 1.05862, 1.74247", \
            "0.0337945, 0.158681, 0.39405, 1.05777, 1.74223", \
            "0.0447485, 0.159684, 0.392378, 1.05567, 1.74065", \
            "0.0566224, 0.167669, 0.400736, 1.05462, 1.73258", \
            "0.072581, 0.184068, 0.408801, 1.04642, 1.73245" \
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
            "0.111013, 0.189285, 0.295231, 0.582935, 0.88193", \
            "0.171603, 0.249927, 0.35597, 0.643741, 0.942715", \
            "0.284662, 0.381783, 0.490523, 0.778658, 1.07766", \
            "0.346214, 0.468602, 0.583003, 0.871391, 1.17083", \
            "0.363754, 0.52549, 0.65851, 0.94785, 1.24667" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0288663, 0.103734, 0.24804, 0.663446, 1.09906", \
            "0.0293275, 0.103914, 0.24808, 0.663263, 1.0991", \
            "0.0482357, 0.115782, 0.252137, 0.66502, 1.09885", \
            "0.0675713, 0.137437, 0.261109, 0.666024, 1.10088", \
            "0.0984247, 0.181625, 0.287556, 0.672107, 1.1026" \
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
            "0.111098, 0.189243, 0.295214, 0.582881, 0.881967", \
            "0.171721, 0.249988, 0.355987, 0.643741, 0.94264", \
            "0.285127, 0.382147, 0.490839, 0.778899, 1.07785", \
            "0.346966, 0.469204, 0.583552, 0.871899, 1.17123", \
            "0.365054, 0.526586, 0.659411, 0.948796, 1.24751" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0289745, 0.103812, 0.247544, 0.664752, 1.09816", \
            "0.0293032, 0.10388, 0.248022, 0.662874, 1.0991", \
            "0.0481835, 0.11571, 0.25201, 0.664719, 1.09893", \
            "0.0675807, 0.137307, 0.26102, 0.666388, 1.10018", \
            "0.0983482, 0.181653, 0.28751, 0.671618, 1.10278" \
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
            "0.114161, 0.192282, 0.298189, 0.585861, 0.884665", \
            "0.17166, 0.249835, 0.355784, 0.643491, 0.942372", \
            "0.285164, 0.377317, 0.485576, 0.773371, 1.07239", \
            "0.359476, 0.471521, 0.58449, 0.872663, 1.17174", \
            "0.40279, 0.550014, 0.677232, 0.966559, 1.26545" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0289196, 0.103722, 0.247769, 0.663044, 1.09903", \
            "0.0291687, 0.103795, 0.247826, 0.662775, 1.09903", \
            "0.0424614, 0.112611, 0.250637, 0.664669, 1.09855", \
            "0.0588836, 0.128934, 0.258157, 0.665665, 1.09958", \
            "0.0851125, 0.16527, 0.278772, 0.670551, 1.10082" \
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
            "0.114905, 0.193028, 0.298943, 0.586614, 0.885437", \
            "0.172217, 0.250405, 0.356375, 0.64397, 0.943148", \
            "0.285229, 0.377423, 0.485775, 0.773624, 1.07278", \
            "0.359053, 0.471297, 0.584356, 0.87263, 1.17187", \
            "0.401599, 0.549071, 0.676414, 0.965873, 1.26478" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0289238, 0.103732, 0.247757, 0.663184, 1.09901", \
            "0.0292441, 0.103684, 0.247967, 0.664272, 1.09855", \
            "0.042679, 0.112904, 0.251231, 0.66514, 1.09795", \
            "0.0589998, 0.12936, 0.258477, 0.665104, 1.10016", \
            "0.0853495, 0.16555, 0.27903, 0.67056, 1.10138" \
          );
        }
      }
      internal_power () {
        related_pin : "PC";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00353722, 0.00358484, 0.00327331, 0.00321639, 0.00361417", \
            "0.00323141, 0.00325156, 0.00297583, 0.00289805, 0.00330143", \
            "0.00377678, 0.00380421, 0.00349899, 0.00341209, 0.00382358", \
            "0.00483853, 0.00478239, 0.00459099, 0.00442363, 0.00478265", \
            "0.00730045, 0.00717406, 0.00684393, 0.00685975, 0.00731801" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0218304, 0.0221116, 0.0222202, 0.022273, 0.0222877", \
            "0.0215363, 0.0217656, 0.0218852, 0.0219584, 0.0219801", \
            "0.0219904, 0.0220117, 0.0221148, 0.0222201, 0.0222599", \
            "0.0229909, 0.0228551, 0.022909, 0.0230093, 0.0230559", \
            "0.0255228, 0.0251422, 0.025126, 0.0251952, 0.0252413" \
          );
        }
      }
      internal_power () {
        related_pin : "A_T";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00376465, 0.00381995, 0.0035332, 0.00344733, 0.00384613", \
            "0.00377187, 0.00377401, 0.00350597, 0.00343771, 0.00384011", \
            "0.00397319, 0.00384312, 0.00345462, 0.00341519, 0.00382794", \
            "0.0042948, 0.00388582, 0.00361878, 0.0033623, 0.00379159", \
            "0.00496014, 0.00411834, 0.00363686, 0.00352825, 0.00393401" \
          );
        }
      }
      internal_power () {
        related_pin : "A_F";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00341681, 0.00347243, 0.00313141, 0.00309338, 0.00348714", \
            "0.00341954, 0.00342109, 0.00314708, 0.00307919, 0.00348088", \
            "0.00362233, 0.00349258, 0.00310427, 0.00305926, 0.00347079", \
            "0.00394452, 0.00353592, 0.00326783, 0.00300662, 0.00343633", \
            "0.00461029, 0.00376005, 0.00329348, 0.00319565, 0.00359072" \
          );
        }
      }
      internal_power () {
        related_pin : "B_T";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00372083, 0.0037836, 0.00348944, 0.00341382, 0.00381583", \
            "0.00372367, 0.0037514, 0.00347717, 0.00340835, 0.00381219", \
            "0.00385543, 0.00380236, 0.00341636, 0.00339268, 0.00380428", \
            "0.0041012, 0.00380507, 0.00358447, 0.00333265, 0.00377667", \
            "0.0046369, 0.00399081, 0.00356526, 0.00351556, 0.00390925" \
          );
        }
      }
      internal_power () {
        related_pin : "B_F";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00371889, 0.00378125, 0.00348495, 0.00341089, 0.00381303", \
            "0.00372192, 0.00374529, 0.00349079, 0.00340563, 0.00380754", \
            "0.0038561, 0.00379462, 0.00342853, 0.00338084, 0.00379336", \
            "0.00409845, 0.00380807, 0.00357722, 0.00333127, 0.00377546", \
            "0.0046407, 0.00398675, 0.00356915, 0.0035176, 0.00391126" \
          );
        }
      }
    }
    pin (X_F) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "(PC&(A_T&B_T|A_F&B_F))";
      max_capacitance : 0.3;
      timing () {
        related_pin : "PC";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.123371, 0.20198, 0.308077, 0.595345, 0.894277", \
            "0.176827, 0.255378, 0.361498, 0.648834, 0.947694", \
            "0.247888, 0.330244, 0.437412, 0.725235, 1.0242", \
            "0.283652, 0.372763, 0.481854, 0.770026, 1.06917", \
            "0.279133, 0.387898, 0.505058, 0.796227, 1.09584" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0289461, 0.104383, 0.247705, 0.664623, 1.09826", \
            "0.0290364, 0.104411, 0.247929, 0.663991, 1.09855", \
            "0.0318793, 0.107279, 0.249153, 0.66505, 1.09795", \
            "0.0370264, 0.112427, 0.252176, 0.664677, 1.09935", \
            "0.0505374, 0.130034, 0.263845, 0.670094, 1.10176" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.132719, 0.249734, 0.430498, 0.919547, 1.43042", \
            "0.200479, 0.316029, 0.496397, 0.986154, 1.49581", \
            "0.379534, 0.499928, 0.678804, 1.17351, 1.67602", \
            "0.539205, 0.671273, 0.850494, 1.34326, 1.84558", \
            "0.775769, 0.925768, 1.11755, 1.60004, 2.1024" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0351375, 0.15965, 0.394425, 1.05787, 1.74201", \
            "0.034124, 0.158694, 0.393849, 1.05723, 1.74103", \
            "0.0442782, 0.15965, 0.392353, 1.05509, 1.74001", \
            "0.0560907, 0.167204, 0.400136, 1.05382, 1.73216", \
            "0.072114, 0.183896, 0.407509, 1.04577, 1.73224" \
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
            "0.10762, 0.186292, 0.292551, 0.58016, 0.879142", \
            "0.169074, 0.247728, 0.354068, 0.641662, 0.940762", \
            "0.283009, 0.380051, 0.488906, 0.776815, 1.07592", \
            "0.344975, 0.467348, 0.581828, 0.870093, 1.16942", \
            "0.363251, 0.525018, 0.658051, 0.947479, 1.24616" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0289336, 0.10434, 0.247558, 0.663905, 1.09882", \
            "0.0293498, 0.104405, 0.247916, 0.664236, 1.09862", \
            "0.0482255, 0.115948, 0.252373, 0.665138, 1.09849", \
            "0.0679092, 0.137449, 0.261088, 0.666036, 1.10062", \
            "0.0986578, 0.181994, 0.287839, 0.671813, 1.10245" \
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
            "0.107514, 0.18622, 0.292467, 0.580095, 0.879042", \
            "0.168953, 0.24769, 0.353975, 0.641634, 0.940722", \
            "0.283021, 0.380076, 0.488973, 0.776888, 1.07596", \
            "0.345082, 0.467416, 0.581901, 0.870222, 1.16945", \
            "0.36335, 0.525192, 0.658227, 0.947655, 1.24634" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0289304, 0.104391, 0.247675, 0.663816, 1.09886", \
            "0.0293301, 0.104368, 0.248302, 0.663933, 1.09879", \
            "0.0482193, 0.115845, 0.252347, 0.665496, 1.09772", \
            "0.0678984, 0.137449, 0.261116, 0.665514, 1.10027", \
            "0.0985886, 0.182117, 0.287781, 0.671847, 1.10238" \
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
            "0.125286, 0.203944, 0.310088, 0.597417, 0.896326", \
            "0.189116, 0.267743, 0.373918, 0.66125, 0.960207", \
            "0.314311, 0.405406, 0.513837, 0.801404, 1.10025", \
            "0.40072, 0.51165, 0.625428, 0.913569, 1.21247", \
            "0.463906, 0.609885, 0.739133, 1.02926, 1.32813" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0289338, 0.104233, 0.247529, 0.663669, 1.09836", \
            "0.0290035, 0.104243, 0.24762, 0.663826, 1.09825", \
            "0.0402565, 0.11242, 0.250658, 0.663987, 1.09831", \
            "0.055124, 0.128917, 0.258459, 0.665954, 1.09918", \
            "0.0798238, 0.164368, 0.280105, 0.670564, 1.10026" \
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
            "0.126073, 0.204758, 0.310868, 0.59825, 0.897215", \
            "0.189559, 0.268184, 0.374348, 0.661722, 0.960574", \
            "0.314306, 0.405546, 0.514096, 0.801596, 1.10062", \
            "0.400132, 0.511392, 0.625245, 0.913571, 1.21255", \
            "0.463044, 0.609051, 0.73845, 1.02862, 1.32755" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0289188, 0.104277, 0.247413, 0.664339, 1.09759", \
            "0.0290167, 0.1043, 0.247266, 0.663489, 1.09843", \
            "0.0403386, 0.112582, 0.251167, 0.66437, 1.098", \
            "0.0550451, 0.129053, 0.25818, 0.666849, 1.09866", \
            "0.080117, 0.164588, 0.280158, 0.67082, 1.10076" \
          );
        }
      }
      internal_power () {
        related_pin : "PC";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00372726, 0.00377259, 0.00347673, 0.00340186, 0.00380167", \
            "0.00351446, 0.00354192, 0.00325038, 0.00318312, 0.00358527", \
            "0.00390958, 0.00395322, 0.00363532, 0.00355329, 0.00396278", \
            "0.00480598, 0.00477848, 0.00456802, 0.00439792, 0.00477096", \
            "0.00706514, 0.00694742, 0.00662996, 0.0066309, 0.00708753" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0213058, 0.0215778, 0.0216891, 0.0217446, 0.0217602", \
            "0.0209706, 0.0211979, 0.0213171, 0.0213911, 0.0214132", \
            "0.0214431, 0.0214668, 0.0215703, 0.0216761, 0.0217163", \
            "0.0224221, 0.0222906, 0.0223454, 0.0224463, 0.022493", \
            "0.0249499, 0.0245719, 0.0245564, 0.0246262, 0.0246725" \
          );
        }
      }
      internal_power () {
        related_pin : "A_T";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00362253, 0.00368797, 0.0034042, 0.00330245, 0.00370425", \
            "0.00362616, 0.00363605, 0.00339579, 0.00328948, 0.00369539", \
            "0.00383192, 0.00370567, 0.00333517, 0.00327316, 0.00368624", \
            "0.00416109, 0.00374561, 0.00348781, 0.00320992, 0.00364634", \
            "0.0048345, 0.00397641, 0.00350694, 0.00340248, 0.00378515" \
          );
        }
      }
      internal_power () {
        related_pin : "A_F";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00346102, 0.00352184, 0.00322444, 0.00312954, 0.00353005", \
            "0.00346129, 0.00347119, 0.00320582, 0.00312325, 0.00352329", \
            "0.00366448, 0.00352959, 0.00313421, 0.00310213, 0.00351147", \
            "0.00399403, 0.00357894, 0.00331197, 0.00305259, 0.00347633", \
            "0.00466619, 0.00382622, 0.00334017, 0.00323872, 0.00363176" \
          );
        }
      }
      internal_power () {
        related_pin : "B_T";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00396514, 0.00402663, 0.00377113, 0.00365582, 0.00406002", \
            "0.00396671, 0.00400714, 0.0037611, 0.00365179, 0.00405783", \
            "0.00406641, 0.0040704, 0.0036714, 0.00365047, 0.00405782", \
            "0.00426864, 0.00406928, 0.00387732, 0.00359489, 0.00405455", \
            "0.00473756, 0.00418516, 0.00383354, 0.00380289, 0.00413493" \
          );
        }
      }
      internal_power () {
        related_pin : "B_F";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00417589, 0.00424046, 0.00390764, 0.00387552, 0.0042713", \
            "0.00417616, 0.00422048, 0.00395207, 0.00386316, 0.00426864", \
            "0.00427746, 0.00428398, 0.00393265, 0.00385631, 0.00426627", \
            "0.00448111, 0.00427107, 0.00410205, 0.00380469, 0.00426205", \
            "0.00494954, 0.00439344, 0.0040376, 0.00401866, 0.0043628" \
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
