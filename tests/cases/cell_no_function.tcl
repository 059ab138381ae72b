# PILS test case: a cell description that gives no function.
source_domain VPWR
