/* models_swapped_row.lib   a C-element whose statetable swaps the next states of its agreeing rows */
library ("mabrik_cases") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1, "pf");
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1.0;
    nom_process : 1.0;
    nom_voltage : 1.8;
    nom_temperature : 25;
    operating_conditions ("tt_025C_1v80") { process : 1.0; voltage : 1.8; temperature : 25; }
    default_operating_conditions : "tt_025C_1v80";
    lu_table_template ("delay_7x7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }
    cell ("mab_c2_2") {
        area : 9.3568;
        cell_leakage_power : 0.0088;
        pg_pin ("VGND") { pg_type : "primary_ground"; related_bias_pin : "VNB"; voltage_name : "VGND"; }
        pg_pin ("VNB") { pg_type : "pwell"; physical_connection : "device_layer"; voltage_name : "VNB"; }
        pg_pin ("VPB") { pg_type : "nwell"; physical_connection : "device_layer"; voltage_name : "VPB"; }
        pg_pin ("VPWR") { pg_type : "primary_power"; related_bias_pin : "VPB"; voltage_name : "VPWR"; }
        pin ("A") { direction : "input"; capacitance : 0.0038; rise_capacitance : 0.0039; fall_capacitance : 0.0037; max_transition : 1.5; related_power_pin : "VPWR"; related_ground_pin : "VGND"; }
        pin ("B") { direction : "input"; capacitance : 0.0041; rise_capacitance : 0.0042; fall_capacitance : 0.0040; max_transition : 1.5; related_power_pin : "VPWR"; related_ground_pin : "VGND"; }
        statetable ("A B", "IQ") { table : "L L : - : H ,\
                                    H H : - : L ,\
                                    L H : - : N ,\
                                    H L : - : N"; }
        pin ("Q") {
            direction : "output"; state_function : "IQ"; internal_node : "IQ"; max_capacitance : 0.45; max_transition : 1.5;
            related_power_pin : "VPWR"; related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "!B";
                sdf_cond : "!B";
                cell_rise ("delay_7x7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                    index_2("0.0005000, 0.0015536, 0.0048274, 0.0150000, 0.0466085, 0.1448234, 0.4500000");
                    values("0.1142500, 0.1168840, 0.1250686, 0.1505000, 0.2295212, 0.4750585, 1.2380000", \
                        "0.1181652, 0.1207992, 0.1289838, 0.1544152, 0.2334364, 0.4789737, 1.2419152", \
                        "0.1271899, 0.1298239, 0.1380085, 0.1634399, 0.2424611, 0.4879984, 1.2509399", \
                        "0.1479923, 0.1506264, 0.1588110, 0.1842423, 0.2632636, 0.5088009, 1.2717424", \
                        "0.1959432, 0.1985773, 0.2067619, 0.2321932, 0.3112145, 0.5567518, 1.3196932", \
                        "0.3064728, 0.3091069, 0.3172915, 0.3427228, 0.4217441, 0.6672814, 1.4302228", \
                        "0.5612500, 0.5638840, 0.5720686, 0.5975000, 0.6765212, 0.9220585, 1.6850000");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                    index_2("0.0005000, 0.0015536, 0.0048274, 0.0150000, 0.0466085, 0.1448234, 0.4500000");
                    values("0.0411667, 0.0443275, 0.0541490, 0.0846667, 0.1794921, 0.4741369, 1.3896667", \
                        "0.0450818, 0.0482427, 0.0580642, 0.0885818, 0.1834073, 0.4780521, 1.3935818", \
                        "0.0541065, 0.0572674, 0.0670889, 0.0976065, 0.1924320, 0.4870768, 1.4026065", \
                        "0.0749090, 0.0780699, 0.0878914, 0.1184090, 0.2132345, 0.5078792, 1.4234090", \
                        "0.1228599, 0.1260208, 0.1358422, 0.1663599, 0.2611854, 0.5558301, 1.4713599", \
                        "0.2333895, 0.2365504, 0.2463718, 0.2768895, 0.3717150, 0.6663597, 1.5818895", \
                        "0.4881667, 0.4913275, 0.5011490, 0.5316667, 0.6264921, 0.9211369, 1.8366667");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "B";
                sdf_cond : "B";
                cell_fall ("delay_7x7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                    index_2("0.0005000, 0.0015536, 0.0048274, 0.0150000, 0.0466085, 0.1448234, 0.4500000");
                    values("0.1642500, 0.1668840, 0.1750686, 0.2005000, 0.2795212, 0.5250585, 1.2880000", \
                        "0.1681652, 0.1707992, 0.1789838, 0.2044152, 0.2834364, 0.5289737, 1.2919152", \
                        "0.1771899, 0.1798239, 0.1880085, 0.2134399, 0.2924611, 0.5379984, 1.3009399", \
                        "0.1979924, 0.2006264, 0.2088110, 0.2342424, 0.3132636, 0.5588009, 1.3217424", \
                        "0.2459432, 0.2485773, 0.2567619, 0.2821932, 0.3612145, 0.6067518, 1.3696932", \
                        "0.3564728, 0.3591069, 0.3672915, 0.3927228, 0.4717441, 0.7172814, 1.4802228", \
                        "0.6112500, 0.6138840, 0.6220686, 0.6475000, 0.7265212, 0.9720585, 1.7350000");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                    index_2("0.0005000, 0.0015536, 0.0048274, 0.0150000, 0.0466085, 0.1448234, 0.4500000");
                    values("0.0578333, 0.0609942, 0.0708157, 0.1013333, 0.1961588, 0.4908036, 1.4063333", \
                        "0.0617485, 0.0649094, 0.0747309, 0.1052485, 0.2000740, 0.4947187, 1.4102485", \
                        "0.0707732, 0.0739341, 0.0837555, 0.1142732, 0.2090987, 0.5037434, 1.4192732", \
                        "0.0915757, 0.0947365, 0.1045580, 0.1350757, 0.2299011, 0.5245459, 1.4400757", \
                        "0.1395266, 0.1426874, 0.1525089, 0.1830266, 0.2778520, 0.5724968, 1.4880266", \
                        "0.2500562, 0.2532170, 0.2630385, 0.2935562, 0.3883816, 0.6830264, 1.5985562", \
                        "0.5048333, 0.5079942, 0.5178157, 0.5483333, 0.6431588, 0.9378036, 1.8533333");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "!A";
                sdf_cond : "!A";
                cell_rise ("delay_7x7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                    index_2("0.0005000, 0.0015536, 0.0048274, 0.0150000, 0.0466085, 0.1448234, 0.4500000");
                    values("0.1242500, 0.1268840, 0.1350686, 0.1605000, 0.2395212, 0.4850585, 1.2480000", \
                        "0.1281652, 0.1307992, 0.1389838, 0.1644152, 0.2434364, 0.4889737, 1.2519152", \
                        "0.1371899, 0.1398239, 0.1480085, 0.1734399, 0.2524611, 0.4979984, 1.2609399", \
                        "0.1579924, 0.1606264, 0.1688110, 0.1942424, 0.2732636, 0.5188009, 1.2817424", \
                        "0.2059432, 0.2085773, 0.2167619, 0.2421932, 0.3212145, 0.5667518, 1.3296932", \
                        "0.3164728, 0.3191069, 0.3272915, 0.3527228, 0.4317441, 0.6772814, 1.4402228", \
                        "0.5712500, 0.5738840, 0.5820686, 0.6075000, 0.6865212, 0.9320585, 1.6950000");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                    index_2("0.0005000, 0.0015536, 0.0048274, 0.0150000, 0.0466085, 0.1448234, 0.4500000");
                    values("0.0445000, 0.0476608, 0.0574823, 0.0880000, 0.1828255, 0.4774702, 1.3930000", \
                        "0.0484152, 0.0515760, 0.0613975, 0.0919152, 0.1867406, 0.4813854, 1.3969152", \
                        "0.0574399, 0.0606007, 0.0704222, 0.1009399, 0.1957653, 0.4904101, 1.4059399", \
                        "0.0782424, 0.0814032, 0.0912247, 0.1217423, 0.2165678, 0.5112126, 1.4267424", \
                        "0.1261932, 0.1293541, 0.1391756, 0.1696932, 0.2645187, 0.5591635, 1.4746932", \
                        "0.2367228, 0.2398837, 0.2497052, 0.2802228, 0.3750483, 0.6696931, 1.5852228", \
                        "0.4915000, 0.4946608, 0.5044823, 0.5350000, 0.6298255, 0.9244702, 1.8400000");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "A";
                sdf_cond : "A";
                cell_fall ("delay_7x7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                    index_2("0.0005000, 0.0015536, 0.0048274, 0.0150000, 0.0466085, 0.1448234, 0.4500000");
                    values("0.1542500, 0.1568840, 0.1650686, 0.1905000, 0.2695212, 0.5150585, 1.2780000", \
                        "0.1581652, 0.1607992, 0.1689838, 0.1944152, 0.2734364, 0.5189737, 1.2819152", \
                        "0.1671899, 0.1698239, 0.1780085, 0.2034399, 0.2824611, 0.5279984, 1.2909399", \
                        "0.1879924, 0.1906264, 0.1988110, 0.2242424, 0.3032636, 0.5488009, 1.3117424", \
                        "0.2359432, 0.2385773, 0.2467619, 0.2721932, 0.3512145, 0.5967518, 1.3596932", \
                        "0.3464728, 0.3491069, 0.3572915, 0.3827228, 0.4617441, 0.7072814, 1.4702228", \
                        "0.6012500, 0.6038840, 0.6120686, 0.6375000, 0.7165212, 0.9620585, 1.7250000");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                    index_2("0.0005000, 0.0015536, 0.0048274, 0.0150000, 0.0466085, 0.1448234, 0.4500000");
                    values("0.0545000, 0.0576608, 0.0674823, 0.0980000, 0.1928255, 0.4874702, 1.4030000", \
                        "0.0584152, 0.0615760, 0.0713975, 0.1019152, 0.1967406, 0.4913854, 1.4069152", \
                        "0.0674399, 0.0706007, 0.0804222, 0.1109399, 0.2057653, 0.5004101, 1.4159399", \
                        "0.0882423, 0.0914032, 0.1012247, 0.1317424, 0.2265678, 0.5212126, 1.4367424", \
                        "0.1361932, 0.1393541, 0.1491756, 0.1796932, 0.2745187, 0.5691635, 1.4846932", \
                        "0.2467228, 0.2498837, 0.2597052, 0.2902228, 0.3850483, 0.6796931, 1.5952228", \
                        "0.5015000, 0.5046608, 0.5144823, 0.5450000, 0.6398255, 0.9344702, 1.8500000");
                }
            }
        }
    }
}
