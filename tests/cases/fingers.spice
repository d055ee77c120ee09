* two units of two fingers, one finger turned round, a dummy and a capacitor
.subckt pair VDD VSS IN OUT
X0 OUT IN VSS VSS sg13_lv_nmos ad=2p pd=10u as=1p ps=5u w=4u l=1u pre_layout=0
X1 VSS IN OUT VSS sg13_lv_nmos ad=1p pd=5u as=2p ps=10u w=4u l=1u pre_layout=0
X2 IN IN VSS VSS sg13_lv_nmos ad=2p pd=10u as=1p ps=5u w=4u l=1u pre_layout=0
X3 IN IN VSS VSS sg13_lv_nmos ad=2p pd=10u as=1p ps=5u w=4u l=1u pre_layout=0
X4 VSS VSS VSS VSS sg13_lv_nmos ad=2p pd=10u as=0 ps=0 w=4u l=1u pre_layout=0
X5 OUT VSS cap_cmim l=10u w=10u
Cw0 IN OUT 1.5e-15
.ends pair
