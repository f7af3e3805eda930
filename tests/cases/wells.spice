* ============================================================================
* wells.spice    well sizes for the bench tests, um^2 and um
* ============================================================================
.param lop_well_area=200 lop_well_perim=60 lon_well_area=200 lon_well_perim=60
