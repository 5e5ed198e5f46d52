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
    cell_leakage_power : 15336.2;
    leakage_power () {
      when : "!PC&!A_T&!A_F&!B_T&!B_F";
      value : 1096.07;
    }
    leakage_power () {
      when : "!PC&!A_T&!A_F&!B_T&B_F";
      value : 1252.95;
    }
    leakage_power () {
      when : "!PC&!A_T&!A_F&B_T&!B_F";
      value : 1100.04;
    }
    leakage_power () {
      when : "!PC&!A_T&A_F&!B_T&!B_F";
      value : 1252.95;
    }
    leakage_power () {
      when : "!PC&!A_T&A_F&!B_T&B_F";
      value : 1256.28;
    }
    leakage_power () {
      when : "!PC&!A_T&A_F&B_T&!B_F";
      value : 1253.15;
    }
    leakage_power () {
      when : "!PC&A_T&!A_F&!B_T&!B_F";
      value : 1100.74;
    }
    leakage_power () {
      when : "!PC&A_T&!A_F&!B_T&B_F";
      value : 1253.21;
    }
    leakage_power () {
      when : "!PC&A_T&!A_F&B_T&!B_F";
      value : 1248.14;
    }
    leakage_power () {
      when : "PC&!A_T&!A_F&!B_T&!B_F";
      value : 64726.9;
    }
    leakage_power () {
      when : "PC&!A_T&!A_F&!B_T&B_F";
      value : 886.82;
    }
    leakage_power () {
      when : "PC&!A_T&!A_F&B_T&!B_F";
      value : 65352.1;
    }
    leakage_power () {
      when : "PC&!A_T&A_F&!B_T&!B_F";
      value : 886.82;
    }
    leakage_power () {
      when : "PC&!A_T&A_F&!B_T&B_F";
      value : 886.82;
    }
    leakage_power () {
      when : "PC&!A_T&A_F&B_T&!B_F";
      value : 1512.47;
    }
    leakage_power () {
      when : "PC&A_T&!A_F&!B_T&!B_F";
      value : 65230;
    }
    leakage_power () {
      when : "PC&A_T&!A_F&!B_T&B_F";
      value : 1390.18;
    }
    leakage_power () {
      when : "PC&A_T&!A_F&B_T&!B_F";
      value : 64366;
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
      capacitance : 0.00422587;
      min_pulse_width_low : 5.472;
      internal_power () {
        rise_power (energy_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ("-0.00106901, -0.0012428, -0.00129277, -0.00128101, -0.00127214");
        }
        fall_power (energy_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ("0.00136334, 0.00143774, 0.00146738, 0.00145028, 0.00143768");
        }
      }
    }
    pin (A_T) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00178113;
    }
    pin (A_F) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0017399;
    }
    pin (B_T) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00201329;
    }
    pin (B_F) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00244095;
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
            "0.15262, 0.261654, 0.425216, 0.875878, 1.34514", \
            "0.211779, 0.320759, 0.484365, 0.935051, 1.40432", \
            "0.301955, 0.414842, 0.57953, 1.03033, 1.49959", \
            "0.359453, 0.479278, 0.644892, 1.09685, 1.56615", \
            "0.394343, 0.535262, 0.705681, 1.15845, 1.62795" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0382185, 0.154151, 0.382143, 1.02643, 1.69829", \
            "0.0382493, 0.154169, 0.382144, 1.02643, 1.69829", \
            "0.0419673, 0.15698, 0.38344, 1.02644, 1.69829", \
            "0.0481632, 0.161528, 0.385679, 1.02849, 1.69902", \
            "0.0653967, 0.177523, 0.392108, 1.03101, 1.70051" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.16233, 0.345684, 0.647914, 1.47831, 2.3298", \
            "0.230609, 0.412542, 0.714606, 1.54452, 2.39614", \
            "0.428766, 0.610886, 0.91187, 1.74, 2.59168", \
            "0.611951, 0.80302, 1.11124, 1.92892, 2.78054", \
            "0.880349, 1.1025, 1.39749, 2.21476, 3.06582" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0482934, 0.261919, 0.659747, 1.76866, 2.91877", \
            "0.0473548, 0.261323, 0.664407, 1.76793, 2.91263", \
            "0.0565828, 0.26002, 0.662887, 1.766, 2.91185", \
            "0.0720624, 0.264921, 0.661997, 1.75647, 2.91184", \
            "0.0951041, 0.286852, 0.653367, 1.75759, 2.912" \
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
            "0.142551, 0.25171, 0.415284, 0.865941, 1.33521", \
            "0.205606, 0.314668, 0.47836, 0.929064, 1.39833", \
            "0.350103, 0.47241, 0.637197, 1.08771, 1.55687", \
            "0.449497, 0.595803, 0.762222, 1.21376, 1.68227", \
            "0.530439, 0.723489, 0.898331, 1.34774, 1.81675" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0382285, 0.154177, 0.382137, 1.02636, 1.6983", \
            "0.0384557, 0.154071, 0.382136, 1.02643, 1.69829", \
            "0.0575255, 0.161337, 0.384103, 1.02606, 1.69833", \
            "0.0821542, 0.177756, 0.389628, 1.02836, 1.69926", \
            "0.122383, 0.21956, 0.404851, 1.03289, 1.70236" \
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
            "0.142847, 0.251975, 0.41559, 0.866284, 1.33556", \
            "0.206308, 0.315393, 0.479067, 0.929802, 1.39908", \
            "0.350374, 0.469794, 0.634166, 1.08484, 1.55406", \
            "0.463162, 0.601827, 0.768178, 1.21887, 1.68784", \
            "0.574389, 0.752367, 0.926206, 1.376, 1.84445" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0382209, 0.154107, 0.382139, 1.02644, 1.69829", \
            "0.0383368, 0.154095, 0.382141, 1.02648, 1.69828", \
            "0.0517141, 0.159701, 0.383389, 1.0269, 1.69815", \
            "0.071372, 0.172654, 0.387988, 1.02859, 1.69774", \
            "0.106249, 0.206167, 0.40059, 1.03085, 1.69958" \
          );
        }
      }
      internal_power () {
        related_pin : "PC";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00250589, 0.00258694, 0.00239413, 0.00261026, 0.0024179", \
            "0.00231421, 0.0023853, 0.0021998, 0.00241974, 0.00218375", \
            "0.00238483, 0.00247261, 0.00225819, 0.00249022, 0.00220441", \
            "0.00267679, 0.0027148, 0.00268607, 0.00277096, 0.00244368", \
            "0.0034872, 0.00350678, 0.00328575, 0.00365154, 0.00317993" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0119951, 0.0122568, 0.0123216, 0.0123525, 0.0123697", \
            "0.0116936, 0.0119258, 0.0120016, 0.0120431, 0.0120653", \
            "0.0117203, 0.0118556, 0.0119475, 0.012022, 0.0120585", \
            "0.0119494, 0.0120085, 0.0120912, 0.0121764, 0.0122221", \
            "0.0126618, 0.0126028, 0.012661, 0.012745, 0.0127961" \
          );
        }
      }
      internal_power () {
        related_pin : "A_T";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00297655, 0.00307952, 0.00288971, 0.00310624, 0.00291153", \
            "0.00296692, 0.00305426, 0.00287963, 0.00310246, 0.00286431", \
            "0.00298797, 0.00296867, 0.00283338, 0.00308298, 0.00279295", \
            "0.00307151, 0.00299823, 0.00291712, 0.00307522, 0.0026619", \
            "0.00329268, 0.00303369, 0.00281615, 0.00312825, 0.00253526" \
          );
        }
      }
      internal_power () {
        related_pin : "B_T";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00302979, 0.00312796, 0.0029431, 0.00316413, 0.00297157", \
            "0.0030233, 0.00311018, 0.00293429, 0.00316095, 0.00292547", \
            "0.00302981, 0.00303418, 0.00289117, 0.0031412, 0.00286152", \
            "0.00308728, 0.00306008, 0.00297141, 0.00313375, 0.00275586", \
            "0.00325902, 0.00308013, 0.00287792, 0.00317827, 0.00257557" \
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
            "0.106647, 0.204192, 0.366518, 0.817158, 1.28617", \
            "0.168178, 0.265718, 0.428164, 0.878869, 1.34788", \
            "0.261911, 0.365017, 0.528261, 0.978951, 1.44794", \
            "0.319771, 0.433777, 0.597439, 1.04882, 1.51799", \
            "0.34745, 0.490124, 0.658417, 1.10999, 1.57927" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0286043, 0.147531, 0.377474, 1.02408, 1.69474", \
            "0.0289482, 0.147474, 0.377953, 1.02411, 1.69505", \
            "0.0347822, 0.150226, 0.37921, 1.02431, 1.69487", \
            "0.045496, 0.155394, 0.380957, 1.02541, 1.69579", \
            "0.0683862, 0.179943, 0.387357, 1.02737, 1.69726" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.176732, 0.353574, 0.651903, 1.48246, 2.33393", \
            "0.244042, 0.420544, 0.71896, 1.54927, 2.40082", \
            "0.443516, 0.62199, 0.920099, 1.74955, 2.60113", \
            "0.628794, 0.816284, 1.12439, 1.94201, 2.79356", \
            "0.899058, 1.12357, 1.41832, 2.23557, 3.08662" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0472503, 0.258318, 0.655874, 1.76832, 2.91936", \
            "0.0468742, 0.258131, 0.660787, 1.76818, 2.91241", \
            "0.0553706, 0.257868, 0.661207, 1.76722, 2.91158", \
            "0.0709684, 0.262044, 0.661495, 1.7562, 2.91158", \
            "0.0941151, 0.289768, 0.653319, 1.75786, 2.91229" \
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
            "0.0963835, 0.193868, 0.35619, 0.806831, 1.27585", \
            "0.167955, 0.265668, 0.428108, 0.8788, 1.34781", \
            "0.308331, 0.422252, 0.584742, 1.03498, 1.50404", \
            "0.40321, 0.543232, 0.706564, 1.1563, 1.62487", \
            "0.480484, 0.669458, 0.841218, 1.28895, 1.75723" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0285892, 0.147537, 0.377343, 1.02411, 1.69467", \
            "0.0294691, 0.147548, 0.378299, 1.02401, 1.69508", \
            "0.0518902, 0.153397, 0.379115, 1.02427, 1.69471", \
            "0.0766338, 0.169362, 0.382914, 1.02542, 1.69523", \
            "0.116725, 0.21176, 0.398321, 1.02738, 1.69744" \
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
            "0.0968431, 0.194373, 0.356689, 0.807323, 1.27628", \
            "0.16808, 0.265794, 0.428254, 0.878963, 1.348", \
            "0.308032, 0.422028, 0.584635, 1.03484, 1.50372", \
            "0.402378, 0.542597, 0.706012, 1.15589, 1.62463", \
            "0.47892, 0.668254, 0.840115, 1.28791, 1.75634" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0286148, 0.147502, 0.377728, 1.02409, 1.69489", \
            "0.0294869, 0.147553, 0.377577, 1.02409, 1.69478", \
            "0.0520786, 0.153595, 0.379331, 1.0229, 1.69512", \
            "0.076809, 0.169502, 0.382898, 1.02556, 1.69503", \
            "0.116703, 0.211812, 0.398661, 1.02728, 1.6977" \
          );
        }
      }
      internal_power () {
        related_pin : "PC";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00242677, 0.00250291, 0.00227812, 0.00249652, 0.00232809", \
            "0.00223074, 0.002307, 0.00209245, 0.00231411, 0.00210842", \
            "0.00228967, 0.0023814, 0.00214447, 0.00238861, 0.00213457", \
            "0.00259598, 0.00262521, 0.00257671, 0.00268341, 0.00242208", \
            "0.00344639, 0.00345407, 0.00327499, 0.00359795, 0.00319741" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0115639, 0.0118226, 0.0118894, 0.0119205, 0.0119365", \
            "0.0112676, 0.0115001, 0.0115756, 0.0116165, 0.0116371", \
            "0.0113741, 0.0115132, 0.0116042, 0.0116774, 0.0117119", \
            "0.0117014, 0.0117619, 0.0118451, 0.0119298, 0.0119714", \
            "0.0126348, 0.0125719, 0.0126315, 0.0127168, 0.0127653" \
          );
        }
      }
      internal_power () {
        related_pin : "A_F";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00294885, 0.00303023, 0.00281467, 0.00302988, 0.00285893", \
            "0.0029128, 0.00297641, 0.00280207, 0.00302267, 0.00282286", \
            "0.00292167, 0.00293582, 0.00272815, 0.00300078, 0.00273451", \
            "0.00300083, 0.0029019, 0.00286884, 0.00298571, 0.00265347", \
            "0.00321515, 0.00297802, 0.00275397, 0.00305098, 0.00253803" \
          );
        }
      }
      internal_power () {
        related_pin : "B_F";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00297677, 0.00305699, 0.00285422, 0.00306574, 0.00289746", \
            "0.00294163, 0.003018, 0.00283483, 0.00305796, 0.00285005", \
            "0.00295256, 0.00298201, 0.00278348, 0.00303097, 0.00274387", \
            "0.00303301, 0.00293266, 0.00290745, 0.00301709, 0.00270601", \
            "0.00324952, 0.00301201, 0.00278733, 0.00309022, 0.00259919" \
          );
        }
      }
    }
  }
  cell (dr_xor2) {
    area : 68.9472;
    cell_leakage_power : 16526;
    leakage_power () {
      when : "!PC&!A_T&!A_F&!B_T&!B_F";
      value : 1082.77;
    }
    leakage_power () {
      when : "!PC&!A_T&!A_F&!B_T&B_F";
      value : 1097.18;
    }
    leakage_power () {
      when : "!PC&!A_T&!A_F&B_T&!B_F";
      value : 1097.18;
    }
    leakage_power () {
      when : "!PC&!A_T&A_F&!B_T&!B_F";
      value : 1098.43;
    }
    leakage_power () {
      when : "!PC&!A_T&A_F&!B_T&B_F";
      value : 1250.15;
    }
    leakage_power () {
      when : "!PC&!A_T&A_F&B_T&!B_F";
      value : 1250.26;
    }
    leakage_power () {
      when : "!PC&A_T&!A_F&!B_T&!B_F";
      value : 1098.43;
    }
    leakage_power () {
      when : "!PC&A_T&!A_F&!B_T&B_F";
      value : 1250.26;
    }
    leakage_power () {
      when : "!PC&A_T&!A_F&B_T&!B_F";
      value : 1250.15;
    }
    leakage_power () {
      when : "PC&!A_T&!A_F&!B_T&!B_F";
      value : 1515.09;
    }
    leakage_power () {
      when : "PC&!A_T&!A_F&!B_T&B_F";
      value : 4464.45;
    }
    leakage_power () {
      when : "PC&!A_T&!A_F&B_T&!B_F";
      value : 4464.45;
    }
    leakage_power () {
      when : "PC&!A_T&A_F&!B_T&!B_F";
      value : 3852.43;
    }
    leakage_power () {
      when : "PC&!A_T&A_F&!B_T&B_F";
      value : 66452.9;
    }
    leakage_power () {
      when : "PC&!A_T&A_F&B_T&!B_F";
      value : 67969.1;
    }
    leakage_power () {
      when : "PC&A_T&!A_F&!B_T&!B_F";
      value : 3852.42;
    }
    leakage_power () {
      when : "PC&A_T&!A_F&!B_T&B_F";
      value : 67969.4;
    }
    leakage_power () {
      when : "PC&A_T&!A_F&B_T&!B_F";
      value : 66452.7;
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
      capacitance : 0.0041664;
      min_pulse_width_low : 5.669;
      internal_power () {
        rise_power (energy_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ("-0.00102378, -0.00119628, -0.00128098, -0.00127603, -0.00126093");
        }
        fall_power (energy_5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          values ("0.00137313, 0.00142631, 0.00147632, 0.0014639, 0.00144257");
        }
      }
    }
    pin (A_T) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00364158;
    }
    pin (A_F) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00304087;
    }
    pin (B_T) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00384176;
    }
    pin (B_F) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00441852;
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
            "0.190748, 0.314958, 0.481394, 0.932531, 1.40158", \
            "0.255436, 0.37959, 0.546062, 0.997216, 1.46626", \
            "0.371419, 0.498467, 0.665652, 1.11702, 1.58598", \
            "0.45738, 0.590068, 0.758866, 1.21118, 1.68018", \
            "0.54054, 0.688961, 0.862409, 1.31551, 1.78546" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0476697, 0.162385, 0.38434, 1.02708, 1.69835", \
            "0.0476022, 0.162392, 0.384469, 1.027, 1.69838", \
            "0.0503476, 0.164668, 0.385055, 1.02714, 1.69836", \
            "0.0548127, 0.168893, 0.388076, 1.02883, 1.6989", \
            "0.0671986, 0.181204, 0.394184, 1.03082, 1.70078" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.202296, 0.395555, 0.701292, 1.53809, 2.38968", \
            "0.271069, 0.462932, 0.768212, 1.60407, 2.45564", \
            "0.486894, 0.676939, 0.980846, 1.81258, 2.66428", \
            "0.699082, 0.901894, 1.2139, 2.0318, 2.88356", \
            "1.02326, 1.26178, 1.55726, 2.37504, 3.22648" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0562072, 0.266852, 0.672507, 1.7747, 2.91514", \
            "0.05524, 0.266418, 0.673713, 1.77336, 2.91231", \
            "0.0612647, 0.263688, 0.669201, 1.76757, 2.91189", \
            "0.0777574, 0.275301, 0.665137, 1.75644, 2.91183", \
            "0.131095, 0.275789, 0.652247, 1.75728, 2.91204" \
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
            "0.18784, 0.312224, 0.478719, 0.9299, 1.39896", \
            "0.250321, 0.374677, 0.541245, 0.99245, 1.4615", \
            "0.416527, 0.552505, 0.719932, 1.17128, 1.64063", \
            "0.547459, 0.711267, 0.883532, 1.33569, 1.80491", \
            "0.683031, 0.89786, 1.08383, 1.53622, 2.00627" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0477224, 0.162434, 0.384397, 1.02715, 1.69838", \
            "0.0476426, 0.162466, 0.384498, 1.02702, 1.69843", \
            "0.0622993, 0.168449, 0.386273, 1.02735, 1.69833", \
            "0.0867438, 0.187975, 0.393787, 1.02969, 1.6984", \
            "0.125248, 0.232832, 0.413591, 1.03309, 1.70229" \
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
            "0.187795, 0.312161, 0.47856, 0.929777, 1.39887", \
            "0.250556, 0.374866, 0.541228, 0.992382, 1.46159", \
            "0.417303, 0.552943, 0.720337, 1.17147, 1.64082", \
            "0.548289, 0.712038, 0.884204, 1.33625, 1.80546", \
            "0.684171, 0.899153, 1.08501, 1.53737, 2.00728" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0476526, 0.162541, 0.383783, 1.02752, 1.69808", \
            "0.0476526, 0.162354, 0.384728, 1.02607, 1.69849", \
            "0.0622676, 0.168312, 0.38617, 1.02676, 1.69845", \
            "0.0863106, 0.187721, 0.393583, 1.02958, 1.69824", \
            "0.124588, 0.232589, 0.414117, 1.03283, 1.70189" \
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
            "0.1894, 0.313692, 0.479994, 0.931108, 1.40037", \
            "0.252737, 0.376936, 0.543288, 0.994422, 1.46341", \
            "0.414427, 0.546937, 0.714066, 1.16526, 1.63454", \
            "0.555909, 0.709503, 0.880827, 1.3324, 1.80143", \
            "0.720118, 0.915228, 1.09753, 1.54976, 2.01903" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0474715, 0.162418, 0.384621, 1.02728, 1.69801", \
            "0.0475947, 0.162046, 0.384369, 1.02679, 1.69828", \
            "0.0574466, 0.166776, 0.385459, 1.02749, 1.69779", \
            "0.0760622, 0.181777, 0.391086, 1.02866, 1.69768", \
            "0.109073, 0.216194, 0.407205, 1.0307, 1.70043" \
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
            "0.190839, 0.315145, 0.481387, 0.932402, 1.40172", \
            "0.253626, 0.377746, 0.54417, 0.995286, 1.46435", \
            "0.414616, 0.54744, 0.714625, 1.16567, 1.63497", \
            "0.55552, 0.709379, 0.880917, 1.33263, 1.80175", \
            "0.718904, 0.914569, 1.09696, 1.54925, 2.01896" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0475081, 0.162294, 0.384672, 1.02644, 1.69833", \
            "0.0476719, 0.16239, 0.38404, 1.02722, 1.6981", \
            "0.0577018, 0.16691, 0.385621, 1.02623, 1.69835", \
            "0.0762502, 0.181788, 0.391421, 1.02879, 1.69785", \
            "0.109333, 0.216002, 0.408496, 1.03126, 1.70087" \
          );
        }
      }
      internal_power () {
        related_pin : "PC";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00291483, 0.0029684, 0.00280498, 0.00302765, 0.00277918", \
            "0.00271639, 0.00276273, 0.00259914, 0.002826, 0.00257867", \
            "0.00276591, 0.00276471, 0.00259456, 0.00285811, 0.00255362", \
            "0.00308408, 0.00310191, 0.00302175, 0.00316148, 0.00279913", \
            "0.00390369, 0.00388426, 0.00367975, 0.00400811, 0.00343847" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0169624, 0.0171969, 0.0172768, 0.0173171, 0.0173397", \
            "0.0166452, 0.0168633, 0.0169467, 0.0169937, 0.0170179", \
            "0.0166072, 0.0167249, 0.0168129, 0.01689, 0.0169284", \
            "0.0167958, 0.0168135, 0.0168893, 0.0169752, 0.0170233", \
            "0.0173991, 0.0172815, 0.0173184, 0.0173956, 0.0174514" \
          );
        }
      }
      internal_power () {
        related_pin : "A_T";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00300775, 0.00307447, 0.00291326, 0.00313649, 0.00288844", \
            "0.003005, 0.00305776, 0.00290525, 0.0031332, 0.00288557", \
            "0.00304305, 0.00298731, 0.0028405, 0.00309727, 0.00276346", \
            "0.00313762, 0.00306347, 0.00282742, 0.00310293, 0.00263869", \
            "0.003367, 0.00309005, 0.0028627, 0.00308551, 0.00238573" \
          );
        }
      }
      internal_power () {
        related_pin : "A_F";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00272846, 0.00279519, 0.00260694, 0.00284959, 0.00263805", \
            "0.00272567, 0.00278487, 0.0026175, 0.00284358, 0.00260146", \
            "0.00275953, 0.00270499, 0.00255944, 0.00281061, 0.00246732", \
            "0.00285818, 0.00277829, 0.00254035, 0.00281878, 0.00235319", \
            "0.00308905, 0.00281051, 0.00260016, 0.00280235, 0.00215458" \
          );
        }
      }
      internal_power () {
        related_pin : "B_T";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00297411, 0.00304815, 0.00286955, 0.00310182, 0.00287572", \
            "0.00297368, 0.00303749, 0.00287158, 0.0031003, 0.00285318", \
            "0.00299668, 0.00297192, 0.00281125, 0.00307052, 0.0027429", \
            "0.0030666, 0.00303367, 0.00282482, 0.0030775, 0.00262641", \
            "0.0032484, 0.00304385, 0.0028454, 0.00306186, 0.00235537" \
          );
        }
      }
      internal_power () {
        related_pin : "B_F";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00297344, 0.00304819, 0.00287446, 0.00310098, 0.00286604", \
            "0.00297383, 0.00302675, 0.00287112, 0.00309999, 0.00284764", \
            "0.00299736, 0.00296929, 0.00282239, 0.00306807, 0.00272217", \
            "0.00306658, 0.0030313, 0.00284094, 0.00307405, 0.00261428", \
            "0.00325081, 0.00305229, 0.00282617, 0.00307759, 0.00236026" \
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
            "0.204395, 0.329538, 0.496182, 0.946881, 1.4158", \
            "0.269037, 0.394069, 0.560829, 1.0115, 1.48033", \
            "0.381983, 0.509935, 0.677277, 1.12794, 1.59696", \
            "0.464614, 0.598287, 0.767479, 1.21903, 1.68816", \
            "0.543307, 0.692926, 0.867035, 1.31953, 1.78921" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0476366, 0.163155, 0.384861, 1.02664, 1.69806", \
            "0.0475782, 0.163514, 0.384656, 1.02729, 1.69774", \
            "0.0499309, 0.165329, 0.385543, 1.02702, 1.69793", \
            "0.0542804, 0.169827, 0.388711, 1.02859, 1.69788", \
            "0.0666623, 0.182448, 0.395419, 1.03011, 1.70013" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.208163, 0.401441, 0.706926, 1.5427, 2.39411", \
            "0.276456, 0.468526, 0.773677, 1.60845, 2.45994", \
            "0.493247, 0.683167, 0.987396, 1.81773, 2.66936", \
            "0.708289, 0.910453, 1.22127, 2.03901, 2.89067", \
            "1.03845, 1.2695, 1.56486, 2.38245, 3.23377" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0565381, 0.266824, 0.671642, 1.77335, 2.91392", \
            "0.0556708, 0.265939, 0.672704, 1.77262, 2.91195", \
            "0.0608467, 0.263315, 0.668111, 1.76557, 2.91144", \
            "0.0769041, 0.274997, 0.663813, 1.75618, 2.9116", \
            "0.128509, 0.274657, 0.651787, 1.75695, 2.91153" \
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
            "0.18189, 0.307172, 0.474047, 0.925181, 1.39422", \
            "0.245347, 0.370416, 0.537355, 0.988488, 1.45747", \
            "0.413169, 0.549331, 0.717203, 1.16843, 1.6375", \
            "0.544933, 0.708741, 0.881247, 1.3332, 1.80211", \
            "0.681261, 0.896357, 1.08249, 1.53474, 2.00458" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.047466, 0.163352, 0.384631, 1.02717, 1.69814", \
            "0.0476763, 0.163321, 0.384841, 1.0268, 1.69828", \
            "0.0621023, 0.168809, 0.385506, 1.02742, 1.69799", \
            "0.0864545, 0.187828, 0.393602, 1.02803, 1.69863", \
            "0.125302, 0.232506, 0.414988, 1.03268, 1.70116" \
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
            "0.181789, 0.30701, 0.473903, 0.924953, 1.39404", \
            "0.245256, 0.37046, 0.53741, 0.988533, 1.45751", \
            "0.41326, 0.549403, 0.717281, 1.16841, 1.6374", \
            "0.545046, 0.708931, 0.881409, 1.33345, 1.80241", \
            "0.681649, 0.896655, 1.08278, 1.535, 2.00484" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0476501, 0.163229, 0.385055, 1.02628, 1.69835", \
            "0.0475496, 0.163388, 0.384854, 1.02684, 1.69827", \
            "0.0619825, 0.168706, 0.386273, 1.02664, 1.69832", \
            "0.0866038, 0.188034, 0.393966, 1.02945, 1.69768", \
            "0.125232, 0.232455, 0.41496, 1.03269, 1.70193" \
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
            "0.208604, 0.333821, 0.500506, 0.951293, 1.42017", \
            "0.27915, 0.404347, 0.571042, 1.02185, 1.49091", \
            "0.452435, 0.5835, 0.750801, 1.2016, 1.67042", \
            "0.60824, 0.759883, 0.931714, 1.38302, 1.85166", \
            "0.796986, 0.989318, 1.17335, 1.62593, 2.09476" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0474412, 0.163065, 0.384774, 1.02564, 1.6977", \
            "0.0475317, 0.163357, 0.384898, 1.02647, 1.6975", \
            "0.0547961, 0.16588, 0.385306, 1.02591, 1.69768", \
            "0.0710765, 0.180977, 0.390984, 1.02753, 1.69753", \
            "0.101309, 0.21533, 0.408458, 1.03029, 1.69943" \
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
            "0.210226, 0.335485, 0.502134, 0.952843, 1.42191", \
            "0.279908, 0.405094, 0.57186, 1.02252, 1.49148", \
            "0.452708, 0.584054, 0.751355, 1.20208, 1.671", \
            "0.608005, 0.759872, 0.931882, 1.38336, 1.85198", \
            "0.795668, 0.988478, 1.1726, 1.62534, 2.09445" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0475445, 0.163272, 0.384878, 1.02598, 1.6976", \
            "0.0475162, 0.163057, 0.384782, 1.02533, 1.69766", \
            "0.0549179, 0.166118, 0.385427, 1.02542, 1.69766", \
            "0.0713025, 0.181288, 0.391609, 1.02661, 1.69773", \
            "0.101444, 0.215276, 0.408693, 1.03088, 1.69896" \
          );
        }
      }
      internal_power () {
        related_pin : "PC";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00299589, 0.00305605, 0.00288251, 0.00310718, 0.00286441", \
            "0.00282252, 0.00286736, 0.00269682, 0.00293401, 0.00268378", \
            "0.0028664, 0.002874, 0.00272373, 0.00295869, 0.00263249", \
            "0.00314565, 0.00317686, 0.00308057, 0.00323212, 0.00284089", \
            "0.00388824, 0.00389037, 0.00371526, 0.00400779, 0.00347265" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0167409, 0.0169694, 0.0170514, 0.0170938, 0.0171167", \
            "0.0164189, 0.0166332, 0.0167177, 0.0167657, 0.0167903", \
            "0.0163617, 0.0164813, 0.0165696, 0.016647, 0.016687", \
            "0.0165195, 0.0165391, 0.0166153, 0.0167013, 0.0167511", \
            "0.0170663, 0.0169513, 0.0169879, 0.017065, 0.0171208" \
          );
        }
      }
      internal_power () {
        related_pin : "A_T";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00291182, 0.0029838, 0.0028195, 0.00304195, 0.00283585", \
            "0.00290994, 0.00296518, 0.00281005, 0.00303588, 0.00278793", \
            "0.00294953, 0.00289939, 0.00273847, 0.00300329, 0.00263371", \
            "0.00305135, 0.00297215, 0.00274552, 0.00300891, 0.00251843", \
            "0.00328837, 0.00301592, 0.00278262, 0.00299966, 0.00232815" \
          );
        }
      }
      internal_power () {
        related_pin : "A_F";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00278302, 0.00284872, 0.00268115, 0.00290091, 0.00265899", \
            "0.00277953, 0.00283264, 0.00267445, 0.00289751, 0.00264927", \
            "0.00281602, 0.00276039, 0.00261619, 0.00286166, 0.00250556", \
            "0.00291644, 0.00283844, 0.00260515, 0.00287584, 0.00242091", \
            "0.00315257, 0.00288036, 0.00264675, 0.00287712, 0.00213692" \
          );
        }
      }
      internal_power () {
        related_pin : "B_T";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00317457, 0.00325089, 0.00307882, 0.00330398, 0.00306312", \
            "0.00317522, 0.0032462, 0.00307032, 0.00330219, 0.00302248", \
            "0.00318899, 0.0031924, 0.00304449, 0.00328452, 0.00292742", \
            "0.00324225, 0.00326668, 0.00301727, 0.00329872, 0.00277664", \
            "0.00339459, 0.00325384, 0.00309086, 0.0032627, 0.00246579" \
          );
        }
      }
      internal_power () {
        related_pin : "B_F";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00333755, 0.00341209, 0.00323738, 0.00346486, 0.00323132", \
            "0.00333543, 0.0033952, 0.00323591, 0.00346296, 0.00317241", \
            "0.00335006, 0.00335416, 0.00320435, 0.003445, 0.00309247", \
            "0.00340263, 0.00342667, 0.00314792, 0.00346186, 0.00295994", \
            "0.00355591, 0.00340902, 0.00322593, 0.00343332, 0.00265898" \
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
