/* small.lib   hand-written Liberty for the table reader's tests */
library (small) {
    lu_table_template ("del_2_2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2");
        index_2("1, 2");
    }
    lu_table_template ("swapped_2_2") {
        variable_1 : "total_output_net_capacitance";
        variable_2 : "input_net_transition";
        index_1("1, 2");
        index_2("1, 2");
    }
    cell ("good_inv") {
        pin ("A") {
            direction : "input";
            internal_power () {
                capacitance : 0.0009;
            }
            capacitance : 0.0045;
            rise_capacitance : 0.0047;
        }
        pin ("Y") {
            timing () {
                cell_rise ("del_2_2") {
                    index_1("0.1, 0.3");
                    index_2("0.01, 0.05");
                    values("0.10, 0.30", \
                        "0.20, 0.60");
                }
                cell_fall ("del_2_2") {
                    index_1("0.1, 0.3");
                    index_2("0.01, 0.05");
                    values("0.05, 0.15", \
                        "0.09, 0.25");
                }
            }
        }
    }
    cell ("garbled_inv") {
        pin ("A") {
            capacitance : 0.00O45;
        }
        pin ("Y") {
            timing () {
                cell_rise ("del_2_2") {
                    index_1("0.1, 0.3");
                    index_2("0.01, 0.05");
                    values("0.10, 0.3O", \
                        "0.20, 0.60");
                }
            }
        }
    }
    cell ("short_inv") {
        pin ("Y") {
            timing () {
                cell_rise ("del_2_2") {
                    index_1("0.1, 0.3");
                    index_2("0.01, 0.05");
                    values("0.10, 0.30");
                }
            }
        }
    }
    cell ("swapped_inv") {
        pin ("Y") {
            timing () {
                cell_rise ("swapped_2_2") {
                    index_1("0.1, 0.3");
                    index_2("0.01, 0.05");
                    values("0.10, 0.30", \
                        "0.20, 0.60");
                }
            }
        }
    }
    cell ("two_arc_xor") {
        pin ("A") {
            capacitance : 0.0020;
        }
        pin ("X") {
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                cell_rise ("del_2_2") {
                    index_1("0.1, 0.3");
                    index_2("0.01, 0.05");
                    values("0.11, 0.31", \
                        "0.21, 0.61");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_rise ("del_2_2") {
                    index_1("0.1, 0.3");
                    index_2("0.01, 0.05");
                    values("0.12, 0.32", \
                        "0.22, 0.62");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                cell_rise ("del_2_2") {
                    index_1("0.1, 0.3");
                    index_2("0.01, 0.05");
                    values("0.13, 0.33", \
                        "0.23, 0.63");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                cell_rise ("del_2_2") {
                    index_1("0.1, 0.3");
                    index_2("0.01, 0.05");
                    values("0.14, 0.34", \
                        "0.24, 0.64");
                }
            }
        }
    }
}
