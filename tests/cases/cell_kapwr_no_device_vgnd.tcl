# PILS test case: the KAPWR inverter with VGND, which the nfet sources sit on, given as reaching no device.
function Y {!A}
source_domain KAPWR
pg_type KAPWR backup_power
no_device VGND primary_ground
