* ============================================================================
* noise_plan.spice    record, band and comb of the noise testbenches
* ============================================================================
* Read by the testbenches and by finebias/noise.tcl.  A record is a whole
* number of IF periods sampled at noise_points, and the sources hold each
* sample for one interval of that grid.

.param noise_periods       = 40
.param noise_points        = 65536
.param noise_band_low      = 6e6
.param noise_band_high     = 14e6

* RF source, at the standard noise temperature
.param noise_source_ohms   = 50
.param noise_source_kelvin = 290

* Comb of small tones, available power each and IF offsets from the LO.
* Their second-order products fall outside the band.
.param noise_tone_dbm      = -50
.param noise_tone_rf1      = 7.5e6
.param noise_tone_rf2      = 11.5e6
.param noise_tone_image1   = 8.5e6
.param noise_tone_image2   = 12.5e6
