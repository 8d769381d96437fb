* bench_two_pole.spice  gain of 80 dB, poles at 99.5 Hz and 796 kHz
* ----------------------------------------------------------------------

.subckt opamp VDD VSS INP INN OUT IBIAS
egain     drive   VSS     INP     INN     1e4
rfirst    drive   first   1k
cfirst    first   VSS     1.6u
ebetween  between VSS     first   VSS     1
rsecond   between second  1k
csecond   second  VSS     0.2n
ebuffer   OUT     VSS     second  VSS     1
rbias     IBIAS   VSS     100k
.ends opamp
