/* switchslice library at ss_100C_1v60, written by switchslice char from ngspice runs on the netlists that
   signoff extract writes; do not edit, run switchslice char again */
library (switchslice__ss_100C_1v60) {
  technology (cmos) ;
  delay_model : table_lookup ;
  time_unit : "1ns" ;
  voltage_unit : "1V" ;
  current_unit : "1mA" ;
  pulling_resistance_unit : "1kohm" ;
  leakage_power_unit : "1nW" ;
  capacitive_load_unit (1, pf) ;
  nom_process : 1 ;
  nom_voltage : 1.6 ;
  nom_temperature : 100 ;
  operating_conditions (ss_100C_1v60) {
    process : 1 ;
    voltage : 1.6 ;
    temperature : 100 ;
  }
  default_operating_conditions : ss_100C_1v60 ;
  input_threshold_pct_rise : 50 ;
  output_threshold_pct_rise : 50 ;
  slew_lower_threshold_pct_rise : 20 ;
  slew_upper_threshold_pct_rise : 80 ;
  input_threshold_pct_fall : 50 ;
  output_threshold_pct_fall : 50 ;
  slew_lower_threshold_pct_fall : 20 ;
  slew_upper_threshold_pct_fall : 80 ;
  slew_derate_from_library : 1 ;
  lu_table_template (delay_template) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.01, 0.05, 0.15, 0.4, 1") ;
    index_2 ("0.001, 0.003, 0.008, 0.02, 0.05") ;
  }
  power_lut_template (energy_template) {
    variable_1 : input_transition_time ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.01, 0.05, 0.15, 0.4, 1") ;
    index_2 ("0.001, 0.003, 0.008, 0.02, 0.05") ;
  }
  cell (inv_2) {
    area : 11.0976 ;
    cell_leakage_power : 2.2373 ;
    leakage_power () {
      when : "!A" ;
      value : 0.0168142 ;
    }
    leakage_power () {
      when : "A" ;
      value : 4.45778 ;
    }
    pg_pin (VPWR) {
      pg_type : primary_power ;
      voltage_name : VPWR ;
    }
    pg_pin (VGND) {
      pg_type : primary_ground ;
      voltage_name : VGND ;
    }
    pg_pin (VPB) {
      pg_type : nwell ;
      voltage_name : VPB ;
    }
    pg_pin (VNB) {
      pg_type : pwell ;
      voltage_name : VNB ;
    }
    pin (A) {
      direction : input ;
      capacitance : 0.00501191 ;
      related_power_pin : VPWR ;
      related_ground_pin : VGND ;
    }
    pin (Y) {
      direction : output ;
      function : "!A" ;
      max_capacitance : 0.05 ;
      related_power_pin : VPWR ;
      related_ground_pin : VGND ;
      timing () {
        related_pin : "A" ;
        timing_sense : negative_unate ;
        cell_rise (delay_template) {
          values ( \
            "0.0260666, 0.0353246, 0.0571833, 0.108292, 0.234119", \
            "0.0415749, 0.0503412, 0.0720907, 0.123623, 0.250207", \
            "0.065706, 0.0823493, 0.112287, 0.164334, 0.291299", \
            "0.0939926, 0.122585, 0.175092, 0.259106, 0.395182", \
            "0.126537, 0.169829, 0.253585, 0.393246, 0.615405" ) ;
        }
        rise_transition (delay_template) {
          values ( \
            "0.0215821, 0.0340048, 0.0650442, 0.139677, 0.325774", \
            "0.0253142, 0.0354706, 0.0650555, 0.139655, 0.326005", \
            "0.0486482, 0.0599591, 0.0812172, 0.143028, 0.326145", \
            "0.0863588, 0.106628, 0.142002, 0.197977, 0.342409", \
            "0.145727, 0.179393, 0.241101, 0.336749, 0.481954" ) ;
        }
        cell_fall (delay_template) {
          values ( \
            "0.0170812, 0.0219282, 0.0334405, 0.060466, 0.127608", \
            "0.0313665, 0.037817, 0.0499584, 0.0772493, 0.144485", \
            "0.0507029, 0.0628007, 0.0846119, 0.119716, 0.187337", \
            "0.0761226, 0.0968931, 0.13483, 0.195565, 0.292253", \
            "0.107028, 0.140895, 0.203146, 0.304293, 0.465176" ) ;
        }
        fall_transition (delay_template) {
          values ( \
            "0.0101313, 0.016076, 0.0309605, 0.0667498, 0.156043", \
            "0.0155686, 0.0197562, 0.032054, 0.0667508, 0.156057", \
            "0.0312186, 0.0384487, 0.0519557, 0.0773139, 0.156925", \
            "0.0607112, 0.0727621, 0.0946304, 0.130763, 0.194296", \
            "0.116524, 0.13623, 0.171654, 0.228952, 0.323526" ) ;
        }
      }
      internal_power () {
        related_pin : "A" ;
        rise_power (energy_template) {
          values ( \
            "0.0120999, 0.0149174, 0.0215657, 0.0370682, 0.0755925", \
            "0.0115498, 0.0142566, 0.0209278, 0.0366047, 0.075162", \
            "0.0117162, 0.0142838, 0.0207233, 0.0362071, 0.0748277", \
            "0.0127589, 0.0151827, 0.0213983, 0.0365252, 0.0747021", \
            "0.0159457, 0.0181359, 0.0239732, 0.0386218, 0.076082" ) ;
        }
        fall_power (energy_template) {
          values ( \
            "-0.00316647, -0.00553325, -0.0117649, -0.0270329, -0.0653906", \
            "-0.00387799, -0.00618652, -0.0122333, -0.0272899, -0.065508", \
            "-0.00407262, -0.00652695, -0.0126744, -0.0276604, -0.065724", \
            "-0.00334208, -0.00603797, -0.0125379, -0.0278173, -0.0659385", \
            "-0.000379782, -0.00345696, -0.0106063, -0.0266752, -0.0654847" ) ;
        }
      }
    }
  }
  cell (mux2p_1) {
    area : 22.1952 ;
    cell_leakage_power : 1.85816 ;
    leakage_power () {
      when : "!A0&!A1&!S" ;
      value : 2.25456 ;
    }
    leakage_power () {
      when : "!A0&!A1&S" ;
      value : 3.6649 ;
    }
    leakage_power () {
      when : "!A0&A1&!S" ;
      value : 2.27277 ;
    }
    leakage_power () {
      when : "!A0&A1&S" ;
      value : 1.45671 ;
    }
    leakage_power () {
      when : "A0&!A1&!S" ;
      value : 0.0463645 ;
    }
    leakage_power () {
      when : "A0&!A1&S" ;
      value : 3.68311 ;
    }
    leakage_power () {
      when : "A0&A1&!S" ;
      value : 0.0382602 ;
    }
    leakage_power () {
      when : "A0&A1&S" ;
      value : 1.4486 ;
    }
    pg_pin (VPWR) {
      pg_type : primary_power ;
      voltage_name : VPWR ;
    }
    pg_pin (VGND) {
      pg_type : primary_ground ;
      voltage_name : VGND ;
    }
    pg_pin (VPB) {
      pg_type : nwell ;
      voltage_name : VPB ;
    }
    pg_pin (VNB) {
      pg_type : pwell ;
      voltage_name : VNB ;
    }
    pin (A0) {
      direction : input ;
      capacitance : 0.00559622 ;
      related_power_pin : VPWR ;
      related_ground_pin : VGND ;
    }
    pin (A1) {
      direction : input ;
      capacitance : 0.0057303 ;
      related_power_pin : VPWR ;
      related_ground_pin : VGND ;
    }
    pin (S) {
      direction : input ;
      capacitance : 0.00296119 ;
      related_power_pin : VPWR ;
      related_ground_pin : VGND ;
    }
    pin (Y) {
      direction : output ;
      function : "(S&A1)|(!S&A0)" ;
      max_capacitance : 0.05 ;
      related_power_pin : VPWR ;
      related_ground_pin : VGND ;
      timing () {
        related_pin : "A0" ;
        timing_sense : positive_unate ;
        cell_rise (delay_template) {
          values ( \
            "0.513486, 0.554115, 0.614494, 0.717495, 0.969038", \
            "0.503439, 0.544034, 0.604414, 0.707443, 0.959059", \
            "0.499013, 0.539649, 0.600018, 0.703038, 0.954645", \
            "0.503762, 0.544339, 0.604573, 0.707513, 0.959084", \
            "0.515506, 0.5584, 0.621143, 0.724179, 0.975331" ) ;
        }
        rise_transition (delay_template) {
          values ( \
            "0.103646, 0.122465, 0.15536, 0.276216, 0.641172", \
            "0.103529, 0.12238, 0.155394, 0.27648, 0.643079", \
            "0.103662, 0.122458, 0.155362, 0.276477, 0.642989", \
            "0.103522, 0.122068, 0.155314, 0.276339, 0.643087", \
            "0.111278, 0.13036, 0.160639, 0.277352, 0.643115" ) ;
        }
        cell_fall (delay_template) {
          values ( \
            "0.371984, 0.400028, 0.452139, 0.547479, 0.749733", \
            "0.388652, 0.41667, 0.468789, 0.564122, 0.766474", \
            "0.432473, 0.460445, 0.512519, 0.607844, 0.810161", \
            "0.560712, 0.588677, 0.640646, 0.735942, 0.93835", \
            "0.878828, 0.906881, 0.95901, 1.05442, 1.257" ) ;
        }
        fall_transition (delay_template) {
          values ( \
            "0.0593027, 0.0794519, 0.122226, 0.217273, 0.459753", \
            "0.0593045, 0.0795339, 0.122272, 0.217403, 0.46046", \
            "0.0593051, 0.079496, 0.122283, 0.21736, 0.460547", \
            "0.0593116, 0.0795357, 0.122268, 0.217489, 0.460232", \
            "0.0610553, 0.0809204, 0.123343, 0.217913, 0.460668" ) ;
        }
      }
      internal_power () {
        related_pin : "A0" ;
        rise_power (energy_template) {
          values ( \
            "0.0105825, 0.013065, 0.019391, 0.0347716, 0.0732918", \
            "0.0105209, 0.0130017, 0.0193259, 0.0346645, 0.0730412", \
            "0.0103796, 0.0128612, 0.0191846, 0.0345181, 0.0728789", \
            "0.0102465, 0.0127313, 0.0190497, 0.0343779, 0.0727251", \
            "0.0104327, 0.0128923, 0.0191709, 0.0344532, 0.0727762" ) ;
        }
        fall_power (energy_template) {
          values ( \
            "0.0207265, 0.0182462, 0.0120172, -0.00314588, -0.0414168", \
            "0.0207494, 0.0182678, 0.0120432, -0.00311787, -0.0413921", \
            "0.0211765, 0.0186921, 0.0124631, -0.00270208, -0.0409764", \
            "0.0239749, 0.0214868, 0.0152454, 7.45772e-5, -0.0381952", \
            "0.0306625, 0.0281425, 0.0218566, 0.00667199, -0.0315715" ) ;
        }
      }
      timing () {
        related_pin : "A1" ;
        timing_sense : positive_unate ;
        cell_rise (delay_template) {
          values ( \
            "0.536983, 0.577694, 0.638183, 0.74122, 0.992767", \
            "0.525853, 0.566539, 0.62703, 0.730099, 0.981808", \
            "0.517915, 0.558614, 0.619092, 0.722158, 0.973781", \
            "0.521401, 0.562215, 0.622767, 0.725734, 0.977267", \
            "0.525882, 0.569189, 0.632687, 0.735764, 0.98698" ) ;
        }
        rise_transition (delay_template) {
          values ( \
            "0.103831, 0.122757, 0.155586, 0.276317, 0.641191", \
            "0.103835, 0.122706, 0.155607, 0.276509, 0.642667", \
            "0.103861, 0.122804, 0.15554, 0.27653, 0.642959", \
            "0.104469, 0.123403, 0.156056, 0.276562, 0.642944", \
            "0.112696, 0.132084, 0.162093, 0.277737, 0.642424" ) ;
        }
        cell_fall (delay_template) {
          values ( \
            "0.36732, 0.395358, 0.447536, 0.542855, 0.745102", \
            "0.384007, 0.412037, 0.464129, 0.559488, 0.761821", \
            "0.428365, 0.456381, 0.508436, 0.60375, 0.806092", \
            "0.55782, 0.585775, 0.637803, 0.733068, 0.935466", \
            "0.876483, 0.904586, 0.956754, 1.0522, 1.25477" ) ;
        }
        fall_transition (delay_template) {
          values ( \
            "0.0593261, 0.0795374, 0.12228, 0.217282, 0.459755", \
            "0.0593391, 0.0794389, 0.122221, 0.21746, 0.460531", \
            "0.0593257, 0.0795061, 0.122289, 0.21743, 0.46054", \
            "0.059318, 0.0795242, 0.122332, 0.2174, 0.460556", \
            "0.0610726, 0.0809321, 0.123427, 0.217925, 0.460559" ) ;
        }
      }
      internal_power () {
        related_pin : "A1" ;
        rise_power (energy_template) {
          values ( \
            "0.0120532, 0.0145362, 0.0208605, 0.0362387, 0.0747594", \
            "0.012005, 0.0144862, 0.0208091, 0.0361485, 0.0745219", \
            "0.0118942, 0.0143761, 0.0206995, 0.0360308, 0.074385", \
            "0.0118028, 0.0142811, 0.0205951, 0.0359141, 0.0742578", \
            "0.0120249, 0.0144795, 0.0207571, 0.0360303, 0.0743502" ) ;
        }
        fall_power (energy_template) {
          values ( \
            "0.0191916, 0.0167131, 0.0104866, -0.00467226, -0.0429432", \
            "0.0191504, 0.0166692, 0.0104445, -0.00471635, -0.0429907", \
            "0.0195742, 0.0170895, 0.0108605, -0.00430488, -0.0425792", \
            "0.0224049, 0.0199168, 0.0136772, -0.00149473, -0.039763", \
            "0.0290863, 0.0265671, 0.0202842, 0.00509776, -0.0331446" ) ;
        }
      }
      timing () {
        related_pin : "S" ;
        timing_sense : non_unate ;
        cell_rise (delay_template) {
          values ( \
            "0.598449, 0.639051, 0.699408, 0.802418, 1.05397", \
            "0.612963, 0.653602, 0.713957, 0.817021, 1.06862", \
            "0.653591, 0.694175, 0.754524, 0.857576, 1.10918", \
            "0.787434, 0.828156, 0.888586, 0.991649, 1.24325", \
            "1.20282, 1.24368, 1.30415, 1.40714, 1.65871" ) ;
        }
        rise_transition (delay_template) {
          values ( \
            "0.103833, 0.122702, 0.155497, 0.276199, 0.641226", \
            "0.103836, 0.122524, 0.155491, 0.276545, 0.642877", \
            "0.103828, 0.122672, 0.1555, 0.276145, 0.642986", \
            "0.10391, 0.122735, 0.155625, 0.276465, 0.642965", \
            "0.108748, 0.128204, 0.159305, 0.277274, 0.642486" ) ;
        }
        cell_fall (delay_template) {
          values ( \
            "0.423624, 0.451648, 0.503726, 0.599041, 0.801263", \
            "0.438756, 0.466806, 0.518898, 0.614235, 0.816587", \
            "0.477533, 0.505543, 0.557659, 0.652977, 0.855293", \
            "0.536072, 0.564064, 0.616123, 0.711447, 0.913776", \
            "0.621818, 0.649762, 0.70185, 0.79715, 0.999526" ) ;
        }
        fall_transition (delay_template) {
          values ( \
            "0.0593029, 0.0795386, 0.12223, 0.217264, 0.459769", \
            "0.0593282, 0.0794618, 0.122279, 0.217375, 0.460403", \
            "0.0593022, 0.0794451, 0.122306, 0.217399, 0.460479", \
            "0.0593011, 0.0795269, 0.122309, 0.217388, 0.46049", \
            "0.0595002, 0.0797091, 0.122414, 0.217296, 0.460623" ) ;
        }
      }
      internal_power () {
        related_pin : "S" ;
        rise_power (energy_template) {
          values ( \
            "0.0151225, 0.0176049, 0.0239308, 0.0393078, 0.0778288", \
            "0.0148113, 0.0172933, 0.0236165, 0.0389542, 0.0773325", \
            "0.0146427, 0.0171246, 0.0234486, 0.0387852, 0.0771377", \
            "0.0146316, 0.017113, 0.0234342, 0.0387654, 0.0771265", \
            "0.0152574, 0.0177332, 0.0240442, 0.039365, 0.0777128" ) ;
        }
        fall_power (energy_template) {
          values ( \
            "0.0230176, 0.0205374, 0.0143107, -0.000851709, -0.0391244", \
            "0.0226359, 0.0201546, 0.0139311, -0.00122999, -0.0395038", \
            "0.0226905, 0.0202071, 0.0139808, -0.00118312, -0.0394564", \
            "0.023858, 0.0213704, 0.0151382, -2.90746e-5, -0.0383013", \
            "0.0269293, 0.0244389, 0.0182011, 0.00303076, -0.0352381" ) ;
        }
      }
    }
  }
  cell (xor2x_1) {
    area : 22.1952 ;
    cell_leakage_power : 5.08643 ;
    leakage_power () {
      when : "!A&!B" ;
      value : 3.67874 ;
    }
    leakage_power () {
      when : "!A&B" ;
      value : 5.08838 ;
    }
    leakage_power () {
      when : "A&!B" ;
      value : 5.08536 ;
    }
    leakage_power () {
      when : "A&B" ;
      value : 6.49322 ;
    }
    pg_pin (VPWR) {
      pg_type : primary_power ;
      voltage_name : VPWR ;
    }
    pg_pin (VGND) {
      pg_type : primary_ground ;
      voltage_name : VGND ;
    }
    pg_pin (VPB) {
      pg_type : nwell ;
      voltage_name : VPB ;
    }
    pg_pin (VNB) {
      pg_type : pwell ;
      voltage_name : VNB ;
    }
    pin (A) {
      direction : input ;
      capacitance : 0.0064393 ;
      related_power_pin : VPWR ;
      related_ground_pin : VGND ;
    }
    pin (B) {
      direction : input ;
      capacitance : 0.00376048 ;
      related_power_pin : VPWR ;
      related_ground_pin : VGND ;
    }
    pin (X) {
      direction : output ;
      function : "A^B" ;
      max_capacitance : 0.05 ;
      related_power_pin : VPWR ;
      related_ground_pin : VGND ;
      timing () {
        related_pin : "A" ;
        timing_sense : non_unate ;
        cell_rise (delay_template) {
          values ( \
            "0.311038, 0.359321, 0.468585, 0.711545, 1.2984", \
            "0.32599, 0.374265, 0.483539, 0.726521, 1.3139", \
            "0.366256, 0.414493, 0.523766, 0.766795, 1.35425", \
            "0.462391, 0.51066, 0.620043, 0.863273, 1.45096", \
            "0.619769, 0.670968, 0.784518, 1.03184, 1.62139" ) ;
        }
        rise_transition (delay_template) {
          values ( \
            "0.0417714, 0.0673265, 0.132005, 0.288599, 0.682302", \
            "0.0417569, 0.0673276, 0.131971, 0.288598, 0.682905", \
            "0.0417673, 0.0673444, 0.132012, 0.288591, 0.682879", \
            "0.042486, 0.0674349, 0.132014, 0.288651, 0.682908", \
            "0.0565736, 0.0806625, 0.142129, 0.291893, 0.682745" ) ;
        }
        cell_fall (delay_template) {
          values ( \
            "0.225587, 0.272346, 0.383768, 0.645463, 1.29587", \
            "0.241911, 0.288655, 0.400125, 0.661919, 1.31299", \
            "0.283118, 0.329784, 0.441173, 0.703068, 1.3543", \
            "0.36993, 0.416902, 0.528417, 0.790337, 1.44177", \
            "0.509633, 0.558345, 0.67295, 0.977573, 1.63498" ) ;
        }
        fall_transition (delay_template) {
          values ( \
            "0.032957, 0.0543961, 0.108031, 0.236878, 0.557744", \
            "0.0329571, 0.0544059, 0.10805, 0.237197, 0.560224", \
            "0.0330163, 0.0544488, 0.10801, 0.237211, 0.560179", \
            "0.0362126, 0.0565376, 0.108068, 0.237299, 0.560178", \
            "0.047565, 0.0699275, 0.122322, 0.240864, 0.560065" ) ;
        }
      }
      internal_power () {
        related_pin : "A" ;
        rise_power (energy_template) {
          values ( \
            "0.00637196, 0.00646124, 0.00657444, 0.00668678, 0.00678575", \
            "0.00617629, 0.00626814, 0.00639217, 0.00650143, 0.00658614", \
            "0.00601272, 0.0060923, 0.00621385, 0.00634151, 0.00644118", \
            "0.00604413, 0.0060863, 0.00616985, 0.00628585, 0.0064092", \
            "0.00660943, 0.00659443, 0.00659247, 0.00661785, 0.00670534" ) ;
        }
        fall_power (energy_template) {
          values ( \
            "0.00910941, 0.00920305, 0.00930743, 0.00939025, 0.00947945", \
            "0.00894169, 0.0090303, 0.00913688, 0.00922831, 0.00929384", \
            "0.0088301, 0.00890538, 0.00900132, 0.00910002, 0.0091856", \
            "0.00889552, 0.00894459, 0.00900685, 0.00908256, 0.0091714", \
            "0.00951394, 0.00951712, 0.00951397, 0.00950108, 0.00950734" ) ;
        }
      }
      timing () {
        related_pin : "B" ;
        timing_sense : non_unate ;
        cell_rise (delay_template) {
          values ( \
            "0.277213, 0.325349, 0.434386, 0.677164, 1.26394", \
            "0.293759, 0.341877, 0.450936, 0.693714, 1.281", \
            "0.332334, 0.380453, 0.489456, 0.732186, 1.31946", \
            "0.406558, 0.454492, 0.563338, 0.805962, 1.39328", \
            "0.509015, 0.556933, 0.665498, 0.907262, 1.49284" ) ;
        }
        rise_transition (delay_template) {
          values ( \
            "0.0417559, 0.0673432, 0.131963, 0.288712, 0.682319", \
            "0.0417544, 0.0673469, 0.132013, 0.288646, 0.682888", \
            "0.0417474, 0.067341, 0.132011, 0.288642, 0.682861", \
            "0.0415711, 0.0672215, 0.131956, 0.288641, 0.682815", \
            "0.0415985, 0.067198, 0.131854, 0.288309, 0.682798" ) ;
        }
        cell_fall (delay_template) {
          values ( \
            "0.218675, 0.263556, 0.373324, 0.634432, 1.2848", \
            "0.23357, 0.278465, 0.388205, 0.649379, 1.30038", \
            "0.276269, 0.321227, 0.430955, 0.692005, 1.34288", \
            "0.359075, 0.404002, 0.513768, 0.774753, 1.4256", \
            "0.463762, 0.508835, 0.618652, 0.879337, 1.53017" ) ;
        }
        fall_transition (delay_template) {
          values ( \
            "0.0328981, 0.0543557, 0.108021, 0.237162, 0.557745", \
            "0.0329072, 0.0543542, 0.107979, 0.237171, 0.560196", \
            "0.0329446, 0.0543639, 0.108, 0.237193, 0.560298", \
            "0.033499, 0.0548316, 0.108181, 0.23723, 0.560163", \
            "0.0348456, 0.0558058, 0.108755, 0.237066, 0.560179" ) ;
        }
      }
      internal_power () {
        related_pin : "B" ;
        rise_power (energy_template) {
          values ( \
            "0.00695739, 0.00704321, 0.00714672, 0.00724466, 0.00733663", \
            "0.00683669, 0.00692419, 0.00702905, 0.00711235, 0.00717862", \
            "0.0067749, 0.00686178, 0.00697269, 0.00706711, 0.00713401", \
            "0.00687545, 0.00695646, 0.00707025, 0.00717814, 0.00726178", \
            "0.00740692, 0.00747702, 0.00758191, 0.00769054, 0.00779113" ) ;
        }
        fall_power (energy_template) {
          values ( \
            "0.00940419, 0.00949573, 0.00959807, 0.00968301, 0.00977789", \
            "0.00927835, 0.00936866, 0.00947088, 0.00955435, 0.00961536", \
            "0.00925958, 0.00934602, 0.00944872, 0.00953822, 0.00960789", \
            "0.00942838, 0.00950863, 0.00960841, 0.00970143, 0.00978371", \
            "0.0100086, 0.0100804, 0.0101749, 0.0102779, 0.0103544" ) ;
        }
      }
    }
    pin (XN) {
      direction : output ;
      function : "!(A^B)" ;
      max_capacitance : 0.05 ;
      related_power_pin : VPWR ;
      related_ground_pin : VGND ;
      timing () {
        related_pin : "A" ;
        timing_sense : non_unate ;
        cell_rise (delay_template) {
          values ( \
            "0.171076, 0.19102, 0.23617, 0.338483, 0.590523", \
            "0.187401, 0.207335, 0.252507, 0.354834, 0.606928", \
            "0.228615, 0.248465, 0.29359, 0.39597, 0.648216", \
            "0.314867, 0.335186, 0.380696, 0.483236, 0.735676", \
            "0.45236, 0.474669, 0.522777, 0.652559, 0.92977" ) ;
        }
        rise_transition (delay_template) {
          values ( \
            "0.0722094, 0.0944708, 0.152669, 0.298097, 0.668681", \
            "0.0722188, 0.0944601, 0.152604, 0.298087, 0.669189", \
            "0.072305, 0.0945749, 0.152741, 0.298112, 0.66917", \
            "0.10522, 0.125134, 0.172598, 0.30244, 0.669192", \
            "0.193767, 0.222333, 0.289527, 0.414708, 0.711339" ) ;
        }
        cell_fall (delay_template) {
          values ( \
            "0.253776, 0.275153, 0.319862, 0.409344, 0.609135", \
            "0.268725, 0.290096, 0.334822, 0.424321, 0.624115", \
            "0.308977, 0.330304, 0.375028, 0.464602, 0.664465", \
            "0.404877, 0.426269, 0.471177, 0.56102, 0.761171", \
            "0.558906, 0.582952, 0.6322, 0.727292, 0.931396" ) ;
        }
        fall_transition (delay_template) {
          values ( \
            "0.0749554, 0.0921671, 0.133231, 0.229287, 0.475637", \
            "0.0749543, 0.0921766, 0.133186, 0.229286, 0.476049", \
            "0.0750468, 0.0923092, 0.133342, 0.22929, 0.476032", \
            "0.0882926, 0.101477, 0.13421, 0.229807, 0.476191", \
            "0.163894, 0.183263, 0.228033, 0.316999, 0.513135" ) ;
        }
      }
      internal_power () {
        related_pin : "A" ;
        rise_power (energy_template) {
          values ( \
            "0.00910941, 0.00920305, 0.00930743, 0.00939025, 0.00947945", \
            "0.00894169, 0.0090303, 0.00913688, 0.00922831, 0.00929384", \
            "0.0088301, 0.00890538, 0.00900132, 0.00910002, 0.0091856", \
            "0.00889552, 0.00894459, 0.00900685, 0.00908256, 0.0091714", \
            "0.00951394, 0.00951712, 0.00951397, 0.00950108, 0.00950734" ) ;
        }
        fall_power (energy_template) {
          values ( \
            "0.00637196, 0.00646124, 0.00657444, 0.00668678, 0.00678575", \
            "0.00617629, 0.00626814, 0.00639217, 0.00650143, 0.00658614", \
            "0.00601272, 0.0060923, 0.00621385, 0.00634151, 0.00644118", \
            "0.00604413, 0.0060863, 0.00616985, 0.00628585, 0.0064092", \
            "0.00660943, 0.00659443, 0.00659247, 0.00661785, 0.00670534" ) ;
        }
      }
      timing () {
        related_pin : "B" ;
        timing_sense : non_unate ;
        cell_rise (delay_template) {
          values ( \
            "0.16596, 0.183739, 0.226614, 0.328015, 0.580053", \
            "0.180855, 0.19864, 0.241498, 0.342872, 0.594954", \
            "0.223559, 0.241383, 0.284244, 0.385498, 0.637529", \
            "0.306362, 0.324196, 0.367028, 0.468296, 0.720189", \
            "0.410876, 0.428928, 0.471944, 0.573158, 0.824662" ) ;
        }
        rise_transition (delay_template) {
          values ( \
            "0.0713667, 0.0937918, 0.152272, 0.297958, 0.668678", \
            "0.0713047, 0.0937998, 0.152296, 0.297984, 0.669196", \
            "0.0717005, 0.0940958, 0.152468, 0.298033, 0.668869", \
            "0.0779321, 0.0994138, 0.156321, 0.299664, 0.669294", \
            "0.0944812, 0.112819, 0.164738, 0.304263, 0.672379" ) ;
        }
        cell_fall (delay_template) {
          values ( \
            "0.219946, 0.241151, 0.285643, 0.374958, 0.574662", \
            "0.236495, 0.257689, 0.302187, 0.391518, 0.59122", \
            "0.275101, 0.296273, 0.34072, 0.43, 0.629688", \
            "0.349618, 0.370564, 0.414737, 0.503819, 0.703501", \
            "0.452006, 0.473025, 0.517159, 0.605895, 0.803799" ) ;
        }
        fall_transition (delay_template) {
          values ( \
            "0.0749693, 0.0923025, 0.133385, 0.229351, 0.475722", \
            "0.0749462, 0.0922875, 0.133417, 0.229359, 0.4761", \
            "0.0747611, 0.0921628, 0.133333, 0.229339, 0.476074", \
            "0.0731063, 0.0906721, 0.132384, 0.228843, 0.475884", \
            "0.0770884, 0.0917715, 0.132209, 0.227517, 0.473025" ) ;
        }
      }
      internal_power () {
        related_pin : "B" ;
        rise_power (energy_template) {
          values ( \
            "0.00940419, 0.00949573, 0.00959807, 0.00968301, 0.00977789", \
            "0.00927835, 0.00936866, 0.00947088, 0.00955435, 0.00961536", \
            "0.00925958, 0.00934602, 0.00944872, 0.00953822, 0.00960789", \
            "0.00942838, 0.00950863, 0.00960841, 0.00970143, 0.00978371", \
            "0.0100086, 0.0100804, 0.0101749, 0.0102779, 0.0103544" ) ;
        }
        fall_power (energy_template) {
          values ( \
            "0.00695739, 0.00704321, 0.00714672, 0.00724466, 0.00733663", \
            "0.00683669, 0.00692419, 0.00702905, 0.00711235, 0.00717862", \
            "0.0067749, 0.00686178, 0.00697269, 0.00706711, 0.00713401", \
            "0.00687545, 0.00695646, 0.00707025, 0.00717814, 0.00726178", \
            "0.00740692, 0.00747702, 0.00758191, 0.00769054, 0.00779113" ) ;
        }
      }
    }
  }
  cell (booth_sel_1) {
    area : 33.2928 ;
    cell_leakage_power : 2.73159 ;
    leakage_power () {
      when : "!NEG&NEGB&!ONE&!TWO&!X0&!X1&ZERO" ;
      value : 3.8975 ;
    }
    leakage_power () {
      when : "!NEG&NEGB&!ONE&!TWO&!X0&X1&ZERO" ;
      value : 3.91571 ;
    }
    leakage_power () {
      when : "!NEG&NEGB&!ONE&!TWO&X0&!X1&ZERO" ;
      value : 3.91571 ;
    }
    leakage_power () {
      when : "!NEG&NEGB&!ONE&!TWO&X0&X1&ZERO" ;
      value : 3.93392 ;
    }
    leakage_power () {
      when : "!NEG&NEGB&!ONE&TWO&!X0&!X1&!ZERO" ;
      value : 3.8975 ;
    }
    leakage_power () {
      when : "!NEG&NEGB&!ONE&TWO&!X0&X1&!ZERO" ;
      value : 3.91571 ;
    }
    leakage_power () {
      when : "!NEG&NEGB&!ONE&TWO&X0&!X1&!ZERO" ;
      value : 1.48962 ;
    }
    leakage_power () {
      when : "!NEG&NEGB&!ONE&TWO&X0&X1&!ZERO" ;
      value : 1.48152 ;
    }
    leakage_power () {
      when : "!NEG&NEGB&ONE&!TWO&!X0&!X1&!ZERO" ;
      value : 3.8975 ;
    }
    leakage_power () {
      when : "!NEG&NEGB&ONE&!TWO&!X0&X1&!ZERO" ;
      value : 1.48962 ;
    }
    leakage_power () {
      when : "!NEG&NEGB&ONE&!TWO&X0&!X1&!ZERO" ;
      value : 3.91571 ;
    }
    leakage_power () {
      when : "!NEG&NEGB&ONE&!TWO&X0&X1&!ZERO" ;
      value : 1.48152 ;
    }
    leakage_power () {
      when : "NEG&!NEGB&!ONE&!TWO&!X0&!X1&ZERO" ;
      value : 1.67152 ;
    }
    leakage_power () {
      when : "NEG&!NEGB&!ONE&!TWO&!X0&X1&ZERO" ;
      value : 1.68972 ;
    }
    leakage_power () {
      when : "NEG&!NEGB&!ONE&!TWO&X0&!X1&ZERO" ;
      value : 1.68972 ;
    }
    leakage_power () {
      when : "NEG&!NEGB&!ONE&!TWO&X0&X1&ZERO" ;
      value : 1.70793 ;
    }
    leakage_power () {
      when : "NEG&!NEGB&!ONE&TWO&!X0&!X1&!ZERO" ;
      value : 1.67152 ;
    }
    leakage_power () {
      when : "NEG&!NEGB&!ONE&TWO&!X0&X1&!ZERO" ;
      value : 1.68972 ;
    }
    leakage_power () {
      when : "NEG&!NEGB&!ONE&TWO&X0&!X1&!ZERO" ;
      value : 3.71537 ;
    }
    leakage_power () {
      when : "NEG&!NEGB&!ONE&TWO&X0&X1&!ZERO" ;
      value : 3.70727 ;
    }
    leakage_power () {
      when : "NEG&!NEGB&ONE&!TWO&!X0&!X1&!ZERO" ;
      value : 1.67152 ;
    }
    leakage_power () {
      when : "NEG&!NEGB&ONE&!TWO&!X0&X1&!ZERO" ;
      value : 3.71537 ;
    }
    leakage_power () {
      when : "NEG&!NEGB&ONE&!TWO&X0&!X1&!ZERO" ;
      value : 1.68972 ;
    }
    leakage_power () {
      when : "NEG&!NEGB&ONE&!TWO&X0&X1&!ZERO" ;
      value : 3.70727 ;
    }
    pg_pin (VPWR) {
      pg_type : primary_power ;
      voltage_name : VPWR ;
    }
    pg_pin (VGND) {
      pg_type : primary_ground ;
      voltage_name : VGND ;
    }
    pg_pin (VPB) {
      pg_type : nwell ;
      voltage_name : VPB ;
    }
    pg_pin (VNB) {
      pg_type : pwell ;
      voltage_name : VNB ;
    }
    pin (NEG) {
      direction : input ;
      capacitance : 0.00197989 ;
      related_power_pin : VPWR ;
      related_ground_pin : VGND ;
    }
    pin (NEGB) {
      direction : input ;
      capacitance : 0.00155396 ;
      related_power_pin : VPWR ;
      related_ground_pin : VGND ;
    }
    pin (ONE) {
      direction : input ;
      capacitance : 0.000600098 ;
      related_power_pin : VPWR ;
      related_ground_pin : VGND ;
    }
    pin (TWO) {
      direction : input ;
      capacitance : 0.000583351 ;
      related_power_pin : VPWR ;
      related_ground_pin : VGND ;
    }
    pin (X0) {
      direction : input ;
      capacitance : 0.00681512 ;
      related_power_pin : VPWR ;
      related_ground_pin : VGND ;
    }
    pin (X1) {
      direction : input ;
      capacitance : 0.00686895 ;
      related_power_pin : VPWR ;
      related_ground_pin : VGND ;
    }
    pin (ZERO) {
      direction : input ;
      capacitance : 0.00144348 ;
      related_power_pin : VPWR ;
      related_ground_pin : VGND ;
    }
    pin (PP) {
      direction : output ;
      function : "((X1&ONE)|(X0&TWO))^NEG" ;
      max_capacitance : 0.05 ;
      related_power_pin : VPWR ;
      related_ground_pin : VGND ;
      timing () {
        related_pin : "NEG" ;
        timing_sense : non_unate ;
        cell_rise (delay_template) {
          values ( \
            "0.101031, 0.123088, 0.169618, 0.272074, 0.523859", \
            "0.116545, 0.138572, 0.185107, 0.287657, 0.54033", \
            "0.155296, 0.177176, 0.223694, 0.326431, 0.579282", \
            "0.221731, 0.244681, 0.292386, 0.395976, 0.649042", \
            "0.309092, 0.336583, 0.387545, 0.491965, 0.745489" ) ;
        }
        rise_transition (delay_template) {
          values ( \
            "0.0454624, 0.0688228, 0.127045, 0.271929, 0.642169", \
            "0.0454942, 0.0688793, 0.12709, 0.272644, 0.645683", \
            "0.0458771, 0.0692736, 0.127177, 0.272654, 0.644316", \
            "0.0518166, 0.0737971, 0.130618, 0.273888, 0.645138", \
            "0.0691751, 0.0884817, 0.138938, 0.277565, 0.64558" ) ;
        }
        cell_fall (delay_template) {
          values ( \
            "0.211177, 0.250108, 0.321951, 0.446921, 0.685279", \
            "0.225248, 0.263936, 0.335471, 0.460501, 0.699144", \
            "0.266427, 0.303937, 0.37429, 0.49854, 0.736801", \
            "0.375411, 0.409573, 0.475981, 0.597487, 0.834302", \
            "0.559239, 0.594176, 0.659588, 0.778672, 1.01452" ) ;
        }
        fall_transition (delay_template) {
          values ( \
            "0.0872592, 0.114371, 0.169482, 0.277968, 0.519029", \
            "0.0861958, 0.1135, 0.168827, 0.277866, 0.521091", \
            "0.0819708, 0.109982, 0.166149, 0.276021, 0.520063", \
            "0.073537, 0.101442, 0.158717, 0.270761, 0.516645", \
            "0.0841924, 0.108202, 0.160057, 0.269453, 0.516807" ) ;
        }
      }
      internal_power () {
        related_pin : "NEG" ;
        rise_power (energy_template) {
          values ( \
            "0.00889666, 0.0115929, 0.0181304, 0.0335958, 0.0720685", \
            "0.00888593, 0.0115721, 0.018107, 0.0335468, 0.071982", \
            "0.00886716, 0.0115194, 0.0180424, 0.0335054, 0.0719433", \
            "0.00905778, 0.0116672, 0.0181478, 0.0335939, 0.0720733", \
            "0.0098602, 0.0124151, 0.0188416, 0.0342522, 0.0726282" ) ;
        }
        fall_power (energy_template) {
          values ( \
            "0.00937021, 0.0068833, 0.000637051, -0.0145863, -0.0529081", \
            "0.00925233, 0.00676591, 0.000528035, -0.0146809, -0.0530055", \
            "0.00913316, 0.00662976, 0.000379695, -0.0148088, -0.0531014", \
            "0.0093033, 0.00677284, 0.000483682, -0.0146996, -0.0529445", \
            "0.0103283, 0.0077334, 0.00137288, -0.0138575, -0.0520943" ) ;
        }
      }
      timing () {
        related_pin : "NEGB" ;
        timing_sense : non_unate ;
        cell_rise (delay_template) {
          values ( \
            "0.101031, 0.123088, 0.169618, 0.272074, 0.523859", \
            "0.116545, 0.138572, 0.185107, 0.287657, 0.54033", \
            "0.155296, 0.177176, 0.223694, 0.326431, 0.579282", \
            "0.221731, 0.244681, 0.292386, 0.395976, 0.649042", \
            "0.309092, 0.336583, 0.387545, 0.491965, 0.745489" ) ;
        }
        rise_transition (delay_template) {
          values ( \
            "0.0454624, 0.0688228, 0.127045, 0.271929, 0.642169", \
            "0.0454942, 0.0688793, 0.12709, 0.272644, 0.645683", \
            "0.0458771, 0.0692736, 0.127177, 0.272654, 0.644316", \
            "0.0518166, 0.0737971, 0.130618, 0.273888, 0.645138", \
            "0.0691751, 0.0884817, 0.138938, 0.277565, 0.64558" ) ;
        }
        cell_fall (delay_template) {
          values ( \
            "0.211177, 0.250108, 0.321951, 0.446921, 0.685279", \
            "0.225248, 0.263936, 0.335471, 0.460501, 0.699144", \
            "0.266427, 0.303937, 0.37429, 0.49854, 0.736801", \
            "0.375411, 0.409573, 0.475981, 0.597487, 0.834302", \
            "0.559239, 0.594176, 0.659588, 0.778672, 1.01452" ) ;
        }
        fall_transition (delay_template) {
          values ( \
            "0.0872592, 0.114371, 0.169482, 0.277968, 0.519029", \
            "0.0861958, 0.1135, 0.168827, 0.277866, 0.521091", \
            "0.0819708, 0.109982, 0.166149, 0.276021, 0.520063", \
            "0.073537, 0.101442, 0.158717, 0.270761, 0.516645", \
            "0.0841924, 0.108202, 0.160057, 0.269453, 0.516807" ) ;
        }
      }
      internal_power () {
        related_pin : "NEGB" ;
        rise_power (energy_template) {
          values ( \
            "0.00889666, 0.0115929, 0.0181304, 0.0335958, 0.0720685", \
            "0.00888593, 0.0115721, 0.018107, 0.0335468, 0.071982", \
            "0.00886716, 0.0115194, 0.0180424, 0.0335054, 0.0719433", \
            "0.00905778, 0.0116672, 0.0181478, 0.0335939, 0.0720733", \
            "0.0098602, 0.0124151, 0.0188416, 0.0342522, 0.0726282" ) ;
        }
        fall_power (energy_template) {
          values ( \
            "0.00937021, 0.0068833, 0.000637051, -0.0145863, -0.0529081", \
            "0.00925233, 0.00676591, 0.000528035, -0.0146809, -0.0530055", \
            "0.00913316, 0.00662976, 0.000379695, -0.0148088, -0.0531014", \
            "0.0093033, 0.00677284, 0.000483682, -0.0146996, -0.0529445", \
            "0.0103283, 0.0077334, 0.00137288, -0.0138575, -0.0520943" ) ;
        }
      }
      timing () {
        related_pin : "ONE" ;
        timing_sense : non_unate ;
        cell_rise (delay_template) {
          values ( \
            "0.669592, 0.705274, 0.765992, 0.874946, 1.12763", \
            "0.687307, 0.722919, 0.783634, 0.892597, 1.14543", \
            "0.744574, 0.780211, 0.840974, 0.949943, 1.20271", \
            "0.912419, 0.948069, 1.00881, 1.11777, 1.3706", \
            "1.33309, 1.36885, 1.4296, 1.53861, 1.79133" ) ;
        }
        rise_transition (delay_template) {
          values ( \
            "0.0887569, 0.111602, 0.158423, 0.284301, 0.643775", \
            "0.0888178, 0.111602, 0.158363, 0.284698, 0.645528", \
            "0.0887778, 0.111605, 0.158395, 0.284699, 0.645638", \
            "0.0887201, 0.111551, 0.158421, 0.284666, 0.645336", \
            "0.0890432, 0.111812, 0.158567, 0.284674, 0.645632" ) ;
        }
        cell_fall (delay_template) {
          values ( \
            "0.785987, 0.816091, 0.888162, 1.01709, 1.25847", \
            "0.8035, 0.833581, 0.902731, 1.03182, 1.27369", \
            "0.859889, 0.890005, 0.946392, 1.06845, 1.31033", \
            "1.02569, 1.05572, 1.11221, 1.21453, 1.42453", \
            "1.44429, 1.47445, 1.53078, 1.63312, 1.84312" ) ;
        }
        fall_transition (delay_template) {
          values ( \
            "0.111096, 0.134689, 0.184317, 0.287068, 0.523713", \
            "0.111078, 0.134697, 0.184364, 0.287593, 0.525561", \
            "0.111068, 0.13469, 0.184353, 0.28765, 0.525856", \
            "0.111088, 0.134689, 0.184377, 0.287666, 0.525592", \
            "0.111095, 0.134705, 0.1844, 0.287707, 0.525854" ) ;
        }
      }
      internal_power () {
        related_pin : "ONE" ;
        rise_power (energy_template) {
          values ( \
            "0.0295364, 0.032093, 0.0384917, 0.0539006, 0.0924307", \
            "0.0295088, 0.0320651, 0.0384622, 0.0538294, 0.0922272", \
            "0.0296909, 0.0322473, 0.0386447, 0.0540095, 0.0923893", \
            "0.0305982, 0.0331548, 0.0395523, 0.0549169, 0.0932977", \
            "0.0327862, 0.0353423, 0.0417379, 0.0571009, 0.0954752" ) ;
        }
        fall_power (energy_template) {
          values ( \
            "0.0315483, 0.0289246, 0.0225323, 0.00727706, -0.0309819", \
            "0.0315273, 0.0289048, 0.0225184, 0.00727151, -0.0309946", \
            "0.0317316, 0.0291078, 0.0227197, 0.00747089, -0.0307937", \
            "0.0326167, 0.0299926, 0.0236048, 0.00835571, -0.0299098", \
            "0.0348668, 0.032243, 0.0258534, 0.010604, -0.0276623" ) ;
        }
      }
      timing () {
        related_pin : "TWO" ;
        timing_sense : non_unate ;
        cell_rise (delay_template) {
          values ( \
            "0.669354, 0.70495, 0.765701, 0.874669, 1.12731", \
            "0.687307, 0.722919, 0.783634, 0.892597, 1.14543", \
            "0.744574, 0.780211, 0.840974, 0.949943, 1.20271", \
            "0.912419, 0.948058, 1.00877, 1.11776, 1.3706", \
            "1.33277, 1.36845, 1.42924, 1.5382, 1.79095" ) ;
        }
        rise_transition (delay_template) {
          values ( \
            "0.0887725, 0.111502, 0.158423, 0.284253, 0.643778", \
            "0.0888194, 0.111599, 0.158363, 0.284697, 0.645361", \
            "0.088765, 0.111599, 0.158292, 0.284699, 0.645638", \
            "0.088813, 0.111534, 0.158431, 0.284547, 0.645336", \
            "0.0890432, 0.111796, 0.158559, 0.284616, 0.645633" ) ;
        }
        cell_fall (delay_template) {
          values ( \
            "0.78519, 0.815334, 0.888162, 1.01709, 1.25847", \
            "0.803149, 0.83326, 0.902731, 1.03182, 1.27369", \
            "0.859647, 0.889764, 0.946151, 1.06845, 1.31033", \
            "1.02531, 1.0555, 1.11179, 1.21421, 1.42421", \
            "1.44379, 1.47385, 1.53032, 1.63264, 1.84266" ) ;
        }
        fall_transition (delay_template) {
          values ( \
            "0.111096, 0.134689, 0.184317, 0.287068, 0.523713", \
            "0.111078, 0.134697, 0.184364, 0.287593, 0.525784", \
            "0.111068, 0.13469, 0.184353, 0.28765, 0.525856", \
            "0.111088, 0.134689, 0.184377, 0.287666, 0.525592", \
            "0.111095, 0.134705, 0.1844, 0.287656, 0.525854" ) ;
        }
      }
      internal_power () {
        related_pin : "TWO" ;
        rise_power (energy_template) {
          values ( \
            "0.0295368, 0.0320934, 0.038492, 0.0539009, 0.0924308", \
            "0.0295144, 0.0320706, 0.038468, 0.053835, 0.0922314", \
            "0.029704, 0.0322611, 0.0386579, 0.0540225, 0.0924036", \
            "0.030617, 0.0331737, 0.0395712, 0.0549357, 0.0933144", \
            "0.0328074, 0.0353632, 0.0417589, 0.0571232, 0.0954974" ) ;
        }
        fall_power (energy_template) {
          values ( \
            "0.0315488, 0.0289251, 0.0225328, 0.00727796, -0.0309814", \
            "0.0315323, 0.0289098, 0.0225235, 0.00727681, -0.0309894", \
            "0.0317443, 0.0291206, 0.0227323, 0.00748363, -0.030781", \
            "0.0326352, 0.0300111, 0.0236229, 0.00837329, -0.0298915", \
            "0.0348882, 0.0322637, 0.0258746, 0.0106258, -0.0276408" ) ;
        }
      }
      timing () {
        related_pin : "X0" ;
        timing_sense : non_unate ;
        cell_rise (delay_template) {
          values ( \
            "0.65982, 0.695426, 0.756135, 0.865124, 1.11778", \
            "0.648188, 0.683771, 0.744514, 0.853493, 1.10631", \
            "0.659832, 0.683367, 0.736355, 0.845324, 1.09813", \
            "0.78801, 0.811537, 0.859707, 0.96323, 1.2158", \
            "1.10902, 1.13259, 1.18073, 1.28425, 1.53684" ) ;
        }
        rise_transition (delay_template) {
          values ( \
            "0.0887618, 0.111602, 0.158358, 0.284242, 0.643767", \
            "0.0887915, 0.1116, 0.158333, 0.284698, 0.645207", \
            "0.0888133, 0.111632, 0.158401, 0.284636, 0.645898", \
            "0.0892016, 0.112005, 0.158723, 0.284735, 0.645634", \
            "0.0940731, 0.116803, 0.162235, 0.285989, 0.644834" ) ;
        }
        cell_fall (delay_template) {
          values ( \
            "0.775718, 0.812093, 0.887651, 1.01656, 1.25795", \
            "0.787312, 0.829455, 0.904968, 1.03406, 1.27593", \
            "0.831914, 0.874016, 0.949541, 1.07865, 1.32052", \
            "0.95974, 1.00187, 1.07738, 1.20645, 1.44832", \
            "1.283, 1.32511, 1.40059, 1.52959, 1.77144" ) ;
        }
        fall_transition (delay_template) {
          values ( \
            "0.11107, 0.134688, 0.184334, 0.287071, 0.523712", \
            "0.111072, 0.13469, 0.184328, 0.287677, 0.525856", \
            "0.111086, 0.134691, 0.184378, 0.287578, 0.52585", \
            "0.111072, 0.134689, 0.184378, 0.287566, 0.525858", \
            "0.111064, 0.134688, 0.184403, 0.287667, 0.52565" ) ;
        }
      }
      internal_power () {
        related_pin : "X0" ;
        rise_power (energy_template) {
          values ( \
            "0.029603, 0.0321595, 0.0385584, 0.0539673, 0.0924975", \
            "0.0295936, 0.0321495, 0.0385479, 0.0539138, 0.0923075", \
            "0.0297609, 0.0323171, 0.0387143, 0.0540792, 0.0924593", \
            "0.0311003, 0.0336556, 0.0400519, 0.055413, 0.0937862", \
            "0.0346752, 0.037223, 0.043604, 0.0589395, 0.0973002" ) ;
        }
        fall_power (energy_template) {
          values ( \
            "0.0316529, 0.0290293, 0.022637, 0.00738122, -0.0308777", \
            "0.0316352, 0.0290123, 0.0226258, 0.00737876, -0.0308874", \
            "0.0318175, 0.0291934, 0.022805, 0.00755532, -0.0307094", \
            "0.0331683, 0.0305448, 0.0241557, 0.00890676, -0.0293598", \
            "0.0371338, 0.0345081, 0.0281171, 0.0128592, -0.0254095" ) ;
        }
      }
      timing () {
        related_pin : "X1" ;
        timing_sense : non_unate ;
        cell_rise (delay_template) {
          values ( \
            "0.660382, 0.695995, 0.756755, 0.865693, 1.11834", \
            "0.648701, 0.684368, 0.745118, 0.854058, 1.10685", \
            "0.659933, 0.683456, 0.737405, 0.846351, 1.09916", \
            "0.788127, 0.81165, 0.859793, 0.963323, 1.21592", \
            "1.10913, 1.13266, 1.18081, 1.28434, 1.53694" ) ;
        }
        rise_transition (delay_template) {
          values ( \
            "0.0887798, 0.111603, 0.158294, 0.284288, 0.643766", \
            "0.0887603, 0.111596, 0.158262, 0.284621, 0.645601", \
            "0.0888105, 0.111637, 0.158439, 0.284587, 0.645308", \
            "0.0892637, 0.112098, 0.158753, 0.284793, 0.64494", \
            "0.0941769, 0.116955, 0.16231, 0.286129, 0.644491" ) ;
        }
        cell_fall (delay_template) {
          values ( \
            "0.776246, 0.812219, 0.887783, 1.01669, 1.25807", \
            "0.787435, 0.829585, 0.905087, 1.03418, 1.27606", \
            "0.831988, 0.874118, 0.949626, 1.07873, 1.32061", \
            "0.959888, 1.00198, 1.07747, 1.20658, 1.44844", \
            "1.28309, 1.3252, 1.40069, 1.52971, 1.77155" ) ;
        }
        fall_transition (delay_template) {
          values ( \
            "0.11107, 0.134688, 0.184347, 0.286973, 0.523676", \
            "0.1111, 0.134697, 0.184372, 0.287614, 0.52558", \
            "0.11107, 0.134694, 0.184381, 0.287618, 0.525621", \
            "0.111081, 0.134689, 0.184339, 0.287599, 0.525855", \
            "0.111063, 0.134685, 0.184402, 0.287836, 0.525652" ) ;
        }
      }
      internal_power () {
        related_pin : "X1" ;
        rise_power (energy_template) {
          values ( \
            "0.0296, 0.0321571, 0.0385551, 0.0539646, 0.0924951", \
            "0.0295897, 0.0321463, 0.0385436, 0.0539107, 0.0923097", \
            "0.0297561, 0.0323127, 0.0387096, 0.0540748, 0.0924503", \
            "0.0310961, 0.0336511, 0.0400477, 0.0554062, 0.0937811", \
            "0.0346754, 0.0372211, 0.043603, 0.0589388, 0.0972959" ) ;
        }
        fall_power (energy_template) {
          values ( \
            "0.03165, 0.0290265, 0.0226342, 0.00737866, -0.0308801", \
            "0.031631, 0.0290083, 0.0226218, 0.00737444, -0.0308916", \
            "0.031812, 0.0291883, 0.0228, 0.00755056, -0.0307142", \
            "0.0331628, 0.0305391, 0.0241527, 0.00890134, -0.0293652", \
            "0.0371322, 0.0345073, 0.0281179, 0.0128579, -0.0254104" ) ;
        }
      }
      timing () {
        related_pin : "ZERO" ;
        timing_sense : non_unate ;
        cell_rise (delay_template) {
          values ( \
            "0.669592, 0.705274, 0.765992, 0.874946, 1.12763", \
            "0.687217, 0.7228, 0.783542, 0.892523, 1.14533", \
            "0.744473, 0.780108, 0.840828, 0.949792, 1.2026", \
            "0.912387, 0.948069, 1.00881, 1.11777, 1.37057", \
            "1.33309, 1.36885, 1.4296, 1.53861, 1.79133" ) ;
        }
        rise_transition (delay_template) {
          values ( \
            "0.0887725, 0.111602, 0.158309, 0.284301, 0.643778", \
            "0.0888194, 0.111602, 0.158355, 0.284698, 0.645528", \
            "0.0887778, 0.111605, 0.158395, 0.284626, 0.645304", \
            "0.088813, 0.111551, 0.158431, 0.284666, 0.644776", \
            "0.0889778, 0.111812, 0.158567, 0.284674, 0.645633" ) ;
        }
        cell_fall (delay_template) {
          values ( \
            "0.785987, 0.816091, 0.872488, 1.00004, 1.24137", \
            "0.8035, 0.833581, 0.890001, 1.01607, 1.25791", \
            "0.859889, 0.890005, 0.946392, 1.05519, 1.29703", \
            "1.02569, 1.05572, 1.11221, 1.21453, 1.42453", \
            "1.44429, 1.47445, 1.53078, 1.63312, 1.84312" ) ;
        }
        fall_transition (delay_template) {
          values ( \
            "0.111017, 0.134611, 0.184264, 0.287009, 0.523643", \
            "0.11102, 0.134613, 0.18429, 0.287589, 0.525784", \
            "0.111006, 0.134613, 0.184287, 0.287503, 0.525758", \
            "0.111019, 0.134618, 0.184302, 0.28761, 0.525487", \
            "0.111036, 0.134637, 0.18432, 0.287707, 0.525583" ) ;
        }
      }
      internal_power () {
        related_pin : "ZERO" ;
        rise_power (energy_template) {
          values ( \
            "0.0294696, 0.032026, 0.0384243, 0.0538336, 0.0923635", \
            "0.0294272, 0.0319835, 0.038381, 0.0537477, 0.0921455", \
            "0.0295914, 0.0321484, 0.0385453, 0.0539096, 0.0922915", \
            "0.0304622, 0.0330192, 0.0394169, 0.0547806, 0.0931621", \
            "0.0326174, 0.0351734, 0.0415694, 0.0569323, 0.0953058" ) ;
        }
        fall_power (energy_template) {
          values ( \
            "0.0314422, 0.0288184, 0.0224263, 0.00717169, -0.0310874", \
            "0.0314165, 0.028794, 0.0224081, 0.0071619, -0.0311042", \
            "0.03161, 0.0289864, 0.0225986, 0.00735035, -0.0309142", \
            "0.0324589, 0.0298345, 0.0234473, 0.00819795, -0.0300668", \
            "0.0346637, 0.03204, 0.0256509, 0.0104025, -0.0278636" ) ;
        }
      }
    }
  }
}
