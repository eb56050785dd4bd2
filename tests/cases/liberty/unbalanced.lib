/* header whose default operating_conditions group is not closed */
library ("small") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit (1.0, "pf");
    nom_voltage : 1.8;
    default_operating_conditions : "typical";
    operating_conditions ("slow") {
        voltage : 1.6;
        temperature : 100.0;
    }
    operating_conditions ("typical") {
        voltage : 1.8;
        temperature : 25.0;
    input_threshold_pct_rise : 50.0;
    input_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    output_threshold_pct_fall : 50.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_upper_threshold_pct_rise : 80.0;
    slew_upper_threshold_pct_fall : 80.0;
    slew_derate_from_library : 1.0;
    voltage_map ("VPWR", 1.8);
    lu_table_template ("delay_2x3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2");
        index_2 ("1, 2, 3");
    }
    cell ("small_inv") {
    }
}
