* device_limits: generator limits, each terminal brought out

.subckt device_limits SN1 DN1 GN1 SN2 DN2 GN2 SN3 DN3 GN3 SP1 DP1 GP1 SP2 DP2 GP2 SP3 DP3 GP3 VSS VDD
XN1 DN1 GN1 SN1 VSS sg13_lv_nmos w=0.34u l=0.13u
XN2 DN2 GN2 SN2 VSS sg13_lv_nmos w=1.02u l=0.13u
XN3A DN3 GN3 N3 VSS sg13_lv_nmos w=0.5u l=5.005u
XN3B N3 GN3 SN3 VSS sg13_lv_nmos w=0.5u l=5.005u
XP1 DP1 GP1 SP1 VDD sg13_lv_pmos w=0.34u l=0.13u
XP2 DP2 GP2 SP2 VDD sg13_lv_pmos w=1.02u l=0.13u
XP3A DP3 GP3 P3 VDD sg13_lv_pmos w=0.5u l=5.005u
XP3B P3 GP3 SP3 VDD sg13_lv_pmos w=0.5u l=5.005u
.ends
