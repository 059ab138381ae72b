# ==================================================================================================
# leakage.tcl: use case 2, leakage per pg_pin and state
# ==================================================================================================

namespace eval pils::leakage {}

proc pils::leakage::main {cmd args command} {
    error "pils $cmd: not built yet"
}
