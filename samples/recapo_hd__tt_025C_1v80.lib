/* Recapo recapo_hd__tt_025C_1v80: written by python -m recapo.liberty.writer from the project's own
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
            capacitance : 0.00191692;
            rise_capacitance : 0.00187299;
            fall_capacitance : 0.00196085;
        }
        pin ("A2") {
            direction : input;
            capacitance : 0.00192444;
            rise_capacitance : 0.00192525;
            fall_capacitance : 0.00192362;
        }
        pin ("B1") {
            direction : input;
            capacitance : 0.00190479;
            rise_capacitance : 0.00190151;
            fall_capacitance : 0.00190807;
        }
        pin ("B2") {
            direction : input;
            capacitance : 0.00190708;
            rise_capacitance : 0.00194436;
            fall_capacitance : 0.00186979;
        }
        pin ("C1") {
            direction : input;
            capacitance : 0.00194873;
            rise_capacitance : 0.00205239;
            fall_capacitance : 0.00184507;
        }
        pin ("Y") {
            direction : output;
            function : "(!A2&!B2&!C1) | (!A2&!B1&!C1) | (!A1&!B2&!C1) | (!A1&!B1&!C1)";
            timing () {
                related_pin : "A1";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (recapo_del_2x2) {
                    index_1 ("0.12, 0.95");
                    index_2 ("0.002, 0.02");
                    values ("0.207329, 0.63129", \
                        "0.433441, 0.896369");
                }
                rise_transition (recapo_del_2x2) {
                    index_1 ("0.12, 0.95");
                    index_2 ("0.002, 0.02");
                    values ("0.133707, 0.69618", \
                        "0.192488, 0.712521");
                }
                cell_fall (recapo_del_2x2) {
                    index_1 ("0.12, 0.95");
                    index_2 ("0.002, 0.02");
                    values ("0.0752984, 0.181388", \
                        "0.157149, 0.396693");
                }
                fall_transition (recapo_del_2x2) {
                    index_1 ("0.12, 0.95");
                    index_2 ("0.002, 0.02");
                    values ("0.0586207, 0.173673", \
                        "0.172897, 0.329455");
                }
            }
            timing () {
                related_pin : "A2";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (recapo_del_2x2) {
                    index_1 ("0.12, 0.95");
                    index_2 ("0.002, 0.02");
                    values ("0.235018, 0.655854", \
                        "0.472029, 0.924875");
                }
                rise_transition (recapo_del_2x2) {
                    index_1 ("0.12, 0.95");
                    index_2 ("0.002, 0.02");
                    values ("0.154393, 0.718502", \
                        "0.208977, 0.732974");
                }
                cell_fall (recapo_del_2x2) {
                    index_1 ("0.12, 0.95");
                    index_2 ("0.002, 0.02");
                    values ("0.0731083, 0.179767", \
                        "0.156726, 0.367414");
                }
                fall_transition (recapo_del_2x2) {
                    index_1 ("0.12, 0.95");
                    index_2 ("0.002, 0.02");
                    values ("0.0542427, 0.173781", \
                        "0.147044, 0.280809");
                }
            }
            timing () {
                related_pin : "B1";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (recapo_del_2x2) {
                    index_1 ("0.12, 0.95");
                    index_2 ("0.002, 0.02");
                    values ("0.188217, 0.612127", \
                        "0.430962, 0.918337");
                }
                rise_transition (recapo_del_2x2) {
                    index_1 ("0.12, 0.95");
                    index_2 ("0.002, 0.02");
                    values ("0.133819, 0.696195", \
                        "0.224683, 0.717902");
                }
                cell_fall (recapo_del_2x2) {
                    index_1 ("0.12, 0.95");
                    index_2 ("0.002, 0.02");
                    values ("0.0684845, 0.171791", \
                        "0.115696, 0.373928");
                }
                fall_transition (recapo_del_2x2) {
                    index_1 ("0.12, 0.95");
                    index_2 ("0.002, 0.02");
                    values ("0.0537394, 0.166316", \
                        "0.167135, 0.325928");
                }
            }
            timing () {
                related_pin : "B2";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (recapo_del_2x2) {
                    index_1 ("0.12, 0.95");
                    index_2 ("0.002, 0.02");
                    values ("0.215843, 0.636687", \
                        "0.476627, 0.946901");
                }
                rise_transition (recapo_del_2x2) {
                    index_1 ("0.12, 0.95");
                    index_2 ("0.002, 0.02");
                    values ("0.154522, 0.718499", \
                        "0.238432, 0.737551");
                }
                cell_fall (recapo_del_2x2) {
                    index_1 ("0.12, 0.95");
                    index_2 ("0.002, 0.02");
                    values ("0.067874, 0.170147", \
                        "0.121855, 0.348085");
                }
                fall_transition (recapo_del_2x2) {
                    index_1 ("0.12, 0.95");
                    index_2 ("0.002, 0.02");
                    values ("0.0480602, 0.166408", \
                        "0.14225, 0.276793");
                }
            }
            timing () {
                related_pin : "C1";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (recapo_del_2x2) {
                    index_1 ("0.12, 0.95");
                    index_2 ("0.002, 0.02");
                    values ("0.179271, 0.601872", \
                        "0.459507, 0.934177");
                }
                rise_transition (recapo_del_2x2) {
                    index_1 ("0.12, 0.95");
                    index_2 ("0.002, 0.02");
                    values ("0.152944, 0.718446", \
                        "0.257326, 0.743325");
                }
                cell_fall (recapo_del_2x2) {
                    index_1 ("0.12, 0.95");
                    index_2 ("0.002, 0.02");
                    values ("0.0454645, 0.118776", \
                        "0.049701, 0.280277");
                }
                fall_transition (recapo_del_2x2) {
                    index_1 ("0.12, 0.95");
                    index_2 ("0.002, 0.02");
                    values ("0.045628, 0.102493", \
                        "0.16937, 0.272759");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__clkbuf_8") {
        area : 13.7632;
        pin ("A") {
            direction : input;
            capacitance : 0.00320502;
            rise_capacitance : 0.00332001;
            fall_capacitance : 0.00309004;
        }
        pin ("X") {
            direction : output;
            function : "(A)";
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise (recapo_del_2x2) {
                    index_1 ("0.044, 0.35");
                    index_2 ("0.002, 0.02");
                    values ("0.0790706, 0.103085", \
                        "0.160434, 0.189763");
                }
                rise_transition (recapo_del_2x2) {
                    index_1 ("0.044, 0.35");
                    index_2 ("0.002, 0.02");
                    values ("0.0173805, 0.0386198", \
                        "0.02587, 0.0454023");
                }
                cell_fall (recapo_del_2x2) {
                    index_1 ("0.044, 0.35");
                    index_2 ("0.002, 0.02");
                    values ("0.101712, 0.124379", \
                        "0.232513, 0.258061");
                }
                fall_transition (recapo_del_2x2) {
                    index_1 ("0.044, 0.35");
                    index_2 ("0.002, 0.02");
                    values ("0.0175298, 0.0329492", \
                        "0.0228705, 0.0377827");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__fa_1") {
        area : 20.0192;
        pin ("A") {
            direction : input;
            capacitance : 0.00389935;
            rise_capacitance : 0.0039165;
            fall_capacitance : 0.00388221;
        }
        pin ("B") {
            direction : input;
            capacitance : 0.00369605;
            rise_capacitance : 0.00374211;
            fall_capacitance : 0.00364999;
        }
        pin ("CIN") {
            direction : input;
            capacitance : 0.00274569;
            rise_capacitance : 0.00282108;
            fall_capacitance : 0.00267029;
        }
        pin ("COUT") {
            direction : output;
            function : "(B&CIN) | (A&CIN) | (A&B)";
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise (recapo_del_2x2) {
                    index_1 ("0.18, 1.4");
                    index_2 ("0.002, 0.02");
                    values ("0.141849, 0.279863", \
                        "0.241497, 0.391772");
                }
                rise_transition (recapo_del_2x2) {
                    index_1 ("0.18, 1.4");
                    index_2 ("0.002, 0.02");
                    values ("0.0404183, 0.219995", \
                        "0.0613364, 0.224722");
                }
                cell_fall (recapo_del_2x2) {
                    index_1 ("0.18, 1.4");
                    index_2 ("0.002, 0.02");
                    values ("0.304314, 0.411264", \
                        "0.676405, 0.799891");
                }
                fall_transition (recapo_del_2x2) {
                    index_1 ("0.18, 1.4");
                    index_2 ("0.002, 0.02");
                    values ("0.0530507, 0.128632", \
                        "0.0653521, 0.144738");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise (recapo_del_2x2) {
                    index_1 ("0.18, 1.4");
                    index_2 ("0.002, 0.02");
                    values ("0.150795, 0.289294", \
                        "0.250792, 0.400619");
                }
                rise_transition (recapo_del_2x2) {
                    index_1 ("0.18, 1.4");
                    index_2 ("0.002, 0.02");
                    values ("0.0425012, 0.220459", \
                        "0.0627758, 0.227722");
                }
                cell_fall (recapo_del_2x2) {
                    index_1 ("0.18, 1.4");
                    index_2 ("0.002, 0.02");
                    values ("0.307455, 0.414333", \
                        "0.743644, 0.872093");
                }
                fall_transition (recapo_del_2x2) {
                    index_1 ("0.18, 1.4");
                    index_2 ("0.002, 0.02");
                    values ("0.0517708, 0.135871", \
                        "0.0736094, 0.152241");
                }
            }
            timing () {
                related_pin : "CIN";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise (recapo_del_2x2) {
                    index_1 ("0.18, 1.4");
                    index_2 ("0.002, 0.02");
                    values ("0.146162, 0.284389", \
                        "0.241168, 0.393381");
                }
                rise_transition (recapo_del_2x2) {
                    index_1 ("0.18, 1.4");
                    index_2 ("0.002, 0.02");
                    values ("0.0439575, 0.220193", \
                        "0.0702902, 0.22774");
                }
                cell_fall (recapo_del_2x2) {
                    index_1 ("0.18, 1.4");
                    index_2 ("0.002, 0.02");
                    values ("0.291016, 0.396956", \
                        "0.720169, 0.85084");
                }
                fall_transition (recapo_del_2x2) {
                    index_1 ("0.18, 1.4");
                    index_2 ("0.002, 0.02");
                    values ("0.0484552, 0.138193", \
                        "0.0748576, 0.167137");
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
                    index_1 ("0.18, 1.4");
                    index_2 ("0.002, 0.02");
                    values ("0.146931, 0.287079", \
                        "0.230943, 0.382233");
                }
                rise_transition (recapo_del_2x2) {
                    index_1 ("0.18, 1.4");
                    index_2 ("0.002, 0.02");
                    values ("0.0421889, 0.220247", \
                        "0.0573104, 0.22488");
                }
                cell_fall (recapo_del_2x2) {
                    index_1 ("0.18, 1.4");
                    index_2 ("0.002, 0.02");
                    values ("0.374286, 0.484055", \
                        "0.691007, 0.812545");
                }
                fall_transition (recapo_del_2x2) {
                    index_1 ("0.18, 1.4");
                    index_2 ("0.002, 0.02");
                    values ("0.0539438, 0.134169", \
                        "0.067536, 0.144987");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (recapo_del_2x2) {
                    index_1 ("0.18, 1.4");
                    index_2 ("0.002, 0.02");
                    values ("0.39956, 0.539957", \
                        "0.783858, 0.924949");
                }
                rise_transition (recapo_del_2x2) {
                    index_1 ("0.18, 1.4");
                    index_2 ("0.002, 0.02");
                    values ("0.0468855, 0.219628", \
                        "0.0509203, 0.219954");
                }
                cell_fall (recapo_del_2x2) {
                    index_1 ("0.18, 1.4");
                    index_2 ("0.002, 0.02");
                    values ("0.296797, 0.38793", \
                        "0.406402, 0.497221");
                }
                fall_transition (recapo_del_2x2) {
                    index_1 ("0.18, 1.4");
                    index_2 ("0.002, 0.02");
                    values ("0.0443118, 0.124131", \
                        "0.0455839, 0.124425");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise (recapo_del_2x2) {
                    index_1 ("0.18, 1.4");
                    index_2 ("0.002, 0.02");
                    values ("0.152709, 0.29325", \
                        "0.252023, 0.403338");
                }
                rise_transition (recapo_del_2x2) {
                    index_1 ("0.18, 1.4");
                    index_2 ("0.002, 0.02");
                    values ("0.0401297, 0.220613", \
                        "0.062218, 0.224423");
                }
                cell_fall (recapo_del_2x2) {
                    index_1 ("0.18, 1.4");
                    index_2 ("0.002, 0.02");
                    values ("0.373896, 0.484232", \
                        "0.75102, 0.875811");
                }
                fall_transition (recapo_del_2x2) {
                    index_1 ("0.18, 1.4");
                    index_2 ("0.002, 0.02");
                    values ("0.0546077, 0.134719", \
                        "0.0711154, 0.147797");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (recapo_del_2x2) {
                    index_1 ("0.18, 1.4");
                    index_2 ("0.002, 0.02");
                    values ("0.400497, 0.540906", \
                        "0.854505, 0.99607");
                }
                rise_transition (recapo_del_2x2) {
                    index_1 ("0.18, 1.4");
                    index_2 ("0.002, 0.02");
                    values ("0.0468331, 0.219932", \
                        "0.0493942, 0.219984");
                }
                cell_fall (recapo_del_2x2) {
                    index_1 ("0.18, 1.4");
                    index_2 ("0.002, 0.02");
                    values ("0.310511, 0.40365", \
                        "0.39878, 0.490836");
                }
                fall_transition (recapo_del_2x2) {
                    index_1 ("0.18, 1.4");
                    index_2 ("0.002, 0.02");
                    values ("0.0462665, 0.121822", \
                        "0.0449447, 0.124021");
                }
            }
            timing () {
                related_pin : "CIN";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise (recapo_del_2x2) {
                    index_1 ("0.18, 1.4");
                    index_2 ("0.002, 0.02");
                    values ("0.156524, 0.297168", \
                        "0.249703, 0.398291");
                }
                rise_transition (recapo_del_2x2) {
                    index_1 ("0.18, 1.4");
                    index_2 ("0.002, 0.02");
                    values ("0.0414871, 0.220455", \
                        "0.0629888, 0.225801");
                }
                cell_fall (recapo_del_2x2) {
                    index_1 ("0.18, 1.4");
                    index_2 ("0.002, 0.02");
                    values ("0.350708, 0.460841", \
                        "0.783565, 0.906509");
                }
                fall_transition (recapo_del_2x2) {
                    index_1 ("0.18, 1.4");
                    index_2 ("0.002, 0.02");
                    values ("0.0543332, 0.133701", \
                        "0.0745034, 0.144684");
                }
            }
            timing () {
                related_pin : "CIN";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (recapo_del_2x2) {
                    index_1 ("0.18, 1.4");
                    index_2 ("0.002, 0.02");
                    values ("0.387707, 0.524071", \
                        "0.832014, 0.969819");
                }
                rise_transition (recapo_del_2x2) {
                    index_1 ("0.18, 1.4");
                    index_2 ("0.002, 0.02");
                    values ("0.0447497, 0.220157", \
                        "0.0474621, 0.220967");
                }
                cell_fall (recapo_del_2x2) {
                    index_1 ("0.18, 1.4");
                    index_2 ("0.002, 0.02");
                    values ("0.31465, 0.407033", \
                        "0.398693, 0.491145");
                }
                fall_transition (recapo_del_2x2) {
                    index_1 ("0.18, 1.4");
                    index_2 ("0.002, 0.02");
                    values ("0.0460996, 0.115176", \
                        "0.0441295, 0.116348");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__inv_1") {
        area : 3.7536;
        pin ("A") {
            direction : input;
            capacitance : 0.00193459;
            rise_capacitance : 0.00195404;
            fall_capacitance : 0.00191513;
        }
        pin ("Y") {
            direction : output;
            function : "(!A)";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (recapo_del_2x2) {
                    index_1 ("0.024, 0.2");
                    index_2 ("0.002, 0.02");
                    values ("0.0352849, 0.169977", \
                        "0.0993628, 0.250673");
                }
                rise_transition (recapo_del_2x2) {
                    index_1 ("0.024, 0.2");
                    index_2 ("0.002, 0.02");
                    values ("0.0271369, 0.215868", \
                        "0.057288, 0.216551");
                }
                cell_fall (recapo_del_2x2) {
                    index_1 ("0.024, 0.2");
                    index_2 ("0.002, 0.02");
                    values ("0.0206556, 0.0791342", \
                        "0.0431139, 0.145059");
                }
                fall_transition (recapo_del_2x2) {
                    index_1 ("0.024, 0.2");
                    index_2 ("0.002, 0.02");
                    values ("0.0121935, 0.086866", \
                        "0.0410902, 0.106483");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__mux2i_2") {
        area : 13.7632;
        pin ("A0") {
            direction : input;
            capacitance : 0.00375709;
            rise_capacitance : 0.00381672;
            fall_capacitance : 0.00369747;
        }
        pin ("A1") {
            direction : input;
            capacitance : 0.00375689;
            rise_capacitance : 0.00381636;
            fall_capacitance : 0.00369743;
        }
        pin ("S") {
            direction : input;
            capacitance : 0.00587758;
            rise_capacitance : 0.00590039;
            fall_capacitance : 0.00585478;
        }
        pin ("Y") {
            direction : output;
            function : "(!A0&!S) | (!A1&S)";
            timing () {
                related_pin : "A0";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (recapo_del_2x2) {
                    index_1 ("0.058, 0.46");
                    index_2 ("0.002, 0.02");
                    values ("0.0832508, 0.224667", \
                        "0.216128, 0.39281");
                }
                rise_transition (recapo_del_2x2) {
                    index_1 ("0.058, 0.46");
                    index_2 ("0.002, 0.02");
                    values ("0.0737541, 0.261332", \
                        "0.149842, 0.290966");
                }
                cell_fall (recapo_del_2x2) {
                    index_1 ("0.058, 0.46");
                    index_2 ("0.002, 0.02");
                    values ("0.0441582, 0.0950084", \
                        "0.0849133, 0.199831");
                }
                fall_transition (recapo_del_2x2) {
                    index_1 ("0.058, 0.46");
                    index_2 ("0.002, 0.02");
                    values ("0.0295996, 0.0873902", \
                        "0.0961907, 0.165387");
                }
            }
            timing () {
                related_pin : "A1";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (recapo_del_2x2) {
                    index_1 ("0.058, 0.46");
                    index_2 ("0.002, 0.02");
                    values ("0.0831726, 0.224689", \
                        "0.216129, 0.392813");
                }
                rise_transition (recapo_del_2x2) {
                    index_1 ("0.058, 0.46");
                    index_2 ("0.002, 0.02");
                    values ("0.0736963, 0.261412", \
                        "0.149831, 0.290971");
                }
                cell_fall (recapo_del_2x2) {
                    index_1 ("0.058, 0.46");
                    index_2 ("0.002, 0.02");
                    values ("0.0442111, 0.0951407", \
                        "0.0849069, 0.199828");
                }
                fall_transition (recapo_del_2x2) {
                    index_1 ("0.058, 0.46");
                    index_2 ("0.002, 0.02");
                    values ("0.02968, 0.0874391", \
                        "0.0961852, 0.165418");
                }
            }
            timing () {
                related_pin : "S";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise (recapo_del_2x2) {
                    index_1 ("0.058, 0.46");
                    index_2 ("0.002, 0.02");
                    values ("0.118652, 0.257435", \
                        "0.173307, 0.312339");
                }
                rise_transition (recapo_del_2x2) {
                    index_1 ("0.058, 0.46");
                    index_2 ("0.002, 0.02");
                    values ("0.0624076, 0.249881", \
                        "0.0637801, 0.250278");
                }
                cell_fall (recapo_del_2x2) {
                    index_1 ("0.058, 0.46");
                    index_2 ("0.002, 0.02");
                    values ("0.107699, 0.159846", \
                        "0.254673, 0.309539");
                }
                fall_transition (recapo_del_2x2) {
                    index_1 ("0.058, 0.46");
                    index_2 ("0.002, 0.02");
                    values ("0.0253383, 0.0874556", \
                        "0.0297085, 0.0894344");
                }
            }
            timing () {
                related_pin : "S";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (recapo_del_2x2) {
                    index_1 ("0.058, 0.46");
                    index_2 ("0.002, 0.02");
                    values ("0.0959998, 0.234915", \
                        "0.222273, 0.388323");
                }
                rise_transition (recapo_del_2x2) {
                    index_1 ("0.058, 0.46");
                    index_2 ("0.002, 0.02");
                    values ("0.0623988, 0.249636", \
                        "0.10222, 0.265719");
                }
                cell_fall (recapo_del_2x2) {
                    index_1 ("0.058, 0.46");
                    index_2 ("0.002, 0.02");
                    values ("0.0444387, 0.0949764", \
                        "0.0881341, 0.187015");
                }
                fall_transition (recapo_del_2x2) {
                    index_1 ("0.058, 0.46");
                    index_2 ("0.002, 0.02");
                    values ("0.0242113, 0.0861116", \
                        "0.0671898, 0.135028");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__nand2_1") {
        area : 3.7536;
        pin ("A") {
            direction : input;
            capacitance : 0.00191293;
            rise_capacitance : 0.00191085;
            fall_capacitance : 0.00191502;
        }
        pin ("B") {
            direction : input;
            capacitance : 0.00191744;
            rise_capacitance : 0.00196212;
            fall_capacitance : 0.00187276;
        }
        pin ("Y") {
            direction : output;
            function : "(!B) | (!A)";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (recapo_del_2x2) {
                    index_1 ("0.029, 0.24");
                    index_2 ("0.002, 0.02");
                    values ("0.0399481, 0.175177", \
                        "0.113957, 0.271808");
                }
                rise_transition (recapo_del_2x2) {
                    index_1 ("0.029, 0.24");
                    index_2 ("0.002, 0.02");
                    values ("0.0298751, 0.218536", \
                        "0.0665169, 0.221126");
                }
                cell_fall (recapo_del_2x2) {
                    index_1 ("0.029, 0.24");
                    index_2 ("0.002, 0.02");
                    values ("0.0307248, 0.128283", \
                        "0.0625214, 0.202996");
                }
                fall_transition (recapo_del_2x2) {
                    index_1 ("0.029, 0.24");
                    index_2 ("0.002, 0.02");
                    values ("0.0218193, 0.149929", \
                        "0.0570545, 0.16488");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (recapo_del_2x2) {
                    index_1 ("0.029, 0.24");
                    index_2 ("0.002, 0.02");
                    values ("0.0480621, 0.182229", \
                        "0.130993, 0.280104");
                }
                rise_transition (recapo_del_2x2) {
                    index_1 ("0.029, 0.24");
                    index_2 ("0.002, 0.02");
                    values ("0.0366064, 0.225602", \
                        "0.0692021, 0.227612");
                }
                cell_fall (recapo_del_2x2) {
                    index_1 ("0.029, 0.24");
                    index_2 ("0.002, 0.02");
                    values ("0.0338647, 0.131121", \
                        "0.0663131, 0.193718");
                }
                fall_transition (recapo_del_2x2) {
                    index_1 ("0.029, 0.24");
                    index_2 ("0.002, 0.02");
                    values ("0.0213405, 0.149955", \
                        "0.0479481, 0.158927");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__nor3_4") {
        area : 16.2656;
        pin ("A") {
            direction : input;
            capacitance : 0.00783636;
            rise_capacitance : 0.00784006;
            fall_capacitance : 0.00783267;
        }
        pin ("B") {
            direction : input;
            capacitance : 0.00772556;
            rise_capacitance : 0.00795194;
            fall_capacitance : 0.00749917;
        }
        pin ("C") {
            direction : input;
            capacitance : 0.00773356;
            rise_capacitance : 0.008188;
            fall_capacitance : 0.00727911;
        }
        pin ("Y") {
            direction : output;
            function : "(!A&!B&!C)";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (recapo_del_2x2) {
                    index_1 ("0.05, 0.4");
                    index_2 ("0.002, 0.02");
                    values ("0.104003, 0.21171", \
                        "0.206335, 0.328313");
                }
                rise_transition (recapo_del_2x2) {
                    index_1 ("0.05, 0.4");
                    index_2 ("0.002, 0.02");
                    values ("0.0634814, 0.204197", \
                        "0.0869101, 0.215579");
                }
                cell_fall (recapo_del_2x2) {
                    index_1 ("0.05, 0.4");
                    index_2 ("0.002, 0.02");
                    values ("0.0293492, 0.0474181", \
                        "0.0653267, 0.11612");
                }
                fall_transition (recapo_del_2x2) {
                    index_1 ("0.05, 0.4");
                    index_2 ("0.002, 0.02");
                    values ("0.0183148, 0.0340761", \
                        "0.0593229, 0.0944127");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (recapo_del_2x2) {
                    index_1 ("0.05, 0.4");
                    index_2 ("0.002, 0.02");
                    values ("0.0918704, 0.199508", \
                        "0.193877, 0.327967");
                }
                rise_transition (recapo_del_2x2) {
                    index_1 ("0.05, 0.4");
                    index_2 ("0.002, 0.02");
                    values ("0.0635497, 0.204259", \
                        "0.100795, 0.222337");
                }
                cell_fall (recapo_del_2x2) {
                    index_1 ("0.05, 0.4");
                    index_2 ("0.002, 0.02");
                    values ("0.0288826, 0.0465895", \
                        "0.0537214, 0.107906");
                }
                fall_transition (recapo_del_2x2) {
                    index_1 ("0.05, 0.4");
                    index_2 ("0.002, 0.02");
                    values ("0.0161972, 0.0312258", \
                        "0.0548002, 0.0912392");
                }
            }
            timing () {
                related_pin : "C";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (recapo_del_2x2) {
                    index_1 ("0.05, 0.4");
                    index_2 ("0.002, 0.02");
                    values ("0.0614736, 0.169498", \
                        "0.166626, 0.308193");
                }
                rise_transition (recapo_del_2x2) {
                    index_1 ("0.05, 0.4");
                    index_2 ("0.002, 0.02");
                    values ("0.0595569, 0.204154", \
                        "0.103934, 0.229427");
                }
                cell_fall (recapo_del_2x2) {
                    index_1 ("0.05, 0.4");
                    index_2 ("0.002, 0.02");
                    values ("0.0226355, 0.0427617", \
                        "0.0278444, 0.0937407");
                }
                fall_transition (recapo_del_2x2) {
                    index_1 ("0.05, 0.4");
                    index_2 ("0.002, 0.02");
                    values ("0.0137796, 0.0288539", \
                        "0.0525688, 0.0899233");
                }
            }
        }
    }
}
