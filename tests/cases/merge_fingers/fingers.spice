* merge_fingers test case: a driver of three fingers, one of them drawn the
* other way round, beside a single device and a finger with another gate
.subckt driver a y vdd vss
X0 vss a y vss sg13_lv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=0.13u pre_layout=0
X1 y a vss vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0
X2 vss a y vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0
X3 y a vdd vdd sg13_lv_pmos ad=0.5p pd=3u as=0.5p ps=3u w=2u l=0.13u pre_layout=0
X4 y b vss vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0
X5 y a vss vss sg13_lv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=4u l=0.5u pre_layout=0
C0 y vss 1.5f
.ends driver
