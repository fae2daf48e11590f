/* Hand-made 'ours' library for tests/test_shipped_tables.py (not measured): every value is 1.1 x the
   reference's value at the point worked by hand (A: largest of the two conditional groups). */
library ("handmade_ours") {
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
    cell ("handmade_tables_1") {
        pin ("A") {
            direction : input;
            capacitance : 0.002;
        }
        pin ("B") {
            direction : input;
            capacitance : 0.002;
        }
        pin ("S") {
            direction : input;
            capacitance : 0.002;
        }
        pin ("Y") {
            direction : output;
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (ours_2x2) {
                    index_1 ("0.1, 0.2");
                    index_2 ("0.001, 0.002");
                    values ("2.2, 2.2", \
                        "2.2, 2.6125");
                }
                rise_transition (ours_2x2) {
                    index_1 ("0.1, 0.2");
                    index_2 ("0.001, 0.002");
                    values ("2.2, 2.2", \
                        "2.2, 2.6125");
                }
                cell_fall (ours_2x2) {
                    index_1 ("0.1, 0.2");
                    index_2 ("0.001, 0.002");
                    values ("2.2, 2.2", \
                        "2.2, 2.6125");
                }
                fall_transition (ours_2x2) {
                    index_1 ("0.1, 0.2");
                    index_2 ("0.001, 0.002");
                    values ("2.2, 2.2", \
                        "2.2, 2.6125");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (ours_2x2) {
                    index_1 ("0.1, 0.2");
                    index_2 ("0.001, 0.002");
                    values ("1.1, 1.1", \
                        "1.1, 1.1");
                }
                rise_transition (ours_2x2) {
                    index_1 ("0.1, 0.2");
                    index_2 ("0.001, 0.002");
                    values ("1.1, 1.1", \
                        "1.1, 1.1");
                }
                cell_fall (ours_2x2) {
                    index_1 ("0.1, 0.2");
                    index_2 ("0.001, 0.002");
                    values ("1.1, 1.1", \
                        "1.1, 1.1");
                }
                fall_transition (ours_2x2) {
                    index_1 ("0.1, 0.2");
                    index_2 ("0.001, 0.002");
                    values ("1.1, 1.1", \
                        "1.1, 1.1");
                }
            }
            timing () {
                related_pin : "S";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise (ours_2x2) {
                    index_1 ("0.1, 0.2");
                    index_2 ("0.001, 0.002");
                    values ("1.65, 1.65", \
                        "1.65, 1.65");
                }
                rise_transition (ours_2x2) {
                    index_1 ("0.1, 0.2");
                    index_2 ("0.001, 0.002");
                    values ("1.65, 1.65", \
                        "1.65, 1.65");
                }
                cell_fall (ours_2x2) {
                    index_1 ("0.1, 0.2");
                    index_2 ("0.001, 0.002");
                    values ("1.65, 1.65", \
                        "1.65, 1.65");
                }
                fall_transition (ours_2x2) {
                    index_1 ("0.1, 0.2");
                    index_2 ("0.001, 0.002");
                    values ("1.65, 1.65", \
                        "1.65, 1.65");
                }
            }
            timing () {
                related_pin : "S";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (ours_2x2) {
                    index_1 ("0.1, 0.2");
                    index_2 ("0.001, 0.002");
                    values ("1.65, 1.65", \
                        "1.65, 1.65");
                }
                rise_transition (ours_2x2) {
                    index_1 ("0.1, 0.2");
                    index_2 ("0.001, 0.002");
                    values ("1.65, 1.65", \
                        "1.65, 1.65");
                }
                cell_fall (ours_2x2) {
                    index_1 ("0.1, 0.2");
                    index_2 ("0.001, 0.002");
                    values ("1.65, 1.65", \
                        "1.65, 1.65");
                }
                fall_transition (ours_2x2) {
                    index_1 ("0.1, 0.2");
                    index_2 ("0.001, 0.002");
                    values ("1.65, 1.65", \
                        "1.65, 1.65");
                }
            }
        }
    }
}
