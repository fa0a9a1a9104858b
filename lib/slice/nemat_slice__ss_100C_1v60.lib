/* nemat_slice__ss_100C_1v60: written by nemat::liberty from ngspice runs (nemat::spice) on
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
library ("nemat_slice__ss_100C_1v60") {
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

    cell ("nemat_slice__and2b_1") {
        leakage_power () {
            value : 0.0079588900;
            when : "!A_N&!B";
        }
        leakage_power () {
            value : 0.0118974000;
            when : "!A_N&B";
        }
        leakage_power () {
            value : 0.0081595100;
            when : "A_N&!B";
        }
        leakage_power () {
            value : 0.0081865200;
            when : "A_N&B";
        }
        area : 7.4800000000;
        cell_footprint : "nemat_slice__and2b";
        cell_leakage_power : 0.0090505800;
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
            capacitance : 0.0014762200;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0014666993;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    values("0.0049805100, 0.0047596700, 0.0047080500");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    values("0.0010279100, 0.0008800960, 0.0007817250");
                }
            }
            max_transition : 1.0000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0014857407;
        }
        pin ("B") {
            capacitance : 0.0015525069;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0015454637;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    values("0.0013865700, 0.0013903400, 0.0013921800");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    values("-0.0013910700, -0.0013930200, -0.0013929600");
                }
            }
            max_transition : 1.0000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0015595501;
        }
        pin ("X") {
            direction : "output";
            function : "(!A_N&B)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0068748100, -0.0048544100, -0.1198482100", \
                        "0.0068178440, -0.0049108060, -0.1199065360", \
                        "0.0065745950, -0.0051790850, -0.1201601250");
                }
                related_pin : "A_N";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0083588900, 0.0207557900, 0.1359454900", \
                        "0.0083421300, 0.0207534300, 0.1357343300", \
                        "0.0082201500, 0.0206124500, 0.1362939500");
                }
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0074525700, -0.0044137300, -0.1194755800", \
                        "0.0073009900, -0.0045401300, -0.1196038000", \
                        "0.0071433300, -0.0048104700, -0.1196873100");
                }
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0083700200, 0.0207553700, 0.1363410700", \
                        "0.0082925400, 0.0206775200, 0.1361290200", \
                        "0.0080785200, 0.0204092600, 0.1359109600");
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
                    values("0.2240780000, 0.3004410000, 0.7854930000", \
                        "0.2613830000, 0.3379660000, 0.8194890000", \
                        "0.4371410000, 0.5138200000, 1.0001400000");
                }
                cell_rise ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.2659630000, 0.3808640000, 1.3703200000", \
                        "0.3075310000, 0.4229000000, 1.4066500000", \
                        "0.6908100000, 0.8066390000, 1.7953800000");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0394058000, 0.1057520000, 0.7311740000", \
                        "0.0394060000, 0.1057860000, 0.7310000000", \
                        "0.0396718000, 0.1060250000, 0.7311910000");
                }
                related_pin : "A_N";
                rise_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0480325000, 0.1871400000, 1.5705300000", \
                        "0.0480341000, 0.1871530000, 1.5705300000", \
                        "0.0488765000, 0.1875910000, 1.5705600000");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.2020650000, 0.2785200000, 0.7648190000", \
                        "0.2454350000, 0.3224920000, 0.8045500000", \
                        "0.6690100000, 0.7548990000, 1.2449200000");
                }
                cell_rise ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.1518830000, 0.2665730000, 1.2519700000", \
                        "0.1848140000, 0.2997600000, 1.2863400000", \
                        "0.4012400000, 0.5249220000, 1.5131900000");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0407015000, 0.1069450000, 0.7313490000", \
                        "0.0407000000, 0.1069100000, 0.7319390000", \
                        "0.0533459000, 0.1156520000, 0.7323970000");
                }
                related_pin : "B";
                rise_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0476773000, 0.1870490000, 1.5702900000", \
                        "0.0476786000, 0.1870390000, 1.5705300000", \
                        "0.0599017000, 0.1928640000, 1.5705300000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }

    cell ("nemat_slice__fa_1") {
        leakage_power () {
            value : 0.0148519000;
            when : "!A&!B&!CIN";
        }
        leakage_power () {
            value : 0.0208884000;
            when : "!A&!B&CIN";
        }
        leakage_power () {
            value : 0.0172535000;
            when : "!A&B&!CIN";
        }
        leakage_power () {
            value : 0.0163093000;
            when : "!A&B&CIN";
        }
        leakage_power () {
            value : 0.0162477000;
            when : "A&!B&!CIN";
        }
        leakage_power () {
            value : 0.0172980000;
            when : "A&!B&CIN";
        }
        leakage_power () {
            value : 0.0211569000;
            when : "A&B&!CIN";
        }
        leakage_power () {
            value : 0.0222068000;
            when : "A&B&CIN";
        }
        area : 21.1888000000;
        cell_footprint : "nemat_slice__fa";
        cell_leakage_power : 0.0182765625;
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
            capacitance : 0.0078879715;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0078899418;
            max_transition : 1.0000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0078860011;
        }
        pin ("B") {
            capacitance : 0.0079369524;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0077494035;
            max_transition : 1.0000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0081245013;
        }
        pin ("CIN") {
            capacitance : 0.0069923532;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0068679597;
            max_transition : 1.0000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0071167466;
        }
        pin ("COUT") {
            direction : "output";
            function : "((A&B)|(A&CIN)|(B&CIN))";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0145341000, 0.0025497000, -0.1122727000", \
                        "0.0144741000, 0.0025173000, -0.1121803000", \
                        "0.0144533000, 0.0024564000, -0.1119616000");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0069138000, 0.0194250000, 0.1351492000", \
                        "0.0068761000, 0.0193649000, 0.1351259000", \
                        "0.0066245500, 0.0190014500, 0.1346414500");
                }
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0146197000, 0.0026212000, -0.1121651000", \
                        "0.0145058500, 0.0025422500, -0.1122564500", \
                        "0.0142997500, 0.0022999500, -0.1120484500");
                }
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0059873000, 0.0185129000, 0.1340307000", \
                        "0.0059725000, 0.0184731000, 0.1340865000", \
                        "0.0058081000, 0.0181737000, 0.1336179000");
                }
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0125661000, 0.0005556000, -0.1139344000", \
                        "0.0125251000, 0.0005386000, -0.1141052000", \
                        "0.0124065500, 0.0003774500, -0.1145402500");
                }
                related_pin : "CIN";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0065904500, 0.0191221500, 0.1346105500", \
                        "0.0065631500, 0.0190678500, 0.1346678500", \
                        "0.0063973500, 0.0187067500, 0.1342026500");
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
                    values("0.6116970000, 0.7521810000, 1.3471200000", \
                        "0.6505340000, 0.7916670000, 1.3839400000", \
                        "1.0200200000, 1.1607700000, 1.7558600000");
                }
                cell_rise ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.2263720000, 0.3530760000, 1.3343000000", \
                        "0.2641580000, 0.3911330000, 1.3725800000", \
                        "0.5376170000, 0.6717580000, 1.6548400000");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0937612000, 0.1822600000, 0.7930350000", \
                        "0.0937639000, 0.1822670000, 0.7929660000", \
                        "0.0934030000, 0.1821720000, 0.7929720000");
                }
                related_pin : "A";
                rise_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0576052000, 0.1942510000, 1.5516400000", \
                        "0.0576348000, 0.1942800000, 1.5515000000", \
                        "0.0665149000, 0.2000870000, 1.5515100000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.6251590000, 0.7659830000, 1.3595400000", \
                        "0.6558080000, 0.7966100000, 1.3864100000", \
                        "1.0538400000, 1.1942400000, 1.7878000000");
                }
                cell_rise ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.2141690000, 0.3453250000, 1.3263100000", \
                        "0.2527600000, 0.3841310000, 1.3660900000", \
                        "0.5159860000, 0.6571260000, 1.6438600000");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0940180000, 0.1823060000, 0.7931470000", \
                        "0.0940050000, 0.1822750000, 0.7933090000", \
                        "0.0937137000, 0.1822610000, 0.7933880000");
                }
                related_pin : "B";
                rise_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0605022000, 0.1972970000, 1.5505600000", \
                        "0.0605070000, 0.1973310000, 1.5506000000", \
                        "0.0692328000, 0.2066010000, 1.5507700000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.5501320000, 0.6914470000, 1.2886900000", \
                        "0.5857210000, 0.7273160000, 1.3207400000", \
                        "0.9938120000, 1.1349600000, 1.7320400000");
                }
                cell_rise ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.1971610000, 0.3289010000, 1.3097200000", \
                        "0.2340100000, 0.3658870000, 1.3451200000", \
                        "0.5200480000, 0.6631290000, 1.6479500000");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0931517000, 0.1835090000, 0.7947050000", \
                        "0.0931528000, 0.1834940000, 0.7944950000", \
                        "0.0927956000, 0.1835380000, 0.7948170000");
                }
                related_pin : "CIN";
                rise_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0617236000, 0.1974940000, 1.5504300000", \
                        "0.0617521000, 0.1975430000, 1.5505900000", \
                        "0.0815072000, 0.2064500000, 1.5507100000");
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
                    values("0.0161470000, 0.0040377000, -0.1109277000", \
                        "0.0158974000, 0.0038054000, -0.1111522000", \
                        "0.0154931000, 0.0033791000, -0.1115208000");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0034346200, 0.0159739000, 0.1315940000", \
                        "0.0034212000, 0.0159418000, 0.1316050000", \
                        "0.0030948100, 0.0154806000, 0.1309970000");
                }
                when : "!B&!CIN";
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0069138000, -0.0049565000, -0.1198502000", \
                        "0.0068761000, -0.0050105000, -0.1196365000", \
                        "0.0066245500, -0.0052669500, -0.1197597500");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0145341000, 0.0269414000, 0.1426829000", \
                        "0.0144741000, 0.0269109000, 0.1426109000", \
                        "0.0144533000, 0.0268728000, 0.1426877000");
                }
                when : "!B&CIN";
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0168808000, 0.0047443000, -0.1103389000", \
                        "0.0167491000, 0.0046585000, -0.1103589000", \
                        "0.0166807000, 0.0045606000, -0.1103824000");
                }
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0037143600, 0.0162452000, 0.1319210000", \
                        "0.0036885600, 0.0161973000, 0.1319970000", \
                        "0.0034782800, 0.0158726000, 0.1314230000");
                }
                when : "!A&!CIN";
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0059873000, -0.0058745000, -0.1208074000", \
                        "0.0059725000, -0.0059067000, -0.1204800000", \
                        "0.0058081000, -0.0060829000, -0.1207791000");
                }
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0146197000, 0.0270162000, 0.1427483000", \
                        "0.0145058500, 0.0269417500, 0.1426121500", \
                        "0.0142997500, 0.0267230500, 0.1424432500");
                }
                when : "!A&CIN";
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0158158000, 0.0037073000, -0.1113631000", \
                        "0.0156884000, 0.0036088000, -0.1114218000", \
                        "0.0156422000, 0.0035198000, -0.1114677000");
                }
                related_pin : "CIN";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0072198300, 0.0197400000, 0.1353200000", \
                        "0.0071362300, 0.0196421000, 0.1353900000", \
                        "0.0070167600, 0.0194324000, 0.1351140000");
                }
                when : "!A&!B";
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0065904500, -0.0052788500, -0.1200485500", \
                        "0.0065631500, -0.0053156500, -0.1197378500", \
                        "0.0063973500, -0.0054947500, -0.1200813500");
                }
                related_pin : "CIN";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0125661000, 0.0249377000, 0.1405169000", \
                        "0.0125251000, 0.0249218000, 0.1405979000", \
                        "0.0124065500, 0.0247990500, 0.1404654500");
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
                    values("0.7627040000, 0.9103580000, 1.5070800000", \
                        "0.7823530000, 0.9299840000, 1.5223500000", \
                        "1.1418800000, 1.2893400000, 1.8862900000");
                }
                cell_rise ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.1843460000, 0.3153240000, 1.3534800000", \
                        "0.2247090000, 0.3560820000, 1.3945200000", \
                        "0.4647250000, 0.6068110000, 1.6512700000");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.1017360000, 0.1914680000, 0.7936210000", \
                        "0.1016850000, 0.1913570000, 0.7933580000", \
                        "0.1016490000, 0.1913590000, 0.7935100000");
                }
                related_pin : "A";
                rise_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0567079000, 0.2015100000, 1.6437300000", \
                        "0.0568167000, 0.2016350000, 1.6438200000", \
                        "0.0659660000, 0.2113520000, 1.6439900000");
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
                    values("0.6239660000, 0.7400850000, 1.2806900000", \
                        "0.6617730000, 0.7781170000, 1.3178000000", \
                        "0.9222460000, 1.0384600000, 1.5776900000");
                }
                cell_rise ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.8903230000, 1.0198900000, 2.0636600000", \
                        "0.9291170000, 1.0593600000, 2.1005800000", \
                        "1.2988900000, 1.4291400000, 2.4731900000");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0708989000, 0.1505840000, 0.7555170000", \
                        "0.0708999000, 0.1505630000, 0.7555240000", \
                        "0.0708535000, 0.1506020000, 0.7549240000");
                }
                related_pin : "A";
                rise_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0593529000, 0.2026090000, 1.6457600000", \
                        "0.0593526000, 0.2026080000, 1.6456600000", \
                        "0.0593157000, 0.2025810000, 1.6457800000");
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
                    values("0.7598560000, 0.9076440000, 1.5071300000", \
                        "0.7890150000, 0.9374740000, 1.5329800000", \
                        "1.1424900000, 1.2906300000, 1.8900500000");
                }
                cell_rise ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.1877610000, 0.3127620000, 1.3506000000", \
                        "0.2287490000, 0.3541850000, 1.3924000000", \
                        "0.4852460000, 0.6181440000, 1.6583200000");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.1016840000, 0.1913870000, 0.7933330000", \
                        "0.1016830000, 0.1914040000, 0.7932070000", \
                        "0.1016540000, 0.1914400000, 0.7936120000");
                }
                related_pin : "B";
                rise_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0521197000, 0.1979930000, 1.6442100000", \
                        "0.0522887000, 0.1981040000, 1.6442400000", \
                        "0.0621936000, 0.2035250000, 1.6443200000");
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
                    values("0.5715500000, 0.7005680000, 1.2680500000", \
                        "0.6100950000, 0.7393240000, 1.3078600000", \
                        "0.8823970000, 1.0117500000, 1.5799300000");
                }
                cell_rise ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.9107530000, 1.0403800000, 2.0824600000", \
                        "0.9413790000, 1.0710700000, 2.1096300000", \
                        "1.3392600000, 1.4689500000, 2.5114500000");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0726848000, 0.1685900000, 0.7682430000", \
                        "0.0726832000, 0.1685970000, 0.7690320000", \
                        "0.0731081000, 0.1688730000, 0.7684700000");
                }
                related_pin : "B";
                rise_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0590589000, 0.2024860000, 1.6456100000", \
                        "0.0590568000, 0.2025200000, 1.6458000000", \
                        "0.0590475000, 0.2024970000, 1.6458400000");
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
                    values("0.7771910000, 0.9257360000, 1.5275400000", \
                        "0.8106930000, 0.9600140000, 1.5592300000", \
                        "1.1356300000, 1.2847200000, 1.8878800000");
                }
                cell_rise ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.2162660000, 0.3445490000, 1.3856500000", \
                        "0.2549480000, 0.3836120000, 1.4244200000", \
                        "0.5034000000, 0.6378190000, 1.6802300000");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.1016850000, 0.1913900000, 0.7936880000", \
                        "0.1016860000, 0.1913690000, 0.7935260000", \
                        "0.1016680000, 0.1914620000, 0.7936620000");
                }
                related_pin : "CIN";
                rise_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0552212000, 0.2011450000, 1.6458200000", \
                        "0.0553321000, 0.2011930000, 1.6456700000", \
                        "0.0629104000, 0.2052820000, 1.6457500000");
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
                    values("0.5554450000, 0.6857340000, 1.2560800000", \
                        "0.5921480000, 0.7226290000, 1.2908700000", \
                        "0.8864980000, 1.0169500000, 1.5875600000");
                }
                cell_rise ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.8202960000, 0.9479000000, 1.9886400000", \
                        "0.8558700000, 0.9837960000, 2.0204700000", \
                        "1.2632300000, 1.3912100000, 2.4314800000");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0728263000, 0.1709560000, 0.7691750000", \
                        "0.0728216000, 0.1708970000, 0.7690220000", \
                        "0.0730491000, 0.1710250000, 0.7693610000");
                }
                related_pin : "CIN";
                rise_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0580366000, 0.2007260000, 1.6444900000", \
                        "0.0580349000, 0.2007230000, 1.6445300000", \
                        "0.0580499000, 0.2007350000, 1.6443600000");
                }
                sdf_cond : "A == 1'b0 && B == 1'b1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "!A&B";
            }
        }
    }
}
