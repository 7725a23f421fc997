* FAR-END DRIVER

.subckt bench_driver DATA IDLE OUTP OUTN transition=39p

* slicer and slew-limited ramp
BSLICE WANT 0 V = 0.5*(1 + tanh((V(DATA) - 0.5)/0.02))
BRAMP 0 RAMP I = {1p/transition}*tanh((V(WANT) - V(RAMP))/0.05)
CRAMP RAMP 0 1p

* non-overlapping gates, leg A for a one and leg B for a zero
* Each gate rises as a softplus of the ramp, so a leg's current grows almost linearly
* once the source is compliance-limited and the edge does not snap over in a picosecond.
BGA GA 0 V = 0.0012*ln(1 + exp((V(RAMP) - 0.55)/0.02))
BGB GB 0 V = 0.0012*ln(1 + exp((0.45 - V(RAMP))/0.02))

* idle stops the current
BIDLE IDLES 0 V = 0.5*(1 + tanh((V(IDLE) - 0.5)/0.05))
RIDLE IDLES IDLEF 1k
CIDLE IDLEF 0 20f

* 4 mA source, floating between the bridge rails
* Its current folds back above 0.65 V so that the short gap between the legs stays bounded.
BSRC BOT TOP I = 4m*(1 - V(IDLEF))*0.5*(1 - tanh((V(TOP,BOT) - 0.65)/0.03))
CTOP TOP 0 5f
CBOT BOT 0 5f
RTOP TOP 0 100k
RBOT BOT 0 100k

* bridge, 37 ohm a switch at the end of the ramp
* The switches are B-source conductances rather than S elements, because a hard switch
* forces time-step cuts at every bit of a 20 ns lane run.
BS1 TOP OUTP I = V(GA)*V(TOP,OUTP)
BS4 OUTN BOT I = V(GA)*V(OUTN,BOT)
BS2 TOP OUTN I = V(GB)*V(TOP,OUTN)
BS3 OUTP BOT I = V(GB)*V(OUTP,BOT)

* source termination, centre at 0.45 V
RTP OUTP CT 50
RTN OUTN CT 50
VCT CT 0 0.45

* pad and ESD
CPP OUTP 0 150f
CPN OUTN 0 150f
.ends bench_driver
