/* nemat_slice__tt_025C_1v80: written by nemat::liberty from ngspice runs (nemat::spice) on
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
library ("nemat_slice__tt_025C_1v80") {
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

    cell ("nemat_slice__and2b_1") {
        leakage_power () {
            value : 0.0028180000;
            when : "!A_N&!B";
        }
        leakage_power () {
            value : 0.0083772100;
            when : "!A_N&B";
        }
        leakage_power () {
            value : 0.0067735400;
            when : "A_N&!B";
        }
        leakage_power () {
            value : 0.0068247200;
            when : "A_N&B";
        }
        area : 7.4800000000;
        cell_footprint : "nemat_slice__and2b";
        cell_leakage_power : 0.0061983675;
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
            capacitance : 0.0015797494;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0015367874;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    values("0.0061592500, 0.0058814000, 0.0062967500");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    values("0.0012616100, 0.0010181000, 0.0014329800");
                }
            }
            max_transition : 1.0000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0016227113;
        }
        pin ("B") {
            capacitance : 0.0016780760;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0016116485;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    values("0.0018078900, 0.0018192500, 0.0018215600");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    values("-0.0018188000, -0.0018224400, -0.0018224700");
                }
            }
            max_transition : 1.0000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0017445035;
        }
        pin ("X") {
            direction : "output";
            function : "(!A_N&B)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0086130900, -0.0062135100, -0.1519160100", \
                        "0.0084641000, -0.0063799000, -0.1521085000", \
                        "0.0081184200, -0.0067716800, -0.1523912800");
                }
                related_pin : "A_N";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0104024500, 0.0260408500, 0.1724947500", \
                        "0.0103477000, 0.0260218000, 0.1727586000", \
                        "0.0102187500, 0.0258562500, 0.1715472500");
                }
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0092498100, -0.0058258900, -0.1516205900", \
                        "0.0089967500, -0.0060453500, -0.1518690500", \
                        "0.0092684400, -0.0059915600, -0.1514443600");
                }
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0104361300, 0.0260405000, 0.1717578000", \
                        "0.0102703200, 0.0258965400, 0.1716554400", \
                        "0.0102472200, 0.0257686700, 0.1720824700");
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
                    values("0.1366390000, 0.1879190000, 0.5151170000", \
                        "0.1640680000, 0.2154970000, 0.5461520000", \
                        "0.2157960000, 0.2672680000, 0.5957760000");
                }
                cell_rise ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.1592800000, 0.2410010000, 0.9641370000", \
                        "0.1986550000, 0.2809430000, 1.0023400000", \
                        "0.4798010000, 0.5626650000, 1.2847300000");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0256247000, 0.0702177000, 0.4886760000", \
                        "0.0256279000, 0.0702334000, 0.4883780000", \
                        "0.0258950000, 0.0703830000, 0.4878440000");
                }
                related_pin : "A_N";
                rise_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0320449000, 0.1362470000, 1.1646000000", \
                        "0.0320479000, 0.1362740000, 1.1648200000", \
                        "0.0332491000, 0.1368410000, 1.1648100000");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.1246840000, 0.1759900000, 0.5039090000", \
                        "0.1648370000, 0.2166760000, 0.5413310000", \
                        "0.4887410000, 0.5558840000, 0.8907270000");
                }
                cell_rise ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0907332000, 0.1723070000, 0.8926690000", \
                        "0.1152960000, 0.1971860000, 0.9154030000", \
                        "0.2077120000, 0.2986240000, 1.0206500000");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0270717000, 0.0711684000, 0.4888920000", \
                        "0.0270671000, 0.0711646000, 0.4888870000", \
                        "0.0460393000, 0.0865342000, 0.4908060000");
                }
                related_pin : "B";
                rise_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0317664000, 0.1362110000, 1.1646000000", \
                        "0.0318747000, 0.1362080000, 1.1647000000", \
                        "0.0466035000, 0.1417510000, 1.1651600000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }

    cell ("nemat_slice__fa_1") {
        leakage_power () {
            value : 0.0056168700;
            when : "!A&!B&!CIN";
        }
        leakage_power () {
            value : 0.0072453000;
            when : "!A&!B&CIN";
        }
        leakage_power () {
            value : 0.0072771900;
            when : "!A&B&!CIN";
        }
        leakage_power () {
            value : 0.0111825000;
            when : "!A&B&CIN";
        }
        leakage_power () {
            value : 0.0111826000;
            when : "A&!B&!CIN";
        }
        leakage_power () {
            value : 0.0072772200;
            when : "A&!B&CIN";
        }
        leakage_power () {
            value : 0.0073836600;
            when : "A&B&!CIN";
        }
        leakage_power () {
            value : 0.0129737000;
            when : "A&B&CIN";
        }
        area : 21.1888000000;
        cell_footprint : "nemat_slice__fa";
        cell_leakage_power : 0.0087673800;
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
            capacitance : 0.0081028822;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0080759380;
            max_transition : 1.0000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0081298263;
        }
        pin ("B") {
            capacitance : 0.0080919964;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0078512720;
            max_transition : 1.0000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0083327208;
        }
        pin ("CIN") {
            capacitance : 0.0071299560;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0069719996;
            max_transition : 1.0000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0072879125;
        }
        pin ("COUT") {
            direction : "output";
            function : "((A&B)|(A&CIN)|(B&CIN))";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0185789500, 0.0032720500, -0.1411401500", \
                        "0.0184762500, 0.0032329500, -0.1411751500", \
                        "0.0185042500, 0.0031168500, -0.1421544500");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0085222500, 0.0243986500, 0.1715077500", \
                        "0.0084303000, 0.0242641000, 0.1713207000", \
                        "0.0080632500, 0.0236445500, 0.1701947500");
                }
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0186744500, 0.0033647500, -0.1410579500", \
                        "0.0183885000, 0.0031346000, -0.1413370000", \
                        "0.0182911000, 0.0028679000, -0.1427540000");
                }
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0073730500, 0.0232847500, 0.1695799500", \
                        "0.0073193000, 0.0231663000, 0.1695947000", \
                        "0.0071419500, 0.0227126500, 0.1686840500");
                }
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0159716000, 0.0006998000, -0.1454241000", \
                        "0.0158492000, 0.0006017000, -0.1453367000", \
                        "0.0159051000, 0.0004582000, -0.1449652000");
                }
                related_pin : "CIN";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0081321000, 0.0240317000, 0.1700669000", \
                        "0.0080629500, 0.0238746500, 0.1701010500", \
                        "0.0080432000, 0.0234930000, 0.1696288000");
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
                    values("0.3551830000, 0.4480430000, 0.8463840000", \
                        "0.3890840000, 0.4826460000, 0.8786830000", \
                        "0.7095550000, 0.8069750000, 1.2068900000");
                }
                cell_rise ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.1338730000, 0.2225760000, 0.9364360000", \
                        "0.1630850000, 0.2518170000, 0.9668090000", \
                        "0.3153050000, 0.4129380000, 1.1289800000");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0609823000, 0.1207730000, 0.5309050000", \
                        "0.0609752000, 0.1208100000, 0.5310330000", \
                        "0.0662940000, 0.1255610000, 0.5314110000");
                }
                related_pin : "A";
                rise_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0375685000, 0.1392430000, 1.1467400000", \
                        "0.0375501000, 0.1393040000, 1.1467800000", \
                        "0.0500654000, 0.1462330000, 1.1467300000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.3643990000, 0.4573900000, 0.8557940000", \
                        "0.3908820000, 0.4842570000, 0.8776920000", \
                        "0.7663530000, 0.8631480000, 1.2612000000");
                }
                cell_rise ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.1268970000, 0.2174030000, 0.9306090000", \
                        "0.1567790000, 0.2471780000, 0.9621170000", \
                        "0.2975700000, 0.3986590000, 1.1180500000");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0611914000, 0.1208480000, 0.5312430000", \
                        "0.0611740000, 0.1208370000, 0.5311530000", \
                        "0.0675904000, 0.1246080000, 0.5312830000");
                }
                related_pin : "B";
                rise_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0386357000, 0.1402730000, 1.1461600000", \
                        "0.0385573000, 0.1403090000, 1.1463100000", \
                        "0.0513035000, 0.1497790000, 1.1480300000");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.3222270000, 0.4160690000, 0.8166830000", \
                        "0.3539730000, 0.4480190000, 0.8453670000", \
                        "0.7297350000, 0.8287610000, 1.2312600000");
                }
                cell_rise ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.1164710000, 0.2067930000, 0.9200190000", \
                        "0.1487580000, 0.2389190000, 0.9516570000", \
                        "0.3036540000, 0.4074180000, 1.1241000000");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0603578000, 0.1220590000, 0.5329860000", \
                        "0.0603489000, 0.1220630000, 0.5327130000", \
                        "0.0687385000, 0.1277510000, 0.5336040000");
                }
                related_pin : "CIN";
                rise_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0388802000, 0.1401980000, 1.1459100000", \
                        "0.0388497000, 0.1402570000, 1.1461700000", \
                        "0.0608749000, 0.1503600000, 1.1471500000");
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
                    values("0.0207191000, 0.0052209000, -0.1404328000", \
                        "0.0201191000, 0.0046721000, -0.1410302000", \
                        "0.0199803000, 0.0044592000, -0.1411694000");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0040032500, 0.0199338000, 0.1661640000", \
                        "0.0039270300, 0.0197984000, 0.1660690000", \
                        "0.0035727700, 0.0191789000, 0.1655830000");
                }
                when : "!B&!CIN";
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0085222500, -0.0065075500, -0.1520684500", \
                        "0.0084303000, -0.0066261000, -0.1524440000", \
                        "0.0080632500, -0.0069816500, -0.1527959500");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0185789500, 0.0342055500, 0.1812540500", \
                        "0.0184762500, 0.0341706500, 0.1809617500", \
                        "0.0185042500, 0.0341870500, 0.1807857500");
                }
                when : "!B&CIN";
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0216083000, 0.0060804000, -0.1397611000", \
                        "0.0213898000, 0.0059371000, -0.1398488000", \
                        "0.0214119000, 0.0058890000, -0.1397837000");
                }
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0042314700, 0.0201364000, 0.1663770000", \
                        "0.0041650500, 0.0200134000, 0.1662870000", \
                        "0.0039415700, 0.0195554000, 0.1657900000");
                }
                when : "!A&!CIN";
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0073730500, -0.0076292500, -0.1535231500", \
                        "0.0073193000, -0.0077108000, -0.1537133000", \
                        "0.0071419500, -0.0079164500, -0.1537689500");
                }
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0186744500, 0.0342994500, 0.1810525500", \
                        "0.0183885000, 0.0340832000, 0.1807755000", \
                        "0.0182911000, 0.0339804000, 0.1809529000");
                }
                when : "!A&CIN";
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0203019000, 0.0047998000, -0.1410822000", \
                        "0.0200842000, 0.0046391000, -0.1412187000", \
                        "0.0200773000, 0.0045610000, -0.1411637000");
                }
                related_pin : "CIN";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0086829600, 0.0245431000, 0.1709430000", \
                        "0.0085552200, 0.0243725000, 0.1707820000", \
                        "0.0084483400, 0.0240787000, 0.1702960000");
                }
                when : "!A&!B";
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0081321000, -0.0068803000, -0.1528932000", \
                        "0.0080629500, -0.0069647500, -0.1527915500", \
                        "0.0080432000, -0.0070240000, -0.1527368000");
                }
                related_pin : "CIN";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0159716000, 0.0316153000, 0.1781654000", \
                        "0.0158492000, 0.0315257000, 0.1782998000", \
                        "0.0159051000, 0.0315747000, 0.1781019000");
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
                    values("0.4354000000, 0.5314410000, 0.9289990000", \
                        "0.4515920000, 0.5483670000, 0.9394900000", \
                        "0.8057220000, 0.9034690000, 1.2994800000");
                }
                cell_rise ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.1115750000, 0.2042100000, 0.9676340000", \
                        "0.1419000000, 0.2345640000, 0.9994680000", \
                        "0.2556520000, 0.3588000000, 1.1280500000");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0658609000, 0.1249110000, 0.5278120000", \
                        "0.0658193000, 0.1248940000, 0.5280020000", \
                        "0.0691792000, 0.1261590000, 0.5274610000");
                }
                related_pin : "A";
                rise_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0374180000, 0.1464820000, 1.2282500000", \
                        "0.0374208000, 0.1465440000, 1.2282100000", \
                        "0.0499477000, 0.1554490000, 1.2301300000");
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
                    values("0.3570460000, 0.4334810000, 0.7956960000", \
                        "0.3845190000, 0.4609880000, 0.8227620000", \
                        "0.5291070000, 0.6043430000, 0.9650460000");
                }
                cell_rise ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.5183350000, 0.6096900000, 1.3767700000", \
                        "0.5521440000, 0.6442750000, 1.4095000000", \
                        "0.8770630000, 0.9693470000, 1.7346600000");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0453503000, 0.0982958000, 0.5041450000", \
                        "0.0453523000, 0.0983155000, 0.5044480000", \
                        "0.0434447000, 0.0974328000, 0.5051660000");
                }
                related_pin : "A";
                rise_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0396098000, 0.1474950000, 1.2290300000", \
                        "0.0396142000, 0.1474880000, 1.2290800000", \
                        "0.0399914000, 0.1476160000, 1.2291600000");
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
                    values("0.4317740000, 0.5279340000, 0.9258610000", \
                        "0.4598160000, 0.5568910000, 0.9516010000", \
                        "0.7778650000, 0.8773180000, 1.2751300000");
                }
                cell_rise ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.1112100000, 0.2003880000, 0.9637990000", \
                        "0.1423530000, 0.2316270000, 0.9965570000", \
                        "0.2726550000, 0.3705910000, 1.1356700000");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0658165000, 0.1249090000, 0.5278110000", \
                        "0.0658139000, 0.1248520000, 0.5275780000", \
                        "0.0697438000, 0.1276780000, 0.5286040000");
                }
                related_pin : "B";
                rise_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0346586000, 0.1445360000, 1.2283600000", \
                        "0.0347460000, 0.1446600000, 1.2281900000", \
                        "0.0481012000, 0.1504400000, 1.2286100000");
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
                    values("0.3259160000, 0.4101380000, 0.7890280000", \
                        "0.3554260000, 0.4396940000, 0.8194450000", \
                        "0.5057340000, 0.5902810000, 0.9690950000");
                }
                cell_rise ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.5319380000, 0.6232220000, 1.3909600000", \
                        "0.5582820000, 0.6501310000, 1.4127800000", \
                        "0.9369490000, 1.0288500000, 1.7952900000");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0456305000, 0.1092670000, 0.5124990000", \
                        "0.0456315000, 0.1092910000, 0.5132280000", \
                        "0.0460527000, 0.1098210000, 0.5133910000");
                }
                related_pin : "B";
                rise_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0394039000, 0.1474330000, 1.2291100000", \
                        "0.0394113000, 0.1474390000, 1.2291400000", \
                        "0.0395549000, 0.1474690000, 1.2289400000");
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
                    values("0.4445770000, 0.5410870000, 0.9397480000", \
                        "0.4741730000, 0.5716940000, 0.9672650000", \
                        "0.7431610000, 0.8429450000, 1.2428100000");
                }
                cell_rise ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.1271970000, 0.2185670000, 0.9830010000", \
                        "0.1552530000, 0.2467150000, 1.0129900000", \
                        "0.2875100000, 0.3860560000, 1.1524000000");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0658208000, 0.1249010000, 0.5276050000", \
                        "0.0658225000, 0.1249200000, 0.5277860000", \
                        "0.0692189000, 0.1277160000, 0.5282800000");
                }
                related_pin : "CIN";
                rise_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0368360000, 0.1466020000, 1.2290700000", \
                        "0.0368752000, 0.1466470000, 1.2291900000", \
                        "0.0479082000, 0.1514030000, 1.2296100000");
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
                    values("0.3155040000, 0.4004770000, 0.7796420000", \
                        "0.3470450000, 0.4321040000, 0.8114590000", \
                        "0.5138310000, 0.5989210000, 0.9788790000");
                }
                cell_rise ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.4780560000, 0.5682400000, 1.3337600000", \
                        "0.5097720000, 0.6002640000, 1.3630500000", \
                        "0.8912130000, 0.9818260000, 1.7469600000");
                }
                fall_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0457331000, 0.1105520000, 0.5131230000", \
                        "0.0457316000, 0.1105060000, 0.5128000000", \
                        "0.0460316000, 0.1107880000, 0.5137900000");
                }
                related_pin : "CIN";
                rise_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1000000000");
                    values("0.0385471000, 0.1461750000, 1.2283800000", \
                        "0.0385418000, 0.1461710000, 1.2285500000", \
                        "0.0388756000, 0.1462690000, 1.2283400000");
                }
                sdf_cond : "A == 1'b0 && B == 1'b1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "!A&B";
            }
        }
    }
}
