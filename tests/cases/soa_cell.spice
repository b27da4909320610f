* two npn13G2, one lv nmos and parts that the safe-operating-area check does not rate
.subckt soa_cell VDD VSS SI SQ DI[0] DI[1] DQ[0] DQ[1]
Xq_top VDD SI mid VSS npn13G2 Nx=2
Xq_bottom mid
+ SQ tail VSS npn13g2 nx=4
Xm_switch tail DI[0] VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
Xm_cascode VDD DI[1] mid VSS sg13_hv_nmos w=6u l=0.45u ng=1
Xr_load VDD mid VSS rppd w=4u l=1.6u b=0
R1 DQ[0] DQ[1] 1k
.ends soa_cell
