# PILS test case: a kit corner of a kit that is not on the machine (nokit is a made-up name).
corner nokit_100C_1v80 {
    role       kit_hot
    process    tt
    temperature 100
    rails      voltage_map
    header     nokit_100C_1v80
    flavours   {c plain}
}
