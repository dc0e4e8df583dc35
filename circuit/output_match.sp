* ============================================================================
* output_match.sp       T2 primary tuning and de-Q
* ============================================================================
.subckt output_match c3_p c3_n vcc_cas gnd

* ----------------------------------------------------------------------------
* Tuning and de-Q across the T2 primary
* ----------------------------------------------------------------------------
* The shunt feedback sets most of the conductance at the Q3 collectors
* (2.5 to 4.9 mS differential over the corners). The de-Q resistor adds a
* fixed 0.18 mS that holds the real part where the loop gain is lowest.
xctune c3_p c3_n     cap_cmim w=2.07u l=2.07u   ; 6.4 fF, trims the T2 primary
xrdq   c3_p c3_n gnd rppd     w=2u    l=43.8u    ; 5.7 kohm differential

.ends output_match
