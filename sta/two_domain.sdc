# ==================================================================================================
# two_domain.sdc: constraints of the two-domain block
# ==================================================================================================
# Times in ns and capacitances in pF, the units of the written Liberty.

# ---- latch enable --------------------------------------------------------------------------------

# OpenSTA 3.1 passes a latch's D to Q only inside the window its enable clock opens; with SLEEP_B
# held at 1 by set_case_analysis it reports no path through the latch at all. The inputs are
# therefore launched at the opening edge and the period leaves D far inside the open half, so Q
# follows D by time borrowing, as it does in path.sp with SLEEP_B held high.
create_clock -name sleep_b -period 100 -waveform {0 50} [get_ports SLEEP_B]
set_propagated_clock [all_clocks]
set_input_delay 0 -clock sleep_b [get_ports {A_L SLEEP}]

# ---- input ramps ---------------------------------------------------------------------------------

# 20 to 80% of each input's own swing, A_L's on VPWRIN
set_input_transition 0.1 [all_inputs]

# ---- lumped loads --------------------------------------------------------------------------------

set_load 0.005 [get_nets x_shift]
set_load 0.005 [get_nets x_iso1p]
set_load 0.005 [get_nets x_isosrc]
set_load 0.005 [get_nets q_latch]
set_load 0.010 [get_ports Y]

# ---- exceptions ----------------------------------------------------------------------------------

# SLEEP through u_iso1p never reaches x_isosrc: u_isosrc holds it low for as long as SLEEP is high.
set_false_path -through [get_pins u_iso1p/SLEEP]
