mixer port impedance testbench
* ============================================================================
* ports.sp    RF, LO and IF port impedances, LO and RF off
* ============================================================================

.include $ROOT/build/emit/params.spice
.include $ROOT/build/layout/wells.spice
.include $ROOT/benches/pw2dn.spice
.include $ROOT/benches/passives.spice

.param f_if = {f_rf - f_lo}

.csparam f_rf = {f_rf}
.csparam f_lo = {f_lo}
.csparam f_if = {f_if}

* ----------------------------------------------------------------------------
* Block
* ----------------------------------------------------------------------------
* Each pin sees only its bias: the RF pin's 1 Gohm to ground, as in the
* two-tone testbench, and no coupling capacitor, source or IF load.
xdut VDD VSS RF LOP LON IFP IFN IREF mixer

VSUPPLY VDD 0 {vdd}
VGROUND VSS 0 0
IREF    IREF 0 {iref}
RRFDC   RF 0 1G

* isolated p-well to deep n-well junctions
XWELLP LOP VDD pw2dn_junction area={lop_well_area} perim={lop_well_perim}
XWELLN LON VDD pw2dn_junction area={lon_well_area} perim={lon_well_perim}

* ----------------------------------------------------------------------------
* Behavioural model, biased the same way
* ----------------------------------------------------------------------------
.include $ROOT/build/views/mixer.spice
NVIEW VDD_V VSS_V RF_V LOP_V LON_V IFP_V IFN_V IREF_V mixer_view

VSUPPLY_V VDD_V 0 {vdd}
VGROUND_V VSS_V 0 0
IREF_V    IREF_V 0 {iref}
RRFDC_V   RF_V 0 1G

* ----------------------------------------------------------------------------
* Port currents
* ----------------------------------------------------------------------------
* Each source pushes its AC current into the pin; the differential ports
* take +1 A on the positive pin and -1 A on the negative one.
IRF    0 RF     DC 0 AC 0
ILOP   0 LOP    DC 0 AC 0
ILON   LON 0    DC 0 AC 0
IIFP   0 IFP    DC 0 AC 0
IIFN   IFN 0    DC 0 AC 0
IRF_V  0 RF_V   DC 0 AC 0
ILOP_V 0 LOP_V  DC 0 AC 0
ILON_V LON_V 0  DC 0 AC 0
IIFP_V 0 IFP_V  DC 0 AC 0
IIFN_V IFN_V 0  DC 0 AC 0

.control
set numdgt = 12
set wr_singlescale
set wr_vecnames

* the model takes the kit's passives at this corner, as in the twotone deck
ac lin 1 1e6 1e6
let passive_rl  = 1 / real(-i(vpassrl))
let passive_rg  = 1 / real(-i(vpassrg))
let passive_rw  = 1 / real(-i(vpassrw))
let passive_cin = imag(-i(vpasscin)) / (2 * pi * 1e6)
alter @nview[rl]  = passive_rl
alter @nview[rg]  = passive_rg
alter @nview[rw]  = passive_rw
alter @nview[cin] = passive_cin

* RF at the first tone
alter irf acmag = 1
alter irf_v acmag = 1
ac lin 1 $&f_rf $&f_rf
wrdata ports_rf.dat v(rf) v(rf_v)
alter irf acmag = 0
alter irf_v acmag = 0

* LO, differential
alter ilop acmag = 1
alter ilon acmag = 1
alter ilop_v acmag = 1
alter ilon_v acmag = 1
ac lin 1 $&f_lo $&f_lo
wrdata ports_lo.dat v(lop,lon) v(lop_v,lon_v)
alter ilop acmag = 0
alter ilon acmag = 0
alter ilop_v acmag = 0
alter ilon_v acmag = 0

* IF, differential
alter iifp acmag = 1
alter iifn acmag = 1
alter iifp_v acmag = 1
alter iifn_v acmag = 1
ac lin 1 $&f_if $&f_if
wrdata ports_if.dat v(ifp,ifn) v(ifp_v,ifn_v)
.endc

.end
