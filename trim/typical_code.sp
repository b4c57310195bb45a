* ----------------------------------------------------------------------------
* typical_code.sp    Stored gate bias code (generated)
* ----------------------------------------------------------------------------

* Written by trim/run.py, the trim routine on the model at tt ('make trim').
* Do not edit.
.param code = 6
