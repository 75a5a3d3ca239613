/* mabrik__ss_100C_1v60.lib   Liberty case of the datasheet tests */
/* Every table is a + b slew + c load + d slew load + e slew^2 + f load^2, so
   the entries have few digits, a point between four entries has a mean that
   is easy to take by hand, and a wrong pair of rows or columns gives another
   value. Rise and fall differ everywhere. */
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
                    values("0.048110, 0.167540, 0.444540, 0.890040, 1.540040, 2.831540, 4.319040", \
                        "0.069270, 0.190500, 0.471500, 0.923000, 1.581000, 2.886500, 4.388000", \
                        "0.127770, 0.253500, 0.544500, 1.011000, 1.689000, 3.029500, 4.566000", \
                        "0.230520, 0.363000, 0.669000, 1.158000, 1.866000, 3.259000, 4.848000", \
                        "0.490020, 0.636000, 0.972000, 1.506000, 2.274000, 3.772000, 5.466000", \
                        "0.948020, 1.112000, 1.488000, 2.082000, 2.930000, 4.568000, 6.402000", \
                        "1.700520, 1.887000, 2.313000, 2.982000, 3.930000, 5.743000, 7.752000");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.05, 0.15, 0.3, 0.6, 1, 1.5");
                    index_2("0.005, 0.05, 0.15, 0.3, 0.5, 0.85, 1.2");
                    values("0.032140, 0.105580, 0.274580, 0.543080, 0.929080, 1.681580, 2.532080", \
                        "0.050260, 0.125500, 0.298500, 0.573000, 0.967000, 1.733500, 2.598000", \
                        "0.106760, 0.186500, 0.369500, 0.659000, 1.073000, 1.874500, 2.774000", \
                        "0.221510, 0.308000, 0.506000, 0.818000, 1.262000, 2.116000, 3.068000", \
                        "0.559010, 0.659000, 0.887000, 1.244000, 1.748000, 2.707000, 3.764000", \
                        "1.233010, 1.351000, 1.619000, 2.036000, 2.620000, 3.719000, 4.916000", \
                        "2.435510, 2.576000, 2.894000, 3.386000, 4.070000, 5.344000, 6.716000");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.05, 0.15, 0.3, 0.6, 1, 1.5");
                    index_2("0.005, 0.05, 0.15, 0.3, 0.5, 0.85, 1.2");
                    values("0.034050, 0.206040, 0.594040, 1.191040, 2.015040, 3.534040, 5.151040", \
                        "0.047010, 0.219000, 0.607000, 1.204000, 2.028000, 3.547000, 5.164000", \
                        "0.085010, 0.257000, 0.645000, 1.242000, 2.066000, 3.585000, 5.202000", \
                        "0.157010, 0.329000, 0.717000, 1.314000, 2.138000, 3.657000, 5.274000", \
                        "0.355010, 0.527000, 0.915000, 1.512000, 2.336000, 3.855000, 5.472000", \
                        "0.731010, 0.903000, 1.291000, 1.888000, 2.712000, 4.231000, 5.848000", \
                        "1.381010, 1.553000, 1.941000, 2.538000, 3.362000, 4.881000, 6.498000");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.05, 0.15, 0.3, 0.6, 1, 1.5");
                    index_2("0.005, 0.05, 0.15, 0.3, 0.5, 0.85, 1.2");
                    values("0.026130, 0.153120, 0.441120, 0.888120, 1.512120, 2.681120, 3.948120", \
                        "0.037010, 0.164000, 0.452000, 0.899000, 1.523000, 2.692000, 3.959000", \
                        "0.081010, 0.208000, 0.496000, 0.943000, 1.567000, 2.736000, 4.003000", \
                        "0.192010, 0.319000, 0.607000, 1.054000, 1.678000, 2.847000, 4.114000", \
                        "0.576010, 0.703000, 0.991000, 1.438000, 2.062000, 3.231000, 4.498000", \
                        "1.424010, 1.551000, 1.839000, 2.286000, 2.910000, 4.079000, 5.346000", \
                        "3.024010, 3.151000, 3.439000, 3.886000, 4.510000, 5.679000, 6.946000");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("delay_7x7") {
                    index_1("0.01, 0.05, 0.15, 0.3, 0.6, 1, 1.5");
                    index_2("0.005, 0.05, 0.15, 0.3, 0.5, 0.85, 1.2");
                    values("0.006660, 0.040140, 0.126140, 0.285140, 0.553140, 1.176140, 1.995140", \
                        "0.008020, 0.041500, 0.127500, 0.286500, 0.554500, 1.177500, 1.996500", \
                        "0.017020, 0.050500, 0.136500, 0.295500, 0.563500, 1.186500, 2.005500", \
                        "0.045520, 0.079000, 0.165000, 0.324000, 0.592000, 1.215000, 2.034000", \
                        "0.156520, 0.190000, 0.276000, 0.435000, 0.703000, 1.326000, 2.145000", \
                        "0.416520, 0.450000, 0.536000, 0.695000, 0.963000, 1.586000, 2.405000", \
                        "0.921520, 0.955000, 1.041000, 1.200000, 1.468000, 2.091000, 2.910000");
                }
                fall_power ("delay_7x7") {
                    index_1("0.01, 0.05, 0.15, 0.3, 0.6, 1, 1.5");
                    index_2("0.005, 0.05, 0.15, 0.3, 0.5, 0.85, 1.2");
                    values("0.005190, 0.033180, 0.101180, 0.218180, 0.402180, 0.801180, 1.298180", \
                        "0.007510, 0.035500, 0.103500, 0.220500, 0.404500, 0.803500, 1.300500", \
                        "0.024510, 0.052500, 0.120500, 0.237500, 0.421500, 0.820500, 1.317500", \
                        "0.080010, 0.108000, 0.176000, 0.293000, 0.477000, 0.876000, 1.373000", \
                        "0.299010, 0.327000, 0.395000, 0.512000, 0.696000, 1.095000, 1.592000", \
                        "0.815010, 0.843000, 0.911000, 1.028000, 1.212000, 1.611000, 2.108000", \
                        "1.820010, 1.848000, 1.916000, 2.033000, 2.217000, 2.616000, 3.113000");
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
                    values("0.058110, 0.177540, 0.454540, 0.900040, 1.550040, 2.841540, 4.329040", \
                        "0.079270, 0.200500, 0.481500, 0.933000, 1.591000, 2.896500, 4.398000", \
                        "0.137770, 0.263500, 0.554500, 1.021000, 1.699000, 3.039500, 4.576000", \
                        "0.240520, 0.373000, 0.679000, 1.168000, 1.876000, 3.269000, 4.858000", \
                        "0.500020, 0.646000, 0.982000, 1.516000, 2.284000, 3.782000, 5.476000", \
                        "0.958020, 1.122000, 1.498000, 2.092000, 2.940000, 4.578000, 6.412000", \
                        "1.710520, 1.897000, 2.323000, 2.992000, 3.940000, 5.753000, 7.762000");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.05, 0.15, 0.3, 0.6, 1, 1.5");
                    index_2("0.005, 0.05, 0.15, 0.3, 0.5, 0.85, 1.2");
                    values("0.042140, 0.115580, 0.284580, 0.553080, 0.939080, 1.691580, 2.542080", \
                        "0.060260, 0.135500, 0.308500, 0.583000, 0.977000, 1.743500, 2.608000", \
                        "0.116760, 0.196500, 0.379500, 0.669000, 1.083000, 1.884500, 2.784000", \
                        "0.231510, 0.318000, 0.516000, 0.828000, 1.272000, 2.126000, 3.078000", \
                        "0.569010, 0.669000, 0.897000, 1.254000, 1.758000, 2.717000, 3.774000", \
                        "1.243010, 1.361000, 1.629000, 2.046000, 2.630000, 3.729000, 4.926000", \
                        "2.445510, 2.586000, 2.904000, 3.396000, 4.080000, 5.354000, 6.726000");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.05, 0.15, 0.3, 0.6, 1, 1.5");
                    index_2("0.005, 0.05, 0.15, 0.3, 0.5, 0.85, 1.2");
                    values("0.044050, 0.216040, 0.604040, 1.201040, 2.025040, 3.544040, 5.161040", \
                        "0.057010, 0.229000, 0.617000, 1.214000, 2.038000, 3.557000, 5.174000", \
                        "0.095010, 0.267000, 0.655000, 1.252000, 2.076000, 3.595000, 5.212000", \
                        "0.167010, 0.339000, 0.727000, 1.324000, 2.148000, 3.667000, 5.284000", \
                        "0.365010, 0.537000, 0.925000, 1.522000, 2.346000, 3.865000, 5.482000", \
                        "0.741010, 0.913000, 1.301000, 1.898000, 2.722000, 4.241000, 5.858000", \
                        "1.391010, 1.563000, 1.951000, 2.548000, 3.372000, 4.891000, 6.508000");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.05, 0.15, 0.3, 0.6, 1, 1.5");
                    index_2("0.005, 0.05, 0.15, 0.3, 0.5, 0.85, 1.2");
                    values("0.036130, 0.163120, 0.451120, 0.898120, 1.522120, 2.691120, 3.958120", \
                        "0.047010, 0.174000, 0.462000, 0.909000, 1.533000, 2.702000, 3.969000", \
                        "0.091010, 0.218000, 0.506000, 0.953000, 1.577000, 2.746000, 4.013000", \
                        "0.202010, 0.329000, 0.617000, 1.064000, 1.688000, 2.857000, 4.124000", \
                        "0.586010, 0.713000, 1.001000, 1.448000, 2.072000, 3.241000, 4.508000", \
                        "1.434010, 1.561000, 1.849000, 2.296000, 2.920000, 4.089000, 5.356000", \
                        "3.034010, 3.161000, 3.449000, 3.896000, 4.520000, 5.689000, 6.956000");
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
                    values("0.068110, 0.187540, 0.464540, 0.910040, 1.560040, 2.851540, 4.339040", \
                        "0.089270, 0.210500, 0.491500, 0.943000, 1.601000, 2.906500, 4.408000", \
                        "0.147770, 0.273500, 0.564500, 1.031000, 1.709000, 3.049500, 4.586000", \
                        "0.250520, 0.383000, 0.689000, 1.178000, 1.886000, 3.279000, 4.868000", \
                        "0.510020, 0.656000, 0.992000, 1.526000, 2.294000, 3.792000, 5.486000", \
                        "0.968020, 1.132000, 1.508000, 2.102000, 2.950000, 4.588000, 6.422000", \
                        "1.720520, 1.907000, 2.333000, 3.002000, 3.950000, 5.763000, 7.772000");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.05, 0.15, 0.3, 0.6, 1, 1.5");
                    index_2("0.005, 0.05, 0.15, 0.3, 0.5, 0.85, 1.2");
                    values("0.052140, 0.125580, 0.294580, 0.563080, 0.949080, 1.701580, 2.552080", \
                        "0.070260, 0.145500, 0.318500, 0.593000, 0.987000, 1.753500, 2.618000", \
                        "0.126760, 0.206500, 0.389500, 0.679000, 1.093000, 1.894500, 2.794000", \
                        "0.241510, 0.328000, 0.526000, 0.838000, 1.282000, 2.136000, 3.088000", \
                        "0.579010, 0.679000, 0.907000, 1.264000, 1.768000, 2.727000, 3.784000", \
                        "1.253010, 1.371000, 1.639000, 2.056000, 2.640000, 3.739000, 4.936000", \
                        "2.455510, 2.596000, 2.914000, 3.406000, 4.090000, 5.364000, 6.736000");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.05, 0.15, 0.3, 0.6, 1, 1.5");
                    index_2("0.005, 0.05, 0.15, 0.3, 0.5, 0.85, 1.2");
                    values("0.054050, 0.226040, 0.614040, 1.211040, 2.035040, 3.554040, 5.171040", \
                        "0.067010, 0.239000, 0.627000, 1.224000, 2.048000, 3.567000, 5.184000", \
                        "0.105010, 0.277000, 0.665000, 1.262000, 2.086000, 3.605000, 5.222000", \
                        "0.177010, 0.349000, 0.737000, 1.334000, 2.158000, 3.677000, 5.294000", \
                        "0.375010, 0.547000, 0.935000, 1.532000, 2.356000, 3.875000, 5.492000", \
                        "0.751010, 0.923000, 1.311000, 1.908000, 2.732000, 4.251000, 5.868000", \
                        "1.401010, 1.573000, 1.961000, 2.558000, 3.382000, 4.901000, 6.518000");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.05, 0.15, 0.3, 0.6, 1, 1.5");
                    index_2("0.005, 0.05, 0.15, 0.3, 0.5, 0.85, 1.2");
                    values("0.046130, 0.173120, 0.461120, 0.908120, 1.532120, 2.701120, 3.968120", \
                        "0.057010, 0.184000, 0.472000, 0.919000, 1.543000, 2.712000, 3.979000", \
                        "0.101010, 0.228000, 0.516000, 0.963000, 1.587000, 2.756000, 4.023000", \
                        "0.212010, 0.339000, 0.627000, 1.074000, 1.698000, 2.867000, 4.134000", \
                        "0.596010, 0.723000, 1.011000, 1.458000, 2.082000, 3.251000, 4.518000", \
                        "1.444010, 1.571000, 1.859000, 2.306000, 2.930000, 4.099000, 5.366000", \
                        "3.044010, 3.171000, 3.459000, 3.906000, 4.530000, 5.699000, 6.966000");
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
                    values("0.078110, 0.197540, 0.474540, 0.920040, 1.570040, 2.861540, 4.349040", \
                        "0.099270, 0.220500, 0.501500, 0.953000, 1.611000, 2.916500, 4.418000", \
                        "0.157770, 0.283500, 0.574500, 1.041000, 1.719000, 3.059500, 4.596000", \
                        "0.260520, 0.393000, 0.699000, 1.188000, 1.896000, 3.289000, 4.878000", \
                        "0.520020, 0.666000, 1.002000, 1.536000, 2.304000, 3.802000, 5.496000", \
                        "0.978020, 1.142000, 1.518000, 2.112000, 2.960000, 4.598000, 6.432000", \
                        "1.730520, 1.917000, 2.343000, 3.012000, 3.960000, 5.773000, 7.782000");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.05, 0.15, 0.3, 0.6, 1, 1.5");
                    index_2("0.005, 0.05, 0.15, 0.3, 0.5, 0.85, 1.2");
                    values("0.062140, 0.135580, 0.304580, 0.573080, 0.959080, 1.711580, 2.562080", \
                        "0.080260, 0.155500, 0.328500, 0.603000, 0.997000, 1.763500, 2.628000", \
                        "0.136760, 0.216500, 0.399500, 0.689000, 1.103000, 1.904500, 2.804000", \
                        "0.251510, 0.338000, 0.536000, 0.848000, 1.292000, 2.146000, 3.098000", \
                        "0.589010, 0.689000, 0.917000, 1.274000, 1.778000, 2.737000, 3.794000", \
                        "1.263010, 1.381000, 1.649000, 2.066000, 2.650000, 3.749000, 4.946000", \
                        "2.465510, 2.606000, 2.924000, 3.416000, 4.100000, 5.374000, 6.746000");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.05, 0.15, 0.3, 0.6, 1, 1.5");
                    index_2("0.005, 0.05, 0.15, 0.3, 0.5, 0.85, 1.2");
                    values("0.064050, 0.236040, 0.624040, 1.221040, 2.045040, 3.564040, 5.181040", \
                        "0.077010, 0.249000, 0.637000, 1.234000, 2.058000, 3.577000, 5.194000", \
                        "0.115010, 0.287000, 0.675000, 1.272000, 2.096000, 3.615000, 5.232000", \
                        "0.187010, 0.359000, 0.747000, 1.344000, 2.168000, 3.687000, 5.304000", \
                        "0.385010, 0.557000, 0.945000, 1.542000, 2.366000, 3.885000, 5.502000", \
                        "0.761010, 0.933000, 1.321000, 1.918000, 2.742000, 4.261000, 5.878000", \
                        "1.411010, 1.583000, 1.971000, 2.568000, 3.392000, 4.911000, 6.528000");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.05, 0.15, 0.3, 0.6, 1, 1.5");
                    index_2("0.005, 0.05, 0.15, 0.3, 0.5, 0.85, 1.2");
                    values("0.056130, 0.183120, 0.471120, 0.918120, 1.542120, 2.711120, 3.978120", \
                        "0.067010, 0.194000, 0.482000, 0.929000, 1.553000, 2.722000, 3.989000", \
                        "0.111010, 0.238000, 0.526000, 0.973000, 1.597000, 2.766000, 4.033000", \
                        "0.222010, 0.349000, 0.637000, 1.084000, 1.708000, 2.877000, 4.144000", \
                        "0.606010, 0.733000, 1.021000, 1.468000, 2.092000, 3.261000, 4.528000", \
                        "1.454010, 1.581000, 1.869000, 2.316000, 2.940000, 4.109000, 5.376000", \
                        "3.054010, 3.181000, 3.469000, 3.916000, 4.540000, 5.709000, 6.976000");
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
                    values("0.088110, 0.207540, 0.484540, 0.930040, 1.580040, 2.871540, 4.359040", \
                        "0.109270, 0.230500, 0.511500, 0.963000, 1.621000, 2.926500, 4.428000", \
                        "0.167770, 0.293500, 0.584500, 1.051000, 1.729000, 3.069500, 4.606000", \
                        "0.270520, 0.403000, 0.709000, 1.198000, 1.906000, 3.299000, 4.888000", \
                        "0.530020, 0.676000, 1.012000, 1.546000, 2.314000, 3.812000, 5.506000", \
                        "0.988020, 1.152000, 1.528000, 2.122000, 2.970000, 4.608000, 6.442000", \
                        "1.740520, 1.927000, 2.353000, 3.022000, 3.970000, 5.783000, 7.792000");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.05, 0.15, 0.3, 0.6, 1, 1.5");
                    index_2("0.005, 0.05, 0.15, 0.3, 0.5, 0.85, 1.2");
                    values("0.072140, 0.145580, 0.314580, 0.583080, 0.969080, 1.721580, 2.572080", \
                        "0.090260, 0.165500, 0.338500, 0.613000, 1.007000, 1.773500, 2.638000", \
                        "0.146760, 0.226500, 0.409500, 0.699000, 1.113000, 1.914500, 2.814000", \
                        "0.261510, 0.348000, 0.546000, 0.858000, 1.302000, 2.156000, 3.108000", \
                        "0.599010, 0.699000, 0.927000, 1.284000, 1.788000, 2.747000, 3.804000", \
                        "1.273010, 1.391000, 1.659000, 2.076000, 2.660000, 3.759000, 4.956000", \
                        "2.475510, 2.616000, 2.934000, 3.426000, 4.110000, 5.384000, 6.756000");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.05, 0.15, 0.3, 0.6, 1, 1.5");
                    index_2("0.005, 0.05, 0.15, 0.3, 0.5, 0.85, 1.2");
                    values("0.074050, 0.246040, 0.634040, 1.231040, 2.055040, 3.574040, 5.191040", \
                        "0.087010, 0.259000, 0.647000, 1.244000, 2.068000, 3.587000, 5.204000", \
                        "0.125010, 0.297000, 0.685000, 1.282000, 2.106000, 3.625000, 5.242000", \
                        "0.197010, 0.369000, 0.757000, 1.354000, 2.178000, 3.697000, 5.314000", \
                        "0.395010, 0.567000, 0.955000, 1.552000, 2.376000, 3.895000, 5.512000", \
                        "0.771010, 0.943000, 1.331000, 1.928000, 2.752000, 4.271000, 5.888000", \
                        "1.421010, 1.593000, 1.981000, 2.578000, 3.402000, 4.921000, 6.538000");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.05, 0.15, 0.3, 0.6, 1, 1.5");
                    index_2("0.005, 0.05, 0.15, 0.3, 0.5, 0.85, 1.2");
                    values("0.066130, 0.193120, 0.481120, 0.928120, 1.552120, 2.721120, 3.988120", \
                        "0.077010, 0.204000, 0.492000, 0.939000, 1.563000, 2.732000, 3.999000", \
                        "0.121010, 0.248000, 0.536000, 0.983000, 1.607000, 2.776000, 4.043000", \
                        "0.232010, 0.359000, 0.647000, 1.094000, 1.718000, 2.887000, 4.154000", \
                        "0.616010, 0.743000, 1.031000, 1.478000, 2.102000, 3.271000, 4.538000", \
                        "1.464010, 1.591000, 1.879000, 2.326000, 2.950000, 4.119000, 5.386000", \
                        "3.064010, 3.191000, 3.479000, 3.926000, 4.550000, 5.719000, 6.986000");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "!B";
                rise_power ("delay_7x7") {
                    index_1("0.01, 0.05, 0.15, 0.3, 0.6, 1, 1.5");
                    index_2("0.005, 0.05, 0.15, 0.3, 0.5, 0.85, 1.2");
                    values("0.007660, 0.041140, 0.127140, 0.286140, 0.554140, 1.177140, 1.996140", \
                        "0.009020, 0.042500, 0.128500, 0.287500, 0.555500, 1.178500, 1.997500", \
                        "0.018020, 0.051500, 0.137500, 0.296500, 0.564500, 1.187500, 2.006500", \
                        "0.046520, 0.080000, 0.166000, 0.325000, 0.593000, 1.216000, 2.035000", \
                        "0.157520, 0.191000, 0.277000, 0.436000, 0.704000, 1.327000, 2.146000", \
                        "0.417520, 0.451000, 0.537000, 0.696000, 0.964000, 1.587000, 2.406000", \
                        "0.922520, 0.956000, 1.042000, 1.201000, 1.469000, 2.092000, 2.911000");
                }
                fall_power ("delay_7x7") {
                    index_1("0.01, 0.05, 0.15, 0.3, 0.6, 1, 1.5");
                    index_2("0.005, 0.05, 0.15, 0.3, 0.5, 0.85, 1.2");
                    values("0.006190, 0.034180, 0.102180, 0.219180, 0.403180, 0.802180, 1.299180", \
                        "0.008510, 0.036500, 0.104500, 0.221500, 0.405500, 0.804500, 1.301500", \
                        "0.025510, 0.053500, 0.121500, 0.238500, 0.422500, 0.821500, 1.318500", \
                        "0.081010, 0.109000, 0.177000, 0.294000, 0.478000, 0.877000, 1.374000", \
                        "0.300010, 0.328000, 0.396000, 0.513000, 0.697000, 1.096000, 1.593000", \
                        "0.816010, 0.844000, 0.912000, 1.029000, 1.213000, 1.612000, 2.109000", \
                        "1.821010, 1.849000, 1.917000, 2.034000, 2.218000, 2.617000, 3.114000");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "B";
                rise_power ("delay_7x7") {
                    index_1("0.01, 0.05, 0.15, 0.3, 0.6, 1, 1.5");
                    index_2("0.005, 0.05, 0.15, 0.3, 0.5, 0.85, 1.2");
                    values("0.008660, 0.042140, 0.128140, 0.287140, 0.555140, 1.178140, 1.997140", \
                        "0.010020, 0.043500, 0.129500, 0.288500, 0.556500, 1.179500, 1.998500", \
                        "0.019020, 0.052500, 0.138500, 0.297500, 0.565500, 1.188500, 2.007500", \
                        "0.047520, 0.081000, 0.167000, 0.326000, 0.594000, 1.217000, 2.036000", \
                        "0.158520, 0.192000, 0.278000, 0.437000, 0.705000, 1.328000, 2.147000", \
                        "0.418520, 0.452000, 0.538000, 0.697000, 0.965000, 1.588000, 2.407000", \
                        "0.923520, 0.957000, 1.043000, 1.202000, 1.470000, 2.093000, 2.912000");
                }
                fall_power ("delay_7x7") {
                    index_1("0.01, 0.05, 0.15, 0.3, 0.6, 1, 1.5");
                    index_2("0.005, 0.05, 0.15, 0.3, 0.5, 0.85, 1.2");
                    values("0.007190, 0.035180, 0.103180, 0.220180, 0.404180, 0.803180, 1.300180", \
                        "0.009510, 0.037500, 0.105500, 0.222500, 0.406500, 0.805500, 1.302500", \
                        "0.026510, 0.054500, 0.122500, 0.239500, 0.423500, 0.822500, 1.319500", \
                        "0.082010, 0.110000, 0.178000, 0.295000, 0.479000, 0.878000, 1.375000", \
                        "0.301010, 0.329000, 0.397000, 0.514000, 0.698000, 1.097000, 1.594000", \
                        "0.817010, 0.845000, 0.913000, 1.030000, 1.214000, 1.613000, 2.110000", \
                        "1.822010, 1.850000, 1.918000, 2.035000, 2.219000, 2.618000, 3.115000");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "!A";
                rise_power ("delay_7x7") {
                    index_1("0.01, 0.05, 0.15, 0.3, 0.6, 1, 1.5");
                    index_2("0.005, 0.05, 0.15, 0.3, 0.5, 0.85, 1.2");
                    values("0.009660, 0.043140, 0.129140, 0.288140, 0.556140, 1.179140, 1.998140", \
                        "0.011020, 0.044500, 0.130500, 0.289500, 0.557500, 1.180500, 1.999500", \
                        "0.020020, 0.053500, 0.139500, 0.298500, 0.566500, 1.189500, 2.008500", \
                        "0.048520, 0.082000, 0.168000, 0.327000, 0.595000, 1.218000, 2.037000", \
                        "0.159520, 0.193000, 0.279000, 0.438000, 0.706000, 1.329000, 2.148000", \
                        "0.419520, 0.453000, 0.539000, 0.698000, 0.966000, 1.589000, 2.408000", \
                        "0.924520, 0.958000, 1.044000, 1.203000, 1.471000, 2.094000, 2.913000");
                }
                fall_power ("delay_7x7") {
                    index_1("0.01, 0.05, 0.15, 0.3, 0.6, 1, 1.5");
                    index_2("0.005, 0.05, 0.15, 0.3, 0.5, 0.85, 1.2");
                    values("0.008190, 0.036180, 0.104180, 0.221180, 0.405180, 0.804180, 1.301180", \
                        "0.010510, 0.038500, 0.106500, 0.223500, 0.407500, 0.806500, 1.303500", \
                        "0.027510, 0.055500, 0.123500, 0.240500, 0.424500, 0.823500, 1.320500", \
                        "0.083010, 0.111000, 0.179000, 0.296000, 0.480000, 0.879000, 1.376000", \
                        "0.302010, 0.330000, 0.398000, 0.515000, 0.699000, 1.098000, 1.595000", \
                        "0.818010, 0.846000, 0.914000, 1.031000, 1.215000, 1.614000, 2.111000", \
                        "1.823010, 1.851000, 1.919000, 2.036000, 2.220000, 2.619000, 3.116000");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "A";
                rise_power ("delay_7x7") {
                    index_1("0.01, 0.05, 0.15, 0.3, 0.6, 1, 1.5");
                    index_2("0.005, 0.05, 0.15, 0.3, 0.5, 0.85, 1.2");
                    values("0.010660, 0.044140, 0.130140, 0.289140, 0.557140, 1.180140, 1.999140", \
                        "0.012020, 0.045500, 0.131500, 0.290500, 0.558500, 1.181500, 2.000500", \
                        "0.021020, 0.054500, 0.140500, 0.299500, 0.567500, 1.190500, 2.009500", \
                        "0.049520, 0.083000, 0.169000, 0.328000, 0.596000, 1.219000, 2.038000", \
                        "0.160520, 0.194000, 0.280000, 0.439000, 0.707000, 1.330000, 2.149000", \
                        "0.420520, 0.454000, 0.540000, 0.699000, 0.967000, 1.590000, 2.409000", \
                        "0.925520, 0.959000, 1.045000, 1.204000, 1.472000, 2.095000, 2.914000");
                }
                fall_power ("delay_7x7") {
                    index_1("0.01, 0.05, 0.15, 0.3, 0.6, 1, 1.5");
                    index_2("0.005, 0.05, 0.15, 0.3, 0.5, 0.85, 1.2");
                    values("0.009190, 0.037180, 0.105180, 0.222180, 0.406180, 0.805180, 1.302180", \
                        "0.011510, 0.039500, 0.107500, 0.224500, 0.408500, 0.807500, 1.304500", \
                        "0.028510, 0.056500, 0.124500, 0.241500, 0.425500, 0.824500, 1.321500", \
                        "0.084010, 0.112000, 0.180000, 0.297000, 0.481000, 0.880000, 1.377000", \
                        "0.303010, 0.331000, 0.399000, 0.516000, 0.700000, 1.099000, 1.596000", \
                        "0.819010, 0.847000, 0.915000, 1.032000, 1.216000, 1.615000, 2.112000", \
                        "1.824010, 1.852000, 1.920000, 2.037000, 2.221000, 2.620000, 3.117000");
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
            state_function : "IQ";
            internal_node : "IQ";
            max_capacitance : 0.45;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "B";
                sdf_cond : "B";
                cell_rise ("delay_7x7") {
                    index_1("0.01, 0.05, 0.15, 0.3, 0.6, 1, 1.5");
                    index_2("0.005, 0.03, 0.06, 0.1, 0.2, 0.3, 0.45");
                    values("0.163030, 0.213242, 0.273662, 0.354502, 0.558002, 0.763502, 1.075502", \
                        "0.175178, 0.225890, 0.286910, 0.368550, 0.574050, 0.781550, 1.096550", \
                        "0.205827, 0.257790, 0.320310, 0.403950, 0.614450, 0.826950, 1.149450", \
                        "0.252553, 0.306390, 0.371160, 0.457800, 0.675800, 0.895800, 1.229550", \
                        "0.348703, 0.406290, 0.475560, 0.568200, 0.801200, 1.036200, 1.392450", \
                        "0.482503, 0.545090, 0.620360, 0.721000, 0.974000, 1.229000, 1.615250", \
                        "0.658753, 0.727590, 0.810360, 0.921000, 1.199000, 1.479000, 1.902750");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.05, 0.15, 0.3, 0.6, 1, 1.5");
                    index_2("0.005, 0.03, 0.06, 0.1, 0.2, 0.3, 0.45");
                    values("0.054526, 0.129801, 0.220461, 0.341901, 0.648301, 0.958701, 1.431801", \
                        "0.062630, 0.138305, 0.229445, 0.351525, 0.659525, 0.971525, 1.447025", \
                        "0.083030, 0.159705, 0.252045, 0.375725, 0.687725, 1.003725, 1.485225", \
                        "0.114005, 0.192180, 0.286320, 0.412400, 0.730400, 1.052400, 1.542900", \
                        "0.177305, 0.258480, 0.356220, 0.487100, 0.817100, 1.151100, 1.659600", \
                        "0.264505, 0.349680, 0.452220, 0.589500, 0.935500, 1.285500, 1.818000", \
                        "0.378005, 0.468180, 0.576720, 0.722000, 1.088000, 1.458000, 2.020500");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "B";
                rise_power ("delay_7x7") {
                    index_1("0.01, 0.05, 0.15, 0.3, 0.6, 1, 1.5");
                    index_2("0.005, 0.03, 0.06, 0.1, 0.2, 0.3, 0.45");
                    values("0.045200, 0.045703, 0.046309, 0.047123, 0.049186, 0.051289, 0.054519", \
                        "0.045603, 0.046109, 0.046719, 0.047538, 0.049613, 0.051728, 0.054975", \
                        "0.046625, 0.047138, 0.047757, 0.048588, 0.050693, 0.052838, 0.056130", \
                        "0.048195, 0.048719, 0.049351, 0.050200, 0.052350, 0.054540, 0.057900", \
                        "0.051469, 0.052016, 0.052675, 0.053560, 0.055800, 0.058080, 0.061575", \
                        "0.056115, 0.056692, 0.057387, 0.058320, 0.060680, 0.063080, 0.066755", \
                        "0.062373, 0.062987, 0.063727, 0.064720, 0.067230, 0.069780, 0.073680");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "!B";
                sdf_cond : "!B";
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.05, 0.15, 0.3, 0.6, 1, 1.5");
                    index_2("0.005, 0.03, 0.06, 0.1, 0.2, 0.3, 0.45");
                    values("0.178530, 0.231242, 0.294662, 0.379502, 0.593002, 0.808502, 1.135502", \
                        "0.190677, 0.243890, 0.307910, 0.393550, 0.609050, 0.826550, 1.156550", \
                        "0.221328, 0.275790, 0.341310, 0.428950, 0.649450, 0.871950, 1.209450", \
                        "0.268053, 0.324390, 0.392160, 0.482800, 0.710800, 0.940800, 1.289550", \
                        "0.364202, 0.424290, 0.496560, 0.593200, 0.836200, 1.081200, 1.452450", \
                        "0.498003, 0.563090, 0.641360, 0.746000, 1.009000, 1.274000, 1.675250", \
                        "0.674253, 0.745590, 0.831360, 0.946000, 1.234000, 1.524000, 1.962750");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.05, 0.15, 0.3, 0.6, 1, 1.5");
                    index_2("0.005, 0.03, 0.06, 0.1, 0.2, 0.3, 0.45");
                    values("0.058776, 0.136551, 0.230211, 0.355651, 0.672051, 0.992451, 1.480551", \
                        "0.066880, 0.145055, 0.239195, 0.365275, 0.683275, 1.005275, 1.495775", \
                        "0.087280, 0.166455, 0.261795, 0.389475, 0.711475, 1.037475, 1.533975", \
                        "0.118255, 0.198930, 0.296070, 0.426150, 0.754150, 1.086150, 1.591650", \
                        "0.181555, 0.265230, 0.365970, 0.500850, 0.840850, 1.184850, 1.708350", \
                        "0.268755, 0.356430, 0.461970, 0.603250, 0.959250, 1.319250, 1.866750", \
                        "0.382255, 0.474930, 0.586470, 0.735750, 1.111750, 1.491750, 2.069250");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "!B";
                fall_power ("delay_7x7") {
                    index_1("0.01, 0.05, 0.15, 0.3, 0.6, 1, 1.5");
                    index_2("0.005, 0.03, 0.06, 0.1, 0.2, 0.3, 0.45");
                    values("0.046200, 0.046703, 0.047309, 0.048123, 0.050186, 0.052289, 0.055519", \
                        "0.046603, 0.047109, 0.047719, 0.048538, 0.050613, 0.052728, 0.055975", \
                        "0.047625, 0.048138, 0.048757, 0.049588, 0.051693, 0.053838, 0.057130", \
                        "0.049195, 0.049719, 0.050351, 0.051200, 0.053350, 0.055540, 0.058900", \
                        "0.052469, 0.053016, 0.053675, 0.054560, 0.056800, 0.059080, 0.062575", \
                        "0.057115, 0.057692, 0.058387, 0.059320, 0.061680, 0.064080, 0.067755", \
                        "0.063373, 0.063987, 0.064727, 0.065720, 0.068230, 0.070780, 0.074680");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "A";
                sdf_cond : "A";
                cell_rise ("delay_7x7") {
                    index_1("0.01, 0.05, 0.15, 0.3, 0.6, 1, 1.5");
                    index_2("0.005, 0.03, 0.06, 0.1, 0.2, 0.3, 0.45");
                    values("0.194030, 0.249242, 0.315662, 0.404502, 0.628002, 0.853502, 1.195502", \
                        "0.206177, 0.261890, 0.328910, 0.418550, 0.644050, 0.871550, 1.216550", \
                        "0.236828, 0.293790, 0.362310, 0.453950, 0.684450, 0.916950, 1.269450", \
                        "0.283553, 0.342390, 0.413160, 0.507800, 0.745800, 0.985800, 1.349550", \
                        "0.379702, 0.442290, 0.517560, 0.618200, 0.871200, 1.126200, 1.512450", \
                        "0.513502, 0.581090, 0.662360, 0.771000, 1.044000, 1.319000, 1.735250", \
                        "0.689753, 0.763590, 0.852360, 0.971000, 1.269000, 1.569000, 2.022750");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.05, 0.15, 0.3, 0.6, 1, 1.5");
                    index_2("0.005, 0.03, 0.06, 0.1, 0.2, 0.3, 0.45");
                    values("0.063026, 0.143301, 0.239961, 0.369401, 0.695801, 1.026201, 1.529301", \
                        "0.071130, 0.151805, 0.248945, 0.379025, 0.707025, 1.039025, 1.544525", \
                        "0.091530, 0.173205, 0.271545, 0.403225, 0.735225, 1.071225, 1.582725", \
                        "0.122505, 0.205680, 0.305820, 0.439900, 0.777900, 1.119900, 1.640400", \
                        "0.185805, 0.271980, 0.375720, 0.514600, 0.864600, 1.218600, 1.757100", \
                        "0.273005, 0.363180, 0.471720, 0.617000, 0.983000, 1.353000, 1.915500", \
                        "0.386505, 0.481680, 0.596220, 0.749500, 1.135500, 1.525500, 2.118000");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "A";
                rise_power ("delay_7x7") {
                    index_1("0.01, 0.05, 0.15, 0.3, 0.6, 1, 1.5");
                    index_2("0.005, 0.03, 0.06, 0.1, 0.2, 0.3, 0.45");
                    values("0.047200, 0.047703, 0.048309, 0.049123, 0.051186, 0.053289, 0.056519", \
                        "0.047603, 0.048109, 0.048719, 0.049538, 0.051613, 0.053728, 0.056975", \
                        "0.048625, 0.049138, 0.049757, 0.050588, 0.052693, 0.054838, 0.058130", \
                        "0.050195, 0.050719, 0.051351, 0.052200, 0.054350, 0.056540, 0.059900", \
                        "0.053469, 0.054016, 0.054675, 0.055560, 0.057800, 0.060080, 0.063575", \
                        "0.058115, 0.058692, 0.059387, 0.060320, 0.062680, 0.065080, 0.068755", \
                        "0.064373, 0.064987, 0.065727, 0.066720, 0.069230, 0.071780, 0.075680");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "!A";
                sdf_cond : "!A";
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.05, 0.15, 0.3, 0.6, 1, 1.5");
                    index_2("0.005, 0.03, 0.06, 0.1, 0.2, 0.3, 0.45");
                    values("0.209530, 0.267242, 0.336662, 0.429502, 0.663002, 0.898502, 1.255502", \
                        "0.221677, 0.279890, 0.349910, 0.443550, 0.679050, 0.916550, 1.276550", \
                        "0.252328, 0.311790, 0.383310, 0.478950, 0.719450, 0.961950, 1.329450", \
                        "0.299053, 0.360390, 0.434160, 0.532800, 0.780800, 1.030800, 1.409550", \
                        "0.395203, 0.460290, 0.538560, 0.643200, 0.906200, 1.171200, 1.572450", \
                        "0.529002, 0.599090, 0.683360, 0.796000, 1.079000, 1.364000, 1.795250", \
                        "0.705253, 0.781590, 0.873360, 0.996000, 1.304000, 1.614000, 2.082750");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.05, 0.15, 0.3, 0.6, 1, 1.5");
                    index_2("0.005, 0.03, 0.06, 0.1, 0.2, 0.3, 0.45");
                    values("0.067276, 0.150051, 0.249711, 0.383151, 0.719551, 1.059951, 1.578051", \
                        "0.075380, 0.158555, 0.258695, 0.392775, 0.730775, 1.072775, 1.593275", \
                        "0.095780, 0.179955, 0.281295, 0.416975, 0.758975, 1.104975, 1.631475", \
                        "0.126755, 0.212430, 0.315570, 0.453650, 0.801650, 1.153650, 1.689150", \
                        "0.190055, 0.278730, 0.385470, 0.528350, 0.888350, 1.252350, 1.805850", \
                        "0.277255, 0.369930, 0.481470, 0.630750, 1.006750, 1.386750, 1.964250", \
                        "0.390755, 0.488430, 0.605970, 0.763250, 1.159250, 1.559250, 2.166750");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "!A";
                fall_power ("delay_7x7") {
                    index_1("0.01, 0.05, 0.15, 0.3, 0.6, 1, 1.5");
                    index_2("0.005, 0.03, 0.06, 0.1, 0.2, 0.3, 0.45");
                    values("0.048200, 0.048703, 0.049309, 0.050123, 0.052186, 0.054289, 0.057519", \
                        "0.048603, 0.049109, 0.049719, 0.050538, 0.052613, 0.054728, 0.057975", \
                        "0.049625, 0.050138, 0.050757, 0.051588, 0.053693, 0.055838, 0.059130", \
                        "0.051195, 0.051719, 0.052351, 0.053200, 0.055350, 0.057540, 0.060900", \
                        "0.054469, 0.055016, 0.055675, 0.056560, 0.058800, 0.061080, 0.064575", \
                        "0.059115, 0.059692, 0.060387, 0.061320, 0.063680, 0.066080, 0.069755", \
                        "0.065373, 0.065987, 0.066727, 0.067720, 0.070230, 0.072780, 0.076680");
                }
            }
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
