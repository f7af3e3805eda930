mixer noise testbench
* ============================================================================
* noise.sp    noise record with the LO applied and a tone comb
* ============================================================================

.include $ROOT/build/emit/params.spice
.include $ROOT/build/layout/wells.spice
.include $ROOT/benches/pw2dn.spice
.include $ROOT/benches/noise_plan.spice

* ----------------------------------------------------------------------------
* Record and sources
* ----------------------------------------------------------------------------
* A record holds noise_records segments of noise_periods IF periods after
* the settling time.  Every source is a file of samples, each held for one
* interval of the record's grid.  The maximum step equals that interval,
* and the charge tolerance is raised so that the samples' steps do not cut
* the time step, which the maximum step already bounds.
.param f_if          = {f_rf - f_lo}
.param noise_records = 1
.param noise_step    = {noise_periods/(f_if*noise_points)}
.param record_start  = {settle_s}
.param record_points = {noise_records*noise_points}
.param noise_stop    = {record_start + record_points*noise_step}

.csparam record_start  = {record_start}
.csparam record_points = {record_points}

.include $ROOT/build/noise/sources.spice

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
* LO, differential and noiseless
* ----------------------------------------------------------------------------
.param lo_volts = {sqrt(8*50*1e-3*pow(10,lo_dbm/10))}
VLOP lop_source 0 SIN(0 {lo_volts} {f_lo})
VLON lon_source 0 SIN(0 {-lo_volts} {f_lo})
RLOP lop_source lop_couple 50
RLON lon_source lon_couple 50
CLOP lop_couple LOP 100p
CLON lon_couple LON 100p

* ----------------------------------------------------------------------------
* RF source: comb and the noise of its resistance
* ----------------------------------------------------------------------------
* Two small tones in the RF band and two in the image band, each on its
* own IF bin, give both conversion gains in the record itself.  The
* source's noise is that of its resistance at the standard temperature,
* in series with the tones, through the spare unit of the sources.  Inside a B-source expression every brace
* holds one name.
.param tone_volts   = {sqrt(8*noise_source_ohms*1e-3*pow(10,noise_tone_dbm/10))}
.param tone_rf1     = {f_lo + noise_tone_rf1}
.param tone_rf2     = {f_lo + noise_tone_rf2}
.param tone_image1  = {f_lo - noise_tone_image1}
.param tone_image2  = {f_lo - noise_tone_image2}
.param source_volts = {sqrt(4*1.380649e-23*noise_source_kelvin*noise_source_ohms)}

BRF   rf_source 0 V = {tone_volts} * (sin(2*pi*{tone_rf1}*time) + sin(2*pi*{tone_rf2}*time) + sin(2*pi*{tone_image1}*time) + sin(2*pi*{tone_image2}*time)) + {source_volts} * v(noise_unit0)
RRF   rf_source rf_couple {noise_source_ohms}
CRF   rf_couple RF 100p
RRFDC RF 0 1G

.options klu chgtol=1e-12
.save v(ifp) v(ifn) v(rf_source)
.tran {noise_step} {noise_stop} 0 {noise_step}

* ----------------------------------------------------------------------------
* Record for the post script
* ----------------------------------------------------------------------------
.control
set numdgt = 12
set wr_singlescale
set wr_vecnames
run
let lin-tstart = record_start
let lin-tstop  = record_start + (record_points - 1) * noise_step
let lin-tstep  = noise_step
linearize v(ifp) v(ifn) v(rf_source)
wrdata noise_record.dat v(ifp) v(ifn) v(rf_source)
shell rm -f noise_units*.txt
.endc

.end
