/* Test input for tests/test_cli.py, written out in full: a written library of inv_1 whose second
   `when` is garbled ("A&&"). The values are placeholders, not results of any run. */
library ("leakwatch_sky130_fd_sc_hd__tt_025C_1v80") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8;
        process : 1;
        temperature : 25;
    }
    cell ("sky130_fd_sc_hd__inv_1") {
        area : 3.7536;
        cell_leakage_power : 0.001;
        leakage_power () {
            when : "!A";
            related_pg_pin : "VPWR";
            value : 0.0002;
        }
        leakage_power () {
            when : "A&&";
            related_pg_pin : "VPWR";
            value : 0.0018;
        }
        leakage_current () {
            when : "!A";
            pg_current ("VPWR") {
                value : 1e-10;
            }
            pg_current ("VPB") {
                value : 0;
            }
            pg_current ("VNB") {
                value : 0;
            }
            pg_current ("VGND") {
                value : -1e-10;
            }
        }
        leakage_current () {
            when : "A&&";
            pg_current ("VPWR") {
                value : 1e-10;
            }
            pg_current ("VPB") {
                value : 0;
            }
            pg_current ("VNB") {
                value : 0;
            }
            pg_current ("VGND") {
                value : -1e-10;
            }
        }
    }
}
