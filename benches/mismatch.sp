mixer mismatch testbench
* ============================================================================
* mismatch.sp    mirror error and IF offset of one sample
* ============================================================================

.include $ROOT/build/emit/params.spice
.include $ROOT/build/layout/wells.spice
.include $ROOT/benches/pw2dn.spice

* ----------------------------------------------------------------------------
* Timing and levels
* ----------------------------------------------------------------------------
* The offset is averaged over a whole number of LO periods after the bias
* has settled, so the LO and its harmonics leave no mean behind.
.param grid_step    = {1/(f_step*32768)}
.param lo_periods   = 139
.param window_start = {settle_s}
.param window_stop  = {settle_s + lo_periods/f_lo}
.param lo_volts     = {sqrt(8*50*1e-3*pow(10, lo_dbm/10))}

.csparam window_start   = {window_start}
.csparam window_stop    = {window_stop}
.csparam reference_amps = {iref}
.csparam design_ratio   = {mirror_ratio}

* ----------------------------------------------------------------------------
* Block with the LO applied
* ----------------------------------------------------------------------------
xdut VDD VSS RF LOP LON IFP IFN IREF mixer

VSUPPLY VDD 0 {vdd}
VGROUND VSS 0 0
IREF    IREF 0 {iref}

CIFP IFP 0 {c_if}
CIFN IFN 0 {c_if}

* isolated p-well to deep n-well junctions
XWELLP LOP VDD pw2dn_junction area={lop_well_area} perim={lop_well_perim}
XWELLN LON VDD pw2dn_junction area={lon_well_area} perim={lon_well_perim}

VLOP lop_source 0 SIN(0 {lo_volts} {f_lo})
VLON lon_source 0 SIN(0 {-lo_volts} {f_lo})
RLOP lop_source lop_couple 50
RLON lon_source lon_couple 50
CLOP lop_couple LOP 100p
CLON lon_couple LON 100p

* RF source off, terminated
RRF   rf_couple 0 50
CRF   rf_couple RF 100p
RRFDC RF 0 1G

* ----------------------------------------------------------------------------
* Mirror alone
* ----------------------------------------------------------------------------
* VHOLD starts at a rough gate voltage and is set to the block's own VB
* from the first operating point, so the output device sees the drain
* voltage that it has in the block.
xbias VDD VSS IREF2 IOUT2 mixer_bias
IREF2 IREF2 0 {iref}
VHOLD IOUT2 0 0.5

.tran {grid_step} {window_stop} 0 {grid_step}

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------
.control
op
let gate_volts = v(xdut.vb)
alter vhold dc = $&gate_volts
op
let mirror_pct = 100 * (i(vhold) / (design_ratio * reference_amps) - 1)
print mirror_pct

run
let if_difference = v(ifp) - v(ifn)
meas tran offset_mean avg if_difference from=$&window_start to=$&window_stop
let offset_mv = 1000 * offset_mean
print offset_mv
.endc

.end
