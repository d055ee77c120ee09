.subckt bbcore VDD VSS IIP IIN IQP IQN OIP OIN OQP OQN MW2 MW1 MW0
XIP VDD VSS IIP OIP MW2 MW1 MW0 mirror
XIN VDD VSS IIN OIN MW2 MW1 MW0 mirror
XQP VDD VSS IQP OQP MW2 MW1 MW0 mirror
XQN VDD VSS IQN OQN MW2 MW1 MW0 mirror
.ends bbcore
