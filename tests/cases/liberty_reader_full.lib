/* -------------------------------------------------------------------- */
/* liberty_reader_full.lib   Every group and attribute the reader serves */
/* -------------------------------------------------------------------- */
library ("caloxa__tt_025C_3v30") {
    technology ("cmos") ;
    delay_model : "table_lookup" ;
    time_unit : "1ns" ;
    voltage_unit : "1V" ;
    current_unit : "1mA" ;
    pulling_resistance_unit : "1kohm" ;
    leakage_power_unit : "1nW" ;
    capacitive_load_unit (1, "pf") ;
    nom_process : 1 ;
    nom_voltage : 3.3 ;
    nom_temperature : 25 ;
    operating_conditions ("tt_025C_3v30") { process : 1 ; voltage : 3.3 ; temperature : 25 ; }
    default_operating_conditions : "tt_025C_3v30" ;
    voltage_map ("VPWR", 3.3) ; voltage_map ("VGND", 0) ; voltage_map ("VPB", 3.3) ; voltage_map ("VNB", 0) ;
    input_threshold_pct_rise : 50 ;
    input_threshold_pct_fall : 50 ;
    output_threshold_pct_rise : 50 ;
    output_threshold_pct_fall : 50 ;
    slew_lower_threshold_pct_rise : 10 ;
    slew_lower_threshold_pct_fall : 10 ;
    slew_upper_threshold_pct_rise : 90 ;
    slew_upper_threshold_pct_fall : 90 ;
    lu_table_template ("delay_template") {
        variable_1 : input_net_transition ;
        variable_2 : total_output_net_capacitance ;
        index_1 ("0.1, 1") ;
        index_2 ("0.001, 0.01, 0.1") ;
    }
    power_lut_template ("energy_template") {
        variable_1 : input_net_transition ;
        variable_2 : total_output_net_capacitance ;
        index_1 ("0.1, 1") ;
        index_2 ("0.001, 0.01, 0.1") ;
    }
    cell ("caloxa__tap_1") {
        area : 1.9536 ;
        cell_leakage_power : 0 ;
        leakage_power () { value : 0 ; }
        pg_pin ("VPWR") { pg_type : primary_power ; voltage_name : "VPWR" ; }
        pg_pin ("VGND") { pg_type : primary_ground ; voltage_name : "VGND" ; }
    }
    cell ("caloxa__inv_1") {
        area : 7.8144 ;
        cell_footprint : "inv" ;
        cell_leakage_power : 1.5e-3 ;
        leakage_power () { when : "!A" ; value : 1.5e-3 ; }
        leakage_power () { when : "A" ;  value : .25e-3 ; }
        pg_pin ("VPWR") { pg_type : primary_power ; voltage_name : "VPWR" ; }
        pg_pin ("VGND") { pg_type : primary_ground ; voltage_name : "VGND" ; }
        pg_pin ("VPB") { pg_type : nwell ; physical_connection : device_layer ; voltage_name : "VPB" ; }
        pg_pin ("VNB") { pg_type : pwell ; physical_connection : device_layer ; voltage_name : "VNB" ; }
        pin ("A") { direction : input ; capacitance : 0.002 ;
                    related_power_pin : "VPWR" ; related_ground_pin : "VGND" ; max_transition : 4.5 ; }
        pin ("Y") { direction : output ; function : "!A" ; max_capacitance : 0.03 ;
                    related_power_pin : "VPWR" ; related_ground_pin : "VGND" ;
            timing () { related_pin : "A" ; timing_sense : negative_unate ; timing_type : combinational ;
                cell_rise ("delay_template") {
                    index_1 ("0.1, 1") ;
                    index_2 ("0.001, 0.01, 0.1") ;
                    values ("0.11, 0.12, 0.13", \
                            "0.21, 0.22, 0.23") ;
                }
                cell_fall ("delay_template") {
                    index_1 ("0.1, 1") ;
                    index_2 ("0.001, 0.01, 0.1") ;
                    values ("-0.5, 1e-2, 3E+1", "4, 5, 6") ;
                }
            }
            internal_power () { related_pin : "A" ;
                rise_power ("energy_template") {
                    index_1 ("0.1, 1") ;
                    index_2 ("0.001, 0.01, 0.1") ;
                    values ("1, 2, 3", "4, 5, 6") ;
                }
            }
        }
    }
    cell (caloxa__conb_1) {
        area : 9.768 ;
        cell_leakage_power : 2e-4 ;
        leakage_power () { value : 2e-4 ; }
        pin (HI) { direction : output ; function : "1" ; }
        pin (LO) { direction : output ; function : "0" ; }
    }
}
