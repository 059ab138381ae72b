# PILS test case: the KAPWR inverter whose power_down_function holds with every rail up.
function Y {!A}
source_domain KAPWR
pg_type KAPWR backup_power
power_down_function {KAPWR + VGND}
no_device VPWR primary_power
