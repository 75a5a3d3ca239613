/* models_wrong_function.lib   a good tie, then an inverter whose Liberty function is A */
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
    cell ("mab_tie_1") {
        area : 2.5024;
        cell_leakage_power : 0.0009;
        pg_pin ("VGND") { pg_type : "primary_ground"; related_bias_pin : "VNB"; voltage_name : "VGND"; }
        pg_pin ("VNB") { pg_type : "pwell"; physical_connection : "device_layer"; voltage_name : "VNB"; }
        pg_pin ("VPB") { pg_type : "nwell"; physical_connection : "device_layer"; voltage_name : "VPB"; }
        pg_pin ("VPWR") { pg_type : "primary_power"; related_bias_pin : "VPB"; voltage_name : "VPWR"; }
        pin ("HI") { direction : "output"; function : "1"; related_power_pin : "VPWR"; related_ground_pin : "VGND"; }
        pin ("LO") { direction : "output"; function : "0"; related_power_pin : "VPWR"; related_ground_pin : "VGND"; }
    }
    cell ("mab_inv_4") {
        area : 6.9632;
        cell_leakage_power : 0.0061;
        leakage_power () { value : 0.0032; when : "!A"; }
        leakage_power () { value : 0.0090; when : "A"; }
        pg_pin ("VGND") { pg_type : "primary_ground"; related_bias_pin : "VNB"; voltage_name : "VGND"; }
        pg_pin ("VNB") { pg_type : "pwell"; physical_connection : "device_layer"; voltage_name : "VNB"; }
        pg_pin ("VPB") { pg_type : "nwell"; physical_connection : "device_layer"; voltage_name : "VPB"; }
        pg_pin ("VPWR") { pg_type : "primary_power"; related_bias_pin : "VPB"; voltage_name : "VPWR"; }
        pin ("A") { direction : "input"; capacitance : 0.0071; rise_capacitance : 0.0073; fall_capacitance : 0.0069; max_transition : 1.5; related_power_pin : "VPWR"; related_ground_pin : "VGND"; }
        pin ("Y") {
            direction : "output"; function : "A"; max_capacitance : 0.85; max_transition : 1.5;
            related_power_pin : "VPWR"; related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_7x7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                    index_2("0.0005000, 0.0017273, 0.0059674, 0.0206155, 0.0712201, 0.2460429, 0.8500000");
                    values("0.0170296, 0.0190529, 0.0253992, 0.0461277, 0.1155148, 0.3510931, 1.1572610", \
                        "0.0226237, 0.0248559, 0.0315907, 0.0530410, 0.1237699, 0.3618422, 1.1726455", \
                        "0.0353269, 0.0378764, 0.0452008, 0.0677472, 0.1405133, 0.3823719, 1.2002128", \
                        "0.0643179, 0.0673491, 0.0755687, 0.0997791, 0.1756381, 0.4232453, 1.2517711", \
                        "0.1307024, 0.1344649, 0.1440438, 0.1707806, 0.2513352, 0.5076703, 1.3524183", \
                        "0.2830525, 0.2879253, 0.2995679, 0.3301403, 0.4178241, 0.6874102, 1.5567874", \
                        "0.6332111, 0.6397695, 0.6545452, 0.6909410, 0.7894488, 1.0791530, 1.9859234");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                    index_2("0.0005000, 0.0017273, 0.0059674, 0.0206155, 0.0712201, 0.2460429, 0.8500000");
                    values("0.0128201, 0.0142266, 0.0185646, 0.0325825, 0.0792105, 0.2369502, 0.7756732", \
                        "0.0168018, 0.0183774, 0.0230298, 0.0376322, 0.0853463, 0.2451049, 0.7875804", \
                        "0.0258248, 0.0276572, 0.0327870, 0.0482766, 0.0976398, 0.2604636, 0.8086362", \
                        "0.0463879, 0.0486103, 0.0544648, 0.0713015, 0.1231685, 0.2906459, 0.8474682", \
                        "0.0934299, 0.0962443, 0.1031991, 0.1220809, 0.1777492, 0.3522920, 0.9222466", \
                        "0.2013219, 0.2050351, 0.2136604, 0.2356473, 0.2970869, 0.4823566, 1.0722492", \
                        "0.4491956, 0.4542734, 0.4654351, 0.4921362, 0.5623380, 0.7638938, 1.3840570");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                    index_2("0.0005000, 0.0017273, 0.0059674, 0.0206155, 0.0712201, 0.2460429, 0.8500000");
                    values("0.0091020, 0.0110461, 0.0177624, 0.0409650, 0.1211226, 0.3980419, 1.3547100", \
                        "0.0107072, 0.0126513, 0.0193676, 0.0425702, 0.1227279, 0.3996471, 1.3563152", \
                        "0.0144074, 0.0163515, 0.0230677, 0.0462703, 0.1264280, 0.4033472, 1.3600154", \
                        "0.0229364, 0.0248805, 0.0315967, 0.0547994, 0.1349570, 0.4118763, 1.3685444", \
                        "0.0425962, 0.0445403, 0.0512566, 0.0744592, 0.1546169, 0.4315361, 1.3882042", \
                        "0.0879134, 0.0898575, 0.0965738, 0.1197764, 0.1999340, 0.4768533, 1.4335214", \
                        "0.1923720, 0.1943161, 0.2010324, 0.2242350, 0.3043926, 0.5813119, 1.5379800");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.0100000, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5000000");
                    index_2("0.0005000, 0.0017273, 0.0059674, 0.0206155, 0.0712201, 0.2460429, 0.8500000");
                    values("0.0068580, 0.0081541, 0.0126316, 0.0281000, 0.0815384, 0.2661513, 0.9039300", \
                        "0.0079934, 0.0092895, 0.0137670, 0.0292354, 0.0826738, 0.2672867, 0.9050654", \
                        "0.0106106, 0.0119066, 0.0163842, 0.0318526, 0.0852910, 0.2699038, 0.9076826", \
                        "0.0166433, 0.0179394, 0.0224169, 0.0378853, 0.0913237, 0.2759365, 0.9137153", \
                        "0.0305490, 0.0318451, 0.0363226, 0.0517910, 0.1052295, 0.2898423, 0.9276210", \
                        "0.0626026, 0.0638987, 0.0683762, 0.0838446, 0.1372831, 0.3218959, 0.9596746", \
                        "0.1364880, 0.1377841, 0.1422616, 0.1577300, 0.2111684, 0.3957813, 1.0335600");
                }
            }
        }
    }
}
