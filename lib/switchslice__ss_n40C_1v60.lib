/* switchslice library at ss_n40C_1v60, written by switchslice char from ngspice runs on the netlists that
   signoff extract writes; do not edit, run switchslice char again */
library (switchslice__ss_n40C_1v60) {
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
  nom_temperature : -40 ;
  operating_conditions (ss_n40C_1v60) {
    process : 1 ;
    voltage : 1.6 ;
    temperature : -40 ;
  }
  default_operating_conditions : ss_n40C_1v60 ;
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
    cell_leakage_power : 0.00553332 ;
    leakage_power () {
      when : "!A" ;
      value : 0.0051202 ;
    }
    leakage_power () {
      when : "A" ;
      value : 0.00594644 ;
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
      capacitance : 0.00476984 ;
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
            "0.0323658, 0.0443601, 0.073028, 0.13973, 0.305047", \
            "0.051794, 0.0634076, 0.0919107, 0.159265, 0.325183", \
            "0.0990521, 0.114788, 0.143818, 0.21055, 0.376856", \
            "0.18299, 0.212467, 0.263541, 0.342575, 0.50757", \
            "0.328742, 0.382659, 0.475289, 0.615166, 0.826329" ) ;
        }
        rise_transition (delay_template) {
          values ( \
            "0.0258593, 0.0415986, 0.0808639, 0.175168, 0.41035", \
            "0.0261287, 0.0415766, 0.0808282, 0.175154, 0.410667", \
            "0.0437312, 0.0537933, 0.0849134, 0.175206, 0.41083", \
            "0.08677, 0.1025, 0.131665, 0.19658, 0.411863", \
            "0.173688, 0.199524, 0.245449, 0.319884, 0.475161" ) ;
        }
        cell_fall (delay_template) {
          values ( \
            "0.014706, 0.018606, 0.0279857, 0.0501599, 0.10542", \
            "0.0305458, 0.0361327, 0.0463511, 0.0686596, 0.123923", \
            "0.0546306, 0.0652802, 0.0843375, 0.114681, 0.170682", \
            "0.0918281, 0.111601, 0.145791, 0.199201, 0.28316", \
            "0.142599, 0.179336, 0.241704, 0.33549, 0.47761" ) ;
        }
        fall_transition (delay_template) {
          values ( \
            "0.00796018, 0.0127373, 0.024675, 0.0533463, 0.125008", \
            "0.0130437, 0.0166137, 0.0261158, 0.0533585, 0.125044", \
            "0.0267311, 0.0327953, 0.0442473, 0.0646708, 0.126588", \
            "0.0543649, 0.0642076, 0.0824052, 0.112656, 0.164072", \
            "0.112388, 0.127911, 0.156046, 0.202497, 0.279299" ) ;
        }
      }
      internal_power () {
        related_pin : "A" ;
        rise_power (energy_template) {
          values ( \
            "0.0114693, 0.014256, 0.0208901, 0.0363883, 0.074932", \
            "0.0109509, 0.0136563, 0.0202873, 0.0359299, 0.0745041", \
            "0.0107693, 0.0134126, 0.0199427, 0.0354944, 0.0741192", \
            "0.0106753, 0.0132926, 0.0197825, 0.0352179, 0.0737383", \
            "0.0106971, 0.0132725, 0.019715, 0.0351583, 0.0734832" ) ;
        }
        fall_power (energy_template) {
          values ( \
            "-0.00295068, -0.00538724, -0.0116998, -0.0270158, -0.0653966", \
            "-0.00349999, -0.00582687, -0.0119671, -0.0271491, -0.0654538", \
            "-0.00388936, -0.00626493, -0.0123653, -0.0274066, -0.0655854", \
            "-0.00410641, -0.00655673, -0.012749, -0.0277912, -0.0658396", \
            "-0.0042007, -0.00670206, -0.0129825, -0.0281374, -0.0662044" ) ;
        }
      }
    }
  }
  cell (mux2p_1) {
    area : 22.1952 ;
    cell_leakage_power : 0.0154715 ;
    leakage_power () {
      when : "!A0&!A1&!S" ;
      value : 0.0115979 ;
    }
    leakage_power () {
      when : "!A0&!A1&S" ;
      value : 0.012078 ;
    }
    leakage_power () {
      when : "!A0&A1&!S" ;
      value : 0.0141584 ;
    }
    leakage_power () {
      when : "!A0&A1&S" ;
      value : 0.0167852 ;
    }
    leakage_power () {
      when : "A0&!A1&!S" ;
      value : 0.016305 ;
    }
    leakage_power () {
      when : "A0&!A1&S" ;
      value : 0.0146385 ;
    }
    leakage_power () {
      when : "A0&A1&!S" ;
      value : 0.0188646 ;
    }
    leakage_power () {
      when : "A0&A1&S" ;
      value : 0.0193447 ;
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
      capacitance : 0.00509597 ;
      related_power_pin : VPWR ;
      related_ground_pin : VGND ;
    }
    pin (A1) {
      direction : input ;
      capacitance : 0.00523784 ;
      related_power_pin : VPWR ;
      related_ground_pin : VGND ;
    }
    pin (S) {
      direction : input ;
      capacitance : 0.00286755 ;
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
            "1.5665, 1.66016, 1.77466, 1.9059, 2.23153", \
            "1.55393, 1.64666, 1.76109, 1.89238, 2.21828", \
            "1.55027, 1.64324, 1.7574, 1.88865, 2.21477", \
            "1.55054, 1.64354, 1.75771, 1.88901, 2.21494", \
            "1.59045, 1.68324, 1.79757, 1.92877, 2.25441" ) ;
        }
        rise_transition (delay_template) {
          values ( \
            "0.27399, 0.284188, 0.269542, 0.359292, 0.808487", \
            "0.273105, 0.283485, 0.269177, 0.359204, 0.810384", \
            "0.273105, 0.28312, 0.269178, 0.359386, 0.810136", \
            "0.273105, 0.283083, 0.269152, 0.359405, 0.810126", \
            "0.273332, 0.28345, 0.269202, 0.359534, 0.810457" ) ;
        }
        cell_fall (delay_template) {
          values ( \
            "0.433605, 0.459561, 0.50648, 0.58988, 0.761456", \
            "0.450325, 0.47623, 0.523071, 0.60653, 0.778225", \
            "0.495875, 0.521793, 0.568585, 0.652033, 0.823724", \
            "0.63807, 0.663968, 0.710666, 0.794116, 0.965805", \
            "0.999609, 1.02543, 1.07212, 1.15558, 1.32741" ) ;
        }
        fall_transition (delay_template) {
          values ( \
            "0.0571565, 0.0740707, 0.109562, 0.186587, 0.379836", \
            "0.05714, 0.074043, 0.10963, 0.186725, 0.379921", \
            "0.0570663, 0.0740539, 0.109673, 0.186586, 0.379973", \
            "0.0571359, 0.0740345, 0.109701, 0.186591, 0.380041", \
            "0.0572412, 0.0742099, 0.109845, 0.186774, 0.380022" ) ;
        }
      }
      internal_power () {
        related_pin : "A0" ;
        rise_power (energy_template) {
          values ( \
            "0.00959312, 0.0121594, 0.0185629, 0.0339948, 0.0724929", \
            "0.00953452, 0.0120985, 0.0185002, 0.0338834, 0.0723367", \
            "0.00941274, 0.011978, 0.0183764, 0.0337577, 0.0722215", \
            "0.00923744, 0.0118022, 0.018201, 0.0335831, 0.072051", \
            "0.00906025, 0.0116253, 0.0180253, 0.0334053, 0.07186" ) ;
        }
        fall_power (energy_template) {
          values ( \
            "0.0185563, 0.0161163, 0.00990092, -0.00529053, -0.0436031", \
            "0.0185267, 0.0160856, 0.00986924, -0.00532205, -0.043637", \
            "0.0188764, 0.016431, 0.0102107, -0.00498173, -0.0432972", \
            "0.0215152, 0.0190687, 0.0128438, -0.00234823, -0.0406596", \
            "0.0281428, 0.0256794, 0.0194316, 0.00423536, -0.0340441" ) ;
        }
      }
      timing () {
        related_pin : "A1" ;
        timing_sense : positive_unate ;
        cell_rise (delay_template) {
          values ( \
            "1.61056, 1.70429, 1.81895, 1.95029, 2.2759", \
            "1.59529, 1.68835, 1.80292, 1.93453, 2.26024", \
            "1.5855, 1.67858, 1.79309, 1.92455, 2.25046", \
            "1.58887, 1.68176, 1.7962, 1.92744, 2.25349", \
            "1.6357, 1.72871, 1.84314, 1.97441, 2.30013" ) ;
        }
        rise_transition (delay_template) {
          values ( \
            "0.274212, 0.284548, 0.269906, 0.359423, 0.808501", \
            "0.273109, 0.283974, 0.269573, 0.359558, 0.811081", \
            "0.273627, 0.283961, 0.269579, 0.359602, 0.811305", \
            "0.273339, 0.283847, 0.269655, 0.35958, 0.810104", \
            "0.273638, 0.28389, 0.269831, 0.359552, 0.810102" ) ;
        }
        cell_fall (delay_template) {
          values ( \
            "0.429102, 0.455128, 0.501969, 0.585403, 0.756986", \
            "0.445039, 0.47096, 0.517842, 0.601347, 0.773022", \
            "0.491916, 0.51786, 0.564687, 0.648125, 0.819801", \
            "0.63609, 0.662014, 0.708682, 0.792159, 0.963846", \
            "0.998683, 1.02446, 1.07112, 1.15463, 1.3264" ) ;
        }
        fall_transition (delay_template) {
          values ( \
            "0.0571446, 0.0739895, 0.109676, 0.186584, 0.379833", \
            "0.0571493, 0.0740674, 0.10964, 0.186589, 0.380008", \
            "0.057089, 0.0740675, 0.109703, 0.186557, 0.380052", \
            "0.0571351, 0.0740521, 0.109716, 0.18656, 0.379919", \
            "0.0572496, 0.0742033, 0.109892, 0.186831, 0.380064" ) ;
        }
      }
      internal_power () {
        related_pin : "A1" ;
        rise_power (energy_template) {
          values ( \
            "0.0109902, 0.0135566, 0.0199571, 0.0353916, 0.0738873", \
            "0.0109456, 0.0135113, 0.0199112, 0.0352937, 0.0737382", \
            "0.0108408, 0.0134064, 0.0198049, 0.0351868, 0.0736436", \
            "0.0106771, 0.0132422, 0.0196429, 0.0350223, 0.0734872", \
            "0.0105017, 0.0130673, 0.0194655, 0.0348426, 0.0732953" ) ;
        }
        fall_power (energy_template) {
          values ( \
            "0.0171238, 0.0146851, 0.008467, -0.00672245, -0.0450345", \
            "0.0169798, 0.0145377, 0.00832507, -0.00686101, -0.0451762", \
            "0.0173672, 0.014921, 0.0087026, -0.00648502, -0.0448008", \
            "0.0200728, 0.0176272, 0.0114005, -0.00378999, -0.0421006", \
            "0.0267322, 0.0242698, 0.0180197, 0.00282481, -0.0354558" ) ;
        }
      }
      timing () {
        related_pin : "S" ;
        timing_sense : non_unate ;
        cell_rise (delay_template) {
          values ( \
            "1.68935, 1.78296, 1.8975, 2.02874, 2.35441", \
            "1.70601, 1.79902, 1.91334, 2.04453, 2.37069", \
            "1.75819, 1.85105, 1.96545, 2.09662, 2.42277", \
            "1.88405, 1.97697, 2.09143, 2.22266, 2.54877", \
            "2.28011, 2.37327, 2.48776, 2.61912, 2.94508" ) ;
        }
        rise_transition (delay_template) {
          values ( \
            "0.274218, 0.284549, 0.269918, 0.359395, 0.808515", \
            "0.273165, 0.283922, 0.26958, 0.359628, 0.810097", \
            "0.273158, 0.283816, 0.269578, 0.359546, 0.811086", \
            "0.273591, 0.283807, 0.269528, 0.359515, 0.81108", \
            "0.273627, 0.283855, 0.269567, 0.359516, 0.81119" ) ;
        }
        cell_fall (delay_template) {
          values ( \
            "0.499388, 0.525376, 0.572112, 0.655534, 0.827082", \
            "0.518404, 0.544379, 0.591134, 0.674601, 0.846247", \
            "0.571275, 0.597239, 0.644089, 0.727531, 0.899209", \
            "0.689327, 0.715208, 0.762014, 0.845469, 1.01713", \
            "0.901823, 0.927709, 0.974494, 1.05796, 1.22964" ) ;
        }
        fall_transition (delay_template) {
          values ( \
            "0.0571441, 0.0740236, 0.109678, 0.186598, 0.379844", \
            "0.0571268, 0.0740538, 0.109682, 0.186604, 0.379991", \
            "0.0571608, 0.0740707, 0.109725, 0.186661, 0.380039", \
            "0.0571401, 0.0740743, 0.109703, 0.186674, 0.38004", \
            "0.0572106, 0.0740833, 0.109733, 0.186713, 0.380031" ) ;
        }
      }
      internal_power () {
        related_pin : "S" ;
        rise_power (energy_template) {
          values ( \
            "0.0139904, 0.0165569, 0.022959, 0.0383929, 0.0768838", \
            "0.0137506, 0.0163161, 0.0227142, 0.0380969, 0.076542", \
            "0.0135629, 0.0161264, 0.022526, 0.037907, 0.0763698", \
            "0.0133463, 0.015911, 0.0223087, 0.0376929, 0.076174", \
            "0.0131356, 0.0157003, 0.0220994, 0.0374814, 0.0759594" ) ;
        }
        fall_power (energy_template) {
          values ( \
            "0.0208275, 0.0183883, 0.012168, -0.00302301, -0.0413354", \
            "0.0204402, 0.0179974, 0.011782, -0.00340469, -0.04172", \
            "0.0204013, 0.0179572, 0.0117398, -0.00344941, -0.041764", \
            "0.0210032, 0.0185574, 0.0123373, -0.00285503, -0.0411697", \
            "0.022688, 0.0202396, 0.0140152, -0.00117758, -0.0394899" ) ;
        }
      }
    }
  }
  cell (xor2x_1) {
    area : 22.1952 ;
    cell_leakage_power : 0.0218543 ;
    leakage_power () {
      when : "!A&!B" ;
      value : 0.0213741 ;
    }
    leakage_power () {
      when : "!A&B" ;
      value : 0.0218542 ;
    }
    leakage_power () {
      when : "A&!B" ;
      value : 0.0218544 ;
    }
    leakage_power () {
      when : "A&B" ;
      value : 0.0223345 ;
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
      capacitance : 0.00614915 ;
      related_power_pin : VPWR ;
      related_ground_pin : VGND ;
    }
    pin (B) {
      direction : input ;
      capacitance : 0.00363792 ;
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
            "0.381712, 0.433167, 0.550605, 0.812666, 1.44543", \
            "0.400486, 0.451957, 0.56942, 0.831472, 1.46433", \
            "0.451456, 0.502883, 0.620378, 0.882475, 1.51534", \
            "0.582712, 0.634114, 0.751614, 1.01386, 1.64689", \
            "0.875868, 0.927945, 1.04612, 1.30883, 1.94209" ) ;
        }
        rise_transition (delay_template) {
          values ( \
            "0.0434728, 0.0745709, 0.153085, 0.342494, 0.817406", \
            "0.0434753, 0.0745949, 0.15306, 0.342582, 0.817994", \
            "0.0434681, 0.0745618, 0.153093, 0.342563, 0.818092", \
            "0.0435336, 0.0746073, 0.152987, 0.342537, 0.81805", \
            "0.0454962, 0.0759218, 0.153786, 0.342656, 0.817984" ) ;
        }
        cell_fall (delay_template) {
          values ( \
            "0.222369, 0.274247, 0.400974, 0.701953, 1.45154", \
            "0.240697, 0.292581, 0.419311, 0.72051, 1.47071", \
            "0.286126, 0.337912, 0.464553, 0.765763, 1.51605", \
            "0.384579, 0.436311, 0.562788, 0.863828, 1.61449", \
            "0.622423, 0.698825, 0.853768, 1.16005, 1.90853" ) ;
        }
        fall_transition (delay_template) {
          values ( \
            "0.0291677, 0.0485598, 0.0968232, 0.212542, 0.499799", \
            "0.0291644, 0.0485536, 0.0969509, 0.212787, 0.501914", \
            "0.029164, 0.0485373, 0.0968954, 0.212763, 0.502112", \
            "0.0298104, 0.048599, 0.0969127, 0.212545, 0.501789", \
            "0.0400806, 0.0585886, 0.101278, 0.212696, 0.501684" ) ;
        }
      }
      internal_power () {
        related_pin : "A" ;
        rise_power (energy_template) {
          values ( \
            "0.00610795, 0.00618292, 0.00626937, 0.00634764, 0.0064079", \
            "0.00594351, 0.0060265, 0.00612681, 0.00619564, 0.00621502", \
            "0.00576838, 0.00585054, 0.00596128, 0.00604987, 0.00607522", \
            "0.00562435, 0.00569298, 0.00579728, 0.00590064, 0.00595811", \
            "0.00552164, 0.00557589, 0.00565831, 0.00575829, 0.00584454" ) ;
        }
        fall_power (energy_template) {
          values ( \
            "0.00872827, 0.00880157, 0.0088784, 0.00893655, 0.00897269", \
            "0.00859037, 0.0086568, 0.00872992, 0.00879363, 0.00883676", \
            "0.00846761, 0.00852568, 0.00858896, 0.00865291, 0.00871046", \
            "0.00832949, 0.00838764, 0.00845112, 0.00851122, 0.00857739", \
            "0.00820726, 0.00826359, 0.00832674, 0.00838544, 0.00845036" ) ;
        }
      }
      timing () {
        related_pin : "B" ;
        timing_sense : non_unate ;
        cell_rise (delay_template) {
          values ( \
            "0.322925, 0.374178, 0.491417, 0.753332, 1.38604", \
            "0.341294, 0.392541, 0.509806, 0.771741, 1.40457", \
            "0.380789, 0.432019, 0.549215, 0.811134, 1.44397", \
            "0.469036, 0.520319, 0.637605, 0.899579, 1.53244", \
            "0.661864, 0.709762, 0.820902, 1.07597, 1.70477" ) ;
        }
        rise_transition (delay_template) {
          values ( \
            "0.0434673, 0.0745254, 0.153036, 0.342482, 0.817456", \
            "0.0434766, 0.0745256, 0.153039, 0.342516, 0.817979", \
            "0.04349, 0.0746066, 0.152977, 0.342558, 0.817981", \
            "0.0434415, 0.0744783, 0.153062, 0.342535, 0.818003", \
            "0.0433769, 0.0744677, 0.15294, 0.342417, 0.818019" ) ;
        }
        cell_fall (delay_template) {
          values ( \
            "0.255245, 0.306401, 0.432343, 0.73297, 1.48267", \
            "0.273731, 0.324894, 0.450811, 0.751477, 1.50174", \
            "0.326369, 0.377536, 0.503521, 0.804121, 1.55438", \
            "0.458228, 0.509443, 0.635518, 0.936114, 1.68613", \
            "0.7043, 0.755522, 0.881457, 1.18215, 1.93231" ) ;
        }
        fall_transition (delay_template) {
          values ( \
            "0.0291503, 0.0485453, 0.0968751, 0.212366, 0.4998", \
            "0.0291419, 0.0485212, 0.096866, 0.212787, 0.50186", \
            "0.0291637, 0.0485622, 0.0968276, 0.212501, 0.501859", \
            "0.0294391, 0.0487447, 0.0969389, 0.212798, 0.501752", \
            "0.0298602, 0.0490517, 0.0972941, 0.212762, 0.501606" ) ;
        }
      }
      internal_power () {
        related_pin : "B" ;
        rise_power (energy_template) {
          values ( \
            "0.00672047, 0.00679133, 0.00686733, 0.00693272, 0.0069863", \
            "0.00664262, 0.00671469, 0.00679173, 0.00683568, 0.00683924", \
            "0.00657597, 0.00664709, 0.00672676, 0.00677699, 0.00677671", \
            "0.00651204, 0.00658247, 0.0066688, 0.00673248, 0.0067466", \
            "0.00649906, 0.00656538, 0.00665079, 0.00672265, 0.00675497" ) ;
        }
        fall_power (energy_template) {
          values ( \
            "0.00897149, 0.00904333, 0.00911288, 0.00916443, 0.00920384", \
            "0.00887767, 0.00894748, 0.0090182, 0.00907015, 0.009105", \
            "0.00882535, 0.00889164, 0.00896476, 0.00902803, 0.00906984", \
            "0.0088179, 0.00888244, 0.00895444, 0.00902239, 0.00907557", \
            "0.0088206, 0.00888487, 0.0089583, 0.00902598, 0.0090863" ) ;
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
            "0.167589, 0.191358, 0.248045, 0.381176, 0.711648", \
            "0.185917, 0.209679, 0.266373, 0.399565, 0.730089", \
            "0.231348, 0.255011, 0.311597, 0.444824, 0.775606", \
            "0.32952, 0.353347, 0.409871, 0.543027, 0.874036", \
            "0.54287, 0.589968, 0.682238, 0.839962, 1.1689" ) ;
        }
        rise_transition (delay_template) {
          values ( \
            "0.0764858, 0.105882, 0.182463, 0.370013, 0.840147", \
            "0.0764857, 0.105899, 0.18256, 0.37009, 0.840711", \
            "0.0765297, 0.105953, 0.182527, 0.370074, 0.840947", \
            "0.0938981, 0.118011, 0.186177, 0.369918, 0.840594", \
            "0.172163, 0.205319, 0.272932, 0.413968, 0.84185" ) ;
        }
        cell_fall (delay_template) {
          values ( \
            "0.309972, 0.329645, 0.369898, 0.448402, 0.61794", \
            "0.328749, 0.348435, 0.388711, 0.467215, 0.636761", \
            "0.379706, 0.399354, 0.439659, 0.518203, 0.687797", \
            "0.510905, 0.53052, 0.570853, 0.649573, 0.819337", \
            "0.802353, 0.822825, 0.864371, 0.944126, 1.11446" ) ;
        }
        fall_transition (delay_template) {
          values ( \
            "0.0686187, 0.0837418, 0.118464, 0.196651, 0.393018", \
            "0.0685952, 0.0837284, 0.118426, 0.196645, 0.392986", \
            "0.0686569, 0.0837921, 0.118528, 0.19668, 0.392996", \
            "0.0689213, 0.0840512, 0.118698, 0.196775, 0.393011", \
            "0.097627, 0.11189, 0.146029, 0.217887, 0.39474" ) ;
        }
      }
      internal_power () {
        related_pin : "A" ;
        rise_power (energy_template) {
          values ( \
            "0.00872827, 0.00880157, 0.0088784, 0.00893655, 0.00897269", \
            "0.00859037, 0.0086568, 0.00872992, 0.00879363, 0.00883676", \
            "0.00846761, 0.00852568, 0.00858896, 0.00865291, 0.00871046", \
            "0.00832949, 0.00838764, 0.00845112, 0.00851122, 0.00857739", \
            "0.00820726, 0.00826359, 0.00832674, 0.00838544, 0.00845036" ) ;
        }
        fall_power (energy_template) {
          values ( \
            "0.00610795, 0.00618292, 0.00626937, 0.00634764, 0.0064079", \
            "0.00594351, 0.0060265, 0.00612681, 0.00619564, 0.00621502", \
            "0.00576838, 0.00585054, 0.00596128, 0.00604987, 0.00607522", \
            "0.00562435, 0.00569298, 0.00579728, 0.00590064, 0.00595811", \
            "0.00552164, 0.00557589, 0.00565831, 0.00575829, 0.00584454" ) ;
        }
      }
      timing () {
        related_pin : "B" ;
        timing_sense : non_unate ;
        cell_rise (delay_template) {
          values ( \
            "0.201314, 0.224174, 0.279999, 0.412778, 0.743365", \
            "0.2198, 0.242675, 0.298512, 0.431236, 0.761866", \
            "0.272436, 0.29534, 0.35122, 0.483926, 0.814431", \
            "0.404293, 0.427225, 0.48318, 0.615919, 0.946364", \
            "0.650365, 0.673306, 0.729275, 0.861847, 1.19233" ) ;
        }
        rise_transition (delay_template) {
          values ( \
            "0.0762025, 0.105688, 0.182425, 0.369829, 0.840128", \
            "0.0762155, 0.105737, 0.182427, 0.370079, 0.840607", \
            "0.0763904, 0.105859, 0.182433, 0.369853, 0.840779", \
            "0.0795473, 0.108674, 0.184206, 0.370503, 0.840527", \
            "0.0864455, 0.113364, 0.187014, 0.373165, 0.842381" ) ;
        }
        cell_fall (delay_template) {
          values ( \
            "0.25117, 0.270615, 0.310658, 0.389036, 0.558542", \
            "0.269544, 0.28898, 0.329042, 0.407437, 0.576991", \
            "0.309073, 0.32848, 0.36846, 0.446827, 0.616393", \
            "0.397465, 0.416891, 0.456906, 0.535301, 0.704875", \
            "0.593692, 0.611206, 0.646826, 0.718039, 0.881251" ) ;
        }
        fall_transition (delay_template) {
          values ( \
            "0.0686666, 0.083921, 0.118684, 0.196886, 0.393135", \
            "0.0686871, 0.0839428, 0.118723, 0.196859, 0.393126", \
            "0.0685588, 0.0837952, 0.118716, 0.19689, 0.393083", \
            "0.0679858, 0.0834043, 0.118405, 0.196725, 0.393022", \
            "0.0675227, 0.0826752, 0.117343, 0.194686, 0.390231" ) ;
        }
      }
      internal_power () {
        related_pin : "B" ;
        rise_power (energy_template) {
          values ( \
            "0.00897149, 0.00904333, 0.00911288, 0.00916443, 0.00920384", \
            "0.00887767, 0.00894748, 0.0090182, 0.00907015, 0.009105", \
            "0.00882535, 0.00889164, 0.00896476, 0.00902803, 0.00906984", \
            "0.0088179, 0.00888244, 0.00895444, 0.00902239, 0.00907557", \
            "0.0088206, 0.00888487, 0.0089583, 0.00902598, 0.0090863" ) ;
        }
        fall_power (energy_template) {
          values ( \
            "0.00672047, 0.00679133, 0.00686733, 0.00693272, 0.0069863", \
            "0.00664262, 0.00671469, 0.00679173, 0.00683568, 0.00683924", \
            "0.00657597, 0.00664709, 0.00672676, 0.00677699, 0.00677671", \
            "0.00651204, 0.00658247, 0.0066688, 0.00673248, 0.0067466", \
            "0.00649906, 0.00656538, 0.00665079, 0.00672265, 0.00675497" ) ;
        }
      }
    }
  }
  cell (booth_sel_1) {
    area : 33.2928 ;
    cell_leakage_power : 0.0269433 ;
    leakage_power () {
      when : "!NEG&NEGB&!ONE&!TWO&!X0&!X1&ZERO" ;
      value : 0.0231652 ;
    }
    leakage_power () {
      when : "!NEG&NEGB&!ONE&!TWO&!X0&X1&ZERO" ;
      value : 0.0257257 ;
    }
    leakage_power () {
      when : "!NEG&NEGB&!ONE&!TWO&X0&!X1&ZERO" ;
      value : 0.0257257 ;
    }
    leakage_power () {
      when : "!NEG&NEGB&!ONE&!TWO&X0&X1&ZERO" ;
      value : 0.0282862 ;
    }
    leakage_power () {
      when : "!NEG&NEGB&!ONE&TWO&!X0&!X1&!ZERO" ;
      value : 0.0231652 ;
    }
    leakage_power () {
      when : "!NEG&NEGB&!ONE&TWO&!X0&X1&!ZERO" ;
      value : 0.0257257 ;
    }
    leakage_power () {
      when : "!NEG&NEGB&!ONE&TWO&X0&!X1&!ZERO" ;
      value : 0.0295855 ;
    }
    leakage_power () {
      when : "!NEG&NEGB&!ONE&TWO&X0&X1&!ZERO" ;
      value : 0.032145 ;
    }
    leakage_power () {
      when : "!NEG&NEGB&ONE&!TWO&!X0&!X1&!ZERO" ;
      value : 0.0231652 ;
    }
    leakage_power () {
      when : "!NEG&NEGB&ONE&!TWO&!X0&X1&!ZERO" ;
      value : 0.0295855 ;
    }
    leakage_power () {
      when : "!NEG&NEGB&ONE&!TWO&X0&!X1&!ZERO" ;
      value : 0.0257258 ;
    }
    leakage_power () {
      when : "!NEG&NEGB&ONE&!TWO&X0&X1&!ZERO" ;
      value : 0.032145 ;
    }
    leakage_power () {
      when : "NEG&!NEGB&!ONE&!TWO&!X0&!X1&ZERO" ;
      value : 0.022752 ;
    }
    leakage_power () {
      when : "NEG&!NEGB&!ONE&!TWO&!X0&X1&ZERO" ;
      value : 0.0253124 ;
    }
    leakage_power () {
      when : "NEG&!NEGB&!ONE&!TWO&X0&!X1&ZERO" ;
      value : 0.0253124 ;
    }
    leakage_power () {
      when : "NEG&!NEGB&!ONE&!TWO&X0&X1&ZERO" ;
      value : 0.0278729 ;
    }
    leakage_power () {
      when : "NEG&!NEGB&!ONE&TWO&!X0&!X1&!ZERO" ;
      value : 0.022752 ;
    }
    leakage_power () {
      when : "NEG&!NEGB&!ONE&TWO&!X0&X1&!ZERO" ;
      value : 0.0253124 ;
    }
    leakage_power () {
      when : "NEG&!NEGB&!ONE&TWO&X0&!X1&!ZERO" ;
      value : 0.0299988 ;
    }
    leakage_power () {
      when : "NEG&!NEGB&!ONE&TWO&X0&X1&!ZERO" ;
      value : 0.0325583 ;
    }
    leakage_power () {
      when : "NEG&!NEGB&ONE&!TWO&!X0&!X1&!ZERO" ;
      value : 0.022752 ;
    }
    leakage_power () {
      when : "NEG&!NEGB&ONE&!TWO&!X0&X1&!ZERO" ;
      value : 0.0299988 ;
    }
    leakage_power () {
      when : "NEG&!NEGB&ONE&!TWO&X0&!X1&!ZERO" ;
      value : 0.0253124 ;
    }
    leakage_power () {
      when : "NEG&!NEGB&ONE&!TWO&X0&X1&!ZERO" ;
      value : 0.0325583 ;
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
      capacitance : 0.00192581 ;
      related_power_pin : VPWR ;
      related_ground_pin : VGND ;
    }
    pin (NEGB) {
      direction : input ;
      capacitance : 0.00154091 ;
      related_power_pin : VPWR ;
      related_ground_pin : VGND ;
    }
    pin (ONE) {
      direction : input ;
      capacitance : 0.000599557 ;
      related_power_pin : VPWR ;
      related_ground_pin : VGND ;
    }
    pin (TWO) {
      direction : input ;
      capacitance : 0.000582689 ;
      related_power_pin : VPWR ;
      related_ground_pin : VGND ;
    }
    pin (X0) {
      direction : input ;
      capacitance : 0.00611062 ;
      related_power_pin : VPWR ;
      related_ground_pin : VGND ;
    }
    pin (X1) {
      direction : input ;
      capacitance : 0.00616285 ;
      related_power_pin : VPWR ;
      related_ground_pin : VGND ;
    }
    pin (ZERO) {
      direction : input ;
      capacitance : 0.00142404 ;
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
            "0.102999, 0.127729, 0.18463, 0.317397, 0.647623", \
            "0.120717, 0.145372, 0.202229, 0.335594, 0.666103", \
            "0.163638, 0.188188, 0.245018, 0.378521, 0.708714", \
            "0.243686, 0.268796, 0.326245, 0.459717, 0.790523", \
            "0.370597, 0.397107, 0.454854, 0.58823, 0.920034" ) ;
        }
        rise_transition (delay_template) {
          values ( \
            "0.0463471, 0.0759979, 0.152535, 0.339426, 0.809577", \
            "0.0463633, 0.076055, 0.152515, 0.340487, 0.812968", \
            "0.0466227, 0.0762624, 0.152588, 0.340362, 0.812659", \
            "0.0491719, 0.0784535, 0.154168, 0.340902, 0.812651", \
            "0.0574297, 0.0837761, 0.156317, 0.342517, 0.813549" ) ;
        }
        cell_fall (delay_template) {
          values ( \
            "0.288861, 0.323427, 0.385408, 0.493471, 0.699454", \
            "0.301184, 0.33567, 0.397661, 0.505754, 0.712187", \
            "0.34049, 0.374607, 0.436235, 0.544458, 0.750784", \
            "0.460927, 0.493413, 0.553697, 0.661022, 0.866964", \
            "0.753629, 0.784993, 0.842171, 0.945138, 1.14804" ) ;
        }
        fall_transition (delay_template) {
          values ( \
            "0.0816159, 0.103188, 0.149344, 0.241736, 0.441152", \
            "0.0813678, 0.103027, 0.149395, 0.241891, 0.442367", \
            "0.0803279, 0.102404, 0.148902, 0.24142, 0.442161", \
            "0.0750403, 0.0981702, 0.145607, 0.239009, 0.440429", \
            "0.076946, 0.0964635, 0.139636, 0.231812, 0.435748" ) ;
        }
      }
      internal_power () {
        related_pin : "NEG" ;
        rise_power (energy_template) {
          values ( \
            "0.00864131, 0.0113192, 0.0178422, 0.0332872, 0.071739", \
            "0.0086071, 0.0112727, 0.0177916, 0.0332237, 0.0716733", \
            "0.00848806, 0.0111339, 0.0176484, 0.0331025, 0.0715303", \
            "0.00834141, 0.0109754, 0.0174653, 0.0329263, 0.0713854", \
            "0.00819577, 0.0108145, 0.0172988, 0.0327554, 0.0711828" ) ;
        }
        fall_power (energy_template) {
          values ( \
            "0.00859586, 0.00621603, 5.30993e-6, -0.0152471, -0.0536004", \
            "0.0084364, 0.00604874, -0.000157541, -0.0153948, -0.053745", \
            "0.00827043, 0.00584388, -0.000377479, -0.0155893, -0.0539111", \
            "0.00816539, 0.00569644, -0.000557205, -0.015748, -0.0540217", \
            "0.00817857, 0.00568979, -0.000594848, -0.0157988, -0.0540432" ) ;
        }
      }
      timing () {
        related_pin : "NEGB" ;
        timing_sense : non_unate ;
        cell_rise (delay_template) {
          values ( \
            "0.102999, 0.127729, 0.18463, 0.317397, 0.647623", \
            "0.120717, 0.145372, 0.202229, 0.335594, 0.666103", \
            "0.163638, 0.188188, 0.245018, 0.378521, 0.708714", \
            "0.243686, 0.268796, 0.326245, 0.459717, 0.790523", \
            "0.370597, 0.397107, 0.454854, 0.58823, 0.920034" ) ;
        }
        rise_transition (delay_template) {
          values ( \
            "0.0463471, 0.0759979, 0.152535, 0.339426, 0.809577", \
            "0.0463633, 0.076055, 0.152515, 0.340487, 0.812968", \
            "0.0466227, 0.0762624, 0.152588, 0.340362, 0.812659", \
            "0.0491719, 0.0784535, 0.154168, 0.340902, 0.812651", \
            "0.0574297, 0.0837761, 0.156317, 0.342517, 0.813549" ) ;
        }
        cell_fall (delay_template) {
          values ( \
            "0.288861, 0.323427, 0.385408, 0.493471, 0.699454", \
            "0.301184, 0.33567, 0.397661, 0.505754, 0.712187", \
            "0.34049, 0.374607, 0.436235, 0.544458, 0.750784", \
            "0.460927, 0.493413, 0.553697, 0.661022, 0.866964", \
            "0.753629, 0.784993, 0.842171, 0.945138, 1.14804" ) ;
        }
        fall_transition (delay_template) {
          values ( \
            "0.0816159, 0.103188, 0.149344, 0.241736, 0.441152", \
            "0.0813678, 0.103027, 0.149395, 0.241891, 0.442367", \
            "0.0803279, 0.102404, 0.148902, 0.24142, 0.442161", \
            "0.0750403, 0.0981702, 0.145607, 0.239009, 0.440429", \
            "0.076946, 0.0964635, 0.139636, 0.231812, 0.435748" ) ;
        }
      }
      internal_power () {
        related_pin : "NEGB" ;
        rise_power (energy_template) {
          values ( \
            "0.00864131, 0.0113192, 0.0178422, 0.0332872, 0.071739", \
            "0.0086071, 0.0112727, 0.0177916, 0.0332237, 0.0716733", \
            "0.00848806, 0.0111339, 0.0176484, 0.0331025, 0.0715303", \
            "0.00834141, 0.0109754, 0.0174653, 0.0329263, 0.0713854", \
            "0.00819577, 0.0108145, 0.0172988, 0.0327554, 0.0711828" ) ;
        }
        fall_power (energy_template) {
          values ( \
            "0.00859586, 0.00621603, 5.30993e-6, -0.0152471, -0.0536004", \
            "0.0084364, 0.00604874, -0.000157541, -0.0153948, -0.053745", \
            "0.00827043, 0.00584388, -0.000377479, -0.0155893, -0.0539111", \
            "0.00816539, 0.00569644, -0.000557205, -0.015748, -0.0540217", \
            "0.00817857, 0.00568979, -0.000594848, -0.0157988, -0.0540432" ) ;
        }
      }
      timing () {
        related_pin : "ONE" ;
        timing_sense : non_unate ;
        cell_rise (delay_template) {
          values ( \
            "1.4262, 1.49248, 1.58629, 1.7253, 2.05456", \
            "1.44515, 1.51129, 1.60519, 1.74427, 2.07357", \
            "1.50582, 1.57195, 1.66581, 1.80488, 2.13413", \
            "1.6816, 1.74771, 1.8416, 1.98048, 2.30964", \
            "2.12745, 2.19356, 2.28748, 2.42658, 2.75585" ) ;
        }
        rise_transition (delay_template) {
          values ( \
            "0.168875, 0.193178, 0.225558, 0.357941, 0.810596", \
            "0.168879, 0.193175, 0.225574, 0.358388, 0.813366", \
            "0.168874, 0.193174, 0.225563, 0.35794, 0.81337", \
            "0.168894, 0.193172, 0.225556, 0.358388, 0.813308", \
            "0.1689, 0.193189, 0.225578, 0.358391, 0.813369" ) ;
        }
        cell_fall (delay_template) {
          values ( \
            "1.42791, 1.45518, 1.50532, 1.59502, 1.77473", \
            "1.44615, 1.47341, 1.52356, 1.61334, 1.79322", \
            "1.50467, 1.53194, 1.58209, 1.67182, 1.85177", \
            "1.67595, 1.70329, 1.75335, 1.8431, 2.02305", \
            "2.11759, 2.14488, 2.19503, 2.28482, 2.4647" ) ;
        }
        fall_transition (delay_template) {
          values ( \
            "0.0870665, 0.108066, 0.152795, 0.243516, 0.441919", \
            "0.0870713, 0.108024, 0.152763, 0.243806, 0.443223", \
            "0.0870108, 0.108074, 0.152895, 0.243804, 0.443222", \
            "0.0870327, 0.108062, 0.152894, 0.243819, 0.443248", \
            "0.0870434, 0.108064, 0.152902, 0.243668, 0.443264" ) ;
        }
      }
      internal_power () {
        related_pin : "ONE" ;
        rise_power (energy_template) {
          values ( \
            "0.0271545, 0.0297613, 0.0362135, 0.0516585, 0.0901654", \
            "0.0270907, 0.0296978, 0.03615, 0.0515541, 0.0900062", \
            "0.027211, 0.0298171, 0.0362678, 0.0516712, 0.0901105", \
            "0.0278507, 0.0304576, 0.0369094, 0.0523103, 0.0907595", \
            "0.0293399, 0.031946, 0.0384009, 0.0538017, 0.0922567" ) ;
        }
        fall_power (energy_template) {
          values ( \
            "0.0283583, 0.025885, 0.0196346, 0.004458, -0.0337854", \
            "0.0283057, 0.0258321, 0.0195849, 0.00441709, -0.0338282", \
            "0.0284314, 0.0259558, 0.0197056, 0.00453472, -0.0337092", \
            "0.029019, 0.0265436, 0.0202928, 0.00512154, -0.0331235", \
            "0.0304757, 0.0279999, 0.0217483, 0.0065762, -0.0316661" ) ;
        }
      }
      timing () {
        related_pin : "TWO" ;
        timing_sense : non_unate ;
        cell_rise (delay_template) {
          values ( \
            "1.4262, 1.49248, 1.58629, 1.7253, 2.05456", \
            "1.44515, 1.51129, 1.60519, 1.74427, 2.07357", \
            "1.50582, 1.57195, 1.66581, 1.80488, 2.13413", \
            "1.6816, 1.74771, 1.8416, 1.98048, 2.30964", \
            "2.12745, 2.19355, 2.28745, 2.42649, 2.75579" ) ;
        }
        rise_transition (delay_template) {
          values ( \
            "0.168896, 0.193178, 0.225558, 0.357782, 0.810591", \
            "0.168925, 0.193166, 0.22556, 0.357926, 0.813304", \
            "0.16892, 0.193174, 0.225563, 0.35794, 0.81337", \
            "0.168889, 0.193143, 0.225557, 0.358388, 0.81334", \
            "0.1689, 0.193191, 0.225578, 0.358391, 0.813368" ) ;
        }
        cell_fall (delay_template) {
          values ( \
            "1.42756, 1.45482, 1.50497, 1.59466, 1.77435", \
            "1.44589, 1.47315, 1.52328, 1.61295, 1.79289", \
            "1.50444, 1.53172, 1.58184, 1.67159, 1.85155", \
            "1.67572, 1.70296, 1.75311, 1.84287, 2.02285", \
            "2.11723, 2.14449, 2.19461, 2.28436, 2.4643" ) ;
        }
        fall_transition (delay_template) {
          values ( \
            "0.0870665, 0.108066, 0.152795, 0.243516, 0.441919", \
            "0.0870388, 0.108041, 0.152714, 0.243806, 0.443228", \
            "0.0870108, 0.108074, 0.152895, 0.243804, 0.443222", \
            "0.0870417, 0.108062, 0.152894, 0.243819, 0.443248", \
            "0.0870434, 0.108064, 0.152914, 0.243668, 0.443264" ) ;
        }
      }
      internal_power () {
        related_pin : "TWO" ;
        rise_power (energy_template) {
          values ( \
            "0.0271549, 0.0297614, 0.0362143, 0.0516583, 0.0901671", \
            "0.0270965, 0.0297036, 0.0361552, 0.0515579, 0.090015", \
            "0.0272249, 0.0298312, 0.0362823, 0.0516848, 0.0901229", \
            "0.0278703, 0.0304766, 0.0369301, 0.0523316, 0.09078", \
            "0.0293625, 0.0319698, 0.0384228, 0.0538254, 0.0922817" ) ;
        }
        fall_power (energy_template) {
          values ( \
            "0.0283583, 0.0258849, 0.0196347, 0.00445814, -0.0337853", \
            "0.0283098, 0.0258363, 0.0195892, 0.00442113, -0.0338239", \
            "0.0284451, 0.0259696, 0.0197194, 0.00454838, -0.0336956", \
            "0.0290392, 0.0265637, 0.0203126, 0.00514075, -0.0331036", \
            "0.0304979, 0.0280221, 0.0217706, 0.00659824, -0.0316439" ) ;
        }
      }
      timing () {
        related_pin : "X0" ;
        timing_sense : non_unate ;
        cell_rise (delay_template) {
          values ( \
            "1.41604, 1.48225, 1.57607, 1.71518, 2.04443", \
            "1.40357, 1.4697, 1.56358, 1.70263, 2.03201", \
            "1.40026, 1.46637, 1.56025, 1.69932, 2.02857", \
            "1.4163, 1.48243, 1.57618, 1.71541, 2.04465", \
            "1.46702, 1.53337, 1.62756, 1.76653, 2.09547" ) ;
        }
        rise_transition (delay_template) {
          values ( \
            "0.168867, 0.193176, 0.225569, 0.357908, 0.810591", \
            "0.168873, 0.193173, 0.225373, 0.357917, 0.813194", \
            "0.168892, 0.193183, 0.225309, 0.357916, 0.813314", \
            "0.16893, 0.193217, 0.225534, 0.357931, 0.813309", \
            "0.169482, 0.193529, 0.225879, 0.358022, 0.813313" ) ;
        }
        cell_fall (delay_template) {
          values ( \
            "1.4174, 1.44466, 1.49481, 1.5845, 1.7642", \
            "1.40407, 1.43135, 1.48146, 1.57122, 1.75117", \
            "1.39801, 1.42529, 1.47541, 1.56516, 1.74512", \
            "1.40826, 1.43538, 1.48548, 1.57542, 1.75526", \
            "1.56437, 1.59938, 1.66232, 1.77193, 1.9796" ) ;
        }
        fall_transition (delay_template) {
          values ( \
            "0.0870946, 0.108, 0.1529, 0.243427, 0.441912", \
            "0.087132, 0.108061, 0.152895, 0.243695, 0.443256", \
            "0.0870103, 0.108058, 0.152897, 0.243749, 0.44321", \
            "0.0871334, 0.108062, 0.152703, 0.243682, 0.443255", \
            "0.0870707, 0.108063, 0.152735, 0.243682, 0.443112" ) ;
        }
      }
      internal_power () {
        related_pin : "X0" ;
        rise_power (energy_template) {
          values ( \
            "0.0271871, 0.0297937, 0.0362468, 0.0516909, 0.0901998", \
            "0.0271557, 0.0297638, 0.0362137, 0.0516175, 0.0900615", \
            "0.0272823, 0.0298895, 0.036343, 0.0517445, 0.090178", \
            "0.0284899, 0.0310992, 0.037551, 0.0529536, 0.0914013", \
            "0.031702, 0.0343073, 0.0407626, 0.0561623, 0.0945954" ) ;
        }
        fall_power (energy_template) {
          values ( \
            "0.0284103, 0.0259373, 0.0196871, 0.00451046, -0.0337328", \
            "0.028372, 0.0258982, 0.0196509, 0.00448275, -0.0337621", \
            "0.0285046, 0.0260293, 0.0197796, 0.00460836, -0.0336356", \
            "0.0296609, 0.0271848, 0.0209359, 0.00576379, -0.0324805", \
            "0.0330399, 0.0305655, 0.0243143, 0.00913934, -0.0291057" ) ;
        }
      }
      timing () {
        related_pin : "X1" ;
        timing_sense : non_unate ;
        cell_rise (delay_template) {
          values ( \
            "1.41656, 1.48261, 1.57657, 1.7156, 2.04485", \
            "1.40429, 1.47052, 1.56436, 1.70344, 2.03272", \
            "1.40184, 1.46799, 1.56186, 1.70096, 2.03025", \
            "1.41951, 1.48565, 1.57956, 1.71866, 2.04802", \
            "1.47121, 1.53769, 1.6317, 1.77069, 2.1" ) ;
        }
        rise_transition (delay_template) {
          values ( \
            "0.168769, 0.193035, 0.225306, 0.357783, 0.81059", \
            "0.168917, 0.193179, 0.225535, 0.357913, 0.813367", \
            "0.168845, 0.193127, 0.225552, 0.357916, 0.813351", \
            "0.168851, 0.193221, 0.225602, 0.358396, 0.813276", \
            "0.169489, 0.193821, 0.225956, 0.358048, 0.81331" ) ;
        }
        cell_fall (delay_template) {
          values ( \
            "1.41775, 1.44503, 1.49515, 1.58488, 1.76459", \
            "1.40487, 1.43213, 1.48227, 1.57205, 1.75194", \
            "1.39962, 1.42688, 1.47702, 1.5668, 1.7467", \
            "1.41099, 1.43817, 1.48831, 1.57819, 1.75803", \
            "1.56451, 1.59944, 1.66232, 1.77197, 1.9797" ) ;
        }
        fall_transition (delay_template) {
          values ( \
            "0.0871382, 0.108068, 0.152727, 0.243423, 0.441792", \
            "0.0870943, 0.108071, 0.152921, 0.243582, 0.443015", \
            "0.0870741, 0.108079, 0.152894, 0.243709, 0.443255", \
            "0.0871337, 0.108071, 0.15274, 0.243772, 0.442976", \
            "0.0870454, 0.108012, 0.152777, 0.243666, 0.443281" ) ;
        }
      }
      internal_power () {
        related_pin : "X1" ;
        rise_power (energy_template) {
          values ( \
            "0.0271846, 0.029789, 0.0362437, 0.051688, 0.0901978", \
            "0.0271525, 0.0297588, 0.0362116, 0.0516167, 0.0900728", \
            "0.0272768, 0.0298836, 0.0363359, 0.0517375, 0.090184", \
            "0.0284841, 0.0310905, 0.0375407, 0.0529436, 0.0913903", \
            "0.031696, 0.0343032, 0.0407556, 0.0561513, 0.0945909" ) ;
        }
        fall_power (energy_template) {
          values ( \
            "0.028408, 0.025935, 0.0196846, 0.0045081, -0.0337351", \
            "0.0283695, 0.0258958, 0.0196487, 0.00448027, -0.0337643", \
            "0.0284993, 0.0260235, 0.0197736, 0.00460252, -0.0336413", \
            "0.0296538, 0.0271772, 0.0209278, 0.00575614, -0.0324876", \
            "0.0330343, 0.0305582, 0.0243066, 0.0091313, -0.029115" ) ;
        }
      }
      timing () {
        related_pin : "ZERO" ;
        timing_sense : non_unate ;
        cell_rise (delay_template) {
          values ( \
            "1.42557, 1.49181, 1.58556, 1.72481, 2.05379", \
            "1.44441, 1.51056, 1.60441, 1.74348, 2.07277", \
            "1.50495, 1.57107, 1.66502, 1.80411, 2.13321", \
            "1.68113, 1.7472, 1.84118, 1.98013, 2.30946", \
            "2.12739, 2.19356, 2.28748, 2.42658, 2.75585" ) ;
        }
        rise_transition (delay_template) {
          values ( \
            "0.168896, 0.193168, 0.225556, 0.357941, 0.810596", \
            "0.168925, 0.193175, 0.225574, 0.358388, 0.813366", \
            "0.16892, 0.193134, 0.22554, 0.35792, 0.81335", \
            "0.168894, 0.193172, 0.225557, 0.358373, 0.81334", \
            "0.168898, 0.193191, 0.225314, 0.357922, 0.813369" ) ;
        }
        cell_fall (delay_template) {
          values ( \
            "1.42791, 1.45518, 1.50532, 1.59502, 1.77473", \
            "1.44615, 1.47341, 1.52356, 1.61334, 1.79322", \
            "1.50467, 1.53194, 1.58209, 1.67182, 1.85177", \
            "1.67595, 1.70329, 1.75335, 1.8431, 2.02305", \
            "2.11759, 2.14488, 2.19503, 2.28482, 2.4647" ) ;
        }
        fall_transition (delay_template) {
          values ( \
            "0.0870232, 0.108044, 0.152727, 0.243402, 0.441887", \
            "0.0870713, 0.108041, 0.152763, 0.243725, 0.443228", \
            "0.0869684, 0.10805, 0.152765, 0.243751, 0.443175", \
            "0.0870417, 0.108051, 0.152877, 0.243801, 0.443099", \
            "0.0870325, 0.107984, 0.152914, 0.243603, 0.443208" ) ;
        }
      }
      internal_power () {
        related_pin : "ZERO" ;
        rise_power (energy_template) {
          values ( \
            "0.0271215, 0.0297277, 0.0361801, 0.051626, 0.0901321", \
            "0.0270387, 0.029646, 0.0360973, 0.0515009, 0.0899575", \
            "0.0271372, 0.0297423, 0.0361943, 0.0515968, 0.0900347", \
            "0.027744, 0.0303508, 0.0368034, 0.0522041, 0.0906586", \
            "0.0292093, 0.0318157, 0.0382699, 0.0536727, 0.0921299" ) ;
        }
        fall_power (energy_template) {
          values ( \
            "0.0283041, 0.0258306, 0.0195801, 0.00440373, -0.0338399", \
            "0.028244, 0.0257706, 0.0195235, 0.00435575, -0.0338895", \
            "0.0283518, 0.0258763, 0.0196261, 0.00445537, -0.0337886", \
            "0.0289073, 0.0264319, 0.0201808, 0.00500908, -0.0332353", \
            "0.0303354, 0.0278595, 0.0216082, 0.00643597, -0.031806" ) ;
        }
      }
    }
  }
}
