cmpload: loss at the mixer output at 2.44 GHz from the trim comparator in normal operation
.include $ROOT/bench/balun.spice

* MIXER OUTPUT IN NORMAL OPERATION
* Top gain setting (RL = 00, base load only) with the LO at rest. The transconductor drains carry
* the 1 mA a side of the top setting as ideal sinks, so the quads add their own capacitance alone.
.subckt mixout VDD MOP MON
IOIP oip 0 1m
IOIN oin 0 1m
IOQP oqp 0 1m
IOQN oqn 0 1m
XWOIP oip 0 cparasitic c=150f $ array drain
XWOIN oin 0 cparasitic c=150f
XWOQP oqp 0 cparasitic c=150f
XWOQN oqn 0 cparasitic c=150f
VLO lo 0 0.6
RLOIP lo loip 50
RLOIN lo loin 50
RLOQP lo loqp 50
RLOQN lo loqn 50
VRL rl 0 0
RRL1 rl rl1 1k
RRL0 rl rl0 1k
XMIX VDD 0 oip oin oqp oqn loip loin loqp loqn rl1 rl0 VDD 0 0 0 0 0 MOP MON mixer
XWMOP MOP 0 cparasitic c=10f $ top-level route MOP to the driver
XWMON MON 0 cparasitic c=10f
XDRV VDD 0 MOP MON ibdrv VDD VDD VDD rfp rfn driver
IBR VDD ibdrv 53u
RBR VDD ibdrv 1meg
XBALUN rfp rfn out balun
RLOAD out 0 100
.ends mixout

* SUPPLY AND BIAS
VDD vdd 0 {vdd}
IBP vbp 0 50u
XPV vbp vbp vdd vdd sg13_lv_pmos w=30u l=3u ng=5

* CONTROLS
* TRIM is low, so the comparator's EN is low, and lotrim holds AZ and LATCH low.
VLOW low 0 0
REN low en 1k
RAZ low az 1k
RLT low latch 1k

* OUTPUT NODE AND COMPARATOR
* The comparator hangs on 1 mOhm links, which the second run opens, so both runs share one
* mismatch draw.
XOUT vdd mop mon mixout
RLP mop cmop 1m
RLN mon cmon 1m
XCMP vdd 0 vbp cmop cmon en az latch out comparator
XWOUT out 0 cparasitic c=5f

* INJECTION
* 1 mA differential into the output node
IIN mop mon dc 0 ac 1m

.control
ac lin 1 2.44g 2.44g
let loaded = v(mop) - v(mon)
alter rlp = 1e12
alter rln = 1e12
ac lin 1 2.44g 2.44g
let bare = v(mop) - v(mon)
let load_db = 20*log10(mag(bare)/mag(ac1.loaded))
let added_ff = 1e15*2*imag(1m/bare - 1m/ac1.loaded)/(2*pi*2.44e9)
print added_ff
print load_db
rusage all
.endc

.end
