noise stand-in mixer
* ============================================================================
* noise_standin.sp    ideal mixer for the noise figure's post script
* ============================================================================
* The noise testbench's RF source, comb and record around an ideal
* multiplier with no noise of its own.  A second source in series with the
* RF source, block_share times its density, stands for the block's own
* noise.  PLAN names benches/noise_plan.spice.

.include PLAN
.param f_lo          = 1.39e9
.param f_rf          = 1.4e9
.param block_share   = 0
.param f_if          = {f_rf - f_lo}
.param noise_records = 2
.param noise_step    = {noise_periods/(f_if*noise_points)}
.param record_start  = 100n
.param record_points = {noise_records*noise_points}
.param noise_stop    = {record_start + record_points*noise_step}
.param sample_sigma  = {1/sqrt(2*noise_step)}
.csparam noise_step    = {noise_step}
.csparam noise_stop    = {noise_stop}
.csparam record_start  = {record_start}
.csparam record_points = {record_points}
.csparam sample_sigma  = {sample_sigma}

* samples of two unit sources of 1 /Hz
.control
setplot new
let times = vector(floor(noise_stop/noise_step) + 2) * noise_step
setscale times
let source = (times gt 0) * sample_sigma * sgauss(times)
let block = (times gt 0) * sample_sigma * sgauss(times)
set wr_singlescale
unset wr_vecnames
wrdata units.txt source block
.endc
AUNITS %i [unit_source unit_block] units
.model units filesource (file="units.txt" amploffset=[0 0] amplscale=[1 1] timeoffset=0 timescale=1 timerelative=false amplstep=true)
RUNITS unit_source 0 1
RUNITB unit_block 0 1

.param tone_volts   = {sqrt(8*noise_source_ohms*1e-3*pow(10,noise_tone_dbm/10))}
.param tone_rf1     = {f_lo + noise_tone_rf1}
.param tone_rf2     = {f_lo + noise_tone_rf2}
.param tone_image1  = {f_lo - noise_tone_image1}
.param tone_image2  = {f_lo - noise_tone_image2}
.param source_volts = {sqrt(4*1.380649e-23*noise_source_kelvin*noise_source_ohms)}
.param block_volts  = {sqrt(block_share)*source_volts}

BRF    rf_source 0 V = {tone_volts} * (sin(2*pi*{tone_rf1}*time) + sin(2*pi*{tone_rf2}*time) + sin(2*pi*{tone_image1}*time) + sin(2*pi*{tone_image2}*time)) + {source_volts} * v(unit_source)
BBLOCK rf_block rf_source V = {block_volts} * v(unit_block)
RRF    rf_block rf_in {noise_source_ohms}
CIN    rf_in 0 0.5p
BMIX   ifp 0 V = 2 * v(rf_in) * cos(2*pi*{f_lo}*time)
VIFN   ifn 0 0

.options chgtol=1e-12
.save v(ifp) v(ifn) v(rf_source)
.tran {noise_step} {noise_stop} 0 {noise_step}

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
.endc

.end
