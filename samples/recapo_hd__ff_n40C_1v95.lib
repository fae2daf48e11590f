/* Recapo recapo_hd__ff_n40C_1v95: written by python -m recapo.liberty from the project's own
   ngspice runs (pin charge, truth table, NLDM; deck hashes in reports/liberty__ff_n40C_1v95.json).
   Units, thresholds and the operating_conditions form follow the shipped sky130_fd_sc_hd header. */
library ("recapo_hd__ff_n40C_1v95") {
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
    nom_voltage : 1.95;
    nom_temperature : -40;
    operating_conditions ("ff_n40C_1v95") {
        voltage : 1.95;
        process : 1;
        temperature : -40;
        tree_type : "balanced_tree";
    }
    default_operating_conditions : "ff_n40C_1v95";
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
            capacitance : 0.00194062;
            rise_capacitance : 0.00190416;
            fall_capacitance : 0.00197707;
        }
        pin ("A2") {
            direction : input;
            capacitance : 0.00194786;
            rise_capacitance : 0.00195378;
            fall_capacitance : 0.00194193;
        }
        pin ("B1") {
            direction : input;
            capacitance : 0.00193915;
            rise_capacitance : 0.00194227;
            fall_capacitance : 0.00193602;
        }
        pin ("B2") {
            direction : input;
            capacitance : 0.00193842;
            rise_capacitance : 0.00197611;
            fall_capacitance : 0.00190073;
        }
        pin ("C1") {
            direction : input;
            capacitance : 0.00198607;
            rise_capacitance : 0.0020899;
            fall_capacitance : 0.00188223;
        }
        pin ("Y") {
            direction : output;
            function : "(!A2&!B2&!C1) | (!A2&!B1&!C1) | (!A1&!B2&!C1) | (!A1&!B1&!C1)";
            timing () {
                related_pin : "A1";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (recapo_del_2x2) {
                    index_1 ("0.077, 0.62");
                    index_2 ("0.002, 0.02");
                    values ("0.120547, 0.403033", \
                        "0.25654, 0.579452");
                }
                rise_transition (recapo_del_2x2) {
                    index_1 ("0.077, 0.62");
                    index_2 ("0.002, 0.02");
                    values ("0.0792851, 0.461998", \
                        "0.137208, 0.475155");
                }
                cell_fall (recapo_del_2x2) {
                    index_1 ("0.077, 0.62");
                    index_2 ("0.002, 0.02");
                    values ("0.043725, 0.114906", \
                        "0.0670651, 0.225468");
                }
                fall_transition (recapo_del_2x2) {
                    index_1 ("0.077, 0.62");
                    index_2 ("0.002, 0.02");
                    values ("0.0363689, 0.113109", \
                        "0.104173, 0.218028");
                }
            }
            timing () {
                related_pin : "A2";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (recapo_del_2x2) {
                    index_1 ("0.077, 0.62");
                    index_2 ("0.002, 0.02");
                    values ("0.139281, 0.419045", \
                        "0.286817, 0.598146");
                }
                rise_transition (recapo_del_2x2) {
                    index_1 ("0.077, 0.62");
                    index_2 ("0.002, 0.02");
                    values ("0.0935156, 0.477624", \
                        "0.145889, 0.489373");
                }
                cell_fall (recapo_del_2x2) {
                    index_1 ("0.077, 0.62");
                    index_2 ("0.002, 0.02");
                    values ("0.0429283, 0.114976", \
                        "0.0690031, 0.213866");
                }
                fall_transition (recapo_del_2x2) {
                    index_1 ("0.077, 0.62");
                    index_2 ("0.002, 0.02");
                    values ("0.0329041, 0.113259", \
                        "0.0915434, 0.187767");
                }
            }
            timing () {
                related_pin : "B1";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (recapo_del_2x2) {
                    index_1 ("0.077, 0.62");
                    index_2 ("0.002, 0.02");
                    values ("0.100423, 0.382612", \
                        "0.23401, 0.574188");
                }
                rise_transition (recapo_del_2x2) {
                    index_1 ("0.077, 0.62");
                    index_2 ("0.002, 0.02");
                    values ("0.074542, 0.457837", \
                        "0.142619, 0.47587");
                }
                cell_fall (recapo_del_2x2) {
                    index_1 ("0.077, 0.62");
                    index_2 ("0.002, 0.02");
                    values ("0.0390327, 0.108435", \
                        "0.0403687, 0.209646");
                }
                fall_transition (recapo_del_2x2) {
                    index_1 ("0.077, 0.62");
                    index_2 ("0.002, 0.02");
                    values ("0.0317107, 0.105078", \
                        "0.0939315, 0.213193");
                }
            }
            timing () {
                related_pin : "B2";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (recapo_del_2x2) {
                    index_1 ("0.077, 0.62");
                    index_2 ("0.002, 0.02");
                    values ("0.118864, 0.398636", \
                        "0.267696, 0.592934");
                }
                rise_transition (recapo_del_2x2) {
                    index_1 ("0.077, 0.62");
                    index_2 ("0.002, 0.02");
                    values ("0.0892204, 0.473449", \
                        "0.15257, 0.489459");
                }
                cell_fall (recapo_del_2x2) {
                    index_1 ("0.077, 0.62");
                    index_2 ("0.002, 0.02");
                    values ("0.0397321, 0.108542", \
                        "0.0456836, 0.199938");
                }
                fall_transition (recapo_del_2x2) {
                    index_1 ("0.077, 0.62");
                    index_2 ("0.002, 0.02");
                    values ("0.0285561, 0.105036", \
                        "0.0833589, 0.183113");
                }
            }
            timing () {
                related_pin : "C1";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (recapo_del_2x2) {
                    index_1 ("0.077, 0.62");
                    index_2 ("0.002, 0.02");
                    values ("0.0705025, 0.29121", \
                        "0.203062, 0.505858");
                }
                rise_transition (recapo_del_2x2) {
                    index_1 ("0.077, 0.62");
                    index_2 ("0.002, 0.02");
                    values ("0.0597249, 0.365352", \
                        "0.135821, 0.405799");
                }
                cell_fall (recapo_del_2x2) {
                    index_1 ("0.077, 0.62");
                    index_2 ("0.002, 0.02");
                    values ("0.0233616, 0.0762846", \
                        "-0.00367454, 0.148323");
                }
                fall_transition (recapo_del_2x2) {
                    index_1 ("0.077, 0.62");
                    index_2 ("0.002, 0.02");
                    values ("0.023753, 0.0662944", \
                        "0.0816786, 0.176989");
                }
            }
        }
    }
}
