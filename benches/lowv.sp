mixer low-supply bias testbench
* ============================================================================
* lowv.sp    reference, mirror, replica and drain levels at any supply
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
.csparam supply_volts   = {vdd}
.csparam grid_step      = {grid_step}

* ----------------------------------------------------------------------------
* Block, LO on and RF terminated
* ----------------------------------------------------------------------------
xdut VDD VSS RF LOP LON IFP IFN IREF mixer

VSUPPLY VDD 0 {vdd}
VGROUND VSS 0 0
IREF    IREF 0 {iref}

CIFP IFP 0 {c_if}
CIFN IFN 0 {c_if}

XWELLP LOP VDD pw2dn_junction area={lop_well_area} perim={lop_well_perim}
XWELLN LON VDD pw2dn_junction area={lon_well_area} perim={lon_well_perim}

VLOP lop_source 0 SIN(0 {lo_volts} {f_lo})
VLON lon_source 0 SIN(0 {-lo_volts} {f_lo})
RLOP lop_source lop_couple 50
RLON lon_source lon_couple 50
CLOP lop_couple LOP 100p
CLON lon_couple LON 100p

RRF   rf_couple 0 50
CRF   rf_couple RF 100p
RRFDC RF 0 1G

* ----------------------------------------------------------------------------
* Mirror alone, its output held at the block's replica voltage
* ----------------------------------------------------------------------------
xbias VDD VSS IREF2 IOUT2 mixer_bias
IREF2 IREF2 0 {iref}
VHOLD IOUT2 0 0.3

.tran {grid_step} {window_stop} 0 {grid_step}

* ----------------------------------------------------------------------------
* Operating points at 1.0 V and at the corner's supply, then the LO cycle
* ----------------------------------------------------------------------------
.control
set numdgt = 12
set wr_singlescale
set wr_vecnames

* ngspice keeps each operating point in a plot of its own, so the levels
* are carried between them in shell variables.
alter vsupply dc = 1.0
op
let level = v(xdut.vb)
set nominal_vb = $&level
alter vhold dc = $nominal_vb
op
let level = i(vhold)
set nominal_mirror = $&level
let level = v(xdut.g)
set nominal_gate = $&level

alter vsupply dc = $&supply_volts
op
let level = v(xdut.vb)
set static_vb = $&level
alter vhold dc = $static_vb
op
let level = i(vhold)
set static_mirror = $&level
let level = v(xdut.g)
set static_gate = $&level
let level = v(iref)
set static_iref = $&level
let level = (v(ifp) + v(ifn)) / 2
set static_drain = $&level

let nominal_vb = $nominal_vb
let nominal_gate = $nominal_gate
let nominal_mirror = $nominal_mirror
let static_vb = $static_vb
let static_gate = $static_gate
let static_mirror = $static_mirror
let static_iref = $static_iref
let static_drain = $static_drain
print nominal_vb nominal_gate nominal_mirror static_vb static_gate static_mirror static_iref static_drain
wrdata levels.dat nominal_vb nominal_gate nominal_mirror static_vb static_gate static_mirror static_iref static_drain

run
let lin-tstart = window_start
let lin-tstop  = window_stop
let lin-tstep  = grid_step
linearize v(ifp) v(ifn) v(iref) v(xdut.g) v(xdut.vb)
wrdata cycle.dat v(ifp) v(ifn) v(iref) v(xdut.g) v(xdut.vb)
.endc

.end
