# ==================================================================================================
# audit.tcl: use case 3, the kit's attributes against measurement
# ==================================================================================================

namespace eval pils::audit {}

proc pils::audit::main {cmd args command} {
    error "pils $cmd: not built yet"
}
