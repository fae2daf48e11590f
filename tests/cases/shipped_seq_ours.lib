/* Hand-made 'ours' library for tests/test_shipped_tables.py (not measured): hand-worked against
   tests/cases/shipped_seq_reference.lib at these index points (trans / related 0.1, 0.3 ns; load
   0.001, 0.003 pF; constrained 0.1, 0.3 ns; min_pulse_width at 0.05 ns, below the reference grid,
   and 0.3 ns). Delay tables: 1.1 x the reference (0.30 0.40 / 0.35 0.45 ns -> 0.33 0.44 / 0.385
   0.495; constant 200 ps -> 0.22; 50 ps -> 0.055). Setup: 1.1 x (rise 0.10 0.15 / 0.075 0.125,
   fall 0.30 0.40 / 0.20 0.30). Hold rise: reference -0.04 -0.12 / -0.01 -0.08, floor 0.1 x 0.2 =
   0.02, so ours = s + 10 % of max(|s|, 0.02): -0.036 -0.108 / -0.008 -0.072 (+10 %). Hold fall:
   reference -0.10 -0.20 / -0.01 -0.13, floor 0.03, ours = s - 10 % of max(|s|, 0.03): -0.11 -0.22 /
   -0.013 -0.143 (-10 %). min_pulse_width: reference rise 0.175 (extrapolated) and 0.30, fall 0.275
   and 0.40; ours 1.1 x: 0.1925 0.33 and 0.3025 0.44. The three_state_disable transitions are
   scalar 0 (skipped), as the writer puts them. */
