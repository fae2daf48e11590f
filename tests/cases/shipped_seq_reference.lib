/* Hand-made reference library for tests/test_shipped_tables.py (not measured, not from the kit): it
   stands in for the shipped Liberty for a tri-state buffer, a latch and a flop. Every value is a
   round number chosen by hand so that the interpolation at the 'ours' points can be worked on paper
   (tests/cases/shipped_seq_ours.lib says what each 'ours' value is). Units ps and fF; the delay
   template lists the load first, the constraint template the constrained pin first (axes are
   matched by name). Decoys that the matching rule must NOT take: a setup_rising group on the
   latch's D (the latch's checks are setup_falling / hold_falling), and hold before setup on the
   flop's D. */
library ("handmade_seq_reference") {
    technology ("cmos");
    delay_model : table_lookup;
    time_unit : "1ps";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1, ff);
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
    lu_table_template (ref_del) {
        variable_1 : total_output_net_capacitance;
        variable_2 : input_net_transition;
        index_1 ("1, 5");
        index_2 ("100, 500");
    }
    lu_table_template (ref_vio) {
        variable_1 : constrained_pin_transition;
        variable_2 : related_pin_transition;
        index_1 ("100, 500");
        index_2 ("100, 500");
    }
    lu_table_template (ref_mpw) {
        variable_1 : related_pin_transition;
        index_1 ("100, 500, 1500");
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
                cell_rise (ref_del) {
                    values ("300, 400", \
                        "500, 600");
                }
                rise_transition (ref_del) {
                    values ("300, 400", \
                        "500, 600");
                }
                cell_fall (ref_del) {
                    values ("300, 400", \
                        "500, 600");
                }
                fall_transition (ref_del) {
                    values ("300, 400", \
                        "500, 600");
                }
            }
            timing () {
                related_pin : "TE_B";
                timing_sense : negative_unate;
                timing_type : three_state_enable;
                cell_rise (ref_del) {
                    values ("200, 200", \
                        "200, 200");
                }
                rise_transition (ref_del) {
                    values ("200, 200", \
                        "200, 200");
                }
                cell_fall (ref_del) {
                    values ("200, 200", \
                        "200, 200");
                }
                fall_transition (ref_del) {
                    values ("200, 200", \
                        "200, 200");
                }
            }
            timing () {
                related_pin : "TE_B";
                timing_sense : positive_unate;
                timing_type : three_state_disable;
                cell_rise (ref_del) {
                    values ("50, 50", \
                        "50, 50");
                }
                rise_transition ("scalar") {
                    values ("0");
                }
                cell_fall (ref_del) {
                    values ("50, 50", \
                        "50, 50");
                }
                fall_transition ("scalar") {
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
                timing_type : setup_rising;
                rise_constraint (ref_vio) {
                    values ("9000, 9000", \
                        "9000, 9000");
                }
                fall_constraint (ref_vio) {
                    values ("9000, 9000", \
                        "9000, 9000");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_type : setup_falling;
                violation_delay_degrade_pct : 10;
                rise_constraint (ref_vio) {
                    values ("100, 50", \
                        "200, 150");
                }
                fall_constraint (ref_vio) {
                    values ("300, 100", \
                        "500, 300");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_type : hold_falling;
                violation_delay_degrade_pct : 10;
                rise_constraint (ref_vio) {
                    values ("-40, 20", \
                        "-200, -100");
                }
                fall_constraint (ref_vio) {
                    values ("-100, 80", \
                        "-300, -200");
                }
            }
        }
        pin ("GATE") {
            direction : input;
            clock : true;
            capacitance : 0.002;
            timing () {
                related_pin : "GATE";
                related_output_pin : "Q";
                timing_type : min_pulse_width;
                rise_constraint (ref_mpw) {
                    values ("200, 400, 1000");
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
                cell_rise (ref_del) {
                    values ("300, 400", \
                        "500, 600");
                }
                rise_transition (ref_del) {
                    values ("300, 400", \
                        "500, 600");
                }
                cell_fall (ref_del) {
                    values ("300, 400", \
                        "500, 600");
                }
                fall_transition (ref_del) {
                    values ("300, 400", \
                        "500, 600");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_sense : non_unate;
                timing_type : rising_edge;
                cell_rise (ref_del) {
                    values ("200, 200", \
                        "200, 200");
                }
                rise_transition (ref_del) {
                    values ("200, 200", \
                        "200, 200");
                }
                cell_fall (ref_del) {
                    values ("200, 200", \
                        "200, 200");
                }
                fall_transition (ref_del) {
                    values ("200, 200", \
                        "200, 200");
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
            clock : true;
            capacitance : 0.002;
            timing () {
                related_pin : "CLK";
                related_output_pin : "Q";
                timing_type : min_pulse_width;
                rise_constraint (ref_mpw) {
                    index_1 ("100, 500, 1500");
                    values ("200, 400, 1000");
                }
                fall_constraint (ref_mpw) {
                    index_1 ("100, 500, 1500");
                    values ("300, 500, 900");
                }
            }
        }
        pin ("D") {
            direction : input;
            capacitance : 0.002;
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                violation_delay_degrade_pct : 10;
                rise_constraint (ref_vio) {
                    index_1 ("100, 500");
                    index_2 ("100, 500");
                    values ("-40, 20", \
                        "-200, -100");
                }
                fall_constraint (ref_vio) {
                    index_1 ("100, 500");
                    index_2 ("100, 500");
                    values ("-100, 80", \
                        "-300, -200");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                violation_delay_degrade_pct : 10;
                rise_constraint (ref_vio) {
                    index_1 ("100, 500");
                    index_2 ("100, 500");
                    values ("100, 50", \
                        "200, 150");
                }
                fall_constraint (ref_vio) {
                    index_1 ("100, 500");
                    index_2 ("100, 500");
                    values ("300, 100", \
                        "500, 300");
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
                cell_rise (ref_del) {
                    index_1 ("1, 5");
                    index_2 ("100, 500");
                    values ("300, 400", \
                        "500, 600");
                }
                rise_transition (ref_del) {
                    values ("300, 400", \
                        "500, 600");
                }
                cell_fall (ref_del) {
                    values ("300, 400", \
                        "500, 600");
                }
                fall_transition (ref_del) {
                    values ("300, 400", \
                        "500, 600");
                }
            }
        }
    }
}
