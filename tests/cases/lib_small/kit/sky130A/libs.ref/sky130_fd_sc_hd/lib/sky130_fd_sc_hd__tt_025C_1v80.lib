/* Test data: a hand-made stand-in for the shipped corner, with made-up values */
library ("sky130_fd_sc_hd__tt_025C_1v80") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8000000000;
        process : 1.0000000000;
        temperature : 25.000000000;
        tree_type : "balanced_tree";
    }
    voltage_map("VGND", 0.0000000000);
    voltage_map("VNB", 0.0000000000);
    voltage_map("VPB", 1.8000000000);
    voltage_map("VPWR", 1.8000000000);
    nom_process : 1.0000000000;
    nom_temperature : 25.000000000;
    nom_voltage : 1.8000000000;

    cell ("sky130_fd_sc_hd__nand2_1") {
        leakage_power () {
            value : 0.0010714290;
            when : "!A&!B";
        }
        leakage_power () {
            value : 0.0060000000;
            when : "!A&B";
        }
        leakage_power () {
            value : 0.0020833330;
            when : "A&!B";
        }
        leakage_power () {
            value : 0.0043750000;
            when : "A&B";
        }
        area : 3.7500000000;
        cell_footprint : "sky130_fd_sc_hd__nand2";
        cell_leakage_power : 0.0033824400;
        pin ("A") {
            capacitance : 0.0023500000;
            direction : "input";
        }
        pin ("B") {
            capacitance : 0.0024000000;
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A) | (!B)";
        }
    }

}
