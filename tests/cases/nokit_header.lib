/* ----------------------------------------------------------------------------
   nokit_header.lib  Made-up library header for the tests
   ----------------------------------------------------------------------------
   No kit ships this library. Its eight thresholds and its derate all differ,
   so that a swap of any two shows, and its units are ps and fF, so that a
   figure taken as ns or pF shows. The rise and fall slew spans are both 70%,
   as read_header requires. */

library (nokit) {
  delay_model : table_lookup;
  capacitive_load_unit (1,ff);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  time_unit : "1ps";
  voltage_unit : "1V";
  input_threshold_pct_rise      : 30;
  input_threshold_pct_fall      : 40;
  output_threshold_pct_rise     : 60;
  output_threshold_pct_fall     : 70;
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_rise : 80;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 90;
  slew_derate_from_library      : 0.6;
  nom_process     : 1;
  nom_temperature : 40;
  nom_voltage     : 1.5;
  operating_conditions (nokit) {
    process     : 1;
    temperature : 40;
    voltage     : 1.5;
  }
  lu_table_template (delay_template_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("20, 160, 700");
    index_2 ("1, 25, 100");
  }
  cell (nocell) {
  }
}
