/* nemat_row__tt_025C_1v80: written by nemat::liberty from ngspice runs (nemat::spice) on
   the Magic extraction with parasitic C and R, corner tt_025C_1v80
   (tt, 25 C, 1.8 V), with the kit's ngspice settings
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
            value : 0.0028802300;
            when : "!A_N&!B";
        }
        leakage_power () {
            value : 0.0083753000;
            when : "!A_N&B";
        }
        leakage_power () {
            value : 0.0067814400;
            when : "A_N&!B";
        }
        leakage_power () {
            value : 0.0069029400;
            when : "A_N&B";
        }
        area : 8.7584000000;
        cell_footprint : "nemat_row__and2b";
        cell_leakage_power : 0.0062349775;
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
            capacitance : 0.0016989528;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0016600661;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    values("0.0062247200, 0.0059527700, 0.0063630900");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    values("0.0012716100, 0.0010306900, 0.0014386100");
                }
            }
            max_transition : 1.0000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0017378395;
        }
        pin ("B") {
            capacitance : 0.0018565676;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0017969356;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    values("0.0016788400, 0.0016897800, 0.0016901200");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    values("-0.0016876600, -0.0016912100, -0.0016913800");
                }
            }
            max_transition : 1.0000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0019161996;
        }
        pin ("X") {
            direction : "output";
            function : "(!A_N&B)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0087625900, -0.0061754100, -0.1519929100", \
                        "0.0086178100, -0.0063288900, -0.1522343900", \
                        "0.0082944900, -0.0066875100, -0.1523911100");
                }
                related_pin : "A_N";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0108403800, 0.0266802800, 0.1731372800", \
                        "0.0107603300, 0.0266359300, 0.1733202300", \
                        "0.0105546100, 0.0263303100, 0.1719969100");
                }
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0099570600, -0.0049467400, -0.1505448400", \
                        "0.0096299200, -0.0052616800, -0.1509135800", \
                        "0.0099402800, -0.0052626200, -0.1505076200");
                }
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0107546400, 0.0266669600, 0.1727536600", \
                        "0.0105921300, 0.0264582100, 0.1724972100", \
                        "0.0105501400, 0.0261640800, 0.1724853800");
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
                    values("0.1371380000, 0.1871110000, 0.5055550000", \
                        "0.1650400000, 0.2151630000, 0.5362120000", \
                        "0.2210350000, 0.2712080000, 0.5907350000");
                }
                cell_rise ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.1514660000, 0.2314680000, 0.9419340000", \
                        "0.1907220000, 0.2712790000, 0.9782480000", \
                        "0.4733430000, 0.5543020000, 1.2645400000");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0255890000, 0.0688406000, 0.4743310000", \
                        "0.0255963000, 0.0688879000, 0.4744670000", \
                        "0.0258651000, 0.0691235000, 0.4734920000");
                }
                related_pin : "A_N";
                rise_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0303327000, 0.1334130000, 1.1435500000", \
                        "0.0303430000, 0.1334270000, 1.1434000000", \
                        "0.0317170000, 0.1341470000, 1.1435100000");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.1343670000, 0.1854970000, 0.5058760000", \
                        "0.1735890000, 0.2252550000, 0.5420930000", \
                        "0.5073100000, 0.5729420000, 0.9001430000");
                }
                cell_rise ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0819004000, 0.1622060000, 0.8702470000", \
                        "0.1062580000, 0.1866200000, 0.8925110000", \
                        "0.1823310000, 0.2708530000, 0.9808270000");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0278475000, 0.0703791000, 0.4749550000", \
                        "0.0278447000, 0.0703822000, 0.4751730000", \
                        "0.0459044000, 0.0848931000, 0.4769110000");
                }
                related_pin : "B";
                rise_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0300206000, 0.1332950000, 1.1432900000", \
                        "0.0301959000, 0.1333090000, 1.1432300000", \
                        "0.0453099000, 0.1386710000, 1.1438500000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }
}
