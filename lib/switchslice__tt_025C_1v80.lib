/* switchslice library at tt_025C_1v80, written by switchslice char from ngspice runs on the netlists that
   signoff extract writes; do not edit, run switchslice char again */
library (switchslice__tt_025C_1v80) {
  technology (cmos) ;
  delay_model : table_lookup ;
  time_unit : "1ns" ;
  voltage_unit : "1V" ;
  current_unit : "1mA" ;
  pulling_resistance_unit : "1kohm" ;
  leakage_power_unit : "1nW" ;
  capacitive_load_unit (1, pf) ;
  nom_process : 1 ;
  nom_voltage : 1.8 ;
  nom_temperature : 25 ;
  operating_conditions (tt_025C_1v80) {
    process : 1 ;
    voltage : 1.8 ;
    temperature : 25 ;
  }
  default_operating_conditions : tt_025C_1v80 ;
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
    cell_leakage_power : 0.386822 ;
    leakage_power () {
      when : "!A" ;
      value : 0.00695065 ;
    }
    leakage_power () {
      when : "A" ;
      value : 0.766694 ;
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
      capacitance : 0.00509957 ;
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
            "0.0194974, 0.0266612, 0.0435978, 0.0829471, 0.179673", \
            "0.0337773, 0.0418987, 0.058305, 0.0975697, 0.194944", \
            "0.0531285, 0.0676697, 0.0942671, 0.1376, 0.234183", \
            "0.0805242, 0.103201, 0.146661, 0.219178, 0.336376", \
            "0.126671, 0.158369, 0.221597, 0.333979, 0.523645" ) ;
        }
        rise_transition (delay_template) {
          values ( \
            "0.0157375, 0.0253482, 0.0493159, 0.106939, 0.250818", \
            "0.0225494, 0.0292756, 0.0500859, 0.10692, 0.250886", \
            "0.0416534, 0.0524071, 0.0717671, 0.11542, 0.250921", \
            "0.0709078, 0.0891847, 0.1225, 0.175313, 0.28132", \
            "0.123204, 0.148611, 0.200514, 0.288371, 0.426799" ) ;
        }
        cell_fall (delay_template) {
          values ( \
            "0.0119218, 0.0151374, 0.0227625, 0.0406179, 0.084934", \
            "0.0211334, 0.0268683, 0.0372601, 0.0555931, 0.0999862", \
            "0.0286582, 0.0389434, 0.0578407, 0.0883918, 0.13822", \
            "0.0313401, 0.0481981, 0.0794612, 0.130736, 0.213856", \
            "0.0172858, 0.0436346, 0.0928516, 0.174587, 0.308705" ) ;
        }
        fall_transition (delay_template) {
          values ( \
            "0.0063002, 0.0101688, 0.0198482, 0.0431202, 0.101206", \
            "0.0133487, 0.0170455, 0.0241533, 0.0439537, 0.101221", \
            "0.0269425, 0.0332871, 0.0449774, 0.0644465, 0.108382", \
            "0.0530222, 0.0631125, 0.0817317, 0.11312, 0.165077", \
            "0.105064, 0.120604, 0.149508, 0.197664, 0.279023" ) ;
        }
      }
      internal_power () {
        related_pin : "A" ;
        rise_power (energy_template) {
          values ( \
            "0.0146014, 0.0182144, 0.0267615, 0.0465116, 0.0953136", \
            "0.0142178, 0.0175458, 0.0258761, 0.0457038, 0.0946274", \
            "0.0149985, 0.0181492, 0.0261234, 0.0454915, 0.0941693", \
            "0.0178252, 0.0207162, 0.0283033, 0.0470957, 0.0948521", \
            "0.0257772, 0.0281815, 0.0350337, 0.0528537, 0.0994266" ) ;
        }
        fall_power (energy_template) {
          values ( \
            "-0.00442698, -0.00739319, -0.0152389, -0.0345307, -0.0830599", \
            "-0.00524976, -0.00821742, -0.0158882, -0.034913, -0.083244", \
            "-0.0050984, -0.0083534, -0.0162934, -0.0353544, -0.0835317", \
            "-0.00271909, -0.00652152, -0.0152942, -0.0350916, -0.0836107", \
            "0.00506074, 0.000527366, -0.00967246, -0.0315425, -0.0818939" ) ;
        }
      }
    }
  }
  cell (mux2p_1) {
    area : 22.1952 ;
    cell_leakage_power : 0.31014 ;
    leakage_power () {
      when : "!A0&!A1&!S" ;
      value : 0.397085 ;
    }
    leakage_power () {
      when : "!A0&!A1&S" ;
      value : 0.591579 ;
    }
    leakage_power () {
      when : "!A0&A1&!S" ;
      value : 0.402444 ;
    }
    leakage_power () {
      when : "!A0&A1&S" ;
      value : 0.219954 ;
    }
    leakage_power () {
      when : "A0&!A1&!S" ;
      value : 0.0254608 ;
    }
    leakage_power () {
      when : "A0&!A1&S" ;
      value : 0.596938 ;
    }
    leakage_power () {
      when : "A0&A1&!S" ;
      value : 0.0265843 ;
    }
    leakage_power () {
      when : "A0&A1&S" ;
      value : 0.221078 ;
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
      capacitance : 0.0054829 ;
      related_power_pin : VPWR ;
      related_ground_pin : VGND ;
    }
    pin (A1) {
      direction : input ;
      capacitance : 0.00562294 ;
      related_power_pin : VPWR ;
      related_ground_pin : VGND ;
    }
    pin (S) {
      direction : input ;
      capacitance : 0.00300801 ;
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
            "0.173306, 0.192851, 0.228298, 0.30645, 0.499656", \
            "0.169683, 0.189219, 0.224665, 0.30278, 0.496074", \
            "0.173205, 0.192666, 0.228031, 0.306127, 0.499506", \
            "0.17593, 0.196415, 0.232337, 0.310307, 0.503551", \
            "0.161175, 0.18385, 0.221386, 0.298993, 0.491996" ) ;
        }
        rise_transition (delay_template) {
          values ( \
            "0.0451942, 0.058997, 0.0975538, 0.207705, 0.493659", \
            "0.0451889, 0.0589771, 0.0975723, 0.207747, 0.494912", \
            "0.0450976, 0.0588641, 0.0975079, 0.207659, 0.494866", \
            "0.0484018, 0.0620013, 0.0988729, 0.207595, 0.494469", \
            "0.0553071, 0.0688257, 0.102737, 0.208342, 0.495019" ) ;
        }
        cell_fall (delay_template) {
          values ( \
            "0.247435, 0.266793, 0.302125, 0.365599, 0.49741", \
            "0.261636, 0.280963, 0.316298, 0.379723, 0.511554", \
            "0.304568, 0.323856, 0.359142, 0.422564, 0.554422", \
            "0.431066, 0.450282, 0.485514, 0.548917, 0.680861", \
            "0.717347, 0.738944, 0.777421, 0.843942, 0.977417" ) ;
        }
        fall_transition (delay_template) {
          values ( \
            "0.0407233, 0.0542275, 0.082027, 0.142561, 0.296057", \
            "0.0407269, 0.0542099, 0.0819643, 0.142556, 0.296038", \
            "0.040756, 0.0542512, 0.0820599, 0.142568, 0.295972", \
            "0.0407616, 0.0543554, 0.0820553, 0.142639, 0.296018", \
            "0.0500103, 0.0636518, 0.0906873, 0.148878, 0.298631" ) ;
        }
      }
      internal_power () {
        related_pin : "A0" ;
        rise_power (energy_template) {
          values ( \
            "0.0120226, 0.0152734, 0.023447, 0.043021, 0.0918463", \
            "0.0118832, 0.0151338, 0.0233059, 0.0428791, 0.0914922", \
            "0.0116614, 0.0149046, 0.0230612, 0.0426225, 0.0912407", \
            "0.0116184, 0.0148307, 0.0229505, 0.0424483, 0.0910752", \
            "0.0121738, 0.0153277, 0.0233572, 0.0427966, 0.0914167" ) ;
        }
        fall_power (energy_template) {
          values ( \
            "0.0251244, 0.0219521, 0.0140588, -0.00514849, -0.0536039", \
            "0.0252022, 0.0220257, 0.0141259, -0.00508138, -0.0535357", \
            "0.0268058, 0.0236259, 0.0157172, -0.00349358, -0.0519476", \
            "0.0326829, 0.029486, 0.0215427, 0.0023208, -0.0461129", \
            "0.0452567, 0.0419402, 0.0338925, 0.0146109, -0.0338017" ) ;
        }
      }
      timing () {
        related_pin : "A1" ;
        timing_sense : positive_unate ;
        cell_rise (delay_template) {
          values ( \
            "0.188818, 0.208414, 0.243891, 0.322018, 0.515266", \
            "0.181465, 0.201063, 0.236535, 0.31469, 0.507927", \
            "0.180672, 0.20031, 0.235791, 0.313915, 0.507222", \
            "0.179338, 0.200053, 0.236169, 0.314125, 0.507389", \
            "0.162555, 0.185376, 0.223037, 0.300658, 0.493685" ) ;
        }
        rise_transition (delay_template) {
          values ( \
            "0.0453413, 0.0591912, 0.0976714, 0.207774, 0.493705", \
            "0.0453499, 0.0591959, 0.0976655, 0.207616, 0.494249", \
            "0.0457842, 0.0595567, 0.0978173, 0.207655, 0.495121", \
            "0.0490143, 0.0626106, 0.0994027, 0.207816, 0.495125", \
            "0.055607, 0.0692109, 0.102886, 0.208172, 0.494965" ) ;
        }
        cell_fall (delay_template) {
          values ( \
            "0.244658, 0.264032, 0.299408, 0.362849, 0.494698", \
            "0.258501, 0.277823, 0.313175, 0.376585, 0.50843", \
            "0.302539, 0.321845, 0.357142, 0.420543, 0.552395", \
            "0.429838, 0.449075, 0.48428, 0.547691, 0.679639", \
            "0.716414, 0.73803, 0.776508, 0.843064, 0.976611" ) ;
        }
        fall_transition (delay_template) {
          values ( \
            "0.0407257, 0.0542313, 0.0819662, 0.142531, 0.296054", \
            "0.0407546, 0.0542246, 0.0819672, 0.142577, 0.296039", \
            "0.040774, 0.0542573, 0.0819915, 0.142588, 0.296042", \
            "0.0408031, 0.0543222, 0.0821412, 0.142638, 0.296043", \
            "0.0500634, 0.0636506, 0.090787, 0.148924, 0.298642" ) ;
        }
      }
      internal_power () {
        related_pin : "A1" ;
        rise_power (energy_template) {
          values ( \
            "0.0139912, 0.017238, 0.0254049, 0.044977, 0.0938046", \
            "0.0138848, 0.0171315, 0.0252951, 0.0448586, 0.0934862", \
            "0.0137014, 0.0169393, 0.0250878, 0.0446384, 0.093256", \
            "0.0137162, 0.0169239, 0.02504, 0.0445363, 0.0931551", \
            "0.0142756, 0.0174281, 0.0254558, 0.0448933, 0.0934934" ) ;
        }
        fall_power (energy_template) {
          values ( \
            "0.0231327, 0.0199637, 0.0120734, -0.00713214, -0.0555888", \
            "0.0230946, 0.0199188, 0.0120203, -0.00718609, -0.0556428", \
            "0.0247702, 0.0215907, 0.0136817, -0.00552857, -0.0539831", \
            "0.0306719, 0.0274741, 0.0195305, 0.000307594, -0.0481247", \
            "0.0432974, 0.0399776, 0.0319251, 0.0126478, -0.0357671" ) ;
        }
      }
      timing () {
        related_pin : "S" ;
        timing_sense : non_unate ;
        cell_rise (delay_template) {
          values ( \
            "0.233981, 0.25354, 0.288979, 0.367059, 0.560344", \
            "0.249095, 0.268651, 0.30409, 0.382251, 0.575542", \
            "0.288127, 0.307684, 0.343118, 0.421282, 0.614554", \
            "0.441405, 0.46103, 0.496477, 0.574481, 0.767777", \
            "0.835044, 0.856349, 0.892617, 0.970248, 1.16332" ) ;
        }
        rise_transition (delay_template) {
          values ( \
            "0.0453387, 0.0591567, 0.0976637, 0.20772, 0.493689", \
            "0.0453412, 0.0591841, 0.0976619, 0.207652, 0.494843", \
            "0.0453626, 0.059199, 0.0976725, 0.20773, 0.49507", \
            "0.0472111, 0.0607882, 0.098342, 0.207852, 0.495061", \
            "0.0523104, 0.0652229, 0.100428, 0.20796, 0.494984" ) ;
        }
        cell_fall (delay_template) {
          values ( \
            "0.281855, 0.301171, 0.336525, 0.39995, 0.531774", \
            "0.297287, 0.316623, 0.351936, 0.415388, 0.547207", \
            "0.329909, 0.349237, 0.384563, 0.447982, 0.579801", \
            "0.376331, 0.395684, 0.430962, 0.494386, 0.62625", \
            "0.443707, 0.463012, 0.498344, 0.561785, 0.693695" ) ;
        }
        fall_transition (delay_template) {
          values ( \
            "0.0407505, 0.0542352, 0.0819683, 0.142572, 0.296047", \
            "0.0407349, 0.0542907, 0.0820122, 0.142586, 0.296045", \
            "0.0407601, 0.0542417, 0.0820203, 0.142571, 0.296036", \
            "0.0407634, 0.0542566, 0.0820497, 0.142587, 0.296032", \
            "0.0409712, 0.0545134, 0.0822508, 0.142732, 0.2961" ) ;
        }
      }
      internal_power () {
        related_pin : "S" ;
        rise_power (energy_template) {
          values ( \
            "0.0176115, 0.0208588, 0.0290264, 0.0485992, 0.0974279", \
            "0.0172294, 0.0204768, 0.028642, 0.0482087, 0.096822", \
            "0.0171023, 0.0203489, 0.0285127, 0.0480763, 0.0966826", \
            "0.0175942, 0.0208323, 0.0289774, 0.0485289, 0.097137", \
            "0.0200154, 0.0232145, 0.0313064, 0.0508081, 0.0993652" ) ;
        }
        fall_power (energy_template) {
          values ( \
            "0.0277419, 0.0245704, 0.0166764, -0.00252938, -0.0509863", \
            "0.0272759, 0.0241005, 0.0162024, -0.00300282, -0.0514584", \
            "0.0278685, 0.0246901, 0.0167869, -0.00242096, -0.0508765", \
            "0.0301937, 0.0270122, 0.0190996, -0.000110053, -0.0485636", \
            "0.0360657, 0.0328794, 0.024963, 0.00574206, -0.0427043" ) ;
        }
      }
    }
  }
  cell (xor2x_1) {
    area : 22.1952 ;
    cell_leakage_power : 0.795484 ;
    leakage_power () {
      when : "!A&!B" ;
      value : 0.60105 ;
    }
    leakage_power () {
      when : "!A&B" ;
      value : 0.795487 ;
    }
    leakage_power () {
      when : "A&!B" ;
      value : 0.795484 ;
    }
    leakage_power () {
      when : "A&B" ;
      value : 0.989913 ;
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
      capacitance : 0.00632675 ;
      related_power_pin : VPWR ;
      related_ground_pin : VGND ;
    }
    pin (B) {
      direction : input ;
      capacitance : 0.00382196 ;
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
            "0.20403, 0.237551, 0.3133, 0.481221, 0.885714", \
            "0.2186, 0.252122, 0.327879, 0.495829, 0.900368", \
            "0.25825, 0.291743, 0.367528, 0.535554, 0.940178", \
            "0.342751, 0.377073, 0.453783, 0.622443, 1.02728", \
            "0.469495, 0.506462, 0.587295, 0.760555, 1.16843" ) ;
        }
        rise_transition (delay_template) {
          values ( \
            "0.0295018, 0.0486549, 0.0974565, 0.215759, 0.513245", \
            "0.0294962, 0.048665, 0.0974562, 0.215765, 0.513096", \
            "0.0295152, 0.0486835, 0.0974611, 0.215774, 0.513099", \
            "0.0353339, 0.0527469, 0.0993212, 0.215832, 0.513209", \
            "0.0521736, 0.0696791, 0.113697, 0.22607, 0.515153" ) ;
        }
        cell_fall (delay_template) {
          values ( \
            "0.143233, 0.175069, 0.251397, 0.43131, 0.878593", \
            "0.157668, 0.189474, 0.265821, 0.445784, 0.893374", \
            "0.190936, 0.222658, 0.298908, 0.478909, 0.926688", \
            "0.244583, 0.276885, 0.355604, 0.539725, 0.986437", \
            "0.317038, 0.378737, 0.50848, 0.753383, 1.23165" ) ;
        }
        fall_transition (delay_template) {
          values ( \
            "0.0217002, 0.036243, 0.0726205, 0.160073, 0.377696", \
            "0.021702, 0.0362417, 0.0725842, 0.159954, 0.378533", \
            "0.0217303, 0.0362702, 0.072582, 0.159912, 0.378536", \
            "0.0281638, 0.0424049, 0.0757466, 0.160099, 0.378416", \
            "0.0397928, 0.0567401, 0.0941521, 0.174451, 0.378973" ) ;
        }
      }
      internal_power () {
        related_pin : "A" ;
        rise_power (energy_template) {
          values ( \
            "0.0076947, 0.00780401, 0.0079423, 0.00806193, 0.00823167", \
            "0.00740377, 0.00751591, 0.00767124, 0.00780869, 0.00790688", \
            "0.00729852, 0.0073756, 0.00750923, 0.00766009, 0.0077796", \
            "0.0077523, 0.00774666, 0.00777463, 0.00786059, 0.00797148", \
            "0.00963298, 0.00946255, 0.00926527, 0.00913583, 0.00908027" ) ;
        }
        fall_power (energy_template) {
          values ( \
            "0.0111191, 0.0112412, 0.0113832, 0.0115002, 0.0116211", \
            "0.0108906, 0.0110003, 0.0111384, 0.011273, 0.0113937", \
            "0.0108218, 0.0109071, 0.0110209, 0.0111503, 0.0112958", \
            "0.011212, 0.01125, 0.0113004, 0.0113604, 0.0114687", \
            "0.012885, 0.0128468, 0.012785, 0.0126968, 0.0126048" ) ;
        }
      }
      timing () {
        related_pin : "B" ;
        timing_sense : non_unate ;
        cell_rise (delay_template) {
          values ( \
            "0.178978, 0.212379, 0.287982, 0.455802, 0.86022", \
            "0.192518, 0.225914, 0.301502, 0.469334, 0.873786", \
            "0.223274, 0.256609, 0.332141, 0.499918, 0.904393", \
            "0.264032, 0.297085, 0.37204, 0.539014, 0.943184", \
            "0.329948, 0.363723, 0.438478, 0.603983, 1.00688" ) ;
        }
        rise_transition (delay_template) {
          values ( \
            "0.0295065, 0.0486766, 0.0974655, 0.215757, 0.513297", \
            "0.0295167, 0.0486672, 0.0974574, 0.215763, 0.513196", \
            "0.02944, 0.0486217, 0.09744, 0.215755, 0.513254", \
            "0.0292328, 0.0484653, 0.0972683, 0.215691, 0.513084", \
            "0.0305819, 0.0491191, 0.0974103, 0.215722, 0.513109" ) ;
        }
        cell_fall (delay_template) {
          values ( \
            "0.146715, 0.177578, 0.25307, 0.4327, 0.880049", \
            "0.161805, 0.19269, 0.268192, 0.447784, 0.895395", \
            "0.202616, 0.233536, 0.30905, 0.488591, 0.936038", \
            "0.267138, 0.298061, 0.373485, 0.553061, 1.00056", \
            "0.355609, 0.3866, 0.462168, 0.64166, 1.0888" ) ;
        }
        fall_transition (delay_template) {
          values ( \
            "0.0216696, 0.0362177, 0.0725872, 0.160107, 0.377691", \
            "0.0216663, 0.0362379, 0.0726081, 0.15996, 0.378537", \
            "0.0218267, 0.0363134, 0.072616, 0.159907, 0.378535", \
            "0.0223841, 0.0367114, 0.072866, 0.16002, 0.378365", \
            "0.0241159, 0.0378788, 0.073298, 0.160221, 0.378764" ) ;
        }
      }
      internal_power () {
        related_pin : "B" ;
        rise_power (energy_template) {
          values ( \
            "0.00857552, 0.00868108, 0.00880765, 0.00891378, 0.00907538", \
            "0.00841634, 0.00852306, 0.00865296, 0.00875688, 0.00882956", \
            "0.00840243, 0.00850837, 0.00864948, 0.00877141, 0.00885339", \
            "0.00880588, 0.0089023, 0.00903692, 0.00917554, 0.00927567", \
            "0.0102435, 0.0103164, 0.010438, 0.0105834, 0.0106817" ) ;
        }
        fall_power (energy_template) {
          values ( \
            "0.0115664, 0.0116849, 0.0118219, 0.0119391, 0.0120677", \
            "0.0114003, 0.0115148, 0.0116517, 0.0117753, 0.0118856", \
            "0.0114655, 0.0115721, 0.0117069, 0.0118404, 0.0119627", \
            "0.0119478, 0.0120437, 0.012169, 0.0123007, 0.0124332", \
            "0.0134708, 0.0135463, 0.0136573, 0.013779, 0.0139142" ) ;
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
            "0.110696, 0.125276, 0.159113, 0.237166, 0.430384", \
            "0.125132, 0.139686, 0.173502, 0.251596, 0.444862", \
            "0.158375, 0.172864, 0.206606, 0.284738, 0.478178", \
            "0.211461, 0.226656, 0.261084, 0.346098, 0.538157", \
            "0.277181, 0.306696, 0.387269, 0.533061, 0.782301" ) ;
        }
        rise_transition (delay_template) {
          values ( \
            "0.0523715, 0.0694946, 0.115031, 0.228363, 0.515434", \
            "0.0523867, 0.0695182, 0.115008, 0.228445, 0.515433", \
            "0.0566032, 0.0715878, 0.115129, 0.22846, 0.515431", \
            "0.101477, 0.119605, 0.159922, 0.250194, 0.515808", \
            "0.179663, 0.208907, 0.271886, 0.384561, 0.60092" ) ;
        }
        cell_fall (delay_template) {
          values ( \
            "0.164607, 0.178992, 0.208812, 0.267753, 0.397349", \
            "0.179179, 0.193557, 0.223394, 0.28236, 0.411976", \
            "0.21879, 0.233146, 0.263017, 0.322077, 0.45179", \
            "0.302129, 0.317321, 0.348481, 0.408657, 0.538871", \
            "0.425528, 0.443069, 0.478246, 0.543794, 0.678747" ) ;
        }
        fall_transition (delay_template) {
          values ( \
            "0.0510286, 0.0621537, 0.088541, 0.149617, 0.305664", \
            "0.0510531, 0.062176, 0.0885453, 0.149612, 0.305705", \
            "0.0512745, 0.0623857, 0.0887209, 0.149688, 0.305706", \
            "0.0955523, 0.103205, 0.123454, 0.16925, 0.306571", \
            "0.196138, 0.203584, 0.227917, 0.289528, 0.419354" ) ;
        }
      }
      internal_power () {
        related_pin : "A" ;
        rise_power (energy_template) {
          values ( \
            "0.0111191, 0.0112412, 0.0113832, 0.0115002, 0.0116211", \
            "0.0108906, 0.0110003, 0.0111384, 0.011273, 0.0113937", \
            "0.0108218, 0.0109071, 0.0110209, 0.0111503, 0.0112958", \
            "0.011212, 0.01125, 0.0113004, 0.0113604, 0.0114687", \
            "0.012885, 0.0128468, 0.012785, 0.0126968, 0.0126048" ) ;
        }
        fall_power (energy_template) {
          values ( \
            "0.0076947, 0.00780401, 0.0079423, 0.00806193, 0.00823167", \
            "0.00740377, 0.00751591, 0.00767124, 0.00780869, 0.00790688", \
            "0.00729852, 0.0073756, 0.00750923, 0.00766009, 0.0077796", \
            "0.0077523, 0.00774666, 0.00777463, 0.00786059, 0.00797148", \
            "0.00963298, 0.00946255, 0.00926527, 0.00913583, 0.00908027" ) ;
        }
      }
      timing () {
        related_pin : "B" ;
        timing_sense : non_unate ;
        cell_rise (delay_template) {
          values ( \
            "0.114798, 0.128266, 0.161048, 0.238809, 0.432075", \
            "0.129888, 0.143376, 0.176159, 0.253859, 0.447138", \
            "0.170696, 0.184216, 0.217041, 0.294671, 0.487865", \
            "0.235209, 0.248751, 0.281542, 0.359103, 0.552234", \
            "0.323623, 0.337268, 0.370135, 0.447804, 0.6408" ) ;
        }
        rise_transition (delay_template) {
          values ( \
            "0.051936, 0.0691354, 0.114811, 0.228376, 0.51544", \
            "0.0519419, 0.069175, 0.11485, 0.228415, 0.515516", \
            "0.0539595, 0.0707005, 0.11554, 0.228509, 0.515426", \
            "0.0598348, 0.0753312, 0.118812, 0.230689, 0.516473", \
            "0.0761889, 0.0890585, 0.127128, 0.233503, 0.518122" ) ;
        }
        cell_fall (delay_template) {
          values ( \
            "0.139558, 0.153808, 0.183476, 0.242322, 0.371879", \
            "0.153112, 0.167355, 0.197009, 0.255857, 0.385413", \
            "0.184009, 0.198166, 0.227712, 0.286469, 0.416005", \
            "0.225064, 0.238998, 0.268131, 0.32606, 0.454849", \
            "0.288566, 0.30387, 0.334127, 0.391668, 0.519008" ) ;
        }
        fall_transition (delay_template) {
          values ( \
            "0.0510059, 0.0622004, 0.0886389, 0.149725, 0.30574", \
            "0.0509306, 0.0621307, 0.0885972, 0.149694, 0.305752", \
            "0.0500722, 0.0614447, 0.0881464, 0.14946, 0.30562", \
            "0.0489609, 0.0602742, 0.0866957, 0.147634, 0.3045", \
            "0.0602036, 0.0696338, 0.092041, 0.148954, 0.304011" ) ;
        }
      }
      internal_power () {
        related_pin : "B" ;
        rise_power (energy_template) {
          values ( \
            "0.0115664, 0.0116849, 0.0118219, 0.0119391, 0.0120677", \
            "0.0114003, 0.0115148, 0.0116517, 0.0117753, 0.0118856", \
            "0.0114655, 0.0115721, 0.0117069, 0.0118404, 0.0119627", \
            "0.0119478, 0.0120437, 0.012169, 0.0123007, 0.0124332", \
            "0.0134708, 0.0135463, 0.0136573, 0.013779, 0.0139142" ) ;
        }
        fall_power (energy_template) {
          values ( \
            "0.00857552, 0.00868108, 0.00880765, 0.00891378, 0.00907538", \
            "0.00841634, 0.00852306, 0.00865296, 0.00875688, 0.00882956", \
            "0.00840243, 0.00850837, 0.00864948, 0.00877141, 0.00885339", \
            "0.00880588, 0.0089023, 0.00903692, 0.00917554, 0.00927567", \
            "0.0102435, 0.0103164, 0.010438, 0.0105834, 0.0106817" ) ;
        }
      }
    }
  }
  cell (booth_sel_1) {
    area : 33.2928 ;
    cell_leakage_power : 0.438802 ;
    leakage_power () {
      when : "!NEG&NEGB&!ONE&!TWO&!X0&!X1&ZERO" ;
      value : 0.630534 ;
    }
    leakage_power () {
      when : "!NEG&NEGB&!ONE&!TWO&!X0&X1&ZERO" ;
      value : 0.635893 ;
    }
    leakage_power () {
      when : "!NEG&NEGB&!ONE&!TWO&X0&!X1&ZERO" ;
      value : 0.635893 ;
    }
    leakage_power () {
      when : "!NEG&NEGB&!ONE&!TWO&X0&X1&ZERO" ;
      value : 0.641252 ;
    }
    leakage_power () {
      when : "!NEG&NEGB&!ONE&TWO&!X0&!X1&!ZERO" ;
      value : 0.630534 ;
    }
    leakage_power () {
      when : "!NEG&NEGB&!ONE&TWO&!X0&X1&!ZERO" ;
      value : 0.635893 ;
    }
    leakage_power () {
      when : "!NEG&NEGB&!ONE&TWO&X0&!X1&!ZERO" ;
      value : 0.236741 ;
    }
    leakage_power () {
      when : "!NEG&NEGB&!ONE&TWO&X0&X1&!ZERO" ;
      value : 0.237865 ;
    }
    leakage_power () {
      when : "!NEG&NEGB&ONE&!TWO&!X0&!X1&!ZERO" ;
      value : 0.630534 ;
    }
    leakage_power () {
      when : "!NEG&NEGB&ONE&!TWO&!X0&X1&!ZERO" ;
      value : 0.236741 ;
    }
    leakage_power () {
      when : "!NEG&NEGB&ONE&!TWO&X0&!X1&!ZERO" ;
      value : 0.635893 ;
    }
    leakage_power () {
      when : "!NEG&NEGB&ONE&!TWO&X0&X1&!ZERO" ;
      value : 0.237865 ;
    }
    leakage_power () {
      when : "NEG&!NEGB&!ONE&!TWO&!X0&!X1&ZERO" ;
      value : 0.250532 ;
    }
    leakage_power () {
      when : "NEG&!NEGB&!ONE&!TWO&!X0&X1&ZERO" ;
      value : 0.255891 ;
    }
    leakage_power () {
      when : "NEG&!NEGB&!ONE&!TWO&X0&!X1&ZERO" ;
      value : 0.255891 ;
    }
    leakage_power () {
      when : "NEG&!NEGB&!ONE&!TWO&X0&X1&ZERO" ;
      value : 0.26125 ;
    }
    leakage_power () {
      when : "NEG&!NEGB&!ONE&TWO&!X0&!X1&!ZERO" ;
      value : 0.250532 ;
    }
    leakage_power () {
      when : "NEG&!NEGB&!ONE&TWO&!X0&X1&!ZERO" ;
      value : 0.255891 ;
    }
    leakage_power () {
      when : "NEG&!NEGB&!ONE&TWO&X0&!X1&!ZERO" ;
      value : 0.616739 ;
    }
    leakage_power () {
      when : "NEG&!NEGB&!ONE&TWO&X0&X1&!ZERO" ;
      value : 0.617862 ;
    }
    leakage_power () {
      when : "NEG&!NEGB&ONE&!TWO&!X0&!X1&!ZERO" ;
      value : 0.250532 ;
    }
    leakage_power () {
      when : "NEG&!NEGB&ONE&!TWO&!X0&X1&!ZERO" ;
      value : 0.616739 ;
    }
    leakage_power () {
      when : "NEG&!NEGB&ONE&!TWO&X0&!X1&!ZERO" ;
      value : 0.255891 ;
    }
    leakage_power () {
      when : "NEG&!NEGB&ONE&!TWO&X0&X1&!ZERO" ;
      value : 0.617862 ;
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
      capacitance : 0.00201542 ;
      related_power_pin : VPWR ;
      related_ground_pin : VGND ;
    }
    pin (NEGB) {
      direction : input ;
      capacitance : 0.00158167 ;
      related_power_pin : VPWR ;
      related_ground_pin : VGND ;
    }
    pin (ONE) {
      direction : input ;
      capacitance : 0.000608022 ;
      related_power_pin : VPWR ;
      related_ground_pin : VGND ;
    }
    pin (TWO) {
      direction : input ;
      capacitance : 0.000591208 ;
      related_power_pin : VPWR ;
      related_ground_pin : VGND ;
    }
    pin (X0) {
      direction : input ;
      capacitance : 0.00660874 ;
      related_power_pin : VPWR ;
      related_ground_pin : VGND ;
    }
    pin (X1) {
      direction : input ;
      capacitance : 0.0066611 ;
      related_power_pin : VPWR ;
      related_ground_pin : VGND ;
    }
    pin (ZERO) {
      direction : input ;
      capacitance : 0.00148211 ;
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
            "0.0653795, 0.0812291, 0.115723, 0.193824, 0.386739", \
            "0.079908, 0.0956551, 0.130112, 0.208305, 0.401984", \
            "0.108833, 0.124793, 0.159502, 0.237742, 0.43158", \
            "0.144299, 0.161323, 0.196669, 0.275326, 0.469281", \
            "0.17046, 0.19229, 0.231111, 0.310309, 0.504201" ) ;
        }
        rise_transition (delay_template) {
          values ( \
            "0.0310542, 0.0489407, 0.094521, 0.207857, 0.494574", \
            "0.0310591, 0.0489593, 0.0945218, 0.208182, 0.496344", \
            "0.0325228, 0.0502573, 0.0952647, 0.207916, 0.496475", \
            "0.0388479, 0.0547518, 0.0977944, 0.209398, 0.496762", \
            "0.0538078, 0.0690749, 0.106429, 0.212467, 0.498092" ) ;
        }
        cell_fall (delay_template) {
          values ( \
            "0.118467, 0.14485, 0.192912, 0.276184, 0.433612", \
            "0.132994, 0.158837, 0.206238, 0.28904, 0.446424", \
            "0.181137, 0.204815, 0.250007, 0.331126, 0.48751", \
            "0.2871, 0.309131, 0.351238, 0.429104, 0.583443", \
            "0.441074, 0.466368, 0.511729, 0.590173, 0.744263" ) ;
        }
        fall_transition (delay_template) {
          values ( \
            "0.0586752, 0.0769475, 0.113605, 0.184714, 0.340181", \
            "0.056376, 0.0748836, 0.111969, 0.183513, 0.34012", \
            "0.0500461, 0.0689723, 0.106807, 0.179863, 0.338043", \
            "0.050342, 0.0667409, 0.101954, 0.174605, 0.334797", \
            "0.0653044, 0.0808861, 0.111997, 0.17853, 0.337076" ) ;
        }
      }
      internal_power () {
        related_pin : "NEG" ;
        rise_power (energy_template) {
          values ( \
            "0.010873, 0.0142964, 0.022596, 0.0421621, 0.0908918", \
            "0.0108391, 0.014231, 0.0225213, 0.0421055, 0.0907434", \
            "0.0108773, 0.014204, 0.022454, 0.0420596, 0.0907533", \
            "0.0113161, 0.0145822, 0.0227576, 0.0423063, 0.0909754", \
            "0.0130785, 0.016262, 0.0243235, 0.0437966, 0.0925075" ) ;
        }
        fall_power (energy_template) {
          values ( \
            "0.0116264, 0.0084208, 0.000463185, -0.0188521, -0.0673916", \
            "0.0113965, 0.00819122, 0.00025457, -0.0190219, -0.0675393", \
            "0.011375, 0.00815533, 0.000217886, -0.0189994, -0.0674452", \
            "0.0124075, 0.00911658, 0.00109063, -0.0181585, -0.0665599", \
            "0.0154844, 0.0120291, 0.00386062, -0.0154923, -0.0639197" ) ;
        }
      }
      timing () {
        related_pin : "NEGB" ;
        timing_sense : non_unate ;
        cell_rise (delay_template) {
          values ( \
            "0.0653795, 0.0812291, 0.115723, 0.193824, 0.386739", \
            "0.079908, 0.0956551, 0.130112, 0.208305, 0.401984", \
            "0.108833, 0.124793, 0.159502, 0.237742, 0.43158", \
            "0.144299, 0.161323, 0.196669, 0.275326, 0.469281", \
            "0.17046, 0.19229, 0.231111, 0.310309, 0.504201" ) ;
        }
        rise_transition (delay_template) {
          values ( \
            "0.0310542, 0.0489407, 0.094521, 0.207857, 0.494574", \
            "0.0310591, 0.0489593, 0.0945218, 0.208182, 0.496344", \
            "0.0325228, 0.0502573, 0.0952647, 0.207916, 0.496475", \
            "0.0388479, 0.0547518, 0.0977944, 0.209398, 0.496762", \
            "0.0538078, 0.0690749, 0.106429, 0.212467, 0.498092" ) ;
        }
        cell_fall (delay_template) {
          values ( \
            "0.118467, 0.14485, 0.192912, 0.276184, 0.433612", \
            "0.132994, 0.158837, 0.206238, 0.28904, 0.446424", \
            "0.181137, 0.204815, 0.250007, 0.331126, 0.48751", \
            "0.2871, 0.309131, 0.351238, 0.429104, 0.583443", \
            "0.441074, 0.466368, 0.511729, 0.590173, 0.744263" ) ;
        }
        fall_transition (delay_template) {
          values ( \
            "0.0586752, 0.0769475, 0.113605, 0.184714, 0.340181", \
            "0.056376, 0.0748836, 0.111969, 0.183513, 0.34012", \
            "0.0500461, 0.0689723, 0.106807, 0.179863, 0.338043", \
            "0.050342, 0.0667409, 0.101954, 0.174605, 0.334797", \
            "0.0653044, 0.0808861, 0.111997, 0.17853, 0.337076" ) ;
        }
      }
      internal_power () {
        related_pin : "NEGB" ;
        rise_power (energy_template) {
          values ( \
            "0.010873, 0.0142964, 0.022596, 0.0421621, 0.0908918", \
            "0.0108391, 0.014231, 0.0225213, 0.0421055, 0.0907434", \
            "0.0108773, 0.014204, 0.022454, 0.0420596, 0.0907533", \
            "0.0113161, 0.0145822, 0.0227576, 0.0423063, 0.0909754", \
            "0.0130785, 0.016262, 0.0243235, 0.0437966, 0.0925075" ) ;
        }
        fall_power (energy_template) {
          values ( \
            "0.0116264, 0.0084208, 0.000463185, -0.0188521, -0.0673916", \
            "0.0113965, 0.00819122, 0.00025457, -0.0190219, -0.0675393", \
            "0.011375, 0.00815533, 0.000217886, -0.0189994, -0.0674452", \
            "0.0124075, 0.00911658, 0.00109063, -0.0181585, -0.0665599", \
            "0.0154844, 0.0120291, 0.00386062, -0.0154923, -0.0639197" ) ;
        }
      }
      timing () {
        related_pin : "ONE" ;
        timing_sense : non_unate ;
        cell_rise (delay_template) {
          values ( \
            "0.391723, 0.408579, 0.443913, 0.522455, 0.715859", \
            "0.403332, 0.420186, 0.455518, 0.53405, 0.727589", \
            "0.429528, 0.446383, 0.481713, 0.560241, 0.753784", \
            "0.484338, 0.504558, 0.5431, 0.623067, 0.816799", \
            "0.861818, 0.88335, 0.922891, 1.00285, 1.19637" ) ;
        }
        rise_transition (delay_template) {
          values ( \
            "0.04483, 0.06195, 0.103269, 0.211226, 0.495028", \
            "0.0447854, 0.0619526, 0.103275, 0.21127, 0.496049", \
            "0.0447988, 0.0619514, 0.103283, 0.211289, 0.496089", \
            "0.0451256, 0.0622279, 0.103466, 0.211341, 0.496171", \
            "0.0497707, 0.0666623, 0.106127, 0.212065, 0.496281" ) ;
        }
        cell_fall (delay_template) {
          values ( \
            "0.50066, 0.532403, 0.585939, 0.674113, 0.834707", \
            "0.512124, 0.543838, 0.597444, 0.685552, 0.84633", \
            "0.537741, 0.569468, 0.622999, 0.711137, 0.871912", \
            "0.589902, 0.621597, 0.675114, 0.763275, 0.923972", \
            "0.951101, 0.971782, 1.00976, 1.0774, 1.21432" ) ;
        }
        fall_transition (delay_template) {
          values ( \
            "0.0959951, 0.107016, 0.133327, 0.196312, 0.345896", \
            "0.096031, 0.107019, 0.133324, 0.196289, 0.346482", \
            "0.0959969, 0.106995, 0.13335, 0.19629, 0.346481", \
            "0.0960243, 0.106997, 0.133326, 0.196344, 0.346556", \
            "0.0962096, 0.107152, 0.133493, 0.196228, 0.346549" ) ;
        }
      }
      internal_power () {
        related_pin : "ONE" ;
        rise_power (energy_template) {
          values ( \
            "0.0350425, 0.0383291, 0.0465097, 0.0660678, 0.114925", \
            "0.0350244, 0.038311, 0.0464914, 0.0660402, 0.114689", \
            "0.0355167, 0.038805, 0.0469825, 0.0665294, 0.115165", \
            "0.0370474, 0.0403315, 0.0485042, 0.0680418, 0.116671", \
            "0.0408312, 0.0440906, 0.0522212, 0.0717253, 0.120315" ) ;
        }
        fall_power (energy_template) {
          values ( \
            "0.0385048, 0.0350304, 0.0268348, 0.00745195, -0.0410495", \
            "0.0384864, 0.0350117, 0.0268188, 0.0074462, -0.0410546", \
            "0.0389374, 0.0354627, 0.0272688, 0.00789538, -0.0406049", \
            "0.0404242, 0.0369485, 0.0287536, 0.00937827, -0.0391223", \
            "0.0444123, 0.0409342, 0.0327319, 0.0133517, -0.035147" ) ;
        }
      }
      timing () {
        related_pin : "TWO" ;
        timing_sense : non_unate ;
        cell_rise (delay_template) {
          values ( \
            "0.391723, 0.408579, 0.443913, 0.522455, 0.715859", \
            "0.403332, 0.420186, 0.455518, 0.53405, 0.727589", \
            "0.429528, 0.446383, 0.481713, 0.560241, 0.753784", \
            "0.484301, 0.504517, 0.543066, 0.623031, 0.816758", \
            "0.8618, 0.883325, 0.922849, 1.00282, 1.19633" ) ;
        }
        rise_transition (delay_template) {
          values ( \
            "0.0447852, 0.061943, 0.103269, 0.211226, 0.495028", \
            "0.0447854, 0.0619721, 0.103264, 0.211261, 0.496049", \
            "0.0448155, 0.0619691, 0.103283, 0.211286, 0.496089", \
            "0.0451266, 0.0622526, 0.103463, 0.21134, 0.496038", \
            "0.0497536, 0.0666817, 0.106163, 0.212078, 0.496281" ) ;
        }
        cell_fall (delay_template) {
          values ( \
            "0.50066, 0.532403, 0.585939, 0.674113, 0.834707", \
            "0.512124, 0.543838, 0.597444, 0.685552, 0.84633", \
            "0.537741, 0.569468, 0.622999, 0.711137, 0.871912", \
            "0.589536, 0.62126, 0.67481, 0.762863, 0.923651", \
            "0.95104, 0.971719, 1.00968, 1.0774, 1.21429" ) ;
        }
        fall_transition (delay_template) {
          values ( \
            "0.0959951, 0.107016, 0.133327, 0.196312, 0.345896", \
            "0.096031, 0.107019, 0.133324, 0.196289, 0.346482", \
            "0.0959969, 0.106995, 0.13335, 0.19629, 0.346481", \
            "0.0960243, 0.106997, 0.133326, 0.196344, 0.346556", \
            "0.0962096, 0.107152, 0.133493, 0.196228, 0.346549" ) ;
        }
      }
      internal_power () {
        related_pin : "TWO" ;
        rise_power (energy_template) {
          values ( \
            "0.0350436, 0.0383312, 0.0465112, 0.0660699, 0.114927", \
            "0.0350329, 0.0383201, 0.0464997, 0.0660489, 0.114697", \
            "0.0355333, 0.0388212, 0.0469992, 0.0665459, 0.115182", \
            "0.0370698, 0.0403542, 0.0485268, 0.0680645, 0.116692", \
            "0.0408553, 0.0441165, 0.052246, 0.0717509, 0.120337" ) ;
        }
        fall_power (energy_template) {
          values ( \
            "0.0385057, 0.0350313, 0.0268355, 0.00745281, -0.0410486", \
            "0.038494, 0.0350195, 0.0268266, 0.00745412, -0.0410469", \
            "0.038953, 0.0354781, 0.0272843, 0.00791092, -0.0405893", \
            "0.0404463, 0.0369708, 0.0287753, 0.00940043, -0.0391004", \
            "0.0444343, 0.0409556, 0.0327539, 0.0133744, -0.0351252" ) ;
        }
      }
      timing () {
        related_pin : "X0" ;
        timing_sense : non_unate ;
        cell_rise (delay_template) {
          values ( \
            "0.391676, 0.40853, 0.44386, 0.52242, 0.715814", \
            "0.406375, 0.423228, 0.458559, 0.537082, 0.730546", \
            "0.449262, 0.466116, 0.501447, 0.580005, 0.77351", \
            "0.57583, 0.592681, 0.628014, 0.706578, 0.900086", \
            "0.881638, 0.898649, 0.934113, 1.01266, 1.20613" ) ;
        }
        rise_transition (delay_template) {
          values ( \
            "0.0447762, 0.0619214, 0.103245, 0.211226, 0.494963", \
            "0.0447569, 0.0619583, 0.103274, 0.211283, 0.495597", \
            "0.0450075, 0.062146, 0.103409, 0.21132, 0.495966", \
            "0.0471465, 0.0642117, 0.104649, 0.211608, 0.496069", \
            "0.0523098, 0.0695533, 0.108297, 0.212574, 0.496323" ) ;
        }
        cell_fall (delay_template) {
          values ( \
            "0.500581, 0.5323, 0.585862, 0.674033, 0.834629", \
            "0.515083, 0.546793, 0.600388, 0.688461, 0.849289", \
            "0.557621, 0.58935, 0.642938, 0.731029, 0.891795", \
            "0.683896, 0.715593, 0.769243, 0.857241, 1.01805", \
            "1.00011, 1.03181, 1.08535, 1.17328, 1.33411" ) ;
        }
        fall_transition (delay_template) {
          values ( \
            "0.0959808, 0.107014, 0.133328, 0.196314, 0.345896", \
            "0.0959775, 0.10699, 0.133304, 0.196144, 0.346481", \
            "0.0959965, 0.106992, 0.133329, 0.196287, 0.346514", \
            "0.0960079, 0.107013, 0.133333, 0.196316, 0.346338", \
            "0.0962971, 0.107283, 0.133649, 0.196557, 0.346514" ) ;
        }
      }
      internal_power () {
        related_pin : "X0" ;
        rise_power (energy_template) {
          values ( \
            "0.0350835, 0.0383723, 0.046552, 0.06611, 0.114967", \
            "0.0350956, 0.0383821, 0.0465623, 0.0661089, 0.114766", \
            "0.0358184, 0.0391033, 0.0472789, 0.066822, 0.115454", \
            "0.0388248, 0.0421015, 0.0502616, 0.0697903, 0.118416", \
            "0.0458797, 0.0491315, 0.0572527, 0.0767443, 0.125365" ) ;
        }
        fall_power (energy_template) {
          values ( \
            "0.0385795, 0.0351044, 0.026908, 0.00752481, -0.0409765", \
            "0.0385698, 0.035095, 0.0269015, 0.00752841, -0.0409723", \
            "0.0392632, 0.0357872, 0.0275924, 0.0082189, -0.0402812", \
            "0.0424399, 0.0389634, 0.0307667, 0.0113886, -0.037113", \
            "0.0506074, 0.0471231, 0.0389081, 0.0195055, -0.0290047" ) ;
        }
      }
      timing () {
        related_pin : "X1" ;
        timing_sense : non_unate ;
        cell_rise (delay_template) {
          values ( \
            "0.391758, 0.408612, 0.44394, 0.522503, 0.715903", \
            "0.406451, 0.423306, 0.458631, 0.537186, 0.730712", \
            "0.449327, 0.466182, 0.501512, 0.580065, 0.773584", \
            "0.575875, 0.592734, 0.628066, 0.706621, 0.900134", \
            "0.881699, 0.898725, 0.934163, 1.01273, 1.20619" ) ;
        }
        rise_transition (delay_template) {
          values ( \
            "0.0447765, 0.061935, 0.10325, 0.211229, 0.494971", \
            "0.0448083, 0.0619796, 0.103274, 0.211282, 0.496221", \
            "0.0450129, 0.0621805, 0.10341, 0.211328, 0.496074", \
            "0.0471913, 0.0642444, 0.104674, 0.211576, 0.496096", \
            "0.0523209, 0.0694798, 0.108313, 0.212511, 0.495825" ) ;
        }
        cell_fall (delay_template) {
          values ( \
            "0.500666, 0.5324, 0.585947, 0.674117, 0.834721", \
            "0.515179, 0.546891, 0.600446, 0.688597, 0.849369", \
            "0.557686, 0.589401, 0.642951, 0.731087, 0.891888", \
            "0.68394, 0.715645, 0.769238, 0.857262, 1.01806", \
            "1.00017, 1.03189, 1.08536, 1.17331, 1.33418" ) ;
        }
        fall_transition (delay_template) {
          values ( \
            "0.0960022, 0.106985, 0.133323, 0.196318, 0.345805", \
            "0.0960221, 0.107013, 0.133327, 0.196285, 0.346491", \
            "0.0959971, 0.107006, 0.133354, 0.196292, 0.346489", \
            "0.0959963, 0.107006, 0.133336, 0.196346, 0.3465", \
            "0.0962806, 0.107282, 0.133653, 0.196586, 0.346493" ) ;
        }
      }
      internal_power () {
        related_pin : "X1" ;
        rise_power (energy_template) {
          values ( \
            "0.0350817, 0.0383695, 0.0465502, 0.0661085, 0.114965", \
            "0.0350926, 0.0383797, 0.046558, 0.066107, 0.114761", \
            "0.0358125, 0.0390975, 0.0472731, 0.0668171, 0.115451", \
            "0.0388232, 0.0420998, 0.0502609, 0.0697868, 0.118414", \
            "0.0458812, 0.0491295, 0.0572514, 0.0767423, 0.125362" ) ;
        }
        fall_power (energy_template) {
          values ( \
            "0.0385768, 0.0351026, 0.0269067, 0.00752355, -0.0409782", \
            "0.0385678, 0.0350926, 0.0268988, 0.00752607, -0.0409751", \
            "0.0392576, 0.0357821, 0.0275874, 0.00821337, -0.0402866", \
            "0.0424394, 0.0389628, 0.0307662, 0.0113865, -0.0371139", \
            "0.0506092, 0.0471262, 0.0389106, 0.0195063, -0.0290013" ) ;
        }
      }
      timing () {
        related_pin : "ZERO" ;
        timing_sense : non_unate ;
        cell_rise (delay_template) {
          values ( \
            "0.38575, 0.402604, 0.437915, 0.516442, 0.709868", \
            "0.398673, 0.415525, 0.450856, 0.529408, 0.722921", \
            "0.428785, 0.445631, 0.480968, 0.559515, 0.753039", \
            "0.484338, 0.504558, 0.5431, 0.623067, 0.816799", \
            "0.861818, 0.88335, 0.922891, 1.00285, 1.19637" ) ;
        }
        rise_transition (delay_template) {
          values ( \
            "0.04483, 0.06195, 0.103266, 0.21122, 0.495027", \
            "0.0447793, 0.0619721, 0.103275, 0.21127, 0.49603", \
            "0.0448155, 0.0619691, 0.10325, 0.211289, 0.496077", \
            "0.0451266, 0.0622526, 0.103466, 0.211341, 0.496171", \
            "0.0497707, 0.0666817, 0.106163, 0.212078, 0.495798" ) ;
        }
        cell_fall (delay_template) {
          values ( \
            "0.492936, 0.524645, 0.578187, 0.666347, 0.826897", \
            "0.506042, 0.537762, 0.591306, 0.679401, 0.840177", \
            "0.53576, 0.567477, 0.621077, 0.709136, 0.869891", \
            "0.589902, 0.621597, 0.675114, 0.763275, 0.923972", \
            "0.951101, 0.971782, 1.00976, 1.0774, 1.21432" ) ;
        }
        fall_transition (delay_template) {
          values ( \
            "0.0959384, 0.106905, 0.133255, 0.196298, 0.345848", \
            "0.095913, 0.106927, 0.133284, 0.196245, 0.34645", \
            "0.0959473, 0.106927, 0.133259, 0.196265, 0.346458", \
            "0.0959551, 0.106923, 0.133267, 0.196276, 0.346517", \
            "0.0960858, 0.107037, 0.133387, 0.196134, 0.346361" ) ;
        }
      }
      internal_power () {
        related_pin : "ZERO" ;
        rise_power (energy_template) {
          values ( \
            "0.0350003, 0.0382879, 0.0464671, 0.0660252, 0.114883", \
            "0.0349523, 0.0382389, 0.0464192, 0.0659684, 0.114615", \
            "0.035401, 0.0386887, 0.046867, 0.066414, 0.115049", \
            "0.0368836, 0.040168, 0.04834, 0.0678777, 0.116507", \
            "0.0406401, 0.0438993, 0.0520303, 0.0715355, 0.120122" ) ;
        }
        fall_power (energy_template) {
          values ( \
            "0.0384276, 0.0349536, 0.0267582, 0.00737586, -0.0411255", \
            "0.0383926, 0.0349182, 0.026726, 0.00735372, -0.0411471", \
            "0.0388048, 0.0353302, 0.0271367, 0.00776407, -0.0407361", \
            "0.0402367, 0.0367615, 0.0285661, 0.00919295, -0.0393085", \
            "0.0441866, 0.0407089, 0.0325076, 0.0131288, -0.035371" ) ;
        }
      }
    }
  }
}
