mixer well settling study
* ============================================================================
* well_settling.sp    supply current drift while the p-wells settle
* ============================================================================

.include $ROOT/build/layout/wells.spice
.include $ROOT/benches/pw2dn.spice

* ----------------------------------------------------------------------------
* Timing and levels
* ----------------------------------------------------------------------------
* Each window is 139 LO periods (100 ns), ending at 1 us and at 3 us.
.param grid_step  = {1/(f_step*32768)}
.param window     = {139/f_lo}
.param first_end  = 1e-6
.param third_end  = 3e-6
.param lo_volts   = {sqrt(8*50*1e-3*pow(10, lo_dbm/10))}

.csparam first_start = {first_end - window}
.csparam first_end   = {first_end}
.csparam third_start = {third_end - window}
.csparam third_end   = {third_end}

* ----------------------------------------------------------------------------
* Block
* ----------------------------------------------------------------------------
xdut VDD VSS RF LOP LON IFP IFN IREF mixer

VSUPPLY VDD 0 {vdd}
VGROUND VSS 0 0
IREF    IREF 0 {iref}

CIFP IFP 0 {c_if}
CIFN IFN 0 {c_if}

XWELLP LOP VDD pw2dn_junction area={lop_well_area} perim={lop_well_perim}
XWELLN LON VDD pw2dn_junction area={lon_well_area} perim={lon_well_perim}

* ----------------------------------------------------------------------------
* LO on, RF terminated
* ----------------------------------------------------------------------------
VLOP lop_source 0 SIN(0 {lo_volts} {f_lo})
VLON lon_source 0 SIN(0 {-lo_volts} {f_lo})
RLOP lop_source lop_couple 50
RLON lon_source lon_couple 50
CLOP lop_couple LOP 100p
CLON lon_couple LON 100p

RRF   rf_couple 0 50
CRF   rf_couple RF 100p
RRFDC RF 0 1G

.tran {grid_step} {third_end} 0 {grid_step}

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------
.control
run
meas tran idd_first avg i(vsupply) from=$&first_start to=$&first_end
meas tran idd_third avg i(vsupply) from=$&third_start to=$&third_end
meas tran well_first avg v(lop) from=$&first_start to=$&first_end
meas tran well_third avg v(lop) from=$&third_start to=$&third_end
let idd_first_ma = -1000 * idd_first
let idd_third_ma = -1000 * idd_third
let well_first_mv = 1000 * well_first
let well_third_mv = 1000 * well_third
print idd_first_ma idd_third_ma well_first_mv well_third_mv
.endc

.end
