* ----------------------------------------------------------------------------
* typical_code.sp    Stored gate bias code (generated)
* ----------------------------------------------------------------------------

* Written by trim/sweep.tcl (make trim); do not edit.
.param code = 10
