* ============================================================================
* output_match.sp       T2 primary tuning and de-Q
* ============================================================================
.subckt output_match c3_p c3_n vcc_cas gnd

* ----------------------------------------------------------------------------
* Tuning and de-Q across the T2 primary
* ----------------------------------------------------------------------------
* The Q3 collectors are nearly ideal current sources, so the de-Q resistor
* alone sets the real part seen from out_p, out_n. It costs 0.6 dB of gain
* and brings Sdd22 from -4 dB to below -8 dB across the band.
xctune c3_p c3_n     cap_cmim w=2.07u l=2.07u   ; 6.4 fF, trims the T2 primary
xrdq   c3_p c3_n gnd rppd     w=2u    l=27.9u    ; 3.64 kohm differential

.ends output_match
