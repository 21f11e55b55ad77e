/* -------------------------------------------------------------------- */
/* leakage_unclosed.lib   inv_1 whose library group is never closed     */
/* -------------------------------------------------------------------- */
library ("caloxa__tt_025C_3v30") {
    technology ("cmos") ;
    delay_model : "table_lookup" ;
    time_unit : "1ns" ;
    voltage_unit : "1V" ;
    current_unit : "1mA" ;
    pulling_resistance_unit : "1kohm" ;
    leakage_power_unit : "1pW" ;
    capacitive_load_unit (1, "pf") ;
    nom_process : 1 ;
    nom_voltage : 3.3 ;
    nom_temperature : 25 ;
    operating_conditions ("tt_025C_3v30") { process : 1 ; voltage : 3.3 ; temperature : 25 ; }
    default_operating_conditions : "tt_025C_3v30" ;
    voltage_map ("VPWR", 3.3) ;
    voltage_map ("VGND", 0) ;
    voltage_map ("VPB", 3.3) ;
    voltage_map ("VNB", 0) ;
    cell ("caloxa__inv_1") {
        cell_leakage_power : 6.039 ;
        leakage_power () { when : "!A" ; value : 4.95 ; }
        leakage_power () { when : "A" ; value : 6.039 ; }
        pg_pin ("VPWR") { pg_type : primary_power ; voltage_name : "VPWR" ; }
        pg_pin ("VGND") { pg_type : primary_ground ; voltage_name : "VGND" ; }
        pg_pin ("VPB") { pg_type : nwell ; physical_connection : device_layer ; voltage_name : "VPB" ; }
        pg_pin ("VNB") { pg_type : pwell ; physical_connection : device_layer ; voltage_name : "VNB" ; }
        pin ("A") { direction : input ; }
        pin ("Y") { direction : output ; function : "!A" ; }
    }
