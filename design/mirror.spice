.subckt mirror VDD VSS IN OUT G2 G1 G0

* DIODE
* 34u/2.8u holds more than 0.1 V of overdrive at the 50 uA lowest current at ss_cold and ff_cold. Its 95 um2 keeps the DC
* error of a path near 0.5% of full scale (1 sigma), and the eight output gates (about 6 pF) are
* most of C2.
XMD IN IN VSS VSS sg13_lv_nmos w=34u l=2.8u ng=4

* FILTER
* The -3 dB point sits near 10.6 MHz at tt (8.3 MHz at ss_hot), fast enough that little of the
* start-up transient is left in a window that opens 100 ns after start-up.
* A slower filter passed less of the code table's own -3fBB line, but its transient leaked
* into every line of that window.
* Each capacitor is two equal units, so the drawn core can place them about a common centre.
XR1 IN F1 VSS rsil w=2u l=143u b=0 $ 500 ohm
XC1A F1 VSS cap_cmim w=9.89u l=9.89u $ with XC1B 0.29 pF
XC1B F1 VSS cap_cmim w=9.89u l=9.89u
XR2 F1 F2 VSS rsil w=2u l=143u b=0 $ 500 ohm
XC2A F2 VSS cap_cmim w=15.26u l=15.26u $ with XC2B 0.7 pF beside about 6 pF of array gates
XC2B F2 VSS cap_cmim w=15.26u l=15.26u

* GAIN CODE INVERTERS
* minimum size, the gain pins are static
XI0N G0B G0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XI0P G0B G0 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XI1N G1B G1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XI1P G1B G1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XI2N G2B G2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XI2P G2B G2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1

* GATE SWITCHES
* Every unit sees the same gate resistance (4u NMOS and 2u PMOS a unit, about 1.6 kOhm at
* ss_cold), so the fixed unit has an always-on gate too and all units share one pole.
XTFN F2 VDD GF VSS sg13_lv_nmos w=4u l=0.13u ng=1
XTFP F2 VSS GF VDD sg13_lv_pmos w=2u l=0.13u ng=1
XT0N F2 G0 GA VSS sg13_lv_nmos w=4u l=0.13u ng=1
XT0P F2 G0B GA VDD sg13_lv_pmos w=2u l=0.13u ng=1
XT1N F2 G1 GB VSS sg13_lv_nmos w=8u l=0.13u ng=2
XT1P F2 G1B GB VDD sg13_lv_pmos w=4u l=0.13u ng=1
XT2N F2 G2 GC VSS sg13_lv_nmos w=16u l=0.13u ng=4
XT2P F2 G2B GC VDD sg13_lv_pmos w=8u l=0.13u ng=2
* pull-downs hold the off units at VSS and carry no current, so minimum size
XP0 GA G0B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP1 GB G1B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP2 GC G2B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* OUTPUT ARRAY
* units equal to the diode, one instance each so that every unit draws its own mismatch
XMO0 OUT GF VSS VSS sg13_lv_nmos w=34u l=2.8u ng=4
XMO1 OUT GA VSS VSS sg13_lv_nmos w=34u l=2.8u ng=4
XMO2 OUT GB VSS VSS sg13_lv_nmos w=34u l=2.8u ng=4
XMO3 OUT GB VSS VSS sg13_lv_nmos w=34u l=2.8u ng=4
XMO4 OUT GC VSS VSS sg13_lv_nmos w=34u l=2.8u ng=4
XMO5 OUT GC VSS VSS sg13_lv_nmos w=34u l=2.8u ng=4
XMO6 OUT GC VSS VSS sg13_lv_nmos w=34u l=2.8u ng=4
XMO7 OUT GC VSS VSS sg13_lv_nmos w=34u l=2.8u ng=4
.ends mirror
