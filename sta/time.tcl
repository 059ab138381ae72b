# ==================================================================================================
# time.tcl: one corner and flavour of the block in OpenSTA
# ==================================================================================================
# Sourced by sta after pils sets pils_libs, pils_netlist, pils_top, pils_sdc, pils_sdf, pils_mode
# (time, or readback in a fresh session) and pils_reports, a list of {NAME ARGUMENTS}.

# ---- read ----------------------------------------------------------------------------------------

foreach lib $pils_libs { read_liberty $lib }
read_verilog $pils_netlist
link_design $pils_top
read_sdc $pils_sdc
if {$pils_mode eq "readback"} { read_sdf $pils_sdf }

# ---- paths ---------------------------------------------------------------------------------------

foreach report $pils_reports {
    lassign $report name arguments
    puts "pils_report = $name"
    report_checks {*}$arguments -unconstrained -path_delay max -format full -fields {slew cap input_pins} -digits 6
}
puts "pils_reports_done = [llength $pils_reports]"

# ---- SDF -----------------------------------------------------------------------------------------

if {$pils_mode eq "time"} {
    write_sdf -digits 6 -no_timestamp $pils_sdf
    puts "pils_sdf_written = $pils_sdf"
}
