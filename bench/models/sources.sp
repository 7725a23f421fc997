* BIAS REFERENCE AND CONTROL LEVELS

.subckt bench_iref IREF initial=0
IREF 0 IREF pwl(0 {initial} 100p 20u)
RSH IREF 0 10meg
CSH IREF 0 20f
.ends bench_iref

.subckt bench_level OUT level=0 delay=0
VLEVEL SRC 0 pwl({delay} 0 {delay + 10p} {level})
RSRC SRC OUT 1k
.ends bench_level
