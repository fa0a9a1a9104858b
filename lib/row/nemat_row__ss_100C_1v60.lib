/* nemat_row__ss_100C_1v60: written by nemat::liberty from ngspice runs (nemat::spice) on
   the Magic extraction with parasitic C and R, corner ss_100C_1v60
   (ss, 100 C, 1.6 V), with the kit's ngspice settings
   (libs.tech/combined/spinit: ngbehavior=hsa) and one thread.
   Input: linear ramp, 0-100% = slew/0.6. Delay 50%-50%, transition 20%-80%.
   Arcs: per output and input, one timing group measured in the first state of
   the other inputs (first pin slowest, 0 before 1) in which the input switches
   the output; a non-unate output (a sum) one positive_unate and one
   negative_unate group per input, each measured in the first state that gives
   it and carrying that state as when and sdf_cond. An output that a timing
   group does not measure is loaded with 0.0005 pF.
   Internal power (pJ): the supply energy (VPWR and VPB) of each input edge is
   carried once. An input pin's internal_power is the energy of its edge in the
   first state in which the edge switches no output; a pin that switches an
   output on every edge (every input of a full adder) has none, and all of its
   edges' energy is in the output groups. An output group's energy is that of
   its edge less the related pin's internal power for the same input edge and
   slew, less half C V^2 of each output load (the kit's convention;
   switching_power_split_model). Where one edge switches k outputs (SUM and
   COUT together), each group is measured with its output at the table's load C
   and the others at Cr = 0.0005 pF, and takes its output's load-dependent part
   and 1/k of the edge's internal energy with every output at Cr: P(C) = E(C) - Pin
   - C/2 V^2 - (k-1) Cr/2 V^2 - (k-1)/k (E(Cr) - Pin - k Cr/2 V^2), E the edge's
   supply energy, Pin the pin's internal power (0 where it has none); so the
   groups of one edge, the pin's power and half C V^2 of each load sum to its
   energy, exactly with the other outputs at Cr (the independent bench checks it).
   Input capacitance: the pin driven through 10000 ohm at 0.1 ns slew,
   the other inputs in the first state in which it switches an output, every
   output at 0.01 pF; its 50% lag compared with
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
            value : 0.0079588000;
            when : "!A_N&!B";
        }
        leakage_power () {
            value : 0.0118974000;
            when : "!A_N&B";
        }
        leakage_power () {
            value : 0.0081594600;
            when : "A_N&!B";
        }
        leakage_power () {
            value : 0.0081878900;
            when : "A_N&B";
        }
        area : 7.5072000000;
        cell_footprint : "nemat_row__and2b";
        cell_leakage_power : 0.0090508875;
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
            capacitance : 0.0015069714;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0014973597;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    values("0.0050269400, 0.0048058300, 0.0047535100");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    values("0.0010265000, 0.0008787230, 0.0007806940");
                }
            }
            max_transition : 1.0000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0015165831;
        }
        pin ("B") {
            capacitance : 0.0015684085;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0015611883;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    values("0.0013903200, 0.0013938200, 0.0013956000");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    values("-0.0013942300, -0.0013964000, -0.0013963600");
                }
            }
            max_transition : 1.0000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0015756286;
        }
        pin ("X") {
            direction : "output";
            function : "(!A_N&B)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0068902600, -0.0048357900, -0.1198290600", \
                        "0.0068327070, -0.0048952330, -0.1198885930", \
                        "0.0065899560, -0.0051638740, -0.1201468240");
                }
                related_pin : "A_N";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0083633600, 0.0207660600, 0.1359710600", \
                        "0.0083483700, 0.0207637700, 0.1357491700", \
                        "0.0082274900, 0.0206219900, 0.1363064900");
                }
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0074704800, -0.0043947600, -0.1194547200", \
                        "0.0073205200, -0.0045201300, -0.1195842400", \
                        "0.0071642500, -0.0047899600, -0.1196671000");
                }
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0083747600, 0.0207633300, 0.1363472300", \
                        "0.0082978300, 0.0206853000, 0.1361404000", \
                        "0.0080845100, 0.0204161600, 0.1359223600");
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
                    values("0.2245650000, 0.3008440000, 0.7849410000", \
                        "0.2618630000, 0.3383540000, 0.8189340000", \
                        "0.4384920000, 0.5150690000, 1.0004500000");
                }
                cell_rise ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.2668990000, 0.3818280000, 1.3708900000", \
                        "0.3085010000, 0.4239040000, 1.4072400000", \
                        "0.6925530000, 0.8083950000, 1.7967800000");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0395339000, 0.1056270000, 0.7282600000", \
                        "0.0395305000, 0.1056490000, 0.7281770000", \
                        "0.0397931000, 0.1058750000, 0.7283160000");
                }
                related_pin : "A_N";
                rise_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0481565000, 0.1872050000, 1.5702100000", \
                        "0.0481609000, 0.1872420000, 1.5702000000", \
                        "0.0489931000, 0.1876740000, 1.5702300000");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.2022260000, 0.2786020000, 0.7639460000", \
                        "0.2456250000, 0.3225930000, 0.8037030000", \
                        "0.6693900000, 0.7551410000, 1.2442000000");
                }
                cell_rise ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.1521630000, 0.2668780000, 1.2521800000", \
                        "0.1850950000, 0.3000630000, 1.2862800000", \
                        "0.4017450000, 0.5254160000, 1.5133400000");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0408725000, 0.1068380000, 0.7284230000", \
                        "0.0408751000, 0.1068020000, 0.7290340000", \
                        "0.0535207000, 0.1155430000, 0.7294700000");
                }
                related_pin : "B";
                rise_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0478115000, 0.1871270000, 1.5700100000", \
                        "0.0478143000, 0.1871160000, 1.5702000000", \
                        "0.0600269000, 0.1929570000, 1.5702100000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }

    cell ("nemat_row__fa_1") {
        leakage_power () {
            value : 0.0148405000;
            when : "!A&!B&!CIN";
        }
        leakage_power () {
            value : 0.0208714000;
            when : "!A&!B&CIN";
        }
        leakage_power () {
            value : 0.0172364000;
            when : "!A&B&!CIN";
        }
        leakage_power () {
            value : 0.0162923000;
            when : "!A&B&CIN";
        }
        leakage_power () {
            value : 0.0162333000;
            when : "A&!B&!CIN";
        }
        leakage_power () {
            value : 0.0172922000;
            when : "A&!B&CIN";
        }
        leakage_power () {
            value : 0.0211427000;
            when : "A&B&!CIN";
        }
        leakage_power () {
            value : 0.0221897000;
            when : "A&B&CIN";
        }
        area : 21.2704000000;
        cell_footprint : "nemat_row__fa";
        cell_leakage_power : 0.0182623125;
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
        pin ("A") {
            capacitance : 0.0079999309;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0080025828;
            max_transition : 1.0000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0079972790;
        }
        pin ("B") {
            capacitance : 0.0079985500;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0078064499;
            max_transition : 1.0000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0081906500;
        }
        pin ("CIN") {
            capacitance : 0.0070062998;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0068821006;
            max_transition : 1.0000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0071304989;
        }
        pin ("COUT") {
            direction : "output";
            function : "((A&B)|(A&CIN)|(B&CIN))";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0145997500, 0.0026130500, -0.1122123500", \
                        "0.0145392000, 0.0025801000, -0.1121470000", \
                        "0.0145189000, 0.0025191000, -0.1118747000");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0069060000, 0.0194166000, 0.1351310000", \
                        "0.0068673500, 0.0193555500, 0.1351156500", \
                        "0.0066161500, 0.0189916500, 0.1346428500");
                }
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0146829000, 0.0026829000, -0.1120774000", \
                        "0.0145691500, 0.0026041500, -0.1122109500", \
                        "0.0143632000, 0.0023613000, -0.1120142000");
                }
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0059759500, 0.0185021500, 0.1340300500", \
                        "0.0059603500, 0.0184615500, 0.1340796500", \
                        "0.0057969000, 0.0181616000, 0.1336111000");
                }
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0125935500, 0.0005824500, -0.1139178500", \
                        "0.0125522500, 0.0005640500, -0.1140489500", \
                        "0.0124339500, 0.0004036500, -0.1144953500");
                }
                related_pin : "CIN";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0066086500, 0.0191421500, 0.1346403500", \
                        "0.0065810000, 0.0190865000, 0.1346930000", \
                        "0.0064158000, 0.0187246000, 0.1342242000");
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
                    values("0.6138130000, 0.7544400000, 1.3489900000", \
                        "0.6526300000, 0.7939110000, 1.3858100000", \
                        "1.0222200000, 1.1630700000, 1.7577800000");
                }
                cell_rise ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.2272120000, 0.3539460000, 1.3346600000", \
                        "0.2650040000, 0.3920110000, 1.3729500000", \
                        "0.5389150000, 0.6730340000, 1.6556100000");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0942905000, 0.1826710000, 0.7900690000", \
                        "0.0942937000, 0.1826700000, 0.7899040000", \
                        "0.0939001000, 0.1825580000, 0.7899960000");
                }
                related_pin : "A";
                rise_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0578687000, 0.1944730000, 1.5508000000", \
                        "0.0579074000, 0.1945040000, 1.5506600000", \
                        "0.0667636000, 0.2002980000, 1.5506700000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.6272660000, 0.7682350000, 1.3614300000", \
                        "0.6579370000, 0.7988740000, 1.3883400000", \
                        "1.0560200000, 1.1965400000, 1.7897300000");
                }
                cell_rise ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.2148360000, 0.3459590000, 1.3265300000", \
                        "0.2534320000, 0.3847780000, 1.3663300000", \
                        "0.5172570000, 0.6583250000, 1.6446100000");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0945387000, 0.1826790000, 0.7900740000", \
                        "0.0945300000, 0.1826820000, 0.7902340000", \
                        "0.0942040000, 0.1826220000, 0.7903020000");
                }
                related_pin : "B";
                rise_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0607211000, 0.1974790000, 1.5497700000", \
                        "0.0607321000, 0.1975220000, 1.5498100000", \
                        "0.0694671000, 0.2067820000, 1.5499800000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.5519980000, 0.6934580000, 1.2904100000", \
                        "0.5876090000, 0.7293420000, 1.3224700000", \
                        "0.9957790000, 1.1370600000, 1.7338100000");
                }
                cell_rise ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.1977620000, 0.3294410000, 1.3098600000", \
                        "0.2346050000, 0.3664280000, 1.3452600000", \
                        "0.5212840000, 0.6642720000, 1.6486500000");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0936670000, 0.1838960000, 0.7917680000", \
                        "0.0936654000, 0.1839090000, 0.7915610000", \
                        "0.0932808000, 0.1839230000, 0.7917810000");
                }
                related_pin : "CIN";
                rise_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0619281000, 0.1976410000, 1.5496500000", \
                        "0.0619613000, 0.1977090000, 1.5498000000", \
                        "0.0816888000, 0.2066180000, 1.5499200000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
        pin ("SUM") {
            direction : "output";
            function : "(A^B^CIN)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0161844000, 0.0040740000, -0.1108871000", \
                        "0.0159337000, 0.0038413000, -0.1111130000", \
                        "0.0155309000, 0.0034166000, -0.1114810000");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0033960500, 0.0159404000, 0.1315680000", \
                        "0.0033818000, 0.0159065000, 0.1315810000", \
                        "0.0030580200, 0.0154448000, 0.1309680000");
                }
                when : "!B&!CIN";
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0069060000, -0.0049652000, -0.1198684000", \
                        "0.0068673500, -0.0050200500, -0.1196609500", \
                        "0.0066161500, -0.0052764500, -0.1197655500");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0145997500, 0.0270065500, 0.1427592500", \
                        "0.0145392000, 0.0269764000, 0.1426868000", \
                        "0.0145189000, 0.0269385000, 0.1427591000");
                }
                when : "!B&CIN";
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0169274000, 0.0047902000, -0.1102881000", \
                        "0.0167932000, 0.0047015000, -0.1103115000", \
                        "0.0167280000, 0.0046075000, -0.1103326000");
                }
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0036663700, 0.0162018000, 0.1318880000", \
                        "0.0036395700, 0.0161520000, 0.1319630000", \
                        "0.0034310600, 0.0158265000, 0.1313840000");
                }
                when : "!A&!CIN";
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0059759500, -0.0058861500, -0.1208279500", \
                        "0.0059603500, -0.0059194500, -0.1205034500", \
                        "0.0057969000, -0.0060953000, -0.1207810000");
                }
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0146829000, 0.0270793000, 0.1428231000", \
                        "0.0145691500, 0.0270053500, 0.1426908500", \
                        "0.0143632000, 0.0267868000, 0.1425088000");
                }
                when : "!A&CIN";
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0158073000, 0.0036995000, -0.1113616000", \
                        "0.0156792000, 0.0035991000, -0.1114253000", \
                        "0.0156341000, 0.0035114000, -0.1114727000");
                }
                related_pin : "CIN";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0072358500, 0.0197585000, 0.1353490000", \
                        "0.0071522000, 0.0196598000, 0.1354170000", \
                        "0.0070334500, 0.0194503000, 0.1351400000");
                }
                when : "!A&!B";
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0066086500, -0.0052605500, -0.1200416500", \
                        "0.0065810000, -0.0052983000, -0.1197185000", \
                        "0.0064158000, -0.0054767000, -0.1200590000");
                }
                related_pin : "CIN";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0125935500, 0.0249663500, 0.1405504500", \
                        "0.0125522500, 0.0249493500, 0.1406367500", \
                        "0.0124339500, 0.0248265500, 0.1405060500");
                }
                when : "!A&B";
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
                    values("0.7624380000, 0.9097570000, 1.5050000000", \
                        "0.7819900000, 0.9292910000, 1.5201200000", \
                        "1.1417000000, 1.2888200000, 1.8842400000");
                }
                cell_rise ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.1843270000, 0.3152770000, 1.3524100000", \
                        "0.2246870000, 0.3560300000, 1.3934600000", \
                        "0.4648860000, 0.6068580000, 1.6502700000");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.1019810000, 0.1912610000, 0.7896220000", \
                        "0.1019320000, 0.1911740000, 0.7893340000", \
                        "0.1018850000, 0.1911810000, 0.7891960000");
                }
                related_pin : "A";
                rise_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0567909000, 0.2014700000, 1.6419500000", \
                        "0.0569081000, 0.2016010000, 1.6419800000", \
                        "0.0660379000, 0.2113010000, 1.6421800000");
                }
                sdf_cond : "B == 1'b0 && CIN == 1'b0";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "!B&!CIN";
            }
            timing () {
                cell_fall ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.6247070000, 0.7405250000, 1.2795800000", \
                        "0.6624730000, 0.7785120000, 1.3166700000", \
                        "0.9235280000, 1.0394400000, 1.5771500000");
                }
                cell_rise ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.8933110000, 1.0228000000, 2.0654200000", \
                        "0.9320780000, 1.0622400000, 2.1024200000", \
                        "1.3019300000, 1.4320900000, 2.4749900000");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0710658000, 0.1503490000, 0.7510810000", \
                        "0.0710650000, 0.1503100000, 0.7512690000", \
                        "0.0710255000, 0.1503600000, 0.7507110000");
                }
                related_pin : "A";
                rise_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0594851000, 0.2025160000, 1.6439400000", \
                        "0.0594843000, 0.2025100000, 1.6438600000", \
                        "0.0594497000, 0.2025270000, 1.6439600000");
                }
                sdf_cond : "B == 1'b0 && CIN == 1'b1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "!B&CIN";
            }
            timing () {
                cell_fall ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.7595030000, 0.9069700000, 1.5049600000", \
                        "0.7885050000, 0.9365900000, 1.5306100000", \
                        "1.1422500000, 1.2900500000, 1.8879400000");
                }
                cell_rise ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.1876130000, 0.3125290000, 1.3492900000", \
                        "0.2286230000, 0.3539740000, 1.3911100000", \
                        "0.4853280000, 0.6181090000, 1.6571800000");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.1019320000, 0.1912140000, 0.7893430000", \
                        "0.1019330000, 0.1911930000, 0.7891130000", \
                        "0.1018920000, 0.1912250000, 0.7893450000");
                }
                related_pin : "B";
                rise_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0521776000, 0.1978850000, 1.6424100000", \
                        "0.0523562000, 0.1980100000, 1.6423800000", \
                        "0.0622574000, 0.2034380000, 1.6425100000");
                }
                sdf_cond : "A == 1'b0 && CIN == 1'b0";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "!A&!CIN";
            }
            timing () {
                cell_fall ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.5722810000, 0.7009810000, 1.2670200000", \
                        "0.6108080000, 0.7397140000, 1.3067700000", \
                        "0.8837240000, 1.0127500000, 1.5794800000");
                }
                cell_rise ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.9137070000, 1.0432600000, 2.0842900000", \
                        "0.9443490000, 1.0739600000, 2.1114400000", \
                        "1.3422600000, 1.4718600000, 2.5132500000");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0728368000, 0.1683360000, 0.7639700000", \
                        "0.0728387000, 0.1683460000, 0.7647810000", \
                        "0.0732674000, 0.1686440000, 0.7640730000");
                }
                related_pin : "B";
                rise_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0591872000, 0.2024420000, 1.6438100000", \
                        "0.0591871000, 0.2024260000, 1.6439900000", \
                        "0.0591805000, 0.2024470000, 1.6440200000");
                }
                sdf_cond : "A == 1'b0 && CIN == 1'b1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "!A&CIN";
            }
            timing () {
                cell_fall ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.7769320000, 0.9251390000, 1.5254400000", \
                        "0.8104090000, 0.9593940000, 1.5571100000", \
                        "1.1354400000, 1.2841800000, 1.8858300000");
                }
                cell_rise ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.2163920000, 0.3446010000, 1.3846200000", \
                        "0.2550960000, 0.3836820000, 1.4234200000", \
                        "0.5035750000, 0.6378990000, 1.6792100000");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.1019330000, 0.1912170000, 0.7893930000", \
                        "0.1019320000, 0.1911860000, 0.7893880000", \
                        "0.1019070000, 0.1912490000, 0.7893690000");
                }
                related_pin : "CIN";
                rise_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0553141000, 0.2010700000, 1.6440000000", \
                        "0.0554286000, 0.2011210000, 1.6438900000", \
                        "0.0629986000, 0.2052200000, 1.6439000000");
                }
                sdf_cond : "A == 1'b0 && B == 1'b0";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "!A&!B";
            }
            timing () {
                cell_fall ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.5561920000, 0.6861580000, 1.2550200000", \
                        "0.5928730000, 0.7230240000, 1.2898100000", \
                        "0.8877910000, 1.0179100000, 1.5870700000");
                }
                cell_rise ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.8227700000, 0.9502820000, 1.9899100000", \
                        "0.8583630000, 0.9861820000, 2.0216900000", \
                        "1.2657800000, 1.3936600000, 2.4328700000");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0729771000, 0.1707150000, 0.7650830000", \
                        "0.0729728000, 0.1706510000, 0.7646080000", \
                        "0.0732062000, 0.1707720000, 0.7650310000");
                }
                related_pin : "CIN";
                rise_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0581495000, 0.2006430000, 1.6426700000", \
                        "0.0581496000, 0.2006370000, 1.6427100000", \
                        "0.0581647000, 0.2006370000, 1.6425400000");
                }
                sdf_cond : "A == 1'b0 && B == 1'b1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "!A&B";
            }
        }
    }
}
