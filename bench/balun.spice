* Lattice balun, 576 ohm differential to 100 ohm single-ended at 2.44 GHz (Z0 = 240 ohm)
.subckt balun RFP RFN OUT

* DC BLOCKS
C1 RFP inp 20p
C2 RFN inn 20p

* LATTICE
L1 inp top 15.65n
R1 top OUT 24.0 $ Q of 10 at 2.44 GHz
C3 inn OUT 0.272p
C4 inp 0 0.272p
L2 inn bottom 15.65n
R2 bottom 0 24.0 $ Q of 10 at 2.44 GHz

.ends balun
