# PILS test case: the latch's output named by its data pin, not by the latch's state
latch_group IQ IQ_N {data_in D enable SLEEP_B}
function Q D
source_domain VPWR
isolation SLEEP_B 0 hold
