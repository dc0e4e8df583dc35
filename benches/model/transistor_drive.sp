* ============================================================================
* transistor_drive.sp   gain at -40 and -15 dBm, band centre
* ============================================================================
* Included after the corner header and the core netlist. The upper level
* compresses the transistors by 0.47 dB at slow_hot and 2.1 dB at fast_cold,
* above the 0.3 dB that the fit needs and near the 1 dB point between.
.include ../../circuit/sicboost.sp
.include ../fixtures.sp

.param ftone      = {f_centre}
.param level_low  = -40
.param level_high = -15

.include ../drive_pair.sp
