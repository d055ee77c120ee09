* Lattice balun, 576 ohm differential to 100 ohm single-ended, centred on the 2405 to 2480 MHz band
.subckt balun RFP RFN OUT

* DC BLOCKS
C1 RFP inp 20p
C2 RFN inn 20p

* LATTICE
* Z0 = 240 ohm at 2.4425 GHz, the band centre
L1 inp top 15.64n
R1 top OUT 24.0 $ Q of 10 at 2.4425 GHz
C3 inn OUT 0.2715p
C4 inp 0 0.2715p
L2 inn bottom 15.64n
R2 bottom 0 24.0 $ Q of 10 at 2.4425 GHz

.ends balun
