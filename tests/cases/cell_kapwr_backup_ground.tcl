# PILS test case: the KAPWR inverter with a backup_power pg_type on VGND, a pull-down rail.
function Y {!A}
source_domain KAPWR

pg_type VGND backup_power
