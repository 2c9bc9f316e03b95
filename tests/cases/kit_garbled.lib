library ("kit_garbled") {
    time_unit : "1ns";
    leakage_power_unit : "1nW";
    capacitive_load_unit(1.0000000000, "pf");
    cell ("sky130_fd_sc_hd__inv_1") {
        area : 3.7536000000;
        pin ("A") {
            direction : "input";
            capacitance 0.0020000000;
        }
    }
    cell ("sky130_fd_sc_hd__buf_1") {
        area : 3.7536000000;
    }
}
