# PILS test case: a cell description whose function ends on an operator.
function Y {!A &}
source_domain KAPWR
