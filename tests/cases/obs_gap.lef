# ============================================================================
# obs_gap.lef    a hard macro whose met3 blockage leaves a stretch open
# ============================================================================
# A 10 by 10 um block with a pin on met2 at its lower edge.  The met2 OBS
# covers the outline less the pin and its 0.28 um clearance; the met3 OBS
# leaves the strip from x = 4 to 5 um open from edge to edge.
VERSION 5.7 ;
MACRO mixer
  CLASS BLOCK ;
  FOREIGN mixer ;
  ORIGIN 0.000 0.000 ;
  SIZE 10.000 BY 10.000 ;
  PIN LOP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 2.000 0.000 2.500 1.000 ;
    END
  END LOP
  OBS
      LAYER met2 ;
        RECT 0.000 0.000 1.720 1.280 ;
        RECT 2.780 0.000 10.000 1.280 ;
        RECT 0.000 1.280 10.000 10.000 ;
      LAYER met3 ;
        RECT 0.000 0.000 4.000 10.000 ;
        RECT 5.000 0.000 10.000 10.000 ;
  END
END mixer
END LIBRARY
