# PILS test case: a cell description with a command the description does not know.
function X {A | SLEEP}
source_domain VPWR
clamp_level 1
