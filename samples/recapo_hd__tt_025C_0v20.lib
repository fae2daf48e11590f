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
            rise_capacitance : 0.00135038;
            fall_capacitance : 0.00131761;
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
