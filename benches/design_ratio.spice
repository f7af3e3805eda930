* ============================================================================
* design_ratio.spice    intended mirror ratio of the bias
* ============================================================================
* Written as a number, not read from the design's finger counts, so a wrong
* finger count shows as a bias current error in the supply and mismatch
* benches.
.param mirror_ratio = 1.5
