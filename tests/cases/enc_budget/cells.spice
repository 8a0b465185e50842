* csa_core with two input fingers, for tests/test_enc_budget.py
.subckt csa_core IN OUT FOLD CG LOADC PG NB PB VDD VSS
X1 VDD IN FOLD VDD sg13_lv_pmos w=5u l=0.15u
X2 FOLD IN VDD VDD sg13_lv_pmos w=5u l=0.15u
X3 OUT CG FOLD VSS sg13_lv_nmos w=10u l=1u
X4 LOADC PB VDD VDD sg13_lv_pmos w=30u l=2u
.ends csa_core
