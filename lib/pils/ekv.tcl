# ==================================================================================================
# ekv.tcl: use case 1, the EKV current and delay model
# ==================================================================================================

namespace eval pils::ekv {}

proc pils::ekv::main {cmd args command} {
    error "pils $cmd: not built yet"
}
