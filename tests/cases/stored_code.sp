* ----------------------------------------------------------------------------
* stored_code.sp    Stored code file in the form that run.py writes
* ----------------------------------------------------------------------------

* Do not edit.
.param code = 7
