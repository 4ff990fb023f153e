library ("flint_cv__ss_100C_1v60") {
  /* Written by flint-cv (flintcv/liberty.py) from its own ngspice runs; do not edit. */
  technology ("cmos");
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, "pf");
  nom_process : 1;
  nom_voltage : 1.6;
  nom_temperature : 100;
  operating_conditions ("ss_100C_1v60") {
    process : 1;
    voltage : 1.6;
    temperature : 100;
    tree_type : "balanced_tree";
  }
  default_operating_conditions : "ss_100C_1v60";
  voltage_map ("VPWR", 1.6);
  voltage_map ("VGND", 0);
  voltage_map ("VPB", 1.6);
  voltage_map ("VNB", 0);
  default_max_transition : 1.5;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  lu_table_template ("flint_delay") {
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
    index_1 ("1, 2");
    index_2 ("1, 2");
  }
  cell ("sky130_fd_sc_hd__inv_2") {
    area : 3.7536;
    pg_pin ("VGND") {
      pg_type : "primary_ground";
      voltage_name : "VGND";
      related_bias_pin : "VNB";
    }
    pg_pin ("VNB") {
      pg_type : "pwell";
      voltage_name : "VNB";
      physical_connection : "device_layer";
    }
    pg_pin ("VPB") {
      pg_type : "nwell";
      voltage_name : "VPB";
      physical_connection : "device_layer";
    }
    pg_pin ("VPWR") {
      pg_type : "primary_power";
      voltage_name : "VPWR";
      related_bias_pin : "VPB";
    }
    pin ("A") {
      direction : "input";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.0040701183;
      rise_capacitance : 0.0040701183;
      fall_capacitance : 0.0040701183;
      max_transition : 1.5;
    }
    pin ("Y") {
      direction : "output";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      function : "(!A)";
      max_capacitance : 0.23859;
      max_transition : 1.5;
      power_down_function : "(!VPWR + VGND)";
      timing () {
        related_pin : "A";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("flint_delay") {
          index_1 ("0.005, 0.012937, 0.033472, 0.086603, 0.1393, 0.22407, 0.36042, 0.57975, 0.79589, 1.0926, 1.5");
          index_2 ("5.000000e-04, 0.0013977, 0.0023369, 0.0039072, 0.0065326, 0.010922, 0.018261, 0.030532, 0.051048, 0.08535, 0.23859");
          values ("0.0225988385, 0.0269013075, 0.0312330029, 0.0383031953, 0.0498703876, 0.0690526448, 0.1007484816, 0.15397378, 0.2425526085, 0.3906836629, 1.053230171", \
                "0.0253866218, 0.0297474662, 0.0341699444, 0.0413691378, 0.053120047, 0.0724261593, 0.1043654583, 0.1574683914, 0.2459158443, 0.3938531091, 1.0565879122", \
                "0.0343358431, 0.0385722142, 0.0429441573, 0.0501485095, 0.061993912, 0.0814795364, 0.1136467778, 0.1670004784, 0.255793431, 0.4038513951, 1.0641352764", \
                "0.0556202658, 0.0616272141, 0.0670446563, 0.0747108503, 0.086394121, 0.1058268545, 0.138086159, 0.1916522428, 0.2807420048, 0.4292132946, 1.0905072147", \
                "0.0707551238, 0.0788585038, 0.0861369134, 0.0965292222, 0.1108578996, 0.130580159, 0.1627561197, 0.2163261793, 0.3055317402, 0.4541286253, 1.1161247102", \
                "0.0895489863, 0.1005380164, 0.1103880038, 0.1244108711, 0.1436215011, 0.1691557757, 0.202862948, 0.2563373337, 0.3455157686, 0.4942534516, 1.1567922919", \
                "0.1124053626, 0.1272681164, 0.1406070259, 0.1595883479, 0.1855465376, 0.2198462554, 0.2641058043, 0.3211286792, 0.4102095577, 0.5589343158, 1.2218249832", \
                "0.13980901, 0.1596721624, 0.1775770794, 0.2031800902, 0.2382358186, 0.284566455, 0.3440390588, 0.4192105411, 0.5147069989, 0.6633100406, 1.3263036975", \
                "0.1609813715, 0.1848161567, 0.206435289, 0.237468563, 0.2801766435, 0.3367220697, 0.4093502642, 0.5008002607, 0.6150087774, 0.766415137, 1.4293524886", \
                "0.1848847635, 0.2132134761, 0.2390682535, 0.2764148331, 0.3281314356, 0.3969555922, 0.485587984, 0.5971442345, 0.7358273976, 0.9080535643, 1.5708991635", \
                "0.2119996186, 0.2453531966, 0.2759830608, 0.320529159, 0.3826858089, 0.4660414104, 0.5739850036, 0.7100997957, 0.8790410158, 1.0876341478, 1.7654327416");
        }
        rise_transition ("flint_delay") {
          index_1 ("0.005, 0.012937, 0.033472, 0.086603, 0.1393, 0.22407, 0.36042, 0.57975, 0.79589, 1.0926, 1.5");
          index_2 ("5.000000e-04, 0.0013977, 0.0023369, 0.0039072, 0.0065326, 0.010922, 0.018261, 0.030532, 0.051048, 0.08535, 0.23859");
          values ("0.0179536207, 0.0234931663, 0.0292932586, 0.0389866794, 0.055198552, 0.0822961308, 0.1276143108, 0.2033488692, 0.3300100254, 0.5417306339, 1.4876329837", \
                "0.0179551839, 0.0234943732, 0.0292925168, 0.0389897428, 0.0552015473, 0.0823018336, 0.1276126024, 0.203369213, 0.3300046497, 0.5417657575, 1.4877841825", \
                "0.0182005237, 0.0234955325, 0.0292914164, 0.0389868607, 0.0551966469, 0.0822986009, 0.1276137467, 0.2033550388, 0.3300069983, 0.5417691437, 1.4877820869", \
                "0.0289271754, 0.0323794428, 0.0362054886, 0.0434862143, 0.0572057755, 0.0824710461, 0.1276139394, 0.2033676126, 0.330023847, 0.5417772367, 1.4877604844", \
                "0.0386520517, 0.0436581889, 0.0482560587, 0.054604069, 0.0656187265, 0.0873571541, 0.1285067268, 0.2033697162, 0.330000894, 0.5417519435, 1.4877358449", \
                "0.0526303627, 0.0590202469, 0.0648045606, 0.0731637515, 0.0850595362, 0.1025237906, 0.1376401084, 0.2054559429, 0.3300293487, 0.5417794416, 1.4877630079", \
                "0.0720431623, 0.0805444264, 0.0880872736, 0.0988481117, 0.1137538889, 0.1341847168, 0.1633700404, 0.2210572588, 0.3337141954, 0.5417788896, 1.4877267597", \
                "0.0981046983, 0.1097448016, 0.1200373444, 0.1344137339, 0.1540107785, 0.1799619072, 0.2146593787, 0.2632996543, 0.359288403, 0.5476906423, 1.4877823573", \
                "0.1198690128, 0.1343213281, 0.1470778889, 0.1648777359, 0.1887939907, 0.2200441518, 0.2608204359, 0.3145444278, 0.3982951929, 0.5690275602, 1.4877503023", \
                "0.1458951423, 0.1637103063, 0.1795342682, 0.2016274751, 0.231240423, 0.2694556297, 0.3183230005, 0.3811620709, 0.4644691861, 0.6146482693, 1.4878029793", \
                "0.1772513458, 0.1988980643, 0.2183390284, 0.2456899779, 0.282495006, 0.3298411555, 0.3893772684, 0.4643685683, 0.5607191007, 0.6967411884, 1.4997701821");
        }
        cell_fall ("flint_delay") {
          index_1 ("0.005, 0.012937, 0.033472, 0.086603, 0.1393, 0.22407, 0.36042, 0.57975, 0.79589, 1.0926, 1.5");
          index_2 ("5.000000e-04, 0.0013977, 0.0023369, 0.0039072, 0.0065326, 0.010922, 0.018261, 0.030532, 0.051048, 0.08535, 0.23859");
          values ("0.015722945, 0.0182998864, 0.0209073948, 0.0251815508, 0.0321856309, 0.0438362398, 0.0630686819, 0.0954424309, 0.1492788296, 0.2393377735, 0.6423116261", \
                "0.0186317435, 0.0212957726, 0.0239847838, 0.0283521766, 0.0354748893, 0.0471820515, 0.0665667871, 0.09881055, 0.1526080593, 0.2423726768, 0.6452484898", \
                "0.0269646886, 0.0297175594, 0.0324366995, 0.0368783173, 0.0441198119, 0.0559709103, 0.0755012852, 0.1079008657, 0.161845336, 0.2517738053, 0.6535985506", \
                "0.0421387542, 0.047021544, 0.051463195, 0.0578853542, 0.0668353855, 0.079134344, 0.098766936, 0.1313169193, 0.1854354433, 0.2756403007, 0.6774481906", \
                "0.0527159281, 0.0591407012, 0.0649848923, 0.0734212863, 0.085175604, 0.1010500403, 0.122117732, 0.1546583882, 0.2088488182, 0.2991297638, 0.7013944204", \
                "0.0657072894, 0.0742061898, 0.0819148516, 0.0930360004, 0.1084894389, 0.1293320435, 0.1567669112, 0.192478446, 0.2465904695, 0.3369134281, 0.7395132339", \
                "0.0812411762, 0.0925317976, 0.1027618166, 0.1174726732, 0.1378742726, 0.1652923394, 0.2012982312, 0.2478439725, 0.3076795097, 0.3978650842, 0.8005765506", \
                "0.0991692506, 0.114190543, 0.1277683358, 0.1473107, 0.1743247563, 0.2105625412, 0.2579253358, 0.3189793431, 0.3968831218, 0.49636529, 0.8986892458", \
                "0.112179619, 0.1303091189, 0.1467248684, 0.1703153274, 0.2029542833, 0.2466384938, 0.3036692465, 0.3769269553, 0.4701799731, 0.5885337614, 0.9955931119", \
                "0.1256887646, 0.1475031225, 0.1672851447, 0.1957409132, 0.235133539, 0.2878635415, 0.3566105897, 0.4447040047, 0.5564955915, 0.6979104155, 1.1288119989", \
                "0.1392040091, 0.1653427701, 0.1891041765, 0.2233365076, 0.2708124393, 0.3344267901, 0.4173519781, 0.5234585566, 0.6577634173, 0.8270750869, 1.3123033655");
        }
        fall_transition ("flint_delay") {
          index_1 ("0.005, 0.012937, 0.033472, 0.086603, 0.1393, 0.22407, 0.36042, 0.57975, 0.79589, 1.0926, 1.5");
          index_2 ("5.000000e-04, 0.0013977, 0.0023369, 0.0039072, 0.0065326, 0.010922, 0.018261, 0.030532, 0.051048, 0.08535, 0.23859");
          values ("0.0098358491, 0.012958875, 0.0162354115, 0.0217173925, 0.0309000012, 0.0462343045, 0.0719207255, 0.1148028378, 0.1865955523, 0.3064870864, 0.8423221675", \
                "0.0098338087, 0.0129613044, 0.0162385995, 0.0217232898, 0.0308940643, 0.0462494296, 0.0719198278, 0.1148274879, 0.186557307, 0.3065476333, 0.8426203883", \
                "0.0113625228, 0.0138869334, 0.016753839, 0.0218380319, 0.03090149, 0.0462467587, 0.0719202913, 0.1148416267, 0.1865692639, 0.3065711773, 0.842624667", \
                "0.0205297677, 0.0235616523, 0.0263678372, 0.030518382, 0.0368741654, 0.0492580481, 0.0725878875, 0.1148262781, 0.1865828899, 0.3065921734, 0.8424636334", \
                "0.028131375, 0.0319771074, 0.0354780377, 0.0406240272, 0.0479579717, 0.0584643138, 0.078272272, 0.1164803261, 0.1865582426, 0.3065413762, 0.8426038417", \
                "0.0389197442, 0.0438673454, 0.0483607187, 0.0548235506, 0.0639942822, 0.0766480476, 0.0942703699, 0.1265364296, 0.1896890165, 0.3065737917, 0.8426127702", \
                "0.0542161135, 0.0606821826, 0.0664624733, 0.0747817423, 0.0863521949, 0.1022291874, 0.1237418085, 0.1531151261, 0.2064442614, 0.3117111507, 0.8425384564", \
                "0.0758536122, 0.0843892689, 0.09202911, 0.1027922604, 0.1177522625, 0.1378313172, 0.1649098361, 0.2008794853, 0.2497828047, 0.338762967, 0.8425321936", \
                "0.0949880411, 0.105357193, 0.1145543881, 0.1275478252, 0.1453306007, 0.1691696456, 0.2008216349, 0.2426996216, 0.2984175231, 0.3787196092, 0.8461770664", \
                "0.1189912563, 0.131612082, 0.1427725575, 0.158513394, 0.1799314135, 0.2083265069, 0.2456689839, 0.2946224871, 0.359184652, 0.4450425937, 0.868165482", \
                "0.1490527942, 0.1644494045, 0.1780685014, 0.1972032502, 0.2231719787, 0.2573375627, 0.3017137121, 0.3593358321, 0.4346096835, 0.533732926, 0.9209153434");
        }
      }
    }
  }
}
