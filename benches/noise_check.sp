mixer noise check testbench
* ============================================================================
* noise_check.sp    sized noise sources against .noise
* ============================================================================

.include $ROOT/build/emit/params.spice
.include $ROOT/build/layout/wells.spice
.include $ROOT/benches/pw2dn.spice
.include $ROOT/benches/noise_plan.spice

* ----------------------------------------------------------------------------
* Records and sources
* ----------------------------------------------------------------------------
* Two records of the noise testbench's length and grid, one with the LO
* off and one with it on, beside .noise with the LO off and at frozen
* phases of the LO.
.param f_if          = {f_rf - f_lo}
.param noise_step    = {noise_periods/(f_if*noise_points)}
.param record_start  = {settle_s}
.param noise_stop    = {record_start + noise_points*noise_step}
.param band_points   = {noise_periods*(noise_band_high - noise_band_low)/f_if + 1}

.csparam record_start  = {record_start}
.csparam record_points = {noise_points}
.csparam band_points   = {band_points}
.csparam band_low      = {noise_band_low}
.csparam band_high     = {noise_band_high}

.include $ROOT/build/noise/sources.spice

* the corner's LO amplitude at the wells, read after an operating point
INOISEWELL 0 noise_well 1
RNOISEWELL noise_well 0 {noise_well_volts} noisy=0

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
* LO, switched by lo_enable, and the holds that freeze the wells
* ----------------------------------------------------------------------------
* The bench's resistors other than the RF source's are noiseless, as they
* are in the noise testbench.  A hold of 1 mohm forces its well, and one of
* 1 Tohm leaves it free.
.param lo_volts = {sqrt(8*50*1e-3*pow(10,lo_dbm/10))}
VLOENABLE lo_enable 0 DC 0
BLOP lop_source 0 V = v(lo_enable) * {lo_volts} * sin(2*pi*{f_lo}*time)
BLON lon_source 0 V = -v(lo_enable) * {lo_volts} * sin(2*pi*{f_lo}*time)
RLOP lop_source lop_couple 50 noisy=0
RLON lon_source lon_couple 50 noisy=0
CLOP lop_couple LOP 100p
CLON lon_couple LON 100p

RHOLDP LOP hold_p 1e12 noisy=0
RHOLDN LON hold_n 1e12 noisy=0
VHOLDP hold_p 0 DC 0
VHOLDN hold_n 0 DC 0

* The drains keep their mean under the LO through 1 H while the wells are
* frozen, as their load capacitors keep it in the pumped block, so each
* frozen phase sits at the device bias of that phase.
RHOLDDP IFP drain_p 1e12 noisy=0
RHOLDDN IFN drain_n 1e12 noisy=0
LHOLDDP drain_p drain_source_p 1
LHOLDDN drain_n drain_source_n 1
VHOLDDP drain_source_p 0 DC 0
VHOLDDN drain_source_n 0 DC 0

* ----------------------------------------------------------------------------
* RF source at the standard temperature, the input of .noise
* ----------------------------------------------------------------------------
.param source_volts  = {sqrt(4*1.380649e-23*noise_source_kelvin*noise_source_ohms)}
.param source_kelvin = {noise_source_kelvin - 273.15}

VRF   rf_input 0 DC 0 AC 1
BRF   rf_source rf_input V = {source_volts} * v(noise_unit0)
RRF   rf_source rf_couple {noise_source_ohms} temp={source_kelvin}
CRF   rf_couple RF 100p
RRFDC RF 0 1G noisy=0

* .noise does not run with KLU, so this testbench keeps the default solver.
.options chgtol=1e-12

* ----------------------------------------------------------------------------
* Runs
* ----------------------------------------------------------------------------
.control
set numdgt = 12
set wr_singlescale
set appendwrite
op
setplot const
let well_volts = op1.noise_well

* .noise with the LO off
unset wr_vecnames
noise v(ifp,ifn) vrf lin $&band_points $&band_low $&band_high
setplot previous
wrdata check_noise_off.dat onoise_spectrum

* records with the LO off, then on with the devices' excess noise folded
* as .noise folds it
save v(ifp) v(ifn)
set wr_vecnames
tran $&noise_step $&noise_stop 0 $&noise_step
let lin-tstart = record_start
let lin-tstop  = record_start + (record_points - 1) * noise_step
let lin-tstep  = noise_step
linearize v(ifp) v(ifn)
wrdata check_record_off.dat v(ifp) v(ifn)
alter vloenable dc = 1
alter vnoisefold dc = 1
tran $&noise_step $&noise_stop 0 $&noise_step
let lin-tstart = record_start
let lin-tstop  = record_start + (record_points - 1) * noise_step
let lin-tstep  = noise_step
linearize v(ifp) v(ifn)
wrdata check_record_on.dat v(ifp) v(ifn)
let drain_p = mean(v(ifp))
let drain_n = mean(v(ifn))
echo "drains under the LO: $&drain_p V and $&drain_n V"

* .noise at 16 frozen phases of the LO, the drains held at those means
alter vloenable dc = 0
alter vnoisefold dc = 0
alter vholddp dc = drain_p
alter vholddn dc = drain_n
setplot const
save all
unset wr_vecnames
alter rholdp = 1e-3
alter rholdn = 1e-3
alter rholddp = 1e-3
alter rholddn = 1e-3
let phase = 0
while phase < 16
  let hold = well_volts * cos(2 * pi * phase / 16)
  let hold_n = -hold
  alter vholdp dc = hold
  alter vholdn dc = hold_n
  noise v(ifp) vrf lin $&band_points $&band_low $&band_high
  setplot previous
  wrdata check_noise_frozen.dat onoise_spectrum
  setplot const
  let phase = phase + 1
end
shell rm -f noise_units*.txt
.endc

.end