library ("handmade_seq_ours") {
    technology ("cmos");
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1, pf);
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    nom_process : 1;
    nom_voltage : 1.8;
    nom_temperature : 25;
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8;
        process : 1;
        temperature : 25;
        tree_type : "balanced_tree";
    }
    default_operating_conditions : "tt_025C_1v80";
    lu_table_template (ours_2x2) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2");
        index_2 ("1, 2");
    }
    lu_table_template (ours_con_2x2) {
        variable_1 : related_pin_transition;
        variable_2 : constrained_pin_transition;
        index_1 ("1, 2");
        index_2 ("1, 2");
    }
    lu_table_template (ours_mpw_2) {
        variable_1 : related_pin_transition;
        index_1 ("1, 2");
    }
    cell ("handmade_tristate_1") {
        pin ("A") {
            direction : input;
            capacitance : 0.002;
        }
        pin ("TE_B") {
            direction : input;
            capacitance : 0.004;
        }
        pin ("Z") {
            direction : output;
            function : "A";
            three_state : "TE_B";
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise (ours_2x2) {
                    index_1 ("0.1, 0.3");
                    index_2 ("0.001, 0.003");
                    values ("0.33, 0.44", \
                        "0.385, 0.495");
                }
                rise_transition (ours_2x2) {
                    index_1 ("0.1, 0.3");
                    index_2 ("0.001, 0.003");
                    values ("0.33, 0.44", \
                        "0.385, 0.495");
                }
                cell_fall (ours_2x2) {
                    index_1 ("0.1, 0.3");
                    index_2 ("0.001, 0.003");
                    values ("0.33, 0.44", \
                        "0.385, 0.495");
                }
                fall_transition (ours_2x2) {
                    index_1 ("0.1, 0.3");
                    index_2 ("0.001, 0.003");
                    values ("0.33, 0.44", \
                        "0.385, 0.495");
                }
            }
            timing () {
                related_pin : "TE_B";
                timing_sense : negative_unate;
                timing_type : three_state_enable;
                cell_rise (ours_2x2) {
                    index_1 ("0.1, 0.3");
                    index_2 ("0.001, 0.003");
                    values ("0.22, 0.22", \
                        "0.22, 0.22");
                }
                rise_transition (ours_2x2) {
                    index_1 ("0.1, 0.3");
                    index_2 ("0.001, 0.003");
                    values ("0.22, 0.22", \
                        "0.22, 0.22");
                }
                cell_fall (ours_2x2) {
                    index_1 ("0.1, 0.3");
                    index_2 ("0.001, 0.003");
                    values ("0.22, 0.22", \
                        "0.22, 0.22");
                }
                fall_transition (ours_2x2) {
                    index_1 ("0.1, 0.3");
                    index_2 ("0.001, 0.003");
                    values ("0.22, 0.22", \
                        "0.22, 0.22");
                }
            }
            timing () {
                related_pin : "TE_B";
                timing_sense : positive_unate;
                timing_type : three_state_disable;
                cell_rise (ours_2x2) {
                    index_1 ("0.1, 0.3");
                    index_2 ("0.001, 0.003");
                    values ("0.055, 0.055", \
                        "0.055, 0.055");
                }
                cell_fall (ours_2x2) {
                    index_1 ("0.1, 0.3");
                    index_2 ("0.001, 0.003");
                    values ("0.055, 0.055", \
                        "0.055, 0.055");
                }
                rise_transition (scalar) {
                    values ("0");
                }
                fall_transition (scalar) {
                    values ("0");
                }
            }
        }
    }
    cell ("handmade_latch_1") {
        latch ("IQ", "IQ_N") {
            enable : "GATE";
            data_in : "D";
        }
        pin ("D") {
            direction : input;
            capacitance : 0.002;
            timing () {
                related_pin : "GATE";
                timing_type : setup_falling;
                rise_constraint (ours_con_2x2) {
                    index_1 ("0.1, 0.3");
                    index_2 ("0.1, 0.3");
                    values ("0.11, 0.165", \
                        "0.0825, 0.1375");
                }
                fall_constraint (ours_con_2x2) {
                    index_1 ("0.1, 0.3");
                    index_2 ("0.1, 0.3");
                    values ("0.33, 0.44", \
                        "0.22, 0.33");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_type : hold_falling;
                rise_constraint (ours_con_2x2) {
                    index_1 ("0.1, 0.3");
                    index_2 ("0.1, 0.3");
                    values ("-0.036, -0.108", \
                        "-0.008, -0.072");
                }
                fall_constraint (ours_con_2x2) {
                    index_1 ("0.1, 0.3");
                    index_2 ("0.1, 0.3");
                    values ("-0.11, -0.22", \
                        "-0.013, -0.143");
                }
            }
        }
        pin ("GATE") {
            direction : input;
            capacitance : 0.002;
            clock : true;
            timing () {
                related_pin : "GATE";
                timing_type : min_pulse_width;
                rise_constraint (ours_mpw_2) {
                    index_1 ("0.05, 0.3");
                    values ("0.1925, 0.33");
                }
            }
        }
        pin ("Q") {
            direction : output;
            function : "IQ";
            timing () {
                related_pin : "D";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise (ours_2x2) {
                    index_1 ("0.1, 0.3");
                    index_2 ("0.001, 0.003");
                    values ("0.33, 0.44", \
                        "0.385, 0.495");
                }
                rise_transition (ours_2x2) {
                    index_1 ("0.1, 0.3");
                    index_2 ("0.001, 0.003");
                    values ("0.33, 0.44", \
                        "0.385, 0.495");
                }
                cell_fall (ours_2x2) {
                    index_1 ("0.1, 0.3");
                    index_2 ("0.001, 0.003");
                    values ("0.33, 0.44", \
                        "0.385, 0.495");
                }
                fall_transition (ours_2x2) {
                    index_1 ("0.1, 0.3");
                    index_2 ("0.001, 0.003");
                    values ("0.33, 0.44", \
                        "0.385, 0.495");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_sense : non_unate;
                timing_type : rising_edge;
                cell_rise (ours_2x2) {
                    index_1 ("0.1, 0.3");
                    index_2 ("0.001, 0.003");
                    values ("0.22, 0.22", \
                        "0.22, 0.22");
                }
                rise_transition (ours_2x2) {
                    index_1 ("0.1, 0.3");
                    index_2 ("0.001, 0.003");
                    values ("0.22, 0.22", \
                        "0.22, 0.22");
                }
                cell_fall (ours_2x2) {
                    index_1 ("0.1, 0.3");
                    index_2 ("0.001, 0.003");
                    values ("0.22, 0.22", \
                        "0.22, 0.22");
                }
                fall_transition (ours_2x2) {
                    index_1 ("0.1, 0.3");
                    index_2 ("0.001, 0.003");
                    values ("0.22, 0.22", \
                        "0.22, 0.22");
                }
            }
        }
    }
    cell ("handmade_flop_1") {
        ff ("IQ", "IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
        }
        pin ("CLK") {
            direction : input;
            capacitance : 0.002;
            clock : true;
            timing () {
                related_pin : "CLK";
                timing_type : min_pulse_width;
                rise_constraint (ours_mpw_2) {
                    index_1 ("0.05, 0.3");
                    values ("0.1925, 0.33");
                }
                fall_constraint (ours_mpw_2) {
                    index_1 ("0.05, 0.3");
                    values ("0.3025, 0.44");
                }
            }
        }
        pin ("D") {
            direction : input;
            capacitance : 0.002;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint (ours_con_2x2) {
                    index_1 ("0.1, 0.3");
                    index_2 ("0.1, 0.3");
                    values ("0.11, 0.165", \
                        "0.0825, 0.1375");
                }
                fall_constraint (ours_con_2x2) {
                    index_1 ("0.1, 0.3");
                    index_2 ("0.1, 0.3");
                    values ("0.33, 0.44", \
                        "0.22, 0.33");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                rise_constraint (ours_con_2x2) {
                    index_1 ("0.1, 0.3");
                    index_2 ("0.1, 0.3");
                    values ("-0.036, -0.108", \
                        "-0.008, -0.072");
                }
                fall_constraint (ours_con_2x2) {
                    index_1 ("0.1, 0.3");
                    index_2 ("0.1, 0.3");
                    values ("-0.11, -0.22", \
                        "-0.013, -0.143");
                }
            }
        }
        pin ("Q") {
            direction : output;
            function : "IQ";
            timing () {
                related_pin : "CLK";
                timing_sense : non_unate;
                timing_type : rising_edge;
                cell_rise (ours_2x2) {
                    index_1 ("0.1, 0.3");
                    index_2 ("0.001, 0.003");
                    values ("0.33, 0.44", \
                        "0.385, 0.495");
                }
                rise_transition (ours_2x2) {
                    index_1 ("0.1, 0.3");
                    index_2 ("0.001, 0.003");
                    values ("0.33, 0.44", \
                        "0.385, 0.495");
                }
                cell_fall (ours_2x2) {
                    index_1 ("0.1, 0.3");
                    index_2 ("0.001, 0.003");
                    values ("0.33, 0.44", \
                        "0.385, 0.495");
                }
                fall_transition (ours_2x2) {
                    index_1 ("0.1, 0.3");
                    index_2 ("0.001, 0.003");
                    values ("0.33, 0.44", \
                        "0.385, 0.495");
                }
            }
        }
    }
}
