/* Recapo recapo_hd__tt_025C_0v20: written by python -m recapo.liberty from the project's own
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
    lu_table_template (recapo_del_2x2) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2");
        index_2 ("1, 2");
    }
    cell ("sky130_fd_sc_hd__a221oi_1") {
        /* NOT FUNCTIONAL at tt_025C_0v20: truth table [2484fb2bd54b] code 00000 (A1,A2,B1,B2,C1)
           gives Y = 0.07319 V = 36.6 % of Vdd (0.2 V), between the 20 % / 80 % logic thresholds;
           over the 32 codes Y spans 0.80 .. 36.60 % of Vdd. Hence dont_use, no function and no timing on Y;
           the input pin capacitances are measured at this corner.
           Lowest functional supply on the 0.2..0.6 V grid (step 0.025 V) at tt 25 C: 0.325 V [truth_vmin 9f82ae2692a9]. */
        dont_use : true;
        area : 8.7584;
        pin ("A1") {
            direction : input;
            capacitance : 0.001194;
            rise_capacitance : 0.00119102;
            fall_capacitance : 0.00119699;
        }
        pin ("A2") {
            direction : input;
            capacitance : 0.00118671;
            rise_capacitance : 0.00118745;
            fall_capacitance : 0.00118597;
        }
        pin ("B1") {
            direction : input;
            capacitance : 0.00119374;
            rise_capacitance : 0.00119135;
            fall_capacitance : 0.00119614;
        }
        pin ("B2") {
            direction : input;
            capacitance : 0.00118622;
            rise_capacitance : 0.0011878;
            fall_capacitance : 0.00118463;
        }
        pin ("C1") {
            direction : input;
            capacitance : 0.00121698;
            rise_capacitance : 0.00121645;
            fall_capacitance : 0.00121751;
        }
        pin ("Y") {
            direction : output;
        }
    }
}
