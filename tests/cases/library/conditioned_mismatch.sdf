(DELAYFILE
  (SDFVERSION "3.0")
  (DESIGN "conditioned")
  (DIVIDER /)
  (TIMESCALE 1ns)
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__sdfxtp_2")
    (INSTANCE scan)
    (TIMINGCHECK
      (SETUPHOLD (COND SCE (posedge D)) (posedge CLK) (0.111) (-0.021))
      (SETUPHOLD (COND SCE (negedge D)) (posedge CLK) (0.112) (-0.022))
      (SETUPHOLD (COND !SCE (posedge SCD)) (posedge CLK) (0.121) (-0.031))
      (SETUPHOLD (COND !SCE (negedge SCD)) (posedge CLK) (0.122) (-0.032))
      (SETUPHOLD (COND D&!SCD (posedge SCE)) (posedge CLK) (0.131) (-0.041))
      (SETUPHOLD (COND D&!SCD (negedge SCE)) (posedge CLK) (0.132) (-0.042))
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__edfxtp_1")
    (INSTANCE enable)
    (TIMINGCHECK
      (SETUPHOLD (COND !DE (posedge D)) (posedge CLK) (0.141) (-0.051))
      (SETUPHOLD (COND !DE (negedge D)) (posedge CLK) (0.142) (-0.052))
      (SETUPHOLD (COND !D&Q|D&!Q (posedge DE)) (posedge CLK) (0.151) (-0.061))
      (SETUPHOLD (COND !D&Q|D&!Q (negedge DE)) (posedge CLK) (0.152) (-0.062))
    )
  )
)
