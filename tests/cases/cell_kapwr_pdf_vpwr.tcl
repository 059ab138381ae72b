# PILS test case: the KAPWR inverter whose power_down_function names VPWR where Y sits on KAPWR.
function Y {!A}
source_domain KAPWR
pg_type KAPWR backup_power
always_on
power_down_function {!VPWR + VGND}
no_device VPWR primary_power
