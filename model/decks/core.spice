model core: DC transfer of both baseband paths at DAC code pairs, trim codes and mirror widths, quads at rest

* SUPPLY AND REFERENCE
VDD vdd 0 {vdd}
IREF vdd iref 50u
RREF vdd iref 1meg
XBIAS vdd 0 iref vdd vdd vbp ibdiv ibdrv bias
XLDIV ibdiv ibdiv 0 0 sg13_lv_nmos w=10u l=2u ng=5
XLDRV ibdrv ibdrv 0 0 sg13_lv_nmos w=10u l=2u ng=5

* CODES AND TRIM WORDS
* The clock stays low, so each DAC slave latch holds. Sources behind 100 ohm pin the slave latch
* nodes to the state of each code pair, so every pair is a plain operating point. They carry no
* current once the latch agrees.
VCK ck 0 0
$SOURCES

* MIRROR WIDTH
* seq steps through the widths 111, 011, 001 and 000 in a DC sweep, and stays at the top width
* otherwise. A width step converges directly from the point before, where a code or trim step
* needs gmin stepping.
VSEQ seq 0 0
$WIDTHS

* TRIM DACS
VTEN tenr 0 {vdd}
RTEN tenr ten 1k
XTRI vdd 0 vbp ten ti5 ti4 ti3 ti2 ti1 ti0 iip iin trimdac
XTRQ vdd 0 vbp ten tq5 tq4 tq3 tq2 tq1 tq0 iqp iqn trimdac

* DEVICES UNDER TEST
XDACI vdd 0 ck di3 di2 di1 di0 vbp iip iin dac4
XDACQ vdd 0 ck dq3 dq2 dq1 dq0 vbp iqp iqn dac4
XCORE vdd 0 iip iin iqp iqn oip oin oqp oqn mw2 mw1 mw0 bbcore
XWIIP iip 0 cparasitic c=15f
XWIIN iin 0 cparasitic c=15f
XWIQP iqp 0 cparasitic c=15f
XWIQN iqn 0 cparasitic c=15f

* MIXER LOAD
* The quads sit on the transconductor drains with the LO at rest, at the top load setting.
VSIP qip oip 0
VSIN qin oin 0
VSQP qqp oqp 0
VSQN qqn oqn 0
XWOIP qip 0 cparasitic c=15f
XWOIN qin 0 cparasitic c=15f
XWOQP qqp 0 cparasitic c=15f
XWOQN qqn 0 cparasitic c=15f
VLO lo 0 {vdd}
RLOIP lo loip 50
RLOIN lo loin 50
RLOQP lo loqp 50
RLOQN lo loqn 50
VRL rl 0 0
RRL1 rl rl1 1k
RRL0 rl rl0 1k
XMIX vdd 0 qip qin qqp qqn loip loin loqp loqn rl1 rl0 vdd 0 0 0 0 0 mop mon mixer

.options noopiter
.control
save i(vsip) i(vsin) i(vsqp) i(vsqn) v(mop) v(mon)
let vdd_now = @vdd[dc]
$POINTS
rusage all
.endc
.end
