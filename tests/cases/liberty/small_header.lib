/* Hand-written test data: a library header with made-up values, no cell. */
library ("olra_test_header") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1.0, "pf");
    default_max_transition : 1.25;
    default_operating_conditions : "xx_030C_1v70";
    operating_conditions ("xx_030C_1v70") {
        voltage : 1.7;
        process : 1.0;
        temperature : 30.0;
        tree_type : "balanced_tree";
    }
    voltage_map ("VGND", 0.0);
    voltage_map ("VPWR", 1.7);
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
    nom_voltage : 1.7;
    nom_temperature : 30.0;
}
