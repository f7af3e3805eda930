* ============================================================================
* pw2dn.spice    isolated p-well to deep n-well junction
* ============================================================================
* The kit's sky130_fd_pr__model__parasitic__diode_pw2dn with its series
* resistance left out, every other card as the kit gives it.  The kit's rs of
* 9e-10 puts an internal node behind a conductance of about 2.5e11 S for a
* 220 um^2 well, which leaves the junction's DC current unresolved and the
* small IM3 tones unreliable (make study-well-junction).  The junction stays
* reverse biased, so the resistance plays no part in the circuit.  Area is in
* um^2 and perimeter in um, as for the kit's model, and the corner parameters
* come from the kit's library.

.subckt pw2dn_junction a c
+ area=1 perim=1

D1 a c pw2dn_card area = {area} pj = {perim}

.model pw2dn_card d 
+ level = 3
*
*PARAMETERS TO MAKE MODEL INTO CADFLOW
*
+ tlevc = 1
+ area = 1e12
*
*JUNCTION CAPACITANCE PARAMETERS
*
+ cj = {sw_pw_dnw_cj*1e-12}
+ mj = 0.33982
+ pb = 0.58758
+ cjsw = {3.743e-010*1e-6*sw_func_pw_dnw_cj}
+ mjsw = 0.23357
+ php = 0.5348
+ cta = 0.0016157
+ ctp = 0.0008
+ tpb = 0.0025003
+ tphp = 0.001675
*
*DIODE IV PARAMETERS
*
+ js = 1.4693e-017
+ jsw = 7.41e-018
+ n = 1.0791
+ ik = {2.08e-009/1e-12}
+ ikr = {0/1e-12}
+ bv = {16.38/(1+0.3*(sw_func_pw_dnw_cj-1))}
+ ibv = 0.00106
+ trs = 0
+ eg = 1.17
+ xti = 3.0
+ tref = 30
*
*DEFAULT PARAMETERS
*
+ tcv = 0
+ gap1 = 0.000473
+ gap2 = 1110
+ ttt1 = 0
+ ttt2 = 0
+ tm1 = 0
+ tm2 = 0
+ lm = 0
+ lp = 0
+ wm = 0
+ wp = 0
+ xm = 0
+ xoi = 10000
+ xom = 10000
+ xp = 0
+ xw = 0
.ends pw2dn_junction
