* nmirror_array: NMOS mirror array of 1/2 um units, IN 4, A 2 and B 6, each under a cascode of
* one 1/0.5 um finger per unit; the dummies of the layout have every terminal on VSS

.subckt nmirror_array IN A B G CAS VSS
* units
XMIN XIN G VSS VSS sg13_lv_nmos w=1u l=2u m=4
XMA XA G VSS VSS sg13_lv_nmos w=1u l=2u m=2
XMB XB G VSS VSS sg13_lv_nmos w=1u l=2u m=6

* cascodes
XCIN IN CAS XIN VSS sg13_lv_nmos w=1u l=0.5u m=4
XCA A CAS XA VSS sg13_lv_nmos w=1u l=0.5u m=2
XCB B CAS XB VSS sg13_lv_nmos w=1u l=0.5u m=6
.ends
