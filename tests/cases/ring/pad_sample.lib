/* MADE-UP TEST INPUT for napin's tool checks (OpenSTA, Yosys).
 * Every number in this file is invented: the delay and transition tables
 * come from smooth made-up formulas in t (ns) and C (pF), rounded to
 * 0.1 ps; the pin capacitances are round made-up values. Nothing here was
 * measured. The pin functions and PAD's three_state are copied from the
 * kit's Liberty (sky130_fd_io__top_gpiov2_tt_tt_025C_1v80_3v30.lib), as
 * napin's written libraries carry the kit cell's. It describes the port list of
 * sky130_fd_io__top_gpiov2 and the one OUT->PAD arc napin characterises,
 * so that the checks can run before napin's own Liberty writer exists.
 * The same numbers, in SI units, are in pad_sample_model.json beside it. */
library ("napin_sample_pad") {
    technology ("cmos");
    delay_model : "table_lookup";
    bus_naming_style : "%s[%d]";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1.0, "pf");
    default_fanout_load : 1.0;
    default_inout_pin_cap : 0.0;
    default_input_pin_cap : 0.0;
    default_output_pin_cap : 0.0;
    default_cell_leakage_power : 0.0;
    default_max_transition : 10.0;
    input_threshold_pct_rise : 50.0;
    input_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    output_threshold_pct_fall : 50.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_upper_threshold_pct_rise : 80.0;
    slew_upper_threshold_pct_fall : 80.0;
    slew_derate_from_library : 1.0;
    nom_process : 1.0;
    nom_temperature : 25.0;
    nom_voltage : 1.8;
    voltage_map ("VCCD", 1.8);
    voltage_map ("VCCHIB", 1.8);
    voltage_map ("VDDA", 3.3);
    voltage_map ("VDDIO", 3.3);
    voltage_map ("VDDIO_Q", 3.3);
    voltage_map ("VSWITCH", 3.3);
    voltage_map ("VSSA", 0.0);
    voltage_map ("VSSD", 0.0);
    voltage_map ("VSSIO", 0.0);
    voltage_map ("VSSIO_Q", 0.0);
    operating_conditions ("napin_sample") {
        process : 1.0;
        temperature : 25.0;
        voltage : 1.8;
        tree_type : "balanced_tree";
    }
    default_operating_conditions : "napin_sample";
    lu_table_template ("napin_del_4_4") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4");
        index_2 ("1, 2, 3, 4");
    }
    type ("napin_sample_dm_bus") {
        base_type : "array";
        data_type : "bit";
        bit_width : 3;
        bit_from : 2;
        bit_to : 0;
        downto : true;
    }
    cell ("sky130_fd_io__top_gpiov2") {
        area : 1000.0;
        pad_cell : true;
        dont_use : true;
        dont_touch : true;
        pg_pin ("VCCD") { voltage_name : "VCCD"; pg_type : "primary_power"; }
        pg_pin ("VCCHIB") { voltage_name : "VCCHIB"; pg_type : "primary_power"; }
        pg_pin ("VDDA") { voltage_name : "VDDA"; pg_type : "primary_power"; }
        pg_pin ("VDDIO") { voltage_name : "VDDIO"; pg_type : "primary_power"; }
        pg_pin ("VDDIO_Q") { voltage_name : "VDDIO_Q"; pg_type : "primary_power"; }
        pg_pin ("VSWITCH") { voltage_name : "VSWITCH"; pg_type : "primary_power"; }
        pg_pin ("VSSA") { voltage_name : "VSSA"; pg_type : "primary_ground"; }
        pg_pin ("VSSD") { voltage_name : "VSSD"; pg_type : "primary_ground"; }
        pg_pin ("VSSIO") { voltage_name : "VSSIO"; pg_type : "primary_ground"; }
        pg_pin ("VSSIO_Q") { voltage_name : "VSSIO_Q"; pg_type : "primary_ground"; }
        pin ("AMUXBUS_A") { direction : "inout"; related_power_pin : "VDDA"; related_ground_pin : "VSSA"; capacitance : 0.5; }
        pin ("AMUXBUS_B") { direction : "inout"; related_power_pin : "VDDA"; related_ground_pin : "VSSA"; capacitance : 0.5; }
        pin ("ANALOG_EN") { direction : "input"; related_power_pin : "VCCD"; related_ground_pin : "VSSD"; capacitance : 0.004; }
        pin ("ANALOG_POL") { direction : "input"; related_power_pin : "VCCD"; related_ground_pin : "VSSD"; capacitance : 0.004; }
        pin ("ANALOG_SEL") { direction : "input"; related_power_pin : "VCCD"; related_ground_pin : "VSSD"; capacitance : 0.004; }
        pin ("ENABLE_H") { direction : "input"; related_power_pin : "VDDIO"; related_ground_pin : "VSSIO"; capacitance : 0.004; }
        pin ("ENABLE_INP_H") { direction : "input"; related_power_pin : "VDDIO"; related_ground_pin : "VSSIO"; capacitance : 0.004; }
        pin ("ENABLE_VDDA_H") { direction : "input"; related_power_pin : "VDDIO"; related_ground_pin : "VSSIO"; capacitance : 0.004; }
        pin ("ENABLE_VDDIO") { direction : "input"; related_power_pin : "VCCD"; related_ground_pin : "VSSD"; capacitance : 0.004; }
        pin ("ENABLE_VSWITCH_H") { direction : "input"; related_power_pin : "VDDIO"; related_ground_pin : "VSSIO"; capacitance : 0.004; }
        pin ("HLD_H_N") { direction : "input"; related_power_pin : "VDDIO"; related_ground_pin : "VSSIO"; capacitance : 0.004; }
        pin ("HLD_OVR") { direction : "input"; related_power_pin : "VCCD"; related_ground_pin : "VSSD"; capacitance : 0.004; }
        pin ("IB_MODE_SEL") { direction : "input"; related_power_pin : "VCCD"; related_ground_pin : "VSSD"; capacitance : 0.004; }
        pin ("IN") { direction : "output"; function : "(PAD&!INP_DIS)"; related_power_pin : "VCCD"; related_ground_pin : "VSSD"; }
        pin ("IN_H") { direction : "output"; function : "(PAD&!INP_DIS)"; related_power_pin : "VDDIO"; related_ground_pin : "VSSIO"; }
        pin ("INP_DIS") { direction : "input"; related_power_pin : "VCCD"; related_ground_pin : "VSSD"; capacitance : 0.004; }
        pin ("OE_N") { direction : "input"; related_power_pin : "VCCD"; related_ground_pin : "VSSD"; capacitance : 0.004; }
        pin ("OUT") { direction : "input"; related_power_pin : "VCCD"; related_ground_pin : "VSSD"; capacitance : 0.004; }
        pin ("PAD_A_ESD_0_H") { direction : "inout"; related_power_pin : "VDDIO"; related_ground_pin : "VSSIO"; capacitance : 0.5; }
        pin ("PAD_A_ESD_1_H") { direction : "inout"; related_power_pin : "VDDIO"; related_ground_pin : "VSSIO"; capacitance : 0.5; }
        pin ("PAD_A_NOESD_H") { direction : "inout"; related_power_pin : "VDDIO"; related_ground_pin : "VSSIO"; capacitance : 0.5; }
        pin ("SLOW") { direction : "input"; related_power_pin : "VCCD"; related_ground_pin : "VSSD"; capacitance : 0.004; }
        pin ("TIE_HI_ESD") { direction : "output"; function : "1"; related_power_pin : "VDDIO"; related_ground_pin : "VSSIO"; }
        pin ("TIE_LO_ESD") { direction : "output"; function : "0"; related_power_pin : "VDDIO"; related_ground_pin : "VSSIO"; }
        pin ("VTRIP_SEL") { direction : "input"; related_power_pin : "VCCD"; related_ground_pin : "VSSD"; capacitance : 0.004; }
        bus ("DM") {
            bus_type : "napin_sample_dm_bus";
            direction : "input";
            pin ("DM[2]") { direction : "input"; related_power_pin : "VCCD"; related_ground_pin : "VSSD"; capacitance : 0.004; }
            pin ("DM[1]") { direction : "input"; related_power_pin : "VCCD"; related_ground_pin : "VSSD"; capacitance : 0.004; }
            pin ("DM[0]") { direction : "input"; related_power_pin : "VCCD"; related_ground_pin : "VSSD"; capacitance : 0.004; }
        }
        pin ("PAD") {
            direction : "inout";
            is_pad : true;
            function : "(OUT)";
            three_state : "OE_N";
            related_power_pin : "VDDIO";
            related_ground_pin : "VSSIO";
            capacitance : 2.0;
            timing () {
                related_pin : "OUT";
                timing_type : "combinational";
                timing_sense : "positive_unate";
                when : "!OE_N & DM[2] & DM[1] & !DM[0] & !SLOW";
                sdf_cond : "OE_N==1'b0 & DM[2]==1'b1 & DM[1]==1'b1 & DM[0]==1'b0 & SLOW==1'b0";
                cell_rise ("napin_del_4_4") {
                    index_1 ("0.01, 0.2, 0.8, 2.0");
                    index_2 ("0.5, 2.0, 10.0, 50.0");
                    values ("1.5335, 1.6236, 2.1040, 4.5060", \
                            "1.6013, 1.6928, 2.1808, 4.6208", \
                            "1.8248, 1.9208, 2.4328, 4.9928", \
                            "2.3150, 2.4200, 2.9800, 5.7800");
                }
                cell_fall ("napin_del_4_4") {
                    index_1 ("0.01, 0.2, 0.8, 2.0");
                    index_2 ("0.5, 2.0, 10.0, 50.0");
                    values ("1.1253, 1.1929, 1.5532, 3.3548", \
                            "1.1795, 1.2482, 1.6146, 3.4466", \
                            "1.3577, 1.4300, 1.8156, 3.7436", \
                            "1.7465, 1.8260, 2.2500, 4.3700");
                }
                rise_transition ("napin_del_4_4") {
                    index_1 ("0.01, 0.2, 0.8, 2.0");
                    index_2 ("0.5, 2.0, 10.0, 50.0");
                    values ("0.4555, 0.6205, 1.5007, 5.9015", \
                            "0.4652, 0.6308, 1.5140, 5.9300", \
                            "0.4958, 0.6632, 1.5560, 6.0200", \
                            "0.5570, 0.7280, 1.6400, 6.2000");
                }
                fall_transition ("napin_del_4_4") {
                    index_1 ("0.01, 0.2, 0.8, 2.0");
                    index_2 ("0.5, 2.0, 10.0, 50.0");
                    values ("0.3454, 0.4804, 1.2006, 4.8014", \
                            "0.3532, 0.4888, 1.2120, 4.8280", \
                            "0.3778, 0.5152, 1.2480, 4.9120", \
                            "0.4270, 0.5680, 1.3200, 5.0800");
                }
            }
        }
    }
}
