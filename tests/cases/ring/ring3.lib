library ("ring3") {
    technology ("cmos");
    delay_model : "table_lookup";
    bus_naming_style : "%s[%d]";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1.0, "pf");
    revision : 1.0;
    default_cell_leakage_power : 0.0;
    default_fanout_load : 1.0;
    default_inout_pin_cap : 0.0;
    default_input_pin_cap : 0.0;
    default_max_transition : 1.5;
    default_output_pin_cap : 0.0;
    default_operating_conditions : "tt_125C_1v80";
    input_threshold_pct_fall : 50.0;
    input_threshold_pct_rise : 50.0;
    nom_process : 1.0;
    nom_temperature : 125.0;
    nom_voltage : 1.8;
    output_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    slew_derate_from_library : 1.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_upper_threshold_pct_fall : 80.0;
    slew_upper_threshold_pct_rise : 80.0;
    operating_conditions ("tt_125C_1v80") {
        voltage : 1.8;
        process : 1.0;
        temperature : 125.0;
        tree_type : "balanced_tree";
    }
    lu_table_template ("del_1_2_2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2");
        index_2 ("1, 2");
    }
    cell ("ring3_inv") {
        area : 3.7536;
        pin ("A") {
            direction : "input";
            capacitance : 0.0038;
            rise_capacitance : 0.004;
            fall_capacitance : 0.0036;
            max_transition : 1.5;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_fall ("del_1_2_2") {
                    index_1 ("0.05, 0.5");
                    index_2 ("0.001, 0.011");
                    values ("0.012, 0.025", \
                        "0.035, 0.050");
                }
                cell_rise ("del_1_2_2") {
                    index_1 ("0.05, 0.5");
                    index_2 ("0.001, 0.011");
                    values ("0.015, 0.030", \
                        "0.040, 0.060");
                }
                fall_transition ("del_1_2_2") {
                    index_1 ("0.05, 0.5");
                    index_2 ("0.001, 0.011");
                    values ("0.060, 0.090", \
                        "0.080, 0.120");
                }
                rise_transition ("del_1_2_2") {
                    index_1 ("0.05, 0.5");
                    index_2 ("0.001, 0.011");
                    values ("0.080, 0.110", \
                        "0.100, 0.140");
                }
            }
        }
    }
    cell ("ring3_nor2") {
        area : 3.7536;
        pin ("A") {
            direction : "input";
            capacitance : 0.0024;
            rise_capacitance : 0.0024;
            fall_capacitance : 0.0024;
            max_transition : 1.5;
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0023;
            rise_capacitance : 0.0025;
            fall_capacitance : 0.0021;
            max_transition : 1.5;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A&!B)";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_fall ("del_1_2_2") {
                    index_1 ("0.05, 0.5");
                    index_2 ("0.001, 0.011");
                    values ("0.025, 0.055", \
                        "0.050, 0.090");
                }
                cell_rise ("del_1_2_2") {
                    index_1 ("0.05, 0.5");
                    index_2 ("0.001, 0.011");
                    values ("0.035, 0.095", \
                        "0.065, 0.135");
                }
                fall_transition ("del_1_2_2") {
                    index_1 ("0.05, 0.5");
                    index_2 ("0.001, 0.011");
                    values ("0.065, 0.125", \
                        "0.095, 0.155");
                }
                rise_transition ("del_1_2_2") {
                    index_1 ("0.05, 0.5");
                    index_2 ("0.001, 0.011");
                    values ("0.085, 0.205", \
                        "0.115, 0.235");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_fall ("del_1_2_2") {
                    index_1 ("0.05, 0.5");
                    index_2 ("0.001, 0.011");
                    values ("0.020, 0.050", \
                        "0.045, 0.085");
                }
                cell_rise ("del_1_2_2") {
                    index_1 ("0.05, 0.5");
                    index_2 ("0.001, 0.011");
                    values ("0.030, 0.090", \
                        "0.060, 0.130");
                }
                fall_transition ("del_1_2_2") {
                    index_1 ("0.05, 0.5");
                    index_2 ("0.001, 0.011");
                    values ("0.060, 0.120", \
                        "0.090, 0.150");
                }
                rise_transition ("del_1_2_2") {
                    index_1 ("0.05, 0.5");
                    index_2 ("0.001, 0.011");
                    values ("0.080, 0.200", \
                        "0.110, 0.230");
                }
            }
        }
    }
}
