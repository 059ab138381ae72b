# PILS test case: a latch_group without its enable
latch_group IQ IQ_N {data_in D}
function Q IQ
source_domain VPWR
