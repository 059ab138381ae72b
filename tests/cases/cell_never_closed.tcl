# PILS test case: a cell description whose power_down_function brace is never closed.
function Y {!A}
source_domain KAPWR
power_down_function {!KAPWR + VGND
always_on
