library ("verilog_case") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit(1.0000000000, "pf");
    nom_voltage : 1.8000000000;
    nom_temperature : 25.000000000;
    lu_table_template ("constraint_4_0_1") {
        variable_1 : "related_pin_transition";
        index_1("1, 2, 3, 4");
    }
    lu_table_template ("del_1_5_5") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5");
        index_2("1, 2, 3, 4, 5");
    }
    lu_table_template ("vio_3_3_1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    lu_table_template ("vio_4_5_1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3, 4");
        index_2("1, 2, 3, 4, 5");
    }
    cell ("test_dff_1") {
        area : 16.265600000;
        ff ("IQ","IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("CLK") {
            capacitance : 0.0017000000;
            clock : "true";
            direction : "input";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                fall_constraint ("constraint_4_0_1") {
                    index_1("0.0100000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    values("0.4514510000, 0.4524520000, 0.4534530000, 0.4544540000");
                }
                related_pin : "CLK";
                rise_constraint ("constraint_4_0_1") {
                    index_1("0.0100000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    values("0.4114110000, 0.4124120000, 0.4134130000, 0.4144140000");
                }
                timing_type : "min_pulse_width";
            }
        }
        pin ("D") {
            capacitance :: 0.0016000000;
            clock : "false";
            direction : "input";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.1511151100, 0.1512151200, 0.1513151300", \
                        "0.1521152100, 0.1522152200, 0.1523152300", \
                        "0.1531153100, 0.1532153200, 0.1533153300");
                }
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.1111111100, 0.1112111200, 0.1113111300", \
                        "0.1121112100, 0.1122112200, 0.1123112300", \
                        "0.1131113100, 0.1132113200, 0.1133113300");
                }
                timing_type : "setup_rising";
            }
            timing () {
                fall_constraint ("vio_4_5_1") {
                    index_1("0.0100000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    values("-0.6511651100, -0.6512651200, -0.6513651300, -0.6514651400, -0.6515651500", \
                        "-0.6521652100, -0.6522652200, -0.6523652300, -0.6524652400, -0.6525652500", \
                        "-0.6531653100, -0.6532653200, -0.6533653300, -0.6534653400, -0.6535653500", \
                        "-0.6541654100, -0.6542654200, -0.6543654300, -0.6544654400, -0.6545654500");
                }
                related_pin : "CLK";
                rise_constraint ("vio_4_5_1") {
                    index_1("0.0100000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    values("0.6111611100, 0.6112611200, 0.6113611300, 0.6114611400, 0.6115611500", \
                        "0.6121612100, 0.6122612200, 0.6123612300, 0.6124612400, 0.6125612500", \
                        "0.6131613100, 0.6132613200, 0.6133613300, 0.6134613400, 0.6135613500", \
                        "0.6141614100, 0.6142614200, 0.6143614300, 0.6144614400, 0.6145614500");
                }
                timing_type : "hold_rising";
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            max_capacitance : 0.1200000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0080000000, 0.0300000000, 0.1200000000");
                    values("0.3511351100, 0.3512351200, 0.3513351300, 0.3514351400, 0.3515351500", \
                        "0.3521352100, 0.3522352200, 0.3523352300, 0.3524352400, 0.3525352500", \
                        "0.3531353100, 0.3532353200, 0.3533353300, 0.3534353400, 0.3535353500", \
                        "0.3541354100, 0.3542354200, 0.3543354300, 0.3544354400, 0.3545354500", \
                        "0.3551355100, 0.3552355200, 0.3553355300, 0.3554355400, 0.3555355500");
                }
                cell_rise ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0080000000, 0.0300000000, 0.1200000000");
                    values("0.3111311100, 0.3112311200, 0.3113311300, 0.3114311400, 0.3115311500", \
                        "0.3121312100, 0.3122312200, 0.3123312300, 0.3124312400, 0.3125312500", \
                        "0.3131313100, 0.3132313200, 0.3133313300, 0.3134313400, 0.3135313500", \
                        "0.3141314100, 0.3142314200, 0.3143314300, 0.3144314400, 0.3145314500", \
                        "0.3151315100, 0.3152315200, 0.3153315300, 0.3154315400, 0.3155315500");
                }
                fall_transition ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0080000000, 0.0300000000, 0.1200000000");
                    values("0.5511551100, 0.5512551200, 0.5513551300, 0.5514551400, 0.5515551500", \
                        "0.5521552100, 0.5522552200, 0.5523552300, 0.5524552400, 0.5525552500", \
                        "0.5531553100, 0.5532553200, 0.5533553300, 0.5534553400, 0.5535553500", \
                        "0.5541554100, 0.5542554200, 0.5543554300, 0.5544554400, 0.5545554500", \
                        "0.5551555100, 0.5552555200, 0.5553555300, 0.5554555400, 0.5555555500");
                }
                related_pin : "CLK";
                rise_transition ("del_1_5_5") {
                    index_1("0.0100000000, 0.0500000000, 0.2000000000, 0.6000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0020000000, 0.0080000000, 0.0300000000, 0.1200000000");
                    values("0.5111511100, 0.5112511200, 0.5113511300, 0.5114511400, 0.5115511500", \
                        "0.5121512100, 0.5122512200, 0.5123512300, 0.5124512400, 0.5125512500", \
                        "0.5131513100, 0.5132513200, 0.5133513300, 0.5134513400, 0.5135513500", \
                        "0.5141514100, 0.5142514200, 0.5143514300, 0.5144514400, 0.5145514500", \
                        "0.5151515100, 0.5152515200, 0.5153515300, 0.5154515400, 0.5155515500");
                }
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
        }
    }

    cell ("test_dlxtp_1") {
        area : 15.014400000;
        latch ("IQ","IQ_N") {
            data_in : "D";
            enable : "GATE";
        }
        pin ("D") {
            direction : "input";
        }
        pin ("GATE") {
            direction : "input";
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
        }
    }
}
