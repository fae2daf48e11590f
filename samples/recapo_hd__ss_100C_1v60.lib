/* Recapo recapo_hd__ss_100C_1v60: written by python -m recapo.liberty from the project's own
   ngspice runs (pin charge, truth table, NLDM; deck hashes in reports/liberty__ss_100C_1v60.json).
   Units, thresholds and the operating_conditions form follow the shipped sky130_fd_sc_hd header. */
library ("recapo_hd__ss_100C_1v60") {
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
    nom_voltage : 1.6;
    nom_temperature : 100;
    operating_conditions ("ss_100C_1v60") {
        voltage : 1.6;
        process : 1;
        temperature : 100;
        tree_type : "balanced_tree";
    }
    default_operating_conditions : "ss_100C_1v60";
    lu_table_template (recapo_del_2x2) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2");
        index_2 ("1, 2");
    }
    cell ("sky130_fd_sc_hd__a221oi_1") {
        area : 8.7584;
        pin ("A1") {
            direction : input;
            capacitance : 0.00185937;
            rise_capacitance : 0.00182347;
            fall_capacitance : 0.00189528;
        }
        pin ("A2") {
            direction : input;
            capacitance : 0.00186655;
            rise_capacitance : 0.00187923;
            fall_capacitance : 0.00185388;
        }
        pin ("B1") {
            direction : input;
            capacitance : 0.00184327;
            rise_capacitance : 0.00183167;
            fall_capacitance : 0.00185487;
        }
        pin ("B2") {
            direction : input;
            capacitance : 0.0018507;
            rise_capacitance : 0.00188794;
            fall_capacitance : 0.00181346;
        }
        pin ("C1") {
            direction : input;
            capacitance : 0.00188196;
            rise_capacitance : 0.00196592;
            fall_capacitance : 0.00179799;
        }
        pin ("Y") {
            direction : output;
            function : "(!A2&!B2&!C1) | (!A2&!B1&!C1) | (!A1&!B2&!C1) | (!A1&!B1&!C1)";
            timing () {
                related_pin : "A1";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (recapo_del_2x2) {
                    index_1 ("0.14, 1.1");
                    index_2 ("0.002, 0.02");
                    values ("0.233799, 0.745356", \
                        "0.53897, 1.10651");
                }
                rise_transition (recapo_del_2x2) {
                    index_1 ("0.14, 1.1");
                    index_2 ("0.002, 0.02");
                    values ("0.135118, 0.80601", \
                        "0.213265, 0.821757");
                }
                cell_fall (recapo_del_2x2) {
                    index_1 ("0.14, 1.1");
                    index_2 ("0.002, 0.02");
                    values ("0.113387, 0.285943", \
                        "0.304489, 0.62667");
                }
                fall_transition (recapo_del_2x2) {
                    index_1 ("0.14, 1.1");
                    index_2 ("0.002, 0.02");
                    values ("0.0712614, 0.282221", \
                        "0.198369, 0.424766");
                }
            }
            timing () {
                related_pin : "A2";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (recapo_del_2x2) {
                    index_1 ("0.14, 1.1");
                    index_2 ("0.002, 0.02");
                    values ("0.266397, 0.774368", \
                        "0.588571, 1.14028");
                }
                rise_transition (recapo_del_2x2) {
                    index_1 ("0.14, 1.1");
                    index_2 ("0.002, 0.02");
                    values ("0.158535, 0.830932", \
                        "0.228096, 0.844606");
                }
                cell_fall (recapo_del_2x2) {
                    index_1 ("0.14, 1.1");
                    index_2 ("0.002, 0.02");
                    values ("0.112262, 0.286321", \
                        "0.298396, 0.57725");
                }
                fall_transition (recapo_del_2x2) {
                    index_1 ("0.14, 1.1");
                    index_2 ("0.002, 0.02");
                    values ("0.0699821, 0.282346", \
                        "0.165406, 0.374597");
                }
            }
            timing () {
                related_pin : "B1";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (recapo_del_2x2) {
                    index_1 ("0.14, 1.1");
                    index_2 ("0.002, 0.02");
                    values ("0.195839, 0.70597", \
                        "0.479649, 1.07864");
                }
                rise_transition (recapo_del_2x2) {
                    index_1 ("0.14, 1.1");
                    index_2 ("0.002, 0.02");
                    values ("0.129835, 0.798834", \
                        "0.241162, 0.821608");
                }
                cell_fall (recapo_del_2x2) {
                    index_1 ("0.14, 1.1");
                    index_2 ("0.002, 0.02");
                    values ("0.102777, 0.267609", \
                        "0.245259, 0.594938");
                }
                fall_transition (recapo_del_2x2) {
                    index_1 ("0.14, 1.1");
                    index_2 ("0.002, 0.02");
                    values ("0.0601479, 0.263317", \
                        "0.188784, 0.418985");
                }
            }
            timing () {
                related_pin : "B2";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (recapo_del_2x2) {
                    index_1 ("0.14, 1.1");
                    index_2 ("0.002, 0.02");
                    values ("0.228213, 0.734921", \
                        "0.538216, 1.1124");
                }
                rise_transition (recapo_del_2x2) {
                    index_1 ("0.14, 1.1");
                    index_2 ("0.002, 0.02");
                    values ("0.153185, 0.823724", \
                        "0.252948, 0.843391");
                }
                cell_fall (recapo_del_2x2) {
                    index_1 ("0.14, 1.1");
                    index_2 ("0.002, 0.02");
                    values ("0.103242, 0.268046", \
                        "0.251275, 0.549775");
                }
                fall_transition (recapo_del_2x2) {
                    index_1 ("0.14, 1.1");
                    index_2 ("0.002, 0.02");
                    values ("0.0561831, 0.263347", \
                        "0.15599, 0.365419");
                }
            }
            timing () {
                related_pin : "C1";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (recapo_del_2x2) {
                    index_1 ("0.14, 1.1");
                    index_2 ("0.002, 0.02");
                    values ("0.137817, 0.535969", \
                        "0.421576, 0.966085");
                }
                rise_transition (recapo_del_2x2) {
                    index_1 ("0.14, 1.1");
                    index_2 ("0.002, 0.02");
                    values ("0.101861, 0.632649", \
                        "0.253255, 0.682304");
                }
                cell_fall (recapo_del_2x2) {
                    index_1 ("0.14, 1.1");
                    index_2 ("0.002, 0.02");
                    values ("0.0673451, 0.169397", \
                        "0.14808, 0.456446");
                }
                fall_transition (recapo_del_2x2) {
                    index_1 ("0.14, 1.1");
                    index_2 ("0.002, 0.02");
                    values ("0.0451265, 0.138715", \
                        "0.162577, 0.324943");
                }
            }
        }
    }
}
