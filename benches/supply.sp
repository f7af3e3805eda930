mixer supply testbench
* ============================================================================
* supply.sp    supply current, reference compliance and mirror accuracy
* ============================================================================

.include $ROOT/build/emit/params.spice
.include $ROOT/build/layout/wells.spice
.include $ROOT/benches/pw2dn.spice

* ----------------------------------------------------------------------------
* Timing and levels
* ----------------------------------------------------------------------------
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
* Block
* ----------------------------------------------------------------------------
* The block's supply current is sensed apart from the mirror below.
xdut VDD_BLOCK VSS RF LOP LON IFP IFN IREF mixer

VSUPPLY VDD 0 {vdd}
VSENSE  VDD VDD_BLOCK 0
VGROUND VSS 0 0
IREF    IREF 0 {iref}

CIFP IFP 0 {c_if}
CIFN IFN 0 {c_if}

* isolated p-well to deep n-well junctions
XWELLP LOP VDD_BLOCK pw2dn_junction area={lop_well_area} perim={lop_well_perim}
XWELLN LON VDD_BLOCK pw2dn_junction area={lon_well_area} perim={lon_well_perim}

* ----------------------------------------------------------------------------
* LO, differential
* ----------------------------------------------------------------------------
VLOP lop_source 0 SIN(0 {lo_volts} {f_lo})
VLON lon_source 0 SIN(0 {-lo_volts} {f_lo})
RLOP lop_source lop_couple 50
RLON lon_source lon_couple 50
CLOP lop_couple LOP 100p
CLON lon_couple LON 100p

* ----------------------------------------------------------------------------
* RF source off, terminated
* ----------------------------------------------------------------------------
RRF   rf_couple 0 50
CRF   rf_couple RF 100p
RRFDC RF 0 1G

* ----------------------------------------------------------------------------
* Mirror alone
* ----------------------------------------------------------------------------
* VHOLD starts at a rough gate voltage and is set to the block's own VB
* from the first operating point.
xbias VDD VSS IREF2 IOUT2 mixer_bias
IREF2 IREF2 0 {iref}
VHOLD IOUT2 0 0.5

.tran {grid_step} {window_stop} 0 {grid_step}

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------
.control
op
let idd_standby_ma = 1000 * i(vsense)
let gate_volts = v(xdut.vb)
print idd_standby_ma

alter vhold dc = $&gate_volts
op
let ibias_error_pct = 100 * (i(vhold) / (design_ratio * reference_amps) - 1)
print ibias_error_pct

run
meas tran idd_mean avg i(vsense) from=$&window_start to=$&window_stop
meas tran iref_mean avg v(iref) from=$&window_start to=$&window_stop
let idd_ma = 1000 * idd_mean
let v_iref = iref_mean
print idd_ma
print v_iref
.endc

.end
