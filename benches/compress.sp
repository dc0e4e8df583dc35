sicboost compress testbench
* ============================================================================
* compress.sp           gain at -40 and -20 dBm, band centre
* ============================================================================
.include circuit/core.sp
.include circuit/sicboost.sp
.include benches/fixtures.sp

.param ftone      = {f_centre}
.param level_low  = -40
.param level_high = -20

.include benches/drive_pair.sp
.end
