* well areas and perimeters for the datasheet tests, written by hand in the form that layout/build.tcl writes
.param lop_well_area=302.0052 lop_well_perim=98.920 lon_well_area=301.5 lon_well_perim=98.5
