// PILS test case (sta_time_ok.sdf): written by OpenSTA's write_sdf in the same run as sta_time_ok.log.
(DELAYFILE
 (SDFVERSION "3.0")
 (DESIGN "two_domain")
 (VENDOR "Parallax")
 (PROGRAM "STA")
 (VERSION "3.1.0")
 (DIVIDER /)
 (VOLTAGE 1.800::1.800)
 (PROCESS "1.000::1.000")
 (TEMPERATURE 25.000::25.000)
 (TIMESCALE 1ns)
 (CELL
  (CELLTYPE "two_domain")
  (INSTANCE)
  (DELAY
   (ABSOLUTE
    (INTERCONNECT A_L u_shift/A (0.000000::0.000000))
    (INTERCONNECT SLEEP u_iso1p/SLEEP (0.000000::0.000000))
    (INTERCONNECT SLEEP u_isosrc/SLEEP (0.000000::0.000000))
    (INTERCONNECT q_latch u_inv/A (0.000000::0.000000))
    (INTERCONNECT u_inv/Y Y (0.000000::0.000000))
    (INTERCONNECT u_iso1p/X u_isosrc/A (0.000000::0.000000))
    (INTERCONNECT u_isosrc/X x_isosrc (0.000000::0.000000))
    (INTERCONNECT u_shift/X u_iso1p/A (0.000000::0.000000))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__lpflow_clkinvkapwr_2")
  (INSTANCE u_inv)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.082214::0.082214) (0.075726::0.075726))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__lpflow_inputiso1p_1")
  (INSTANCE u_iso1p)
  (DELAY
   (ABSOLUTE
    (IOPATH A X (0.146065::0.146065) (0.265099::0.265099))
    (IOPATH SLEEP X (0.167061::0.167061) (0.305290::0.305290))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__lpflow_isobufsrc_8")
  (INSTANCE u_isosrc)
  (DELAY
   (ABSOLUTE
    (IOPATH A X (0.157852::0.157913) (0.163324::0.163333))
    (IOPATH SLEEP X (0.082038::0.082038) (0.032424::0.032424))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2")
  (INSTANCE u_shift)
  (DELAY
   (ABSOLUTE
    (IOPATH A X (0.247981::0.247981) (0.235984::0.235984))
   )
  )
 )
)
