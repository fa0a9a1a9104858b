/* nemat_row__tt_025C_1v80: written by nemat::liberty from ngspice runs (nemat::spice) on
   the Magic extraction with parasitic C and R, corner tt_025C_1v80
   (tt, 25 C, 1.8 V), with the kit's ngspice settings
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
library ("nemat_row__tt_025C_1v80") {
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
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8000000000;
        process : 1.0000000000;
        temperature : 25.0000000000;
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
    voltage_map("VPB", 1.8000000000);
    voltage_map("VPWR", 1.8000000000);
    in_place_swap_mode : "match_footprint";
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    nom_process : 1.0000000000;
    nom_temperature : 25.0000000000;
    nom_voltage : 1.8000000000;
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
            value : 0.0028178600;
            when : "!A_N&!B";
        }
        leakage_power () {
            value : 0.0083739100;
            when : "!A_N&B";
        }
        leakage_power () {
            value : 0.0067718500;
            when : "A_N&!B";
        }
        leakage_power () {
            value : 0.0068230100;
            when : "A_N&B";
        }
        area : 7.5072000000;
        cell_footprint : "nemat_row__and2b";
        cell_leakage_power : 0.0061966575;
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
            capacitance : 0.0016097474;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0015670635;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    values("0.0062181500, 0.0059396700, 0.0063539400");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    values("0.0012600300, 0.0010184300, 0.0014303500");
                }
            }
            max_transition : 1.0000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0016524313;
        }
        pin ("B") {
            capacitance : 0.0016938208;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0016271001;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    values("0.0018129200, 0.0018236700, 0.0018258800");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    values("-0.0018227400, -0.0018267000, -0.0018267700");
                }
            }
            max_transition : 1.0000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0017605415;
        }
        pin ("X") {
            direction : "output";
            function : "(!A_N&B)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0086314700, -0.0061921300, -0.1518954300", \
                        "0.0084804700, -0.0063592300, -0.1520949300", \
                        "0.0081390500, -0.0067513500, -0.1523724500");
                }
                related_pin : "A_N";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0104089500, 0.0260568500, 0.1725238500", \
                        "0.0103562300, 0.0260375300, 0.1727793300", \
                        "0.0102284600, 0.0258689600, 0.1715980600");
                }
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0092719800, -0.0058018200, -0.1515927200", \
                        "0.0090220300, -0.0060194700, -0.1518447700", \
                        "0.0092958200, -0.0059654800, -0.1514184800");
                }
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0104404200, 0.0260537400, 0.1717767400", \
                        "0.0102767900, 0.0259077000, 0.1716727000", \
                        "0.0102545600, 0.0257771700, 0.1721007700");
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
                    values("0.1368470000, 0.1880310000, 0.5143190000", \
                        "0.1643460000, 0.2156710000, 0.5453560000", \
                        "0.2167340000, 0.2680970000, 0.5956200000");
                }
                cell_rise ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.1597890000, 0.2415320000, 0.9643500000", \
                        "0.1991880000, 0.2814970000, 1.0027700000", \
                        "0.4811020000, 0.5639720000, 1.2855000000");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0257003000, 0.0700483000, 0.4859900000", \
                        "0.0257034000, 0.0700644000, 0.4857740000", \
                        "0.0259608000, 0.0702037000, 0.4851220000");
                }
                related_pin : "A_N";
                rise_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0321095000, 0.1363190000, 1.1643600000", \
                        "0.0321109000, 0.1363390000, 1.1645800000", \
                        "0.0333145000, 0.1369190000, 1.1645700000");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.1247210000, 0.1759360000, 0.5029570000", \
                        "0.1648990000, 0.2166440000, 0.5404060000", \
                        "0.4890450000, 0.5560390000, 0.8900000000");
                }
                cell_rise ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0908708000, 0.1724750000, 0.8925660000", \
                        "0.1154440000, 0.1973520000, 0.9152920000", \
                        "0.2081090000, 0.2990050000, 1.0207600000");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0271919000, 0.0710234000, 0.4861090000", \
                        "0.0271847000, 0.0710277000, 0.4862510000", \
                        "0.0461820000, 0.0864243000, 0.4882500000");
                }
                related_pin : "B";
                rise_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0318346000, 0.1362650000, 1.1643700000", \
                        "0.0319429000, 0.1362670000, 1.1644600000", \
                        "0.0466670000, 0.1418250000, 1.1649100000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }

    cell ("nemat_row__fa_1") {
        leakage_power () {
            value : 0.0055974600;
            when : "!A&!B&!CIN";
        }
        leakage_power () {
            value : 0.0072227900;
            when : "!A&!B&CIN";
        }
        leakage_power () {
            value : 0.0072514600;
            when : "!A&B&!CIN";
        }
        leakage_power () {
            value : 0.0111568000;
            when : "!A&B&CIN";
        }
        leakage_power () {
            value : 0.0111632000;
            when : "A&!B&!CIN";
        }
        leakage_power () {
            value : 0.0072451400;
            when : "A&!B&CIN";
        }
        leakage_power () {
            value : 0.0073578600;
            when : "A&B&!CIN";
        }
        leakage_power () {
            value : 0.0129545000;
            when : "A&B&CIN";
        }
        area : 21.2704000000;
        cell_footprint : "nemat_row__fa";
        cell_leakage_power : 0.0087436512;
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
            capacitance : 0.0082346615;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0082084587;
            max_transition : 1.0000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0082608644;
        }
        pin ("B") {
            capacitance : 0.0081534116;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0079082245;
            max_transition : 1.0000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0083985986;
        }
        pin ("CIN") {
            capacitance : 0.0071443785;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0069863014;
            max_transition : 1.0000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0073024556;
        }
        pin ("COUT") {
            direction : "output";
            function : "((A&B)|(A&CIN)|(B&CIN))";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0186635000, 0.0033508000, -0.1410533000", \
                        "0.0185600500, 0.0033119500, -0.1410861500", \
                        "0.0185867500, 0.0031954500, -0.1420852500");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0085123000, 0.0243882000, 0.1715087000", \
                        "0.0084201500, 0.0242520500, 0.1713188500", \
                        "0.0080519500, 0.0236321500, 0.1702130500");
                }
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0187566000, 0.0034417000, -0.1409571000", \
                        "0.0184705000, 0.0032124000, -0.1412366000", \
                        "0.0183720500, 0.0029481500, -0.1426638500");
                }
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0073587000, 0.0232728000, 0.1696103000", \
                        "0.0073044500, 0.0231521500, 0.1696105500", \
                        "0.0071276000, 0.0226977000, 0.1686974000");
                }
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0160072500, 0.0007331500, -0.1453707500", \
                        "0.0158846000, 0.0006356000, -0.1452703000", \
                        "0.0159405000, 0.0004904000, -0.1449414000");
                }
                related_pin : "CIN";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0081548000, 0.0240577000, 0.1701202000", \
                        "0.0080859000, 0.0238994000, 0.1701551000", \
                        "0.0080663500, 0.0235155500, 0.1696886500");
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
                    values("0.3562490000, 0.4491350000, 0.8468920000", \
                        "0.3901340000, 0.4837060000, 0.8791870000", \
                        "0.7109120000, 0.8082950000, 1.2075800000");
                }
                cell_rise ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.1343160000, 0.2229920000, 0.9365740000", \
                        "0.1635170000, 0.2522180000, 0.9667740000", \
                        "0.3162540000, 0.4138330000, 1.1294000000");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0613066000, 0.1209520000, 0.5277680000", \
                        "0.0613009000, 0.1210070000, 0.5280210000", \
                        "0.0665859000, 0.1256680000, 0.5282300000");
                }
                related_pin : "A";
                rise_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0377390000, 0.1393540000, 1.1459500000", \
                        "0.0377033000, 0.1394110000, 1.1459800000", \
                        "0.0502294000, 0.1463430000, 1.1459300000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.3654790000, 0.4584890000, 0.8563410000", \
                        "0.3919610000, 0.4853490000, 0.8782430000", \
                        "0.7677420000, 0.8644640000, 1.2618800000");
                }
                cell_rise ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.1272180000, 0.2176500000, 0.9305400000", \
                        "0.1571010000, 0.2474280000, 0.9619780000", \
                        "0.2985090000, 0.3995060000, 1.1184800000");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0615160000, 0.1210100000, 0.5282220000", \
                        "0.0614949000, 0.1210020000, 0.5281330000", \
                        "0.0678301000, 0.1246340000, 0.5281070000");
                }
                related_pin : "B";
                rise_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0387565000, 0.1403360000, 1.1453900000", \
                        "0.0386722000, 0.1403700000, 1.1455300000", \
                        "0.0514414000, 0.1498870000, 1.1472600000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.3232030000, 0.4170640000, 0.8171640000", \
                        "0.3549550000, 0.4490150000, 0.8458450000", \
                        "0.7310670000, 0.8300330000, 1.2319300000");
                }
                cell_rise ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.1167600000, 0.2070070000, 0.9198540000", \
                        "0.1490490000, 0.2391300000, 0.9514780000", \
                        "0.3045400000, 0.4082190000, 1.1244800000");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0606710000, 0.1222080000, 0.5300620000", \
                        "0.0606603000, 0.1222280000, 0.5298240000", \
                        "0.0689797000, 0.1278170000, 0.5306560000");
                }
                related_pin : "CIN";
                rise_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0390028000, 0.1402490000, 1.1451100000", \
                        "0.0389762000, 0.1403100000, 1.1453800000", \
                        "0.0610316000, 0.1504580000, 1.1463700000");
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
                    values("0.0207662000, 0.0052659000, -0.1403792000", \
                        "0.0201667000, 0.0047179000, -0.1409798000", \
                        "0.0200302000, 0.0045070000, -0.1411188000");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0039532400, 0.0198951000, 0.1661450000", \
                        "0.0038770600, 0.0197553000, 0.1660410000", \
                        "0.0035271400, 0.0191337000, 0.1655510000");
                }
                when : "!B&!CIN";
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0085123000, -0.0065190000, -0.1521006000", \
                        "0.0084201500, -0.0066378500, -0.1524530500", \
                        "0.0080519500, -0.0069944500, -0.1527964500");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0186635000, 0.0342895000, 0.1813255000", \
                        "0.0185600500, 0.0342547500, 0.1810179500", \
                        "0.0185867500, 0.0342700500, 0.1808832500");
                }
                when : "!B&CIN";
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0216666000, 0.0061366000, -0.1396968000", \
                        "0.0214462000, 0.0059920000, -0.1397888000", \
                        "0.0214737000, 0.0059491000, -0.1397205000");
                }
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0041695300, 0.0200847000, 0.1663420000", \
                        "0.0041029800, 0.0199580000, 0.1662450000", \
                        "0.0038828800, 0.0194972000, 0.1657430000");
                }
                when : "!A&!CIN";
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0073587000, -0.0076437000, -0.1535312000", \
                        "0.0073044500, -0.0077264500, -0.1537307500", \
                        "0.0071276000, -0.0079325000, -0.1538020000");
                }
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0187566000, 0.0343811000, 0.1811064000", \
                        "0.0184705000, 0.0341650000, 0.1808305000", \
                        "0.0183720500, 0.0340613500, 0.1810629500");
                }
                when : "!A&CIN";
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0202915000, 0.0047891000, -0.1410797000", \
                        "0.0200738000, 0.0046272000, -0.1412218000", \
                        "0.0200689000, 0.0045508000, -0.1411703000");
                }
                related_pin : "CIN";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0087027700, 0.0245687000, 0.1709850000", \
                        "0.0085748400, 0.0243965000, 0.1708230000", \
                        "0.0084708500, 0.0241020000, 0.1703310000");
                }
                when : "!A&!B";
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0081548000, -0.0068575000, -0.1528818000", \
                        "0.0080859000, -0.0069431000, -0.1527808000", \
                        "0.0080663500, -0.0070018500, -0.1527136500");
                }
                related_pin : "CIN";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0160072500, 0.0316529500, 0.1782637500", \
                        "0.0158846000, 0.0315617000, 0.1783844000", \
                        "0.0159405000, 0.0316104000, 0.1781585000");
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
                    values("0.4351010000, 0.5308360000, 0.9270480000", \
                        "0.4512970000, 0.5477490000, 0.9374680000", \
                        "0.8056380000, 0.9030460000, 1.2976100000");
                }
                cell_rise ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.1115390000, 0.2041460000, 0.9667040000", \
                        "0.1418490000, 0.2344660000, 0.9984740000", \
                        "0.2558110000, 0.3588370000, 1.1272000000");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0660270000, 0.1246920000, 0.5241650000", \
                        "0.0659873000, 0.1246800000, 0.5241780000", \
                        "0.0693382000, 0.1259280000, 0.5237490000");
                }
                related_pin : "A";
                rise_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0374589000, 0.1464040000, 1.2266700000", \
                        "0.0374577000, 0.1464670000, 1.2265400000", \
                        "0.0499857000, 0.1553610000, 1.2285700000");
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
                    values("0.3573770000, 0.4335300000, 0.7942920000", \
                        "0.3848440000, 0.4610320000, 0.8214370000", \
                        "0.5300460000, 0.6049860000, 0.9642690000");
                }
                cell_rise ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.5199800000, 0.6112490000, 1.3774000000", \
                        "0.5537690000, 0.6458260000, 1.4102500000", \
                        "0.8789500000, 0.9711530000, 1.7357200000");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0454594000, 0.0980384000, 0.4998550000", \
                        "0.0454614000, 0.0980444000, 0.5002040000", \
                        "0.0435428000, 0.0971455000, 0.5010190000");
                }
                related_pin : "A";
                rise_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0396927000, 0.1474040000, 1.2274300000", \
                        "0.0396958000, 0.1473940000, 1.2274600000", \
                        "0.0400623000, 0.1475170000, 1.2275500000");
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
                    values("0.4313950000, 0.5272560000, 0.9238150000", \
                        "0.4593970000, 0.5561580000, 0.9494570000", \
                        "0.7777360000, 0.8768530000, 1.2732200000");
                }
                cell_rise ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.1110750000, 0.2001820000, 0.9626950000", \
                        "0.1422290000, 0.2314180000, 0.9954180000", \
                        "0.2727380000, 0.3705500000, 1.1347100000");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0659857000, 0.1247020000, 0.5241150000", \
                        "0.0659850000, 0.1246760000, 0.5239470000", \
                        "0.0699116000, 0.1274560000, 0.5246640000");
                }
                related_pin : "B";
                rise_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0346791000, 0.1444250000, 1.2267800000", \
                        "0.0347635000, 0.1445460000, 1.2266000000", \
                        "0.0481324000, 0.1503360000, 1.2269500000");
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
                    values("0.3262590000, 0.4101770000, 0.7878220000", \
                        "0.3557670000, 0.4397330000, 0.8181350000", \
                        "0.5067280000, 0.5909680000, 0.9683930000");
                }
                cell_rise ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.5335850000, 0.6247990000, 1.3917200000", \
                        "0.5599250000, 0.6516960000, 1.4135400000", \
                        "0.9387710000, 1.0305900000, 1.7962000000");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0457275000, 0.1090100000, 0.5083780000", \
                        "0.0457317000, 0.1090310000, 0.5090210000", \
                        "0.0461516000, 0.1095650000, 0.5093910000");
                }
                related_pin : "B";
                rise_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0394898000, 0.1473380000, 1.2274900000", \
                        "0.0394946000, 0.1473470000, 1.2275100000", \
                        "0.0396357000, 0.1473590000, 1.2273400000");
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
                    values("0.4442890000, 0.5404920000, 0.9377760000", \
                        "0.4738980000, 0.5710990000, 0.9652870000", \
                        "0.7430160000, 0.8424800000, 1.2409200000");
                }
                cell_rise ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.1272650000, 0.2185670000, 0.9821060000", \
                        "0.1553080000, 0.2467030000, 1.0120600000", \
                        "0.2876570000, 0.3860970000, 1.1515200000");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0659953000, 0.1247120000, 0.5233450000", \
                        "0.0659939000, 0.1246990000, 0.5236250000", \
                        "0.0693884000, 0.1275030000, 0.5246310000");
                }
                related_pin : "CIN";
                rise_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0368913000, 0.1465070000, 1.2274200000", \
                        "0.0369378000, 0.1465550000, 1.2275600000", \
                        "0.0479542000, 0.1513210000, 1.2279800000");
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
                    values("0.3158680000, 0.4005420000, 0.7783400000", \
                        "0.3474080000, 0.4321600000, 0.8101410000", \
                        "0.5147760000, 0.5995520000, 0.9781580000");
                }
                cell_rise ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.4793870000, 0.5694650000, 1.3341900000", \
                        "0.5111090000, 0.6014920000, 1.3634300000", \
                        "0.8927790000, 0.9832960000, 1.7476400000");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0458349000, 0.1102910000, 0.5093930000", \
                        "0.0458297000, 0.1102440000, 0.5086050000", \
                        "0.0461294000, 0.1105220000, 0.5099040000");
                }
                related_pin : "CIN";
                rise_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0386091000, 0.1460840000, 1.2267600000", \
                        "0.0386096000, 0.1460760000, 1.2269200000", \
                        "0.0389388000, 0.1461390000, 1.2267200000");
                }
                sdf_cond : "A == 1'b0 && B == 1'b1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "!A&B";
            }
        }
    }
}
