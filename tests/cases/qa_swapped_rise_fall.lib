/* Injected fault for QA rule (a), written by python -m recapo.liberty.qa --make-cases: rise_capacitance and fall_capacitance of sky130_fd_sc_hd__ebufn_4 pin A swapped (measured rise - fall +2.457 % of their mean, the largest at tt_025C_0v20). */
/* Recapo recapo_hd__tt_025C_0v20: written by python -m recapo.liberty.writer from the project's own
   ngspice runs (pin charge, truth table, NLDM; deck hashes in reports/liberty__tt_025C_0v20.json).
   Units, thresholds and the operating_conditions form follow the shipped sky130_fd_sc_hd header. */
library ("recapo_hd__tt_025C_0v20") {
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
    default_max_transition : 6.4e+07;
    nom_process : 1;
    nom_voltage : 0.2;
    nom_temperature : 25;
    operating_conditions ("tt_025C_0v20") {
        voltage : 0.2;
        process : 1;
        temperature : 25;
        tree_type : "balanced_tree";
    }
    default_operating_conditions : "tt_025C_0v20";
    lu_table_template (recapo_del_12x10) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12");
        index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
    }
    lu_table_template (recapo_con_4x4) {
        variable_1 : related_pin_transition;
        variable_2 : constrained_pin_transition;
        index_1 ("1, 2, 3, 4");
        index_2 ("1, 2, 3, 4");
    }
    lu_table_template (recapo_mpw_4) {
        variable_1 : related_pin_transition;
        index_1 ("1, 2, 3, 4");
    }
    cell ("sky130_fd_sc_hd__a221oi_1") {
        /* NOT FUNCTIONAL at tt_025C_0v20: truth table [c6b8b9272fc8] code 00000 (A1,A2,B1,B2,C1)
           gives Y = 0.07319 V = 36.6 % of Vdd (0.2 V), between the 20 % / 80 % logic thresholds;
           over the 32 codes: Y 0.80 .. 36.60 % of Vdd. Hence dont_use, no function and no timing on Y;
           the input pin capacitances are measured at this corner.
           Lowest functional supply on the 0.2..0.6 V grid (step 0.025 V) at tt 25 C: 0.325 V [truth_vmin 28dd55c8d1fd]. */
        dont_use : true;
        area : 8.7584;
        pin ("A1") {
            direction : input;
            capacitance : 0.00119064;
            rise_capacitance : 0.00118709;
            fall_capacitance : 0.00119419;
        }
        pin ("A2") {
            direction : input;
            capacitance : 0.0011843;
            rise_capacitance : 0.00118545;
            fall_capacitance : 0.00118315;
        }
        pin ("B1") {
            direction : input;
            capacitance : 0.00119396;
            rise_capacitance : 0.00119791;
            fall_capacitance : 0.00119001;
        }
        pin ("B2") {
            direction : input;
            capacitance : 0.00118644;
            rise_capacitance : 0.00119166;
            fall_capacitance : 0.00118122;
        }
        pin ("C1") {
            direction : input;
            capacitance : 0.00121241;
            rise_capacitance : 0.00121214;
            fall_capacitance : 0.00121268;
        }
        pin ("Y") {
            direction : output;
        }
    }
    cell ("sky130_fd_sc_hd__clkbuf_8") {
        /* NOT FUNCTIONAL at tt_025C_0v20: truth table [06bd6832dded] code 1 (A)
           gives X = 0.1567 V = 78.4 % of Vdd (0.2 V), between the 20 % / 80 % logic thresholds;
           over the 2 codes: X 13.05 .. 78.36 % of Vdd. Hence dont_use, no function and no timing on X;
           the input pin capacitances are measured at this corner.
           Lowest functional supply on the 0.2..0.6 V grid (step 0.025 V) at tt 25 C: 0.225 V [truth_vmin 1119e733a93c]. */
        dont_use : true;
        area : 13.7632;
        pin ("A") {
            direction : input;
            capacitance : 0.002172;
            rise_capacitance : 0.00218686;
            fall_capacitance : 0.00215715;
        }
        pin ("X") {
            direction : output;
        }
    }
    cell ("sky130_fd_sc_hd__dfxtp_1") {
        /* NOT FUNCTIONAL at tt_025C_0v20 (flop): truth run [dd81f74c4f3a]: job 0 (data {'D': 0}, stored 0), sample 1 after steps [{'CLK': 0, 'D': 0}, {'CLK': 1}]: Q = 0.1003 V is 50.2 % of Vdd, not a logic level (24 of 24 samples wrong)
           (0.2 V). Hence dont_use, no function, state or timing on Q;
           the input pin capacitances are measured at this corner.
           Lowest functional supply on the 0.2..0.6 V grid (step 0.025 V) at tt 25 C: 0.275 V [truth_vmin f22ee3e4ab7e]. */
        dont_use : true;
        area : 20.0192;
        pin ("CLK") {
            direction : input;
            capacitance : 0.000869787;
            rise_capacitance : 0.000871275;
            fall_capacitance : 0.0008683;
        }
        pin ("D") {
            direction : input;
            capacitance : 0.000695235;
            rise_capacitance : 0.00069596;
            fall_capacitance : 0.00069451;
        }
        pin ("Q") {
            direction : output;
        }
    }
    cell ("sky130_fd_sc_hd__dlxtp_1") {
        /* NOT FUNCTIONAL at tt_025C_0v20 (latch): truth run [1c4bb6b44e87]: job 0 (data {'D': 0}, stored 0), sample 0 after steps [{'GATE': 1, 'D': 0}]: Q = 0.06015 V is 30.1 % of Vdd, not a logic level (28 of 28 samples wrong)
           (0.2 V). Hence dont_use, no function, state or timing on Q;
           the input pin capacitances are measured at this corner.
           Lowest functional supply on the 0.2..0.6 V grid (step 0.025 V) at tt 25 C: 0.25 V [truth_vmin a89760219811]. */
        dont_use : true;
        area : 15.0144;
        pin ("D") {
            direction : input;
            capacitance : 0.000871935;
            rise_capacitance : 0.000871885;
            fall_capacitance : 0.000871985;
        }
        pin ("GATE") {
            direction : input;
            capacitance : 0.000870845;
            rise_capacitance : 0.000871995;
            fall_capacitance : 0.000869695;
        }
        pin ("Q") {
            direction : output;
        }
    }
    cell ("sky130_fd_sc_hd__ebufn_4") {
        /* NOT FUNCTIONAL at tt_025C_0v20 (tristate): truth run [91907970fca6]: code 11 (A,TE_B): Z = 0.1221 V pulled to 0 and 0.1271 V pulled to Vdd (61.0 / 63.5 % of Vdd): neither driven nor high-Z
           (0.2 V). Hence dont_use, no function, state or timing on Z;
           the input pin capacitances are measured at this corner.
           Lowest functional supply on the 0.2..0.6 V grid (step 0.025 V) at tt 25 C: 0.4 V [truth_vmin 8d0921734e10]. */
        dont_use : true;
        area : 16.2656;
        pin ("A") {
            direction : input;
            capacitance : 0.00133399;
            rise_capacitance : 0.00131761;
            fall_capacitance : 0.00135038;
        }
        pin ("TE_B") {
            direction : input;
            capacitance : 0.00359576;
            rise_capacitance : 0.00360869;
            fall_capacitance : 0.00358283;
        }
        pin ("Z") {
            direction : output;
        }
    }
    cell ("sky130_fd_sc_hd__fa_1") {
        /* NOT FUNCTIONAL at tt_025C_0v20: truth table [3e3728d3d522] code 110 (A,B,CIN)
           gives COUT = 0.1015 V = 50.8 % of Vdd (0.2 V), between the 20 % / 80 % logic thresholds;
           over the 8 codes: COUT 5.47 .. 71.67 %; SUM 13.85 .. 45.44 % of Vdd. Hence dont_use, no function and no timing on COUT, SUM;
           the input pin capacitances are measured at this corner.
           Lowest functional supply on the 0.2..0.6 V grid (step 0.025 V) at tt 25 C: 0.275 V [truth_vmin 54fc1664f519]. */
        dont_use : true;
        area : 20.0192;
        pin ("A") {
            direction : input;
            capacitance : 0.00246518;
            rise_capacitance : 0.00246541;
            fall_capacitance : 0.00246495;
        }
        pin ("B") {
            direction : input;
            capacitance : 0.00249565;
            rise_capacitance : 0.0024954;
            fall_capacitance : 0.0024959;
        }
        pin ("CIN") {
            direction : input;
            capacitance : 0.00187312;
            rise_capacitance : 0.0018729;
            fall_capacitance : 0.00187334;
        }
        pin ("COUT") {
            direction : output;
        }
        pin ("SUM") {
            direction : output;
        }
    }
    cell ("sky130_fd_sc_hd__inv_1") {
        area : 3.7536;
        pin ("A") {
            direction : input;
            capacitance : 0.00130985;
            rise_capacitance : 0.0013092;
            fall_capacitance : 0.00131049;
            max_transition : 6.4e+07;
        }
        pin ("Y") {
            direction : output;
            function : "(!A)";
            max_transition : 6.4e+07;
            max_capacitance : 0.07017;
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (recapo_del_12x10) {
                    index_1 ("230000, 1.04e+06, 2.141e+06, 3.638e+06, 5.673e+06, 8.44e+06, 1.22e+07, 1.731e+07, 2.426e+07, 3.371e+07, 4.655e+07, 6.4e+07");
                    index_2 ("0.0013, 0.002025, 0.003154, 0.004913, 0.007653, 0.01192, 0.01857, 0.02892, 0.04505, 0.07017");
                    values ("725429, 950772, 1.30295e+06, 1.85243e+06, 2.70906e+06, 4.0429e+06, 6.1219e+06, 9.35765e+06, 1.44001e+07, 2.2252e+07", \
                        "1.04665e+06, 1.23432e+06, 1.54822e+06, 2.05935e+06, 2.88e+06, 4.18488e+06, 6.23973e+06, 9.45694e+06, 1.44859e+07, 2.23307e+07", \
                        "1.60755e+06, 1.78678e+06, 2.04454e+06, 2.4981e+06, 3.25584e+06, 4.49578e+06, 6.49694e+06, 9.66743e+06, 1.46591e+07, 2.24744e+07", \
                        "2.25788e+06, 2.49349e+06, 2.80875e+06, 3.21586e+06, 3.89649e+06, 5.05322e+06, 6.96521e+06, 1.00478e+07, 1.4972e+07, 2.27282e+07", \
                        "3.07339e+06, 3.34589e+06, 3.73021e+06, 4.2445e+06, 4.89638e+06, 5.94327e+06, 7.73295e+06, 1.07023e+07, 1.55027e+07, 2.31636e+07", \
                        "4.14874e+06, 4.4424e+06, 4.8738e+06, 5.48099e+06, 6.288e+06, 7.30382e+06, 8.94479e+06, 1.1749e+07, 1.6386e+07, 2.38904e+07", \
                        "5.5948e+06, 5.89923e+06, 6.35902e+06, 7.03244e+06, 7.97338e+06, 9.20921e+06, 1.07708e+07, 1.3373e+07, 1.77762e+07, 2.50546e+07", \
                        "7.55358e+06, 7.86295e+06, 8.33775e+06, 9.05317e+06, 1.00936e+07, 1.15307e+07, 1.3392e+07, 1.5803e+07, 1.99375e+07, 2.68974e+07", \
                        "1.02147e+07, 1.05264e+07, 1.10084e+07, 1.17472e+07, 1.28544e+07, 1.44486e+07, 1.66211e+07, 1.9385e+07, 2.31609e+07, 2.97414e+07", \
                        "1.38317e+07, 1.41446e+07, 1.463e+07, 1.53804e+07, 1.65267e+07, 1.82315e+07, 2.0658e+07, 2.3909e+07, 2.7974e+07, 3.39982e+07", \
                        "1.87452e+07, 1.9059e+07, 1.95463e+07, 2.03022e+07, 2.14686e+07, 2.32419e+07, 2.58559e+07, 2.95178e+07, 3.43412e+07, 4.03429e+07", \
                        "2.54223e+07, 2.57366e+07, 2.62252e+07, 2.6984e+07, 2.81604e+07, 2.99706e+07, 3.27073e+07, 3.66891e+07, 4.2184e+07, 4.92707e+07");
                }
                rise_transition (recapo_del_12x10) {
                    index_1 ("230000, 1.04e+06, 2.141e+06, 3.638e+06, 5.673e+06, 8.44e+06, 1.22e+07, 1.731e+07, 2.426e+07, 3.371e+07, 4.655e+07, 6.4e+07");
                    index_2 ("0.0013, 0.002025, 0.003154, 0.004913, 0.007653, 0.01192, 0.01857, 0.02892, 0.04505, 0.07017");
                    values ("1.73596e+06, 2.39229e+06, 3.41377e+06, 5.00544e+06, 7.48458e+06, 1.13453e+07, 1.7362e+07, 2.67264e+07, 4.13203e+07, 6.4048e+07", \
                        "1.97153e+06, 2.54346e+06, 3.47725e+06, 5.00934e+06, 7.48116e+06, 1.13418e+07, 1.73603e+07, 2.67255e+07, 4.13194e+07, 6.40475e+07", \
                        "2.63571e+06, 3.13401e+06, 3.9703e+06, 5.34987e+06, 7.61857e+06, 1.1352e+07, 1.73561e+07, 2.67211e+07, 4.13168e+07, 6.40457e+07", \
                        "3.68358e+06, 4.10234e+06, 4.84065e+06, 6.10374e+06, 8.21623e+06, 1.16869e+07, 1.74188e+07, 2.6716e+07, 4.13118e+07, 6.40436e+07", \
                        "5.25365e+06, 5.57697e+06, 6.19805e+06, 7.32174e+06, 9.26823e+06, 1.25434e+07, 1.79329e+07, 2.68304e+07, 4.13015e+07, 6.40313e+07", \
                        "7.51457e+06, 7.74461e+06, 8.23079e+06, 9.18318e+06, 1.09289e+07, 1.39748e+07, 1.90952e+07, 2.7526e+07, 4.14325e+07, 6.402e+07", \
                        "1.07069e+07, 1.08398e+07, 1.11843e+07, 1.19425e+07, 1.34448e+07, 1.62043e+07, 2.1001e+07, 2.90539e+07, 4.22866e+07, 6.41319e+07", \
                        "1.51355e+07, 1.51894e+07, 1.53911e+07, 1.59416e+07, 1.71584e+07, 1.95686e+07, 2.39676e+07, 3.15604e+07, 4.4236e+07, 6.51104e+07", \
                        "2.11731e+07, 2.1215e+07, 2.13021e+07, 2.16373e+07, 2.25481e+07, 2.45407e+07, 2.84393e+07, 3.54669e+07, 4.75158e+07, 6.75207e+07", \
                        "2.93898e+07, 2.9424e+07, 2.94903e+07, 2.96416e+07, 3.02292e+07, 3.17663e+07, 3.50611e+07, 4.13753e+07, 5.26293e+07, 7.17414e+07", \
                        "4.05602e+07, 4.05879e+07, 4.06422e+07, 4.07488e+07, 4.10322e+07, 4.20811e+07, 4.46952e+07, 5.01456e+07, 6.03894e+07, 7.83887e+07", \
                        "5.5746e+07, 5.57684e+07, 5.58124e+07, 5.59004e+07, 5.6074e+07, 5.66337e+07, 5.85179e+07, 6.29629e+07, 7.19649e+07, 8.8552e+07");
                }
                cell_fall (recapo_del_12x10) {
                    index_1 ("230000, 1.04e+06, 2.141e+06, 3.638e+06, 5.673e+06, 8.44e+06, 1.22e+07, 1.731e+07, 2.426e+07, 3.371e+07, 4.655e+07, 6.4e+07");
                    index_2 ("0.0013, 0.002025, 0.003154, 0.004913, 0.007653, 0.01192, 0.01857, 0.02892, 0.04505, 0.07017");
                    values ("177247, 197939, 226987, 272722, 344474, 456483, 630598, 901675, 1.32324e+06, 1.98194e+06", \
                        "230863, 330326, 445855, 573789, 709990, 851095, 1.02233e+06, 1.2915e+06, 1.71382e+06, 2.37402e+06", \
                        "-14560, 162711, 381666, 636742, 918304, 1.21595e+06, 1.52148e+06, 1.83053e+06, 2.24653e+06, 2.90142e+06", \
                        "-499910, -260709, 53614.8, 442536, 894832, 1.39201e+06, 1.91504e+06, 2.44792e+06, 2.98188e+06, 3.62888e+06", \
                        "-1.23929e+06, -957176, -565382, -51508.6, 581008, 1.31162e+06, 2.1096e+06, 2.94231e+06, 3.78691e+06, 4.62855e+06", \
                        "-2.28422e+06, -1.97699e+06, -1.52956e+06, -910436, -104808, 876997, 2.00025e+06, 3.21391e+06, 4.4722e+06, 5.74015e+06", \
                        "-3.72048e+06, -3.402e+06, -2.92092e+06, -2.2229e+06, -1.26574e+06, -35150.1, 1.44614e+06, 3.11728e+06, 4.90562e+06, 6.74306e+06", \
                        "-5.67696e+06, -5.35542e+06, -4.85876e+06, -4.11059e+06, -3.03439e+06, -1.57738e+06, 269738, 2.45669e+06, 4.89248e+06, 7.46723e+06", \
                        "-8.33794e+06, -8.01677e+06, -7.51576e+06, -6.7428e+06, -5.58621e+06, -3.94266e+06, -1.74988e+06, 980435, 4.16408e+06, 7.65546e+06", \
                        "-1.19551e+07, -1.16351e+07, -1.11347e+07, -1.0354e+07, -9.15424e+06, -7.37668e+06, -4.88603e+06, -1.62435e+06, 2.36944e+06, 6.9433e+06", \
                        "-1.68688e+07, -1.65499e+07, -1.60513e+07, -1.52711e+07, -1.40557e+07, -1.21995e+07, -9.48171e+06, -5.74273e+06, -930861, 4.84679e+06", \
                        "-2.3546e+07, -2.32279e+07, -2.2731e+07, -2.19536e+07, -2.07372e+07, -1.88476e+07, -1.59845e+07, -1.18606e+07, -6.28442e+06, 747201");
                }
                fall_transition (recapo_del_12x10) {
                    index_1 ("230000, 1.04e+06, 2.141e+06, 3.638e+06, 5.673e+06, 8.44e+06, 1.22e+07, 1.731e+07, 2.426e+07, 3.371e+07, 4.655e+07, 6.4e+07");
                    index_2 ("0.0013, 0.002025, 0.003154, 0.004913, 0.007653, 0.01192, 0.01857, 0.02892, 0.04505, 0.07017");
                    values ("213100, 240487, 288730, 371168, 508367, 733447, 1.09559e+06, 1.67423e+06, 2.58788e+06, 4.01148e+06", \
                        "1.09545e+06, 1.13881e+06, 1.18247e+06, 1.21953e+06, 1.26898e+06, 1.38535e+06, 1.62096e+06, 2.06053e+06, 2.83517e+06, 4.14036e+06", \
                        "2.10682e+06, 2.19553e+06, 2.30274e+06, 2.41835e+06, 2.52721e+06, 2.61256e+06, 2.74946e+06, 3.05326e+06, 3.65151e+06, 4.75316e+06", \
                        "3.39837e+06, 3.51299e+06, 3.67115e+06, 3.86699e+06, 4.08224e+06, 4.28974e+06, 4.45855e+06, 4.65193e+06, 5.09443e+06, 5.98064e+06", \
                        "5.13277e+06, 5.25203e+06, 5.43676e+06, 5.6955e+06, 6.01702e+06, 6.36975e+06, 6.70904e+06, 6.9849e+06, 7.28638e+06, 7.97173e+06", \
                        "7.49803e+06, 7.60769e+06, 7.79382e+06, 8.08524e+06, 8.49248e+06, 8.99317e+06, 9.53501e+06, 1.00469e+07, 1.04546e+07, 1.09417e+07", \
                        "1.07296e+07, 1.08227e+07, 1.09929e+07, 1.12848e+07, 1.17397e+07, 1.23658e+07, 1.31206e+07, 1.39178e+07, 1.4653e+07, 1.52175e+07", \
                        "1.51422e+07, 1.52158e+07, 1.53608e+07, 1.56292e+07, 1.60881e+07, 1.6792e+07, 1.77382e+07, 1.88466e+07, 1.99863e+07, 2.10019e+07", \
                        "2.11643e+07, 2.12179e+07, 2.13334e+07, 2.15646e+07, 2.1992e+07, 2.27129e+07, 2.37924e+07, 2.51975e+07, 2.67943e+07, 2.83827e+07", \
                        "2.93712e+07, 2.94065e+07, 2.94915e+07, 2.96782e+07, 3.00519e+07, 3.07351e+07, 3.18635e+07, 3.34981e+07, 3.55552e+07, 3.78125e+07", \
                        "4.05365e+07, 4.05572e+07, 4.06141e+07, 4.07541e+07, 4.10616e+07, 4.16697e+07, 4.27617e+07, 4.45116e+07, 4.69588e+07, 4.99228e+07", \
                        "5.57204e+07, 5.5731e+07, 5.5765e+07, 5.58609e+07, 5.60968e+07, 5.66074e+07, 5.7599e+07, 5.93337e+07, 6.20233e+07, 6.56354e+07");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__mux2i_2") {
        /* NOT FUNCTIONAL at tt_025C_0v20: truth table [d6108ab4ab4c] code 010 (A0,A1,S)
           gives Y = 0.09065 V = 45.3 % of Vdd (0.2 V), between the 20 % / 80 % logic thresholds;
           over the 8 codes: Y 6.07 .. 68.20 % of Vdd. Hence dont_use, no function and no timing on Y;
           the input pin capacitances are measured at this corner.
           Lowest functional supply on the 0.2..0.6 V grid (step 0.025 V) at tt 25 C: 0.275 V [truth_vmin d1eecabe2489]. */
        dont_use : true;
        area : 13.7632;
        pin ("A0") {
            direction : input;
            capacitance : 0.00247354;
            rise_capacitance : 0.0024688;
            fall_capacitance : 0.00247828;
        }
        pin ("A1") {
            direction : input;
            capacitance : 0.00250413;
            rise_capacitance : 0.00248898;
            fall_capacitance : 0.00251928;
        }
        pin ("S") {
            direction : input;
            capacitance : 0.00370659;
            rise_capacitance : 0.00373506;
            fall_capacitance : 0.00367812;
        }
        pin ("Y") {
            direction : output;
        }
    }
    cell ("sky130_fd_sc_hd__nand2_1") {
        /* NOT FUNCTIONAL at tt_025C_0v20: truth table [85eadc77ffc4] code 10 (A,B)
           gives Y = 0.1407 V = 70.3 % of Vdd (0.2 V), between the 20 % / 80 % logic thresholds;
           over the 4 codes: Y 6.99 .. 92.51 % of Vdd. Hence dont_use, no function and no timing on Y;
           the input pin capacitances are measured at this corner.
           Lowest functional supply on the 0.2..0.6 V grid (step 0.025 V) at tt 25 C: 0.225 V [truth_vmin 62504bb06c32]. */
        dont_use : true;
        area : 3.7536;
        pin ("A") {
            direction : input;
            capacitance : 0.0012864;
            rise_capacitance : 0.00129075;
            fall_capacitance : 0.00128204;
        }
        pin ("B") {
            direction : input;
            capacitance : 0.00123419;
            rise_capacitance : 0.00123916;
            fall_capacitance : 0.00122921;
        }
        pin ("Y") {
            direction : output;
        }
    }
    cell ("sky130_fd_sc_hd__nor3_4") {
        /* NOT FUNCTIONAL at tt_025C_0v20: truth table [765a42616d1d] code 000 (A,B,C)
           gives Y = 0.06614 V = 33.1 % of Vdd (0.2 V), between the 20 % / 80 % logic thresholds;
           over the 8 codes: Y 0.54 .. 33.07 % of Vdd. Hence dont_use, no function and no timing on Y;
           the input pin capacitances are measured at this corner.
           Lowest functional supply on the 0.2..0.6 V grid (step 0.025 V) at tt 25 C: 0.3 V [truth_vmin 2b3609750f4d]. */
        dont_use : true;
        area : 16.2656;
        pin ("A") {
            direction : input;
            capacitance : 0.00479334;
            rise_capacitance : 0.00479606;
            fall_capacitance : 0.00479061;
        }
        pin ("B") {
            direction : input;
            capacitance : 0.00478498;
            rise_capacitance : 0.00478481;
            fall_capacitance : 0.00478515;
        }
        pin ("C") {
            direction : input;
            capacitance : 0.00482847;
            rise_capacitance : 0.00482453;
            fall_capacitance : 0.0048324;
        }
        pin ("Y") {
            direction : output;
        }
    }
    cell ("sky130_fd_sc_hd__sdfxtp_1") {
        /* NOT FUNCTIONAL at tt_025C_0v20 (flop): truth run [4e359f882a24]: job 0 (data {'D': 0, 'SCD': 0, 'SCE': 0}, stored 0), sample 1 after steps [{'CLK': 0, 'D': 0, 'SCD': 0, 'SCE': 0}, {'CLK': 1}]: Q = 0.1003 V is 50.2 % of Vdd, not a logic level (96 of 96 samples wrong)
           (0.2 V). Hence dont_use, no function, state or timing on Q;
           the input pin capacitances are measured at this corner.
           Lowest functional supply on the 0.2..0.6 V grid (step 0.025 V) at tt 25 C: 0.275 V [truth_vmin 5913c90d9d14]. */
        dont_use : true;
        area : 26.2752;
        pin ("CLK") {
            direction : input;
            capacitance : 0.000869907;
            rise_capacitance : 0.000871285;
            fall_capacitance : 0.00086853;
        }
        pin ("D") {
            direction : input;
            capacitance : 0.00077603;
            rise_capacitance : 0.00077611;
            fall_capacitance : 0.00077595;
        }
        pin ("SCD") {
            direction : input;
            capacitance : 0.00076137;
            rise_capacitance : 0.00076139;
            fall_capacitance : 0.00076135;
        }
        pin ("SCE") {
            direction : input;
            capacitance : 0.00163558;
            rise_capacitance : 0.0016358;
            fall_capacitance : 0.00163536;
        }
        pin ("Q") {
            direction : output;
        }
    }
}
