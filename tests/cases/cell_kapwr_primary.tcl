# PILS test case: the KAPWR inverter declared always_on with KAPWR left primary_power.
function Y {!A}
source_domain KAPWR

always_on
no_device VPWR primary_power
