library ("flint_cv__tt_025C_1v80") {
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
  nom_voltage : 1.8;
  nom_temperature : 25;
  operating_conditions ("tt_025C_1v80") {
    process : 1;
    voltage : 1.8;
    temperature : 25;
    tree_type : "balanced_tree";
  }
  default_operating_conditions : "tt_025C_1v80";
  voltage_map ("VPWR", 1.8);
  voltage_map ("VGND", 0);
  voltage_map ("VPB", 1.8);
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
      capacitance : 0.0041663931;
      rise_capacitance : 0.0041663931;
      fall_capacitance : 0.0041663931;
      max_transition : 1.5;
    }
    pin ("Y") {
      direction : "output";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      function : "(!A)";
      max_capacitance : 0.32094;
      max_transition : 1.5;
      power_down_function : "(!VPWR + VGND)";
      timing () {
        related_pin : "A";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("flint_delay") {
          index_1 ("0.005, 0.012937, 0.033472, 0.086603, 0.1393, 0.22407, 0.36042, 0.57975, 0.67928, 0.79589, 0.93252, 1.0926, 1.2802, 1.5");
          index_2 ("5.000000e-04, 8.568800e-04, 0.0014685, 0.0025167, 0.0043131, 0.0073918, 0.012668, 0.02171, 0.037205, 0.06376, 0.10927, 0.18727, 0.32094");
          values ("0.0158632446, 0.0171889601, 0.0193956947, 0.0230450698, 0.0290883678, 0.039159261, 0.0561611951, 0.0849651919, 0.134361407, 0.2185104147, 0.3632903616, 0.6111140205, 1.0358256664", \
                "0.0186441785, 0.0199314965, 0.0221059136, 0.0257578752, 0.0318648276, 0.0420740015, 0.0592214794, 0.0882381763, 0.1376247159, 0.2219375276, 0.3663622367, 0.6142260845, 1.0389374633", \
                "0.0273863161, 0.0286794719, 0.0307317418, 0.0342422888, 0.0402263509, 0.0503904786, 0.0676095486, 0.0967894542, 0.1463845619, 0.2309765794, 0.3755633752, 0.6229822391, 1.0467352274", \
                "0.0428257535, 0.0451577152, 0.0488072202, 0.0543174285, 0.0623344711, 0.0735865297, 0.0905797211, 0.1196690778, 0.1693402475, 0.2541240331, 0.399006869, 0.6468659882, 1.0710097692", \
                "0.0536613993, 0.0567351859, 0.0615415099, 0.06878396, 0.0792672867, 0.0939152287, 0.1138834274, 0.1429058958, 0.1924610354, 0.2772539811, 0.4222048395, 0.6702341112, 1.0947487135", \
                "0.0671354374, 0.0711530878, 0.0774612688, 0.0869834266, 0.100782993, 0.119992801, 0.1459521465, 0.1804540076, 0.230063682, 0.3146930398, 0.4596474202, 0.7077571654, 1.1325153579", \
                "0.0841349797, 0.0892809683, 0.0974033312, 0.1097719865, 0.1278210507, 0.1530676574, 0.1871298873, 0.2320308155, 0.2907169587, 0.3753981765, 0.5201576581, 0.7682394378, 1.1931252662", \
                "0.1062770593, 0.1127017053, 0.1229169943, 0.1386112854, 0.1618180255, 0.1946582853, 0.2393434378, 0.2982373791, 0.3746107119, 0.4734103759, 0.618000876, 0.8658177475, 1.2905887104", \
                "0.1152111831, 0.1220981148, 0.1330704078, 0.1499775627, 0.1750737211, 0.2107980991, 0.2595884508, 0.3240999926, 0.4076430221, 0.5153219769, 0.6625521577, 0.910221609, 1.334954", \
                "0.1251014315, 0.1324775955, 0.1442391703, 0.16241521, 0.1894935829, 0.2282418656, 0.2814641494, 0.3520353134, 0.4434982705, 0.5610385048, 0.714818538, 0.962301081, 1.3869127601", \
                "0.1360963974, 0.1439822028, 0.1565705826, 0.1760725928, 0.2052185556, 0.2471482821, 0.3050637855, 0.3822381911, 0.4823580621, 0.6108249674, 0.7760922049, 1.0234033384, 1.4478046335", \
                "0.1483539455, 0.156774549, 0.1702356781, 0.1911217502, 0.222439995, 0.267697381, 0.3305987766, 0.4148387321, 0.5244657258, 0.6649666793, 0.8450025884, 1.0951051705, 1.5192841994", \
                "0.1620621127, 0.1710449807, 0.18541264, 0.2077546964, 0.2413465961, 0.2900760408, 0.3582148831, 0.4500474169, 0.5699847669, 0.7237839278, 0.9202049628, 1.1791995571, 1.6031402335", \
                "0.1774259673, 0.1870006117, 0.2023379711, 0.2262084652, 0.2621803868, 0.3145603576, 0.3881994648, 0.4880862845, 0.6191820622, 0.7875446465, 1.0021660457, 1.277873803, 1.7015018757");
        }
        rise_transition ("flint_delay") {
          index_1 ("0.005, 0.012937, 0.033472, 0.086603, 0.1393, 0.22407, 0.36042, 0.57975, 0.67928, 0.79589, 0.93252, 1.0926, 1.2802, 1.5");
          index_2 ("5.000000e-04, 8.568800e-04, 0.0014685, 0.0025167, 0.0043131, 0.0073918, 0.012668, 0.02171, 0.037205, 0.06376, 0.10927, 0.18727, 0.32094");
          values ("0.0123468012, 0.0139790339, 0.016777657, 0.0215775818, 0.0298022876, 0.043897126, 0.0680452879, 0.1094335686, 0.1803336538, 0.3018643012, 0.5101078134, 0.8670958136, 1.4787001436", \
                "0.0123465425, 0.0139797652, 0.0167786617, 0.0215778317, 0.0298017296, 0.0438975919, 0.0680502826, 0.109427776, 0.1803464843, 0.3018690031, 0.5101214917, 0.8670838026, 1.4788094619", \
                "0.0146397749, 0.015874586, 0.0181193784, 0.0222576258, 0.0298580464, 0.0439002071, 0.0680478174, 0.1094336393, 0.1803429163, 0.3018612608, 0.5101366806, 0.8670955925, 1.4787910487", \
                "0.0253433865, 0.026918939, 0.0294142672, 0.0332972862, 0.0386412799, 0.049190905, 0.0699794751, 0.1094411968, 0.1803422732, 0.3018606216, 0.5101315463, 0.8670854747, 1.478758618", \
                "0.0336638253, 0.0356397726, 0.0387460013, 0.0434644935, 0.050456096, 0.0603700595, 0.0778363975, 0.1130167693, 0.1804051749, 0.3018538071, 0.5101249945, 0.8670964937, 1.4787814794", \
                "0.0448687325, 0.047505373, 0.0515584819, 0.0576590739, 0.0664289931, 0.0788799034, 0.0963482682, 0.1259819933, 0.1861680702, 0.3019573217, 0.5101318284, 0.8670662365, 1.4787482707", \
                "0.0594263195, 0.0629393501, 0.0684039093, 0.0765463132, 0.0881543475, 0.104109953, 0.1258595113, 0.1558174634, 0.2067613597, 0.3105340703, 0.5101437909, 0.867090553, 1.4787888516", \
                "0.0784124765, 0.0829866296, 0.0901532833, 0.1010575395, 0.1166220852, 0.1379874048, 0.1661817897, 0.2035733162, 0.2542651554, 0.3427164096, 0.5223596212, 0.8670961603, 1.4788255879", \
                "0.0860722413, 0.0910117867, 0.0988459162, 0.1107109494, 0.1278620539, 0.1514053044, 0.1825185356, 0.2231011733, 0.2774888929, 0.3616946985, 0.5334655786, 0.868328415, 1.4788028507", \
                "0.094597213, 0.0999182191, 0.1083419673, 0.1212724011, 0.1400853062, 0.1660803161, 0.2003613719, 0.2447752064, 0.3032280241, 0.386352719, 0.549384387, 0.8734642421, 1.4787938832", \
                "0.1041576849, 0.1098187873, 0.1189144319, 0.132872053, 0.1534308541, 0.1820248142, 0.2199211005, 0.2686550357, 0.3319977835, 0.417506103, 0.5715725665, 0.8835092624, 1.4787537927", \
                "0.1148820797, 0.1209467944, 0.1306474847, 0.1456935095, 0.1680007464, 0.1994058457, 0.2412030966, 0.2949256054, 0.3637847074, 0.4552869682, 0.6011748211, 0.8998186773, 1.4796232236", \
                "0.1270350348, 0.1334342822, 0.1437862448, 0.1599322824, 0.1840692323, 0.2183512657, 0.2644668003, 0.3237071509, 0.3991561127, 0.4973527037, 0.639909288, 0.9239004304, 1.4858170171", \
                "0.14079667, 0.1475885489, 0.1585618825, 0.175790362, 0.2017511789, 0.239041729, 0.2896441009, 0.3551564269, 0.4379586057, 0.5443026186, 0.6889780032, 0.9577920358, 1.4997854417");
        }
        cell_fall ("flint_delay") {
          index_1 ("0.005, 0.012937, 0.033472, 0.086603, 0.1393, 0.22407, 0.36042, 0.57975, 0.67928, 0.79589, 0.93252, 1.0926, 1.2802, 1.5");
          index_2 ("5.000000e-04, 8.568800e-04, 0.0014685, 0.0025167, 0.0043131, 0.0073918, 0.012668, 0.02171, 0.037205, 0.06376, 0.10927, 0.18727, 0.32094");
          values ("0.010317259, 0.0110094752, 0.0121650591, 0.0140841282, 0.0172825841, 0.0226413431, 0.0317385762, 0.0471528434, 0.073697098, 0.1189379847, 0.1966226281, 0.3298551879, 0.5580743263", \
                "0.0130077298, 0.0137126765, 0.0148945311, 0.0168621888, 0.0201290103, 0.0255732068, 0.0347292222, 0.0502558314, 0.0767273357, 0.1219673475, 0.1994923842, 0.3326790984, 0.5609101523", \
                "0.0188612633, 0.0199276102, 0.02160756, 0.0241566812, 0.0278839608, 0.0333692507, 0.0426022302, 0.0582214349, 0.0847933593, 0.1301606677, 0.2077267594, 0.3403025514, 0.5681733218", \
                "0.0265991839, 0.0283878533, 0.0312080428, 0.0354921145, 0.0417626928, 0.05059902, 0.0626908771, 0.0791165276, 0.1057104234, 0.1511541144, 0.2288789869, 0.3619159833, 0.589616611", \
                "0.030866704, 0.0331876586, 0.0368440635, 0.0424021576, 0.0505312922, 0.0619894072, 0.0776451818, 0.0985997729, 0.1266752329, 0.1720674754, 0.2497844263, 0.382896247, 0.610794874", \
                "0.0348216622, 0.0378235184, 0.0425607005, 0.0497587037, 0.0603016512, 0.0751569048, 0.0954549143, 0.1225507097, 0.1582652573, 0.2059098103, 0.283517567, 0.4165920388, 0.6446093768", \
                "0.0375351725, 0.04141412, 0.0475257937, 0.0568314476, 0.0704656482, 0.0897109578, 0.1160182438, 0.1511233098, 0.1972602387, 0.2574993551, 0.3380973279, 0.4709574242, 0.6989038489", \
                "0.0373737876, 0.0423637207, 0.0502239982, 0.0621909257, 0.0797702639, 0.1046222023, 0.1386691635, 0.1841350951, 0.2438967188, 0.3216122212, 0.4224945368, 0.5588365104, 0.7863780299", \
                "0.0362560098, 0.0416620019, 0.0501958316, 0.0632109229, 0.0823176973, 0.1093547835, 0.1464312593, 0.1960039308, 0.2610988388, 0.3457957093, 0.4555443915, 0.5989069326, 0.8262118493", \
                "0.0343784727, 0.040251645, 0.0495156101, 0.063639813, 0.0844044834, 0.113807246, 0.1541580328, 0.2081801653, 0.2791573861, 0.371424175, 0.4908658381, 0.6456412436, 0.8729396689", \
                "0.0315924683, 0.0379517426, 0.0479928091, 0.0633318583, 0.0858585256, 0.1178263047, 0.1617275868, 0.2205708095, 0.2979073332, 0.3985019328, 0.5285214047, 0.6967952487, 0.927800066", \
                "0.0276939781, 0.0345770815, 0.0454565563, 0.0620788559, 0.0865415284, 0.1212677676, 0.1690094899, 0.2330593668, 0.3173675247, 0.4269691137, 0.5686554552, 0.7516159384, 0.9922478344", \
                "0.0224525097, 0.0298997625, 0.0416642319, 0.0596766372, 0.0862024207, 0.1238952906, 0.1758146027, 0.2455187366, 0.3373315612, 0.4568297371, 0.6111523332, 0.8103123785, 1.0679338634", \
                "0.0156165313, 0.0236486134, 0.0363739851, 0.0558545407, 0.0846054021, 0.1255180282, 0.1818997698, 0.2577204179, 0.3577515836, 0.4879513075, 0.6561571172, 0.8729297892, 1.1528204086");
        }
        fall_transition ("flint_delay") {
          index_1 ("0.005, 0.012937, 0.033472, 0.086603, 0.1393, 0.22407, 0.36042, 0.57975, 0.67928, 0.79589, 0.93252, 1.0926, 1.2802, 1.5");
          index_2 ("5.000000e-04, 8.568800e-04, 0.0014685, 0.0025167, 0.0043131, 0.0073918, 0.012668, 0.02171, 0.037205, 0.06376, 0.10927, 0.18727, 0.32094");
          values ("0.005897606, 0.0066934503, 0.0080570748, 0.0104040131, 0.0144270536, 0.0213365999, 0.0331623017, 0.0534538706, 0.0882081367, 0.1478336539, 0.2498764114, 0.4250141373, 0.7247460755", \
                "0.0059788897, 0.0067132846, 0.0080583243, 0.0104052556, 0.0144295353, 0.0213352099, 0.0331681694, 0.0534641661, 0.0882389409, 0.1478302156, 0.2499553731, 0.4249861421, 0.7249566805", \
                "0.0096602498, 0.0103734317, 0.0114957246, 0.0131299582, 0.0161858683, 0.0221074289, 0.0332227314, 0.0534580624, 0.0882192962, 0.1478132874, 0.2499419918, 0.4249811541, 0.7250041204", \
                "0.0176089096, 0.0187346751, 0.0204897841, 0.0231740443, 0.0271179117, 0.0328293308, 0.0411112962, 0.0572646329, 0.0888929889, 0.1477933682, 0.2499687864, 0.4249566151, 0.7249820171", \
                "0.0240497212, 0.0255044086, 0.0277743601, 0.0312013423, 0.0361999526, 0.0432901402, 0.0532352086, 0.0673582609, 0.0947496168, 0.1488418213, 0.2499454582, 0.4250040594, 0.724891747", \
                "0.0329570459, 0.0348594314, 0.0377966193, 0.0422432346, 0.0486489483, 0.0576876652, 0.0701024967, 0.0871396634, 0.1111653004, 0.1581787415, 0.251426983, 0.424989466, 0.7249937648", \
                "0.0454380178, 0.0478772689, 0.0516874032, 0.0574165675, 0.0657105641, 0.0773120958, 0.0931566578, 0.1144962953, 0.1433230928, 0.1841957078, 0.265615367, 0.4266472173, 0.7250007249", \
                "0.0631634156, 0.0662962552, 0.0711633099, 0.0785575639, 0.0892305463, 0.1042212009, 0.1245430743, 0.1518323526, 0.1879385961, 0.2364127828, 0.3063283254, 0.4477651749, 0.7266755671", \
                "0.070636044, 0.0740272445, 0.0793296552, 0.0873493924, 0.0989893682, 0.115250481, 0.1374156997, 0.1669759493, 0.2062509212, 0.2583496069, 0.3292844183, 0.4627850634, 0.7317550285", \
                "0.0790399951, 0.0827366703, 0.088499045, 0.0972096104, 0.109855899, 0.1275722939, 0.1516703863, 0.1838325174, 0.2263141899, 0.2826132628, 0.3580214331, 0.4833241178, 0.7414151246", \
                "0.0886068203, 0.0925692159, 0.0988550387, 0.1082942786, 0.1220641724, 0.1413003774, 0.1675661055, 0.2025030898, 0.2487179692, 0.3094735616, 0.3907230801, 0.5108609912, 0.7572119987", \
                "0.0993841785, 0.1036922336, 0.1104780863, 0.1207493142, 0.1356955142, 0.156661703, 0.1851730938, 0.2232520018, 0.2733599119, 0.3392493071, 0.426475102, 0.54675969, 0.7798705225", \
                "0.1116550082, 0.1163012327, 0.1236712925, 0.1348322172, 0.151045563, 0.1738407373, 0.2048920107, 0.2462670505, 0.3008380889, 0.3721913798, 0.4664616272, 0.5922469353, 0.8113067816", \
                "0.1255906081, 0.1306407945, 0.1385702912, 0.1506557999, 0.1682907411, 0.1930665638, 0.2268429429, 0.2718924097, 0.3311480416, 0.4086639215, 0.51043395, 0.6458618706, 0.8537814478");
        }
      }
    }
  }
  cell ("sky130_fd_sc_hd__nor3_1") {
    area : 5.0048;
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
      capacitance : 0.0020558653;
      rise_capacitance : 0.0020558653;
      fall_capacitance : 0.0020558653;
      max_transition : 1.5;
    }
    pin ("B") {
      direction : "input";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.0020610158;
      rise_capacitance : 0.0020610158;
      fall_capacitance : 0.0020610158;
      max_transition : 1.5;
    }
    pin ("C") {
      direction : "input";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.0020815609;
      rise_capacitance : 0.0020815609;
      fall_capacitance : 0.0020815609;
      max_transition : 1.5;
    }
    pin ("Y") {
      direction : "output";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      function : "(!A&!B&!C)";
      max_capacitance : 0.051431;
      max_transition : 1.5;
      power_down_function : "(!VPWR + VGND)";
      timing () {
        related_pin : "A";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("flint_delay") {
          index_1 ("0.005, 0.012937, 0.033472, 0.086603, 0.22407, 0.36042, 0.57975, 0.79589, 1.0926, 1.5");
          index_2 ("5.000000e-04, 0.0010832, 0.0023467, 0.0050839, 0.0074829, 0.011014, 0.016211, 0.023861, 0.051692");
          values ("0.1036197222, 0.113786271, 0.1375085896, 0.1933389487, 0.2409539407, 0.3124669256, 0.4156939987, 0.5684155111, 1.120808433", \
                "0.1028664955, 0.115479778, 0.1395525381, 0.195820068, 0.2437052543, 0.3154309028, 0.418929463, 0.5717947146, 1.1244897754", \
                "0.1094550702, 0.120012873, 0.1464562475, 0.202826362, 0.2508937269, 0.3229405976, 0.4267642662, 0.5799487492, 1.1331978442", \
                "0.1281884702, 0.13984288, 0.165792161, 0.2214524994, 0.2689786732, 0.3410758874, 0.4447479083, 0.5983146008, 1.1523089511", \
                "0.1665781928, 0.1829384881, 0.2096775652, 0.2650663988, 0.3123945401, 0.3840156705, 0.4870557041, 0.6405428248, 1.194382455", \
                "0.1987576286, 0.2136578257, 0.2437860814, 0.3035405684, 0.3518540607, 0.4227868869, 0.526111373, 0.6791059481, 1.2328618974", \
                "0.2395027854, 0.2571388873, 0.2914713442, 0.3578975128, 0.4102908621, 0.4855578088, 0.5885773619, 0.7418151312, 1.2950674666", \
                "0.2687682511, 0.2888078688, 0.3278002389, 0.4012274799, 0.4593050113, 0.5384623031, 0.6479828859, 0.8007534191, 1.3537302053", \
                "0.3041210551, 0.3275239737, 0.3725657447, 0.455246881, 0.5191780048, 0.6051189273, 0.7222153959, 0.8824858772, 1.4362425638", \
                "0.3505861206, 0.3726659701, 0.4254500967, 0.5198197611, 0.5916606951, 0.6863382042, 0.8134755517, 0.9853588719, 1.5496751758");
        }
        rise_transition ("flint_delay") {
          index_1 ("0.005, 0.012937, 0.033472, 0.086603, 0.22407, 0.36042, 0.57975, 0.79589, 1.0926, 1.5");
          index_2 ("5.000000e-04, 0.0010832, 0.0023467, 0.0050839, 0.0074829, 0.011014, 0.016211, 0.023861, 0.051692");
          values ("0.0865591557, 0.1024894463, 0.1369775429, 0.211575352, 0.2768639979, 0.3728683552, 0.5140951545, 0.7218591575, 1.4775159242", \
                "0.0866361109, 0.1025277519, 0.1369920377, 0.2115766575, 0.2768689806, 0.372880923, 0.5140869838, 0.7218576493, 1.4775099658", \
                "0.0867288167, 0.1026089751, 0.1370188494, 0.2115806143, 0.2768692952, 0.3728814723, 0.5140862943, 0.7218581184, 1.4775086754", \
                "0.0871111214, 0.102861598, 0.137127478, 0.2115998136, 0.2768743483, 0.3728821592, 0.5140896909, 0.7218577808, 1.4775089629", \
                "0.0976470976, 0.1107725236, 0.1425248448, 0.2136121189, 0.2774400415, 0.3729384042, 0.5141006384, 0.7218671351, 1.4775115325", \
                "0.1119637377, 0.1260318127, 0.1557646714, 0.2228120357, 0.2840994521, 0.3762418233, 0.5145873739, 0.7218737277, 1.4775225078", \
                "0.1341613074, 0.1481700435, 0.1789774221, 0.245135526, 0.3026404145, 0.3901085716, 0.523690872, 0.7249695339, 1.4775239504", \
                "0.1583716886, 0.1725875816, 0.2034174594, 0.269696046, 0.3272198434, 0.4110049093, 0.5393227444, 0.7352618762, 1.4775483881", \
                "0.1891649302, 0.2038597527, 0.2354404955, 0.3026083878, 0.3605121552, 0.4450686487, 0.5681385106, 0.7567479577, 1.4822908698", \
                "0.2241247092, 0.2442030294, 0.2769786741, 0.3466840661, 0.4055852986, 0.4911919506, 0.6152386057, 0.7962503986, 1.4997829107");
        }
        cell_fall ("flint_delay") {
          index_1 ("0.005, 0.012937, 0.033472, 0.086603, 0.22407, 0.36042, 0.57975, 0.79589, 1.0926, 1.5");
          index_2 ("5.000000e-04, 0.0010832, 0.0023467, 0.0050839, 0.0074829, 0.011014, 0.016211, 0.023861, 0.051692");
          values ("0.0181710516, 0.0208560781, 0.0263924789, 0.0376019078, 0.0468974613, 0.0601456157, 0.0790012226, 0.1061998752, 0.2028208918", \
                "0.0214239289, 0.0240498536, 0.0295060702, 0.0406301384, 0.0499049032, 0.0631217158, 0.0819810264, 0.1091688185, 0.2057684587", \
                "0.0303608443, 0.0327529367, 0.0379053859, 0.0487447064, 0.0579213016, 0.0710657833, 0.0899040711, 0.117071811, 0.2137691994", \
                "0.0498425008, 0.0531093015, 0.0594108627, 0.0707809783, 0.0794876028, 0.0922662936, 0.1109066284, 0.1379799878, 0.2346625495", \
                "0.0791056147, 0.0842537065, 0.0942539023, 0.1124598177, 0.1260086601, 0.1434149658, 0.165460633, 0.1932172166, 0.2892923263", \
                "0.0973133733, 0.1038191335, 0.1165135107, 0.1397558424, 0.1571076872, 0.1794001118, 0.2076320819, 0.2429916208, 0.3439533274", \
                "0.1169457845, 0.1251742271, 0.1413372797, 0.1710883024, 0.1933798051, 0.2220643972, 0.2583889643, 0.303904685, 0.429614993", \
                "0.1298850997, 0.1395597901, 0.1585318783, 0.1936254574, 0.2199788711, 0.2539898195, 0.2970643075, 0.3509933146, 0.4997130204", \
                "0.1415390565, 0.1528722942, 0.1752028729, 0.2166125266, 0.2478005213, 0.2880790896, 0.3392253186, 0.4032427634, 0.5795209061", \
                "0.1503045424, 0.163631631, 0.1898898293, 0.2387432708, 0.2756316622, 0.3233930427, 0.3840448226, 0.4600883057, 0.6693776797");
        }
        fall_transition ("flint_delay") {
          index_1 ("0.005, 0.012937, 0.033472, 0.086603, 0.22407, 0.36042, 0.57975, 0.79589, 1.0926, 1.5");
          index_2 ("5.000000e-04, 0.0010832, 0.0023467, 0.0050839, 0.0074829, 0.011014, 0.016211, 0.023861, 0.051692");
          values ("0.0196323448, 0.0228059245, 0.0293571895, 0.0426649694, 0.0538616685, 0.0699731766, 0.0934005389, 0.1276541091, 0.2522107812", \
                "0.0191501792, 0.0223601041, 0.0289510363, 0.0423326299, 0.0535856791, 0.0697655395, 0.0932469296, 0.1275656472, 0.2522058664", \
                "0.0198314827, 0.022557507, 0.0285350441, 0.0416507403, 0.0530647661, 0.0694003695, 0.0930075764, 0.1274351877, 0.2521779629", \
                "0.0301453636, 0.0324281373, 0.0367745082, 0.0464800814, 0.0558418375, 0.0703623414, 0.0927878838, 0.1271033009, 0.2521477315", \
                "0.0519087002, 0.0555013749, 0.0623097626, 0.0745851497, 0.0837036593, 0.0955119985, 0.1119937234, 0.1391900844, 0.252967596", \
                "0.0690719962, 0.0736587941, 0.0823805084, 0.0979284453, 0.1093797586, 0.1241105257, 0.1428602983, 0.1668502911, 0.265981192", \
                "0.0927011796, 0.0986615279, 0.1099211867, 0.1298799186, 0.1445131068, 0.1631242429, 0.1867188639, 0.2162677006, 0.3050898116", \
                "0.1133086202, 0.1204007126, 0.1338307547, 0.157543353, 0.1748468116, 0.1967671113, 0.2244181476, 0.2589173962, 0.3555889487", \
                "0.1389761971, 0.1474675275, 0.1635268069, 0.1918027279, 0.2123371981, 0.2382912793, 0.2708299335, 0.3112756669, 0.4234037192", \
                "0.171024722, 0.1812091501, 0.2005442369, 0.2343369044, 0.2588073553, 0.2896099395, 0.3280637467, 0.3757023529, 0.5067445998");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("flint_delay") {
          index_1 ("0.005, 0.012937, 0.033472, 0.086603, 0.22407, 0.36042, 0.57975, 0.79589, 1.0926, 1.5");
          index_2 ("5.000000e-04, 0.001083, 0.0023459, 0.0034526, 0.0050813, 0.0074783, 0.011006, 0.016199, 0.023841, 0.05164");
          values ("0.0927892894, 0.1028595639, 0.1287794936, 0.1507732486, 0.184027254, 0.2319426796, 0.3024186632, 0.4058615376, 0.5574824216, 1.1086653535", \
                "0.0916278583, 0.1040558062, 0.1302532618, 0.1524508027, 0.1859231228, 0.2340828926, 0.3047627441, 0.4084242762, 0.560212884, 1.1116500441", \
                "0.0975683554, 0.110092073, 0.1362559769, 0.1584761439, 0.1921281986, 0.2404990677, 0.3114802968, 0.4154607674, 0.5675244421, 1.1194604441", \
                "0.1151548471, 0.1288144626, 0.1546657791, 0.1764053448, 0.2101268246, 0.2580499967, 0.3292968532, 0.4332781489, 0.5857115941, 1.1383308543", \
                "0.1579325488, 0.1734448938, 0.2015319689, 0.2236787261, 0.2570664315, 0.3047155434, 0.3758044658, 0.4791311705, 0.6318362025, 1.184559663", \
                "0.190918721, 0.207712018, 0.2399015423, 0.2658392429, 0.3022434746, 0.3508466497, 0.4218391991, 0.5251924207, 0.6776638692, 1.230336999", \
                "0.2325165012, 0.2531295668, 0.2924933658, 0.3228070413, 0.3647708587, 0.4202869691, 0.4962544989, 0.5999035101, 0.7525487585, 1.3050796645", \
                "0.2643827855, 0.288424002, 0.3343880365, 0.3700074758, 0.4170649626, 0.4793857902, 0.5620058732, 0.6729093737, 0.8255625506, 1.3781572603", \
                "0.3032581568, 0.3310677975, 0.3844491411, 0.4258000147, 0.4802049059, 0.5511978241, 0.6434677098, 0.7648474626, 0.9263809361, 1.4795624028", \
                "0.3521539856, 0.3831278185, 0.4444349722, 0.49205418, 0.5550278102, 0.6369799098, 0.7421929335, 0.8778183504, 1.0548289319, 1.6190596004");
        }
        rise_transition ("flint_delay") {
          index_1 ("0.005, 0.012937, 0.033472, 0.086603, 0.22407, 0.36042, 0.57975, 0.79589, 1.0926, 1.5");
          index_2 ("5.000000e-04, 0.001083, 0.0023459, 0.0034526, 0.0050813, 0.0074783, 0.011006, 0.016199, 0.023841, 0.05164");
          values ("0.0865290252, 0.1024593843, 0.1369396991, 0.1671253927, 0.2115021386, 0.2767378104, 0.3726634474, 0.5137683549, 0.7213132089, 1.4761000666", \
                "0.0865777275, 0.1024858758, 0.1369489329, 0.1671294857, 0.2115031777, 0.2767432837, 0.3726631017, 0.5137680671, 0.7213148974, 1.4760975218", \
                "0.0866344037, 0.1025241898, 0.1369652103, 0.1671372817, 0.2115051196, 0.2767437352, 0.3726631007, 0.5137683819, 0.7213167714, 1.4760972801", \
                "0.0873972365, 0.1029332499, 0.1371376733, 0.1672282023, 0.2115349429, 0.2767491028, 0.3726637646, 0.5137680433, 0.7213147899, 1.4760968645", \
                "0.1031223827, 0.1157380356, 0.1461141293, 0.1738540576, 0.2152991441, 0.2778798938, 0.372772244, 0.5137764004, 0.7213224802, 1.47609748", \
                "0.1230136339, 0.1368195395, 0.1650962102, 0.1898755177, 0.2281610595, 0.287370541, 0.3775530494, 0.5144028505, 0.7213368915, 1.4761114439", \
                "0.15216328, 0.1667578353, 0.1972943005, 0.2234882413, 0.2598963086, 0.3130098655, 0.3963659214, 0.526213553, 0.7248751926, 1.4761135275", \
                "0.1796713691, 0.1954511711, 0.2277495624, 0.254561539, 0.2926773837, 0.3470294747, 0.4243712327, 0.5465782382, 0.7374546372, 1.476110981", \
                "0.2122555045, 0.2298084916, 0.2653162675, 0.2943204525, 0.334707144, 0.3910307791, 0.4707331429, 0.5848891049, 0.7648984774, 1.4800267602", \
                "0.2497987386, 0.2702400456, 0.3102154803, 0.3426672802, 0.3871299912, 0.447751927, 0.5311765596, 0.6481326053, 0.8165960245, 1.4998280835");
        }
        cell_fall ("flint_delay") {
          index_1 ("0.005, 0.012937, 0.033472, 0.086603, 0.22407, 0.36042, 0.57975, 0.79589, 1.0926, 1.5");
          index_2 ("5.000000e-04, 0.001083, 0.0023459, 0.0034526, 0.0050813, 0.0074783, 0.011006, 0.016199, 0.023841, 0.05164");
          values ("0.0191600853, 0.0215333548, 0.0264342415, 0.0305668745, 0.0365114352, 0.0450377043, 0.0574583357, 0.075390945, 0.101835989, 0.1970688733", \
                "0.0222932565, 0.0246574752, 0.0295542523, 0.0336916928, 0.0396373619, 0.0481914362, 0.0606044779, 0.0785973483, 0.1050095716, 0.2002370069", \
                "0.030571263, 0.0328350622, 0.0376434747, 0.0417593285, 0.0476990119, 0.0562688093, 0.0686912754, 0.0867392156, 0.1131402282, 0.2084773549", \
                "0.0479148977, 0.051178314, 0.0574707848, 0.062363716, 0.0688420789, 0.0773816625, 0.0897247299, 0.1077734416, 0.1341680904, 0.2295419022", \
                "0.0719676438, 0.0773672025, 0.0878247262, 0.0959750889, 0.1067313528, 0.1206958467, 0.138535881, 0.1610263184, 0.1891307362, 0.2842206366", \
                "0.0859056312, 0.0928538732, 0.1063721344, 0.1169206057, 0.1308637366, 0.1489736614, 0.1720474868, 0.2010971822, 0.2372146002, 0.33883119", \
                "0.0997739176, 0.1087266592, 0.1261586457, 0.1398043967, 0.1578664315, 0.1813460123, 0.2113128296, 0.2489520109, 0.2956614686, 0.4234455831", \
                "0.1078118498, 0.1183962554, 0.1390712387, 0.1552608457, 0.17672248, 0.2046535179, 0.2402964858, 0.285111377, 0.3406231996, 0.4921038145", \
                "0.1134115905, 0.1259971039, 0.150499678, 0.1697267008, 0.1952504482, 0.2284302223, 0.2708370293, 0.3241407934, 0.3902265871, 0.5700819854", \
                "0.1147118933, 0.1296521175, 0.1587205847, 0.1815535102, 0.2118576987, 0.2513201949, 0.3017687742, 0.3651870751, 0.4438919287, 0.6577101072");
        }
        fall_transition ("flint_delay") {
          index_1 ("0.005, 0.012937, 0.033472, 0.086603, 0.22407, 0.36042, 0.57975, 0.79589, 1.0926, 1.5");
          index_2 ("5.000000e-04, 0.001083, 0.0023459, 0.0034526, 0.0050813, 0.0074783, 0.011006, 0.016199, 0.023841, 0.05164");
          values ("0.0170100734, 0.0196667796, 0.0253585567, 0.0303170934, 0.0375866588, 0.0482949308, 0.0640565618, 0.087326197, 0.121583616, 0.2463486855", \
                "0.0167831668, 0.0194848628, 0.0252358277, 0.0302240084, 0.0375257049, 0.0482587038, 0.0640451258, 0.0873329131, 0.1215729299, 0.246345882", \
                "0.0171859175, 0.0196443531, 0.0250951038, 0.0299870407, 0.037345897, 0.0481714475, 0.0640099936, 0.0873022412, 0.1215819847, 0.246353215", \
                "0.0264942779, 0.0288504146, 0.0334052083, 0.0370131278, 0.0426836659, 0.0516564299, 0.0657326171, 0.0876727769, 0.1215603103, 0.2463569039", \
                "0.0467394337, 0.0505078073, 0.0576626154, 0.0631854859, 0.0704671445, 0.0799335962, 0.0921065595, 0.1084519648, 0.1350493447, 0.2476390684", \
                "0.0631117786, 0.0679779378, 0.0771400165, 0.084154157, 0.093371975, 0.1052316132, 0.1204043003, 0.1395774021, 0.1638312719, 0.2615408012", \
                "0.0858555177, 0.0921550638, 0.1040703345, 0.1131408665, 0.1249174516, 0.140059403, 0.1591323824, 0.183208793, 0.2131616847, 0.301806717", \
                "0.105767332, 0.1133271269, 0.1275410481, 0.1383274734, 0.1523050512, 0.1701647653, 0.1926351636, 0.2207374461, 0.2556928521, 0.3530761986", \
                "0.1307026061, 0.1397992747, 0.1568201807, 0.1696807379, 0.186321679, 0.2074949906, 0.2340335067, 0.2670750358, 0.3079156618, 0.420748531", \
                "0.1620085705, 0.17295544, 0.1934394082, 0.2088395896, 0.2286589415, 0.2538752014, 0.285302479, 0.3243076255, 0.3723348649, 0.503940359");
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("flint_delay") {
          index_1 ("0.005, 0.012937, 0.033472, 0.086603, 0.1393, 0.22407, 0.36042, 0.57975, 0.79589, 1.0926, 1.5");
          index_2 ("5.000000e-04, 7.356300e-04, 0.0010823, 0.0015923, 0.0023427, 0.0034467, 0.005071, 0.0074609, 0.010977, 0.01615, 0.02376, 0.051431");
          values ("0.0604055797, 0.0652464335, 0.0725052022, 0.0829954881, 0.0983152576, 0.1206457331, 0.1532603851, 0.200951735, 0.2709163703, 0.3735098069, 0.5244115568, 1.0724236129", \
                "0.0605733291, 0.0656275438, 0.0729604633, 0.0836067872, 0.0991388976, 0.1217420043, 0.1546603594, 0.2026785499, 0.2729177017, 0.3757911019, 0.5268949314, 1.0751964959", \
                "0.0656948312, 0.0705947474, 0.07780045, 0.0883902746, 0.103924173, 0.1266281246, 0.1597570003, 0.2080926979, 0.2787049308, 0.3820040402, 0.5334465311, 1.0823553702", \
                "0.0849790205, 0.089474051, 0.0962500865, 0.106427721, 0.1215961045, 0.1439989418, 0.1769023755, 0.2251329678, 0.2958013739, 0.3993472404, 0.5511422635, 1.1008946751", \
                "0.1059380112, 0.1106621373, 0.1172611538, 0.1265955598, 0.1411204952, 0.1631241182, 0.1957479207, 0.2437267982, 0.3141776829, 0.4175975938, 0.5693803004, 1.1194212056", \
                "0.1327248238, 0.1386376027, 0.1469483349, 0.1584798969, 0.1742718948, 0.1955405631, 0.2273096742, 0.2748892682, 0.3449777348, 0.4480679649, 0.5996128313, 1.1496098743", \
                "0.1661881936, 0.1736488308, 0.1841180839, 0.1986008775, 0.2183251658, 0.2447718393, 0.2797737086, 0.3264616833, 0.3959285241, 0.498485733, 0.6495336801, 1.1989055366", \
                "0.2080593222, 0.2174046496, 0.23053521, 0.2487183729, 0.2734898559, 0.3066351511, 0.3502669317, 0.4069318294, 0.4800022838, 0.581304711, 0.7315424237, 1.2795363677", \
                "0.2421751149, 0.2529159062, 0.2680542424, 0.2890710935, 0.3177802693, 0.3562768572, 0.4069682699, 0.4726817703, 0.5568975518, 0.6643174311, 0.813507422, 1.3600122334", \
                "0.2830522532, 0.2952716655, 0.3125356754, 0.3365977629, 0.3696140883, 0.4140801856, 0.4728452673, 0.5491378185, 0.6467436396, 0.7705078663, 0.927208278, 1.4715823486", \
                "0.333004506, 0.3467747787, 0.3662720882, 0.3935345593, 0.4311194517, 0.4820486429, 0.549744712, 0.6380459024, 0.7512770235, 0.8946578602, 1.0749924697, 1.6262132868");
        }
        rise_transition ("flint_delay") {
          index_1 ("0.005, 0.012937, 0.033472, 0.086603, 0.1393, 0.22407, 0.36042, 0.57975, 0.79589, 1.0926, 1.5");
          index_2 ("5.000000e-04, 7.356300e-04, 0.0010823, 0.0015923, 0.0023427, 0.0034467, 0.005071, 0.0074609, 0.010977, 0.01615, 0.02376, 0.051431");
          values ("0.084543609, 0.0912452991, 0.1010671026, 0.1153728767, 0.1362304519, 0.1666515451, 0.2111070707, 0.2762359155, 0.3718713096, 0.5124385154, 0.7191134035, 1.4704270385", \
                "0.0839537251, 0.0907705776, 0.1006870835, 0.11510315, 0.136068525, 0.1665755418, 0.2110820375, 0.2762371378, 0.3718713325, 0.5124355182, 0.7191143308, 1.4704215211", \
                "0.0826394123, 0.0895866533, 0.0996891296, 0.1143473586, 0.1355797888, 0.1663281231, 0.2109946947, 0.2762194439, 0.3718687088, 0.5124375396, 0.7191135573, 1.4704204774", \
                "0.0823116872, 0.0886647593, 0.0981033108, 0.1121661219, 0.1331758718, 0.1648042602, 0.2103873908, 0.2760785762, 0.3718539865, 0.5124345234, 0.7191157518, 1.4704219984", \
                "0.0891622792, 0.094874595, 0.1033991479, 0.116173612, 0.1354289315, 0.1645669089, 0.2087374808, 0.2754282634, 0.371777262, 0.512432097, 0.7191207219, 1.4704311575", \
                "0.1056046121, 0.1104415087, 0.117926175, 0.1293207713, 0.1465493663, 0.1728096321, 0.2131764285, 0.2753149883, 0.3705906956, 0.5123813767, 0.7191206417, 1.4704229608", \
                "0.123352928, 0.1302559402, 0.1400783905, 0.1538924764, 0.1724469121, 0.1958482255, 0.2319029496, 0.2879544347, 0.3755934524, 0.5116560914, 0.7190794875, 1.4704342301", \
                "0.15049731, 0.1583897306, 0.1694650385, 0.1849328021, 0.2061560491, 0.2350896835, 0.274130774, 0.3243870474, 0.4027360933, 0.5267081869, 0.7213870046, 1.4704381973", \
                "0.1737267066, 0.182631937, 0.1951014492, 0.2124125917, 0.2360699551, 0.2679328101, 0.3104132812, 0.3670316556, 0.4410697136, 0.5558510858, 0.7383932098, 1.4704366726", \
                "0.2013594845, 0.2115094078, 0.2257433082, 0.2454634593, 0.2723256683, 0.3082999334, 0.3557695013, 0.4180190252, 0.4998038349, 0.6084345333, 0.777528375, 1.4730420973", \
                "0.2343784194, 0.2458303975, 0.2620244738, 0.2845277009, 0.3152888359, 0.3564649501, 0.4105715197, 0.4808738942, 0.5715478418, 0.6896457012, 0.8488444778, 1.4997130226");
        }
        cell_fall ("flint_delay") {
          index_1 ("0.005, 0.012937, 0.033472, 0.086603, 0.1393, 0.22407, 0.36042, 0.57975, 0.79589, 1.0926, 1.5");
          index_2 ("5.000000e-04, 7.356300e-04, 0.0010823, 0.0015923, 0.0023427, 0.0034467, 0.005071, 0.0074609, 0.010977, 0.01615, 0.02376, 0.051431");
          values ("0.0147588075, 0.0156063331, 0.0168391583, 0.018634858, 0.0212564485, 0.0250793302, 0.0306793802, 0.0388482546, 0.0509069488, 0.068501326, 0.094552504, 0.188935442", \
                "0.0177642296, 0.0186327435, 0.0198945731, 0.0217257183, 0.024385673, 0.0282540453, 0.0338946977, 0.0421254115, 0.0542049237, 0.071859402, 0.0979180085, 0.1923325891", \
                "0.025505202, 0.0265015725, 0.0278851062, 0.029737636, 0.032427038, 0.0363354546, 0.0420224544, 0.0503132721, 0.062436797, 0.0801743753, 0.1062439198, 0.2007821455", \
                "0.0378804226, 0.0395729965, 0.0419211811, 0.0451224011, 0.0494012673, 0.055009114, 0.0622360921, 0.0714145491, 0.0835546677, 0.101320304, 0.1274002947, 0.2220069411", \
                "0.0452794395, 0.0474917784, 0.0505600948, 0.0547440779, 0.0603350967, 0.0676560642, 0.0770587736, 0.0889571662, 0.1038239929, 0.122367259, 0.1483932893, 0.2429515168", \
                "0.0529986785, 0.0558820612, 0.0598828043, 0.0653478116, 0.0726517103, 0.0822170173, 0.0944965001, 0.1099863205, 0.1292707246, 0.1530686685, 0.1822844861, 0.2767378006", \
                "0.060170785, 0.063920816, 0.0691312171, 0.0762403773, 0.0857592203, 0.0982355141, 0.1142562918, 0.1344726173, 0.1595794217, 0.1904434188, 0.2281491571, 0.331354533", \
                "0.0650877544, 0.0699665936, 0.0767410486, 0.0859820993, 0.0983622717, 0.1145845595, 0.1354522656, 0.1617815239, 0.1944998756, 0.2346417071, 0.2835596643, 0.4146604057", \
                "0.0655847034, 0.0714050543, 0.0794834076, 0.0905093283, 0.105254865, 0.124581178, 0.1494340494, 0.1808161867, 0.2198145298, 0.2676802723, 0.3259255967, 0.4815149265", \
                "0.0621122696, 0.069052449, 0.0786882754, 0.091838817, 0.1094193437, 0.1324524216, 0.1620638931, 0.1994355487, 0.2459071895, 0.3029597551, 0.372382035, 0.5573362304", \
                "0.0524492868, 0.0607139182, 0.0722077283, 0.0878685024, 0.108825401, 0.1362899366, 0.1715825768, 0.2161109201, 0.2714666131, 0.3394549032, 0.4221521431, 0.6422897015");
        }
        fall_transition ("flint_delay") {
          index_1 ("0.005, 0.012937, 0.033472, 0.086603, 0.1393, 0.22407, 0.36042, 0.57975, 0.79589, 1.0926, 1.5");
          index_2 ("5.000000e-04, 7.356300e-04, 0.0010823, 0.0015923, 0.0023427, 0.0034467, 0.005071, 0.0074609, 0.010977, 0.01615, 0.02376, 0.051431");
          values ("0.0113288621, 0.0123819638, 0.0139343322, 0.0162204879, 0.0195828794, 0.0245338948, 0.0318190206, 0.0425475155, 0.0583142762, 0.0815404615, 0.1156698739, 0.2398201254", \
                "0.0113280861, 0.012379873, 0.0139339591, 0.0162167443, 0.0195801536, 0.0245355889, 0.0318195046, 0.0425489546, 0.0583141069, 0.0815410851, 0.1156713737, 0.2398303647", \
                "0.0134662171, 0.0142703986, 0.015510096, 0.0174162622, 0.020352593, 0.024890913, 0.0318575963, 0.0425412675, 0.0583130784, 0.0815275405, 0.1156721643, 0.2398311666", \
                "0.0233335213, 0.0243816051, 0.0258533329, 0.0278854393, 0.0306561406, 0.0343838636, 0.0394552293, 0.0477187079, 0.0611078937, 0.0824098747, 0.1156730578, 0.2398311878", \
                "0.0314415614, 0.0327530662, 0.0345910674, 0.0371162943, 0.0405490589, 0.0451251037, 0.051171538, 0.0590227938, 0.0701191943, 0.0886198437, 0.1186119794, 0.2398415678", \
                "0.0428268241, 0.0445128818, 0.0468575484, 0.0500561295, 0.0543712899, 0.0600988593, 0.067573466, 0.0772314964, 0.0895810116, 0.105566894, 0.1310707776, 0.2415274232", \
                "0.0588252325, 0.060982135, 0.0639927708, 0.0680961918, 0.0736022, 0.0808483459, 0.0902644191, 0.1023232922, 0.1176463436, 0.1369689691, 0.1613502181, 0.2564157713", \
                "0.0813776921, 0.084186562, 0.088054565, 0.0933372671, 0.1004054939, 0.1097152947, 0.1216856982, 0.1369781365, 0.1562088738, 0.1803818579, 0.2104001832, 0.2981217188", \
                "0.1014257169, 0.1047669072, 0.1093437124, 0.1156286323, 0.123995769, 0.1349713761, 0.1491026675, 0.1670872906, 0.1896415634, 0.2177881291, 0.2527622944, 0.3501085334", \
                "0.1268903125, 0.1308437153, 0.1363053906, 0.143761741, 0.1536802505, 0.1666730542, 0.1833509898, 0.2045252027, 0.231054971, 0.2640610584, 0.304848664, 0.4175946488", \
                "0.1593256976, 0.1640223492, 0.1705337079, 0.1793794827, 0.191208482, 0.2066040702, 0.2263402999, 0.2513670295, 0.2826219485, 0.321365772, 0.3692290714, 0.5005182323");
        }
      }
    }
  }
}
