* ------------------------------------------------------------------------------
* si_core.sp    memories A and B in cascade
* ------------------------------------------------------------------------------
.subckt si_core vdd vss iin db p1 p1b p1e p1eb p2 p2b p2e p2eb vbp vcp vrj vbn

* memory A samples iin on p1e
XA  vdd vss iin da ga ga p1 p1b p1e p1eb vbp vcp vrj vbn si_memory

* memory B samples A on p2e
XB  vdd vss da  db gb gb p2 p2b p2e p2eb vbp vcp vrj vbn si_memory

* wire load estimate
CWA da vss 10f
.ends si_core
