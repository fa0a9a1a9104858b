/* nemat_row__ss_100C_1v60: written by nemat::liberty from ngspice runs (nemat::spice) on
   the Magic extraction with parasitic C and R, corner ss_100C_1v60
   (ss, 100 C, 1.6 V), with the kit's ngspice settings
   (libs.tech/combined/spinit: ngbehavior=hsa) and one thread.
   Input: linear ramp, 0-100% = slew/0.6. Delay 50%-50%, transition 20%-80%.
   Internal power (pJ) of an input pin: energy from VPWR and VPB over an
   edge of the pin with the output held (side inputs controlling); of an
   output edge: energy from VPWR and VPB over the edge, less the related
   pin's internal power for the same input edge and slew, less half C V^2
   of the load (the kit's convention; switching_power_split_model).
   Input capacitance: the pin driven through 10000 ohm at 0.1 ns slew,
   side inputs non-controlling, 0.01 pF load; its 50% lag compared with
   known capacitors through the same resistor. Leakage: operating point,
   gmin 1e-15, power from VPWR and VPB per input state; cell_leakage_power
   is their mean. */
library ("nemat_row__ss_100C_1v60") {
    define(switching_power_split_model,library,string);
    technology("cmos");
    delay_model : "table_lookup";
    bus_naming_style : "%s[%d]";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    revision : 1.0000000000;
    default_fanout_load : 1.0000000000;
    default_max_transition : 1.0000000000;
    default_operating_conditions : "ss_100C_1v60";
    operating_conditions ("ss_100C_1v60") {
        voltage : 1.6000000000;
        process : 1.0000000000;
        temperature : 100.0000000000;
        tree_type : "balanced_tree";
    }
    power_lut_template ("power_inputs_1") {
        variable_1 : "input_transition_time";
        index_1("1, 2, 3");
    }
    power_lut_template ("power_outputs_1") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    lu_table_template ("del_1_3_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    lu_table_template ("driver_waveform_template") {
        variable_1 : "input_net_transition";
        variable_2 : "normalized_voltage";
        index_1("1, 2");
        index_2("1, 2");
    }
    normalized_driver_waveform ("driver_waveform_template") {
        index_1("0.0100000000, 0.1000000000, 1.0000000000");
        index_2("0.0000000000, 0.5000000000, 1.0000000000");
        driver_waveform_name : "ramp";
        values("0.0000000000, 0.0083333333, 0.0166666667", \
            "0.0000000000, 0.0833333333, 0.1666666667", \
            "0.0000000000, 0.8333333333, 1.6666666667");
    }
    library_features("report_delay_calculation");
    voltage_map("VGND", 0.0000000000);
    voltage_map("VNB", 0.0000000000);
    voltage_map("VPB", 1.6000000000);
    voltage_map("VPWR", 1.6000000000);
    in_place_swap_mode : "match_footprint";
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    nom_process : 1.0000000000;
    nom_temperature : 100.0000000000;
    nom_voltage : 1.6000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall : 80.000000000;
    slew_upper_threshold_pct_rise : 80.000000000;
    switching_power_split_model : "true";

    cell ("nemat_row__and2b_1") {
        leakage_power () {
            value : 0.0118852000;
            when : "!A_N&!B";
        }
        leakage_power () {
            value : 0.0113057000;
            when : "!A_N&B";
        }
        leakage_power () {
            value : 0.0096400900;
            when : "A_N&!B";
        }
        leakage_power () {
            value : 0.0129214000;
            when : "A_N&B";
        }
        area : 8.7584000000;
        cell_footprint : "nemat_row__and2b";
        cell_leakage_power : 0.0114380975;
        driver_waveform_fall : "ramp";
        driver_waveform_rise : "ramp";
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
        pin ("A_N") {
            capacitance : 0.0016003632;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0015922532;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    values("0.0050057900, 0.0047905600, 0.0047360600");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    values("0.0010329500, 0.0008841590, 0.0007868960");
                }
            }
            max_transition : 1.0000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0016084733;
        }
        pin ("B") {
            capacitance : 0.0017258413;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0017235610;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    values("0.0012919600, 0.0012873100, 0.0012875400");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    values("-0.0012874100, -0.0012896200, -0.0012896500");
                }
            }
            max_transition : 1.0000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0017281216;
        }
        pin ("X") {
            direction : "output";
            function : "(!A_N&B)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0070788900, -0.0047049600, -0.1197675600", \
                        "0.0070162810, -0.0047734590, -0.1197843090", \
                        "0.0067546040, -0.0050533560, -0.1200935960");
                }
                related_pin : "A_N";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0086594100, 0.0211578100, 0.1362382100", \
                        "0.0086325400, 0.0211471400, 0.1363254400", \
                        "0.0084637400, 0.0209341400, 0.1365949400");
                }
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0080419800, -0.0037180600, -0.1186347600", \
                        "0.0078361300, -0.0039094100, -0.1188338100", \
                        "0.0076956600, -0.0042103000, -0.1189473400");
                }
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0086110000, 0.0211484100, 0.1368864100", \
                        "0.0085330300, 0.0210551200, 0.1365126200", \
                        "0.0083037200, 0.0206996500, 0.1361626500");
                }
            }
            max_capacitance : 0.1000000000;
            max_transition : 1.0000000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.2267250000, 0.3017030000, 0.7764640000", \
                        "0.2638530000, 0.3390050000, 0.8113800000", \
                        "0.4442590000, 0.5195060000, 0.9960780000");
                }
                cell_rise ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.2436680000, 0.3549770000, 1.3272000000", \
                        "0.2851460000, 0.3969410000, 1.3662700000", \
                        "0.6680010000, 0.7802270000, 1.7511900000");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0394608000, 0.1043530000, 0.7145890000", \
                        "0.0394621000, 0.1043860000, 0.7150620000", \
                        "0.0397363000, 0.1046480000, 0.7150450000");
                }
                related_pin : "A_N";
                rise_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0446844000, 0.1829080000, 1.5453600000", \
                        "0.0446843000, 0.1829110000, 1.5453900000", \
                        "0.0456658000, 0.1834910000, 1.5454300000");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.2187470000, 0.2949640000, 0.7730030000", \
                        "0.2606390000, 0.3374640000, 0.8109570000", \
                        "0.6914190000, 0.7755570000, 1.2565900000");
                }
                cell_rise ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.1297720000, 0.2411660000, 1.2110900000", \
                        "0.1606220000, 0.2721680000, 1.2427700000", \
                        "0.3320120000, 0.4515950000, 1.4242700000");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0417532000, 0.1062310000, 0.7158390000", \
                        "0.0417567000, 0.1062640000, 0.7164570000", \
                        "0.0529001000, 0.1138130000, 0.7169550000");
                }
                related_pin : "B";
                rise_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0442449000, 0.1827220000, 1.5451300000", \
                        "0.0442358000, 0.1827020000, 1.5453500000", \
                        "0.0569224000, 0.1883220000, 1.5455500000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }
}
