(DELAYFILE
 (SDFVERSION "3.0")
 (DESIGN "gridrail_paths")
 (VENDOR "Parallax")
 (PROGRAM "STA")
 (VERSION "3.1.0")
 (DIVIDER /)
 (VOLTAGE 1.800::1.800)
 (PROCESS "1.000::1.000")
 (TEMPERATURE 25.000::25.000)
 (TIMESCALE 1ns)
 (CELL
  (CELLTYPE "gridrail_paths")
  (INSTANCE)
  (DELAY
   (ABSOLUTE
    (INTERCONNECT low_in shifter/A (0.000000:0.000000:0.000000))
    (INTERCONNECT low_tap tap/A (0.000000:0.000000:0.000000))
    (INTERCONNECT sleep isolator/SLEEP (0.000000:0.000000:0.000000))
    (INTERCONNECT sleep_b clamp/SLEEP_B (0.000000:0.000000:0.000000))
    (INTERCONNECT clamp/X keeper/A (0.000000:0.000000:0.000000))
    (INTERCONNECT isolator/X clamp/A (0.000000:0.000000:0.000000))
    (INTERCONNECT keeper/X kept (0.000000:0.000000:0.000000))
    (INTERCONNECT shifter/X isolator/A (0.000000:0.000000:0.000000))
    (INTERCONNECT tap/X tapped (0.000000:0.000000:0.000000))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__lpflow_inputiso1n_1")
  (INSTANCE clamp)
  (DELAY
   (ABSOLUTE
    (IOPATH A X (0.059200:0.059985:0.060770) (0.162479:0.162714:0.162949))
    (IOPATH SLEEP_B X (0.135349:0.135349:0.135349) (0.178211:0.178211:0.178211))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__lpflow_isobufsrc_4")
  (INSTANCE isolator)
  (DELAY
   (ABSOLUTE
    (IOPATH A X (0.072372:0.072372:0.072372) (0.101778:0.101778:0.101778))
    (IOPATH SLEEP X (0.078592:0.078592:0.078592) (0.032768:0.032768:0.032768))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__lpflow_clkbufkapwr_1")
  (INSTANCE keeper)
  (DELAY
   (ABSOLUTE
    (IOPATH A X (0.131361:0.131387:0.131413) (0.099360:0.099361:0.099361))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4")
  (INSTANCE shifter)
  (DELAY
   (ABSOLUTE
    (IOPATH A X (0.211199:0.211199:0.211199) (0.416562:0.416562:0.416562))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1")
  (INSTANCE tap)
  (DELAY
   (ABSOLUTE
    (IOPATH A X (0.271308:0.271308:0.271308) (0.386301:0.386301:0.386301))
   )
  )
 )
)
