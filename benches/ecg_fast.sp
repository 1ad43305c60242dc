timbre-exg second ECG-like record on transistors
*------------------------------------------------------------------------------
* ecg_fast.sp  reset, then 1.2 s of an ECG-like record at 115 beats a minute
*------------------------------------------------------------------------------
* The record is tests/cases/ecg_record_fast.pwl (benches/ecg_record_fast.tcl):
* a taller, wider QRS, an inverted T wave and a stronger baseline wander.

.model ecg_record filesource (file="$ROOT/tests/cases/ecg_record_fast.pwl" amploffset=[0]
+                  amplscale=[1] timeoffset=0 timescale=1 timerelative=false amplstep=false)
.include $ROOT/benches/inc/ecg_run.inc
.end
