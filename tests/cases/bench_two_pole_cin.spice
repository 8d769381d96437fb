* bench_two_pole_cin.spice  gain of 80 dB, poles at 99.5 Hz and 796 kHz,
* 5 pF on each input
* ----------------------------------------------------------------------
* The amplifier of bench_two_pole.spice with 5 pF from each input to VSS.
* In the gain-of-2 configuration INN sees the network's 50 kOhm, so the
* feedback path has a pole at 637 kHz, near the loop's crossover.

.subckt opamp VDD VSS INP INN OUT IBIAS
egain     drive   VSS     INP     INN     1e4
rfirst    drive   first   1k
cfirst    first   VSS     1.6u
ebetween  between VSS     first   VSS     1
rsecond   between second  1k
csecond   second  VSS     0.2n
ebuffer   OUT     VSS     second  VSS     1
cinp      INP     VSS     5p
cinn      INN     VSS     5p
rbias     IBIAS   VSS     100k
.ends opamp
