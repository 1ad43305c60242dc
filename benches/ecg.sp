timbre-exg ECG-like record on transistors
*------------------------------------------------------------------------------
* ecg.sp  reset, then 1.2 s of an ECG-like record at 72 beats a minute
*------------------------------------------------------------------------------
* The record is tests/cases/ecg_record.pwl (benches/ecg_record.tcl).

.model ecg_record filesource (file="$ROOT/tests/cases/ecg_record.pwl" amploffset=[0]
+                  amplscale=[1] timeoffset=0 timescale=1 timerelative=false amplstep=false)
.include $ROOT/benches/inc/ecg_run.inc
.end
