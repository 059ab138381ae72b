# ==================================================================================================
# limits.tcl: the specification's bounds
# ==================================================================================================
# Times are in the time_unit, currents in the current_unit of the corner's Liberty header (ns and
# mA in sky130_fd_sc_hd); voltages in V, temperatures in degrees C.

# ---- arcs ----------------------------------------------------------------------------------------

# delay_limit CORNER T: the longest delay of any arc at that corner, at the largest slew and load.
# Each edge's window is the input ramp plus 1.5 x this limit.
delay_limit tt_025C_1v80         4.0
delay_limit tt_025C_1v80_lv1v10  5.0
delay_limit ss_125C_1v60_lv1v20 10.0

# the shipped corners the audit measures at; a _ccsnoise file takes its twin's
delay_limit ff_100C_1v65          4.0
delay_limit ff_100C_1v95          4.0
delay_limit ff_n40C_1v56          4.0
delay_limit ff_n40C_1v65          4.0
delay_limit ff_n40C_1v76          4.0
delay_limit ff_n40C_1v95          4.0
delay_limit ss_100C_1v40         20.0
delay_limit ss_100C_1v60         10.0
delay_limit ss_n40C_1v28         10.0
delay_limit ss_n40C_1v35         20.0
delay_limit ss_n40C_1v40         20.0
delay_limit ss_n40C_1v44         10.0
delay_limit ss_n40C_1v60         10.0
delay_limit ss_n40C_1v76         10.0
delay_limit tt_100C_1v80          4.0

# the VDDL sweeps' study corners (use case 1): their longest delay in the fit ranges is 2.36 ns
delay_limit ss_n40C_1v60_vddl   10.0
delay_limit tt_025C_1v80_vddl   10.0
delay_limit ss_125C_1v60_vddl   10.0

# An output has switched once it has gone from within this share of its swing of one rail to within
# it of the other by the end of its window; a DC level is 0 or 1 within it, else neither.
settle_share 0.1

# ---- latch constraints ---------------------------------------------------------------------------

# Setup is met while Q still takes the new level and its delay from D, threshold to threshold, is at
# most this share longer than with D well ahead of the closing edge. The kit's shipped Liberty states
# the same practice for this latch's setup_falling and hold_falling groups (violation_delay_degrade_pct
# 10); the share is the specification's own choice, not a copied table.
constraint_pushout 0.10

# Each setup and hold entry is bisected in constraint_steps steps, from a bracket whose half width is
# both half ramps plus constraint_reach x the corner's delay_limit on either side of the closing edge.
constraint_steps 10
constraint_reach 0.25

# ---- grid refinement -----------------------------------------------------------------------------

# An index point is added where a midpoint misses bilinear interpolation by more than the margin
# and the floor (time_unit). The margin is 3/5 of signoff's between-points bound (5% or 2 ps).
refine_margin     0.03
refine_floor      0.0012
refine_max_points 12

# ---- sessions ------------------------------------------------------------------------------------

# Peak RSS of one ngspice session (kB): 2 GB.
session_rss_limit 2097152

# ---- level shifters and the EKV fit --------------------------------------------------------------

# fit_range PROCESS TEMP LOW HIGH: the VDDL range (V) over which the fit is scored, fixed before
# any fit and never narrowed by it.
fit_range tt   25 1.00 1.80
fit_range ss  125 0.95 1.60
fit_range ss  -40 1.15 1.60

# Unseen-point gate: 5% or 2 ps (time_unit), whichever is larger.
fit_error_share 0.05
fit_error_floor 0.002

# VDDL sweep step and the floor's bisection resolution (V).
vddl_step        0.025
floor_resolution 0.010

# A shifter's direction is run with its input rail this far (V) below VPWR (LH) and above it (HL).
# Its floor and direction are timed at one slew (time_unit) and load (capacitive_load_unit).
shifter_rail_step 0.3
floor_slew        0.1
floor_load        0.005

# ---- leakage -------------------------------------------------------------------------------------

# Direct-run check: 5% or 10 pA (current_unit), whichever is larger.
leakage_check_share 0.05
leakage_check_floor 1e-8

# Second method at 125 C: each rail against the sum of its devices' terminal currents.
second_method_share 0.05

# Each state is solved at gmin 1e-15, 1e-16 and 1e-17 S. A rail's current is taken to gmin = 0
# along the least-squares line of the three when that line passes within gmin_line_share of each,
# else the last solve is taken when the last two agree within gmin_converged_share, else the state
# is gmin-limited and gives no value.
gmin_line_share      0.05
gmin_converged_share 0.05

# A held latch state must ride out a kick of held_kick_current for held_kick_time into the latch
# node set low, watched for held_watch_time (0.5 fC, 5 ms).
held_kick_current 5e-8
held_kick_time    1e4
held_watch_time   5e6

# From each held state the shifter's input is swept from 0 to VPWR in held_sweep_step (V), and so is
# an isolation cell's data input with its enable active. The settling transient from the set latch
# runs to held_settle_stop (1,000 s), read each decade from 1 us.
held_sweep_step   0.05
held_settle_stop  1e12

# The settling transient stops after this many time points, wherever it has got to.
held_settle_points 4000

# Study temperatures; a figure above the device models' highest temperature is extrapolated.
leakage_temperatures {-40 25 125 150}
model_temperature_max 125

# ---- isolation clamp -----------------------------------------------------------------------------

# How long (time_unit) a clamped output is watched with its source domain off.
clamp_window 100
