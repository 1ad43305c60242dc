#------------------------------------------------------------------------------
# ecg_waves.tcl  ECG wave shapes shared by the record generators
#------------------------------------------------------------------------------

set step        0.5e-3     ;# s
set first_peak  0.30       ;# s, starts the record near zero

# waves as offset from the R peak (s), amplitude (V) and width (s)
set waves {
    P  -0.200   0.15e-3  0.025
    Q  -0.030  -0.10e-3  0.010
    R   0.000   1.00e-3  0.012
    S   0.030  -0.25e-3  0.010
    T   0.300   0.30e-3  0.050
}
