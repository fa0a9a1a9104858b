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
                    values("0.0062181400, 0.0059416100, 0.0063539400");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    values("0.0012600000, 0.0010184200, 0.0014303400");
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
                    values("0.0018097900, 0.0018257000, 0.0018258600");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    values("-0.0018227500, -0.0018267100, -0.0018267700");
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
                    values("0.0086315000, -0.0061922000, -0.1518948000", \
                        "0.0084804800, -0.0063592200, -0.1520949200", \
                        "0.0081390600, -0.0067513400, -0.1523725400");
                }
                related_pin : "A_N";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0104089600, 0.0260568600, 0.1725248600", \
                        "0.0103544900, 0.0260374900, 0.1727723900", \
                        "0.0102285600, 0.0258689600, 0.1716010600");
                }
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0092597100, -0.0058080900, -0.1515969900", \
                        "0.0090054000, -0.0060285000, -0.1518493000", \
                        "0.0092831400, -0.0059737600, -0.1514171600");
                }
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0104404200, 0.0260537500, 0.1717637500", \
                        "0.0102767900, 0.0259077100, 0.1716727100", \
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
                        "0.1648990000, 0.2166440000, 0.5404050000", \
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
                    values("0.0271919000, 0.0710234000, 0.4861080000", \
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
}
