/* Hand-made reference library for tests/test_shipped_tables.py (not measured, not from the kit): it
   stands in for the shipped Liberty. Units ps and fF; the template lists the load first. */
library ("handmade_reference") {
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
    lu_table_template (ref_load_trans) {
        variable_1 : total_output_net_capacitance;
        variable_2 : input_net_transition;
        index_1 ("1, 5");
        index_2 ("100, 300, 700");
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
                when : "B";
                sdf_cond : "B == 1'b1";
                cell_rise (ref_load_trans) {
                    index_1 ("1, 5");
                    index_2 ("100, 300, 700");
                    values ("1000, 3000, 4000", \
                        "2000, 5000, 9000");
                }
                rise_transition (ref_load_trans) {
                    index_1 ("1, 5");
                    index_2 ("100, 300, 700");
                    values ("1000, 3000, 4000", \
                        "2000, 5000, 9000");
                }
                cell_fall (ref_load_trans) {
                    index_1 ("1, 5");
                    index_2 ("100, 300, 700");
                    values ("1000, 3000, 4000", \
                        "2000, 5000, 9000");
                }
                fall_transition (ref_load_trans) {
                    index_1 ("1, 5");
                    index_2 ("100, 300, 700");
                    values ("1000, 3000, 4000", \
                        "2000, 5000, 9000");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                when : "!B";
                sdf_cond : "B == 1'b0";
                cell_rise (ref_load_trans) {
                    values ("2000, 2000, 2000", \
                        "2000, 2000, 2000");
                }
                rise_transition (ref_load_trans) {
                    values ("2000, 2000, 2000", \
                        "2000, 2000, 2000");
                }
                cell_fall (ref_load_trans) {
                    values ("2000, 2000, 2000", \
                        "2000, 2000, 2000");
                }
                fall_transition (ref_load_trans) {
                    values ("2000, 2000, 2000", \
                        "2000, 2000, 2000");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise (ref_load_trans) {
                    values ("50000, 50000, 50000", \
                        "50000, 50000, 50000");
                }
                rise_transition (ref_load_trans) {
                    values ("50000, 50000, 50000", \
                        "50000, 50000, 50000");
                }
                cell_fall (ref_load_trans) {
                    values ("50000, 50000, 50000", \
                        "50000, 50000, 50000");
                }
                fall_transition (ref_load_trans) {
                    values ("50000, 50000, 50000", \
                        "50000, 50000, 50000");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (ref_load_trans) {
                    values ("1000, 1000, 1000", \
                        "1000, 1000, 1000");
                }
                rise_transition (ref_load_trans) {
                    values ("1000, 1000, 1000", \
                        "1000, 1000, 1000");
                }
                cell_fall (ref_load_trans) {
                    values ("1000, 1000, 1000", \
                        "1000, 1000, 1000");
                }
                fall_transition (ref_load_trans) {
                    values ("1000, 1000, 1000", \
                        "1000, 1000, 1000");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                timing_type : combinational;
                when : "A";
                sdf_cond : "A == 1'b1";
                cell_rise (ref_load_trans) {
                    values ("3000, 3000, 3000", \
                        "3000, 3000, 3000");
                }
                rise_transition (ref_load_trans) {
                    values ("3000, 3000, 3000", \
                        "3000, 3000, 3000");
                }
                cell_fall (ref_load_trans) {
                    values ("3000, 3000, 3000", \
                        "3000, 3000, 3000");
                }
                fall_transition (ref_load_trans) {
                    values ("3000, 3000, 3000", \
                        "3000, 3000, 3000");
                }
            }
            timing () {
                related_pin : "S";
                timing_sense : non_unate;
                timing_type : combinational;
                cell_rise (ref_load_trans) {
                    values ("1500, 1500, 1500", \
                        "1500, 1500, 1500");
                }
                rise_transition (ref_load_trans) {
                    values ("1500, 1500, 1500", \
                        "1500, 1500, 1500");
                }
                cell_fall (ref_load_trans) {
                    values ("1500, 1500, 1500", \
                        "1500, 1500, 1500");
                }
                fall_transition (ref_load_trans) {
                    values ("1500, 1500, 1500", \
                        "1500, 1500, 1500");
                }
            }
        }
    }
}
