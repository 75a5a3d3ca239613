/* mabrik__tt_025C_1v80.lib   Liberty case of the datasheet tests */
/* Every table is a + b slew + c load + d slew load, so a point between four
   entries equals their bilinear mean, and rise and fall differ everywhere. */
library ("mabrik__tt_025C_1v80") {
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    nom_process : 1.0;
    nom_voltage : 1.8;
    nom_temperature : 25;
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
        cell_leakage_power : 0.0063;
        leakage_power () {
            value : 0.0105;
            when : "!A";
        }
        leakage_power () {
            value : 0.0021;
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
            capacitance : 0.01122;
            rise_capacitance : 0.01141;
            fall_capacitance : 0.01103;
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
                    values("0.034050, 0.124500, 0.325500, 0.627000, 1.029000, 1.732500, 2.436000", \
                        "0.050250, 0.142500, 0.347500, 0.655000, 1.065000, 1.782500, 2.500000", \
                        "0.090750, 0.187500, 0.402500, 0.725000, 1.155000, 1.907500, 2.660000", \
                        "0.151500, 0.255000, 0.485000, 0.830000, 1.290000, 2.095000, 2.900000", \
                        "0.273000, 0.390000, 0.650000, 1.040000, 1.560000, 2.470000, 3.380000", \
                        "0.435000, 0.570000, 0.870000, 1.320000, 1.920000, 2.970000, 4.020000", \
                        "0.637500, 0.795000, 1.145000, 1.670000, 2.370000, 3.595000, 4.820000");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.05, 0.15, 0.3, 0.6, 1, 1.5");
                    index_2("0.005, 0.05, 0.15, 0.3, 0.5, 0.85, 1.2");
                    values("0.024050, 0.078500, 0.199500, 0.381000, 0.623000, 1.046500, 1.470000", \
                        "0.036250, 0.092500, 0.217500, 0.405000, 0.655000, 1.092500, 1.530000", \
                        "0.066750, 0.127500, 0.262500, 0.465000, 0.735000, 1.207500, 1.680000", \
                        "0.112500, 0.180000, 0.330000, 0.555000, 0.855000, 1.380000, 1.905000", \
                        "0.204000, 0.285000, 0.465000, 0.735000, 1.095000, 1.725000, 2.355000", \
                        "0.326000, 0.425000, 0.645000, 0.975000, 1.415000, 2.185000, 2.955000", \
                        "0.478500, 0.600000, 0.870000, 1.275000, 1.815000, 2.760000, 3.705000");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.05, 0.15, 0.3, 0.6, 1, 1.5");
                    index_2("0.005, 0.05, 0.15, 0.3, 0.5, 0.85, 1.2");
                    values("0.027000, 0.162000, 0.462000, 0.912000, 1.512000, 2.562000, 3.612000", \
                        "0.035000, 0.170000, 0.470000, 0.920000, 1.520000, 2.570000, 3.620000", \
                        "0.055000, 0.190000, 0.490000, 0.940000, 1.540000, 2.590000, 3.640000", \
                        "0.085000, 0.220000, 0.520000, 0.970000, 1.570000, 2.620000, 3.670000", \
                        "0.145000, 0.280000, 0.580000, 1.030000, 1.630000, 2.680000, 3.730000", \
                        "0.225000, 0.360000, 0.660000, 1.110000, 1.710000, 2.760000, 3.810000", \
                        "0.325000, 0.460000, 0.760000, 1.210000, 1.810000, 2.860000, 3.910000");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.05, 0.15, 0.3, 0.6, 1, 1.5");
                    index_2("0.005, 0.05, 0.15, 0.3, 0.5, 0.85, 1.2");
                    values("0.020000, 0.119000, 0.339000, 0.669000, 1.109000, 1.879000, 2.649000", \
                        "0.024000, 0.123000, 0.343000, 0.673000, 1.113000, 1.883000, 2.653000", \
                        "0.034000, 0.133000, 0.353000, 0.683000, 1.123000, 1.893000, 2.663000", \
                        "0.049000, 0.148000, 0.368000, 0.698000, 1.138000, 1.908000, 2.678000", \
                        "0.079000, 0.178000, 0.398000, 0.728000, 1.168000, 1.938000, 2.708000", \
                        "0.119000, 0.218000, 0.438000, 0.768000, 1.208000, 1.978000, 2.748000", \
                        "0.169000, 0.268000, 0.488000, 0.818000, 1.258000, 2.028000, 2.798000");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("delay_7x7") {
                    index_1("0.01, 0.05, 0.15, 0.3, 0.6, 1, 1.5");
                    index_2("0.005, 0.05, 0.15, 0.3, 0.5, 0.85, 1.2");
                    values("0.008600, 0.049100, 0.139100, 0.274100, 0.454100, 0.769100, 1.084100", \
                        "0.009000, 0.049500, 0.139500, 0.274500, 0.454500, 0.769500, 1.084500", \
                        "0.010000, 0.050500, 0.140500, 0.275500, 0.455500, 0.770500, 1.085500", \
                        "0.011500, 0.052000, 0.142000, 0.277000, 0.457000, 0.772000, 1.087000", \
                        "0.014500, 0.055000, 0.145000, 0.280000, 0.460000, 0.775000, 1.090000", \
                        "0.018500, 0.059000, 0.149000, 0.284000, 0.464000, 0.779000, 1.094000", \
                        "0.023500, 0.064000, 0.154000, 0.289000, 0.469000, 0.784000, 1.099000");
                }
                fall_power ("delay_7x7") {
                    index_1("0.01, 0.05, 0.15, 0.3, 0.6, 1, 1.5");
                    index_2("0.005, 0.05, 0.15, 0.3, 0.5, 0.85, 1.2");
                    values("0.006200, 0.042200, 0.122200, 0.242200, 0.402200, 0.682200, 0.962200", \
                        "0.007000, 0.043000, 0.123000, 0.243000, 0.403000, 0.683000, 0.963000", \
                        "0.009000, 0.045000, 0.125000, 0.245000, 0.405000, 0.685000, 0.965000", \
                        "0.012000, 0.048000, 0.128000, 0.248000, 0.408000, 0.688000, 0.968000", \
                        "0.018000, 0.054000, 0.134000, 0.254000, 0.414000, 0.694000, 0.974000", \
                        "0.026000, 0.062000, 0.142000, 0.262000, 0.422000, 0.702000, 0.982000", \
                        "0.036000, 0.072000, 0.152000, 0.272000, 0.432000, 0.712000, 0.992000");
                }
            }
        }
    }
    cell ("mab_xor2_2") {
        area : 27.5264;
        cell_leakage_power : 0.01233;
        leakage_power () {
            value : 0.0101;
            when : "!A&!B";
        }
        leakage_power () {
            value : 0.0132;
            when : "!A&B";
        }
        leakage_power () {
            value : 0.0143;
            when : "A&!B";
        }
        leakage_power () {
            value : 0.0117;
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
            capacitance : 0.00834;
            rise_capacitance : 0.00851;
            fall_capacitance : 0.00817;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.00812;
            rise_capacitance : 0.00826;
            fall_capacitance : 0.00798;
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
                    values("0.044050, 0.134500, 0.335500, 0.637000, 1.039000, 1.742500, 2.446000", \
                        "0.060250, 0.152500, 0.357500, 0.665000, 1.075000, 1.792500, 2.510000", \
                        "0.100750, 0.197500, 0.412500, 0.735000, 1.165000, 1.917500, 2.670000", \
                        "0.161500, 0.265000, 0.495000, 0.840000, 1.300000, 2.105000, 2.910000", \
                        "0.283000, 0.400000, 0.660000, 1.050000, 1.570000, 2.480000, 3.390000", \
                        "0.445000, 0.580000, 0.880000, 1.330000, 1.930000, 2.980000, 4.030000", \
                        "0.647500, 0.805000, 1.155000, 1.680000, 2.380000, 3.605000, 4.830000");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.05, 0.15, 0.3, 0.6, 1, 1.5");
                    index_2("0.005, 0.05, 0.15, 0.3, 0.5, 0.85, 1.2");
                    values("0.034050, 0.088500, 0.209500, 0.391000, 0.633000, 1.056500, 1.480000", \
                        "0.046250, 0.102500, 0.227500, 0.415000, 0.665000, 1.102500, 1.540000", \
                        "0.076750, 0.137500, 0.272500, 0.475000, 0.745000, 1.217500, 1.690000", \
                        "0.122500, 0.190000, 0.340000, 0.565000, 0.865000, 1.390000, 1.915000", \
                        "0.214000, 0.295000, 0.475000, 0.745000, 1.105000, 1.735000, 2.365000", \
                        "0.336000, 0.435000, 0.655000, 0.985000, 1.425000, 2.195000, 2.965000", \
                        "0.488500, 0.610000, 0.880000, 1.285000, 1.825000, 2.770000, 3.715000");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.05, 0.15, 0.3, 0.6, 1, 1.5");
                    index_2("0.005, 0.05, 0.15, 0.3, 0.5, 0.85, 1.2");
                    values("0.037000, 0.172000, 0.472000, 0.922000, 1.522000, 2.572000, 3.622000", \
                        "0.045000, 0.180000, 0.480000, 0.930000, 1.530000, 2.580000, 3.630000", \
                        "0.065000, 0.200000, 0.500000, 0.950000, 1.550000, 2.600000, 3.650000", \
                        "0.095000, 0.230000, 0.530000, 0.980000, 1.580000, 2.630000, 3.680000", \
                        "0.155000, 0.290000, 0.590000, 1.040000, 1.640000, 2.690000, 3.740000", \
                        "0.235000, 0.370000, 0.670000, 1.120000, 1.720000, 2.770000, 3.820000", \
                        "0.335000, 0.470000, 0.770000, 1.220000, 1.820000, 2.870000, 3.920000");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.05, 0.15, 0.3, 0.6, 1, 1.5");
                    index_2("0.005, 0.05, 0.15, 0.3, 0.5, 0.85, 1.2");
                    values("0.030000, 0.129000, 0.349000, 0.679000, 1.119000, 1.889000, 2.659000", \
                        "0.034000, 0.133000, 0.353000, 0.683000, 1.123000, 1.893000, 2.663000", \
                        "0.044000, 0.143000, 0.363000, 0.693000, 1.133000, 1.903000, 2.673000", \
                        "0.059000, 0.158000, 0.378000, 0.708000, 1.148000, 1.918000, 2.688000", \
                        "0.089000, 0.188000, 0.408000, 0.738000, 1.178000, 1.948000, 2.718000", \
                        "0.129000, 0.228000, 0.448000, 0.778000, 1.218000, 1.988000, 2.758000", \
                        "0.179000, 0.278000, 0.498000, 0.828000, 1.268000, 2.038000, 2.808000");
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
                    values("0.054050, 0.144500, 0.345500, 0.647000, 1.049000, 1.752500, 2.456000", \
                        "0.070250, 0.162500, 0.367500, 0.675000, 1.085000, 1.802500, 2.520000", \
                        "0.110750, 0.207500, 0.422500, 0.745000, 1.175000, 1.927500, 2.680000", \
                        "0.171500, 0.275000, 0.505000, 0.850000, 1.310000, 2.115000, 2.920000", \
                        "0.293000, 0.410000, 0.670000, 1.060000, 1.580000, 2.490000, 3.400000", \
                        "0.455000, 0.590000, 0.890000, 1.340000, 1.940000, 2.990000, 4.040000", \
                        "0.657500, 0.815000, 1.165000, 1.690000, 2.390000, 3.615000, 4.840000");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.05, 0.15, 0.3, 0.6, 1, 1.5");
                    index_2("0.005, 0.05, 0.15, 0.3, 0.5, 0.85, 1.2");
                    values("0.044050, 0.098500, 0.219500, 0.401000, 0.643000, 1.066500, 1.490000", \
                        "0.056250, 0.112500, 0.237500, 0.425000, 0.675000, 1.112500, 1.550000", \
                        "0.086750, 0.147500, 0.282500, 0.485000, 0.755000, 1.227500, 1.700000", \
                        "0.132500, 0.200000, 0.350000, 0.575000, 0.875000, 1.400000, 1.925000", \
                        "0.224000, 0.305000, 0.485000, 0.755000, 1.115000, 1.745000, 2.375000", \
                        "0.346000, 0.445000, 0.665000, 0.995000, 1.435000, 2.205000, 2.975000", \
                        "0.498500, 0.620000, 0.890000, 1.295000, 1.835000, 2.780000, 3.725000");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.05, 0.15, 0.3, 0.6, 1, 1.5");
                    index_2("0.005, 0.05, 0.15, 0.3, 0.5, 0.85, 1.2");
                    values("0.047000, 0.182000, 0.482000, 0.932000, 1.532000, 2.582000, 3.632000", \
                        "0.055000, 0.190000, 0.490000, 0.940000, 1.540000, 2.590000, 3.640000", \
                        "0.075000, 0.210000, 0.510000, 0.960000, 1.560000, 2.610000, 3.660000", \
                        "0.105000, 0.240000, 0.540000, 0.990000, 1.590000, 2.640000, 3.690000", \
                        "0.165000, 0.300000, 0.600000, 1.050000, 1.650000, 2.700000, 3.750000", \
                        "0.245000, 0.380000, 0.680000, 1.130000, 1.730000, 2.780000, 3.830000", \
                        "0.345000, 0.480000, 0.780000, 1.230000, 1.830000, 2.880000, 3.930000");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.05, 0.15, 0.3, 0.6, 1, 1.5");
                    index_2("0.005, 0.05, 0.15, 0.3, 0.5, 0.85, 1.2");
                    values("0.040000, 0.139000, 0.359000, 0.689000, 1.129000, 1.899000, 2.669000", \
                        "0.044000, 0.143000, 0.363000, 0.693000, 1.133000, 1.903000, 2.673000", \
                        "0.054000, 0.153000, 0.373000, 0.703000, 1.143000, 1.913000, 2.683000", \
                        "0.069000, 0.168000, 0.388000, 0.718000, 1.158000, 1.928000, 2.698000", \
                        "0.099000, 0.198000, 0.418000, 0.748000, 1.188000, 1.958000, 2.728000", \
                        "0.139000, 0.238000, 0.458000, 0.788000, 1.228000, 1.998000, 2.768000", \
                        "0.189000, 0.288000, 0.508000, 0.838000, 1.278000, 2.048000, 2.818000");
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
                    values("0.064050, 0.154500, 0.355500, 0.657000, 1.059000, 1.762500, 2.466000", \
                        "0.080250, 0.172500, 0.377500, 0.685000, 1.095000, 1.812500, 2.530000", \
                        "0.120750, 0.217500, 0.432500, 0.755000, 1.185000, 1.937500, 2.690000", \
                        "0.181500, 0.285000, 0.515000, 0.860000, 1.320000, 2.125000, 2.930000", \
                        "0.303000, 0.420000, 0.680000, 1.070000, 1.590000, 2.500000, 3.410000", \
                        "0.465000, 0.600000, 0.900000, 1.350000, 1.950000, 3.000000, 4.050000", \
                        "0.667500, 0.825000, 1.175000, 1.700000, 2.400000, 3.625000, 4.850000");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.05, 0.15, 0.3, 0.6, 1, 1.5");
                    index_2("0.005, 0.05, 0.15, 0.3, 0.5, 0.85, 1.2");
                    values("0.054050, 0.108500, 0.229500, 0.411000, 0.653000, 1.076500, 1.500000", \
                        "0.066250, 0.122500, 0.247500, 0.435000, 0.685000, 1.122500, 1.560000", \
                        "0.096750, 0.157500, 0.292500, 0.495000, 0.765000, 1.237500, 1.710000", \
                        "0.142500, 0.210000, 0.360000, 0.585000, 0.885000, 1.410000, 1.935000", \
                        "0.234000, 0.315000, 0.495000, 0.765000, 1.125000, 1.755000, 2.385000", \
                        "0.356000, 0.455000, 0.675000, 1.005000, 1.445000, 2.215000, 2.985000", \
                        "0.508500, 0.630000, 0.900000, 1.305000, 1.845000, 2.790000, 3.735000");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.05, 0.15, 0.3, 0.6, 1, 1.5");
                    index_2("0.005, 0.05, 0.15, 0.3, 0.5, 0.85, 1.2");
                    values("0.057000, 0.192000, 0.492000, 0.942000, 1.542000, 2.592000, 3.642000", \
                        "0.065000, 0.200000, 0.500000, 0.950000, 1.550000, 2.600000, 3.650000", \
                        "0.085000, 0.220000, 0.520000, 0.970000, 1.570000, 2.620000, 3.670000", \
                        "0.115000, 0.250000, 0.550000, 1.000000, 1.600000, 2.650000, 3.700000", \
                        "0.175000, 0.310000, 0.610000, 1.060000, 1.660000, 2.710000, 3.760000", \
                        "0.255000, 0.390000, 0.690000, 1.140000, 1.740000, 2.790000, 3.840000", \
                        "0.355000, 0.490000, 0.790000, 1.240000, 1.840000, 2.890000, 3.940000");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.05, 0.15, 0.3, 0.6, 1, 1.5");
                    index_2("0.005, 0.05, 0.15, 0.3, 0.5, 0.85, 1.2");
                    values("0.050000, 0.149000, 0.369000, 0.699000, 1.139000, 1.909000, 2.679000", \
                        "0.054000, 0.153000, 0.373000, 0.703000, 1.143000, 1.913000, 2.683000", \
                        "0.064000, 0.163000, 0.383000, 0.713000, 1.153000, 1.923000, 2.693000", \
                        "0.079000, 0.178000, 0.398000, 0.728000, 1.168000, 1.938000, 2.708000", \
                        "0.109000, 0.208000, 0.428000, 0.758000, 1.198000, 1.968000, 2.738000", \
                        "0.149000, 0.248000, 0.468000, 0.798000, 1.238000, 2.008000, 2.778000", \
                        "0.199000, 0.298000, 0.518000, 0.848000, 1.288000, 2.058000, 2.828000");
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
                    values("0.074050, 0.164500, 0.365500, 0.667000, 1.069000, 1.772500, 2.476000", \
                        "0.090250, 0.182500, 0.387500, 0.695000, 1.105000, 1.822500, 2.540000", \
                        "0.130750, 0.227500, 0.442500, 0.765000, 1.195000, 1.947500, 2.700000", \
                        "0.191500, 0.295000, 0.525000, 0.870000, 1.330000, 2.135000, 2.940000", \
                        "0.313000, 0.430000, 0.690000, 1.080000, 1.600000, 2.510000, 3.420000", \
                        "0.475000, 0.610000, 0.910000, 1.360000, 1.960000, 3.010000, 4.060000", \
                        "0.677500, 0.835000, 1.185000, 1.710000, 2.410000, 3.635000, 4.860000");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.05, 0.15, 0.3, 0.6, 1, 1.5");
                    index_2("0.005, 0.05, 0.15, 0.3, 0.5, 0.85, 1.2");
                    values("0.064050, 0.118500, 0.239500, 0.421000, 0.663000, 1.086500, 1.510000", \
                        "0.076250, 0.132500, 0.257500, 0.445000, 0.695000, 1.132500, 1.570000", \
                        "0.106750, 0.167500, 0.302500, 0.505000, 0.775000, 1.247500, 1.720000", \
                        "0.152500, 0.220000, 0.370000, 0.595000, 0.895000, 1.420000, 1.945000", \
                        "0.244000, 0.325000, 0.505000, 0.775000, 1.135000, 1.765000, 2.395000", \
                        "0.366000, 0.465000, 0.685000, 1.015000, 1.455000, 2.225000, 2.995000", \
                        "0.518500, 0.640000, 0.910000, 1.315000, 1.855000, 2.800000, 3.745000");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.05, 0.15, 0.3, 0.6, 1, 1.5");
                    index_2("0.005, 0.05, 0.15, 0.3, 0.5, 0.85, 1.2");
                    values("0.067000, 0.202000, 0.502000, 0.952000, 1.552000, 2.602000, 3.652000", \
                        "0.075000, 0.210000, 0.510000, 0.960000, 1.560000, 2.610000, 3.660000", \
                        "0.095000, 0.230000, 0.530000, 0.980000, 1.580000, 2.630000, 3.680000", \
                        "0.125000, 0.260000, 0.560000, 1.010000, 1.610000, 2.660000, 3.710000", \
                        "0.185000, 0.320000, 0.620000, 1.070000, 1.670000, 2.720000, 3.770000", \
                        "0.265000, 0.400000, 0.700000, 1.150000, 1.750000, 2.800000, 3.850000", \
                        "0.365000, 0.500000, 0.800000, 1.250000, 1.850000, 2.900000, 3.950000");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.05, 0.15, 0.3, 0.6, 1, 1.5");
                    index_2("0.005, 0.05, 0.15, 0.3, 0.5, 0.85, 1.2");
                    values("0.060000, 0.159000, 0.379000, 0.709000, 1.149000, 1.919000, 2.689000", \
                        "0.064000, 0.163000, 0.383000, 0.713000, 1.153000, 1.923000, 2.693000", \
                        "0.074000, 0.173000, 0.393000, 0.723000, 1.163000, 1.933000, 2.703000", \
                        "0.089000, 0.188000, 0.408000, 0.738000, 1.178000, 1.948000, 2.718000", \
                        "0.119000, 0.218000, 0.438000, 0.768000, 1.208000, 1.978000, 2.748000", \
                        "0.159000, 0.258000, 0.478000, 0.808000, 1.248000, 2.018000, 2.788000", \
                        "0.209000, 0.308000, 0.528000, 0.858000, 1.298000, 2.068000, 2.838000");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "!B";
                rise_power ("delay_7x7") {
                    index_1("0.01, 0.05, 0.15, 0.3, 0.6, 1, 1.5");
                    index_2("0.005, 0.05, 0.15, 0.3, 0.5, 0.85, 1.2");
                    values("0.009600, 0.050100, 0.140100, 0.275100, 0.455100, 0.770100, 1.085100", \
                        "0.010000, 0.050500, 0.140500, 0.275500, 0.455500, 0.770500, 1.085500", \
                        "0.011000, 0.051500, 0.141500, 0.276500, 0.456500, 0.771500, 1.086500", \
                        "0.012500, 0.053000, 0.143000, 0.278000, 0.458000, 0.773000, 1.088000", \
                        "0.015500, 0.056000, 0.146000, 0.281000, 0.461000, 0.776000, 1.091000", \
                        "0.019500, 0.060000, 0.150000, 0.285000, 0.465000, 0.780000, 1.095000", \
                        "0.024500, 0.065000, 0.155000, 0.290000, 0.470000, 0.785000, 1.100000");
                }
                fall_power ("delay_7x7") {
                    index_1("0.01, 0.05, 0.15, 0.3, 0.6, 1, 1.5");
                    index_2("0.005, 0.05, 0.15, 0.3, 0.5, 0.85, 1.2");
                    values("0.007200, 0.043200, 0.123200, 0.243200, 0.403200, 0.683200, 0.963200", \
                        "0.008000, 0.044000, 0.124000, 0.244000, 0.404000, 0.684000, 0.964000", \
                        "0.010000, 0.046000, 0.126000, 0.246000, 0.406000, 0.686000, 0.966000", \
                        "0.013000, 0.049000, 0.129000, 0.249000, 0.409000, 0.689000, 0.969000", \
                        "0.019000, 0.055000, 0.135000, 0.255000, 0.415000, 0.695000, 0.975000", \
                        "0.027000, 0.063000, 0.143000, 0.263000, 0.423000, 0.703000, 0.983000", \
                        "0.037000, 0.073000, 0.153000, 0.273000, 0.433000, 0.713000, 0.993000");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "B";
                rise_power ("delay_7x7") {
                    index_1("0.01, 0.05, 0.15, 0.3, 0.6, 1, 1.5");
                    index_2("0.005, 0.05, 0.15, 0.3, 0.5, 0.85, 1.2");
                    values("0.010600, 0.051100, 0.141100, 0.276100, 0.456100, 0.771100, 1.086100", \
                        "0.011000, 0.051500, 0.141500, 0.276500, 0.456500, 0.771500, 1.086500", \
                        "0.012000, 0.052500, 0.142500, 0.277500, 0.457500, 0.772500, 1.087500", \
                        "0.013500, 0.054000, 0.144000, 0.279000, 0.459000, 0.774000, 1.089000", \
                        "0.016500, 0.057000, 0.147000, 0.282000, 0.462000, 0.777000, 1.092000", \
                        "0.020500, 0.061000, 0.151000, 0.286000, 0.466000, 0.781000, 1.096000", \
                        "0.025500, 0.066000, 0.156000, 0.291000, 0.471000, 0.786000, 1.101000");
                }
                fall_power ("delay_7x7") {
                    index_1("0.01, 0.05, 0.15, 0.3, 0.6, 1, 1.5");
                    index_2("0.005, 0.05, 0.15, 0.3, 0.5, 0.85, 1.2");
                    values("0.008200, 0.044200, 0.124200, 0.244200, 0.404200, 0.684200, 0.964200", \
                        "0.009000, 0.045000, 0.125000, 0.245000, 0.405000, 0.685000, 0.965000", \
                        "0.011000, 0.047000, 0.127000, 0.247000, 0.407000, 0.687000, 0.967000", \
                        "0.014000, 0.050000, 0.130000, 0.250000, 0.410000, 0.690000, 0.970000", \
                        "0.020000, 0.056000, 0.136000, 0.256000, 0.416000, 0.696000, 0.976000", \
                        "0.028000, 0.064000, 0.144000, 0.264000, 0.424000, 0.704000, 0.984000", \
                        "0.038000, 0.074000, 0.154000, 0.274000, 0.434000, 0.714000, 0.994000");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "!A";
                rise_power ("delay_7x7") {
                    index_1("0.01, 0.05, 0.15, 0.3, 0.6, 1, 1.5");
                    index_2("0.005, 0.05, 0.15, 0.3, 0.5, 0.85, 1.2");
                    values("0.011600, 0.052100, 0.142100, 0.277100, 0.457100, 0.772100, 1.087100", \
                        "0.012000, 0.052500, 0.142500, 0.277500, 0.457500, 0.772500, 1.087500", \
                        "0.013000, 0.053500, 0.143500, 0.278500, 0.458500, 0.773500, 1.088500", \
                        "0.014500, 0.055000, 0.145000, 0.280000, 0.460000, 0.775000, 1.090000", \
                        "0.017500, 0.058000, 0.148000, 0.283000, 0.463000, 0.778000, 1.093000", \
                        "0.021500, 0.062000, 0.152000, 0.287000, 0.467000, 0.782000, 1.097000", \
                        "0.026500, 0.067000, 0.157000, 0.292000, 0.472000, 0.787000, 1.102000");
                }
                fall_power ("delay_7x7") {
                    index_1("0.01, 0.05, 0.15, 0.3, 0.6, 1, 1.5");
                    index_2("0.005, 0.05, 0.15, 0.3, 0.5, 0.85, 1.2");
                    values("0.009200, 0.045200, 0.125200, 0.245200, 0.405200, 0.685200, 0.965200", \
                        "0.010000, 0.046000, 0.126000, 0.246000, 0.406000, 0.686000, 0.966000", \
                        "0.012000, 0.048000, 0.128000, 0.248000, 0.408000, 0.688000, 0.968000", \
                        "0.015000, 0.051000, 0.131000, 0.251000, 0.411000, 0.691000, 0.971000", \
                        "0.021000, 0.057000, 0.137000, 0.257000, 0.417000, 0.697000, 0.977000", \
                        "0.029000, 0.065000, 0.145000, 0.265000, 0.425000, 0.705000, 0.985000", \
                        "0.039000, 0.075000, 0.155000, 0.275000, 0.435000, 0.715000, 0.995000");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "A";
                rise_power ("delay_7x7") {
                    index_1("0.01, 0.05, 0.15, 0.3, 0.6, 1, 1.5");
                    index_2("0.005, 0.05, 0.15, 0.3, 0.5, 0.85, 1.2");
                    values("0.012600, 0.053100, 0.143100, 0.278100, 0.458100, 0.773100, 1.088100", \
                        "0.013000, 0.053500, 0.143500, 0.278500, 0.458500, 0.773500, 1.088500", \
                        "0.014000, 0.054500, 0.144500, 0.279500, 0.459500, 0.774500, 1.089500", \
                        "0.015500, 0.056000, 0.146000, 0.281000, 0.461000, 0.776000, 1.091000", \
                        "0.018500, 0.059000, 0.149000, 0.284000, 0.464000, 0.779000, 1.094000", \
                        "0.022500, 0.063000, 0.153000, 0.288000, 0.468000, 0.783000, 1.098000", \
                        "0.027500, 0.068000, 0.158000, 0.293000, 0.473000, 0.788000, 1.103000");
                }
                fall_power ("delay_7x7") {
                    index_1("0.01, 0.05, 0.15, 0.3, 0.6, 1, 1.5");
                    index_2("0.005, 0.05, 0.15, 0.3, 0.5, 0.85, 1.2");
                    values("0.010200, 0.046200, 0.126200, 0.246200, 0.406200, 0.686200, 0.966200", \
                        "0.011000, 0.047000, 0.127000, 0.247000, 0.407000, 0.687000, 0.967000", \
                        "0.013000, 0.049000, 0.129000, 0.249000, 0.409000, 0.689000, 0.969000", \
                        "0.016000, 0.052000, 0.132000, 0.252000, 0.412000, 0.692000, 0.972000", \
                        "0.022000, 0.058000, 0.138000, 0.258000, 0.418000, 0.698000, 0.978000", \
                        "0.030000, 0.066000, 0.146000, 0.266000, 0.426000, 0.706000, 0.986000", \
                        "0.040000, 0.076000, 0.156000, 0.276000, 0.436000, 0.716000, 0.996000");
                }
            }
        }
    }
    cell ("mab_c2_2") {
        area : 22.5216;
        cell_leakage_power : 0.00785;
        leakage_power () {
            value : 0.0051;
            when : "!A&!B&!Q";
        }
        leakage_power () {
            value : 0.0062;
            when : "!A&B&!Q";
        }
        leakage_power () {
            value : 0.0073;
            when : "!A&B&Q";
        }
        leakage_power () {
            value : 0.0084;
            when : "A&!B&!Q";
        }
        leakage_power () {
            value : 0.0095;
            when : "A&!B&Q";
        }
        leakage_power () {
            value : 0.0106;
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
            capacitance : 0.00375;
            rise_capacitance : 0.00381;
            fall_capacitance : 0.00369;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.00362;
            rise_capacitance : 0.00370;
            fall_capacitance : 0.00354;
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
        cell_leakage_power : 0.0012;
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
