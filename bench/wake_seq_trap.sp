* MENCA wake_seq with trapezoidal integration, for slow_cold
* At slow_cold the gear runs stopped on a 2.5e-21 s step at the release even with chgtol 1e-16.
.options method=trap
.include wake_seq.sp
