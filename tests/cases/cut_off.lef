# ============================================================================
# cut_off.lef    a LEF view that stops inside a pin rectangle
# ============================================================================
VERSION 5.7 ;
MACRO mixer_bias
  CLASS BLOCK ;
  ORIGIN 184.455 7.305 ;
  SIZE 368.910 BY 15.630 ;
  PIN VDD
    DIRECTION INOUT ;
    PORT
      LAYER met2 ;
        RECT -182.740 -6.030 182.740
