# PILS test case: a cell description that gives its source_domain twice.
function Y {!A}
source_domain KAPWR
source_domain VPWR
