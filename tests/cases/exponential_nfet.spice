* ============================================================================
* exponential_nfet.spice    behavioural nfet with closed-form derivatives
* ============================================================================

* I = i0 exp(vgs / slope) exp(body vbs) (1 - exp(-vds / thermal)), with
* three unequal rates (25.8, 12.9 and 38.7 per volt), so that a swapped
* variable changes every coefficient it touches.
.param i0=1e-12 slope=0.0388 body=12.9 thermal=0.02585

.subckt exponential_nfet d g s b
B1 d s I = i0 * exp(v(g,s) / slope) * exp(body * v(b,s)) * (1 - exp(-v(d,s) / thermal))
.ends exponential_nfet
