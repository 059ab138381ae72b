# PILS test case: an isolation gate said to hold, with no latch_group
function X {A | SLEEP}
source_domain VPWR
isolation SLEEP 1 hold
