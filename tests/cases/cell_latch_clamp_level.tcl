# PILS test case: the latch described with a clamp level, as a gate would be
latch_group IQ IQ_N {data_in D enable SLEEP_B}
function Q IQ
source_domain VPWR
isolation SLEEP_B 0 1
