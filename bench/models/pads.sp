* RECEIVER PAD

.subckt bench_pad P N
CP P 0 {150f*cscale}
CN N 0 {150f*cscale}
.ends bench_pad
