/* mabrik__tt_025C_1v80.lib   Liberty case of the datasheet tests */
/* Every table is a + b slew + c load + d slew load + e slew^2 + f load^2, so
   the entries have few digits, a point between four entries has a mean that
   is easy to take by hand, and a wrong pair of rows or columns gives another
   value. Rise and fall differ everywhere. */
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
                    values("0.034110, 0.126540, 0.343540, 0.699040, 1.229040, 2.310540, 3.588040", \
                        "0.051270, 0.145500, 0.366500, 0.728000, 1.266000, 2.361500, 3.653000", \
                        "0.099770, 0.198500, 0.429500, 0.806000, 1.364000, 2.494500, 3.821000", \
                        "0.187520, 0.293000, 0.539000, 0.938000, 1.526000, 2.709000, 4.088000", \
                        "0.417020, 0.536000, 0.812000, 1.256000, 1.904000, 3.192000, 4.676000", \
                        "0.835020, 0.972000, 1.288000, 1.792000, 2.520000, 3.948000, 5.572000", \
                        "1.537520, 1.697000, 2.063000, 2.642000, 3.470000, 5.073000, 6.872000");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.05, 0.15, 0.3, 0.6, 1, 1.5");
                    index_2("0.005, 0.05, 0.15, 0.3, 0.5, 0.85, 1.2");
                    values("0.024140, 0.079580, 0.208580, 0.417080, 0.723080, 1.335580, 2.046080", \
                        "0.038260, 0.095500, 0.228500, 0.443000, 0.757000, 1.383500, 2.108000", \
                        "0.084760, 0.146500, 0.289500, 0.519000, 0.853000, 1.514500, 2.274000", \
                        "0.184510, 0.253000, 0.411000, 0.663000, 1.027000, 1.741000, 2.553000", \
                        "0.492010, 0.574000, 0.762000, 1.059000, 1.483000, 2.302000, 3.219000", \
                        "1.126010, 1.226000, 1.454000, 1.811000, 2.315000, 3.274000, 4.331000", \
                        "2.278510, 2.401000, 2.679000, 3.111000, 3.715000, 4.849000, 6.081000");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.05, 0.15, 0.3, 0.6, 1, 1.5");
                    index_2("0.005, 0.05, 0.15, 0.3, 0.5, 0.85, 1.2");
                    values("0.027050, 0.163040, 0.471040, 0.948040, 1.612040, 2.851040, 4.188040", \
                        "0.036010, 0.172000, 0.480000, 0.957000, 1.621000, 2.860000, 4.197000", \
                        "0.064010, 0.200000, 0.508000, 0.985000, 1.649000, 2.888000, 4.225000", \
                        "0.121010, 0.257000, 0.565000, 1.042000, 1.706000, 2.945000, 4.282000", \
                        "0.289010, 0.425000, 0.733000, 1.210000, 1.874000, 3.113000, 4.450000", \
                        "0.625010, 0.761000, 1.069000, 1.546000, 2.210000, 3.449000, 4.786000", \
                        "1.225010, 1.361000, 1.669000, 2.146000, 2.810000, 4.049000, 5.386000");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.05, 0.15, 0.3, 0.6, 1, 1.5");
                    index_2("0.005, 0.05, 0.15, 0.3, 0.5, 0.85, 1.2");
                    values("0.020130, 0.120120, 0.348120, 0.705120, 1.209120, 2.168120, 3.225120", \
                        "0.027010, 0.127000, 0.355000, 0.712000, 1.216000, 2.175000, 3.232000", \
                        "0.061010, 0.161000, 0.389000, 0.746000, 1.250000, 2.209000, 3.266000", \
                        "0.157010, 0.257000, 0.485000, 0.842000, 1.346000, 2.305000, 3.362000", \
                        "0.511010, 0.611000, 0.839000, 1.196000, 1.700000, 2.659000, 3.716000", \
                        "1.319010, 1.419000, 1.647000, 2.004000, 2.508000, 3.467000, 4.524000", \
                        "2.869010, 2.969000, 3.197000, 3.554000, 4.058000, 5.017000, 6.074000");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("delay_7x7") {
                    index_1("0.01, 0.05, 0.15, 0.3, 0.6, 1, 1.5");
                    index_2("0.005, 0.05, 0.15, 0.3, 0.5, 0.85, 1.2");
                    values("0.008660, 0.051140, 0.157140, 0.346140, 0.654140, 1.347140, 2.236140", \
                        "0.010020, 0.052500, 0.158500, 0.347500, 0.655500, 1.348500, 2.237500", \
                        "0.019020, 0.061500, 0.167500, 0.356500, 0.664500, 1.357500, 2.246500", \
                        "0.047520, 0.090000, 0.196000, 0.385000, 0.693000, 1.386000, 2.275000", \
                        "0.158520, 0.201000, 0.307000, 0.496000, 0.804000, 1.497000, 2.386000", \
                        "0.418520, 0.461000, 0.567000, 0.756000, 1.064000, 1.757000, 2.646000", \
                        "0.923520, 0.966000, 1.072000, 1.261000, 1.569000, 2.262000, 3.151000");
                }
                fall_power ("delay_7x7") {
                    index_1("0.01, 0.05, 0.15, 0.3, 0.6, 1, 1.5");
                    index_2("0.005, 0.05, 0.15, 0.3, 0.5, 0.85, 1.2");
                    values("0.006290, 0.043280, 0.131280, 0.278280, 0.502280, 0.971280, 1.538280", \
                        "0.009010, 0.046000, 0.134000, 0.281000, 0.505000, 0.974000, 1.541000", \
                        "0.027010, 0.064000, 0.152000, 0.299000, 0.523000, 0.992000, 1.559000", \
                        "0.084010, 0.121000, 0.209000, 0.356000, 0.580000, 1.049000, 1.616000", \
                        "0.306010, 0.343000, 0.431000, 0.578000, 0.802000, 1.271000, 1.838000", \
                        "0.826010, 0.863000, 0.951000, 1.098000, 1.322000, 1.791000, 2.358000", \
                        "1.836010, 1.873000, 1.961000, 2.108000, 2.332000, 2.801000, 3.368000");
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
                    values("0.044110, 0.136540, 0.353540, 0.709040, 1.239040, 2.320540, 3.598040", \
                        "0.061270, 0.155500, 0.376500, 0.738000, 1.276000, 2.371500, 3.663000", \
                        "0.109770, 0.208500, 0.439500, 0.816000, 1.374000, 2.504500, 3.831000", \
                        "0.197520, 0.303000, 0.549000, 0.948000, 1.536000, 2.719000, 4.098000", \
                        "0.427020, 0.546000, 0.822000, 1.266000, 1.914000, 3.202000, 4.686000", \
                        "0.845020, 0.982000, 1.298000, 1.802000, 2.530000, 3.958000, 5.582000", \
                        "1.547520, 1.707000, 2.073000, 2.652000, 3.480000, 5.083000, 6.882000");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.05, 0.15, 0.3, 0.6, 1, 1.5");
                    index_2("0.005, 0.05, 0.15, 0.3, 0.5, 0.85, 1.2");
                    values("0.034140, 0.089580, 0.218580, 0.427080, 0.733080, 1.345580, 2.056080", \
                        "0.048260, 0.105500, 0.238500, 0.453000, 0.767000, 1.393500, 2.118000", \
                        "0.094760, 0.156500, 0.299500, 0.529000, 0.863000, 1.524500, 2.284000", \
                        "0.194510, 0.263000, 0.421000, 0.673000, 1.037000, 1.751000, 2.563000", \
                        "0.502010, 0.584000, 0.772000, 1.069000, 1.493000, 2.312000, 3.229000", \
                        "1.136010, 1.236000, 1.464000, 1.821000, 2.325000, 3.284000, 4.341000", \
                        "2.288510, 2.411000, 2.689000, 3.121000, 3.725000, 4.859000, 6.091000");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.05, 0.15, 0.3, 0.6, 1, 1.5");
                    index_2("0.005, 0.05, 0.15, 0.3, 0.5, 0.85, 1.2");
                    values("0.037050, 0.173040, 0.481040, 0.958040, 1.622040, 2.861040, 4.198040", \
                        "0.046010, 0.182000, 0.490000, 0.967000, 1.631000, 2.870000, 4.207000", \
                        "0.074010, 0.210000, 0.518000, 0.995000, 1.659000, 2.898000, 4.235000", \
                        "0.131010, 0.267000, 0.575000, 1.052000, 1.716000, 2.955000, 4.292000", \
                        "0.299010, 0.435000, 0.743000, 1.220000, 1.884000, 3.123000, 4.460000", \
                        "0.635010, 0.771000, 1.079000, 1.556000, 2.220000, 3.459000, 4.796000", \
                        "1.235010, 1.371000, 1.679000, 2.156000, 2.820000, 4.059000, 5.396000");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.05, 0.15, 0.3, 0.6, 1, 1.5");
                    index_2("0.005, 0.05, 0.15, 0.3, 0.5, 0.85, 1.2");
                    values("0.030130, 0.130120, 0.358120, 0.715120, 1.219120, 2.178120, 3.235120", \
                        "0.037010, 0.137000, 0.365000, 0.722000, 1.226000, 2.185000, 3.242000", \
                        "0.071010, 0.171000, 0.399000, 0.756000, 1.260000, 2.219000, 3.276000", \
                        "0.167010, 0.267000, 0.495000, 0.852000, 1.356000, 2.315000, 3.372000", \
                        "0.521010, 0.621000, 0.849000, 1.206000, 1.710000, 2.669000, 3.726000", \
                        "1.329010, 1.429000, 1.657000, 2.014000, 2.518000, 3.477000, 4.534000", \
                        "2.879010, 2.979000, 3.207000, 3.564000, 4.068000, 5.027000, 6.084000");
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
                    values("0.054110, 0.146540, 0.363540, 0.719040, 1.249040, 2.330540, 3.608040", \
                        "0.071270, 0.165500, 0.386500, 0.748000, 1.286000, 2.381500, 3.673000", \
                        "0.119770, 0.218500, 0.449500, 0.826000, 1.384000, 2.514500, 3.841000", \
                        "0.207520, 0.313000, 0.559000, 0.958000, 1.546000, 2.729000, 4.108000", \
                        "0.437020, 0.556000, 0.832000, 1.276000, 1.924000, 3.212000, 4.696000", \
                        "0.855020, 0.992000, 1.308000, 1.812000, 2.540000, 3.968000, 5.592000", \
                        "1.557520, 1.717000, 2.083000, 2.662000, 3.490000, 5.093000, 6.892000");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.05, 0.15, 0.3, 0.6, 1, 1.5");
                    index_2("0.005, 0.05, 0.15, 0.3, 0.5, 0.85, 1.2");
                    values("0.044140, 0.099580, 0.228580, 0.437080, 0.743080, 1.355580, 2.066080", \
                        "0.058260, 0.115500, 0.248500, 0.463000, 0.777000, 1.403500, 2.128000", \
                        "0.104760, 0.166500, 0.309500, 0.539000, 0.873000, 1.534500, 2.294000", \
                        "0.204510, 0.273000, 0.431000, 0.683000, 1.047000, 1.761000, 2.573000", \
                        "0.512010, 0.594000, 0.782000, 1.079000, 1.503000, 2.322000, 3.239000", \
                        "1.146010, 1.246000, 1.474000, 1.831000, 2.335000, 3.294000, 4.351000", \
                        "2.298510, 2.421000, 2.699000, 3.131000, 3.735000, 4.869000, 6.101000");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.05, 0.15, 0.3, 0.6, 1, 1.5");
                    index_2("0.005, 0.05, 0.15, 0.3, 0.5, 0.85, 1.2");
                    values("0.047050, 0.183040, 0.491040, 0.968040, 1.632040, 2.871040, 4.208040", \
                        "0.056010, 0.192000, 0.500000, 0.977000, 1.641000, 2.880000, 4.217000", \
                        "0.084010, 0.220000, 0.528000, 1.005000, 1.669000, 2.908000, 4.245000", \
                        "0.141010, 0.277000, 0.585000, 1.062000, 1.726000, 2.965000, 4.302000", \
                        "0.309010, 0.445000, 0.753000, 1.230000, 1.894000, 3.133000, 4.470000", \
                        "0.645010, 0.781000, 1.089000, 1.566000, 2.230000, 3.469000, 4.806000", \
                        "1.245010, 1.381000, 1.689000, 2.166000, 2.830000, 4.069000, 5.406000");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.05, 0.15, 0.3, 0.6, 1, 1.5");
                    index_2("0.005, 0.05, 0.15, 0.3, 0.5, 0.85, 1.2");
                    values("0.040130, 0.140120, 0.368120, 0.725120, 1.229120, 2.188120, 3.245120", \
                        "0.047010, 0.147000, 0.375000, 0.732000, 1.236000, 2.195000, 3.252000", \
                        "0.081010, 0.181000, 0.409000, 0.766000, 1.270000, 2.229000, 3.286000", \
                        "0.177010, 0.277000, 0.505000, 0.862000, 1.366000, 2.325000, 3.382000", \
                        "0.531010, 0.631000, 0.859000, 1.216000, 1.720000, 2.679000, 3.736000", \
                        "1.339010, 1.439000, 1.667000, 2.024000, 2.528000, 3.487000, 4.544000", \
                        "2.889010, 2.989000, 3.217000, 3.574000, 4.078000, 5.037000, 6.094000");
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
                    values("0.064110, 0.156540, 0.373540, 0.729040, 1.259040, 2.340540, 3.618040", \
                        "0.081270, 0.175500, 0.396500, 0.758000, 1.296000, 2.391500, 3.683000", \
                        "0.129770, 0.228500, 0.459500, 0.836000, 1.394000, 2.524500, 3.851000", \
                        "0.217520, 0.323000, 0.569000, 0.968000, 1.556000, 2.739000, 4.118000", \
                        "0.447020, 0.566000, 0.842000, 1.286000, 1.934000, 3.222000, 4.706000", \
                        "0.865020, 1.002000, 1.318000, 1.822000, 2.550000, 3.978000, 5.602000", \
                        "1.567520, 1.727000, 2.093000, 2.672000, 3.500000, 5.103000, 6.902000");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.05, 0.15, 0.3, 0.6, 1, 1.5");
                    index_2("0.005, 0.05, 0.15, 0.3, 0.5, 0.85, 1.2");
                    values("0.054140, 0.109580, 0.238580, 0.447080, 0.753080, 1.365580, 2.076080", \
                        "0.068260, 0.125500, 0.258500, 0.473000, 0.787000, 1.413500, 2.138000", \
                        "0.114760, 0.176500, 0.319500, 0.549000, 0.883000, 1.544500, 2.304000", \
                        "0.214510, 0.283000, 0.441000, 0.693000, 1.057000, 1.771000, 2.583000", \
                        "0.522010, 0.604000, 0.792000, 1.089000, 1.513000, 2.332000, 3.249000", \
                        "1.156010, 1.256000, 1.484000, 1.841000, 2.345000, 3.304000, 4.361000", \
                        "2.308510, 2.431000, 2.709000, 3.141000, 3.745000, 4.879000, 6.111000");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.05, 0.15, 0.3, 0.6, 1, 1.5");
                    index_2("0.005, 0.05, 0.15, 0.3, 0.5, 0.85, 1.2");
                    values("0.057050, 0.193040, 0.501040, 0.978040, 1.642040, 2.881040, 4.218040", \
                        "0.066010, 0.202000, 0.510000, 0.987000, 1.651000, 2.890000, 4.227000", \
                        "0.094010, 0.230000, 0.538000, 1.015000, 1.679000, 2.918000, 4.255000", \
                        "0.151010, 0.287000, 0.595000, 1.072000, 1.736000, 2.975000, 4.312000", \
                        "0.319010, 0.455000, 0.763000, 1.240000, 1.904000, 3.143000, 4.480000", \
                        "0.655010, 0.791000, 1.099000, 1.576000, 2.240000, 3.479000, 4.816000", \
                        "1.255010, 1.391000, 1.699000, 2.176000, 2.840000, 4.079000, 5.416000");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.05, 0.15, 0.3, 0.6, 1, 1.5");
                    index_2("0.005, 0.05, 0.15, 0.3, 0.5, 0.85, 1.2");
                    values("0.050130, 0.150120, 0.378120, 0.735120, 1.239120, 2.198120, 3.255120", \
                        "0.057010, 0.157000, 0.385000, 0.742000, 1.246000, 2.205000, 3.262000", \
                        "0.091010, 0.191000, 0.419000, 0.776000, 1.280000, 2.239000, 3.296000", \
                        "0.187010, 0.287000, 0.515000, 0.872000, 1.376000, 2.335000, 3.392000", \
                        "0.541010, 0.641000, 0.869000, 1.226000, 1.730000, 2.689000, 3.746000", \
                        "1.349010, 1.449000, 1.677000, 2.034000, 2.538000, 3.497000, 4.554000", \
                        "2.899010, 2.999000, 3.227000, 3.584000, 4.088000, 5.047000, 6.104000");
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
                    values("0.074110, 0.166540, 0.383540, 0.739040, 1.269040, 2.350540, 3.628040", \
                        "0.091270, 0.185500, 0.406500, 0.768000, 1.306000, 2.401500, 3.693000", \
                        "0.139770, 0.238500, 0.469500, 0.846000, 1.404000, 2.534500, 3.861000", \
                        "0.227520, 0.333000, 0.579000, 0.978000, 1.566000, 2.749000, 4.128000", \
                        "0.457020, 0.576000, 0.852000, 1.296000, 1.944000, 3.232000, 4.716000", \
                        "0.875020, 1.012000, 1.328000, 1.832000, 2.560000, 3.988000, 5.612000", \
                        "1.577520, 1.737000, 2.103000, 2.682000, 3.510000, 5.113000, 6.912000");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.05, 0.15, 0.3, 0.6, 1, 1.5");
                    index_2("0.005, 0.05, 0.15, 0.3, 0.5, 0.85, 1.2");
                    values("0.064140, 0.119580, 0.248580, 0.457080, 0.763080, 1.375580, 2.086080", \
                        "0.078260, 0.135500, 0.268500, 0.483000, 0.797000, 1.423500, 2.148000", \
                        "0.124760, 0.186500, 0.329500, 0.559000, 0.893000, 1.554500, 2.314000", \
                        "0.224510, 0.293000, 0.451000, 0.703000, 1.067000, 1.781000, 2.593000", \
                        "0.532010, 0.614000, 0.802000, 1.099000, 1.523000, 2.342000, 3.259000", \
                        "1.166010, 1.266000, 1.494000, 1.851000, 2.355000, 3.314000, 4.371000", \
                        "2.318510, 2.441000, 2.719000, 3.151000, 3.755000, 4.889000, 6.121000");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.05, 0.15, 0.3, 0.6, 1, 1.5");
                    index_2("0.005, 0.05, 0.15, 0.3, 0.5, 0.85, 1.2");
                    values("0.067050, 0.203040, 0.511040, 0.988040, 1.652040, 2.891040, 4.228040", \
                        "0.076010, 0.212000, 0.520000, 0.997000, 1.661000, 2.900000, 4.237000", \
                        "0.104010, 0.240000, 0.548000, 1.025000, 1.689000, 2.928000, 4.265000", \
                        "0.161010, 0.297000, 0.605000, 1.082000, 1.746000, 2.985000, 4.322000", \
                        "0.329010, 0.465000, 0.773000, 1.250000, 1.914000, 3.153000, 4.490000", \
                        "0.665010, 0.801000, 1.109000, 1.586000, 2.250000, 3.489000, 4.826000", \
                        "1.265010, 1.401000, 1.709000, 2.186000, 2.850000, 4.089000, 5.426000");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.05, 0.15, 0.3, 0.6, 1, 1.5");
                    index_2("0.005, 0.05, 0.15, 0.3, 0.5, 0.85, 1.2");
                    values("0.060130, 0.160120, 0.388120, 0.745120, 1.249120, 2.208120, 3.265120", \
                        "0.067010, 0.167000, 0.395000, 0.752000, 1.256000, 2.215000, 3.272000", \
                        "0.101010, 0.201000, 0.429000, 0.786000, 1.290000, 2.249000, 3.306000", \
                        "0.197010, 0.297000, 0.525000, 0.882000, 1.386000, 2.345000, 3.402000", \
                        "0.551010, 0.651000, 0.879000, 1.236000, 1.740000, 2.699000, 3.756000", \
                        "1.359010, 1.459000, 1.687000, 2.044000, 2.548000, 3.507000, 4.564000", \
                        "2.909010, 3.009000, 3.237000, 3.594000, 4.098000, 5.057000, 6.114000");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "!B";
                rise_power ("delay_7x7") {
                    index_1("0.01, 0.05, 0.15, 0.3, 0.6, 1, 1.5");
                    index_2("0.005, 0.05, 0.15, 0.3, 0.5, 0.85, 1.2");
                    values("0.009660, 0.052140, 0.158140, 0.347140, 0.655140, 1.348140, 2.237140", \
                        "0.011020, 0.053500, 0.159500, 0.348500, 0.656500, 1.349500, 2.238500", \
                        "0.020020, 0.062500, 0.168500, 0.357500, 0.665500, 1.358500, 2.247500", \
                        "0.048520, 0.091000, 0.197000, 0.386000, 0.694000, 1.387000, 2.276000", \
                        "0.159520, 0.202000, 0.308000, 0.497000, 0.805000, 1.498000, 2.387000", \
                        "0.419520, 0.462000, 0.568000, 0.757000, 1.065000, 1.758000, 2.647000", \
                        "0.924520, 0.967000, 1.073000, 1.262000, 1.570000, 2.263000, 3.152000");
                }
                fall_power ("delay_7x7") {
                    index_1("0.01, 0.05, 0.15, 0.3, 0.6, 1, 1.5");
                    index_2("0.005, 0.05, 0.15, 0.3, 0.5, 0.85, 1.2");
                    values("0.007290, 0.044280, 0.132280, 0.279280, 0.503280, 0.972280, 1.539280", \
                        "0.010010, 0.047000, 0.135000, 0.282000, 0.506000, 0.975000, 1.542000", \
                        "0.028010, 0.065000, 0.153000, 0.300000, 0.524000, 0.993000, 1.560000", \
                        "0.085010, 0.122000, 0.210000, 0.357000, 0.581000, 1.050000, 1.617000", \
                        "0.307010, 0.344000, 0.432000, 0.579000, 0.803000, 1.272000, 1.839000", \
                        "0.827010, 0.864000, 0.952000, 1.099000, 1.323000, 1.792000, 2.359000", \
                        "1.837010, 1.874000, 1.962000, 2.109000, 2.333000, 2.802000, 3.369000");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "B";
                rise_power ("delay_7x7") {
                    index_1("0.01, 0.05, 0.15, 0.3, 0.6, 1, 1.5");
                    index_2("0.005, 0.05, 0.15, 0.3, 0.5, 0.85, 1.2");
                    values("0.010660, 0.053140, 0.159140, 0.348140, 0.656140, 1.349140, 2.238140", \
                        "0.012020, 0.054500, 0.160500, 0.349500, 0.657500, 1.350500, 2.239500", \
                        "0.021020, 0.063500, 0.169500, 0.358500, 0.666500, 1.359500, 2.248500", \
                        "0.049520, 0.092000, 0.198000, 0.387000, 0.695000, 1.388000, 2.277000", \
                        "0.160520, 0.203000, 0.309000, 0.498000, 0.806000, 1.499000, 2.388000", \
                        "0.420520, 0.463000, 0.569000, 0.758000, 1.066000, 1.759000, 2.648000", \
                        "0.925520, 0.968000, 1.074000, 1.263000, 1.571000, 2.264000, 3.153000");
                }
                fall_power ("delay_7x7") {
                    index_1("0.01, 0.05, 0.15, 0.3, 0.6, 1, 1.5");
                    index_2("0.005, 0.05, 0.15, 0.3, 0.5, 0.85, 1.2");
                    values("0.008290, 0.045280, 0.133280, 0.280280, 0.504280, 0.973280, 1.540280", \
                        "0.011010, 0.048000, 0.136000, 0.283000, 0.507000, 0.976000, 1.543000", \
                        "0.029010, 0.066000, 0.154000, 0.301000, 0.525000, 0.994000, 1.561000", \
                        "0.086010, 0.123000, 0.211000, 0.358000, 0.582000, 1.051000, 1.618000", \
                        "0.308010, 0.345000, 0.433000, 0.580000, 0.804000, 1.273000, 1.840000", \
                        "0.828010, 0.865000, 0.953000, 1.100000, 1.324000, 1.793000, 2.360000", \
                        "1.838010, 1.875000, 1.963000, 2.110000, 2.334000, 2.803000, 3.370000");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "!A";
                rise_power ("delay_7x7") {
                    index_1("0.01, 0.05, 0.15, 0.3, 0.6, 1, 1.5");
                    index_2("0.005, 0.05, 0.15, 0.3, 0.5, 0.85, 1.2");
                    values("0.011660, 0.054140, 0.160140, 0.349140, 0.657140, 1.350140, 2.239140", \
                        "0.013020, 0.055500, 0.161500, 0.350500, 0.658500, 1.351500, 2.240500", \
                        "0.022020, 0.064500, 0.170500, 0.359500, 0.667500, 1.360500, 2.249500", \
                        "0.050520, 0.093000, 0.199000, 0.388000, 0.696000, 1.389000, 2.278000", \
                        "0.161520, 0.204000, 0.310000, 0.499000, 0.807000, 1.500000, 2.389000", \
                        "0.421520, 0.464000, 0.570000, 0.759000, 1.067000, 1.760000, 2.649000", \
                        "0.926520, 0.969000, 1.075000, 1.264000, 1.572000, 2.265000, 3.154000");
                }
                fall_power ("delay_7x7") {
                    index_1("0.01, 0.05, 0.15, 0.3, 0.6, 1, 1.5");
                    index_2("0.005, 0.05, 0.15, 0.3, 0.5, 0.85, 1.2");
                    values("0.009290, 0.046280, 0.134280, 0.281280, 0.505280, 0.974280, 1.541280", \
                        "0.012010, 0.049000, 0.137000, 0.284000, 0.508000, 0.977000, 1.544000", \
                        "0.030010, 0.067000, 0.155000, 0.302000, 0.526000, 0.995000, 1.562000", \
                        "0.087010, 0.124000, 0.212000, 0.359000, 0.583000, 1.052000, 1.619000", \
                        "0.309010, 0.346000, 0.434000, 0.581000, 0.805000, 1.274000, 1.841000", \
                        "0.829010, 0.866000, 0.954000, 1.101000, 1.325000, 1.794000, 2.361000", \
                        "1.839010, 1.876000, 1.964000, 2.111000, 2.335000, 2.804000, 3.371000");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "A";
                rise_power ("delay_7x7") {
                    index_1("0.01, 0.05, 0.15, 0.3, 0.6, 1, 1.5");
                    index_2("0.005, 0.05, 0.15, 0.3, 0.5, 0.85, 1.2");
                    values("0.012660, 0.055140, 0.161140, 0.350140, 0.658140, 1.351140, 2.240140", \
                        "0.014020, 0.056500, 0.162500, 0.351500, 0.659500, 1.352500, 2.241500", \
                        "0.023020, 0.065500, 0.171500, 0.360500, 0.668500, 1.361500, 2.250500", \
                        "0.051520, 0.094000, 0.200000, 0.389000, 0.697000, 1.390000, 2.279000", \
                        "0.162520, 0.205000, 0.311000, 0.500000, 0.808000, 1.501000, 2.390000", \
                        "0.422520, 0.465000, 0.571000, 0.760000, 1.068000, 1.761000, 2.650000", \
                        "0.927520, 0.970000, 1.076000, 1.265000, 1.573000, 2.266000, 3.155000");
                }
                fall_power ("delay_7x7") {
                    index_1("0.01, 0.05, 0.15, 0.3, 0.6, 1, 1.5");
                    index_2("0.005, 0.05, 0.15, 0.3, 0.5, 0.85, 1.2");
                    values("0.010290, 0.047280, 0.135280, 0.282280, 0.506280, 0.975280, 1.542280", \
                        "0.013010, 0.050000, 0.138000, 0.285000, 0.509000, 0.978000, 1.545000", \
                        "0.031010, 0.068000, 0.156000, 0.303000, 0.527000, 0.996000, 1.563000", \
                        "0.088010, 0.125000, 0.213000, 0.360000, 0.584000, 1.053000, 1.620000", \
                        "0.310010, 0.347000, 0.435000, 0.582000, 0.806000, 1.275000, 1.842000", \
                        "0.830010, 0.867000, 0.955000, 1.102000, 1.326000, 1.795000, 2.362000", \
                        "1.840010, 1.877000, 1.965000, 2.112000, 2.336000, 2.805000, 3.372000");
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
                    values("0.113030, 0.163242, 0.223662, 0.304502, 0.508002, 0.713502, 1.025502", \
                        "0.125177, 0.175890, 0.236910, 0.318550, 0.524050, 0.731550, 1.046550", \
                        "0.155828, 0.207790, 0.270310, 0.353950, 0.564450, 0.776950, 1.099450", \
                        "0.202552, 0.256390, 0.321160, 0.407800, 0.625800, 0.845800, 1.179550", \
                        "0.298703, 0.356290, 0.425560, 0.518200, 0.751200, 0.986200, 1.342450", \
                        "0.432503, 0.495090, 0.570360, 0.671000, 0.924000, 1.179000, 1.565250", \
                        "0.608753, 0.677590, 0.760360, 0.871000, 1.149000, 1.429000, 1.852750");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.05, 0.15, 0.3, 0.6, 1, 1.5");
                    index_2("0.005, 0.03, 0.06, 0.1, 0.2, 0.3, 0.45");
                    values("0.042026, 0.117301, 0.207961, 0.329401, 0.635801, 0.946201, 1.419301", \
                        "0.050130, 0.125805, 0.216945, 0.339025, 0.647025, 0.959025, 1.434525", \
                        "0.070530, 0.147205, 0.239545, 0.363225, 0.675225, 0.991225, 1.472725", \
                        "0.101505, 0.179680, 0.273820, 0.399900, 0.717900, 1.039900, 1.530400", \
                        "0.164805, 0.245980, 0.343720, 0.474600, 0.804600, 1.138600, 1.647100", \
                        "0.252005, 0.337180, 0.439720, 0.577000, 0.923000, 1.273000, 1.805500", \
                        "0.365505, 0.455680, 0.564220, 0.709500, 1.075500, 1.445500, 2.008000");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "B";
                rise_power ("delay_7x7") {
                    index_1("0.01, 0.05, 0.15, 0.3, 0.6, 1, 1.5");
                    index_2("0.005, 0.03, 0.06, 0.1, 0.2, 0.3, 0.45");
                    values("0.030200, 0.030703, 0.031309, 0.032123, 0.034186, 0.036289, 0.039519", \
                        "0.030603, 0.031109, 0.031719, 0.032538, 0.034613, 0.036728, 0.039975", \
                        "0.031625, 0.032138, 0.032757, 0.033588, 0.035693, 0.037838, 0.041130", \
                        "0.033195, 0.033719, 0.034351, 0.035200, 0.037350, 0.039540, 0.042900", \
                        "0.036469, 0.037016, 0.037675, 0.038560, 0.040800, 0.043080, 0.046575", \
                        "0.041115, 0.041692, 0.042387, 0.043320, 0.045680, 0.048080, 0.051755", \
                        "0.047373, 0.047987, 0.048727, 0.049720, 0.052230, 0.054780, 0.058680");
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
                    values("0.123530, 0.176242, 0.239662, 0.324502, 0.538002, 0.753502, 1.080502", \
                        "0.135677, 0.188890, 0.252910, 0.338550, 0.554050, 0.771550, 1.101550", \
                        "0.166327, 0.220790, 0.286310, 0.373950, 0.594450, 0.816950, 1.154450", \
                        "0.213053, 0.269390, 0.337160, 0.427800, 0.655800, 0.885800, 1.234550", \
                        "0.309202, 0.369290, 0.441560, 0.538200, 0.781200, 1.026200, 1.397450", \
                        "0.443003, 0.508090, 0.586360, 0.691000, 0.954000, 1.219000, 1.620250", \
                        "0.619252, 0.690590, 0.776360, 0.891000, 1.179000, 1.469000, 1.907750");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.05, 0.15, 0.3, 0.6, 1, 1.5");
                    index_2("0.005, 0.03, 0.06, 0.1, 0.2, 0.3, 0.45");
                    values("0.045026, 0.122801, 0.216461, 0.341901, 0.658301, 0.978701, 1.466801", \
                        "0.053130, 0.131305, 0.225445, 0.351525, 0.669525, 0.991525, 1.482025", \
                        "0.073530, 0.152705, 0.248045, 0.375725, 0.697725, 1.023725, 1.520225", \
                        "0.104505, 0.185180, 0.282320, 0.412400, 0.740400, 1.072400, 1.577900", \
                        "0.167805, 0.251480, 0.352220, 0.487100, 0.827100, 1.171100, 1.694600", \
                        "0.255005, 0.342680, 0.448220, 0.589500, 0.945500, 1.305500, 1.853000", \
                        "0.368505, 0.461180, 0.572720, 0.722000, 1.098000, 1.478000, 2.055500");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "!B";
                fall_power ("delay_7x7") {
                    index_1("0.01, 0.05, 0.15, 0.3, 0.6, 1, 1.5");
                    index_2("0.005, 0.03, 0.06, 0.1, 0.2, 0.3, 0.45");
                    values("0.031200, 0.031703, 0.032309, 0.033123, 0.035186, 0.037289, 0.040519", \
                        "0.031603, 0.032109, 0.032719, 0.033538, 0.035613, 0.037728, 0.040975", \
                        "0.032625, 0.033138, 0.033757, 0.034588, 0.036693, 0.038838, 0.042130", \
                        "0.034195, 0.034719, 0.035351, 0.036200, 0.038350, 0.040540, 0.043900", \
                        "0.037469, 0.038016, 0.038675, 0.039560, 0.041800, 0.044080, 0.047575", \
                        "0.042115, 0.042692, 0.043387, 0.044320, 0.046680, 0.049080, 0.052755", \
                        "0.048373, 0.048987, 0.049727, 0.050720, 0.053230, 0.055780, 0.059680");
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
                    values("0.134029, 0.189242, 0.255662, 0.344502, 0.568002, 0.793502, 1.135502", \
                        "0.146177, 0.201890, 0.268910, 0.358550, 0.584050, 0.811550, 1.156550", \
                        "0.176827, 0.233790, 0.302310, 0.393950, 0.624450, 0.856950, 1.209450", \
                        "0.223553, 0.282390, 0.353160, 0.447800, 0.685800, 0.925800, 1.289550", \
                        "0.319703, 0.382290, 0.457560, 0.558200, 0.811200, 1.066200, 1.452450", \
                        "0.453503, 0.521090, 0.602360, 0.711000, 0.984000, 1.259000, 1.675250", \
                        "0.629753, 0.703590, 0.792360, 0.911000, 1.209000, 1.509000, 1.962750");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.05, 0.15, 0.3, 0.6, 1, 1.5");
                    index_2("0.005, 0.03, 0.06, 0.1, 0.2, 0.3, 0.45");
                    values("0.048026, 0.128301, 0.224961, 0.354401, 0.680801, 1.011201, 1.514301", \
                        "0.056130, 0.136805, 0.233945, 0.364025, 0.692025, 1.024025, 1.529525", \
                        "0.076530, 0.158205, 0.256545, 0.388225, 0.720225, 1.056225, 1.567725", \
                        "0.107505, 0.190680, 0.290820, 0.424900, 0.762900, 1.104900, 1.625400", \
                        "0.170805, 0.256980, 0.360720, 0.499600, 0.849600, 1.203600, 1.742100", \
                        "0.258005, 0.348180, 0.456720, 0.602000, 0.968000, 1.338000, 1.900500", \
                        "0.371505, 0.466680, 0.581220, 0.734500, 1.120500, 1.510500, 2.103000");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "A";
                rise_power ("delay_7x7") {
                    index_1("0.01, 0.05, 0.15, 0.3, 0.6, 1, 1.5");
                    index_2("0.005, 0.03, 0.06, 0.1, 0.2, 0.3, 0.45");
                    values("0.032200, 0.032703, 0.033309, 0.034123, 0.036186, 0.038289, 0.041519", \
                        "0.032603, 0.033109, 0.033719, 0.034538, 0.036613, 0.038728, 0.041975", \
                        "0.033625, 0.034138, 0.034757, 0.035588, 0.037693, 0.039838, 0.043130", \
                        "0.035195, 0.035719, 0.036351, 0.037200, 0.039350, 0.041540, 0.044900", \
                        "0.038469, 0.039016, 0.039675, 0.040560, 0.042800, 0.045080, 0.048575", \
                        "0.043115, 0.043692, 0.044387, 0.045320, 0.047680, 0.050080, 0.053755", \
                        "0.049373, 0.049987, 0.050727, 0.051720, 0.054230, 0.056780, 0.060680");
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
                    values("0.144530, 0.202242, 0.271662, 0.364502, 0.598002, 0.833502, 1.190502", \
                        "0.156677, 0.214890, 0.284910, 0.378550, 0.614050, 0.851550, 1.211550", \
                        "0.187327, 0.246790, 0.318310, 0.413950, 0.654450, 0.896950, 1.264450", \
                        "0.234052, 0.295390, 0.369160, 0.467800, 0.715800, 0.965800, 1.344550", \
                        "0.330203, 0.395290, 0.473560, 0.578200, 0.841200, 1.106200, 1.507450", \
                        "0.464003, 0.534090, 0.618360, 0.731000, 1.014000, 1.299000, 1.730250", \
                        "0.640253, 0.716590, 0.808360, 0.931000, 1.239000, 1.549000, 2.017750");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.05, 0.15, 0.3, 0.6, 1, 1.5");
                    index_2("0.005, 0.03, 0.06, 0.1, 0.2, 0.3, 0.45");
                    values("0.051026, 0.133801, 0.233461, 0.366901, 0.703301, 1.043701, 1.561801", \
                        "0.059130, 0.142305, 0.242445, 0.376525, 0.714525, 1.056525, 1.577025", \
                        "0.079530, 0.163705, 0.265045, 0.400725, 0.742725, 1.088725, 1.615225", \
                        "0.110505, 0.196180, 0.299320, 0.437400, 0.785400, 1.137400, 1.672900", \
                        "0.173805, 0.262480, 0.369220, 0.512100, 0.872100, 1.236100, 1.789600", \
                        "0.261005, 0.353680, 0.465220, 0.614500, 0.990500, 1.370500, 1.948000", \
                        "0.374505, 0.472180, 0.589720, 0.747000, 1.143000, 1.543000, 2.150500");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "!A";
                fall_power ("delay_7x7") {
                    index_1("0.01, 0.05, 0.15, 0.3, 0.6, 1, 1.5");
                    index_2("0.005, 0.03, 0.06, 0.1, 0.2, 0.3, 0.45");
                    values("0.033200, 0.033703, 0.034309, 0.035123, 0.037186, 0.039289, 0.042519", \
                        "0.033603, 0.034109, 0.034719, 0.035538, 0.037613, 0.039728, 0.042975", \
                        "0.034625, 0.035138, 0.035757, 0.036588, 0.038693, 0.040838, 0.044130", \
                        "0.036195, 0.036719, 0.037351, 0.038200, 0.040350, 0.042540, 0.045900", \
                        "0.039469, 0.040016, 0.040675, 0.041560, 0.043800, 0.046080, 0.049575", \
                        "0.044115, 0.044692, 0.045387, 0.046320, 0.048680, 0.051080, 0.054755", \
                        "0.050373, 0.050987, 0.051727, 0.052720, 0.055230, 0.057780, 0.061680");
                }
            }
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
