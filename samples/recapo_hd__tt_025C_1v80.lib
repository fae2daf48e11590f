/* Recapo recapo_hd__tt_025C_1v80: written by python -m recapo.liberty from the project's own
   ngspice runs (pin charge, truth table, NLDM; deck hashes in reports/liberty__tt_025C_1v80.json).
   Units, thresholds and the operating_conditions form follow the shipped sky130_fd_sc_hd header. */
library ("recapo_hd__tt_025C_1v80") {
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
            capacitance : 0.00190627;
            rise_capacitance : 0.00187034;
            fall_capacitance : 0.00194219;
        }
        pin ("A2") {
            direction : input;
            capacitance : 0.00191384;
            rise_capacitance : 0.00192356;
            fall_capacitance : 0.00190412;
        }
        pin ("B1") {
            direction : input;
            capacitance : 0.00189007;
            rise_capacitance : 0.00187915;
            fall_capacitance : 0.001901;
        }
        pin ("B2") {
            direction : input;
            capacitance : 0.00189738;
            rise_capacitance : 0.00193205;
            fall_capacitance : 0.0018627;
        }
        pin ("C1") {
            direction : input;
            capacitance : 0.00194236;
            rise_capacitance : 0.00203994;
            fall_capacitance : 0.00184477;
        }
        pin ("Y") {
            direction : output;
            function : "(!A2&!B2&!C1) | (!A2&!B1&!C1) | (!A1&!B2&!C1) | (!A1&!B1&!C1)";
            timing () {
                related_pin : "A1";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (recapo_del_2x2) {
                    index_1 ("0.096, 0.77");
                    index_2 ("0.002, 0.02");
                    values ("0.155078, 0.504632", \
                        "0.350488, 0.743375");
                }
                rise_transition (recapo_del_2x2) {
                    index_1 ("0.096, 0.77");
                    index_2 ("0.002, 0.02");
                    values ("0.0952908, 0.561215", \
                        "0.155493, 0.574842");
                }
                cell_fall (recapo_del_2x2) {
                    index_1 ("0.096, 0.77");
                    index_2 ("0.002, 0.02");
                    values ("0.0677613, 0.172938", \
                        "0.150944, 0.366022");
                }
                fall_transition (recapo_del_2x2) {
                    index_1 ("0.096, 0.77");
                    index_2 ("0.002, 0.02");
                    values ("0.0465868, 0.17081", \
                        "0.135212, 0.28688");
                }
            }
            timing () {
                related_pin : "A2";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (recapo_del_2x2) {
                    index_1 ("0.096, 0.77");
                    index_2 ("0.002, 0.02");
                    values ("0.177908, 0.524522", \
                        "0.386101, 0.766693");
                }
                rise_transition (recapo_del_2x2) {
                    index_1 ("0.096, 0.77");
                    index_2 ("0.002, 0.02");
                    values ("0.112221, 0.579492", \
                        "0.166385, 0.591476");
                }
                cell_fall (recapo_del_2x2) {
                    index_1 ("0.096, 0.77");
                    index_2 ("0.002, 0.02");
                    values ("0.0662142, 0.172576", \
                        "0.149183, 0.338094");
                }
                fall_transition (recapo_del_2x2) {
                    index_1 ("0.096, 0.77");
                    index_2 ("0.002, 0.02");
                    values ("0.0443711, 0.170957", \
                        "0.116106, 0.248089");
                }
            }
            timing () {
                related_pin : "B1";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (recapo_del_2x2) {
                    index_1 ("0.096, 0.77");
                    index_2 ("0.002, 0.02");
                    values ("0.1297, 0.478419", \
                        "0.31448, 0.730616");
                }
                rise_transition (recapo_del_2x2) {
                    index_1 ("0.096, 0.77");
                    index_2 ("0.002, 0.02");
                    values ("0.0903674, 0.555982", \
                        "0.171214, 0.574803");
                }
                cell_fall (recapo_del_2x2) {
                    index_1 ("0.096, 0.77");
                    index_2 ("0.002, 0.02");
                    values ("0.0613207, 0.16225", \
                        "0.11191, 0.34446");
                }
                fall_transition (recapo_del_2x2) {
                    index_1 ("0.096, 0.77");
                    index_2 ("0.002, 0.02");
                    values ("0.0397083, 0.158688", \
                        "0.125285, 0.282198");
                }
            }
            timing () {
                related_pin : "B2";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (recapo_del_2x2) {
                    index_1 ("0.096, 0.77");
                    index_2 ("0.002, 0.02");
                    values ("0.152401, 0.498275", \
                        "0.356359, 0.753966");
                }
                rise_transition (recapo_del_2x2) {
                    index_1 ("0.096, 0.77");
                    index_2 ("0.002, 0.02");
                    values ("0.1078, 0.574264", \
                        "0.181257, 0.590753");
                }
                cell_fall (recapo_del_2x2) {
                    index_1 ("0.096, 0.77");
                    index_2 ("0.002, 0.02");
                    values ("0.0615075, 0.161928", \
                        "0.116862, 0.319663");
                }
                fall_transition (recapo_del_2x2) {
                    index_1 ("0.096, 0.77");
                    index_2 ("0.002, 0.02");
                    values ("0.0366135, 0.15871", \
                        "0.107525, 0.24219");
                }
            }
            timing () {
                related_pin : "C1";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (recapo_del_2x2) {
                    index_1 ("0.096, 0.77");
                    index_2 ("0.002, 0.02");
                    values ("0.0912193, 0.363025", \
                        "0.276631, 0.65303");
                }
                rise_transition (recapo_del_2x2) {
                    index_1 ("0.096, 0.77");
                    index_2 ("0.002, 0.02");
                    values ("0.0716141, 0.440949", \
                        "0.171201, 0.482292");
                }
                cell_fall (recapo_del_2x2) {
                    index_1 ("0.096, 0.77");
                    index_2 ("0.002, 0.02");
                    values ("0.0389898, 0.108531", \
                        "0.0493005, 0.257797");
                }
                fall_transition (recapo_del_2x2) {
                    index_1 ("0.096, 0.77");
                    index_2 ("0.002, 0.02");
                    values ("0.029418, 0.0916451", \
                        "0.107277, 0.226699");
                }
            }
        }
    }
}
