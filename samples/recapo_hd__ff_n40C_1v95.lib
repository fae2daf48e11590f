/* Recapo recapo_hd__ff_n40C_1v95: written by python -m recapo.liberty.writer from the project's own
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
            capacitance : 0.00198793;
            rise_capacitance : 0.00198122;
            fall_capacitance : 0.00199465;
        }
        pin ("A2") {
            direction : input;
            capacitance : 0.00197263;
            rise_capacitance : 0.00198529;
            fall_capacitance : 0.00195997;
        }
        pin ("B1") {
            direction : input;
            capacitance : 0.00197874;
            rise_capacitance : 0.00201554;
            fall_capacitance : 0.00194194;
        }
        pin ("B2") {
            direction : input;
            capacitance : 0.00195465;
            rise_capacitance : 0.00200262;
            fall_capacitance : 0.00190668;
        }
        pin ("C1") {
            direction : input;
            capacitance : 0.00198763;
            rise_capacitance : 0.00209192;
            fall_capacitance : 0.00188334;
        }
        pin ("Y") {
            direction : output;
            function : "(!A2&!B2&!C1) | (!A2&!B1&!C1) | (!A1&!B2&!C1) | (!A1&!B1&!C1)";
            timing () {
                related_pin : "A1";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (recapo_del_2x2) {
                    index_1 ("0.094, 0.75");
                    index_2 ("0.002, 0.02");
                    values ("0.159102, 0.499178", \
                        "0.316226, 0.689269");
                }
                rise_transition (recapo_del_2x2) {
                    index_1 ("0.094, 0.75");
                    index_2 ("0.002, 0.02");
                    values ("0.110307, 0.570403", \
                        "0.164138, 0.584389");
                }
                cell_fall (recapo_del_2x2) {
                    index_1 ("0.094, 0.75");
                    index_2 ("0.002, 0.02");
                    values ("0.0468455, 0.120221", \
                        "0.0627782, 0.236452");
                }
                fall_transition (recapo_del_2x2) {
                    index_1 ("0.094, 0.75");
                    index_2 ("0.002, 0.02");
                    values ("0.044594, 0.115896", \
                        "0.13029, 0.246726");
                }
            }
            timing () {
                related_pin : "A2";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (recapo_del_2x2) {
                    index_1 ("0.094, 0.75");
                    index_2 ("0.002, 0.02");
                    values ("0.181535, 0.518797", \
                        "0.347649, 0.71192");
                }
                rise_transition (recapo_del_2x2) {
                    index_1 ("0.094, 0.75");
                    index_2 ("0.002, 0.02");
                    values ("0.128121, 0.589193", \
                        "0.177406, 0.601833");
                }
                cell_fall (recapo_del_2x2) {
                    index_1 ("0.094, 0.75");
                    index_2 ("0.002, 0.02");
                    values ("0.0463177, 0.119591", \
                        "0.0656573, 0.225014");
                }
                fall_transition (recapo_del_2x2) {
                    index_1 ("0.094, 0.75");
                    index_2 ("0.002, 0.02");
                    values ("0.0404142, 0.11563", \
                        "0.113324, 0.21137");
                }
            }
            timing () {
                related_pin : "B1";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (recapo_del_2x2) {
                    index_1 ("0.094, 0.75");
                    index_2 ("0.002, 0.02");
                    values ("0.144497, 0.484547", \
                        "0.320961, 0.714901");
                }
                rise_transition (recapo_del_2x2) {
                    index_1 ("0.094, 0.75");
                    index_2 ("0.002, 0.02");
                    values ("0.110462, 0.570401", \
                        "0.18688, 0.590605");
                }
                cell_fall (recapo_del_2x2) {
                    index_1 ("0.094, 0.75");
                    index_2 ("0.002, 0.02");
                    values ("0.043448, 0.114744", \
                        "0.0368778, 0.221013");
                }
                fall_transition (recapo_del_2x2) {
                    index_1 ("0.094, 0.75");
                    index_2 ("0.002, 0.02");
                    values ("0.0401996, 0.111183", \
                        "0.123738, 0.243407");
                }
            }
            timing () {
                related_pin : "B2";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (recapo_del_2x2) {
                    index_1 ("0.094, 0.75");
                    index_2 ("0.002, 0.02");
                    values ("0.16687, 0.50416", \
                        "0.357316, 0.737589");
                }
                rise_transition (recapo_del_2x2) {
                    index_1 ("0.094, 0.75");
                    index_2 ("0.002, 0.02");
                    values ("0.128257, 0.58921", \
                        "0.200133, 0.6071");
                }
                cell_fall (recapo_del_2x2) {
                    index_1 ("0.094, 0.75");
                    index_2 ("0.002, 0.02");
                    values ("0.0441584, 0.114171", \
                        "0.0422837, 0.211211");
                }
                fall_transition (recapo_del_2x2) {
                    index_1 ("0.094, 0.75");
                    index_2 ("0.002, 0.02");
                    values ("0.0363935, 0.110673", \
                        "0.107895, 0.208072");
                }
            }
            timing () {
                related_pin : "C1";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (recapo_del_2x2) {
                    index_1 ("0.094, 0.75");
                    index_2 ("0.002, 0.02");
                    values ("0.138005, 0.476109", \
                        "0.340842, 0.718449");
                }
                rise_transition (recapo_del_2x2) {
                    index_1 ("0.094, 0.75");
                    index_2 ("0.002, 0.02");
                    values ("0.126216, 0.589249", \
                        "0.208901, 0.6139");
                }
                cell_fall (recapo_del_2x2) {
                    index_1 ("0.094, 0.75");
                    index_2 ("0.002, 0.02");
                    values ("0.0269008, 0.0827492", \
                        "-0.00785346, 0.155715");
                }
                fall_transition (recapo_del_2x2) {
                    index_1 ("0.094, 0.75");
                    index_2 ("0.002, 0.02");
                    values ("0.0359784, 0.0754751", \
                        "0.126359, 0.209514");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__clkbuf_8") {
        area : 13.7632;
        pin ("A") {
            direction : input;
            capacitance : 0.00325354;
            rise_capacitance : 0.00338796;
            fall_capacitance : 0.00311911;
        }
        pin ("X") {
            direction : output;
            function : "(A)";
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise (recapo_del_2x2) {
                    index_1 ("0.037, 0.3");
                    index_2 ("0.002, 0.02");
                    values ("0.0557621, 0.0757562", \
                        "0.0986807, 0.124091");
                }
                rise_transition (recapo_del_2x2) {
                    index_1 ("0.037, 0.3");
                    index_2 ("0.002, 0.02");
                    values ("0.0140169, 0.0328695", \
                        "0.0221578, 0.0403666");
                }
                cell_fall (recapo_del_2x2) {
                    index_1 ("0.037, 0.3");
                    index_2 ("0.002, 0.02");
                    values ("0.082536, 0.100698", \
                        "0.175731, 0.197361");
                }
                fall_transition (recapo_del_2x2) {
                    index_1 ("0.037, 0.3");
                    index_2 ("0.002, 0.02");
                    values ("0.0148942, 0.0267755", \
                        "0.0205857, 0.033266");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__fa_1") {
        area : 20.0192;
        pin ("A") {
            direction : input;
            capacitance : 0.00403645;
            rise_capacitance : 0.00405365;
            fall_capacitance : 0.00401926;
        }
        pin ("B") {
            direction : input;
            capacitance : 0.00381126;
            rise_capacitance : 0.00386485;
            fall_capacitance : 0.00375767;
        }
        pin ("CIN") {
            direction : input;
            capacitance : 0.00283008;
            rise_capacitance : 0.0029149;
            fall_capacitance : 0.00274527;
        }
        pin ("COUT") {
            direction : output;
            function : "(B&CIN) | (A&CIN) | (A&B)";
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise (recapo_del_2x2) {
                    index_1 ("0.13, 1");
                    index_2 ("0.002, 0.02");
                    values ("0.0941425, 0.21987", \
                        "0.109407, 0.240944");
                }
                rise_transition (recapo_del_2x2) {
                    index_1 ("0.13, 1");
                    index_2 ("0.002, 0.02");
                    values ("0.0315556, 0.201254", \
                        "0.0458616, 0.203452");
                }
                cell_fall (recapo_del_2x2) {
                    index_1 ("0.13, 1");
                    index_2 ("0.002, 0.02");
                    values ("0.204243, 0.28144", \
                        "0.438927, 0.52933");
                }
                fall_transition (recapo_del_2x2) {
                    index_1 ("0.13, 1");
                    index_2 ("0.002, 0.02");
                    values ("0.0367078, 0.0938633", \
                        "0.0489387, 0.107424");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise (recapo_del_2x2) {
                    index_1 ("0.13, 1");
                    index_2 ("0.002, 0.02");
                    values ("0.0995892, 0.225194", \
                        "0.11759, 0.248834");
                }
                rise_transition (recapo_del_2x2) {
                    index_1 ("0.13, 1");
                    index_2 ("0.002, 0.02");
                    values ("0.032906, 0.201316", \
                        "0.0494904, 0.205133");
                }
                cell_fall (recapo_del_2x2) {
                    index_1 ("0.13, 1");
                    index_2 ("0.002, 0.02");
                    values ("0.208135, 0.285215", \
                        "0.491017, 0.586752");
                }
                fall_transition (recapo_del_2x2) {
                    index_1 ("0.13, 1");
                    index_2 ("0.002, 0.02");
                    values ("0.0362801, 0.0979909", \
                        "0.0544058, 0.110183");
                }
            }
            timing () {
                related_pin : "CIN";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise (recapo_del_2x2) {
                    index_1 ("0.13, 1");
                    index_2 ("0.002, 0.02");
                    values ("0.0964036, 0.222042", \
                        "0.110421, 0.242062");
                }
                rise_transition (recapo_del_2x2) {
                    index_1 ("0.13, 1");
                    index_2 ("0.002, 0.02");
                    values ("0.0335599, 0.201135", \
                        "0.0536559, 0.205019");
                }
                cell_fall (recapo_del_2x2) {
                    index_1 ("0.13, 1");
                    index_2 ("0.002, 0.02");
                    values ("0.195966, 0.273346", \
                        "0.475254, 0.571706");
                }
                fall_transition (recapo_del_2x2) {
                    index_1 ("0.13, 1");
                    index_2 ("0.002, 0.02");
                    values ("0.0387703, 0.0993104", \
                        "0.0549975, 0.123434");
                }
            }
        }
        pin ("SUM") {
            direction : output;
            function : "(!A&!B&CIN) | (!A&B&!CIN) | (A&!B&!CIN) | (A&B&CIN)";
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise (recapo_del_2x2) {
                    index_1 ("0.13, 1");
                    index_2 ("0.002, 0.02");
                    values ("0.0956808, 0.222186", \
                        "0.101652, 0.2344");
                }
                rise_transition (recapo_del_2x2) {
                    index_1 ("0.13, 1");
                    index_2 ("0.002, 0.02");
                    values ("0.0329815, 0.200699", \
                        "0.0485506, 0.202797");
                }
                cell_fall (recapo_del_2x2) {
                    index_1 ("0.13, 1");
                    index_2 ("0.002, 0.02");
                    values ("0.246849, 0.32669", \
                        "0.440997, 0.529566");
                }
                fall_transition (recapo_del_2x2) {
                    index_1 ("0.13, 1");
                    index_2 ("0.002, 0.02");
                    values ("0.0406089, 0.0975254", \
                        "0.0496758, 0.106791");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (recapo_del_2x2) {
                    index_1 ("0.13, 1");
                    index_2 ("0.002, 0.02");
                    values ("0.273814, 0.399457", \
                        "0.517468, 0.64405");
                }
                rise_transition (recapo_del_2x2) {
                    index_1 ("0.13, 1");
                    index_2 ("0.002, 0.02");
                    values ("0.0366614, 0.20052", \
                        "0.0383629, 0.200783");
                }
                cell_fall (recapo_del_2x2) {
                    index_1 ("0.13, 1");
                    index_2 ("0.002, 0.02");
                    values ("0.192694, 0.258419", \
                        "0.215914, 0.281483");
                }
                fall_transition (recapo_del_2x2) {
                    index_1 ("0.13, 1");
                    index_2 ("0.002, 0.02");
                    values ("0.0324349, 0.0889223", \
                        "0.0328572, 0.0891433");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise (recapo_del_2x2) {
                    index_1 ("0.13, 1");
                    index_2 ("0.002, 0.02");
                    values ("0.100473, 0.226829", \
                        "0.119074, 0.250936");
                }
                rise_transition (recapo_del_2x2) {
                    index_1 ("0.13, 1");
                    index_2 ("0.002, 0.02");
                    values ("0.0343231, 0.200856", \
                        "0.0494209, 0.203002");
                }
                cell_fall (recapo_del_2x2) {
                    index_1 ("0.13, 1");
                    index_2 ("0.002, 0.02");
                    values ("0.240767, 0.320917", \
                        "0.486838, 0.577659");
                }
                fall_transition (recapo_del_2x2) {
                    index_1 ("0.13, 1");
                    index_2 ("0.002, 0.02");
                    values ("0.0428882, 0.0975443", \
                        "0.0524306, 0.108211");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (recapo_del_2x2) {
                    index_1 ("0.13, 1");
                    index_2 ("0.002, 0.02");
                    values ("0.27629, 0.402097", \
                        "0.572807, 0.69949");
                }
                rise_transition (recapo_del_2x2) {
                    index_1 ("0.13, 1");
                    index_2 ("0.002, 0.02");
                    values ("0.0372468, 0.201025", \
                        "0.0415143, 0.200934");
                }
                cell_fall (recapo_del_2x2) {
                    index_1 ("0.13, 1");
                    index_2 ("0.002, 0.02");
                    values ("0.201463, 0.269249", \
                        "0.209753, 0.276088");
                }
                fall_transition (recapo_del_2x2) {
                    index_1 ("0.13, 1");
                    index_2 ("0.002, 0.02");
                    values ("0.0341216, 0.0874634", \
                        "0.033924, 0.0889245");
                }
            }
            timing () {
                related_pin : "CIN";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise (recapo_del_2x2) {
                    index_1 ("0.13, 1");
                    index_2 ("0.002, 0.02");
                    values ("0.102754, 0.229165", \
                        "0.120015, 0.250253");
                }
                rise_transition (recapo_del_2x2) {
                    index_1 ("0.13, 1");
                    index_2 ("0.002, 0.02");
                    values ("0.0348702, 0.200953", \
                        "0.0492468, 0.20367");
                }
                cell_fall (recapo_del_2x2) {
                    index_1 ("0.13, 1");
                    index_2 ("0.002, 0.02");
                    values ("0.232719, 0.312707", \
                        "0.519678, 0.61079");
                }
                fall_transition (recapo_del_2x2) {
                    index_1 ("0.13, 1");
                    index_2 ("0.002, 0.02");
                    values ("0.0415759, 0.0973514", \
                        "0.0568011, 0.108693");
                }
            }
            timing () {
                related_pin : "CIN";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (recapo_del_2x2) {
                    index_1 ("0.13, 1");
                    index_2 ("0.002, 0.02");
                    values ("0.26553, 0.390458", \
                        "0.555843, 0.681288");
                }
                rise_transition (recapo_del_2x2) {
                    index_1 ("0.13, 1");
                    index_2 ("0.002, 0.02");
                    values ("0.0352996, 0.200876", \
                        "0.0391345, 0.201592");
                }
                cell_fall (recapo_del_2x2) {
                    index_1 ("0.13, 1");
                    index_2 ("0.002, 0.02");
                    values ("0.20365, 0.27119", \
                        "0.211219, 0.277032");
                }
                fall_transition (recapo_del_2x2) {
                    index_1 ("0.13, 1");
                    index_2 ("0.002, 0.02");
                    values ("0.0340304, 0.0833514", \
                        "0.0320559, 0.083512");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__inv_1") {
        area : 3.7536;
        pin ("A") {
            direction : input;
            capacitance : 0.00197154;
            rise_capacitance : 0.00198774;
            fall_capacitance : 0.00195534;
        }
        pin ("Y") {
            direction : output;
            function : "(!A)";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (recapo_del_2x2) {
                    index_1 ("0.023, 0.18");
                    index_2 ("0.002, 0.02");
                    values ("0.0309369, 0.155373", \
                        "0.0772497, 0.217389");
                }
                rise_transition (recapo_del_2x2) {
                    index_1 ("0.023, 0.18");
                    index_2 ("0.002, 0.02");
                    values ("0.0247064, 0.198843", \
                        "0.0527523, 0.200889");
                }
                cell_fall (recapo_del_2x2) {
                    index_1 ("0.023, 0.18");
                    index_2 ("0.002, 0.02");
                    values ("0.0151048, 0.057046", \
                        "0.0198619, 0.103125");
                }
                fall_transition (recapo_del_2x2) {
                    index_1 ("0.023, 0.18");
                    index_2 ("0.002, 0.02");
                    values ("0.0102144, 0.0613654", \
                        "0.0340083, 0.0886834");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__mux2i_2") {
        area : 13.7632;
        pin ("A0") {
            direction : input;
            capacitance : 0.0038462;
            rise_capacitance : 0.00392186;
            fall_capacitance : 0.00377054;
        }
        pin ("A1") {
            direction : input;
            capacitance : 0.00384573;
            rise_capacitance : 0.00392009;
            fall_capacitance : 0.00377136;
        }
        pin ("S") {
            direction : input;
            capacitance : 0.00598128;
            rise_capacitance : 0.00599836;
            fall_capacitance : 0.00596421;
        }
        pin ("Y") {
            direction : output;
            function : "(!A0&!S) | (!A1&S)";
            timing () {
                related_pin : "A0";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (recapo_del_2x2) {
                    index_1 ("0.047, 0.38");
                    index_2 ("0.002, 0.02");
                    values ("0.0655403, 0.182698", \
                        "0.161349, 0.308865");
                }
                rise_transition (recapo_del_2x2) {
                    index_1 ("0.047, 0.38");
                    index_2 ("0.002, 0.02");
                    values ("0.0618479, 0.218914", \
                        "0.122832, 0.248749");
                }
                cell_fall (recapo_del_2x2) {
                    index_1 ("0.047, 0.38");
                    index_2 ("0.002, 0.02");
                    values ("0.029088, 0.0636352", \
                        "0.0360825, 0.121347");
                }
                fall_transition (recapo_del_2x2) {
                    index_1 ("0.047, 0.38");
                    index_2 ("0.002, 0.02");
                    values ("0.022493, 0.0578937", \
                        "0.0727833, 0.12629");
                }
            }
            timing () {
                related_pin : "A1";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (recapo_del_2x2) {
                    index_1 ("0.047, 0.38");
                    index_2 ("0.002, 0.02");
                    values ("0.0654814, 0.182709", \
                        "0.16134, 0.308869");
                }
                rise_transition (recapo_del_2x2) {
                    index_1 ("0.047, 0.38");
                    index_2 ("0.002, 0.02");
                    values ("0.0618179, 0.218957", \
                        "0.122835, 0.248751");
                }
                cell_fall (recapo_del_2x2) {
                    index_1 ("0.047, 0.38");
                    index_2 ("0.002, 0.02");
                    values ("0.0291138, 0.0637252", \
                        "0.0360823, 0.12134");
                }
                fall_transition (recapo_del_2x2) {
                    index_1 ("0.047, 0.38");
                    index_2 ("0.002, 0.02");
                    values ("0.022532, 0.0579651", \
                        "0.0727697, 0.126303");
                }
            }
            timing () {
                related_pin : "S";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise (recapo_del_2x2) {
                    index_1 ("0.047, 0.38");
                    index_2 ("0.002, 0.02");
                    values ("0.0906815, 0.205947", \
                        "0.108469, 0.223658");
                }
                rise_transition (recapo_del_2x2) {
                    index_1 ("0.047, 0.38");
                    index_2 ("0.002, 0.02");
                    values ("0.0525298, 0.210478", \
                        "0.0536027, 0.210716");
                }
                cell_fall (recapo_del_2x2) {
                    index_1 ("0.047, 0.38");
                    index_2 ("0.002, 0.02");
                    values ("0.0839525, 0.11944", \
                        "0.185784, 0.225273");
                }
                fall_transition (recapo_del_2x2) {
                    index_1 ("0.047, 0.38");
                    index_2 ("0.002, 0.02");
                    values ("0.0189442, 0.0584992", \
                        "0.0243712, 0.0614081");
                }
            }
            timing () {
                related_pin : "S";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (recapo_del_2x2) {
                    index_1 ("0.047, 0.38");
                    index_2 ("0.002, 0.02");
                    values ("0.0762531, 0.191414", \
                        "0.167667, 0.308038");
                }
                rise_transition (recapo_del_2x2) {
                    index_1 ("0.047, 0.38");
                    index_2 ("0.002, 0.02");
                    values ("0.0524671, 0.210315", \
                        "0.0895538, 0.226162");
                }
                cell_fall (recapo_del_2x2) {
                    index_1 ("0.047, 0.38");
                    index_2 ("0.002, 0.02");
                    values ("0.0294908, 0.063696", \
                        "0.0397231, 0.116619");
                }
                fall_transition (recapo_del_2x2) {
                    index_1 ("0.047, 0.38");
                    index_2 ("0.002, 0.02");
                    values ("0.0179903, 0.0571399", \
                        "0.0534601, 0.104206");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__nand2_1") {
        area : 3.7536;
        pin ("A") {
            direction : input;
            capacitance : 0.00194999;
            rise_capacitance : 0.00194451;
            fall_capacitance : 0.00195548;
        }
        pin ("B") {
            direction : input;
            capacitance : 0.00195587;
            rise_capacitance : 0.00199393;
            fall_capacitance : 0.0019178;
        }
        pin ("Y") {
            direction : output;
            function : "(!B) | (!A)";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (recapo_del_2x2) {
                    index_1 ("0.027, 0.22");
                    index_2 ("0.002, 0.02");
                    values ("0.0345294, 0.159621", \
                        "0.0888027, 0.235722");
                }
                rise_transition (recapo_del_2x2) {
                    index_1 ("0.027, 0.22");
                    index_2 ("0.002, 0.02");
                    values ("0.0270964, 0.201161", \
                        "0.061477, 0.206361");
                }
                cell_fall (recapo_del_2x2) {
                    index_1 ("0.027, 0.22");
                    index_2 ("0.002, 0.02");
                    values ("0.0218019, 0.0862775", \
                        "0.0316907, 0.143306");
                }
                fall_transition (recapo_del_2x2) {
                    index_1 ("0.027, 0.22");
                    index_2 ("0.002, 0.02");
                    values ("0.0158041, 0.0987575", \
                        "0.0461956, 0.125044");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (recapo_del_2x2) {
                    index_1 ("0.027, 0.22");
                    index_2 ("0.002, 0.02");
                    values ("0.0422809, 0.166109", \
                        "0.104203, 0.243461");
                }
                rise_transition (recapo_del_2x2) {
                    index_1 ("0.027, 0.22");
                    index_2 ("0.002, 0.02");
                    values ("0.0336796, 0.208092", \
                        "0.0656592, 0.212506");
                }
                cell_fall (recapo_del_2x2) {
                    index_1 ("0.027, 0.22");
                    index_2 ("0.002, 0.02");
                    values ("0.0237036, 0.0881311", \
                        "0.0357168, 0.136646");
                }
                fall_transition (recapo_del_2x2) {
                    index_1 ("0.027, 0.22");
                    index_2 ("0.002, 0.02");
                    values ("0.0151281, 0.098722", \
                        "0.0407544, 0.115217");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__nor3_4") {
        area : 16.2656;
        pin ("A") {
            direction : input;
            capacitance : 0.00802197;
            rise_capacitance : 0.00807795;
            fall_capacitance : 0.007966;
        }
        pin ("B") {
            direction : input;
            capacitance : 0.00789679;
            rise_capacitance : 0.008168;
            fall_capacitance : 0.00762559;
        }
        pin ("C") {
            direction : input;
            capacitance : 0.00788746;
            rise_capacitance : 0.00835256;
            fall_capacitance : 0.00742236;
        }
        pin ("Y") {
            direction : output;
            function : "(!A&!B&!C)";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (recapo_del_2x2) {
                    index_1 ("0.039, 0.31");
                    index_2 ("0.002, 0.02");
                    values ("0.0794245, 0.165841", \
                        "0.147579, 0.246718");
                }
                rise_transition (recapo_del_2x2) {
                    index_1 ("0.039, 0.31");
                    index_2 ("0.002, 0.02");
                    values ("0.0520724, 0.166969", \
                        "0.0742166, 0.177124");
                }
                cell_fall (recapo_del_2x2) {
                    index_1 ("0.039, 0.31");
                    index_2 ("0.002, 0.02");
                    values ("0.0182653, 0.0326811", \
                        "0.0252729, 0.0627559");
                }
                fall_transition (recapo_del_2x2) {
                    index_1 ("0.039, 0.31");
                    index_2 ("0.002, 0.02");
                    values ("0.0148405, 0.0255893", \
                        "0.046101, 0.0729266");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (recapo_del_2x2) {
                    index_1 ("0.039, 0.31");
                    index_2 ("0.002, 0.02");
                    values ("0.0696144, 0.156026", \
                        "0.139388, 0.249377");
                }
                rise_transition (recapo_del_2x2) {
                    index_1 ("0.039, 0.31");
                    index_2 ("0.002, 0.02");
                    values ("0.0521131, 0.167004", \
                        "0.0851645, 0.183512");
                }
                cell_fall (recapo_del_2x2) {
                    index_1 ("0.039, 0.31");
                    index_2 ("0.002, 0.02");
                    values ("0.0183173, 0.0322568", \
                        "0.0175252, 0.0569829");
                }
                fall_transition (recapo_del_2x2) {
                    index_1 ("0.039, 0.31");
                    index_2 ("0.002, 0.02");
                    values ("0.0129493, 0.0233942", \
                        "0.0410646, 0.0695682");
                }
            }
            timing () {
                related_pin : "C";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (recapo_del_2x2) {
                    index_1 ("0.039, 0.31");
                    index_2 ("0.002, 0.02");
                    values ("0.046142, 0.13227", \
                        "0.120343, 0.231777");
                }
                rise_transition (recapo_del_2x2) {
                    index_1 ("0.039, 0.31");
                    index_2 ("0.002, 0.02");
                    values ("0.048543, 0.166893", \
                        "0.0816375, 0.188854");
                }
                cell_fall (recapo_del_2x2) {
                    index_1 ("0.039, 0.31");
                    index_2 ("0.002, 0.02");
                    values ("0.0137161, 0.0294489", \
                        "0.000144341, 0.0468441");
                }
                fall_transition (recapo_del_2x2) {
                    index_1 ("0.039, 0.31");
                    index_2 ("0.002, 0.02");
                    values ("0.0113545, 0.0216923", \
                        "0.0385759, 0.0677006");
                }
            }
        }
    }
}
