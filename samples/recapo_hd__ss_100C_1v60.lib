/* Recapo recapo_hd__ss_100C_1v60: written by python -m recapo.liberty.writer from the project's own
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
            capacitance : 0.00187128;
            rise_capacitance : 0.00182622;
            fall_capacitance : 0.00191634;
        }
        pin ("A2") {
            direction : input;
            capacitance : 0.00187784;
            rise_capacitance : 0.00188136;
            fall_capacitance : 0.00187433;
        }
        pin ("B1") {
            direction : input;
            capacitance : 0.00184933;
            rise_capacitance : 0.00183341;
            fall_capacitance : 0.00186526;
        }
        pin ("B2") {
            direction : input;
            capacitance : 0.00185582;
            rise_capacitance : 0.00188908;
            fall_capacitance : 0.00182256;
        }
        pin ("C1") {
            direction : input;
            capacitance : 0.0018968;
            rise_capacitance : 0.00199584;
            fall_capacitance : 0.00179776;
        }
        pin ("Y") {
            direction : output;
            function : "(!A2&!B2&!C1) | (!A2&!B1&!C1) | (!A1&!B2&!C1) | (!A1&!B1&!C1)";
            timing () {
                related_pin : "A1";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (recapo_del_2x2) {
                    index_1 ("0.18, 1.4");
                    index_2 ("0.002, 0.02");
                    values ("0.316235, 0.938133", \
                        "0.677455, 1.3548");
                }
                rise_transition (recapo_del_2x2) {
                    index_1 ("0.18, 1.4");
                    index_2 ("0.002, 0.02");
                    values ("0.190075, 1.00109", \
                        "0.270492, 1.02299");
                }
                cell_fall (recapo_del_2x2) {
                    index_1 ("0.18, 1.4");
                    index_2 ("0.002, 0.02");
                    values ("0.127961, 0.301563", \
                        "0.334592, 0.701351");
                }
                fall_transition (recapo_del_2x2) {
                    index_1 ("0.18, 1.4");
                    index_2 ("0.002, 0.02");
                    values ("0.0881956, 0.288119", \
                        "0.262286, 0.496378");
                }
            }
            timing () {
                related_pin : "A2";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (recapo_del_2x2) {
                    index_1 ("0.18, 1.4");
                    index_2 ("0.002, 0.02");
                    values ("0.355725, 0.974091", \
                        "0.732655, 1.39627");
                }
                rise_transition (recapo_del_2x2) {
                    index_1 ("0.18, 1.4");
                    index_2 ("0.002, 0.02");
                    values ("0.217928, 1.03163", \
                        "0.293332, 1.05087");
                }
                cell_fall (recapo_del_2x2) {
                    index_1 ("0.18, 1.4");
                    index_2 ("0.002, 0.02");
                    values ("0.124568, 0.299834", \
                        "0.33164, 0.646872");
                }
                fall_transition (recapo_del_2x2) {
                    index_1 ("0.18, 1.4");
                    index_2 ("0.002, 0.02");
                    values ("0.0836823, 0.288255", \
                        "0.215926, 0.42612");
                }
            }
            timing () {
                related_pin : "B1";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (recapo_del_2x2) {
                    index_1 ("0.18, 1.4");
                    index_2 ("0.002, 0.02");
                    values ("0.285727, 0.907568", \
                        "0.661076, 1.37098");
                }
                rise_transition (recapo_del_2x2) {
                    index_1 ("0.18, 1.4");
                    index_2 ("0.002, 0.02");
                    values ("0.190161, 1.0011", \
                        "0.317883, 1.03001");
                }
                cell_fall (recapo_del_2x2) {
                    index_1 ("0.18, 1.4");
                    index_2 ("0.002, 0.02");
                    values ("0.118226, 0.284544", \
                        "0.268412, 0.666192");
                }
                fall_transition (recapo_del_2x2) {
                    index_1 ("0.18, 1.4");
                    index_2 ("0.002, 0.02");
                    values ("0.0797186, 0.275476", \
                        "0.258067, 0.492776");
                }
            }
            timing () {
                related_pin : "B2";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (recapo_del_2x2) {
                    index_1 ("0.18, 1.4");
                    index_2 ("0.002, 0.02");
                    values ("0.325215, 0.943522", \
                        "0.725732, 1.41252");
                }
                rise_transition (recapo_del_2x2) {
                    index_1 ("0.18, 1.4");
                    index_2 ("0.002, 0.02");
                    values ("0.218027, 1.03162", \
                        "0.335265, 1.05671");
                }
                cell_fall (recapo_del_2x2) {
                    index_1 ("0.18, 1.4");
                    index_2 ("0.002, 0.02");
                    values ("0.117562, 0.282887", \
                        "0.277541, 0.617081");
                }
                fall_transition (recapo_del_2x2) {
                    index_1 ("0.18, 1.4");
                    index_2 ("0.002, 0.02");
                    values ("0.0738035, 0.275348", \
                        "0.210845, 0.421034");
                }
            }
            timing () {
                related_pin : "C1";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (recapo_del_2x2) {
                    index_1 ("0.18, 1.4");
                    index_2 ("0.002, 0.02");
                    values ("0.269127, 0.890366", \
                        "0.697492, 1.39683");
                }
                rise_transition (recapo_del_2x2) {
                    index_1 ("0.18, 1.4");
                    index_2 ("0.002, 0.02");
                    values ("0.21599, 1.0317", \
                        "0.372797, 1.06373");
                }
                cell_fall (recapo_del_2x2) {
                    index_1 ("0.18, 1.4");
                    index_2 ("0.002, 0.02");
                    values ("0.0791534, 0.187752", \
                        "0.161284, 0.514575");
                }
                fall_transition (recapo_del_2x2) {
                    index_1 ("0.18, 1.4");
                    index_2 ("0.002, 0.02");
                    values ("0.0684331, 0.156561", \
                        "0.261458, 0.400037");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__clkbuf_8") {
        area : 13.7632;
        pin ("A") {
            direction : input;
            capacitance : 0.00314716;
            rise_capacitance : 0.00323265;
            fall_capacitance : 0.00306167;
        }
        pin ("X") {
            direction : output;
            function : "(A)";
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise (recapo_del_2x2) {
                    index_1 ("0.065, 0.52");
                    index_2 ("0.002, 0.02");
                    values ("0.130829, 0.166921", \
                        "0.29694, 0.339524");
                }
                rise_transition (recapo_del_2x2) {
                    index_1 ("0.065, 0.52");
                    index_2 ("0.002, 0.02");
                    values ("0.0262213, 0.0566536", \
                        "0.0373392, 0.0649997");
                }
                cell_fall (recapo_del_2x2) {
                    index_1 ("0.065, 0.52");
                    index_2 ("0.002, 0.02");
                    values ("0.153457, 0.187845", \
                        "0.36619, 0.403506");
                }
                fall_transition (recapo_del_2x2) {
                    index_1 ("0.065, 0.52");
                    index_2 ("0.002, 0.02");
                    values ("0.0253043, 0.0508665", \
                        "0.0319226, 0.0558503");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__fa_1") {
        area : 20.0192;
        pin ("A") {
            direction : input;
            capacitance : 0.00372893;
            rise_capacitance : 0.00374516;
            fall_capacitance : 0.0037127;
        }
        pin ("B") {
            direction : input;
            capacitance : 0.00356178;
            rise_capacitance : 0.00360101;
            fall_capacitance : 0.00352254;
        }
        pin ("CIN") {
            direction : input;
            capacitance : 0.00264541;
            rise_capacitance : 0.00271509;
            fall_capacitance : 0.00257573;
        }
        pin ("COUT") {
            direction : output;
            function : "(B&CIN) | (A&CIN) | (A&B)";
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise (recapo_del_2x2) {
                    index_1 ("0.3, 2.4");
                    index_2 ("0.002, 0.02");
                    values ("0.258462, 0.453689", \
                        "0.610049, 0.830032");
                }
                rise_transition (recapo_del_2x2) {
                    index_1 ("0.3, 2.4");
                    index_2 ("0.002, 0.02");
                    values ("0.0554914, 0.302273", \
                        "0.0960292, 0.31363");
                }
                cell_fall (recapo_del_2x2) {
                    index_1 ("0.3, 2.4");
                    index_2 ("0.002, 0.02");
                    values ("0.531238, 0.693176", \
                        "1.26865, 1.4577");
                }
                fall_transition (recapo_del_2x2) {
                    index_1 ("0.3, 2.4");
                    index_2 ("0.002, 0.02");
                    values ("0.0785712, 0.200054", \
                        "0.101808, 0.224606");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise (recapo_del_2x2) {
                    index_1 ("0.3, 2.4");
                    index_2 ("0.002, 0.02");
                    values ("0.2679, 0.463358", \
                        "0.606944, 0.827544");
                }
                rise_transition (recapo_del_2x2) {
                    index_1 ("0.3, 2.4");
                    index_2 ("0.002, 0.02");
                    values ("0.0615309, 0.302496", \
                        "0.103036, 0.319557");
                }
                cell_fall (recapo_del_2x2) {
                    index_1 ("0.3, 2.4");
                    index_2 ("0.002, 0.02");
                    values ("0.532845, 0.695048", \
                        "1.36582, 1.56104");
                }
                fall_transition (recapo_del_2x2) {
                    index_1 ("0.3, 2.4");
                    index_2 ("0.002, 0.02");
                    values ("0.0785424, 0.211978", \
                        "0.111155, 0.238022");
                }
            }
            timing () {
                related_pin : "CIN";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise (recapo_del_2x2) {
                    index_1 ("0.3, 2.4");
                    index_2 ("0.002, 0.02");
                    values ("0.261723, 0.459043", \
                        "0.59154, 0.817831");
                }
                rise_transition (recapo_del_2x2) {
                    index_1 ("0.3, 2.4");
                    index_2 ("0.002, 0.02");
                    values ("0.0627328, 0.302014", \
                        "0.118891, 0.321417");
                }
                cell_fall (recapo_del_2x2) {
                    index_1 ("0.3, 2.4");
                    index_2 ("0.002, 0.02");
                    values ("0.501929, 0.665659", \
                        "1.32812, 1.52559");
                }
                fall_transition (recapo_del_2x2) {
                    index_1 ("0.3, 2.4");
                    index_2 ("0.002, 0.02");
                    values ("0.0830463, 0.215482", \
                        "0.121041, 0.260749");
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
                    index_1 ("0.3, 2.4");
                    index_2 ("0.002, 0.02");
                    values ("0.274162, 0.473805", \
                        "0.59485, 0.817494");
                }
                rise_transition (recapo_del_2x2) {
                    index_1 ("0.3, 2.4");
                    index_2 ("0.002, 0.02");
                    values ("0.0656778, 0.304241", \
                        "0.0963496, 0.314351");
                }
                cell_fall (recapo_del_2x2) {
                    index_1 ("0.3, 2.4");
                    index_2 ("0.002, 0.02");
                    values ("0.658038, 0.829102", \
                        "1.31014, 1.49735");
                }
                fall_transition (recapo_del_2x2) {
                    index_1 ("0.3, 2.4");
                    index_2 ("0.002, 0.02");
                    values ("0.0916328, 0.207625", \
                        "0.10435, 0.22557");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (recapo_del_2x2) {
                    index_1 ("0.3, 2.4");
                    index_2 ("0.002, 0.02");
                    values ("0.697198, 0.894958", \
                        "1.45612, 1.65762");
                }
                rise_transition (recapo_del_2x2) {
                    index_1 ("0.3, 2.4");
                    index_2 ("0.002, 0.02");
                    values ("0.0742169, 0.302195", \
                        "0.0771859, 0.301636");
                }
                cell_fall (recapo_del_2x2) {
                    index_1 ("0.3, 2.4");
                    index_2 ("0.002, 0.02");
                    values ("0.535454, 0.673953", \
                        "0.906099, 1.04771");
                }
                fall_transition (recapo_del_2x2) {
                    index_1 ("0.3, 2.4");
                    index_2 ("0.002, 0.02");
                    values ("0.0710891, 0.195614", \
                        "0.0731573, 0.194984");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise (recapo_del_2x2) {
                    index_1 ("0.3, 2.4");
                    index_2 ("0.002, 0.02");
                    values ("0.279565, 0.480282", \
                        "0.625391, 0.846962");
                }
                rise_transition (recapo_del_2x2) {
                    index_1 ("0.3, 2.4");
                    index_2 ("0.002, 0.02");
                    values ("0.0643357, 0.305534", \
                        "0.0951677, 0.314889");
                }
                cell_fall (recapo_del_2x2) {
                    index_1 ("0.3, 2.4");
                    index_2 ("0.002, 0.02");
                    values ("0.652965, 0.825106", \
                        "1.38706, 1.57838");
                }
                fall_transition (recapo_del_2x2) {
                    index_1 ("0.3, 2.4");
                    index_2 ("0.002, 0.02");
                    values ("0.0932868, 0.208672", \
                        "0.107493, 0.230725");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (recapo_del_2x2) {
                    index_1 ("0.3, 2.4");
                    index_2 ("0.002, 0.02");
                    values ("0.695173, 0.892704", \
                        "1.55836, 1.7599");
                }
                rise_transition (recapo_del_2x2) {
                    index_1 ("0.3, 2.4");
                    index_2 ("0.002, 0.02");
                    values ("0.0726866, 0.302365", \
                        "0.075734, 0.302786");
                }
                cell_fall (recapo_del_2x2) {
                    index_1 ("0.3, 2.4");
                    index_2 ("0.002, 0.02");
                    values ("0.558544, 0.702422", \
                        "0.897127, 1.03884");
                }
                fall_transition (recapo_del_2x2) {
                    index_1 ("0.3, 2.4");
                    index_2 ("0.002, 0.02");
                    values ("0.0720259, 0.193932", \
                        "0.0734169, 0.193198");
                }
            }
            timing () {
                related_pin : "CIN";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise (recapo_del_2x2) {
                    index_1 ("0.3, 2.4");
                    index_2 ("0.002, 0.02");
                    values ("0.280925, 0.480193", \
                        "0.600611, 0.819217");
                }
                rise_transition (recapo_del_2x2) {
                    index_1 ("0.3, 2.4");
                    index_2 ("0.002, 0.02");
                    values ("0.0636963, 0.304432", \
                        "0.104249, 0.31763");
                }
                cell_fall (recapo_del_2x2) {
                    index_1 ("0.3, 2.4");
                    index_2 ("0.002, 0.02");
                    values ("0.614499, 0.785123", \
                        "1.42955, 1.61608");
                }
                fall_transition (recapo_del_2x2) {
                    index_1 ("0.3, 2.4");
                    index_2 ("0.002, 0.02");
                    values ("0.0889178, 0.208285", \
                        "0.112299, 0.22483");
                }
            }
            timing () {
                related_pin : "CIN";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (recapo_del_2x2) {
                    index_1 ("0.3, 2.4");
                    index_2 ("0.002, 0.02");
                    values ("0.667946, 0.861858", \
                        "1.52187, 1.71657");
                }
                rise_transition (recapo_del_2x2) {
                    index_1 ("0.3, 2.4");
                    index_2 ("0.002, 0.02");
                    values ("0.0705088, 0.302938", \
                        "0.0739782, 0.303378");
                }
                cell_fall (recapo_del_2x2) {
                    index_1 ("0.3, 2.4");
                    index_2 ("0.002, 0.02");
                    values ("0.559222, 0.703026", \
                        "0.886191, 1.02734");
                }
                fall_transition (recapo_del_2x2) {
                    index_1 ("0.3, 2.4");
                    index_2 ("0.002, 0.02");
                    values ("0.0725022, 0.181399", \
                        "0.0707672, 0.180792");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__inv_1") {
        area : 3.7536;
        pin ("A") {
            direction : input;
            capacitance : 0.00188722;
            rise_capacitance : 0.00190843;
            fall_capacitance : 0.00186601;
        }
        pin ("Y") {
            direction : output;
            function : "(!A)";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (recapo_del_2x2) {
                    index_1 ("0.034, 0.27");
                    index_2 ("0.002, 0.02");
                    values ("0.0508091, 0.236202", \
                        "0.147324, 0.352782");
                }
                rise_transition (recapo_del_2x2) {
                    index_1 ("0.034, 0.27");
                    index_2 ("0.002, 0.02");
                    values ("0.0373253, 0.294211", \
                        "0.0768094, 0.294272");
                }
                cell_fall (recapo_del_2x2) {
                    index_1 ("0.034, 0.27");
                    index_2 ("0.002, 0.02");
                    values ("0.032022, 0.120979", \
                        "0.0823865, 0.222398");
                }
                fall_transition (recapo_del_2x2) {
                    index_1 ("0.034, 0.27");
                    index_2 ("0.002, 0.02");
                    values ("0.0180625, 0.134036", \
                        "0.057257, 0.151534");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__mux2i_2") {
        area : 13.7632;
        pin ("A0") {
            direction : input;
            capacitance : 0.00366306;
            rise_capacitance : 0.00372239;
            fall_capacitance : 0.00360373;
        }
        pin ("A1") {
            direction : input;
            capacitance : 0.00366282;
            rise_capacitance : 0.00372214;
            fall_capacitance : 0.0036035;
        }
        pin ("S") {
            direction : input;
            capacitance : 0.00573683;
            rise_capacitance : 0.00576507;
            fall_capacitance : 0.00570859;
        }
        pin ("Y") {
            direction : output;
            function : "(!A0&!S) | (!A1&S)";
            timing () {
                related_pin : "A0";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (recapo_del_2x2) {
                    index_1 ("0.085, 0.68");
                    index_2 ("0.002, 0.02");
                    values ("0.123849, 0.328417", \
                        "0.333715, 0.589821");
                }
                rise_transition (recapo_del_2x2) {
                    index_1 ("0.085, 0.68");
                    index_2 ("0.002, 0.02");
                    values ("0.10496, 0.372878", \
                        "0.221846, 0.413196");
                }
                cell_fall (recapo_del_2x2) {
                    index_1 ("0.085, 0.68");
                    index_2 ("0.002, 0.02");
                    values ("0.0728688, 0.156726", \
                        "0.176483, 0.352009");
                }
                fall_transition (recapo_del_2x2) {
                    index_1 ("0.085, 0.68");
                    index_2 ("0.002, 0.02");
                    values ("0.0460792, 0.145786", \
                        "0.14953, 0.251082");
                }
            }
            timing () {
                related_pin : "A1";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (recapo_del_2x2) {
                    index_1 ("0.085, 0.68");
                    index_2 ("0.002, 0.02");
                    values ("0.123736, 0.328472", \
                        "0.333736, 0.589826");
                }
                rise_transition (recapo_del_2x2) {
                    index_1 ("0.085, 0.68");
                    index_2 ("0.002, 0.02");
                    values ("0.104882, 0.373022", \
                        "0.221827, 0.413198");
                }
                cell_fall (recapo_del_2x2) {
                    index_1 ("0.085, 0.68");
                    index_2 ("0.002, 0.02");
                    values ("0.072977, 0.156929", \
                        "0.176467, 0.352013");
                }
                fall_transition (recapo_del_2x2) {
                    index_1 ("0.085, 0.68");
                    index_2 ("0.002, 0.02");
                    values ("0.0462338, 0.145792", \
                        "0.149522, 0.251145");
                }
            }
            timing () {
                related_pin : "S";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise (recapo_del_2x2) {
                    index_1 ("0.085, 0.68");
                    index_2 ("0.002, 0.02");
                    values ("0.181124, 0.381852", \
                        "0.305129, 0.50665");
                }
                rise_transition (recapo_del_2x2) {
                    index_1 ("0.085, 0.68");
                    index_2 ("0.002, 0.02");
                    values ("0.0882598, 0.354324", \
                        "0.0899076, 0.355053");
                }
                cell_fall (recapo_del_2x2) {
                    index_1 ("0.085, 0.68");
                    index_2 ("0.002, 0.02");
                    values ("0.16452, 0.24915", \
                        "0.40182, 0.490237");
                }
                fall_transition (recapo_del_2x2) {
                    index_1 ("0.085, 0.68");
                    index_2 ("0.002, 0.02");
                    values ("0.0410863, 0.144514", \
                        "0.0458273, 0.1467");
                }
            }
            timing () {
                related_pin : "S";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (recapo_del_2x2) {
                    index_1 ("0.085, 0.68");
                    index_2 ("0.002, 0.02");
                    values ("0.143548, 0.344577", \
                        "0.344471, 0.583936");
                }
                rise_transition (recapo_del_2x2) {
                    index_1 ("0.085, 0.68");
                    index_2 ("0.002, 0.02");
                    values ("0.0879265, 0.353883", \
                        "0.14324, 0.376212");
                }
                cell_fall (recapo_del_2x2) {
                    index_1 ("0.085, 0.68");
                    index_2 ("0.002, 0.02");
                    values ("0.0747639, 0.157694", \
                        "0.181095, 0.32834");
                }
                fall_transition (recapo_del_2x2) {
                    index_1 ("0.085, 0.68");
                    index_2 ("0.002, 0.02");
                    values ("0.0384459, 0.142966", \
                        "0.0978401, 0.205445");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__nand2_1") {
        area : 3.7536;
        pin ("A") {
            direction : input;
            capacitance : 0.00186391;
            rise_capacitance : 0.00186096;
            fall_capacitance : 0.00186686;
        }
        pin ("B") {
            direction : input;
            capacitance : 0.00186818;
            rise_capacitance : 0.00191697;
            fall_capacitance : 0.00181939;
        }
        pin ("Y") {
            direction : output;
            function : "(!B) | (!A)";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (recapo_del_2x2) {
                    index_1 ("0.04, 0.32");
                    index_2 ("0.002, 0.02");
                    values ("0.0572081, 0.243139", \
                        "0.168435, 0.381377");
                }
                rise_transition (recapo_del_2x2) {
                    index_1 ("0.04, 0.32");
                    index_2 ("0.002, 0.02");
                    values ("0.0412555, 0.298027", \
                        "0.0890982, 0.299257");
                }
                cell_fall (recapo_del_2x2) {
                    index_1 ("0.04, 0.32");
                    index_2 ("0.002, 0.02");
                    values ("0.0496354, 0.211212", \
                        "0.115913, 0.320851");
                }
                fall_transition (recapo_del_2x2) {
                    index_1 ("0.04, 0.32");
                    index_2 ("0.002, 0.02");
                    values ("0.0354852, 0.249104", \
                        "0.0819204, 0.258151");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (recapo_del_2x2) {
                    index_1 ("0.04, 0.32");
                    index_2 ("0.002, 0.02");
                    values ("0.0678895, 0.252877", \
                        "0.190716, 0.392504");
                }
                rise_transition (recapo_del_2x2) {
                    index_1 ("0.04, 0.32");
                    index_2 ("0.002, 0.02");
                    values ("0.0497182, 0.307052", \
                        "0.0905382, 0.307818");
                }
                cell_fall (recapo_del_2x2) {
                    index_1 ("0.04, 0.32");
                    index_2 ("0.002, 0.02");
                    values ("0.0553592, 0.216406", \
                        "0.1204, 0.31084");
                }
                fall_transition (recapo_del_2x2) {
                    index_1 ("0.04, 0.32");
                    index_2 ("0.002, 0.02");
                    values ("0.0356239, 0.249107", \
                        "0.0662766, 0.255387");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__nor3_4") {
        area : 16.2656;
        pin ("A") {
            direction : input;
            capacitance : 0.00759797;
            rise_capacitance : 0.00754131;
            fall_capacitance : 0.00765462;
        }
        pin ("B") {
            direction : input;
            capacitance : 0.00749666;
            rise_capacitance : 0.00766194;
            fall_capacitance : 0.00733137;
        }
        pin ("C") {
            direction : input;
            capacitance : 0.00752006;
            rise_capacitance : 0.00795175;
            fall_capacitance : 0.00708838;
        }
        pin ("Y") {
            direction : output;
            function : "(!A&!B&!C)";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (recapo_del_2x2) {
                    index_1 ("0.076, 0.6");
                    index_2 ("0.002, 0.02");
                    values ("0.160552, 0.318278", \
                        "0.328328, 0.505974");
                }
                rise_transition (recapo_del_2x2) {
                    index_1 ("0.076, 0.6");
                    index_2 ("0.002, 0.02");
                    values ("0.0910516, 0.293953", \
                        "0.122512, 0.309229");
                }
                cell_fall (recapo_del_2x2) {
                    index_1 ("0.076, 0.6");
                    index_2 ("0.002, 0.02");
                    values ("0.049259, 0.0759092", \
                        "0.14081, 0.216672");
                }
                fall_transition (recapo_del_2x2) {
                    index_1 ("0.076, 0.6");
                    index_2 ("0.002, 0.02");
                    values ("0.0265553, 0.0518311", \
                        "0.0877242, 0.13852");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (recapo_del_2x2) {
                    index_1 ("0.076, 0.6");
                    index_2 ("0.002, 0.02");
                    values ("0.141821, 0.29954", \
                        "0.305406, 0.499049");
                }
                rise_transition (recapo_del_2x2) {
                    index_1 ("0.076, 0.6");
                    index_2 ("0.002, 0.02");
                    values ("0.0908692, 0.293965", \
                        "0.141953, 0.318671");
                }
                cell_fall (recapo_del_2x2) {
                    index_1 ("0.076, 0.6");
                    index_2 ("0.002, 0.02");
                    values ("0.0485211, 0.0744398", \
                        "0.122182, 0.204298");
                }
                fall_transition (recapo_del_2x2) {
                    index_1 ("0.076, 0.6");
                    index_2 ("0.002, 0.02");
                    values ("0.0237445, 0.0476784", \
                        "0.0828382, 0.13545");
                }
            }
            timing () {
                related_pin : "C";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (recapo_del_2x2) {
                    index_1 ("0.076, 0.6");
                    index_2 ("0.002, 0.02");
                    values ("0.095621, 0.254302", \
                        "0.260411, 0.469544");
                }
                rise_transition (recapo_del_2x2) {
                    index_1 ("0.076, 0.6");
                    index_2 ("0.002, 0.02");
                    values ("0.0863275, 0.293917", \
                        "0.155641, 0.329885");
                }
                cell_fall (recapo_del_2x2) {
                    index_1 ("0.076, 0.6");
                    index_2 ("0.002, 0.02");
                    values ("0.0389847, 0.0685605", \
                        "0.0818186, 0.182921");
                }
                fall_transition (recapo_del_2x2) {
                    index_1 ("0.076, 0.6");
                    index_2 ("0.002, 0.02");
                    values ("0.0224639, 0.043675", \
                        "0.0829709, 0.134729");
                }
            }
        }
    }
}
