# PILS test case: a cell description that gives no source_domain.
function Y {!A}

pg_type KAPWR backup_power
