* ============================================================================
* transistor_drive.sp   gain at -40 dBm and the fit's drive, band centre
* ============================================================================
* Included after the corner header, with its band file, and the core
* netlist. The band file sets the upper level: -15 dBm in the lower band
* compresses the transistors by 0.47 dB at slow_hot and 2.1 dB at fast_cold,
* above the 0.3 dB that the fit needs and near the 1 dB point between.
.include ../../circuit/sicboost.sp
.include ../fixtures.sp

.param ftone      = {f_centre}
.param level_low  = -40
.param level_high = {fit_drive_dbm}

.include ../drive_pair.sp
