* loop_known: a transconductor loop with a loaded input, for the loop measurement
* =============================================================================
* loop_known.sp  Transconductor loop of known return ratio
* =============================================================================

* An inverting gm of 1 mS into 100 kOhm || 1 pF at o, and 10 kOhm back to the
* input node x, whose 10 pF and 20 kOhm load the loop. The loop is opened at
* the transconductor's input y, which 3 pF and 50 kOhm load in turn, with the
* probes of the loop bench.
Gamp   o 0 y 0 1m
Ro     o 0 100k
Co     o 0 1p
Rf     o x 10k
Cx     x 0 10p
Rx     x 0 20k
Cy     y 0 3p
Ry     y 0 50k
Vinj   y x dc 0 ac 1
Iinj   0 y dc 0 ac 0

.control
ac dec 20 1k 1g
wrdata loop_v.txt v(y) v(x)
alter vinj acmag=0
alter iinj acmag=1
ac dec 20 1k 1g
wrdata loop_i.txt i(vinj)
.endc

.end
