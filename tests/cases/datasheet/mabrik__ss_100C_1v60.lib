/* mabrik__ss_100C_1v60.lib   Liberty case of the datasheet tests */
/* Every table is a + b slew + c load + d slew load, so a point between four
   entries equals their bilinear mean, and rise and fall differ everywhere. */
library ("mabrik__ss_100C_1v60") {
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    nom_process : 1.0;
    nom_voltage : 1.6;
    nom_temperature : 100;
    input_threshold_pct_rise : 50.0;
    input_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    output_threshold_pct_fall : 50.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_upper_threshold_pct_rise : 80.0;
    slew_upper_threshold_pct_fall : 80.0;
    slew_derate_from_library : 1.0;
    lu_table_template ("delay_7x7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.01, 0.05, 0.15, 0.3, 0.6, 1, 1.5");
        index_2("0.005, 0.05, 0.15, 0.3, 0.5, 0.85, 1.2");
    }
    cell ("mab_inv_4") {
        area : 7.5072;
        cell_leakage_power : 0.126;
        leakage_power () {
            value : 0.21;
            when : "!A";
        }
        leakage_power () {
            value : 0.042;
            when : "A";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.01100;
            rise_capacitance : 0.01118;
            fall_capacitance : 0.01081;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            max_capacitance : 0.85;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_7x7") {
                    index_1("0.01, 0.05, 0.15, 0.3, 0.6, 1, 1.5");
                    index_2("0.005, 0.05, 0.15, 0.3, 0.5, 0.85, 1.2");
                    values("0.048050, 0.165500, 0.426500, 0.818000, 1.340000, 2.253500, 3.167000", \
                        "0.068250, 0.187500, 0.452500, 0.850000, 1.380000, 2.307500, 3.235000", \
                        "0.118750, 0.242500, 0.517500, 0.930000, 1.480000, 2.442500, 3.405000", \
                        "0.194500, 0.325000, 0.615000, 1.050000, 1.630000, 2.645000, 3.660000", \
                        "0.346000, 0.490000, 0.810000, 1.290000, 1.930000, 3.050000, 4.170000", \
                        "0.548000, 0.710000, 1.070000, 1.610000, 2.330000, 3.590000, 4.850000", \
                        "0.800500, 0.985000, 1.395000, 2.010000, 2.830000, 4.265000, 5.700000");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.05, 0.15, 0.3, 0.6, 1, 1.5");
                    index_2("0.005, 0.05, 0.15, 0.3, 0.5, 0.85, 1.2");
                    values("0.032050, 0.104500, 0.265500, 0.507000, 0.829000, 1.392500, 1.956000", \
                        "0.048250, 0.122500, 0.287500, 0.535000, 0.865000, 1.442500, 2.020000", \
                        "0.088750, 0.167500, 0.342500, 0.605000, 0.955000, 1.567500, 2.180000", \
                        "0.149500, 0.235000, 0.425000, 0.710000, 1.090000, 1.755000, 2.420000", \
                        "0.271000, 0.370000, 0.590000, 0.920000, 1.360000, 2.130000, 2.900000", \
                        "0.433000, 0.550000, 0.810000, 1.200000, 1.720000, 2.630000, 3.540000", \
                        "0.635500, 0.775000, 1.085000, 1.550000, 2.170000, 3.255000, 4.340000");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.05, 0.15, 0.3, 0.6, 1, 1.5");
                    index_2("0.005, 0.05, 0.15, 0.3, 0.5, 0.85, 1.2");
                    values("0.034000, 0.205000, 0.585000, 1.155000, 1.915000, 3.245000, 4.575000", \
                        "0.046000, 0.217000, 0.597000, 1.167000, 1.927000, 3.257000, 4.587000", \
                        "0.076000, 0.247000, 0.627000, 1.197000, 1.957000, 3.287000, 4.617000", \
                        "0.121000, 0.292000, 0.672000, 1.242000, 2.002000, 3.332000, 4.662000", \
                        "0.211000, 0.382000, 0.762000, 1.332000, 2.092000, 3.422000, 4.752000", \
                        "0.331000, 0.502000, 0.882000, 1.452000, 2.212000, 3.542000, 4.872000", \
                        "0.481000, 0.652000, 1.032000, 1.602000, 2.362000, 3.692000, 5.022000");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.05, 0.15, 0.3, 0.6, 1, 1.5");
                    index_2("0.005, 0.05, 0.15, 0.3, 0.5, 0.85, 1.2");
                    values("0.026000, 0.152000, 0.432000, 0.852000, 1.412000, 2.392000, 3.372000", \
                        "0.034000, 0.160000, 0.440000, 0.860000, 1.420000, 2.400000, 3.380000", \
                        "0.054000, 0.180000, 0.460000, 0.880000, 1.440000, 2.420000, 3.400000", \
                        "0.084000, 0.210000, 0.490000, 0.910000, 1.470000, 2.450000, 3.430000", \
                        "0.144000, 0.270000, 0.550000, 0.970000, 1.530000, 2.510000, 3.490000", \
                        "0.224000, 0.350000, 0.630000, 1.050000, 1.610000, 2.590000, 3.570000", \
                        "0.324000, 0.450000, 0.730000, 1.150000, 1.710000, 2.690000, 3.670000");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("delay_7x7") {
                    index_1("0.01, 0.05, 0.15, 0.3, 0.6, 1, 1.5");
                    index_2("0.005, 0.05, 0.15, 0.3, 0.5, 0.85, 1.2");
                    values("0.006600, 0.038100, 0.108100, 0.213100, 0.353100, 0.598100, 0.843100", \
                        "0.007000, 0.038500, 0.108500, 0.213500, 0.353500, 0.598500, 0.843500", \
                        "0.008000, 0.039500, 0.109500, 0.214500, 0.354500, 0.599500, 0.844500", \
                        "0.009500, 0.041000, 0.111000, 0.216000, 0.356000, 0.601000, 0.846000", \
                        "0.012500, 0.044000, 0.114000, 0.219000, 0.359000, 0.604000, 0.849000", \
                        "0.016500, 0.048000, 0.118000, 0.223000, 0.363000, 0.608000, 0.853000", \
                        "0.021500, 0.053000, 0.123000, 0.228000, 0.368000, 0.613000, 0.858000");
                }
                fall_power ("delay_7x7") {
                    index_1("0.01, 0.05, 0.15, 0.3, 0.6, 1, 1.5");
                    index_2("0.005, 0.05, 0.15, 0.3, 0.5, 0.85, 1.2");
                    values("0.005100, 0.032100, 0.092100, 0.182100, 0.302100, 0.512100, 0.722100", \
                        "0.005500, 0.032500, 0.092500, 0.182500, 0.302500, 0.512500, 0.722500", \
                        "0.006500, 0.033500, 0.093500, 0.183500, 0.303500, 0.513500, 0.723500", \
                        "0.008000, 0.035000, 0.095000, 0.185000, 0.305000, 0.515000, 0.725000", \
                        "0.011000, 0.038000, 0.098000, 0.188000, 0.308000, 0.518000, 0.728000", \
                        "0.015000, 0.042000, 0.102000, 0.192000, 0.312000, 0.522000, 0.732000", \
                        "0.020000, 0.047000, 0.107000, 0.197000, 0.317000, 0.527000, 0.737000");
                }
            }
        }
    }
    cell ("mab_xor2_2") {
        area : 27.5264;
        cell_leakage_power : 0.2465;
        leakage_power () {
            value : 0.202;
            when : "!A&!B";
        }
        leakage_power () {
            value : 0.264;
            when : "!A&B";
        }
        leakage_power () {
            value : 0.286;
            when : "A&!B";
        }
        leakage_power () {
            value : 0.234;
            when : "A&B";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.00817;
            rise_capacitance : 0.00834;
            fall_capacitance : 0.00801;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.00796;
            rise_capacitance : 0.00809;
            fall_capacitance : 0.00782;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("X") {
            direction : "output";
            function : "(A&!B) | (!A&B)";
            max_capacitance : 0.85;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "!B";
                sdf_cond : "!B";
                cell_rise ("delay_7x7") {
                    index_1("0.01, 0.05, 0.15, 0.3, 0.6, 1, 1.5");
                    index_2("0.005, 0.05, 0.15, 0.3, 0.5, 0.85, 1.2");
                    values("0.058050, 0.175500, 0.436500, 0.828000, 1.350000, 2.263500, 3.177000", \
                        "0.078250, 0.197500, 0.462500, 0.860000, 1.390000, 2.317500, 3.245000", \
                        "0.128750, 0.252500, 0.527500, 0.940000, 1.490000, 2.452500, 3.415000", \
                        "0.204500, 0.335000, 0.625000, 1.060000, 1.640000, 2.655000, 3.670000", \
                        "0.356000, 0.500000, 0.820000, 1.300000, 1.940000, 3.060000, 4.180000", \
                        "0.558000, 0.720000, 1.080000, 1.620000, 2.340000, 3.600000, 4.860000", \
                        "0.810500, 0.995000, 1.405000, 2.020000, 2.840000, 4.275000, 5.710000");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.05, 0.15, 0.3, 0.6, 1, 1.5");
                    index_2("0.005, 0.05, 0.15, 0.3, 0.5, 0.85, 1.2");
                    values("0.042050, 0.114500, 0.275500, 0.517000, 0.839000, 1.402500, 1.966000", \
                        "0.058250, 0.132500, 0.297500, 0.545000, 0.875000, 1.452500, 2.030000", \
                        "0.098750, 0.177500, 0.352500, 0.615000, 0.965000, 1.577500, 2.190000", \
                        "0.159500, 0.245000, 0.435000, 0.720000, 1.100000, 1.765000, 2.430000", \
                        "0.281000, 0.380000, 0.600000, 0.930000, 1.370000, 2.140000, 2.910000", \
                        "0.443000, 0.560000, 0.820000, 1.210000, 1.730000, 2.640000, 3.550000", \
                        "0.645500, 0.785000, 1.095000, 1.560000, 2.180000, 3.265000, 4.350000");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.05, 0.15, 0.3, 0.6, 1, 1.5");
                    index_2("0.005, 0.05, 0.15, 0.3, 0.5, 0.85, 1.2");
                    values("0.044000, 0.215000, 0.595000, 1.165000, 1.925000, 3.255000, 4.585000", \
                        "0.056000, 0.227000, 0.607000, 1.177000, 1.937000, 3.267000, 4.597000", \
                        "0.086000, 0.257000, 0.637000, 1.207000, 1.967000, 3.297000, 4.627000", \
                        "0.131000, 0.302000, 0.682000, 1.252000, 2.012000, 3.342000, 4.672000", \
                        "0.221000, 0.392000, 0.772000, 1.342000, 2.102000, 3.432000, 4.762000", \
                        "0.341000, 0.512000, 0.892000, 1.462000, 2.222000, 3.552000, 4.882000", \
                        "0.491000, 0.662000, 1.042000, 1.612000, 2.372000, 3.702000, 5.032000");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.05, 0.15, 0.3, 0.6, 1, 1.5");
                    index_2("0.005, 0.05, 0.15, 0.3, 0.5, 0.85, 1.2");
                    values("0.036000, 0.162000, 0.442000, 0.862000, 1.422000, 2.402000, 3.382000", \
                        "0.044000, 0.170000, 0.450000, 0.870000, 1.430000, 2.410000, 3.390000", \
                        "0.064000, 0.190000, 0.470000, 0.890000, 1.450000, 2.430000, 3.410000", \
                        "0.094000, 0.220000, 0.500000, 0.920000, 1.480000, 2.460000, 3.440000", \
                        "0.154000, 0.280000, 0.560000, 0.980000, 1.540000, 2.520000, 3.500000", \
                        "0.234000, 0.360000, 0.640000, 1.060000, 1.620000, 2.600000, 3.580000", \
                        "0.334000, 0.460000, 0.740000, 1.160000, 1.720000, 2.700000, 3.680000");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "B";
                sdf_cond : "B";
                cell_rise ("delay_7x7") {
                    index_1("0.01, 0.05, 0.15, 0.3, 0.6, 1, 1.5");
                    index_2("0.005, 0.05, 0.15, 0.3, 0.5, 0.85, 1.2");
                    values("0.068050, 0.185500, 0.446500, 0.838000, 1.360000, 2.273500, 3.187000", \
                        "0.088250, 0.207500, 0.472500, 0.870000, 1.400000, 2.327500, 3.255000", \
                        "0.138750, 0.262500, 0.537500, 0.950000, 1.500000, 2.462500, 3.425000", \
                        "0.214500, 0.345000, 0.635000, 1.070000, 1.650000, 2.665000, 3.680000", \
                        "0.366000, 0.510000, 0.830000, 1.310000, 1.950000, 3.070000, 4.190000", \
                        "0.568000, 0.730000, 1.090000, 1.630000, 2.350000, 3.610000, 4.870000", \
                        "0.820500, 1.005000, 1.415000, 2.030000, 2.850000, 4.285000, 5.720000");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.05, 0.15, 0.3, 0.6, 1, 1.5");
                    index_2("0.005, 0.05, 0.15, 0.3, 0.5, 0.85, 1.2");
                    values("0.052050, 0.124500, 0.285500, 0.527000, 0.849000, 1.412500, 1.976000", \
                        "0.068250, 0.142500, 0.307500, 0.555000, 0.885000, 1.462500, 2.040000", \
                        "0.108750, 0.187500, 0.362500, 0.625000, 0.975000, 1.587500, 2.200000", \
                        "0.169500, 0.255000, 0.445000, 0.730000, 1.110000, 1.775000, 2.440000", \
                        "0.291000, 0.390000, 0.610000, 0.940000, 1.380000, 2.150000, 2.920000", \
                        "0.453000, 0.570000, 0.830000, 1.220000, 1.740000, 2.650000, 3.560000", \
                        "0.655500, 0.795000, 1.105000, 1.570000, 2.190000, 3.275000, 4.360000");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.05, 0.15, 0.3, 0.6, 1, 1.5");
                    index_2("0.005, 0.05, 0.15, 0.3, 0.5, 0.85, 1.2");
                    values("0.054000, 0.225000, 0.605000, 1.175000, 1.935000, 3.265000, 4.595000", \
                        "0.066000, 0.237000, 0.617000, 1.187000, 1.947000, 3.277000, 4.607000", \
                        "0.096000, 0.267000, 0.647000, 1.217000, 1.977000, 3.307000, 4.637000", \
                        "0.141000, 0.312000, 0.692000, 1.262000, 2.022000, 3.352000, 4.682000", \
                        "0.231000, 0.402000, 0.782000, 1.352000, 2.112000, 3.442000, 4.772000", \
                        "0.351000, 0.522000, 0.902000, 1.472000, 2.232000, 3.562000, 4.892000", \
                        "0.501000, 0.672000, 1.052000, 1.622000, 2.382000, 3.712000, 5.042000");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.05, 0.15, 0.3, 0.6, 1, 1.5");
                    index_2("0.005, 0.05, 0.15, 0.3, 0.5, 0.85, 1.2");
                    values("0.046000, 0.172000, 0.452000, 0.872000, 1.432000, 2.412000, 3.392000", \
                        "0.054000, 0.180000, 0.460000, 0.880000, 1.440000, 2.420000, 3.400000", \
                        "0.074000, 0.200000, 0.480000, 0.900000, 1.460000, 2.440000, 3.420000", \
                        "0.104000, 0.230000, 0.510000, 0.930000, 1.490000, 2.470000, 3.450000", \
                        "0.164000, 0.290000, 0.570000, 0.990000, 1.550000, 2.530000, 3.510000", \
                        "0.244000, 0.370000, 0.650000, 1.070000, 1.630000, 2.610000, 3.590000", \
                        "0.344000, 0.470000, 0.750000, 1.170000, 1.730000, 2.710000, 3.690000");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "!A";
                sdf_cond : "!A";
                cell_rise ("delay_7x7") {
                    index_1("0.01, 0.05, 0.15, 0.3, 0.6, 1, 1.5");
                    index_2("0.005, 0.05, 0.15, 0.3, 0.5, 0.85, 1.2");
                    values("0.078050, 0.195500, 0.456500, 0.848000, 1.370000, 2.283500, 3.197000", \
                        "0.098250, 0.217500, 0.482500, 0.880000, 1.410000, 2.337500, 3.265000", \
                        "0.148750, 0.272500, 0.547500, 0.960000, 1.510000, 2.472500, 3.435000", \
                        "0.224500, 0.355000, 0.645000, 1.080000, 1.660000, 2.675000, 3.690000", \
                        "0.376000, 0.520000, 0.840000, 1.320000, 1.960000, 3.080000, 4.200000", \
                        "0.578000, 0.740000, 1.100000, 1.640000, 2.360000, 3.620000, 4.880000", \
                        "0.830500, 1.015000, 1.425000, 2.040000, 2.860000, 4.295000, 5.730000");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.05, 0.15, 0.3, 0.6, 1, 1.5");
                    index_2("0.005, 0.05, 0.15, 0.3, 0.5, 0.85, 1.2");
                    values("0.062050, 0.134500, 0.295500, 0.537000, 0.859000, 1.422500, 1.986000", \
                        "0.078250, 0.152500, 0.317500, 0.565000, 0.895000, 1.472500, 2.050000", \
                        "0.118750, 0.197500, 0.372500, 0.635000, 0.985000, 1.597500, 2.210000", \
                        "0.179500, 0.265000, 0.455000, 0.740000, 1.120000, 1.785000, 2.450000", \
                        "0.301000, 0.400000, 0.620000, 0.950000, 1.390000, 2.160000, 2.930000", \
                        "0.463000, 0.580000, 0.840000, 1.230000, 1.750000, 2.660000, 3.570000", \
                        "0.665500, 0.805000, 1.115000, 1.580000, 2.200000, 3.285000, 4.370000");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.05, 0.15, 0.3, 0.6, 1, 1.5");
                    index_2("0.005, 0.05, 0.15, 0.3, 0.5, 0.85, 1.2");
                    values("0.064000, 0.235000, 0.615000, 1.185000, 1.945000, 3.275000, 4.605000", \
                        "0.076000, 0.247000, 0.627000, 1.197000, 1.957000, 3.287000, 4.617000", \
                        "0.106000, 0.277000, 0.657000, 1.227000, 1.987000, 3.317000, 4.647000", \
                        "0.151000, 0.322000, 0.702000, 1.272000, 2.032000, 3.362000, 4.692000", \
                        "0.241000, 0.412000, 0.792000, 1.362000, 2.122000, 3.452000, 4.782000", \
                        "0.361000, 0.532000, 0.912000, 1.482000, 2.242000, 3.572000, 4.902000", \
                        "0.511000, 0.682000, 1.062000, 1.632000, 2.392000, 3.722000, 5.052000");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.05, 0.15, 0.3, 0.6, 1, 1.5");
                    index_2("0.005, 0.05, 0.15, 0.3, 0.5, 0.85, 1.2");
                    values("0.056000, 0.182000, 0.462000, 0.882000, 1.442000, 2.422000, 3.402000", \
                        "0.064000, 0.190000, 0.470000, 0.890000, 1.450000, 2.430000, 3.410000", \
                        "0.084000, 0.210000, 0.490000, 0.910000, 1.470000, 2.450000, 3.430000", \
                        "0.114000, 0.240000, 0.520000, 0.940000, 1.500000, 2.480000, 3.460000", \
                        "0.174000, 0.300000, 0.580000, 1.000000, 1.560000, 2.540000, 3.520000", \
                        "0.254000, 0.380000, 0.660000, 1.080000, 1.640000, 2.620000, 3.600000", \
                        "0.354000, 0.480000, 0.760000, 1.180000, 1.740000, 2.720000, 3.700000");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "A";
                sdf_cond : "A";
                cell_rise ("delay_7x7") {
                    index_1("0.01, 0.05, 0.15, 0.3, 0.6, 1, 1.5");
                    index_2("0.005, 0.05, 0.15, 0.3, 0.5, 0.85, 1.2");
                    values("0.088050, 0.205500, 0.466500, 0.858000, 1.380000, 2.293500, 3.207000", \
                        "0.108250, 0.227500, 0.492500, 0.890000, 1.420000, 2.347500, 3.275000", \
                        "0.158750, 0.282500, 0.557500, 0.970000, 1.520000, 2.482500, 3.445000", \
                        "0.234500, 0.365000, 0.655000, 1.090000, 1.670000, 2.685000, 3.700000", \
                        "0.386000, 0.530000, 0.850000, 1.330000, 1.970000, 3.090000, 4.210000", \
                        "0.588000, 0.750000, 1.110000, 1.650000, 2.370000, 3.630000, 4.890000", \
                        "0.840500, 1.025000, 1.435000, 2.050000, 2.870000, 4.305000, 5.740000");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.05, 0.15, 0.3, 0.6, 1, 1.5");
                    index_2("0.005, 0.05, 0.15, 0.3, 0.5, 0.85, 1.2");
                    values("0.072050, 0.144500, 0.305500, 0.547000, 0.869000, 1.432500, 1.996000", \
                        "0.088250, 0.162500, 0.327500, 0.575000, 0.905000, 1.482500, 2.060000", \
                        "0.128750, 0.207500, 0.382500, 0.645000, 0.995000, 1.607500, 2.220000", \
                        "0.189500, 0.275000, 0.465000, 0.750000, 1.130000, 1.795000, 2.460000", \
                        "0.311000, 0.410000, 0.630000, 0.960000, 1.400000, 2.170000, 2.940000", \
                        "0.473000, 0.590000, 0.850000, 1.240000, 1.760000, 2.670000, 3.580000", \
                        "0.675500, 0.815000, 1.125000, 1.590000, 2.210000, 3.295000, 4.380000");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.05, 0.15, 0.3, 0.6, 1, 1.5");
                    index_2("0.005, 0.05, 0.15, 0.3, 0.5, 0.85, 1.2");
                    values("0.074000, 0.245000, 0.625000, 1.195000, 1.955000, 3.285000, 4.615000", \
                        "0.086000, 0.257000, 0.637000, 1.207000, 1.967000, 3.297000, 4.627000", \
                        "0.116000, 0.287000, 0.667000, 1.237000, 1.997000, 3.327000, 4.657000", \
                        "0.161000, 0.332000, 0.712000, 1.282000, 2.042000, 3.372000, 4.702000", \
                        "0.251000, 0.422000, 0.802000, 1.372000, 2.132000, 3.462000, 4.792000", \
                        "0.371000, 0.542000, 0.922000, 1.492000, 2.252000, 3.582000, 4.912000", \
                        "0.521000, 0.692000, 1.072000, 1.642000, 2.402000, 3.732000, 5.062000");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.05, 0.15, 0.3, 0.6, 1, 1.5");
                    index_2("0.005, 0.05, 0.15, 0.3, 0.5, 0.85, 1.2");
                    values("0.066000, 0.192000, 0.472000, 0.892000, 1.452000, 2.432000, 3.412000", \
                        "0.074000, 0.200000, 0.480000, 0.900000, 1.460000, 2.440000, 3.420000", \
                        "0.094000, 0.220000, 0.500000, 0.920000, 1.480000, 2.460000, 3.440000", \
                        "0.124000, 0.250000, 0.530000, 0.950000, 1.510000, 2.490000, 3.470000", \
                        "0.184000, 0.310000, 0.590000, 1.010000, 1.570000, 2.550000, 3.530000", \
                        "0.264000, 0.390000, 0.670000, 1.090000, 1.650000, 2.630000, 3.610000", \
                        "0.364000, 0.490000, 0.770000, 1.190000, 1.750000, 2.730000, 3.710000");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "!B";
                rise_power ("delay_7x7") {
                    index_1("0.01, 0.05, 0.15, 0.3, 0.6, 1, 1.5");
                    index_2("0.005, 0.05, 0.15, 0.3, 0.5, 0.85, 1.2");
                    values("0.007600, 0.039100, 0.109100, 0.214100, 0.354100, 0.599100, 0.844100", \
                        "0.008000, 0.039500, 0.109500, 0.214500, 0.354500, 0.599500, 0.844500", \
                        "0.009000, 0.040500, 0.110500, 0.215500, 0.355500, 0.600500, 0.845500", \
                        "0.010500, 0.042000, 0.112000, 0.217000, 0.357000, 0.602000, 0.847000", \
                        "0.013500, 0.045000, 0.115000, 0.220000, 0.360000, 0.605000, 0.850000", \
                        "0.017500, 0.049000, 0.119000, 0.224000, 0.364000, 0.609000, 0.854000", \
                        "0.022500, 0.054000, 0.124000, 0.229000, 0.369000, 0.614000, 0.859000");
                }
                fall_power ("delay_7x7") {
                    index_1("0.01, 0.05, 0.15, 0.3, 0.6, 1, 1.5");
                    index_2("0.005, 0.05, 0.15, 0.3, 0.5, 0.85, 1.2");
                    values("0.006100, 0.033100, 0.093100, 0.183100, 0.303100, 0.513100, 0.723100", \
                        "0.006500, 0.033500, 0.093500, 0.183500, 0.303500, 0.513500, 0.723500", \
                        "0.007500, 0.034500, 0.094500, 0.184500, 0.304500, 0.514500, 0.724500", \
                        "0.009000, 0.036000, 0.096000, 0.186000, 0.306000, 0.516000, 0.726000", \
                        "0.012000, 0.039000, 0.099000, 0.189000, 0.309000, 0.519000, 0.729000", \
                        "0.016000, 0.043000, 0.103000, 0.193000, 0.313000, 0.523000, 0.733000", \
                        "0.021000, 0.048000, 0.108000, 0.198000, 0.318000, 0.528000, 0.738000");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "B";
                rise_power ("delay_7x7") {
                    index_1("0.01, 0.05, 0.15, 0.3, 0.6, 1, 1.5");
                    index_2("0.005, 0.05, 0.15, 0.3, 0.5, 0.85, 1.2");
                    values("0.008600, 0.040100, 0.110100, 0.215100, 0.355100, 0.600100, 0.845100", \
                        "0.009000, 0.040500, 0.110500, 0.215500, 0.355500, 0.600500, 0.845500", \
                        "0.010000, 0.041500, 0.111500, 0.216500, 0.356500, 0.601500, 0.846500", \
                        "0.011500, 0.043000, 0.113000, 0.218000, 0.358000, 0.603000, 0.848000", \
                        "0.014500, 0.046000, 0.116000, 0.221000, 0.361000, 0.606000, 0.851000", \
                        "0.018500, 0.050000, 0.120000, 0.225000, 0.365000, 0.610000, 0.855000", \
                        "0.023500, 0.055000, 0.125000, 0.230000, 0.370000, 0.615000, 0.860000");
                }
                fall_power ("delay_7x7") {
                    index_1("0.01, 0.05, 0.15, 0.3, 0.6, 1, 1.5");
                    index_2("0.005, 0.05, 0.15, 0.3, 0.5, 0.85, 1.2");
                    values("0.007100, 0.034100, 0.094100, 0.184100, 0.304100, 0.514100, 0.724100", \
                        "0.007500, 0.034500, 0.094500, 0.184500, 0.304500, 0.514500, 0.724500", \
                        "0.008500, 0.035500, 0.095500, 0.185500, 0.305500, 0.515500, 0.725500", \
                        "0.010000, 0.037000, 0.097000, 0.187000, 0.307000, 0.517000, 0.727000", \
                        "0.013000, 0.040000, 0.100000, 0.190000, 0.310000, 0.520000, 0.730000", \
                        "0.017000, 0.044000, 0.104000, 0.194000, 0.314000, 0.524000, 0.734000", \
                        "0.022000, 0.049000, 0.109000, 0.199000, 0.319000, 0.529000, 0.739000");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "!A";
                rise_power ("delay_7x7") {
                    index_1("0.01, 0.05, 0.15, 0.3, 0.6, 1, 1.5");
                    index_2("0.005, 0.05, 0.15, 0.3, 0.5, 0.85, 1.2");
                    values("0.009600, 0.041100, 0.111100, 0.216100, 0.356100, 0.601100, 0.846100", \
                        "0.010000, 0.041500, 0.111500, 0.216500, 0.356500, 0.601500, 0.846500", \
                        "0.011000, 0.042500, 0.112500, 0.217500, 0.357500, 0.602500, 0.847500", \
                        "0.012500, 0.044000, 0.114000, 0.219000, 0.359000, 0.604000, 0.849000", \
                        "0.015500, 0.047000, 0.117000, 0.222000, 0.362000, 0.607000, 0.852000", \
                        "0.019500, 0.051000, 0.121000, 0.226000, 0.366000, 0.611000, 0.856000", \
                        "0.024500, 0.056000, 0.126000, 0.231000, 0.371000, 0.616000, 0.861000");
                }
                fall_power ("delay_7x7") {
                    index_1("0.01, 0.05, 0.15, 0.3, 0.6, 1, 1.5");
                    index_2("0.005, 0.05, 0.15, 0.3, 0.5, 0.85, 1.2");
                    values("0.008100, 0.035100, 0.095100, 0.185100, 0.305100, 0.515100, 0.725100", \
                        "0.008500, 0.035500, 0.095500, 0.185500, 0.305500, 0.515500, 0.725500", \
                        "0.009500, 0.036500, 0.096500, 0.186500, 0.306500, 0.516500, 0.726500", \
                        "0.011000, 0.038000, 0.098000, 0.188000, 0.308000, 0.518000, 0.728000", \
                        "0.014000, 0.041000, 0.101000, 0.191000, 0.311000, 0.521000, 0.731000", \
                        "0.018000, 0.045000, 0.105000, 0.195000, 0.315000, 0.525000, 0.735000", \
                        "0.023000, 0.050000, 0.110000, 0.200000, 0.320000, 0.530000, 0.740000");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "A";
                rise_power ("delay_7x7") {
                    index_1("0.01, 0.05, 0.15, 0.3, 0.6, 1, 1.5");
                    index_2("0.005, 0.05, 0.15, 0.3, 0.5, 0.85, 1.2");
                    values("0.010600, 0.042100, 0.112100, 0.217100, 0.357100, 0.602100, 0.847100", \
                        "0.011000, 0.042500, 0.112500, 0.217500, 0.357500, 0.602500, 0.847500", \
                        "0.012000, 0.043500, 0.113500, 0.218500, 0.358500, 0.603500, 0.848500", \
                        "0.013500, 0.045000, 0.115000, 0.220000, 0.360000, 0.605000, 0.850000", \
                        "0.016500, 0.048000, 0.118000, 0.223000, 0.363000, 0.608000, 0.853000", \
                        "0.020500, 0.052000, 0.122000, 0.227000, 0.367000, 0.612000, 0.857000", \
                        "0.025500, 0.057000, 0.127000, 0.232000, 0.372000, 0.617000, 0.862000");
                }
                fall_power ("delay_7x7") {
                    index_1("0.01, 0.05, 0.15, 0.3, 0.6, 1, 1.5");
                    index_2("0.005, 0.05, 0.15, 0.3, 0.5, 0.85, 1.2");
                    values("0.009100, 0.036100, 0.096100, 0.186100, 0.306100, 0.516100, 0.726100", \
                        "0.009500, 0.036500, 0.096500, 0.186500, 0.306500, 0.516500, 0.726500", \
                        "0.010500, 0.037500, 0.097500, 0.187500, 0.307500, 0.517500, 0.727500", \
                        "0.012000, 0.039000, 0.099000, 0.189000, 0.309000, 0.519000, 0.729000", \
                        "0.015000, 0.042000, 0.102000, 0.192000, 0.312000, 0.522000, 0.732000", \
                        "0.019000, 0.046000, 0.106000, 0.196000, 0.316000, 0.526000, 0.736000", \
                        "0.024000, 0.051000, 0.111000, 0.201000, 0.321000, 0.531000, 0.741000");
                }
            }
        }
    }
    cell ("mab_c2_2") {
        area : 22.5216;
        cell_leakage_power : 0.157;
        leakage_power () {
            value : 0.102;
            when : "!A&!B&!Q";
        }
        leakage_power () {
            value : 0.124;
            when : "!A&B&!Q";
        }
        leakage_power () {
            value : 0.146;
            when : "!A&B&Q";
        }
        leakage_power () {
            value : 0.168;
            when : "A&!B&!Q";
        }
        leakage_power () {
            value : 0.19;
            when : "A&!B&Q";
        }
        leakage_power () {
            value : 0.212;
            when : "A&B&Q";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
        statetable ("A B", "IQ") {
            table : "L L : - : L ,\
                     H H : - : H ,\
                     L H : - : N ,\
                     H L : - : N";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.00367;
            rise_capacitance : 0.00373;
            fall_capacitance : 0.00362;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.00355;
            rise_capacitance : 0.00363;
            fall_capacitance : 0.00347;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            internal_node : "IQ";
            max_capacitance : 0.45;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
    }
    cell ("mab_tap_1") {
        area : 2.5024;
        cell_leakage_power : 0.024;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
    }
}
