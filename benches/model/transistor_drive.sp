* ============================================================================
* transistor_drive.sp   gain at -40 and -17 dBm, 73.5 GHz
* ============================================================================
* Included after the corner header and the core netlist. The upper level
* compresses the transistors by 1 to 3 dB at every corner.
.include ../../circuit/sicboost.sp
.include ../fixtures.sp

.param ftone      = 73.5e9
.param level_low  = -40
.param level_high = -17

.include ../drive_pair.sp
