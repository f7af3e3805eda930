mixer two-tone testbench
* ============================================================================
* twotone.sp    two-tone windows at two RF levels
* ============================================================================

.include $ROOT/build/emit/params.spice
.include $ROOT/build/layout/wells.spice
.include $ROOT/benches/pw2dn.spice
.include $ROOT/benches/passives.spice

* ----------------------------------------------------------------------------
* Timing and levels
* ----------------------------------------------------------------------------
* Each window is one period of the tone grid, sampled at 2^15 points, and
* the maximum step equals that sampling step.
.param window        = {1/f_step}
.param grid_step     = {window/32768}
.param window1_start = {settle_s}
.param level_step    = {window1_start + window}
.param window2_start = {level_step + settle_s}
.param stop_time     = {window2_start + window}

.param f_second       = {f_rf + f_step}
.param lo_volts       = {sqrt(8*50*1e-3*pow(10,lo_dbm/10))}
.param rf_upper_volts = {sqrt(8*50*1e-3*pow(10,rf_dbm/10))}
.param rf_lower_volts = {sqrt(8*50*1e-3*pow(10,(rf_dbm-6)/10))}

.csparam window1_start = {window1_start}
.csparam window2_start = {window2_start}
.csparam grid_step     = {grid_step}
.csparam f_probe       = {f_rf}

* ----------------------------------------------------------------------------
* Block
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
* RF, two tones from one source
* ----------------------------------------------------------------------------
* The upper level runs first and drops by 6 dB at level_step, where both
* tones cross zero, so the source voltage stays continuous.  Inside a
* B-source expression ngspice expands {a + b} without its parentheses, so
* every brace there holds one name.
VLEVEL rf_level 0 PWL(0 {rf_upper_volts} {level_step} {rf_upper_volts} {level_step + grid_step} {rf_lower_volts})
BRF    rf_source 0 V = v(rf_level) * (sin(2*pi*{f_rf}*(time - {level_step})) + sin(2*pi*{f_second}*(time - {level_step})))
RRF    rf_source rf_couple 50
CRF    rf_couple RF 100p
RRFDC  RF 0 1G

* ----------------------------------------------------------------------------
* Behavioural model, with its own copies of the sources
* ----------------------------------------------------------------------------
.include $ROOT/build/views/mixer.spice
NVIEW VDD_V VSS_V RF_V LOP_V LON_V IFP_V IFN_V IREF_V mixer_view

VSUPPLY_V VDD_V 0 {vdd}
VGROUND_V VSS_V 0 0
IREF_V    IREF_V 0 {iref}

CIFP_V IFP_V 0 {c_if}
CIFN_V IFN_V 0 {c_if}

VLOP_V lop_source_v 0 SIN(0 {lo_volts} {f_lo})
VLON_V lon_source_v 0 SIN(0 {-lo_volts} {f_lo})
RLOP_V lop_source_v lop_couple_v 50
RLON_V lon_source_v lon_couple_v 50
CLOP_V lop_couple_v LOP_V 100p
CLON_V lon_couple_v LON_V 100p

BRF_V    rf_source_v 0 V = v(rf_level) * (sin(2*pi*{f_rf}*(time - {level_step})) + sin(2*pi*{f_second}*(time - {level_step})))
RRF_V    rf_source_v rf_couple_v 50
CRF_V    rf_couple_v RF_V 100p
RRFDC_V  RF_V 0 1G

* ----------------------------------------------------------------------------
* Admittance probes
* ----------------------------------------------------------------------------
* Current sources of no DC value at the gate and at both drains and wells,
* driven one group at a time in the .ac runs below.  Each half of the
* block receives 1 A, so the shared gate takes 2 A.
IPROBEG  0 xdut.g DC 0 AC 0
IPROBEDP 0 IFP    DC 0 AC 0
IPROBEDN 0 IFN    DC 0 AC 0
IPROBEBP 0 LOP    DC 0 AC 0
IPROBEBN 0 LON    DC 0 AC 0

.tran {grid_step} {stop_time} 0 {grid_step}

* ----------------------------------------------------------------------------
* Windows for the post script
* ----------------------------------------------------------------------------
.control
set numdgt = 12
set wr_singlescale
set wr_vecnames

* half-circuit impedance columns at the first RF tone, LO and RF off
alter iprobeg acmag = 2
ac lin 1 $&f_probe $&f_probe
wrdata probe_gate.dat v(xdut.g) v(ifp) v(lop)
alter iprobeg acmag = 0
alter iprobedp acmag = 1
alter iprobedn acmag = 1
ac lin 1 $&f_probe $&f_probe
wrdata probe_drain.dat v(xdut.g) v(ifp) v(lop)
alter iprobedp acmag = 0
alter iprobedn acmag = 0
alter iprobebp acmag = 1
alter iprobebn acmag = 1
ac lin 1 $&f_probe $&f_probe
wrdata probe_bulk.dat v(xdut.g) v(ifp) v(lop)
alter iprobebp acmag = 0
alter iprobebn acmag = 0

* static drain voltages, LO and RF off
op
wrdata probe_op.dat v(ifp) v(ifn)

* The kit's passives at this corner, for the engine and the model.  They
* reach the model by alter, because the line of a compiled model cannot
* evaluate the kit's parameters, which call agauss.
ac lin 1 1e6 1e6
let passive_rl  = 1 / real(-i(vpassrl))
let passive_rg  = 1 / real(-i(vpassrg))
let passive_rw  = 1 / real(-i(vpassrw))
let passive_cin = imag(-i(vpasscin)) / (2 * pi * 1e6)
wrdata probe_passives.dat passive_rl passive_rg passive_rw passive_cin
alter @nview[rl]  = passive_rl
alter @nview[rg]  = passive_rg
alter @nview[rw]  = passive_rw
alter @nview[cin] = passive_cin

run
set tran_plot = $curplot

let lin-tstart = window1_start
let lin-tstop  = window1_start + 32767 * grid_step
let lin-tstep  = grid_step
linearize v(ifp) v(ifn) v(rf) v(ifp_v) v(ifn_v) v(rf_v)
wrdata window1.dat v(ifp) v(ifn) v(rf)
wrdata model_window1.dat v(ifp_v) v(ifn_v) v(rf_v)

setplot $tran_plot
let lin-tstart = window2_start
let lin-tstop  = window2_start + 32767 * grid_step
linearize v(ifp) v(ifn) v(rf) v(ifp_v) v(ifn_v) v(rf_v) vsupply#branch vsupply_v#branch
wrdata window2.dat v(ifp) v(ifn) v(rf)
wrdata model_window2.dat v(ifp_v) v(ifn_v) v(rf_v)
wrdata supply_window2.dat vsupply#branch vsupply_v#branch
.endc

.end
