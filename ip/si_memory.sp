* ------------------------------------------------------------------------------
* si_memory.sp    second-generation current memory, regulated cascodes
* ------------------------------------------------------------------------------
* The gate switch ends on port s and the memory gate is port g. The level
* above joins them, and the loop bench breaks the sampling loop there.
.subckt si_memory vdd vss in d s g ph phb phe pheb vbp vcp vrj vbn wn=0.15u wp=0.39u

* ------------------------------------------------------------------------------
* Memory device and regulated cascode
* ------------------------------------------------------------------------------
* 1/0.13 um: at least 114 uS at 10 uA, gate 0.45 to 0.75 V
XM    x   g    vss  vss  sg13_lv_nmos w=1u   l=0.13u      as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
* 16/0.3 um: near weak inversion, so the drain can fall to 0.45 V
XC    d   r    x    vss  sg13_lv_nmos w=16u  l=0.3u  ng=2 as=5.44p  ad=3.04p  ps=33.36u pd=16.76u
* XA holds x at its own gate voltage. 6/3 um at 2.5 uA puts x below the
* mirror input at 5 uA at every corner, so that B's cascode stays regulated
* while B holds 30 uA into the mirror. The device then runs near the edge of
* saturation when hot, which the regulated x makes harmless.
XA    r   x    vss  vss  sg13_lv_nmos w=6u   l=3u         as=2.04p  ad=2.04p  ps=12.68u pd=12.68u
* 16/1 um: 2.5 uA at J's current density
XL    r   vbp  vdd  vdd  sg13_lv_pmos w=16u  l=1u    ng=2 as=5.44p  ad=3.04p  ps=33.36u pd=16.76u
* 86 fF makes r the dominant pole of the regulated cascode loop. Without
* it the loop rings near 300 MHz after every switch edge.
XCR   r   vss  cap_cmim w=7.5u l=7.5u

* ------------------------------------------------------------------------------
* Bias source J and regulated cascode
* ------------------------------------------------------------------------------
* 128/1 um in 8 um fingers: weak inversion, for the least saturation voltage
XJ    j   vbp  vdd  vdd  sg13_lv_pmos w=128u l=1u   ng=16 as=26.72p ad=24.32p ps=150.7u pd=134.1u
* 48/0.5 um with inner drain fingers. A wider cascode gains a few mV of
* saturation margin but slows the booster and loads d, which costs more
* settling at 125 C and 1.08 V than the margin is worth.
XJC   d   gc   j    vdd  sg13_lv_pmos w=48u  l=0.5u  ng=4 as=12.72p ad=9.12p  ps=74.12u pd=49.52u
* J's drain held at vrj
XJB   vdd vss  j    vrj  gc   vbp  vcp  vbn  si_booster

* ------------------------------------------------------------------------------
* Gate switch and input gate
* ------------------------------------------------------------------------------
* Gate switch on the early phase. The bootstrapped NMOS half has its a side
* on the drain. The plain PMOS half cancels its charge on the gate at
* 0.38 to 0.42 um for the 0.15 um NMOS over the corners (width relation).
XSN   vdd           vss           d             s             phe           pheb          si_bootstrap wswitch={wn}
XSP   d             pheb_late     s             vdd           sg13_lv_pmos w={wp} l=0.13u as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*wp+0.68e-6} pd={2*wp+0.68e-6}

* The PMOS half sits only tens of millivolts above its threshold at the gate
* level, so it turns off at the start of the pheb edge, while the bootstrap
* needs onb well up before it discharges. Two minimum inverters delay its
* gate, so the halves cross their thresholds within 50 ps at turn-off.
XPL1  pheb_inverted pheb          vdd           vdd           sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNL1  pheb_inverted pheb          vss           vss           sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPL2  pheb_late     pheb_inverted vdd           vdd           sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNL2  pheb_late     pheb_inverted vss           vss           sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* 0.5/0.13 um bootstrapped: at most 38 mV at 10 uA, light load on d
XIN   vdd           vss           d             in            ph            phb           si_bootstrap wswitch=0.5u

* ------------------------------------------------------------------------------
* Hold capacitor
* ------------------------------------------------------------------------------
XCH   g   vss  cap_cmim w=14u l=14u  $ 0.29 pF, set by the settling of B in the cell

* wire load estimate
CWG   g   vss  5f
CWD   d   vss  5f
.ends si_memory
