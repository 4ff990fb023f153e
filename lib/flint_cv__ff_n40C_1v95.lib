library ("flint_cv__ff_n40C_1v95") {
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
  nom_voltage : 1.95;
  nom_temperature : -40;
  operating_conditions ("ff_n40C_1v95") {
    process : 1;
    voltage : 1.95;
    temperature : -40;
    tree_type : "balanced_tree";
  }
  default_operating_conditions : "ff_n40C_1v95";
  voltage_map ("VPWR", 1.95);
  voltage_map ("VGND", 0);
  voltage_map ("VPB", 1.95);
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
      capacitance : 0.0042413001;
      rise_capacitance : 0.0042413001;
      fall_capacitance : 0.0042413001;
      max_transition : 1.5;
    }
    pin ("Y") {
      direction : "output";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      function : "(!A)";
      max_capacitance : 0.35368;
      max_transition : 1.5;
      power_down_function : "(!VPWR + VGND)";
      timing () {
        related_pin : "A";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("flint_delay") {
          index_1 ("0.005, 0.012937, 0.033472, 0.05384, 0.086603, 0.1393, 0.22407, 0.36042, 0.57975, 0.67928, 0.79589, 0.93252, 1.0926, 1.2802, 1.5");
          index_2 ("5.000000e-04, 0.0014925, 0.0025786, 0.004455, 0.0076969, 0.013298, 0.022975, 0.039695, 0.068582, 0.11849, 0.20471, 0.35368");
          values ("0.0131404363, 0.016474198, 0.0199668577, 0.0257831683, 0.0355127072, 0.051973979, 0.0800609683, 0.1284236049, 0.2115464392, 0.3555945177, 0.6040365308, 1.0334810938", \
                "0.0157328268, 0.0188821732, 0.0222794191, 0.028055352, 0.0378437753, 0.0544407717, 0.0827189344, 0.1311788532, 0.214542404, 0.3583477791, 0.6066501997, 1.0360880968", \
                "0.0227657093, 0.0265755894, 0.0299835537, 0.0355235584, 0.045116051, 0.0616313146, 0.0899707371, 0.138597831, 0.2221946848, 0.3662083513, 0.6145869506, 1.0436677189", \
                "0.027618849, 0.0323425084, 0.0367809572, 0.0433791081, 0.0529402454, 0.0692838276, 0.0975206884, 0.1461378683, 0.2298056465, 0.373937373, 0.6226896993, 1.0515038252", \
                "0.0337733439, 0.0397098125, 0.0452717715, 0.0534876302, 0.0652804114, 0.0820391627, 0.1100514946, 0.1585384257, 0.2421831765, 0.3863886538, 0.6351116248, 1.0644097328", \
                "0.0416411814, 0.0490521512, 0.0560419745, 0.0663738478, 0.0811451815, 0.1017800279, 0.1307204177, 0.1789092502, 0.2623822331, 0.4065524207, 0.6554036785, 1.0848115827", \
                "0.0521704507, 0.0611703853, 0.0698015322, 0.0827205661, 0.101296712, 0.1272001676, 0.1627013892, 0.2122939972, 0.2953596516, 0.4392899348, 0.6880166514, 1.1175528359", \
                "0.0669760074, 0.0776387148, 0.0880052755, 0.1037813799, 0.126891713, 0.1594462785, 0.2040432462, 0.2644327508, 0.3491753863, 0.492530008, 0.7409218887, 1.1703407882", \
                "0.0884654985, 0.1009645004, 0.1131950288, 0.132001904, 0.1600451138, 0.2004273936, 0.2564568953, 0.3323260919, 0.434285611, 0.5791771443, 0.8267121546, 1.2556260233", \
                "0.0977101145, 0.1108661571, 0.123768124, 0.1436405177, 0.1734033684, 0.216553931, 0.2768840662, 0.3587843724, 0.4687109731, 0.6188052653, 0.8658962164, 1.2945083217", \
                "0.1082791042, 0.1221174171, 0.1357150783, 0.1567013809, 0.1882179536, 0.2342062254, 0.299014703, 0.3874176576, 0.5060321674, 0.665383997, 0.9119481623, 1.3401527724", \
                "0.1204044839, 0.1349353049, 0.1492601737, 0.1714006032, 0.2047357522, 0.253612388, 0.3230634346, 0.4183849381, 0.5464415861, 0.7178694402, 0.9661107644, 1.3937902528", \
                "0.1343507797, 0.1495826505, 0.1646484087, 0.1879969652, 0.223217261, 0.2750593154, 0.3492756648, 0.4519156605, 0.5901696243, 0.7749132893, 1.0297789136, 1.4567898411", \
                "0.1504322456, 0.1663579151, 0.1821892958, 0.2067894288, 0.2439787762, 0.2988655455, 0.3779466401, 0.4882463596, 0.637486578, 0.8367797798, 1.1046961398, 1.5308831198", \
                "0.1690285599, 0.1856352155, 0.2022358783, 0.2281296729, 0.267359334, 0.325413576, 0.4094635522, 0.5277002891, 0.6886741358, 0.9038112374, 1.1913287422, 1.6179507979");
        }
        rise_transition ("flint_delay") {
          index_1 ("0.005, 0.012937, 0.033472, 0.05384, 0.086603, 0.1393, 0.22407, 0.36042, 0.57975, 0.67928, 0.79589, 0.93252, 1.0926, 1.2802, 1.5");
          index_2 ("5.000000e-04, 0.0014925, 0.0025786, 0.004455, 0.0076969, 0.013298, 0.022975, 0.039695, 0.068582, 0.11849, 0.20471, 0.35368");
          values ("0.0101943477, 0.0142830911, 0.0187590755, 0.0264890975, 0.0398425287, 0.0629016713, 0.1027387816, 0.1715602484, 0.2904644174, 0.4958823427, 0.8508029288, 1.4639211651", \
                "0.0101965481, 0.0142834115, 0.0187593674, 0.0264899335, 0.0398409331, 0.0629038007, 0.1027423644, 0.1715682733, 0.2904710274, 0.4958954341, 0.8507977568, 1.4639973462", \
                "0.0144759871, 0.017247806, 0.020743905, 0.0273890097, 0.0398569725, 0.0629029914, 0.1027412312, 0.1715679069, 0.2904664921, 0.4958916998, 0.850807638, 1.4639894461", \
                "0.0185150601, 0.0222214762, 0.0252461001, 0.0308709363, 0.0419878425, 0.0632471462, 0.1027388515, 0.1715617975, 0.2904660121, 0.4959028717, 0.8507713326, 1.4639736646", \
                "0.0236181532, 0.0280282053, 0.0322148399, 0.0385735717, 0.047927669, 0.0668385967, 0.1034478373, 0.1715684946, 0.2904712185, 0.4959010411, 0.8508060083, 1.4639928204", \
                "0.0304242297, 0.035999312, 0.0411827865, 0.0488234795, 0.059959073, 0.0765233414, 0.1091528157, 0.1725982208, 0.290467806, 0.495906056, 0.8507737176, 1.4639956136", \
                "0.0392435846, 0.0463153499, 0.0529606663, 0.0626578431, 0.0763962696, 0.0956835741, 0.1245750274, 0.181342123, 0.2917485545, 0.4959061581, 0.8507879, 1.4639619946", \
                "0.0513458532, 0.0598359974, 0.0681138571, 0.0805091746, 0.0980787094, 0.1221674085, 0.1552706473, 0.2054397927, 0.3047150558, 0.4971810604, 0.85077808, 1.4639542032", \
                "0.0692836368, 0.0788382893, 0.0885688752, 0.1036527088, 0.1259675665, 0.1568714214, 0.1984292717, 0.2546546331, 0.3419819701, 0.5159312153, 0.8518534155, 1.4639852634", \
                "0.0772047361, 0.0870601236, 0.0971291741, 0.1130779398, 0.1369448453, 0.1705435296, 0.2156134465, 0.2760131437, 0.3627498841, 0.5295255458, 0.8560817933, 1.4639855859", \
                "0.0863868032, 0.0964808627, 0.106920504, 0.1235985595, 0.1489957728, 0.185306143, 0.2343697662, 0.2994924543, 0.3889931279, 0.548090169, 0.8644555773, 1.4640011207", \
                "0.0971146049, 0.1073987932, 0.1181466654, 0.1355043246, 0.1623305409, 0.2014100774, 0.2547153236, 0.3253575056, 0.4204886244, 0.5729775878, 0.8780923473, 1.4645500626", \
                "0.1096053713, 0.1200395515, 0.1310813818, 0.1490347298, 0.1771975005, 0.2189494592, 0.2768366648, 0.3535009654, 0.4554499327, 0.6051767766, 0.8982676925, 1.4692806088", \
                "0.1242551801, 0.1347911644, 0.146040716, 0.1645930662, 0.1939522225, 0.2382863962, 0.3008004718, 0.3842918619, 0.494131754, 0.6464437484, 0.9264135906, 1.4806278206", \
                "0.1414202535, 0.1519331659, 0.1633628392, 0.1823772715, 0.2128791332, 0.2596290624, 0.3269295967, 0.4176563992, 0.5366485188, 0.6971436678, 0.9644989847, 1.4999821419");
        }
        cell_fall ("flint_delay") {
          index_1 ("0.005, 0.012937, 0.033472, 0.05384, 0.086603, 0.1393, 0.22407, 0.36042, 0.57975, 0.67928, 0.79589, 0.93252, 1.0926, 1.2802, 1.5");
          index_2 ("5.000000e-04, 0.0014925, 0.0025786, 0.004455, 0.0076969, 0.013298, 0.022975, 0.039695, 0.068582, 0.11849, 0.20471, 0.35368");
          values ("0.0072506761, 0.0085968686, 0.0100065678, 0.0123668943, 0.016345058, 0.0231318384, 0.0347430272, 0.0548373695, 0.0893679287, 0.1492546555, 0.2525427227, 0.431141631", \
                "0.0095353989, 0.0110609256, 0.0124798491, 0.0148697037, 0.018896316, 0.0257257338, 0.0374037406, 0.0574764232, 0.0920267463, 0.1518519521, 0.2552217911, 0.4337884733", \
                "0.0123216101, 0.0148556039, 0.0172241512, 0.0207036007, 0.0256390043, 0.032631332, 0.04432823, 0.064441805, 0.0990941258, 0.1588659695, 0.261942185, 0.4400894154", \
                "0.0134964438, 0.0167248617, 0.0197478476, 0.0241931946, 0.0305052456, 0.0392279076, 0.0513211435, 0.0714041911, 0.1060576195, 0.1658566566, 0.2692080328, 0.4473438845", \
                "0.0141287825, 0.0182042181, 0.0220375824, 0.0276979094, 0.0357498961, 0.0468834943, 0.0619781613, 0.0827415895, 0.1173178157, 0.1771027646, 0.2803487141, 0.4586246918", \
                "0.0136699921, 0.0187796337, 0.023598907, 0.0307435154, 0.04096723, 0.0551467722, 0.0743811386, 0.100143557, 0.1356282129, 0.1952710392, 0.2985300997, 0.4768023332", \
                "0.0111105771, 0.017523508, 0.0235612692, 0.0325226889, 0.0453957558, 0.0633656663, 0.0878301818, 0.1206079177, 0.1641711206, 0.2247873297, 0.3277459441, 0.506011069", \
                "0.0047239428, 0.012775907, 0.0203563359, 0.0315873094, 0.0477253201, 0.0703237052, 0.1012966744, 0.1429514304, 0.1983147857, 0.2715790392, 0.3752550681, 0.5531340384", \
                "-0.0082880315, 0.0017664654, 0.0112560913, 0.0253437128, 0.0455640414, 0.0738906612, 0.1128254678, 0.1655457185, 0.2358605276, 0.3288788951, 0.4516252532, 0.6295029853", \
                "-0.0148065234, -0.004001616, 0.0062145104, 0.0213869748, 0.0431971448, 0.0737264223, 0.1157223469, 0.1726376053, 0.2487566335, 0.3494750667, 0.4823892229, 0.6644190237", \
                "-0.0227517808, -0.0111702858, -1.842265e-04, 0.0161595312, 0.0396695159, 0.0725881561, 0.117851949, 0.1793015311, 0.2616143284, 0.3707161147, 0.5145586749, 0.7055092737", \
                "-0.0323829064, -0.0199871178, -0.0081922095, 0.0093915097, 0.0347242705, 0.0702101673, 0.1190109202, 0.1852974017, 0.2742935888, 0.3923657738, 0.5481706398, 0.7534646655", \
                "-0.0439947729, -0.0307614847, -0.0181162088, 7.830428e-04, 0.0280627362, 0.0663258779, 0.1189355445, 0.1904006685, 0.2865249747, 0.4143486501, 0.5829995681, 0.8052411771", \
                "-0.0579339638, -0.043843756, -0.030315195, -0.010031322, 0.0193246093, 0.0605682283, 0.1172781826, 0.1943248201, 0.2981055552, 0.4363497817, 0.6189918428, 0.8595181982", \
                "-0.0746007581, -0.0596421948, -0.0452004282, -0.0234579272, 0.0081012908, 0.0525211778, 0.1136645263, 0.1967284033, 0.3086950592, 0.4581694394, 0.6559346572, 0.9163420154");
        }
        fall_transition ("flint_delay") {
          index_1 ("0.005, 0.012937, 0.033472, 0.05384, 0.086603, 0.1393, 0.22407, 0.36042, 0.57975, 0.67928, 0.79589, 0.93252, 1.0926, 1.2802, 1.5");
          index_2 ("5.000000e-04, 0.0014925, 0.0025786, 0.004455, 0.0076969, 0.013298, 0.022975, 0.039695, 0.068582, 0.11849, 0.20471, 0.35368");
          values ("0.0038598483, 0.0054112108, 0.007117185, 0.0100652894, 0.0151667484, 0.0239806781, 0.0392224216, 0.0655301468, 0.1110109661, 0.1895591038, 0.3253436742, 0.5597675635", \
                "0.0048063135, 0.0060025046, 0.0074545077, 0.0101528595, 0.0151700175, 0.0239872789, 0.0392202235, 0.0655486888, 0.1110175809, 0.1896156568, 0.3253729739, 0.5598893571", \
                "0.0084695595, 0.0101665554, 0.0117778809, 0.0141846163, 0.0178601935, 0.0252131322, 0.0393674692, 0.0655461295, 0.1110230611, 0.1895832163, 0.3253527571, 0.5598917971", \
                "0.0113902902, 0.0135319407, 0.0155300717, 0.0184928736, 0.0227775425, 0.0290870447, 0.0415323653, 0.065839778, 0.1110162342, 0.1896062004, 0.3252897954, 0.5599040004", \
                "0.0153438674, 0.0180923017, 0.020644406, 0.0243718478, 0.0297061157, 0.0371633067, 0.0480122301, 0.0694094516, 0.1114832224, 0.18961357, 0.3253508943, 0.559830486", \
                "0.020852207, 0.0242997949, 0.0275252814, 0.0322736226, 0.0390128631, 0.0483574702, 0.0611740541, 0.0797898394, 0.1169848892, 0.1901103314, 0.3252991271, 0.5598621068", \
                "0.0288288859, 0.0330569158, 0.0370533487, 0.042970352, 0.0514988907, 0.0633109993, 0.0794115762, 0.1011910959, 0.1333089842, 0.1982699918, 0.3258545159, 0.5598326538", \
                "0.040674378, 0.0458087212, 0.0506636123, 0.0579218101, 0.0684583018, 0.0833372209, 0.1036920774, 0.1310782755, 0.1678145465, 0.2234682789, 0.3373570237, 0.5601857263", \
                "0.0585911724, 0.0647216527, 0.070634986, 0.0794418191, 0.0923206257, 0.1106281376, 0.1362116718, 0.1707895266, 0.2170365144, 0.2787033663, 0.3760388769, 0.5761836129", \
                "0.0664738757, 0.0729547394, 0.079207674, 0.0886633074, 0.1023801102, 0.1219963001, 0.1493985779, 0.1868346, 0.2367758539, 0.303313517, 0.3982867179, 0.5894062612", \
                "0.0755919409, 0.0824053971, 0.0890654123, 0.0990943173, 0.1137769414, 0.1346925432, 0.1640703964, 0.2043933125, 0.2584847248, 0.3302639746, 0.4272738582, 0.6083393113", \
                "0.0862095532, 0.0933422193, 0.1003345662, 0.1110304411, 0.1266943909, 0.1490587938, 0.1804751374, 0.2239150005, 0.2823174328, 0.3600288774, 0.463369664, 0.6343085099", \
                "0.098536669, 0.1059128289, 0.1133239708, 0.1246525271, 0.1413747416, 0.1652479317, 0.1988451661, 0.2454005786, 0.3085326032, 0.3924551475, 0.5039980118, 0.6686921499", \
                "0.1129816477, 0.1205734247, 0.1283054108, 0.1403166732, 0.1581175695, 0.1836353624, 0.2194766261, 0.2694146487, 0.3374839585, 0.4283733376, 0.5485323425, 0.7135036908", \
                "0.1298431185, 0.1375308145, 0.1455517037, 0.1581982677, 0.1771526111, 0.2043934373, 0.2427021555, 0.2961638829, 0.3694185262, 0.4676099737, 0.5975181856, 0.7705485198");
        }
      }
    }
  }
}
