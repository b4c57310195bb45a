* ----------------------------------------------------------------------------
* typical_code.sp    Stored gate bias code (generated)
* ----------------------------------------------------------------------------

* Written by 'make trim' from the transistor sweep at tt. Do not edit.
.param code = 7
